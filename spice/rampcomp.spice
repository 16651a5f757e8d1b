.subckt rampcomp INP INN OUT IB VDD VSS
* BIAS
XMB IB IB VDD VDD sg13_hv_pmos w=10u l=1u ng=2 $ 10 uA diode, same unit as the other blocks
XMT TAIL IB VDD VDD sg13_hv_pmos w=40u l=1u ng=8 $ 4 units: 40 uA tail, gm of the wide pair against the load's offset
* INPUT PAIR
XMA DA INP TAIL TAIL sg13_hv_pmos w=80u l=0.5u ng=8 $ 40 um2: 1 mV pair sigma; short for speed; own well at TAIL, so VDD reaches no input capacitance
XMBB DB INN TAIL TAIL sg13_hv_pmos w=80u l=0.5u ng=8 $ matched to XMA, same well
* MIRROR LOAD
XMDA DA DA VSS VSS sg13_hv_nmos w=2u l=1u ng=1 $ diode: low gm against the pair's, small for a fast node
XMDB DB DA VSS VSS sg13_hv_nmos w=2u l=1u ng=1 $ matched to XMDA
* SECOND STAGE
XM6 O2 DB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 $ as the diode: 20 uA at balance, as each load side
XM7 O2 IB VDD VDD sg13_hv_pmos w=20u l=1u ng=4 $ 2 units: 20 uA pull-up
* OUTPUT BUFFER
XM8 O3 O2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ small first inverter
XM9 O3 O2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ small first inverter
XM10 O4 O3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XM11 O4 O3 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XM12 OUT O4 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ drives the latch's reset
XM13 OUT O4 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
* The ramp comparator is drawn inside the one-shot (layout/oneshot.tcl); it carried no
* estimated wire load of its own, and the extracted one-shot carries its wiring.
.ends rampcomp
