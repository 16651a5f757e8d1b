* Junction areas and perimeters come from w and ng inside the kit's subcircuits.
.subckt rfb INT SUM VCAL SEL SELB VSS
* The integrator's feedback and calibration resistors. In operation (SEL low) R_f = 200 kOhm
* from INT to SUM sets VINT - VREF = f i0 t_os R_f; in calibration (SEL high) R_f is opened at
* SUM and R_cal = 400 kOhm takes VCAL = VREF + 1.5 V into SUM, so the converter runs as a mocvf
* and its logic trims i0 t_os R_cal. Both are units of R_cal's kind, so the gain after
* calibration carries 2 R_f / R_cal, a ratio of one material.
* Layout: one row of 32 units, a dummy at each end and R_f's units each between two of R_cal's:
*   D  C F C  C F C  C F C  ...  C F C  D   (ten C F C groups)
* so both strings share one centroid at the middle of the row.
* Every unit is its own instance so that units mismatch independently. A 2u x 154u unit has
* 77 squares at four times the area of a 1u x 77u one: ratio sigma 0.03% for R_cal/R_in in rsel.

* FEEDBACK RESISTOR R_F, 10 X 20 KOHM: its idle end stays on INT in calibration
XRF1 INT F1 VSS rppd w=2u l=154u $ unit 20 kOhm, 77 squares, as R_cal's
XRF2 F1 F2 VSS rppd w=2u l=154u
XRF3 F2 F3 VSS rppd w=2u l=154u
XRF4 F3 F4 VSS rppd w=2u l=154u
XRF5 F4 F5 VSS rppd w=2u l=154u
XRF6 F5 F6 VSS rppd w=2u l=154u
XRF7 F6 F7 VSS rppd w=2u l=154u
XRF8 F7 F8 VSS rppd w=2u l=154u
XRF9 F8 F9 VSS rppd w=2u l=154u
XRF10 F9 FEND VSS rppd w=2u l=154u

* CALIBRATION RESISTOR R_CAL, 20 X 20 KOHM: its idle end stays on VCAL in operation
XRCAL1 VCAL CAL1 VSS rppd w=2u l=154u $ unit 20 kOhm, 77 squares, as in rsel
XRCAL2 CAL1 CAL2 VSS rppd w=2u l=154u
XRCAL3 CAL2 CAL3 VSS rppd w=2u l=154u
XRCAL4 CAL3 CAL4 VSS rppd w=2u l=154u
XRCAL5 CAL4 CAL5 VSS rppd w=2u l=154u
XRCAL6 CAL5 CAL6 VSS rppd w=2u l=154u
XRCAL7 CAL6 CAL7 VSS rppd w=2u l=154u
XRCAL8 CAL7 CAL8 VSS rppd w=2u l=154u
XRCAL9 CAL8 CAL9 VSS rppd w=2u l=154u
XRCAL10 CAL9 CAL10 VSS rppd w=2u l=154u
XRCAL11 CAL10 CAL11 VSS rppd w=2u l=154u
XRCAL12 CAL11 CAL12 VSS rppd w=2u l=154u
XRCAL13 CAL12 CAL13 VSS rppd w=2u l=154u
XRCAL14 CAL13 CAL14 VSS rppd w=2u l=154u
XRCAL15 CAL14 CAL15 VSS rppd w=2u l=154u
XRCAL16 CAL15 CAL16 VSS rppd w=2u l=154u
XRCAL17 CAL16 CAL17 VSS rppd w=2u l=154u
XRCAL18 CAL17 CAL18 VSS rppd w=2u l=154u
XRCAL19 CAL18 CAL19 VSS rppd w=2u l=154u
XRCAL20 CAL19 CALEND VSS rppd w=2u l=154u

* END DUMMIES
XRDUM1 VSS VSS VSS rppd w=2u l=154u $ keeps the first active unit's etch the same as the rest
XRDUM2 VSS VSS VSS rppd w=2u l=154u $ as XRDUM1, at the other end

* SWITCHES AT THE SUMMING-NODE END
* As in rsel: NMOS with VDD on the gate, at the virtual-ground end where they see 0.8 V, so
* their Ron does not move with the signal; SUM on the shared middle drains. R_f's switch is two
* of R_cal's in parallel, so Ron_f / R_f = Ron_cal / R_cal and the switches leave the
* calibrated ratio 2 (R_f + Ron_f) / (R_cal + Ron_cal) at exactly 1 at every corner.
XMF SUM SELB FEND VSS sg13_hv_nmos w=24u l=0.45u ng=4 $ Ron 75 Ohm tt at 0.8 V: 0.0375% of R_f, as R_cal's share
XMCAL SUM SEL CALEND VSS sg13_hv_nmos w=12u l=0.45u ng=2 $ rsel's switch: Ron 150 Ohm tt, 180 Ohm fast_hot at 0.8 V

* FEEDBACK CAPACITOR C_F, 50 PF
* Ten 5 pF units (the core's C_int size) in one array; top plate on SUM, bottom plate on the
* OTA's output, which drives the bottom plate's substrate capacitance. R_f C_f = 10 us.
XCF1 SUM INT cap_cmim w=57.7u l=57.7u $ 5 pF unit: 50 pF gives 0.1 V a 5 pC packet, 10 us with R_f
XCF2 SUM INT cap_cmim w=57.7u l=57.7u
XCF3 SUM INT cap_cmim w=57.7u l=57.7u
XCF4 SUM INT cap_cmim w=57.7u l=57.7u
XCF5 SUM INT cap_cmim w=57.7u l=57.7u
XCF6 SUM INT cap_cmim w=57.7u l=57.7u
XCF7 SUM INT cap_cmim w=57.7u l=57.7u
XCF8 SUM INT cap_cmim w=57.7u l=57.7u
XCF9 SUM INT cap_cmim w=57.7u l=57.7u
XCF10 SUM INT cap_cmim w=57.7u l=57.7u

* ESTIMATED WIRING
CWCFB INT VSS 270f $ estimate: C_f's Metal5 bottom plates, ten 59 um squares at 7.1 aF/um2 to substrate, and their fringe
CWSUM SUM VSS 30f $ estimate: the top-plate strap and both switches' drains to the OTA and sink
CWFEND FEND VSS 5f $ estimate: R_f's inner end to its switch
CWCALEND CALEND VSS 5f $ estimate: R_cal's inner end to its switch
.ends rfb
