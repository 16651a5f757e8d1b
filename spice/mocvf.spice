.subckt mocvf VDD VDDD VSS VREF VIN VCAL SEL_CAL CHOP TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FOUT
* Every current of the converter is I_B = VREF/R_B times a mirror ratio, so the scale factor
* rests on vin/VREF, R*C_os and ratios alone.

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

* INTEGRATOR, INPUT SWITCHES, PACKET SINK, INPUT COMPARATOR
* FB and SUM are joined here
Xcore VIN VCAL VREF SEL SELB CH CHB P PB IBOTA IBINC IRSNK VCN TRIG SUM SUM INT VDD VSS core

* ONE-SHOT
Xoneshot TRIG T7 T6 T5 T4 T3 T2 T1 T0 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VREF IRDAC IBRC VCP VPH P PB Q VDD VSS oneshot

* OUTPUT
Xout Q FOUT VDDD VSS lsd

* ESTIMATED WIRING BETWEEN BLOCKS
CWTRIG TRIG VSS 15f $ estimate, comparator to one-shot
CWP P VSS 20f $ estimate, one-shot to the sink's steering gate
CWPB PB VSS 20f $ estimate, as P
CWQ Q VSS 10f $ estimate, one-shot to the output shifter
CWVREF VREF VSS 30f $ estimate, pin to bias, OTA and comparators
CWVPH VPH VSS 20f $ estimate
CWVCN VCN VSS 10f $ estimate
CWVCP VCP VSS 10f $ estimate
.ends mocvf
