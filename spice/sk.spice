* Gain-2 Sallen-Key low-pass around vout: IN = INT, FILT = vout's INP, OUT = VOUT.
* With R1 = R2 = R and K = 2: f0 = 1 / (2 pi R sqrt(C1 C2)), Q = sqrt(C1/C2) / (2 - C1/C2).
* R = 10 x 99.6 kOhm, C1 = 6 x 7.5 pF, C2 = 8 x 7.5 pF: f0 = 3.07 kHz (2.54 kHz with wcs
* passives, 3.79 kHz with bcs), Q = 0.69. 105 pF in all. The capacitors are unit cells so that
* C1/C2, which sets Q, is a ratio of units. f0 near 3 kHz settles to 0.1% in about a third of
* the 2 ms allowed and leaves a ripple well under 1 mV; R of 1 MOhm keeps C near 100 pF.
* What it leaves (fvc_filter bench, schematic, with vout and the 20 pF / 100 kOhm load): of a
* 100 mV p-p 100 kHz sawtooth on INT (10% FS), 0.14 to 0.26 mV p-p at VOUT: the fundamental
* (31.8 mV amplitude) times |H(100 kHz)| of about 2 (f0 / 100 kHz)^2, and the harmonics that
* pass R1 and C1 into vout's output impedance; a 10-90% FS step settles to 0.1% in 0.43 to
* 0.62 ms.
.subckt sk IN OUT FILT VSS
* R1, IN TO M: ten units
XR11 IN R11 VSS rppd w=1u l=385u $ unit 100 kOhm, as vout's divider; ten a resistor: R = 996 kOhm
XR12 R11 R12 VSS rppd w=1u l=385u
XR13 R12 R13 VSS rppd w=1u l=385u
XR14 R13 R14 VSS rppd w=1u l=385u
XR15 R14 R15 VSS rppd w=1u l=385u
XR16 R15 R16 VSS rppd w=1u l=385u
XR17 R16 R17 VSS rppd w=1u l=385u
XR18 R17 R18 VSS rppd w=1u l=385u
XR19 R18 R19 VSS rppd w=1u l=385u
XR110 R19 M VSS rppd w=1u l=385u
* R2, M TO FILT: ten units
XR21 M R21 VSS rppd w=1u l=385u $ unit 100 kOhm: R2 = R1
XR22 R21 R22 VSS rppd w=1u l=385u
XR23 R22 R23 VSS rppd w=1u l=385u
XR24 R23 R24 VSS rppd w=1u l=385u
XR25 R24 R25 VSS rppd w=1u l=385u
XR26 R25 R26 VSS rppd w=1u l=385u
XR27 R26 R27 VSS rppd w=1u l=385u
XR28 R27 R28 VSS rppd w=1u l=385u
XR29 R28 R29 VSS rppd w=1u l=385u
XR210 R29 FILT VSS rppd w=1u l=385u
* C1, M TO OUT: six units, bottom plates on OUT, which vout drives
XC11 M OUT cap_cmim w=70.7u l=70.7u $ unit 7.5 pF; six: C1 = 45 pF = 0.75 C2 for Q 0.69
XC12 M OUT cap_cmim w=70.7u l=70.7u
XC13 M OUT cap_cmim w=70.7u l=70.7u
XC14 M OUT cap_cmim w=70.7u l=70.7u
XC15 M OUT cap_cmim w=70.7u l=70.7u
XC16 M OUT cap_cmim w=70.7u l=70.7u
* C2, FILT TO VSS: eight units, bottom plates on VSS
XC21 FILT VSS cap_cmim w=70.7u l=70.7u $ unit 7.5 pF; eight: C2 = 60 pF
XC22 FILT VSS cap_cmim w=70.7u l=70.7u
XC23 FILT VSS cap_cmim w=70.7u l=70.7u
XC24 FILT VSS cap_cmim w=70.7u l=70.7u
XC25 FILT VSS cap_cmim w=70.7u l=70.7u
XC26 FILT VSS cap_cmim w=70.7u l=70.7u
XC27 FILT VSS cap_cmim w=70.7u l=70.7u
XC28 FILT VSS cap_cmim w=70.7u l=70.7u
* ESTIMATED WIRING
CWM M VSS 30f $ estimate, along the C1 array
CWFILT FILT VSS 30f $ estimate, along the C2 array to vout's input
.ends sk
