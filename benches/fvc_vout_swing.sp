fvc output amplifier swing, endpoint nonlinearity and offset: DC sweep of INP 0.8 to 1.95 V through the Sallen-Key network, 20 pF and 100 kOhm load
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

* INPUT: the integrator's output through 1 kOhm into the Sallen-Key network; at DC V(FILT) = V(IN)
VINS vis 0 1.3
RIN vis in 1k
Xsk in out filt 0 sk

* OUTPUT AMPLIFIER; ammeters in its supply and at its output pin
VAMMDD vdd vddv 0
VAMMOUT outv out 0
Xvout filt outv vref ibota vddv 0 vout
CL out 0 20p
RL out 0 100k

.save v(out) v(filt) v(in) v(vref) i(vammdd) i(vammout)
.control
set num_threads=1
dc vins 0.8 1.95 5m
* every figure below is checked before it is printed: a failed measurement quits with an error
let n = length(v(out))
if n <> 231
  echo "error: the DC sweep stopped early"
  quit 1
end
* no DC current flows into the Sallen-Key network: a point that is not a true operating point
* (an operating point that fell back to a transient one) breaks this
let kcl = vecmax(abs(v(filt) - v(in)))
if kcl > 1e-4
  echo "error: V(FILT) differs from V(IN): a point is not a DC solution"
  quit 1
end
let x = v(filt)
let y = v(out)
let r = v(vref)
* the sweep's top, INP 1.95 V
if abs(x[n-1] - 1.95) > 1e-4
  echo "error: the sweep's last point is not at 1.95 V"
  quit 1
end
let vout_max_v = y[n-1]
* ENDPOINTS 0.9 AND 1.8 V: points 20 and 200 of the 5 mV sweep
let x1 = x[20]
let x2 = x[200]
if abs(x1 - 0.9) > 1e-4
  echo "error: the 0.9 V point is not where expected"
  quit 1
end
if abs(x2 - 1.8) > 1e-4
  echo "error: the 1.8 V point is not where expected"
  quit 1
end
let y1 = y[20]
let y2 = y[200]
let slope = (y2 - y1) / (x2 - x1)
if slope < 1.9
  echo "error: the gain between the endpoints is below 1.9"
  quit 1
end
* deviation from the endpoint line over the points 20 to 200 (0.9 to 1.8 V), output offset
* over the points 0 to 200 (0.8 to 1.8 V: zero to full scale)
let dev = y - (y1 + slope * (x - x1))
let off = y - r - 2 * (x - r)
let k = 0
let devmax = 0
let offmax = 0
while k <= 200
  if k >= 20
    if abs(dev[k]) > devmax
      let devmax = abs(dev[k])
    end
  end
  if abs(off[k]) > offmax
    let offmax = abs(off[k])
  end
  let k = k + 1
end
* endpoint nonlinearity in % of the 2.0 V span
let nonlin_pct_fs = 100 * devmax / 2.0
* largest |VOUT - VREF - 2 (V(INP) - VREF)| from 0.8 to 1.8 V, VREF at the amplifier's pin
let offset_mv = 1000 * offmax
* own supply current at INP 1.3 V (point 100): supply current less the output pin's current
if abs(x[100] - 1.3) > 1e-4
  echo "error: the 1.3 V point is not where expected"
  quit 1
end
let idd = i(vammdd)
let iout = i(vammout)
let iown_ua = 1e6 * (idd[100] - iout[100])
* VREF's rise through its 100 Ohm at full scale (INP 1.8 V, point 200), the divider's current
let vref_shift_mv = 1000 * (r[200] - 0.8)
print vout_max_v
print nonlin_pct_fs
print offset_mv
print iown_ua
print vref_shift_mv
shell ps -C ngspice -o times -o args
.endc
.end
