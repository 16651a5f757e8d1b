integrator loop gain and offset in place, both chopper states: core at half scale, packet steered to the dump
.include spice/core.spice
* the bias and ramp comparator are leaves of the converter's configuration but not
* of the core's own
.include spice/bias.spice
.include spice/rampcomp.spice

* SUPPLY AND REFERENCE
VVDD vdds 0 {vdd}
RVDD vdds vdd 1
VREFS vrs 0 0.8
RREF vrs vref 100

* BIAS
Xbias vref ibota ibinc ibrc irdac irsnk vcn vcp vph vdd 0 bias

* INPUTS: 1.0 V above the reference through 1 kOhm; calibration drive idle
VINS vis vrs 1.0
RIN vis vin 1k
VCALS vcs vrs 1.5
RCAL vcs vcal 1k
VSELS sels 0 0
RSEL sels sel 1k
VSELBS selbs 0 {vdd}
RSELB selbs selb 1k

* CHOPPER STATE, at the level shifter's VDD swing; the control block sets both states
ECHS chs 0 vdd 0 0
RCH chs ch 1k
ECHBS chbs 0 vdd 0 1
RCHB chbs chb 1k

* STEERING: P low, PB at the steering level, packet to the dump
VPS ps 0 0
RP ps p 1k
RPB vph pb 1k

* CORE, LOOP OPENED AT THE OTA INPUT
Xcore vin vcal vref sel selb ch chb p pb ibota ibinc irsnk vcn trig fb sum int vdd 0 core
* comparator load on TRIG: one-shot input
CTRIG trig 0 15f

* ONE-SHOT'S TRIM DAC REFERENCE AND RAMP COMPARATOR, IDLE
* After the core, so that a mismatch sample draws the core's devices as the other benches do.
* IRDAC sees the trim DAC's reference device and the gates of its 80 unit sources (3,120 um2
* of PMOS gate, as in spice/trimdac.spice); this bench reads only operating points and the
* OTA's loop, so the units' channels, switches and series stacks, whose floating inner nodes
* kept two mismatch samples' operating points from converging, stand as a gate load.
XMREFL irdac irdac vdd vdd sg13_hv_pmos w=152u l=10u ng=76 $ the DAC's reference device
XMUNITG vdd irdac vdd vdd sg13_hv_pmos w=160u l=10u ng=80 $ gates of the 80 unit sources
* The ramp comparator with C_os held discharged, as between packets.
XCOS ramp 0 cap_cmim w=50.54u l=50.54u $ C_os, as in the one-shot
XMDIS ramp vph 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 $ discharge switch, its gate at VPH while Q is low
CWRAMP ramp 0 74f $ estimate: RAMP's wiring in the extracted one-shot
XRC ramp vref rcout ibrc vdd 0 rampcomp
CWRCOUT rcout 0 5f $ estimate, the latch's reset input and wiring

* KLU's default pivot tolerance (1e-3) left gmin and source stepping at a singular matrix, and
* the transient fallback then settled in one mismatch sample of the extracted bias at a second DC
* solution, the integrator at its low rail; with 0.1 the operating point is found directly (as
* in the fvc amplifier's benches). A converged point is the same.
.option pivrel=0.1

* OPERATING POINT: 1e12 H across C_int holds INT 0.5 V above SUM at DC only
LDC int dcmid 1e12
VSHIFT dcmid sum 0.5

* MIDDLEBROOK DOUBLE INJECTION (Tian): series voltage into FB, shunt current into SUM
VT fb sum dc 0 ac 0
IT 0 sum dc 0 ac 0

.save v(sum) v(fb) i(vt) v(int) v(ibota) v(vdd) v(vref)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* T is real from 10 kHz, between the OTA's first pole and the 400 kOhm x C_int corner; the
* voltage and current return ratios are combined as Tian's double injection
* STATE 0
alter echs gain=0
alter echbs gain=1
alter vt acmag=0
alter it acmag=0
op
let vint = v(int)
let vgota = v(vdd) - v(ibota)
if vgota < 0.5
  echo "error: OTA bias diode off at the operating point, chopper state 0"
  quit 1
end
if vint < 0.6
  echo "error: integrator output below its range at the operating point, chopper state 0"
  quit 1
end
if vint > 2.4
  echo "error: integrator output above its range at the operating point, chopper state 0"
  quit 1
end
let offset_ch0_mv = (v(fb) - v(vref))*1000
print offset_ch0_mv
alter vt acmag=1
ac dec 40 10k 1g
alter vt acmag=0
alter it acmag=1
ac dec 40 10k 1g
let tv = -ac1.v(sum)/ac1.v(fb)
let ifwd = -i(vt)
let iret = 1 + i(vt)
let ti = iret/ifwd
let t = (tv*ti - 1)/(tv + ti + 2)
let lre = real(t)
let lim = imag(t)
wrdata loop_ch0.dat lre lim
* STATE 1
alter echs gain=1
alter echbs gain=0
alter vt acmag=0
alter it acmag=0
op
let vint = v(int)
let vgota = v(vdd) - v(ibota)
if vgota < 0.5
  echo "error: OTA bias diode off at the operating point, chopper state 1"
  quit 1
end
if vint < 0.6
  echo "error: integrator output below its range at the operating point, chopper state 1"
  quit 1
end
if vint > 2.4
  echo "error: integrator output above its range at the operating point, chopper state 1"
  quit 1
end
let offset_ch1_mv = (v(fb) - v(vref))*1000
print offset_ch1_mv
alter vt acmag=1
ac dec 40 10k 1g
alter vt acmag=0
alter it acmag=1
ac dec 40 10k 1g
let tv = -ac3.v(sum)/ac3.v(fb)
let ifwd = -i(vt)
let iret = 1 + i(vt)
let ti = iret/ifwd
let t = (tv*ti - 1)/(tv + ti + 2)
let lre = real(t)
let lim = imag(t)
wrdata loop_ch1.dat lre lim

* MEAN OF THE STATES, as a chopped count sees it
let offset_mv = abs(op1.offset_ch0_mv + op2.offset_ch1_mv)/2
print offset_mv
shell ps -C ngspice -o times -o args
.endc
.end
