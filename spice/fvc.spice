.subckt fvc VDD VDDD VSS VREF FIN VCAL SEL_CAL CHOP TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VOUT QOUT OVR
* The frequency-to-voltage converter: each rising edge of FIN fires mocvf's one-shot, whose
* packet (i0 for t_os) leaves the summing node of an integrator with R_f || C_f feedback, so
* VINT - VREF = f i0 t_os R_f (1.0 V at 1 MHz); a gain-2 Sallen-Key filter referred to VREF
* gives VOUT - VREF = f / (0.5 MHz/V). With SEL_CAL high R_f opens, R_cal takes VCAL and the
* input comparator fires the one-shot in place of FIN: the converter runs as a mocvf, and
* mocvf's logic trims i0 t_os R_cal against its clock.
* Every current is I_B = VREF/R_B times a mirror ratio, as in mocvf.

* BIAS
Xbias VREF IBOTA IBINC IBRC IRDAC IRSNK VCN VCP VPH VDD VSS bias

* LEVEL SHIFTERS IN
Xsel SEL_CAL SEL SELB VDD VDDD VSS lsu
Xchop CHOP CH CHB VDD VDDD VSS lsu
Xtrim7 TRIM7 T7 TB7 VDD VDDD VSS lsu
Xtrim6 TRIM6 T6 TB6 VDD VDDD VSS lsu
Xtrim5 TRIM5 T5 TB5 VDD VDDD VSS lsu
Xtrim4 TRIM4 T4 TB4 VDD VDDD VSS lsu
Xtrim3 TRIM3 T3 TB3 VDD VDDD VSS lsu
Xtrim2 TRIM2 T2 TB2 VDD VDDD VSS lsu
Xtrim1 TRIM1 T1 TB1 VDD VDDD VSS lsu
Xtrim0 TRIM0 T0 TB0 VDD VDDD VSS lsu

* INTEGRATOR: mocvf's OTA with R_f, R_cal and C_f
Xota VREF SUM INT IBOTA CH CHB VDD VSS ota
Xrfb INT SUM VCAL SEL SELB VSS rfb

* PACKET SINK: pulls i0 out of SUM while P is high; the dump side returns to VDD, as in the core
Xsink IRSNK SUM VDD P PB VCN VDD VSS sink

* INPUT COMPARATOR: fires the one-shot in calibration, when INT falls to VREF
Xincomp VREF INT CMP IBINC VDD VSS incomp

* EDGE LATCH: FIN straight from the pin at VDDD level; TRIG = pending edge (SEL low) or CMP
Xedge FIN CMP SEL SELB Q TRIG OVRH VDD VDDD VSS edge

* ONE-SHOT
Xoneshot TRIG T7 T6 T5 T4 T3 T2 T1 T0 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VREF IRDAC IBRC VCP VPH P PB Q VDD VSS oneshot

* FILTER AND OUTPUT AMPLIFIER: VOUT - VREF = 2 (VINT - VREF) at DC
Xsk INT VOUT FILT VSS sk
Xvout FILT VOUT VREF IBOTA VDD VSS vout

* OUTPUTS TO VDDD
Xqout Q QOUT VDDD VSS lsd
Xovr OVRH OVR VDDD VSS lsd

* ESTIMATED WIRING BETWEEN BLOCKS
CWTRIG TRIG VSS 15f $ estimate, edge latch to one-shot
CWCMP CMP VSS 15f $ estimate, comparator to edge latch
CWP P VSS 20f $ estimate, one-shot to the sink's steering gate
CWPB PB VSS 20f $ estimate, as P
CWQ Q VSS 25f $ estimate, one-shot to the output shifter and the edge latch's clear
CWOVRH OVRH VSS 10f $ estimate, edge latch to its output shifter
CWSEL SEL VSS 30f $ estimate, select line to the edge latch and R_cal's switch
CWSELB SELB VSS 30f $ estimate, as SEL, to R_f's switch
CWSUM SUM VSS 20f $ estimate, summing node: OTA gate, sink output, to the feedback block
CWINT INT VSS 40f $ estimate, OTA output to the feedback block, comparator and filter
CWFILT FILT VSS 10f $ estimate, filter to the output amplifier's input
CWVOUT VOUT VSS 50f $ estimate, output amplifier to the pin and the filter's feedback capacitor
CWIBOTA IBOTA VSS 40f $ estimate, the OTA's bias gate line, run on to the output amplifier
CWVREF VREF VSS 40f $ estimate, pin to bias, OTA, comparators and the output divider
CWVCAL VCAL VSS 20f $ estimate, pin to R_cal
CWVPH VPH VSS 20f $ estimate
CWVCN VCN VSS 10f $ estimate
CWIRSNK IRSNK VSS 10f $ estimate, gate line of the sink mirror
CWSINKC xsink.common VSS 5f $ estimate, the steering pair's common source inside the sink, as the core's wiring carries it
CWVCP VCP VSS 10f $ estimate
.ends fvc
