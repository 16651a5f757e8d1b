* ESTIMATED WIRING OF THE ONE-SHOT AND ITS TRIM DAC
* For schematic runs only: instantiate oneshot_wired in place of oneshot, or trimdac_wired in
* place of a trim DAC on its own. LVS reads oneshot.spice, trimdac.spice and rampcomp.spice,
* which must hold no capacitor but the kit's devices, and the extracted one-shot carries its own
* wiring. The loads are each net's wiring capacitance in the one-shot as drawn (layout/oneshot.tcl)
* and extracted with signoff/oneshot.toml, rounded to 1 fF, in place of the estimates that those
* files carried before the one-shot was drawn (5 to 30 fF); they are still estimates of the
* drawn block's wiring, lumped at one node and to ground. The ramp comparator's own nodes
* carry none here.
.subckt oneshot_wired TRIG T7 T6 T5 T4 T3 T2 T1 T0 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VTH IREF IB VCP VPH P PB Q VDD VSS
Xoneshot TRIG T7 T6 T5 T4 T3 T2 T1 T0 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VTH IREF IB VCP VPH P PB Q VDD VSS oneshot
CWRAMP xoneshot.ramp VSS 74f $ the net's wiring in the extracted one-shot
CWR xoneshot.r VSS 15f $ the net's wiring in the extracted one-shot
CWQ Q VSS 105f $ the net's wiring in the extracted one-shot
CWDIS xoneshot.dis VSS 11f $ the net's wiring in the extracted one-shot
XWDAC xoneshot.xdac.sum IREF xoneshot.xdac.go xoneshot.xdac.gd
+ xoneshot.xdac.on1 xoneshot.xdac.onb1 xoneshot.xdac.on2 xoneshot.xdac.onb2 xoneshot.xdac.on3 xoneshot.xdac.onb3
+ xoneshot.xdac.on5 xoneshot.xdac.onb5 xoneshot.xdac.on6 xoneshot.xdac.onb6 xoneshot.xdac.on7 xoneshot.xdac.onb7
+ T7 T6 T5 TB7 TB6 TB5 VSS trimdac_wires
.ends oneshot_wired

.subckt trimdac_wired T7 T6 T5 T4 T3 T2 T1 T0 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 IREF Q QB OUT DUMP VCP VPH VDD VSS
Xtrimdac T7 T6 T5 T4 T3 T2 T1 T0 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 IREF Q QB OUT DUMP VCP VPH VDD VSS trimdac
XWDAC xtrimdac.sum IREF xtrimdac.go xtrimdac.gd
+ xtrimdac.on1 xtrimdac.onb1 xtrimdac.on2 xtrimdac.onb2 xtrimdac.on3 xtrimdac.onb3
+ xtrimdac.on5 xtrimdac.onb5 xtrimdac.on6 xtrimdac.onb6 xtrimdac.on7 xtrimdac.onb7
+ T7 T6 T5 TB7 TB6 TB5 VSS trimdac_wires
.ends trimdac_wired

* the trim DAC's estimates, on its nets as the wrappers above pass them
.subckt trimdac_wires SUM IREF GO GD ON1 ONB1 ON2 ONB2 ON3 ONB3 ON5 ONB5 ON6 ONB6 ON7 ONB7 T7 T6 T5 TB7 TB6 TB5 VSS
CWSUM SUM VSS 85f $ the net's wiring in the extracted one-shot
CWIREF IREF VSS 2340f $ the net's wiring in the extracted one-shot
CWGO GO VSS 51f $ the net's wiring in the extracted one-shot
CWGD GD VSS 46f $ the net's wiring in the extracted one-shot
CWON1 ON1 VSS 114f $ the net's wiring in the extracted one-shot
CWONB1 ONB1 VSS 104f $ the net's wiring in the extracted one-shot
CWON2 ON2 VSS 106f $ the net's wiring in the extracted one-shot
CWONB2 ONB2 VSS 106f $ the net's wiring in the extracted one-shot
CWON3 ON3 VSS 87f $ the net's wiring in the extracted one-shot
CWONB3 ONB3 VSS 93f $ the net's wiring in the extracted one-shot
CWON5 ON5 VSS 74f $ the net's wiring in the extracted one-shot
CWONB5 ONB5 VSS 72f $ the net's wiring in the extracted one-shot
CWON6 ON6 VSS 68f $ the net's wiring in the extracted one-shot
CWONB6 ONB6 VSS 71f $ the net's wiring in the extracted one-shot
CWON7 ON7 VSS 49f $ the net's wiring in the extracted one-shot
CWONB7 ONB7 VSS 70f $ the net's wiring in the extracted one-shot
CWT7 T7 VSS 109f $ the net's wiring in the extracted one-shot
CWT6 T6 VSS 99f $ the net's wiring in the extracted one-shot
CWT5 T5 VSS 91f $ the net's wiring in the extracted one-shot
CWTB7 TB7 VSS 140f $ the net's wiring in the extracted one-shot
CWTB6 TB6 VSS 95f $ the net's wiring in the extracted one-shot
CWTB5 TB5 VSS 66f $ the net's wiring in the extracted one-shot
.ends trimdac_wires
