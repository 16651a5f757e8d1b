mocvf trim DAC: its thirteen currents into C_os and code 255, read by meas.post dac
.include spice/trimdac.spice
.include spice/oneshot_wires.spice
.option num_threads=1

* SUPPLY AND REFERENCE
VVDD vdds 0 pwl(0 0 2u {vdd})
RVDD vdds vdd 1
VREFS vrs 0 pwl(0 0 2u 0.8)
RREF vrs vref 100

* BIAS, WITH THE OTHER BLOCKS' DIODES AS LOADS
Xbias vref ibota ibinc ibrc irdac irsnk vcn vcp vph vdd 0 bias
XMLOTA ibota ibota vdd vdd sg13_hv_pmos w=10u l=1u ng=2
XMLINC ibinc ibinc vdd vdd sg13_hv_pmos w=10u l=1u ng=2
XMLRC ibrc ibrc vdd vdd sg13_hv_pmos w=10u l=1u ng=2
XMLSNK irsnk irsnk 0 0 sg13_hv_nmos w=20u l=3u ng=4

* CODE SEQUENCE, ONE STATE EVERY 2 US WITH 2 NS EDGES
* code 0 until the bias has settled from the 2 us supply ramp (8 us), then codes 32, 64, 96,
* 128, 160, 192 and 224 (each one segment more), bits 0 to 4 alone (codes 1, 2, 4, 8, 16) and
* code 255 from 32 us to the end at 34 us
VT0 t0s 0 pwl(0 0 22u 0 22.002u {vdd} 24u {vdd} 24.002u 0 32u 0 32.002u {vdd} 34u {vdd})
VT1 t1s 0 pwl(0 0 24u 0 24.002u {vdd} 26u {vdd} 26.002u 0 32u 0 32.002u {vdd} 34u {vdd})
VT2 t2s 0 pwl(0 0 26u 0 26.002u {vdd} 28u {vdd} 28.002u 0 32u 0 32.002u {vdd} 34u {vdd})
VT3 t3s 0 pwl(0 0 28u 0 28.002u {vdd} 30u {vdd} 30.002u 0 32u 0 32.002u {vdd} 34u {vdd})
VT4 t4s 0 pwl(0 0 30u 0 30.002u {vdd} 34u {vdd})
VT5 t5s 0 pwl(0 0 8u 0 8.002u {vdd} 10u {vdd} 10.002u 0 12u 0 12.002u {vdd} 14u {vdd}
+ 14.002u 0 16u 0 16.002u {vdd} 18u {vdd} 18.002u 0 20u 0 20.002u {vdd} 22u {vdd} 22.002u 0
+ 32u 0 32.002u {vdd} 34u {vdd})
VT6 t6s 0 pwl(0 0 10u 0 10.002u {vdd} 14u {vdd} 14.002u 0 18u 0 18.002u {vdd} 22u {vdd}
+ 22.002u 0 32u 0 32.002u {vdd} 34u {vdd})
VT7 t7s 0 pwl(0 0 14u 0 14.002u {vdd} 22u {vdd} 22.002u 0 32u 0 32.002u {vdd} 34u {vdd})
RT7 t7s t7 1k
RT6 t6s t6 1k
RT5 t5s t5 1k
RT4 t4s t4 1k
RT3 t3s t3 1k
RT2 t2s t2 1k
RT1 t1s t1 1k
RT0 t0s t0 1k
BTB7 tb7s 0 V = v(vdd) - v(t7s)
RTB7 tb7s tb7 1k
BTB6 tb6s 0 V = v(vdd) - v(t6s)
RTB6 tb6s tb6 1k
BTB5 tb5s 0 V = v(vdd) - v(t5s)
RTB5 tb5s tb5 1k
BTB4 tb4s 0 V = v(vdd) - v(t4s)
RTB4 tb4s tb4 1k
BTB3 tb3s 0 V = v(vdd) - v(t3s)
RTB3 tb3s tb3 1k
BTB2 tb2s 0 V = v(vdd) - v(t2s)
RTB2 tb2s tb2 1k
BTB1 tb1s 0 V = v(vdd) - v(t1s)
RTB1 tb1s tb1 1k
BTB0 tb0s 0 V = v(vdd) - v(t0s)
RTB0 tb0s tb0 1k

* MEASUREMENT WINDOWS, 0.5 US EACH, ENDING 0.1 US BEFORE EACH CODE CHANGE OR THE END
* 1 code 0, 2 to 8 codes 32 to 224, 9 to 13 codes 1 to 16, 14 code 255
VWIN win 0 pwl(0 0 7.4u 0 7.401u 1 7.9u 1 7.901u 0
+ 9.4u 0 9.401u 2 9.9u 2 9.901u 0 11.4u 0 11.401u 3 11.9u 3 11.901u 0
+ 13.4u 0 13.401u 4 13.9u 4 13.901u 0 15.4u 0 15.401u 5 15.9u 5 15.901u 0
+ 17.4u 0 17.401u 6 17.9u 6 17.901u 0 19.4u 0 19.401u 7 19.9u 7 19.901u 0
+ 21.4u 0 21.401u 8 21.9u 8 21.901u 0 23.4u 0 23.401u 9 23.9u 9 23.901u 0
+ 25.4u 0 25.401u 10 25.9u 10 25.901u 0 27.4u 0 27.401u 11 27.9u 11 27.901u 0
+ 29.4u 0 29.401u 12 29.9u 12 29.901u 0 31.4u 0 31.401u 13 31.9u 13 31.901u 0
+ 33.4u 0 33.401u 14 33.9u 14 33.901u 0)
RWIN win 0 1meg

* STEERED TO C_OS: Q high, the ramp node held at half of V_TH
VQ q 0 {vdd}
VQB qb 0 0
VOUT out 0 0.4
Xdac t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 irdac q qb out 0 vcp vph vdd 0 trimdac_wired

.save i(vout) v(win)
.tran 10n 34u
.control
run
set wr_singlescale
set wr_vecnames
let iout = i(vout)
let win = v(win)
wrdata dac.dat iout win
shell ps -C ngspice -o times -o args
.endc
.end
