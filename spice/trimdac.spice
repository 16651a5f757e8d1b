.subckt trimdac T7 T6 T5 T4 T3 T2 T1 T0 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 IREF Q QB OUT DUMP VCP VPH VDD VSS
* A unit source is a PMOS of w=2u l=10u at 1/76 of IREF (about 132 nA). The base carries
* 32.5 units and bit k carries 2^k/8 units, so I_ramp = I_mid (0.67 + 0.33 code/128) with
* I_mid = 48.5 units. Bits below one unit are series stacks of units, a long device made of
* the same unit. Every unit is its own instance so that units mismatch independently.

* REFERENCE
XMREF IREF IREF VDD VDD sg13_hv_pmos w=152u l=10u ng=76 $ 76 unit fingers: 10 uA, 132 nA a unit

* BASE, 32.5 UNITS
XMBASEU1 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1 $ unit source
XMBASEU2 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU3 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU4 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU5 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU6 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU7 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU8 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU9 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU10 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU11 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU12 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU13 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU14 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU15 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU16 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU17 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU18 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU19 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU20 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU21 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU22 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU23 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU24 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU25 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU26 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU27 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU28 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU29 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU30 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU31 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEU32 SBASE IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMBASEHS1 BASEHS1 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1 $ 2 units in series: 1/2 unit
XMBASEHS2 SBASE IREF BASEHS1 VDD sg13_hv_pmos w=2u l=10u ng=1
XMCBASE SUM VCP SBASE VDD sg13_hv_pmos w=32u l=1u ng=16 $ cascode, 1 um a unit; base is never switched

* BIT 7, 16 UNITS
XMB7U1 S7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1 $ unit source
XMB7U2 S7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB7U3 S7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB7U4 S7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB7U5 S7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB7U6 S7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB7U7 S7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB7U8 S7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB7U9 S7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB7U10 S7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB7U11 S7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB7U12 S7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB7U13 S7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB7U14 S7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB7U15 S7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB7U16 S7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMC7 C7 VCP S7 VDD sg13_hv_pmos w=16u l=1u ng=8 $ cascode
XMON7 SUM TB7 C7 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ bit on: TB low
XMOFF7 DUMP T7 C7 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ bit off: dumped, cascode stays on

* BIT 6, 8 UNITS
XMB6U1 S6 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1 $ unit source
XMB6U2 S6 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB6U3 S6 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB6U4 S6 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB6U5 S6 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB6U6 S6 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB6U7 S6 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB6U8 S6 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMC6 C6 VCP S6 VDD sg13_hv_pmos w=8u l=1u ng=4 $ cascode
XMON6 SUM TB6 C6 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ bit on: TB low
XMOFF6 DUMP T6 C6 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ bit off: dumped, cascode stays on

* BIT 5, 4 UNITS
XMB5U1 S5 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1 $ unit source
XMB5U2 S5 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB5U3 S5 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMB5U4 S5 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMC5 C5 VCP S5 VDD sg13_hv_pmos w=4u l=1u ng=2 $ cascode
XMON5 SUM TB5 C5 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ bit on: TB low
XMOFF5 DUMP T5 C5 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ bit off: dumped, cascode stays on

* BIT 4, 2 UNITS
XMB4U1 S4 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1 $ unit source
XMB4U2 S4 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMC4 C4 VCP S4 VDD sg13_hv_pmos w=2u l=1u ng=1 $ cascode
XMON4 SUM TB4 C4 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ bit on: TB low
XMOFF4 DUMP T4 C4 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ bit off: dumped, cascode stays on

* BIT 3, 1 UNIT
XMB3U1 S3 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1 $ unit source
XMC3 C3 VCP S3 VDD sg13_hv_pmos w=1u l=1u ng=1 $ cascode
XMON3 SUM TB3 C3 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ bit on: TB low
XMOFF3 DUMP T3 C3 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ bit off: dumped, cascode stays on

* BIT 2, 0.5 UNITS
XMB2S1 B2S1 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1 $ 2 units in series: 1/2 unit
XMB2S2 S2 IREF B2S1 VDD sg13_hv_pmos w=2u l=10u ng=1
XMC2 C2 VCP S2 VDD sg13_hv_pmos w=1u l=1u ng=1 $ cascode
XMON2 SUM TB2 C2 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ bit on: TB low
XMOFF2 DUMP T2 C2 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ bit off: dumped, cascode stays on

* BIT 1, 0.25 UNITS
XMB1S1 B1S1 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1 $ 4 units in series: 1/4 unit
XMB1S2 B1S2 IREF B1S1 VDD sg13_hv_pmos w=2u l=10u ng=1
XMB1S3 B1S3 IREF B1S2 VDD sg13_hv_pmos w=2u l=10u ng=1
XMB1S4 S1 IREF B1S3 VDD sg13_hv_pmos w=2u l=10u ng=1
XMC1 C1 VCP S1 VDD sg13_hv_pmos w=1u l=1u ng=1 $ cascode
XMON1 SUM TB1 C1 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ bit on: TB low
XMOFF1 DUMP T1 C1 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ bit off: dumped, cascode stays on

* BIT 0, 0.125 UNITS
XMB0S1 B0S1 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1 $ 8 units in series: 1/8 unit
XMB0S2 B0S2 IREF B0S1 VDD sg13_hv_pmos w=2u l=10u ng=1
XMB0S3 B0S3 IREF B0S2 VDD sg13_hv_pmos w=2u l=10u ng=1
XMB0S4 B0S4 IREF B0S3 VDD sg13_hv_pmos w=2u l=10u ng=1
XMB0S5 B0S5 IREF B0S4 VDD sg13_hv_pmos w=2u l=10u ng=1
XMB0S6 B0S6 IREF B0S5 VDD sg13_hv_pmos w=2u l=10u ng=1
XMB0S7 B0S7 IREF B0S6 VDD sg13_hv_pmos w=2u l=10u ng=1
XMB0S8 S0 IREF B0S7 VDD sg13_hv_pmos w=2u l=10u ng=1
XMC0 C0 VCP S0 VDD sg13_hv_pmos w=1u l=1u ng=1 $ cascode
XMON0 SUM TB0 C0 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ bit on: TB low
XMOFF0 DUMP T0 C0 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ bit off: dumped, cascode stays on

* OUTPUT STEERING
* The total current is never switched off: it goes to OUT while Q is high and to DUMP
* otherwise, so the cascodes and the sum node hardly move at the edges.
XMPO OUT GO SUM SUM sg13_hv_pmos w=8u l=0.4u ng=2 $ to C_os while Q; own well at SUM, so VDD reaches no ramp capacitance
XMPD DUMP GD SUM SUM sg13_hv_pmos w=8u l=0.4u ng=2 $ to the dump otherwise, same well

* STEERING GATE DRIVE
* Cross-coupled NOR gates on VPH: the gates swing VSS..VPH, not VDD, and one side turns on
* before the other turns off, so SUM always has a path.
XMGON1 GO Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ GO falls with Q
XMGON2 GO GD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMGOP1 GOM Q VPH VPH sg13_hv_pmos w=2u l=0.4u ng=1 $ own well at VPH
XMGOP2 GO GD GOM VPH sg13_hv_pmos w=2u l=0.4u ng=1
XMGDN1 GD QB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ GD falls with QB
XMGDN2 GD GO VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMGDP1 GDM QB VPH VPH sg13_hv_pmos w=2u l=0.4u ng=1
XMGDP2 GD GO GDM VPH sg13_hv_pmos w=2u l=0.4u ng=1

* ESTIMATED WIRING
CWSUM SUM VSS 20f $ estimate, nine branches to the pair
CWIREF IREF VSS 30f $ estimate, gate line along the unit array
CWGO GO VSS 5f $ estimate
CWGD GD VSS 5f $ estimate
.ends trimdac
