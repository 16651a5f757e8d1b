mocvf one-shot delay t_d at mid code and the corner's supply: three TRIG pulses after the bias settles
.include spice/oneshot.spice
.include spice/bias.spice
.include spice/sink.spice
.include spice/ota.spice
.include spice/incomp.spice
.include spice/lsd.spice
.option num_threads=1

* SUPPLIES: 2 us ramps
VVDD vdds 0 pwl(0 0 2u {vdd})
RVDD vdds vdd 1
VVDDD vddds 0 pwl(0 0 2u {vddd})
RVDDD vddds vddd 1

* BIAS AND REFERENCE
* As in the one-shot bench: the ramp reference from IRDAC, the comparator bias from IBRC, VTH
* from the VREF pin; the other outputs loaded by the OTA, the input comparator and the sink.
VREFS vrs 0 pwl(0 0 2u 0.8)
RREF vrs vth 100
CPADREF vth 0 2p $ estimate, bond pad and protection of the VREF pin
Xbias vth ibota ibinc ibrc irdac irsnk vcn vcp vph vdd 0 bias
Xota vth vth otaout ibota ch chb vdd 0 ota
RCH 0 ch 1k $ chopper state low
RCHB vdd chb 1k
COTA otaout 0 5p
Xinc vth vth incout ibinc vdd 0 incomp
CINC incout 0 15f

* TRIG: 50 ns pulses with 2 ns edges at 6, 7 and 8 us through 1 kOhm, as from the input comparator
VTRIG trigs 0 pwl(0 0 6u 0 6.002u {vdd} 6.05u {vdd} 6.052u 0
+ 7u 0 7.002u {vdd} 7.05u {vdd} 7.052u 0 8u 0 8.002u {vdd} 8.05u {vdd} 8.052u 0)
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

* t_d of the pulses at 7 and 8 us: Q's width at half of VDD less C_os V_TH / I_ramp, the latter
* from the ramp's own slope between 10% and 90% of V_TH, as the one-shot bench measures it
.csparam vddc={vdd}
.save v(q) v(vth) v(xdut.ramp) v(vdd)
.tran 1n 8.8u
.control
run
meas tran vthm avg v(vth) from=6.5u to=8.5u
let qhalf = vddc / 2
let lo = 0.1 * vthm
let hi = 0.9 * vthm
meas tran qr2 when v(q)=$&qhalf rise=1 td=6.9u
meas tran qf2 when v(q)=$&qhalf fall=1 td=6.9u
meas tran rl2 when v(xdut.ramp)=$&lo rise=1 td=6.9u
meas tran rh2 when v(xdut.ramp)=$&hi rise=1 td=6.9u
meas tran qr3 when v(q)=$&qhalf rise=1 td=7.9u
meas tran qf3 when v(q)=$&qhalf fall=1 td=7.9u
meas tran rl3 when v(xdut.ramp)=$&lo rise=1 td=7.9u
meas tran rh3 when v(xdut.ramp)=$&hi rise=1 td=7.9u
let td2 = qf2 - qr2 - (rh2 - rl2) / 0.8
let td3 = qf3 - qr3 - (rh3 - rl3) / 0.8
let td_ns = 1e9 * (td2 + td3) / 2
let tos_ns = 1e9 * (qf2 - qr2 + qf3 - qr3) / 2
print td_ns tos_ns
shell ps -C ngspice -o times -o args
.endc
.end
