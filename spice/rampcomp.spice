.subckt rampcomp INP INN OUT IB VDD VSS
* BIAS
XMB IB IB VDD VDD sg13_hv_pmos w=10u l=1u ng=2 $ 10 uA diode, same unit as the other blocks
XMT TAIL IB VDD VDD sg13_hv_pmos w=20u l=1u ng=4 $ 2 units: 20 uA tail for gm
* INPUT PAIR
XMA DA INP TAIL TAIL sg13_hv_pmos w=20u l=0.5u ng=4 $ short for speed; own well at TAIL, so VDD reaches no input capacitance
XMBB DB INN TAIL TAIL sg13_hv_pmos w=20u l=0.5u ng=4 $ matched to XMA, same well
* MIRROR LOAD
XMDA DA DA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ diode, small for a fast node
XMDB DB DA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ matched to XMDA
* SECOND STAGE
XM6 O2 DB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ twice the diode density: 20 uA at balance
XM7 O2 IB VDD VDD sg13_hv_pmos w=20u l=1u ng=4 $ 2 units: 20 uA pull-up
* OUTPUT BUFFER
XM8 O3 O2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ small first inverter
XM9 O3 O2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ small first inverter
XM10 O4 O3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XM11 O4 O3 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XM12 OUT O4 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ drives the latch's reset
XM13 OUT O4 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
.ends rampcomp
