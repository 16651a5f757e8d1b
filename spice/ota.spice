* Junction areas and perimeters come from w and ng inside the kit's subcircuits.
.subckt ota INP INN OUT IB CH CHB VDD VSS
* BIAS
XM8 IB IB VDD VDD sg13_hv_pmos w=10u l=1u ng=2 $ 10 uA diode, V_SG 0.9 V, unit of the mirrors
XM5 TAIL IB VDD VDD sg13_hv_pmos w=20u l=1u ng=4 $ 2 units: 20 uA tail, Vdsat 0.17 V
* INPUT PAIR
XM1 D1 GA TAIL VDD sg13_hv_pmos w=40u l=1u ng=8 $ wide for gm at 10 uA
XM2 D2 GB TAIL VDD sg13_hv_pmos w=40u l=1u ng=8 $ matched to M1
* MIRROR LOAD
XM3 D1 GL VSS VSS sg13_hv_nmos w=10u l=2u ng=2 $ V_GS 0.8 V at 10 uA; 20 um^2 halves its offset share
XM4 D2 GL VSS VSS sg13_hv_nmos w=10u l=2u ng=2 $ matched to M3
* SECOND STAGE
XM6 OUT X VSS VSS sg13_hv_nmos w=70u l=2u ng=14 $ 7 x M4 density: no systematic offset
XM7 OUT IB VDD VDD sg13_hv_pmos w=70u l=1u ng=14 $ 7 units: 70 uA, Vdsat 0.17 V
* COMPENSATION
XRZ X CZ VSS rppd w=1u l=7u $ 1.9 kOhm nulling resistor, zero near p2
XCC CZ OUT cap_cmim w=28.3u l=28.3u $ 1.2 pF Miller cap

* CHOPPER
* CH low: INP on M2, diode at D1, second stage from D2. CH high: INP on M1, diode at D2,
* second stage from D1. INP always drives the output-side device, so the sign of the gain
* holds while the pair's and the mirror's mismatch change sign. Every node switched sits
* near 0.8 V, so NMOS switches with VDD on the gate suffice, and none carries DC current.
XSAN GA CHB INN VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ pair gates, a few kOhm into 80 fF
XSAP GA CH INP VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSBP GB CHB INP VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSBN GB CH INN VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSL1 GL CHB D1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ diode connection, gate current only
XSL2 GL CH D2 VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSX2 X CHB D2 VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ carries the Miller current: 1 kOhm, pole above 500 MHz
XSX1 X CH D1 VSS sg13_hv_nmos w=4u l=0.45u ng=1
.ends ota
