* Junction areas and perimeters come from w and ng inside the kit's subcircuits.
.subckt rsel VIN VCAL SUM SEL SELB VSS
* R_in and R_cal are interleaved unit by unit in the layout, with a dummy unit at each end.
* Every unit is its own instance so that units mismatch independently. A 2u x 154u unit has
* the 77 squares of a 1u x 77u one at four times the area: ratio sigma 0.03%, 0.09% at 3 sigma.

* INPUT RESISTOR R_IN, 20 X 20 KOHM
XRIN1 VIN IN1 VSS rppd w=2u l=154u $ unit 20 kOhm, 77 squares
XRIN2 IN1 IN2 VSS rppd w=2u l=154u
XRIN3 IN2 IN3 VSS rppd w=2u l=154u
XRIN4 IN3 IN4 VSS rppd w=2u l=154u
XRIN5 IN4 IN5 VSS rppd w=2u l=154u
XRIN6 IN5 IN6 VSS rppd w=2u l=154u
XRIN7 IN6 IN7 VSS rppd w=2u l=154u
XRIN8 IN7 IN8 VSS rppd w=2u l=154u
XRIN9 IN8 IN9 VSS rppd w=2u l=154u
XRIN10 IN9 IN10 VSS rppd w=2u l=154u
XRIN11 IN10 IN11 VSS rppd w=2u l=154u
XRIN12 IN11 IN12 VSS rppd w=2u l=154u
XRIN13 IN12 IN13 VSS rppd w=2u l=154u
XRIN14 IN13 IN14 VSS rppd w=2u l=154u
XRIN15 IN14 IN15 VSS rppd w=2u l=154u
XRIN16 IN15 IN16 VSS rppd w=2u l=154u
XRIN17 IN16 IN17 VSS rppd w=2u l=154u
XRIN18 IN17 IN18 VSS rppd w=2u l=154u
XRIN19 IN18 IN19 VSS rppd w=2u l=154u
XRIN20 IN19 INEND VSS rppd w=2u l=154u

* CALIBRATION RESISTOR R_CAL, 20 X 20 KOHM
XRCAL1 VCAL CAL1 VSS rppd w=2u l=154u $ unit 20 kOhm, 77 squares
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
* SUM on the shared middle drain of two fingers: least junction area on SUM.
XMIN SUM SELB INEND VSS sg13_hv_nmos w=12u l=0.45u ng=2 $ Ron 150 Ohm tt, 180 Ohm fast_hot at 0.8 V
XMCAL SUM SEL CALEND VSS sg13_hv_nmos w=12u l=0.45u ng=2 $ same as XMIN: equal Ron
.ends rsel
