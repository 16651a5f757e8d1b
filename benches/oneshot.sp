mocvf one-shot at mid code: VDD 3.0, 3.3 and 3.6 V, then TRIG held high through a supply ramp
.include spice/oneshot.spice
.include spice/sink.spice
.include spice/ota.spice
.include spice/incomp.spice
.option num_threads=1

* SUPPLIES
* 2 us ramp to 3.0 V, steps to 3.3 and 3.6 V, a fall to 0 V and a second ramp to {vdd}
VVDD vdds 0 pwl(0 0 2u 3.0 10.2u 3.0 10.3u 3.3 15.2u 3.3 15.3u 3.6 21u 3.6 21.5u 0 22u 0 24u {vdd} 28u {vdd})
RVDD vdds vdd 1
VVDDD vddds 0 pwl(0 0 2u {vddd})
RVDDD vddds vddd 1

* BIAS AND REFERENCE
* The one-shot takes its ramp reference from IRDAC and its comparator bias from IBRC, as in
* the converter, so the period's change with VDD is the one-shot's together with the bias's own
* supply dependence; the other outputs are loaded by the OTA, the input comparator and the sink.
VREFS vrs 0 pwl(0 0 2u 0.8)
RREF vrs vth 100
CPADREF vth 0 2p $ estimate, bond pad and protection of the VREF pin
Xbias vth ibota ibinc ibrc irdac irsnk vcn vcp vph vdd 0 bias

* BIAS LOADS: THE OTA AND THE INPUT COMPARATOR
Xota vth vth otaout ibota ch chb vdd 0 ota
RCH 0 ch 1k $ chopper state low
RCHB vdd chb 1k
COTA otaout 0 5p
Xinc vth vth incout ibinc vdd 0 incomp
CINC incout 0 15f

* TRIG: 50 ns pulses, 1 us apart, then held high from 20 us
VTRIGEN trigen 0 pwl(0 0
+ 3u 0 3.002u 1 3.05u 1 3.052u 0 4u 0 4.002u 1 4.05u 1 4.052u 0
+ 5u 0 5.002u 1 5.05u 1 5.052u 0 6u 0 6.002u 1 6.05u 1 6.052u 0
+ 7u 0 7.002u 1 7.05u 1 7.052u 0 8u 0 8.002u 1 8.05u 1 8.052u 0
+ 9u 0 9.002u 1 9.05u 1 9.052u 0 11u 0 11.002u 1 11.05u 1 11.052u 0
+ 12u 0 12.002u 1 12.05u 1 12.052u 0 13u 0 13.002u 1 13.05u 1 13.052u 0
+ 14u 0 14.002u 1 14.05u 1 14.052u 0 16u 0 16.002u 1 16.05u 1 16.052u 0
+ 17u 0 17.002u 1 17.05u 1 17.052u 0 18u 0 18.002u 1 18.05u 1 18.052u 0
+ 19u 0 19.002u 1 19.05u 1 19.052u 0 20u 0 20.002u 1 28u 1)
BTRIG trigs 0 V = v(vdds) * v(trigen)
RTRIG trigs trig 1k
CWTRIG trig 0 15f $ estimate, comparator to one-shot

* MID CODE 128 FROM THE LEVEL SHIFTERS
RT7 vdd t7 1k
RT6 0 t6 1k
RT5 0 t5 1k
RT4 0 t4 1k
RT3 0 t3 1k
RT2 0 t2 1k
RT1 0 t1 1k
RT0 0 t0 1k
RTB7 0 tb7 1k
RTB6 vdd tb6 1k
RTB5 vdd tb5 1k
RTB4 vdd tb4 1k
RTB3 vdd tb3 1k
RTB2 vdd tb2 1k
RTB1 vdd tb1 1k
RTB0 vdd tb0 1k

* ONE-SHOT
Xdut trig t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vth irdac ibrc vcp vph p pb q vdd 0 oneshot

* LOADS: the packet sink and the output shifter
VSUM sum 0 0.8
Xsink irsnk sum vdd p pb vcn vdd 0 sink
CWP p 0 20f $ estimate, one-shot to the sink's steering gate
CWPB pb 0 20f $ estimate, as P
CWQ q 0 10f $ estimate, one-shot to the output shifter
Xout q fout vddd 0 lsd
CFOUT fout 0 50f

* WINDOWS: 1 at 3.0 V, 2 at 3.3 V, 3 at 3.6 V, 4 TRIG held high through the second ramp
* Windows 2 and 3 open 1.6 us after their supply step and window 1 4.9 us after the ramp. The
* first period after a 0.3 V step in 0.1 us is about 0.7 ns short while VPH and the cascode
* levels settle, and the bias's currents settle to 0.01% about 4 us after the ramp: the row
* judges the settled change per volt, the bias's own supply dependence included.
VWIN win 0 pwl(0 0 6.9u 0 6.91u 1 10.1u 1 10.11u 0 11.9u 0 11.91u 2 15.1u 2 15.11u 0
+ 16.9u 0 16.91u 3 19.9u 3 19.91u 0 22u 0 22.01u 4 28u 4)
RWIN win 0 1meg

* Step limit 1 ns: P and PB edges take steps of 15 to 30 ps from the truncation-error control;
* against a 0.2 ns limit, t_d reads 0.03 ns longer at tt
.save v(q) v(p) v(pb) v(vph) v(vdd) v(vth) v(xdut.ramp) v(win)
.tran 1n 28u
.control
run
set wr_singlescale
set wr_vecnames
let q = v(q)
let p = v(p)
let pb = v(pb)
let vph = v(vph)
let vdd = v(vdd)
let vth = v(vth)
let ramp = v(xdut.ramp)
let win = v(win)
wrdata oneshot.dat q p pb vph vdd vth ramp win
shell ps -C ngspice -o times -o args
.endc
.end
