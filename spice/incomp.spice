* Junction areas and perimeters come from w and ng inside the kit's subcircuits.
.subckt incomp INP INN OUT IB VDD VSS
* BIAS
XMB IB IB VDD VDD sg13_hv_pmos w=10u l=1u ng=2 $ 10 uA diode, same unit as the OTA's
XMT TAIL IB VDD VDD sg13_hv_pmos w=20u l=1u ng=4 $ 2 units: 20 uA tail, delay <= 50 ns at fast_hot
* INPUT PAIR
XMA DA INP TAIL VDD sg13_hv_pmos w=40u l=1u ng=8 $ wide: near weak inversion, hysteresis tracks kT/q
XMB2 DB INN TAIL VDD sg13_hv_pmos w=40u l=1u ng=8 $ matched to XMA
* LOAD WITH POSITIVE FEEDBACK
XMDA DA DA VSS VSS sg13_hv_nmos w=9u l=1u ng=9 $ diode, 9 unit fingers
XMDB DB DB VSS VSS sg13_hv_nmos w=9u l=1u ng=9 $ diode, 9 unit fingers
XMXA DA DB VSS VSS sg13_hv_nmos w=10u l=1u ng=10 $ cross-coupled, 10/9 of the diode: 12 mV hysteresis
XMXB DB DA VSS VSS sg13_hv_nmos w=10u l=1u ng=10 $ cross-coupled, 10/9 of the diode: 12 mV hysteresis
* SECOND STAGE
XM6 O2 DA VSS VSS sg13_hv_nmos w=6u l=1u ng=6 $ copies the diode current
XM7 PD DB VSS VSS sg13_hv_nmos w=6u l=1u ng=6 $ copies the diode current
XM8 PD PD VDD VDD sg13_hv_pmos w=4u l=1u ng=1 $ mirror diode
XM9 O2 PD VDD VDD sg13_hv_pmos w=4u l=1u ng=1 $ mirror output, O2 swings rail to rail
* OUTPUT BUFFER
XM10 O3 O2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ small first inverter
XM11 O3 O2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ small first inverter
XM12 OUT O3 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ drives TRIG, ~10 fF
XM13 OUT O3 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ drives TRIG, ~10 fF
.ends incomp
