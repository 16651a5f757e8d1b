* Junction areas and perimeters come from w and ng inside the kit's subcircuits.
* FB is the loop amplifier's feedback gate: bias ties it to RTOP, the loop bench opens it.
.subckt bias_open VREF FB RTOP IBOTA IBINC IBRC IRDAC IRSNK VCN VCP VPH VDD VSS
* REFERENCE RESISTOR R_B
XRB1 RTOP RB1 VSS rppd w=1u l=77u $ 20 kOhm unit, same as R_in
XRB2 RB1 RB2 VSS rppd w=1u l=77u $ 20 kOhm unit
XRB3 RB2 RB3 VSS rppd w=1u l=77u $ 20 kOhm unit
XRB4 RB3 VSS VSS rppd w=1u l=77u $ 20 kOhm unit: R_B 80 kOhm, I_B 10 uA
* FOLLOWER
XM0 PGATE DRIVE RTOP VSS sg13_hv_nmos w=80u l=4u ng=8 $ long: its V_DS follows VDD, so little DIBL reaches RTOP
* PMOS REFERENCE
XMP0 PTAP PGATE VDD VDD sg13_hv_pmos w=80u l=10u ng=8 $ PMOS unit: gm/Id 6 and 800 um2, 0.1% current sigma; V_SDsat 0.28 V at fast_hot
XMPC0 PGATE VCP PTAP VDD sg13_hv_pmos w=20u l=1u ng=4 $ cascode unit, matches the pushed output
* LOOP AMPLIFIER
XMT TAIL PGATE VDD VDD sg13_hv_pmos w=40u l=10u ng=4 $ half unit: 5 uA tail from the loop itself
* Its offset enters i0 = k0 V(RTOP) / R_B, and so f times FOUT's high time, which the logic
* tracks: the pair and load are sized for the offset's drift with temperature, not only its size
XM1 DIODE VREF TAIL VDD sg13_hv_pmos w=16u l=8u ng=2 $ 128 um2, 16x the first 4u/2u: V_T sigma 0.40 mV a device; W/L 2 kept, so gm/Id 6 and the high V_SG that keeps the pair saturated
XM2 AOUT FB TAIL VDD sg13_hv_pmos w=16u l=8u ng=2 $ matched to XM1
XM3 DIODE DIODE VSS VSS sg13_hv_nmos w=6u l=12u ng=1 $ mirror load, 72 um2 at W/L 0.5: gm/Id 5.8 against the pair's 6.0, so its V_T sigma (0.82 mV a device) enters at 0.96 and not at 1.65 (4u/2u); L 12u cuts channel-length modulation, so AOUT 0.3 V below DIODE leaves 0.57 mV of systematic offset that moves the product by -0.7 ppm/C (4u/2u: 1.6 mV, +3.3 and +6.5 ppm/C)
XM4 AOUT DIODE VSS VSS sg13_hv_nmos w=6u l=12u ng=1 $ matched to XM3
XCD AOUT VSS cap_cmim w=36.5u l=36.5u $ 2 pF dominant pole: the larger pair and load bring the load's pole near the loop's crossing, which cost 17 deg at 1 pF; 64.5 deg at fast_hot with 2 pF
* LEVEL SHIFT TO THE FOLLOWER
* The pair's well is VDD, so its sources rise about 0.26 V per volt of VDD. With the pair's
* drains at fixed levels that rise leaves the pair balanced; a PMOS follower then lifts AOUT to
* the follower's gate level. AOUT sits 0.29 to 0.31 V below DIODE from -40 to 125 C, and the
* long load turns that into a systematic offset of 0.54 to 0.62 mV.
XMLS DRIVE PGATE VDD VDD sg13_hv_pmos w=40u l=10u ng=4 $ half unit, 5 uA
XMLF VSS AOUT DRIVE DRIVE sg13_hv_pmos w=4u l=2u ng=1 $ own well at DRIVE: V_SG 1.07 V, which holds AOUT a nearly constant 0.3 V below DIODE; a wide follower (40u/1u) that brings AOUT up to DIODE leaves less offset but a drift of +1.6 and +2.1 ppm/C
* START-UP
XMS1 KICK VSS VDD VDD sg13_hv_pmos w=0.4u l=80u ng=1 $ weak pull-up, 0.5 uA
XCKICK VDD KICK cap_cmim w=6u l=6u $ 50 fF: KICK follows a supply ramp before XMS1 conducts (below |V_T| at -40 C, KICK floated)
XMS2 KICK NGATE VSS VSS sg13_hv_nmos w=2u l=1u ng=1 $ live bias pulls KICK low
XMS3 PGATE KICK VSS VSS sg13_hv_nmos w=0.4u l=4u ng=1 $ injector into the PMOS reference
XMS4 VCP KICK VSS VSS sg13_hv_nmos w=0.4u l=4u ng=1 $ opens the PMOS cascodes at zero current
* NMOS REFERENCE
XMPN PN PGATE VDD VDD sg13_hv_pmos w=80u l=10u ng=8 $ PMOS unit
XMPNC NGATE VCP PN VDD sg13_hv_pmos w=20u l=1u ng=4 $ cascode unit
XMNC NGATE VCN NTAP VSS sg13_hv_nmos w=20u l=1u ng=4 $ cascode unit
XMN NTAP NGATE VSS VSS sg13_hv_nmos w=80u l=12u ng=8 $ NMOS unit, wide-swing diode: 960 um2 for 0.2% current sigma at gm/Id 10
* PULLED OUTPUTS
XMOA TAPA NGATE VSS VSS sg13_hv_nmos w=80u l=12u ng=8 $ NMOS unit
XMOAC MIDA VCN TAPA VSS sg13_hv_nmos w=20u l=1u ng=4 $ cascode unit
XMOAH TOPA VPH MIDA VSS sg13_hv_nmos w=20u l=1u ng=4 $ upper cascode at VPH
XMOAT IBOTA PGATE TOPA VSS sg13_hv_nmos w=20u l=1u ng=4 $ top cascode at PGATE: about 1.1 V each across it and XMOAH, no impact ionisation at 3.6 V
XMOB TAPB NGATE VSS VSS sg13_hv_nmos w=80u l=12u ng=8 $ NMOS unit
XMOBC MIDB VCN TAPB VSS sg13_hv_nmos w=20u l=1u ng=4 $ cascode unit
XMOBH TOPB VPH MIDB VSS sg13_hv_nmos w=20u l=1u ng=4 $ upper cascode at VPH
XMOBT IBINC PGATE TOPB VSS sg13_hv_nmos w=20u l=1u ng=4 $ top cascode at PGATE: about 1.1 V each across it and XMOBH, no impact ionisation at 3.6 V
XMOC TAPC NGATE VSS VSS sg13_hv_nmos w=80u l=12u ng=8 $ NMOS unit
XMOCC MIDC VCN TAPC VSS sg13_hv_nmos w=20u l=1u ng=4 $ cascode unit
XMOCH TOPC VPH MIDC VSS sg13_hv_nmos w=20u l=1u ng=4 $ upper cascode at VPH
XMOCT IBRC PGATE TOPC VSS sg13_hv_nmos w=20u l=1u ng=4 $ top cascode at PGATE: about 1.1 V each across it and XMOCH, no impact ionisation at 3.6 V
XMOD TAPD NGATE VSS VSS sg13_hv_nmos w=80u l=12u ng=8 $ NMOS unit
XMODC MIDD VCN TAPD VSS sg13_hv_nmos w=20u l=1u ng=4 $ cascode unit
XMODH TOPD VPH MIDD VSS sg13_hv_nmos w=20u l=1u ng=4 $ upper cascode at VPH
XMODT IRDAC PGATE TOPD VSS sg13_hv_nmos w=20u l=1u ng=4 $ top cascode at PGATE: about 1.1 V each across it and XMODH, no impact ionisation at 3.6 V
* PUSHED OUTPUT
XMPS PS PGATE VDD VDD sg13_hv_pmos w=80u l=10u ng=8 $ PMOS unit
XMPSC IRSNK VCP PS VDD sg13_hv_pmos w=20u l=1u ng=4 $ cascode: sets i0
* NMOS CASCODE LEVEL VCN
XMPV PV PGATE VDD VDD sg13_hv_pmos w=40u l=10u ng=4 $ half unit, 5 uA
XMPVC VCN VCP PV VDD sg13_hv_pmos w=10u l=1u ng=2 $ half cascode
XMCN VCN VCN CNFLOOR VSS sg13_hv_nmos w=10u l=1u ng=2 $ replica of the cascode unit at half current
XRCN1 CNFLOOR CN1 VSS rppd w=1u l=77u $ 3 units at 5 uA: 0.3 V = 3/8 VREF
XRCN2 CN1 CN2 VSS rppd w=1u l=77u $ floor unit
XRCN3 CN2 VSS VSS rppd w=1u l=77u $ floor unit
XCCN VCN VSS cap_cmim w=18u l=18u $ 0.5 pF against switching kick
* PMOS CASCODE LEVEL VCP
XRCP1 VDD CP1 VSS rppd w=1u l=77u $ 4 units at 5 uA: 0.4 V = VREF/2 below VDD
XRCP2 CP1 CP2 VSS rppd w=1u l=77u $ floor unit
XRCP3 CP2 CP3 VSS rppd w=1u l=77u $ floor unit
XRCP4 CP3 CPFLOOR VSS rppd w=1u l=77u $ floor unit
XMCP VCP VCP CPFLOOR VDD sg13_hv_pmos w=10u l=1u ng=2 $ replica of the cascode unit at half current
XMCPN VCP NGATE VSS VSS sg13_hv_nmos w=40u l=12u ng=4 $ half unit, 5 uA
XCCP VCP VDD cap_cmim w=18u l=18u $ 0.5 pF, VCP follows VDD
* STEERING LEVEL VPH
XMPH PHGATE PGATE VDD VDD sg13_hv_pmos w=44u l=10u ng=8 $ 0.55 unit, 5.5 uA; no cascode: headroom at 3.0 V
XMFR PHGATE PHGATE PHRAW VSS sg13_hv_nmos w=10u l=0.5u ng=2 $ replica of the follower
XMSR PHRAW PHRAW PHFLOOR VSS sg13_hv_nmos w=4.4u l=0.45u ng=1 $ replica of the steering device at 0.55 of its current
XRPH1 PHFLOOR PH1 VSS rppd w=1u l=77u $ 5 units at 5.5 uA: 0.55 V = 11/16 VREF
XRPH2 PH1 PH2 VSS rppd w=1u l=77u $ floor unit
XRPH3 PH2 PH3 VSS rppd w=1u l=77u $ floor unit
XRPH4 PH3 PH4 VSS rppd w=1u l=77u $ floor unit
XRPH5 PH4 VSS VSS rppd w=1u l=77u $ floor unit
XMF VDD PHGATE VPH VSS sg13_hv_nmos w=10u l=0.5u ng=2 $ follower, 5.5 uA standing current
XMFL VPH NGATE VSS VSS sg13_hv_nmos w=44u l=12u ng=8 $ 0.55 unit: follower load, as its replica
XCPH VPH VSS cap_cmim w=57.7u l=57.7u $ 5 pF: 100 fF drawn per edge moves VPH 30 mV
* WIRING
* The bias is drawn (layout/bias.tcl): its estimated wire loads stand in spice/bias_wires.spice,
* for schematic runs only (bias_wired, bias_open_wired). LVS reads this file, which must hold
* no capacitor but the kit's devices, and the extracted bias carries its own wiring.
.ends bias_open

.subckt bias VREF IBOTA IBINC IBRC IRDAC IRSNK VCN VCP VPH VDD VSS
XLOOP VREF RTOP RTOP IBOTA IBINC IBRC IRDAC IRSNK VCN VCP VPH VDD VSS bias_open $ feedback closed
.ends bias
