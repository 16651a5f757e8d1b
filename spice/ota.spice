* Junction areas and perimeters come from w and ng inside the kit's subcircuits.
.subckt ota INP INN OUT IB VDD VSS
* BIAS
XM8 IB IB VDD VDD sg13_hv_pmos w=10u l=1u ng=2 $ 10 uA diode, V_SG 0.9 V, unit of the mirrors
XM5 TAIL IB VDD VDD sg13_hv_pmos w=20u l=1u ng=4 $ 2 units: 20 uA tail, Vdsat 0.17 V
* INPUT PAIR
XM1 D1 INN TAIL VDD sg13_hv_pmos w=40u l=1u ng=8 $ wide for gm at 10 uA
XM2 D2 INP TAIL VDD sg13_hv_pmos w=40u l=1u ng=8 $ matched to M1
* MIRROR LOAD
XM3 D1 D1 VSS VSS sg13_hv_nmos w=10u l=2u ng=2 $ V_GS 0.8 V at 10 uA; 20 um^2 halves its offset share
XM4 D2 D1 VSS VSS sg13_hv_nmos w=10u l=2u ng=2 $ matched to M3
* SECOND STAGE
XM6 OUT D2 VSS VSS sg13_hv_nmos w=70u l=2u ng=14 $ 7 x M4 density: no systematic offset
XM7 OUT IB VDD VDD sg13_hv_pmos w=70u l=1u ng=14 $ 7 units: 70 uA, Vdsat 0.17 V
* COMPENSATION
XRZ D2 CZ VSS rppd w=1u l=7u $ 1.9 kOhm nulling resistor, zero near p2
XCC CZ OUT cap_cmim w=28.3u l=28.3u $ 1.2 pF Miller cap
.ends ota
