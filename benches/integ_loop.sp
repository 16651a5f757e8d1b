integrator loop gain in place: core at half scale, packet steered to the dump
.include spice/core.spice

* SUPPLY AND REFERENCE
VVDD vdds 0 {vdd}
RVDD vdds vdd 1
VREFS vrs 0 0.8
RREF vrs vref 100

* BIAS
Xbias vref ibota ibinc ibrc irdac irsnk vcn vcp vph vdd 0 bias
* one-shot's bias loads: ramp comparator and trim DAC reference diodes
XMBRC ibrc ibrc vdd vdd sg13_hv_pmos w=10u l=1u ng=2
XMBDAC irdac irdac vdd vdd sg13_hv_pmos w=10u l=1u ng=2

* INPUTS: 1.0 V above the reference through 1 kOhm; calibration drive idle
VINS vis vrs 1.0
RIN vis vin 1k
VCALS vcs vrs 1.5
RCAL vcs vcal 1k
VSELS sels 0 0
RSEL sels sel 1k
VSELBS selbs 0 {vdd}
RSELB selbs selb 1k

* STEERING: P low, PB at the steering level, packet to the dump
VPS ps 0 0
RP ps p 1k
RPB vph pb 1k

* CORE, LOOP OPENED AT THE OTA INPUT
Xcore vin vcal vref sel selb p pb ibota ibinc irsnk vcn trig fb sum int vdd 0 core_open
* comparator load on TRIG: one-shot input
CTRIG trig 0 15f

* OPERATING POINT: 1e12 H across C_int holds INT 0.5 V above SUM at DC only
LDC int dcmid 1e12
VSHIFT dcmid sum 0.5

* MIDDLEBROOK DOUBLE INJECTION (Tian): series voltage into FB, shunt current into SUM
VT fb sum dc 0 ac 0
IT 0 sum dc 0 ac 0

.save v(sum) v(fb) i(vt) v(int) v(ibota) v(vdd) v(vref)
.control
set num_threads=1
op
let vint = v(int)
let vgota = v(vdd) - v(ibota)
if vgota < 0.5
  echo "error: OTA bias diode off at the operating point"
  quit 1
end
if (vint < 0.6) | (vint > 2.4)
  echo "error: integrator output outside its range at the operating point"
  quit 1
end
* systematic input offset of the OTA in place, magnitude
let offset_mv = abs(v(fb) - v(vref))*1000
print offset_mv
* from 10 kHz: T is real between the OTA's first pole and the 400 kOhm x C_int corner
alter vt acmag=1
alter it acmag=0
ac dec 40 10k 1g
alter vt acmag=0
alter it acmag=1
ac dec 40 10k 1g
* voltage and current return ratios, combined
let tv = -ac1.v(sum)/ac1.v(fb)
let ifwd = -ac2.i(vt)
let iret = 1 + ac2.i(vt)
let ti = iret/ifwd
let t = (tv*ti - 1)/(tv + ti + 2)
let lre = real(t)
let lim = imag(t)
set wr_singlescale
set wr_vecnames
wrdata loop.dat lre lim
shell ps -C ngspice -o times -o args
.endc
.end
