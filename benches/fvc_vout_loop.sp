fvc output amplifier loop gain in place: loop opened at the output, INP at 1.3 V (and 0.8, 1.8 V) through the Sallen-Key network, 20 pF and 100 kOhm load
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

* INPUT: through 1 kOhm into the Sallen-Key network; the control block sets mid scale (1.3 V,
* 0.5 V above VREF) for pm_deg, ugf_hz and loop_gain_db, and 0 and 100% FS for pm_min_deg
VINS vis 0 1.3
RIN vis in 1k
Xsk in out filt 0 sk

* OUTPUT AMPLIFIER, LOOP OPENED BETWEEN THE OUTPUT STAGE (OD) AND THE OUTPUT PIN (OUT)
* Every path of the loop passes there: the divider and the Sallen-Key capacitor C1 (whose
* positive feedback through R2 to INP is part of the loop) hang on OUT, the Miller capacitor
* on OD. Opened at the divider alone, the return ratio would hold the Sallen-Key's positive
* loop inside its open-loop gain, which is unstable by itself below f0 and breaks the Bode reading.
Xvout filt od out vref ibota vdd 0 vout_open
CL out 0 20p
RL out 0 100k

* MIDDLEBROOK DOUBLE INJECTION (Tian): series voltage from OD to OUT, shunt current into OD;
* both are zero at DC, so the operating point is the closed loop's
VT out od dc 0 ac 0
IT 0 od dc 0 ac 0

.save v(out) v(od) i(vt) v(filt) v(in) v(vref) v(ibota) v(vdd)
.control
set num_threads=1
* Figures at mid scale: pm_deg, ugf_hz, loop_gain_db; pm_min_deg is the least phase margin of
* the three levels (INP 0.8, 1.3, 1.8 V: VOUT at 0, 50 and 100% FS, where the output stage
* carries 18, 28 and 38 uA). Values are carried between plots in variables.
set pmmin = 1000
foreach vin 0.8 1.8 1.3
  alter vins dc=$vin
  op
  let vgib = v(vdd) - v(ibota)
  if vgib < 0.5
    echo "error: the IB line is off at the operating point"
    quit 1
  end
  * no DC current flows into the Sallen-Key network; an operating point that fell back to a
  * transient one breaks this
  if abs(v(filt) - v(in)) > 1e-4
    echo "error: V(FILT) differs from V(IN): not a DC solution, INP $vin V"
    quit 1
  end
  let vo = v(out) - v(vref) - 2 * (v(filt) - v(vref))
  if abs(vo) > 0.05
    echo "error: the loop is not closed at the operating point, INP $vin V"
    quit 1
  end
  alter vt acmag=1
  alter it acmag=0
  ac dec 20 0.01 1g
  * return ratio of the voltage injection, kept in this plot
  let tvv = -v(od)/v(out)
  set vplot = $curplot
  alter vt acmag=0
  alter it acmag=1
  ac dec 20 0.01 1g
  alter it acmag=0
  * return ratio of the current injection, and the two combined
  let tv = {$vplot}.tvv
  let ifwd = -i(vt)
  let iret = 1 + i(vt)
  let ti = iret/ifwd
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  * the loop must be negative feedback with gain at the lowest frequency
  if tdb[0] < 20
    echo "error: loop gain below 20 dB at the lowest frequency, INP $vin V"
    quit 1
  end
  if abs(tph[0]) > 30
    echo "error: loop phase far from 0 deg at the lowest frequency, INP $vin V: wrong sign or no loop"
    quit 1
  end
  * unity-gain crossing: every fall through 0 dB is counted, and there must be one
  let nfall = 0
  let kc = 0
  let k = 1
  let np = length(tdb)
  while k < np
    if tdb[k-1] >= 0
      if tdb[k] < 0
        let nfall = nfall + 1
        let kc = k
      end
    end
    let k = k + 1
  end
  if nfall < 1
    echo "error: the loop gain never falls through 0 dB, INP $vin V"
    quit 1
  end
  if nfall > 1
    echo "error: the loop gain falls through 0 dB more than once, INP $vin V"
    quit 1
  end
  * interpolate in log frequency and dB between the points around the crossing
  let fr = real(frequency)
  let f0 = fr[kc-1]
  let f1 = fr[kc]
  let share = tdb[kc-1] / (tdb[kc-1] - tdb[kc])
  let ugf = 10^(log10(f0) + share * (log10(f1) - log10(f0)))
  let pm = 180 + tph[kc-1] + share * (tph[kc] - tph[kc-1])
  let pmlow = $pmmin
  if pm < pmlow
    set pmmin = "$&pm"
  end
end
* the last level run is mid scale
let pm_deg = pm
let ugf_hz = ugf
let loop_gain_db = tdb[0]
let pm_min_deg = $pmmin
print pm_deg
print ugf_hz
print loop_gain_db
print pm_min_deg
shell ps -C ngspice -o times -o args
.endc
.end
