.subckt trimdac T7 T6 T5 T4 T3 T2 T1 T0 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 IREF Q QB OUT DUMP VCP VPH VDD VSS
* A unit source is a PMOS of w=2u l=10u at 1/76 of IREF (about 132 nA). The base carries
* 32.5 units, bits 7..5 are seven thermometer segments of 4 units (segment k on while
* code >> 5 >= k) and bit k of 4..0 carries 2^k/8 units, so I_ramp = I_mid (0.67 + 0.33
* code/128) with I_mid = 48.5 units. Bits below one unit are series stacks of units, a long
* device made of the same unit; bit 0 is a stack of nine (see there). Every unit is its own
* instance so that units mismatch independently.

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

* SEGMENT DECODE
* Static hv CMOS on VDD, two gates a segment so that no inverter is needed: the segment's
* on-level ONk (high while on) from TB7..TB5 and its off-level ONBk from T7..T5. Segment 4 is
* T7 itself. The code is static while the converter counts, so the gates are near minimum.
* segment 1: code >> 5 >= 1
XMD1NA1 ONB1 T7 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NOR3 of T7 T6 T5, minimum hv NMOS
XMD1NA2 ONB1 T6 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD1NA3 ONB1 T5 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD1PA1 D1A1 T7 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ three in series, static load
XMD1PA2 D1A2 T6 D1A1 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD1PA3 ONB1 T5 D1A2 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD1PB1 ON1 TB7 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ NAND3 of TB7 TB6 TB5
XMD1PB2 ON1 TB6 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD1PB3 ON1 TB5 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD1NB1 ON1 TB7 D1B1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ three in series, static load
XMD1NB2 D1B1 TB6 D1B2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD1NB3 D1B2 TB5 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* segment 2: code >> 5 >= 2
XMD2NA1 ONB2 T7 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NOR2 of T7 T6
XMD2NA2 ONB2 T6 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD2PA1 D2A1 T7 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD2PA2 ONB2 T6 D2A1 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD2PB1 ON2 TB7 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ NAND2 of TB7 TB6
XMD2PB2 ON2 TB6 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD2NB1 ON2 TB7 D2B1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD2NB2 D2B1 TB6 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* segment 3: code >> 5 >= 3
XMD3NA1 ONB3 T7 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ AOI21, not (T6 T5 or T7)
XMD3NA2 ONB3 T6 D3A1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD3NA3 D3A1 T5 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD3PA1 D3A2 T7 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD3PA2 ONB3 T6 D3A2 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD3PA3 ONB3 T5 D3A2 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD3PB1 ON3 TB7 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ OAI21, not ((TB6 or TB5) TB7)
XMD3PB2 ON3 TB6 D3B1 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD3PB3 D3B1 TB5 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD3NB1 ON3 TB7 D3B2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD3NB2 D3B2 TB6 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD3NB3 D3B2 TB5 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* segment 5: code >> 5 >= 5
XMD5PA1 ONB5 T7 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ OAI21, not ((T6 or T5) T7)
XMD5PA2 ONB5 T6 D5A1 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD5PA3 D5A1 T5 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD5NA1 ONB5 T7 D5A2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD5NA2 D5A2 T6 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD5NA3 D5A2 T5 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD5NB1 ON5 TB7 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ AOI21, not (TB6 TB5 or TB7)
XMD5NB2 ON5 TB6 D5B1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD5NB3 D5B1 TB5 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD5PB1 D5B2 TB7 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD5PB2 ON5 TB6 D5B2 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD5PB3 ON5 TB5 D5B2 VDD sg13_hv_pmos w=2u l=0.4u ng=1
* segment 6: code >> 5 >= 6
XMD6PA1 ONB6 T7 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ NAND2 of T7 T6
XMD6PA2 ONB6 T6 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD6NA1 ONB6 T7 D6A1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD6NA2 D6A1 T6 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD6NB1 ON6 TB7 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NOR2 of TB7 TB6
XMD6NB2 ON6 TB6 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD6PB1 D6B1 TB7 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD6PB2 ON6 TB6 D6B1 VDD sg13_hv_pmos w=2u l=0.4u ng=1
* segment 7: code >> 5 = 7
XMD7PA1 ONB7 T7 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ NAND3 of T7 T6 T5
XMD7PA2 ONB7 T6 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD7PA3 ONB7 T5 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD7NA1 ONB7 T7 D7A1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ three in series, static load
XMD7NA2 D7A1 T6 D7A2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD7NA3 D7A2 T5 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD7NB1 ON7 TB7 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NOR3 of TB7 TB6 TB5
XMD7NB2 ON7 TB6 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD7NB3 ON7 TB5 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD7PB1 D7B1 TB7 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ three in series, static load
XMD7PB2 D7B2 TB6 D7B1 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD7PB3 ON7 TB5 D7B2 VDD sg13_hv_pmos w=2u l=0.4u ng=1

* SEGMENT 1, 4 UNITS
XMG1U1 G1 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1 $ unit source
XMG1U2 G1 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMG1U3 G1 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMG1U4 G1 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMCG1 CG1 VCP G1 VDD sg13_hv_pmos w=4u l=1u ng=2 $ cascode, 1 um a unit
XMONG1 SUM ONB1 CG1 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ segment on: ONB1 low
XMOFFG1 DUMP ON1 CG1 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ segment off: dumped, cascode stays on

* SEGMENT 2, 4 UNITS
XMG2U1 G2 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1 $ unit source
XMG2U2 G2 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMG2U3 G2 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMG2U4 G2 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMCG2 CG2 VCP G2 VDD sg13_hv_pmos w=4u l=1u ng=2 $ cascode, 1 um a unit
XMONG2 SUM ONB2 CG2 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ segment on: ONB2 low
XMOFFG2 DUMP ON2 CG2 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ segment off: dumped, cascode stays on

* SEGMENT 3, 4 UNITS
XMG3U1 G3 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1 $ unit source
XMG3U2 G3 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMG3U3 G3 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMG3U4 G3 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMCG3 CG3 VCP G3 VDD sg13_hv_pmos w=4u l=1u ng=2 $ cascode, 1 um a unit
XMONG3 SUM ONB3 CG3 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ segment on: ONB3 low
XMOFFG3 DUMP ON3 CG3 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ segment off: dumped, cascode stays on

* SEGMENT 4, 4 UNITS
XMG4U1 G4 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1 $ unit source
XMG4U2 G4 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMG4U3 G4 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMG4U4 G4 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMCG4 CG4 VCP G4 VDD sg13_hv_pmos w=4u l=1u ng=2 $ cascode, 1 um a unit
XMONG4 SUM TB7 CG4 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ segment on: TB7 low (T7 itself)
XMOFFG4 DUMP T7 CG4 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ segment off: dumped, cascode stays on

* SEGMENT 5, 4 UNITS
XMG5U1 G5 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1 $ unit source
XMG5U2 G5 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMG5U3 G5 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMG5U4 G5 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMCG5 CG5 VCP G5 VDD sg13_hv_pmos w=4u l=1u ng=2 $ cascode, 1 um a unit
XMONG5 SUM ONB5 CG5 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ segment on: ONB5 low
XMOFFG5 DUMP ON5 CG5 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ segment off: dumped, cascode stays on

* SEGMENT 6, 4 UNITS
XMG6U1 G6 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1 $ unit source
XMG6U2 G6 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMG6U3 G6 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMG6U4 G6 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMCG6 CG6 VCP G6 VDD sg13_hv_pmos w=4u l=1u ng=2 $ cascode, 1 um a unit
XMONG6 SUM ONB6 CG6 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ segment on: ONB6 low
XMOFFG6 DUMP ON6 CG6 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ segment off: dumped, cascode stays on

* SEGMENT 7, 4 UNITS
XMG7U1 G7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1 $ unit source
XMG7U2 G7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMG7U3 G7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMG7U4 G7 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMCG7 CG7 VCP G7 VDD sg13_hv_pmos w=4u l=1u ng=2 $ cascode, 1 um a unit
XMONG7 SUM ONB7 CG7 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ segment on: ONB7 low
XMOFFG7 DUMP ON7 CG7 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ segment off: dumped, cascode stays on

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

* BIT 0, 9 UNITS IN SERIES
* A stack of N units carries more than 1/N of a unit (N = 2, 4, 8: +0.9, +1.4, +1.6%, DC at
* tt), so bits 4..0 summed 0.08 LSB above a segment less one LSB and every segment step erred
* by -0.08 LSB. Nine units in series (bit 0 at 0.90 LSB) move that error onto the steps of
* bits 0..2, where mismatch is small.
XMB0S1 B0S1 IREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1 $ 9 units in series: 1/9 unit
XMB0S2 B0S2 IREF B0S1 VDD sg13_hv_pmos w=2u l=10u ng=1
XMB0S3 B0S3 IREF B0S2 VDD sg13_hv_pmos w=2u l=10u ng=1
XMB0S4 B0S4 IREF B0S3 VDD sg13_hv_pmos w=2u l=10u ng=1
XMB0S5 B0S5 IREF B0S4 VDD sg13_hv_pmos w=2u l=10u ng=1
XMB0S6 B0S6 IREF B0S5 VDD sg13_hv_pmos w=2u l=10u ng=1
XMB0S7 B0S7 IREF B0S6 VDD sg13_hv_pmos w=2u l=10u ng=1
XMB0S8 B0S8 IREF B0S7 VDD sg13_hv_pmos w=2u l=10u ng=1
XMB0S9 S0 IREF B0S8 VDD sg13_hv_pmos w=2u l=10u ng=1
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

* The trim DAC is drawn inside the one-shot (layout/oneshot.tcl): its estimated wire loads
* live in oneshot_wires.spice.
.ends trimdac
