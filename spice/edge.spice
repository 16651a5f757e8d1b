* Junction areas and perimeters come from w and ng inside the kit's subcircuits.
.subckt edge FIN CMP SEL SELB Q TRIG OVR VDD VDDD VSS
* The fvc's edge latch. In operation (SEL low) a rising edge of FIN sets PEND, which holds one
* pending edge, and TRIG = PEND fires the one-shot, which is level-triggered, as soon as it is
* ready. PEND is cleared by a short pulse made from Q's rising edge (CLRN low for about 4 ns),
* so an edge that arrives while Q is high is held and fires the next packet once the one-shot
* is ready again: above the one-shot's own limit it runs back to back. Edges, not levels: PEND
* is set only through ARM, which FIN low sets and which the set PEND clears while FIN is high,
* so a FIN that stays high fires once. An edge that arrives during the clear pulse leaves ARM
* set and sets PEND as the pulse ends, so it is held, not lost; an edge that arrives while PEND
* is still set (before Q rises) merges with it: the latch holds one edge.
* In calibration (SEL high) TRIG = CMP; ARM and PEND are held clear, so no gate that FIN
* reaches can move TRIG. After SEL falls, FIN must go low before its first edge counts (by
* construction: SEL holds ARM clear; no bench drives SEL low after a high).
*
* OVR: a flip-flop clocked by FIN's rising edge takes BUSY, which is high from about 5 ns
* after Q rises until about 1.3 times the one-shot's recovery after Q falls (115, 119 and
* 122 ns at tt, slow_cold and fast_hot against READY's 87, 90 and 92 ns; schematic, fvc_edge
* runs). OVR so tells whether the latest FIN edge found the one-shot busy, in its packet or in
* its recovery: set by such an edge, cleared by the next edge that finds it idle. It changes
* only a few ns after FIN's rising edges, holds between them, and is held low while SEL is high.
* Beyond the one-shot's limit every edge finds it busy and OVR stays high; it already rises a
* little below that limit, from about 1 / (t_os + 0.12 us) (1.6 MHz at tt, mid code), where an
* edge lands in BUSY's extra 30 ns. At 1.1 MHz (909 ns) an edge reads idle while t_os stays
* under about 0.78 us. An edge within the flip-flop's aperture of an edge of BUSY can leave OVR
* undecided for a short time; a receiver reads OVR through its synchroniser.
*
* SELB is not used: every gate that SEL enters takes it in its true form.
* Gates: an hv NMOS of w=1u l=0.45u and an hv PMOS of w=2u l=0.4u make the unit inverter; series
* devices are twice as wide. No static current: every gate is complementary and lsu draws none.

* INPUT LEVEL SHIFTER: FIN (VDDD) TO F (VDD)
* mocvf's lsu, unchanged. It passes 20 ns pulses at slow_cold (VDDD 1.08 V), schematic, in the
* fvc_edge run: F crosses half of VDD 1.3 ns after FIN's rising crossing of 0.6 V and 6.2 ns
* after its falling one, at full swing, so a 20 ns low reaches the latch as 15 ns and a 20 ns
* high as 25 ns; ARM and PEND each settle about 0.3 ns after F. Its YB output is not used.
Xls FIN F FB VDD VDDD VSS lsu $ reused unchanged: passes 20 ns pulses at slow_cold (above)

* ARM: set while FIN is low (and SEL low), cleared once PEND is set while FIN is high, or by SEL
* ARM = not((F or SEL) and ARMB)
XMAN1 ARM F AX VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ series pair, twice the unit
XMAN2 ARM SEL AX VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ as XMAN1
XMAN3 AX ARMB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ as XMAN1
XMAP1 AY F VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ series pair, twice the unit: sets ARM when FIN falls
XMAP2 ARM SEL AY VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ as XMAP1
XMAP3 ARM ARMB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ hold
* ARMB = not(ARM and CLRAN)
XMBN1 ARMB ARM BX VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ series pair
XMBN2 BX CLRAN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ as XMBN1
XMBP1 ARMB ARM VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit
XMBP2 ARMB CLRAN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit
* CLRAN = not(PEND and F or SEL): low clears ARM
XMCN1 CLRAN PEND CX VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ series pair
XMCN2 CX F VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ as XMCN1
XMCN3 CLRAN SEL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit
XMCP1 CY PEND VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ series pair with XMCP3
XMCP2 CY F VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ as XMCP1
XMCP3 CLRAN SEL CY VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ as XMCP1

* PEND: set by ARM and F, held, cleared by CLR or SEL (the clear wins)
* PENDB = not(CLRN and (ARM and F or PEND))
XMPN1 PENDB CLRN PX VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ three in series on the set path
XMPN2 PX ARM PY VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ as XMPN1
XMPN3 PY F VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ as XMPN1
XMPN4 PX PEND VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ hold, two in series
XMPP1 PENDB CLRN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ clear
XMPP2 PZ ARM VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ series pair with XMPP4
XMPP3 PZ F VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ as XMPP2
XMPP4 PENDB PEND PZ VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ as XMPP2
XMPIN PEND PENDB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit inverter
XMPIP PEND PENDB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit inverter

* CLEAR PULSE FROM Q'S RISING EDGE
* CLRN = not(Q and QDB or SEL): low from Q's rise until the delayed, inverted Q falls
XMRN1 CLRN Q RX VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ series pair
XMRN2 RX QDB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ as XMRN1
XMRN3 CLRN SEL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit
XMRP1 RY Q VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ series pair with XMRP3
XMRP2 RY QDB VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ as XMRP1
XMRP3 CLRN SEL RY VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ as XMRP1
* delay line Q -> QB -> QD1 -> QDB; the two slow stages set the pulse: CLRN low for 3.7, 4.0
* and 4.7 ns at slow_cold, tt and fast_hot (schematic, fvc_edge runs), while PEND clears in
* 0.3 to 0.4 ns; it stays well under the 24 ns that a 20 ns FIN high lasts at F, so an edge
* held by ARM through the pulse still finds F high as the pulse ends
XMD1N QB Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit: the only load this block puts on Q besides XMRN1, XMRP1
XMD1P QB Q VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit
XMD2N QD1 QB VSS VSS sg13_hv_nmos w=0.5u l=3u ng=1 $ slow stage: long channel; with XMD3 sets the 4 ns pulse
XMD2P QD1 QB VDD VDD sg13_hv_pmos w=1u l=3u ng=1 $ slow stage: long channel
XMD3N QDB QD1 VSS VSS sg13_hv_nmos w=0.5u l=3u ng=1 $ slow stage, its gate the load of the first
XMD3P QDB QD1 VDD VDD sg13_hv_pmos w=1u l=3u ng=1 $ slow stage
* QD = Q and not QDB = not(QB or QDB): Q with its rising edge delayed, so that the Q that a
* FIN edge starts cannot reach the OVR flip-flop before that edge has closed its master
XMQDN1 QD QB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit
XMQDN2 QD QDB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit
XMQDP1 QDX QB VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ series pair
XMQDP2 QD QDB QDX VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ as XMQDP1

* BUSY: high from QD's rise until about 1.3 times the one-shot's recovery after Q falls
* A replica of the one-shot's own READY delay (its XMDLN, XMDLP, XCDL and first inverter),
* driven by QD and with 1.3 times its capacitor, so BUSY outlasts the one-shot's recovery (C_os
* discharge) at every corner and by the same devices: an edge in the recovery reads as busy,
* and across a packet that starts back to back BUSY stays high. It ends about 120 ns after Q
* falls, which leaves 1.1 MHz (909 ns) with a t_os up to 0.75 us (code 0) reading as idle.
XMXLN DLX QD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ as the one-shot's XMDLN: fast reset as QD rises
XMXLP DLX QD VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 $ as the one-shot's XMDLP: weak, a few uA into XCXL
XCXL DLX VSS cap_cmim w=11.5u l=11.5u $ about 200 fF, 1.3 times the one-shot's XCDL (w=l=10u)
XMXB1N DLXB DLX VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ as the one-shot's XMRYN1: same threshold on the slow ramp
XMXB1P DLXB DLX VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ as the one-shot's XMRYP1
XMXB2N DLXC DLXB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit: sharpens the edge
XMXB2P DLXC DLXB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit
XMXB3N BUSY DLXC VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit: BUSY = not DLX
XMXB3P BUSY DLXC VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit

* TRIG = PEND or (CMP and SEL) = not(PENDB and CMPSN)
XMSN1 CMPSN CMP SX VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ series pair
XMSN2 SX SEL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ as XMSN1
XMSP1 CMPSN CMP VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit
XMSP2 CMPSN SEL VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit
XMTN1 TRIG PENDB TX VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ series pair, twice the unit and doubled for the one-shot's set gates and the wire
XMTN2 TX CMPSN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ as XMTN1
XMTP1 TRIG PENDB VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ doubled unit
XMTP2 TRIG CMPSN VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ doubled unit

* OVR FLIP-FLOP: D = BUSY, clocked by F's rising edge, held low by SEL
XMKN1 CKB F VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ local clock: unit inverter
XMKP1 CKB F VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit
XMKN2 CK CKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit
XMKP2 CK CKB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit
* master: transparent while F is low
XMG1N BUSY CKB M VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ transmission gate
XMG1P BUSY CK M VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ transmission gate
XMM1N MB M VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit
XMM1P MB M VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit
XMM2N MF MB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ keeper: holds M only while XMG1 is off, so it never fights a driver
XMM2P MF MB VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ keeper, as XMM2N
XMG2N MF CK M VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ keeper gate, closed while F is high
XMG2P MF CKB M VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ keeper gate
* slave: transparent while F is high; OVR = not(S or SEL) = BUSY as sampled
XMG3N MB CK S VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ transmission gate
XMG3P MB CKB S VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ transmission gate
XMON1 OVR S VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit
XMON2 OVR SEL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit
XMOP1 OX S VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ series pair: drives OVR to the output shifter
XMOP2 OVR SEL OX VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ as XMOP1
XMS2N SF OVR VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ keeper: holds S only while XMG3 is off
XMS2P SF OVR VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ keeper, as XMS2N
XMG4N SF CKB S VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ keeper gate, closed while F is low
XMG4P SF CK S VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ keeper gate

* ESTIMATED WIRING
CWF F VSS 10f $ estimate, shifter to six gates
CWFB FB VSS 3f $ estimate, the shifter's unused output
CWARM ARM VSS 5f $ estimate
CWPEND PEND VSS 5f $ estimate
CWPENDB PENDB VSS 5f $ estimate
CWCLRN CLRN VSS 5f $ estimate
CWQD1 QD1 VSS 3f $ estimate
CWQDB QDB VSS 3f $ estimate
CWQD QD VSS 3f $ estimate
CWDLX DLX VSS 3f $ estimate
CWBUSY BUSY VSS 3f $ estimate
CWM M VSS 2f $ estimate
CWS S VSS 2f $ estimate
.ends edge
