.subckt rampcomp INP INN OUT IB VDD VSS
* BIAS
XMB IB IB VDD VDD sg13_hv_pmos w=10u l=1u ng=2 $ 10 uA diode, same unit as the other blocks
XMT TAIL IB VDD VDD sg13_hv_pmos w=80u l=1u ng=16 $ 8 units: 80 uA tail; the drawn first stage carries about 17 fF of wiring at DB, and 40 uA left t_d at 15.2 ns (tt) extracted
* INPUT PAIR
XMA DA INP TAIL TAIL sg13_hv_pmos w=40u l=0.5u ng=4 $ 20 um2: about 1.4 mV pair sigma, 0.18% of scale before trim; half the drain on DB of an 80u pair; own well at TAIL, so VDD reaches no input capacitance
XMBB DB INN TAIL TAIL sg13_hv_pmos w=40u l=0.5u ng=4 $ matched to XMA, same well
* MIRROR LOAD
XMDA DA DA VSS VSS sg13_hv_nmos w=6u l=1u ng=1 $ diode: 6 um2, so each load's threshold sigma (2.9 mV) adds about 0.2% of scale before trim, a third of what the 2 um2 of 4u/0.5u gave; W/L 6 keeps DA near 1.1 V at 40 uA
XMDB DB DA VSS VSS sg13_hv_nmos w=6u l=1u ng=1 $ matched to XMDA
* SECOND STAGE
XM6 O2 DB VSS VSS sg13_hv_nmos w=6u l=1u ng=1 $ as the diode: 40 uA at balance, as each load side; with it O2's slew, which lengthens with VDD, balances the inverters' delay, which shortens with it (0.11 to 0.16 ns/V of t_os, wired schematic)
XM7 O2 IB VDD VDD sg13_hv_pmos w=40u l=1u ng=8 $ 4 units: 40 uA pull-up, as XM6 carries at balance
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
