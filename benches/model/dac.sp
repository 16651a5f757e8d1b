* SUPPLY AND REFERENCE
VVDD vdds 0 pwl(0 0 2u {vdd})
RVDD vdds vdd 1
VREFS vrs 0 pwl(0 0 2u 0.8)
RREF vrs vref 100

* BLOCKS
* The bias and then the trim DAC come first, as in the packet deck, so that a mismatch sample
* draws the same devices for both: ngspice draws them in the order of the instances.
Xbias vref ibota ibinc ibrc irdac irsnk vcn vcp vph vdd 0 bias
Xdac t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 irdac q qb out 0 vcp vph vdd 0 trimdac_wired

* THE OTHER BLOCKS' BIAS DIODES AS LOADS
XMLOTA ibota ibota vdd vdd sg13_hv_pmos w=10u l=1u ng=2
XMLINC ibinc ibinc vdd vdd sg13_hv_pmos w=10u l=1u ng=2
XMLRC ibrc ibrc vdd vdd sg13_hv_pmos w=10u l=1u ng=2
XMLSNK irsnk irsnk 0 0 sg13_hv_nmos w=20u l=3u ng=4

* CODE SEQUENCE
* Code 0 until 10 us, while the bias settles from the supply ramp (its last pole is slow: the
* code 0 current is then still 2e-5 below its operating point), then one step a microsecond
* with 2 ns edges: steps 1 to 7 codes 32 to 224 (one segment more each), steps 8 to 12 bits 0
* to 4 alone (codes 1 to 16), step 13 code 255. The lines swing to VDD, as the level shifters
* drive them, through 1 kOhm.
VT7 t7s 0 pwl(0 0 13u 0 13.002u {vdd} 17u {vdd} 17.002u 0 22u 0 22.002u {vdd})
VT6 t6s 0 pwl(0 0
+ 11u 0 11.002u {vdd} 13u {vdd} 13.002u 0 15u 0 15.002u {vdd}
+ 17u {vdd} 17.002u 0 22u 0 22.002u {vdd})
VT5 t5s 0 pwl(0 0
+ 10u 0 10.002u {vdd} 11u {vdd} 11.002u 0 12u 0 12.002u {vdd}
+ 13u {vdd} 13.002u 0 14u 0 14.002u {vdd} 15u {vdd} 15.002u 0
+ 16u 0 16.002u {vdd} 17u {vdd} 17.002u 0 22u 0 22.002u {vdd})
VT4 t4s 0 pwl(0 0 21u 0 21.002u {vdd})
VT3 t3s 0 pwl(0 0 20u 0 20.002u {vdd} 21u {vdd} 21.002u 0 22u 0 22.002u {vdd})
VT2 t2s 0 pwl(0 0 19u 0 19.002u {vdd} 20u {vdd} 20.002u 0 22u 0 22.002u {vdd})
VT1 t1s 0 pwl(0 0 18u 0 18.002u {vdd} 19u {vdd} 19.002u 0 22u 0 22.002u {vdd})
VT0 t0s 0 pwl(0 0 17u 0 17.002u {vdd} 18u {vdd} 18.002u 0 22u 0 22.002u {vdd})
BTB7 tb7s 0 V = v(vdd) - v(t7s)
BTB6 tb6s 0 V = v(vdd) - v(t6s)
BTB5 tb5s 0 V = v(vdd) - v(t5s)
BTB4 tb4s 0 V = v(vdd) - v(t4s)
BTB3 tb3s 0 V = v(vdd) - v(t3s)
BTB2 tb2s 0 V = v(vdd) - v(t2s)
BTB1 tb1s 0 V = v(vdd) - v(t1s)
BTB0 tb0s 0 V = v(vdd) - v(t0s)
RT7 t7s t7 1k
RT6 t6s t6 1k
RT5 t5s t5 1k
RT4 t4s t4 1k
RT3 t3s t3 1k
RT2 t2s t2 1k
RT1 t1s t1 1k
RT0 t0s t0 1k
RTB7 tb7s tb7 1k
RTB6 tb6s tb6 1k
RTB5 tb5s tb5 1k
RTB4 tb4s tb4 1k
RTB3 tb3s tb3 1k
RTB2 tb2s tb2 1k
RTB1 tb1s tb1 1k
RTB0 tb0s tb0 1k

* MEASUREMENT WINDOWS, NUMBERED AS THE DAC BENCH'S
* window n lies 0.6 to 0.95 us into the last microsecond of step n - 1
VWIN win 0 pwl(0 0
+ 9.6u 0 9.601u 1 9.95u 1 9.951u 0 10.6u 0 10.601u 2 10.95u 2 10.951u 0
+ 11.6u 0 11.601u 3 11.95u 3 11.951u 0 12.6u 0 12.601u 4 12.95u 4 12.951u 0
+ 13.6u 0 13.601u 5 13.95u 5 13.951u 0 14.6u 0 14.601u 6 14.95u 6 14.951u 0
+ 15.6u 0 15.601u 7 15.95u 7 15.951u 0 16.6u 0 16.601u 8 16.95u 8 16.951u 0
+ 17.6u 0 17.601u 9 17.95u 9 17.951u 0 18.6u 0 18.601u 10 18.95u 10 18.951u 0
+ 19.6u 0 19.601u 11 19.95u 11 19.951u 0 20.6u 0 20.601u 12 20.95u 12 20.951u 0
+ 21.6u 0 21.601u 13 21.95u 13 21.951u 0 22.6u 0 22.601u 14 22.95u 14 22.951u 0)
RWIN win 0 1meg

* STEERED TO C_OS: Q high, the ramp node held at half of V_TH
EQ q 0 vdd 0 1
VQB qb 0 0
VOUT out 0 0.4

.save i(vout) v(win)
.control
set wr_singlescale
set wr_vecnames
tran 50n 23u
let iout = i(vout)
let win = v(win)
wrdata dac.dat iout win
.endc
.end
