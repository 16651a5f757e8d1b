* SUPPLY AND REFERENCE
VVDD vdds 0 {vdd}
RVDD vdds vdd 1
VVDDD vddds 0 {vddd}
RVDDD vddds vddd 1
VREFS vrs 0 0.8
RREF vrs vref 100
CPADREF vref 0 2p $ estimate, bond pad and protection of the VREF pin

* BLOCKS
* Every deck of the parameter set keeps this order, so that a mismatch sample draws the same
* devices in each: ngspice draws them in the order of the instances.
Xbias vref ibota ibinc ibrc irdac irsnk vcn vcp vph vdd 0 bias
Xoneshot trig t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vref irdac ibrc vcp vph osp ospb q vdd 0 oneshot
Xcore vin vcal vref sel selb ch chb p pb ibota ibinc irsnk vcn ctrig fb sum int vdd 0 core
Xout q fout vddd 0 lsd

* ONE-SHOT IDLE AT MID CODE, its steering outputs on their wiring only
RTRIG 0 trig 1k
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
CWOSP osp 0 20f $ estimate, as P
CWOSPB ospb 0 20f $ estimate, as PB
CWQ q 0 10f $ estimate, one-shot to the output shifter
CFOUT fout 0 50f

* INPUTS THROUGH 1 KOHM, each with an ammeter at its pin (positive into the pin)
RIN vis vinr 1k
VAIN vinr vin 0
RCAL vcs vcalr 1k
VACAL vcalr vcal 0
RSEL sels sel 1k
RSELB selbs selb 1k

* STEERING: P low, PB at the steering level, packet to the dump
VPS ps 0 0
RP ps p 1k
RPB vph pb 1k

* COMPARATOR LOAD: the one-shot's input
CWTRIG ctrig 0 15f $ estimate, comparator to one-shot

* SEQUENCE, ONE DC POINT A STEP, EACH SOLVED FROM THE ONE BEFORE
* Each pwl ends on a point at step 1000, because a B source's pwl extrapolates its last segment.
* step 0: VIN 1.0 V and VCAL 1.5 V above the reference, input path, chopper state 0: the offset
* step 10: VIN at the reference, VCAL 1.5 V above it, input path, as in operation: the leakage
* step 30: VIN 1.5 V above the reference, VCAL at it: the input path
* step 60: calibration path selected, VCAL 1.5 V above the reference, VIN at it
* step 90: as step 0 in chopper state 1: its offset
* step 100: as step 10 in chopper state 1
* step 130: calibration path selected, VCAL and VIN at the reference, chopper state 1: the
* leakage in calibration, with VIN where the logic bench holds it
* step 160: as step 130 in chopper state 0
* The converter chops in operation and in calibration alike, so the model takes the leakage of
* each path in both states.
* Switching a path or the chopper takes Newton more than the default 50 iterations of a DC
* sweep point.
.option itl2=500
* Newton's first guess for the bias's two mirror gates at their designed levels (tt): the bias
* is self-biased, and with the trim DAC's decode and stacks in the one-shot, some mismatch
* samples find no operating point from ngspice's own start (gmin and source stepping and the
* transient fallback all fail), and others none from this guess. meas/params.py runs the deck
* from this guess first and, where its operating point fails, again without this line (its
* "Newton's starts"). A nodeset only starts Newton: the point solved is the circuit's own.
.nodeset v(xbias.xloop_pgate)={vdd-0.96} v(xbias.xloop_ngate)=0.74
VSEQ seq 0 0
BVIN vis vrs V = pwl(v(seq), 0,1.0, 10,0, 20,0, 30,1.5, 40,0, 70,0, 80,1.0, 90,1.0, 100,0, 1000,0)
BVCAL vcs vrs V = pwl(v(seq), 0,1.5, 10,1.5, 20,0, 50,0, 60,1.5, 100,1.5, 115,0, 1000,0)
BSEL sels 0 V = v(vdd) * pwl(v(seq), 0,0, 40,0, 50,1, 60,1, 70,0, 115,0, 125,1, 1000,1)
BSELB selbs 0 V = v(vdd) - v(sels)
BCH chs 0 V = v(vdd) * pwl(v(seq), 0,0, 80,0, 90,1, 135,1, 150,0, 1000,0)
BCHB chbs 0 V = v(vdd) - v(chs)
RCH chs ch 1k
RCHB chbs chb 1k

* INTEGRATOR CLOSED AT DC: 1e12 H across C_int holds INT 0.5 V above SUM, so the OTA itself
* drives INT and holds SUM at its offset; the ammeter reads what the loop takes from SUM
* (positive into SUM). FB and SUM are joined as in the converter.
LDC int dcmid 1e12
VSHIFT dcmid mid 0.5
VALOOP mid sum 0
VFB fb sum 0

.save v(seq) v(sum) v(vref) v(int) v(vdd) v(ibota) v(vin) v(vcal)
+ i(vain) i(vacal) i(valoop)
.control
set wr_singlescale
set wr_vecnames
dc vseq 0 160 1
let step = v(seq)
let offset = v(sum) - v(vref)
let supply = v(vdd)
let otabias = v(vdd) - v(ibota)
let int = v(int)
let vin = v(vin) - v(sum)
let vcal = v(vcal) - v(sum)
let iin = i(vain)
let ical = i(vacal)
let iloop = i(valoop)
let vref = v(vref)
wrdata loop.dat step offset supply otabias int vin vcal iin ical iloop vref
.endc
.end
