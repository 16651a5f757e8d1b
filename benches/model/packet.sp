* SUPPLIES: 2 us ramp, 1 Ohm source
VVDD vdds 0 pwl(0 0 2u {vdd})
RVDD vdds vdd 1
VVDDD vddds 0 pwl(0 0 2u {vddd})
RVDDD vddds vddd 1

* REFERENCE
VREFS vrs 0 pwl(0 0 2u 0.8)
RREF vrs vref 100
CPADREF vref 0 2p $ estimate, bond pad and protection of the VREF pin

* BLOCKS
* Every deck of the parameter set keeps this order, so that a mismatch sample draws the same
* devices in each: ngspice draws them in the order of the instances.
Xbias vref ibota ibinc ibrc irdac irsnk vcn vcp vph vdd 0 bias
Xoneshot trig t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vref irdac ibrc vcp vph p pb q vdd 0 oneshot
Xcore vin vcal vref sel selb ch chb p pb ibota ibinc irsnk vcn ctrig sum sum int vdd 0 core
Xout q fout vddd 0 lsd

* WIRING AND LOADS, as in the converter
CWTRIG trig 0 15f $ estimate, comparator to one-shot
CWCTRIG ctrig 0 15f $ estimate, the one-shot's input on the comparator
CWP p 0 20f $ estimate, one-shot to the sink's steering gate
CWPB pb 0 20f $ estimate, as P
CWQ q 0 10f $ estimate, one-shot to the output shifter
CWVPH vph 0 20f $ estimate
CWVCN vcn 0 10f $ estimate
CWVCP vcp 0 10f $ estimate
CFOUT fout 0 50f

* SUMMING NODE HELD AT THE REFERENCE
* Its ammeter reads every current that the macro's devices drive into SUM (positive into SUM).
VSUM sum vrs 0

* INPUTS: VIN at the reference, VCAL 1.5 V above it, input path selected, as in operation
VINS vis vrs 0
RIN vis vin 1k
VCALS vcs vrs pwl(0 0 2u 1.5)
RCAL vcs vcal 1k
RSEL 0 sel 1k
VSELBS selbs 0 pwl(0 0 2u {vdd})
RSELB selbs selb 1k

* CHOPPER STATE LOW
RCH 0 ch 1k
RCHB vdd chb 1k

* INTEGRATOR OUTPUT OVERRIDDEN
* INT is held 0.3 V above the reference through 10 Ohm (rising with the supply), against the
* OTA, whose loop is open while SUM is held. For the input comparator it then ramps at 4 mV/us
* from 30 mV above the reference to 30 mV below and back (3.5 to 33.5 us; a mismatch
* sample's comparator offset of -8 mV with the OTA's pull on INT left 15 mV too narrow), and from 35 us at
* 0.5 V/us, the integrator's slope at half scale (2.5 uA into 5 pF), to 100 mV below the
* reference and back: the comparator's delay is taken on that slope, and the ramp goes on past
* the threshold as INT does until its packet starts.
VINTS ints vrs pwl(0 0 2u 0.3 3u 0.3 3.5u 0.03 18.5u -0.03 33.5u 0.03 34u 0.3
+ 35u 0.3 35.8u -0.1 36.1u -0.1 36.9u 0.3)
RINT ints int 10

* CODES: 128, 0 from 57.45 us, 255 from 59.7 us; 2 ns edges through 1 kOhm
VT7 t7s 0 pwl(0 0 2u {vdd} 57.45u {vdd} 57.452u 0 59.7u 0 59.702u {vdd})
VTB7 tb7s 0 pwl(0 0 57.45u 0 57.452u {vdd} 59.7u {vdd} 59.702u 0)
VT6 t6s 0 pwl(0 0 59.7u 0 59.702u {vdd})
VTB6 tb6s 0 pwl(0 0 2u {vdd} 59.7u {vdd} 59.702u 0)
VT5 t5s 0 pwl(0 0 59.7u 0 59.702u {vdd})
VTB5 tb5s 0 pwl(0 0 2u {vdd} 59.7u {vdd} 59.702u 0)
VT4 t4s 0 pwl(0 0 59.7u 0 59.702u {vdd})
VTB4 tb4s 0 pwl(0 0 2u {vdd} 59.7u {vdd} 59.702u 0)
VT3 t3s 0 pwl(0 0 59.7u 0 59.702u {vdd})
VTB3 tb3s 0 pwl(0 0 2u {vdd} 59.7u {vdd} 59.702u 0)
VT2 t2s 0 pwl(0 0 59.7u 0 59.702u {vdd})
VTB2 tb2s 0 pwl(0 0 2u {vdd} 59.7u {vdd} 59.702u 0)
VT1 t1s 0 pwl(0 0 59.7u 0 59.702u {vdd})
VTB1 tb1s 0 pwl(0 0 2u {vdd} 59.7u {vdd} 59.702u 0)
VT0 t0s 0 pwl(0 0 59.7u 0 59.702u {vdd})
VTB0 tb0s 0 pwl(0 0 2u {vdd} 59.7u {vdd} 59.702u 0)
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

* TRIG: 50 ns pulses with 2 ns edges through 1 kOhm
* The first comes 42 us after the supply ramp, with no packet before it (the long idle
* interval); then intervals of 10, 2 and 0.75 us at code 128, and 2 us at codes 0 and 255.
* The last is held high until 61.6 us, as an over-range input holds it, so the one-shot
* restarts by itself after its packet. The held TRIG does not move that packet: its width
* reads 2 ps from the width after a 50 ns pulse, at tt.
VTRIGS trigs 0 pwl(0 0
+ 44u 0 44.002u {vdd} 44.050u {vdd} 44.052u 0
+ 54u 0 54.002u {vdd} 54.050u {vdd} 54.052u 0
+ 56u 0 56.002u {vdd} 56.050u {vdd} 56.052u 0
+ 56.75u 0 56.752u {vdd} 56.800u {vdd} 56.802u 0
+ 58.75u 0 58.752u {vdd} 58.800u {vdd} 58.802u 0
+ 60.75u 0 60.752u {vdd} 61.6u {vdd} 61.602u 0)
RTRIG trigs trig 1k

* MEASUREMENT WINDOWS
* 1 the idle current, 2 the fast INT ramp above the reference, 3 and 4 the slow ramp down and
* up, 5 the rest of the fast ramp, where the comparator switches, 6 the restarts after the
* last packet
VWIN win 0 pwl(0 0 3.6u 0 3.601u 3 18.4u 3 18.401u 0 18.6u 0 18.601u 4 33.4u 4 33.401u 0
+ 35.04u 0 35.041u 2 35.44u 2 35.441u 0 35.46u 0 35.461u 5 37.1u 5 37.101u 0
+ 39.5u 0 39.501u 1 43.5u 1 43.501u 0 60.9u 0 60.901u 6 62.3u 6)
RWIN win 0 1meg

* SOLVER
* With KLU's default pivot tolerance (pivrel 1e-3) this deck took 280,131 Newton iterations and
* 776 CPU s at tt and 125 C, against 35,635 and 103 s at 27 C: in the first packet, an accepted
* step took 20 to 54 iterations on average. With 0.1, as in the integrator's and the fvc
* amplifier's benches, 125 C takes 31,765 iterations and 119 CPU s, as many as the Sparse solver
* takes (31,847), and q_ref agrees with Sparse's to 0.2 ppm, where the default read 7 ppm off;
* -40 C, 27 C, slow_cold and fast_hot take 134 to 148 CPU s (dev runs of 2026-12-26 on the drift
* bench's cells: core and bias extracted, one-shot schematic with its drawn wiring; five side by
* side). The circuit solved is the same.
.option pivrel=0.1

* FOUT and VDDD: the output shifter's edges against Q's, for FOUT's high time
.save v(q) i(vsum) v(int) v(vref) v(ctrig) v(vdd) v(win) v(fout) v(vddd)
+ v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.control
set wr_singlescale
set wr_vecnames
* Steps of at most 100 ns: with 145 ns steps Newton failed at 4.07 us, while the trim DAC's
* bit-0 stack settled behind the bias's cascode line (timestep too small, tt)
tran 200n 62.3u 0 100n
let q = v(q)
let isum = i(vsum)
let int = v(int)
let vref = v(vref)
let trig = v(ctrig)
let supply = v(vdd)
let win = v(win)
let fout = v(fout)
let supply_out = v(vddd)
let t7 = v(t7)
let t6 = v(t6)
let t5 = v(t5)
let t4 = v(t4)
let t3 = v(t3)
let t2 = v(t2)
let t1 = v(t1)
let t0 = v(t0)
wrdata packet.dat q isum int vref trig supply win fout supply_out t7 t6 t5 t4 t3 t2 t1 t0
.endc
.end
