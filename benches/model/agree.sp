mocvf against its model: codes 128, 0 and 255 at 75% of full scale, then 100, 50, 25 and 10% at mid code
.include benches/converter.inc

* SUPPLIES: 2 us ramp, 1 Ohm source
VVDD vdds 0 pwl(0 0 2u {vdd})
RVDD vdds vdd 1
VVDDD vddds 0 pwl(0 0 2u {vddd})
RVDDD vddds vddd 1

* INPUT: 1.5 V through the three codes, then 2.0, 1.0, 0.5 and 0.2 V, 20 ns edges
VINS vis vrs pwl(0 0 2u 1.5 19.85u 1.5 19.87u 2.0 23.55u 2.0 23.57u 1.0 29.45u 1.0 29.47u 0.5
+ 40.65u 0.5 40.67u 0.2 67.8u 0.2)
RIN vis vin 1k

* CHOPPER STATE LOW
RCHOP 0 chop 1k

* CODES 128, 0 FROM 9.65 US, 255 FROM 16.05 US, 128 FROM 19.85 US: 2 ns edges at VDDD through 1 kOhm
VTM trims_msb 0 pwl(0 0 2u {vddd} 9.65u {vddd} 9.652u 0 16.05u 0 16.052u {vddd})
VTL trims_lsb 0 pwl(0 0 16.05u 0 16.052u {vddd} 19.85u {vddd} 19.852u 0)
RT7 trims_msb trim7 1k
RT6 trims_lsb trim6 1k
RT5 trims_lsb trim5 1k
RT4 trims_lsb trim4 1k
RT3 trims_lsb trim3 1k
RT2 trims_lsb trim2 1k
RT1 trims_lsb trim1 1k
RT0 trims_lsb trim0 1k

* MEASUREMENT WINDOWS
* 1 code 128, 2 code 0, 3 code 255, all at 1.5 V; then at code 128: 4 at 2.0 V, 5 at 1.0 V
* (the half-scale point), 6 at 0.5 V, 7 at 0.2 V. A window opens 1 us after a code step, for
* the DAC to settle, and 0.5 us after an input step: the first packet after a step already
* starts a whole period at the new rate. Each window holds 2.2 periods at slow_cold, so at
* least one whole period is counted; at tt the periods of one window agree within 4e-5 of
* each other, the first after a step included, so one period is enough.
VWIN win 0 pwl(0 0 6u 0 6.01u 1 9.6u 1 9.61u 0 10.65u 0 10.66u 2 16u 2 16.01u 0
+ 17.05u 0 17.06u 3 19.8u 3 19.81u 0 20.85u 0 20.86u 4 23.5u 4 23.51u 0
+ 24.05u 0 24.06u 5 29.4u 5 29.41u 0 29.95u 0 29.96u 6 40.6u 6 40.61u 0
+ 41.15u 0 41.16u 7 67.8u 7)
RWIN win 0 1meg

* Step limit 20 ns, as in the other converter benches
.save v(fout) v(win) v(vis) v(vrs) v(trims_msb) v(trims_lsb)
.tran 20n 67.8u
.control
run
set wr_singlescale
set wr_vecnames
let fout = v(fout)
let win = v(win)
let vin = v(vis) - v(vrs)
let msb = v(trims_msb)
let lsb = v(trims_lsb)
wrdata tran.dat fout win vin msb lsb
shell ps -C ngspice -o times -o args
.endc
.end
