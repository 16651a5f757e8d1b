mocvf against its model: codes 128, 0 and 255 at 75% of full scale, then 100, 50, 25 and 10% at mid code
.include benches/converter.inc

* SUPPLIES: 2 us ramp, 1 Ohm source
VVDD vdds 0 pwl(0 0 2u {vdd})
RVDD vdds vdd 1
VVDDD vddds 0 pwl(0 0 2u {vddd})
RVDDD vddds vddd 1

* INPUT: 1.5 V through the three codes, then 2.0, 1.0, 0.5 and 0.2 V, 20 ns edges
VINS vis vrs pwl(0 0 2u 1.5 33.85u 1.5 33.87u 2.0 37.55u 2.0 37.57u 1.0 43.45u 1.0 43.47u 0.5
+ 54.65u 0.5 54.67u 0.2 81.8u 0.2)
RIN vis vin 1k

* CHOPPER STATE LOW
RCHOP 0 chop 1k

* CODES 128, 0 FROM 23.65 US, 255 FROM 30.05 US, 128 FROM 33.85 US: 2 ns edges at VDDD through 1 kOhm
VTM trims_msb 0 pwl(0 0 2u {vddd} 23.65u {vddd} 23.652u 0 30.05u 0 30.052u {vddd})
VTL trims_lsb 0 pwl(0 0 30.05u 0 30.052u {vddd} 33.85u {vddd} 33.852u 0)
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
* each other, the first after a step included, so one period is enough. The first window opens
* at 20 us: on the drawn one-shot the trim DAC's sub-unit stacks, whose units are spread across
* the array, settle after the supply ramp with a time constant of about 5 us, and their
* displacement current into the unit gate line moved the DAC's current by up to 0.17% in the
* first 12 us (Design failures, "The DAC's stacks settle slowly after power-up").
VWIN win 0 pwl(0 0 20u 0 20.01u 1 23.6u 1 23.61u 0 24.65u 0 24.66u 2 30u 2 30.01u 0
+ 31.05u 0 31.06u 3 33.8u 3 33.81u 0 34.85u 0 34.86u 4 37.5u 4 37.51u 0
+ 38.05u 0 38.06u 5 43.4u 5 43.41u 0 43.95u 0 43.96u 6 54.6u 6 54.61u 0
+ 55.15u 0 55.16u 7 81.8u 7)
RWIN win 0 1meg

* Step limit 20 ns, as in the other converter benches
.save v(fout) v(win) v(vis) v(vrs) v(trims_msb) v(trims_lsb)
.tran 20n 81.8u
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
