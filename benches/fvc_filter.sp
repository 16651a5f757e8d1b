fvc Sallen-Key filter with the output amplifier: DC gain, 100 kHz attenuation, ripple at 10% FS and settling of a 10-90% FS step, 20 pF and 100 kOhm load
.include spice/bias.spice
.include spice/ota.spice
.include spice/sk.spice
.include spice/vout.spice
.option num_threads=1
* With KLU's default pivot tolerance (pivrel 1e-3) some operating points of this fixture
* failed: a singular matrix in gmin stepping, then a transient operating point that is no DC
* solution (1 in 30 mismatch samples at tt for each of four sizings of vout, 2 in 30 for the
* bias and OTA alone; scratch runs). With 0.1 none failed: 90 samples of this vout (30 at each
* corner), 30 of the bias and OTA alone, and the three corners. A converged point is the same.
.option pivrel=0.1

* sawon scales the sawtooth; the step source runs from vstart to vstop
.param sawon=1 vstart=0.9 vstop=0.9

* SUPPLY AND REFERENCE
VVDD vdds 0 {vdd}
RVDD vdds vdd 1
VREFS vrs 0 0.8
RREF vrs vref 100

* BIAS, EVERY OUTPUT LOADED
Xbias vref ibota ibinc ibrc irdac irsnk vcn vcp vph vdd 0 bias
* IBOTA: the integrator's OTA, in unity gain at VREF; its diode XM8 makes the IB line
Xota vref otaout otaout ibota ch chb vdd 0 ota
RCH 0 ch 1k $ chopper state low
RCHB vdd chb 1k
COTA otaout 0 30f $ estimate, the OTA output's wiring
* the other pulled outputs into their blocks' diodes, the pushed one into the sink's reference
XMLINC ibinc ibinc vdd vdd sg13_hv_pmos w=10u l=1u ng=2 $ incomp's bias diode
XMLRC ibrc ibrc vdd vdd sg13_hv_pmos w=10u l=1u ng=2 $ rampcomp's bias diode
XMLDAC irdac irdac vdd vdd sg13_hv_pmos w=152u l=10u ng=76 $ the trim DAC's reference device
XMLSNKC irsnk vcn snktap 0 sg13_hv_nmos w=20u l=1u ng=4 $ the sink's reference cascode
XMLSNK snktap irsnk 0 0 sg13_hv_nmos w=160u l=24u ng=8 $ the sink's reference diode

* INPUT, STANDING IN FOR THE INTEGRATOR'S OUTPUT INT, THROUGH 1 KOHM
* Step: 10% to 90% FS at INT (0.9 to 1.7 V) from 50 us, rising with the integrator's own
* R_f C_f = 10 us. Sawtooth: 100 mV p-p at 100 kHz about the step source's level, as the 5 pC
* packets of 10% FS leave on INT (0.5 us rise while the packet flows, then the fall through
* R_f); it starts at its mean, half-way down a fall, so that the filter starts near its
* steady state.
VSTEP vst 0 dc {vstart} ac 1 exp({vstart} {vstop} 50u 10u 1 1)
VSAW vis vst pwl(0 0 4.75u {-0.05*sawon} 5.25u {0.05*sawon} 10u 0) r=0
RIN vis in 1k
Xsk in out filt 0 sk

* OUTPUT AMPLIFIER AND LOAD
Xvout filt out vref ibota vdd 0 vout
CL out 0 20p
RL out 0 100k

.save v(out) v(in) v(filt) v(vref)
.control
set num_threads=1
* Each figure is printed in the plot that made it, once its checks have passed; values that
* later runs need are carried in variables, since vectors stay in their own plot.
* TRANSFER FROM IN TO OUT
ac dec 20 0.1 1meg
let h = v(out)/v(in)
let hdb = db(h)
let fr = real(frequency)
if fr[0] > 0.11
  echo "error: the AC sweep does not start at 0.1 Hz"
  quit 1
end
let dc_gain = mag(h[0])
* 100 kHz is point 120 of the 20-a-decade sweep from 0.1 Hz (no meas: only figures are printed)
if abs(fr[120] - 100k) > 1
  echo "error: point 120 is not at 100 kHz"
  quit 1
end
let h100k = hdb[120]
let atten_100k_db = h100k - hdb[0]
print dc_gain
print atten_100k_db

* RIPPLE AT 10% FS: 20 whole periods from 1.0 ms, after 100 periods
tran 0.1u 1.2m
* the run must start from a true operating point
let vf = v(filt)
let vi = v(in)
if abs(vf[0] - vi[0]) > 1e-4
  echo "error: V(FILT) differs from V(IN) at the ripple run's start: not a DC solution"
  quit 1
end
* window of 20 whole periods, 1.0 to 1.2 ms
let tt0 = time
let win = (tt0 ge 1.0m) * (tt0 le 1.2m)
let nwin = mean(win) * length(win)
if nwin < 200
  echo "error: fewer than 200 time points in the ripple window"
  quit 1
end
let vo = v(out)
let vrmax = vecmax(vo * win - 10 * (1 - win))
let vrmin = vecmin(vo * win + 10 * (1 - win))
let vravg = mean(vo * win) / mean(win)
if abs(vravg - 1.0) > 0.01
  echo "error: VOUT is not at 10% FS during the ripple window"
  quit 1
end
let ripple_10pct_mv = 1000 * (vrmax - vrmin)
print ripple_10pct_mv

* END POINTS OF THE STEP: operating points at 1.7 and 0.9 V
alterparam sawon=0
alterparam vstart=1.7
alterparam vstop=1.7
reset
op
let vin1 = v(in)
* no DC current flows into the Sallen-Key network; an operating point that fell back to a
* transient one breaks this
if abs(v(filt) - vin1) > 1e-4
  echo "error: V(FILT) differs from V(IN) at 1.7 V: not a DC solution"
  quit 1
end
if abs(vin1 - 1.7) > 1e-3
  echo "error: the input is not at 1.7 V for the final operating point"
  quit 1
end
let vo1 = v(out)
set vfin_s = "$&vo1"
alterparam vstart=0.9
alterparam vstop=0.9
reset
op
let vin0 = v(in)
* no DC current flows into the Sallen-Key network; an operating point that fell back to a
* transient one breaks this
if abs(v(filt) - vin0) > 1e-4
  echo "error: V(FILT) differs from V(IN) at 0.9 V: not a DC solution"
  quit 1
end
if abs(vin0 - 0.9) > 1e-3
  echo "error: the input is not at 0.9 V for the initial operating point"
  quit 1
end
let vo0 = v(out)
set vini_s = "$&vo0"

* STEP: 0.1% settling, the last time VOUT is outside the band, from the step's start at 50 us
alterparam vstop=1.7
reset
tran 1u 2.6m
let vf = v(filt)
let vi = v(in)
if abs(vf[0] - vi[0]) > 1e-4
  echo "error: V(FILT) differs from V(IN) at the step run's start: not a DC solution"
  quit 1
end
let vfin = $vfin_s
let vini = $vini_s
let dstep = vfin - vini
if dstep < 1.5
  echo "error: the output step is below 1.5 V"
  quit 1
end
let tol = 1e-3 * dstep
let vo = v(out)
let nt = length(vo)
if abs(vo[nt-1] - vfin) > tol/2
  echo "error: VOUT has not settled to half the band at the end of the run"
  quit 1
end
* the last point outside the band, then the crossing between it and the next point
let tt1 = time
let kl = -1
let k = 0
while k < nt
  if abs(vo[k] - vfin) > tol
    let kl = k
  end
  let k = k + 1
end
if kl < 0
  echo "error: VOUT never left the settling band"
  quit 1
end
if kl >= nt - 1
  echo "error: VOUT is outside the settling band at the end of the run"
  quit 1
end
let ea = abs(vo[kl] - vfin) - tol
let eb = abs(vo[kl+1] - vfin) - tol
let tlast = tt1[kl] + (tt1[kl+1] - tt1[kl]) * ea / (ea - eb)
if tlast < 50u
  echo "error: VOUT left the settling band only before the step"
  quit 1
end
let settle_us = 1e6 * (tlast - 50u)
print settle_us
shell ps -C ngspice -o times -o args
.endc
.end
