* fvc block parameters for the model (meas/fvc_model.py writes the title, the corner's header,
* the cells and spice/fvc.spice above this body)
* Prints: r_f_ohm, r_cal_fvc_ohm (each path with its switch, summing node at VREF), c_f_f,
* vos_op_ch0_v and vos_op_ch1_v (V(INT) - VREF of the integrator in operation with no packet,
* by chopper state: the OTA's offset and R_f times the summing node's leakage), vout_gain and
* vout_offset_v (VOUT - VREF against V(IN) - VREF of the filter with the output amplifier at DC,
* from 0.1 and 1.0 V above VREF), sk_f0_hz and sk_q (where the filter's phase passes -90 deg,
* and its gain there over the DC gain), vref_v.

* SUPPLY AND REFERENCE
VVDD vdds 0 {vdd}
RVDD vdds vdd 1
VVDDD vddds 0 {vddd}
RVDDD vddds vddd 1
VREFS vrs 0 0.8
RREF vrs vref 100
CPADREF vref 0 2p $ estimate, bond pad and protection of the VREF pin

* THE INTEGRATOR IN OPERATION, NO PACKET: its output offset, one copy in each chopper state
* mocvf's bias, OTA, input comparator and idle sink with rfb (SEL low), as in the fvc; each copy
* has a bias of its own, and each bias's DAC and ramp comparator outputs are loaded by their
* blocks' diodes. The whole fvc's operating point at slow_cold was not found (transient
* fallback, "timestep too small"), with the one-shot, edge latch and shifters idle around it.
VSELO selo 0 0
VSELBO selbo 0 {vdd}
VCHL chl 0 0
VCHBL chbl 0 {vdd}
VPIDLE pidle 0 0
VCALS vcs vrs 1.5
RCAL vcs vcal 1k
Xbias0 vref ibota0 ibinc0 ibrc0 irdac0 irsnk0 vcn0 vcp0 vph0 vdd 0 bias
Xota0 vref sum0 int0 ibota0 chl chbl vdd 0 ota
Xrfb0 int0 sum0 vcal selo selbo 0 rfb
Xsink0 irsnk0 sum0 vdd pidle vph0 vcn0 vdd 0 sink
Xinc0 vref int0 cmp0 ibinc0 vdd 0 incomp
XMDAC0 irdac0 irdac0 vdd vdd sg13_hv_pmos w=152u l=10u ng=76 $ the trim DAC's reference device
XMRC0 ibrc0 ibrc0 vdd vdd sg13_hv_pmos w=10u l=1u ng=2 $ the ramp comparator's bias diode
CINT0 int0 0 20f $ estimate: the filter's and comparator's inputs and wiring
Xbias1 vref ibota1 ibinc1 ibrc1 irdac1 irsnk1 vcn1 vcp1 vph1 vdd 0 bias
Xota1 vref sum1 int1 ibota1 chbl chl vdd 0 ota
Xrfb1 int1 sum1 vcal selo selbo 0 rfb
Xsink1 irsnk1 sum1 vdd pidle vph1 vcn1 vdd 0 sink
Xinc1 vref int1 cmp1 ibinc1 vdd 0 incomp
XMDAC1 irdac1 irdac1 vdd vdd sg13_hv_pmos w=152u l=10u ng=76 $ as XMDAC0
XMRC1 ibrc1 ibrc1 vdd vdd sg13_hv_pmos w=10u l=1u ng=2 $ as XMRC0
CINT1 int1 0 20f $ estimate, as CINT0

* R_F, R_CAL AND C_F: a second rfb with its summing node held at VREF through an ammeter
VINTR intr 0 1.8
VSUMR sumr 0 dc 0.8 ac 1
VCALR calr 0 2.3
VSELR selr 0 0
VSELBR selbr 0 {vdd}
Xrfb intr sumr calr selr selbr 0 rfb

* FILTER WITH THE OUTPUT AMPLIFIER: a second sk and vout on a bias and OTA of their own (the OTA's
* diode makes vout's bias line), input from a source through 1 kOhm
Xbias2 vref ibota2 ibinc2 ibrc2 irdac2 irsnk2 vcn2 vcp2 vph2 vdd 0 bias
Xota2 vref otao2 otao2 ibota2 0 vdd vdd 0 ota
XMDAC2 irdac2 irdac2 vdd vdd sg13_hv_pmos w=152u l=10u ng=76 $ as XMDAC0
XMRC2 ibrc2 ibrc2 vdd vdd sg13_hv_pmos w=10u l=1u ng=2 $ as XMRC0
VIN2 in2s 0 dc 0.9 ac 1
RIN2 in2s in2 1k
Xsk2 in2 out2 filt2 0 sk
Xvout2 filt2 out2 vref ibota2 vdd 0 vout
CLOAD2 out2 0 20p
RLOAD2 out2 0 100k

.option itl1=500
* KLU's default pivot tolerance let some operating points of the bias, OTA and amplifier
* fixture fall back to a transient point that is no DC solution (Design failures, "fvc: the
* output amplifier's first sizings"); with 0.1 none did
.option pivrel=0.1
* Newton's first guess for each bias's two mirror gates at their designed levels (tt), as in
* the model's loop deck. A nodeset only starts Newton.
.nodeset v(xbias0.xloop_pgate)={vdd-0.96} v(xbias0.xloop_ngate)=0.74
+ v(xbias1.xloop_pgate)={vdd-0.96} v(xbias1.xloop_ngate)=0.74
+ v(xbias2.xloop_pgate)={vdd-0.96} v(xbias2.xloop_ngate)=0.74
.control
set num_threads=1
* each figure is kept in a variable, which outlives the analysis's own vectors
* operation, CHOP low (copy 0) and high (copy 1)
op
let x = v(int0) - v(vref)
set vos0 = $&x
let x = 1.0 / i(vsumr)
set rf = $&x
let x = v(vref)
set vref0 = $&x
let x = v(out2) - v(vref)
set vo1 = $&x
let x = v(vddd)
set vdddv = $&x
let x = v(vdd)
set vddv = $&x
let x = v(int1) - v(vref)
set vos1 = $&x
* calibration path, and the filter's input at 1.0 V above VREF
alter vselr dc = $vddv
alter vselbr dc = 0
alter vin2 dc = 1.8
op
let x = 1.5 / i(vsumr)
set rcal = $&x
let x = v(out2) - v(vref)
set vo2 = $&x
* C_f at 10 kHz with R_f open (the calibration state), and the filter's response
alter vin2 dc = 1.3
ac lin 1 10k 10k
let x = imag(-i(vsumr)) / (2 * pi * 10e3)
set cf = $&x
ac dec 200 100 100k
let h = v(out2)
let ph = cph(h) * 180 / pi
let mag = abs(h)
meas ac f0 when ph = -90
meas ac h0 find mag at = 100
meas ac hf0 find mag at = $&f0
let x = hf0 / h0
set q = $&x
set f0v = $&f0
let gain = ($vo2 - $vo1) / 0.9
let offs = $vo1 - gain * 0.1
echo "r_f_ohm = $rf"
echo "r_cal_fvc_ohm = $rcal"
echo "c_f_f = $cf"
echo "vos_op_ch0_v = $vos0"
echo "vos_op_ch1_v = $vos1"
echo "vout_gain = $&gain"
echo "vout_offset_v = $&offs"
echo "sk_f0_hz = $f0v"
echo "sk_q = $q"
echo "vref_v = $vref0"
.endc
.end
