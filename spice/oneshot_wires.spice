* ESTIMATED WIRING OF THE ONE-SHOT AND ITS TRIM DAC
* For schematic runs only: instantiate oneshot_wired in place of oneshot, or trimdac_wired in
* place of a trim DAC on its own. LVS reads oneshot.spice, trimdac.spice and rampcomp.spice,
* which must hold no capacitor but the kit's devices, and the extracted one-shot carries its own
* wiring. These are the estimates that those files carried before the one-shot was drawn; the
* ramp comparator carried none.
.subckt oneshot_wired TRIG T7 T6 T5 T4 T3 T2 T1 T0 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VTH IREF IB VCP VPH P PB Q VDD VSS
Xoneshot TRIG T7 T6 T5 T4 T3 T2 T1 T0 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VTH IREF IB VCP VPH P PB Q VDD VSS oneshot
CWRAMP xoneshot.ramp VSS 10f $ estimate, C_os to comparator and switch
CWR xoneshot.r VSS 3f $ estimate
CWQ Q VSS 5f $ estimate, internal fan-out
CWDIS xoneshot.dis VSS 3f $ estimate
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
CWSUM SUM VSS 30f $ estimate, thirteen branches to the pair
CWIREF IREF VSS 30f $ estimate, gate line along the unit array
CWGO GO VSS 5f $ estimate
CWGD GD VSS 5f $ estimate
CWON1 ON1 VSS 5f $ estimate, decode to steering pair
CWONB1 ONB1 VSS 5f $ estimate
CWON2 ON2 VSS 5f $ estimate, decode to steering pair
CWONB2 ONB2 VSS 5f $ estimate
CWON3 ON3 VSS 5f $ estimate, decode to steering pair
CWONB3 ONB3 VSS 5f $ estimate
CWON5 ON5 VSS 5f $ estimate, decode to steering pair
CWONB5 ONB5 VSS 5f $ estimate
CWON6 ON6 VSS 5f $ estimate, decode to steering pair
CWONB6 ONB6 VSS 5f $ estimate
CWON7 ON7 VSS 5f $ estimate, decode to steering pair
CWONB7 ONB7 VSS 5f $ estimate
CWT7 T7 VSS 10f $ estimate, pin line through the decode
CWT6 T6 VSS 10f $ estimate
CWT5 T5 VSS 10f $ estimate
CWTB7 TB7 VSS 10f $ estimate
CWTB6 TB6 VSS 10f $ estimate
CWTB5 TB5 VSS 10f $ estimate
.ends trimdac_wires
