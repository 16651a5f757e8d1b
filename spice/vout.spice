* Junction areas and perimeters come from w and ng inside the kit's subcircuits.
* Output amplifier of the fvc: VOUT - VREF = 2 (V(INP) - VREF), into 20 pF and 100 kOhm.
* Folded-cascode first stage (PMOS pair, so the inputs work from 0.8 to 1.85 V at VDD 3.0 V)
* and a common-source PMOS output stage that reaches 2.998 V at VDD 3.0 V into 100 kOhm;
* Miller compensation for the 20 pF load. The only bias is the IB gate line (10 uA per PMOS
* unit w=10u l=1u ng=2); the NMOS bias is made here from one such unit. Own current 28 to
* 34 uA (slow_cold to fast_hot), the divider's included. Random offset at VOUT: sigma 1.3 mV
* at INP 1.3 V (30 mismatch samples at each of tt, slow_cold and fast_hot; schematic, scratch decks).
* OD is the output stage's drain and OUT the output pin with the feedback divider: two pins,
* joined in vout, so that the loop bench can open the loop between them.
.subckt vout_open INP OD OUT VREF IB VDD VSS
* BIAS: one unit from the IB line, 10 uA down two stacked NMOS diodes
XMB VCN IB VDD VDD sg13_hv_pmos w=10u l=1u ng=2 $ PMOS unit of the IB line: 10 uA
XMNC VCN VCN VBN VSS sg13_hv_nmos w=20u l=1u ng=4 $ the cascodes' replica at 4x their width and current: holds the fold nodes at V(VBN)
XMNB VBN VBN VSS VSS sg13_hv_nmos w=32u l=16u ng=4 $ NMOS unit, 10 uA at W/L 2; long, as the fold sinks it sets
* INPUT PAIR
XMT TAIL IB VDD VDD sg13_hv_pmos w=5u l=1u ng=1 $ half unit: 5 uA tail; V_SD 0.30 V left at INP 1.8 V, slow_cold (V_DSsat 0.17 V)
XM1 FY INP TAIL VDD sg13_hv_pmos w=160u l=2u ng=16 $ weak inversion for a low V_SG up to INP 1.85 V at VDD 3.0 V; 320 um2 for matching; well at VDD (a well at TAIL stalled the operating point under KLU)
XM2 FD FB TAIL VDD sg13_hv_pmos w=160u l=2u ng=16 $ matched to XM1
* FOLDED CASCODE
XMF1 FY VBN VSS VSS sg13_hv_nmos w=16u l=16u ng=2 $ half unit: 5 uA fold sink; 256 um2: at 4u x 4u these sinks led the random offset (3.2 mV sigma at VOUT, 1.8 mV at this size)
XMF2 FD VBN VSS VSS sg13_hv_nmos w=16u l=16u ng=2 $ matched to XMF1
XMC1 Y VCN FY VSS sg13_hv_nmos w=5u l=1u ng=1 $ cascode, 2.5 uA
XMC2 D VCN FD VSS sg13_hv_nmos w=5u l=1u ng=1 $ matched to XMC1
XMP2 D D VDD VDD sg13_hv_pmos w=80u l=4u ng=8 $ mirror diode, 2.5 uA: W/L 20 puts its V_SG within 0.1 V of the output stage's, so the mirror's two V_SD nearly agree (systematic offset at VOUT 0.14 mV at most)
XMP1 Y D VDD VDD sg13_hv_pmos w=80u l=4u ng=8 $ mirror output
* OUTPUT STAGE
XMO OD Y VDD VDD sg13_hv_pmos w=200u l=0.5u ng=20 $ common source, W/L 400: saturated at V_SD 0.2 V and 39 uA at slow_cold (VOUT 2.8 V, V_DSsat 0.10 V)
XMS OD VBN VSS VSS sg13_hv_nmos w=32u l=16u ng=4 $ NMOS unit: 10 uA sink, so the output stage carries at least 18 uA (output pole gm/(2 pi C_L) 2.4 MHz or more)
* COMPENSATION
XRZ Y CZ VSS rppd w=1u l=19.3u $ 5 kOhm nulling resistor, above 1/gm of the output stage (1 to 2 kOhm): its zero adds 2 to 3 deg
XCC CZ OD cap_cmim w=57.7u l=57.7u $ 5 pF Miller capacitor, bottom plate on the output: loop crossing 0.63 to 0.73 MHz at mid scale, phase margin 69 deg or more from 0 to 100% FS
* FEEDBACK DIVIDER, GAIN 2
* Twelve units each side, interleaved unit by unit in the layout with a dummy unit at each end;
* each unit is its own instance so that units mismatch independently. The kit's rppd mismatch
* (rsh 1.5%/sqrt(wl), w 0.01u/sqrt(l), l 0.01u/sqrt(w)) gives 0.092% a unit, 0.038% for the
* ratio of the two sides and 0.019% for the gain. The divider carries (VOUT - VREF) / 2.4 MOhm
* into VREF: 0.84 uA at full scale, 0.93 uA with bcs resistors, so VREF moves 0.093 mV at most
* through 100 Ohm (ten units a side: 0.11 mV at bcs).
XRT1 OUT T1 VSS rppd w=1u l=385u $ unit 100 kOhm, 383 squares: five R_B units (1u x 77u) in length
XRT2 T1 T2 VSS rppd w=1u l=385u
XRT3 T2 T3 VSS rppd w=1u l=385u
XRT4 T3 T4 VSS rppd w=1u l=385u
XRT5 T4 T5 VSS rppd w=1u l=385u
XRT6 T5 T6 VSS rppd w=1u l=385u
XRT7 T6 T7 VSS rppd w=1u l=385u
XRT8 T7 T8 VSS rppd w=1u l=385u
XRT9 T8 T9 VSS rppd w=1u l=385u
XRT10 T9 T10 VSS rppd w=1u l=385u
XRT11 T10 T11 VSS rppd w=1u l=385u
XRT12 T11 FB VSS rppd w=1u l=385u
XRB1 FB B1 VSS rppd w=1u l=385u $ unit 100 kOhm
XRB2 B1 B2 VSS rppd w=1u l=385u
XRB3 B2 B3 VSS rppd w=1u l=385u
XRB4 B3 B4 VSS rppd w=1u l=385u
XRB5 B4 B5 VSS rppd w=1u l=385u
XRB6 B5 B6 VSS rppd w=1u l=385u
XRB7 B6 B7 VSS rppd w=1u l=385u
XRB8 B7 B8 VSS rppd w=1u l=385u
XRB9 B8 B9 VSS rppd w=1u l=385u
XRB10 B9 B10 VSS rppd w=1u l=385u
XRB11 B10 B11 VSS rppd w=1u l=385u
XRB12 B11 VREF VSS rppd w=1u l=385u
* The 1.2 MOhm halves carry about 0.65 pF each to the substrate: alone they put a pole near the
* loop's crossing (5 to 9 deg of phase margin left). Capacitors across both halves keep the divider
* near 1/2 above 100 kHz; the margin moves by under 3 deg for C_FB from 0.5 to 1.5 pF.
XCFF FB OUT cap_cmim w=32.7u l=32.7u $ 1.6 pF across the upper half, bottom plate on the output
XCFB FB VSS cap_cmim w=25.8u l=25.8u $ 1 pF: with the pair's gate and the units' own capacitance, about C_FF
* ESTIMATED WIRING
CWY Y VSS 15f $ estimate
CWD D VSS 10f $ estimate
CWFY FY VSS 10f $ estimate
CWFD FD VSS 10f $ estimate
CWTAIL TAIL VSS 15f $ estimate
CWFB FB VSS 20f $ estimate
CWOD OD VSS 30f $ estimate
CWVCN VCN VSS 10f $ estimate
CWVBN VBN VSS 15f $ estimate
.ends vout_open

.subckt vout INP OUT VREF IB VDD VSS
Xamp INP OUT OUT VREF IB VDD VSS vout_open $ loop closed
.ends vout
