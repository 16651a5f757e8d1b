.subckt oneshot TRIG T7 T6 T5 T4 T3 T2 T1 T0 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VTH IREF IB VCP VPH P PB Q VDD VSS
* RAMP CURRENT
XDAC T7 T6 T5 T4 T3 T2 T1 T0 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 IREF Q QB RAMP VSS VCP VPH VDD VSS trimdac

* RAMP CAPACITOR AND DISCHARGE
XCOS RAMP VSS cap_cmim w=50.54u l=50.54u $ 3.83 pF: with the ramp comparator's input and the drawn wiring, centres the untrimmed scale near 0.489 MHz/V at tt, so that slow_cold and fast_hot keep equal room in 0.4 to 0.6 MHz/V (0.409 and 0.576 at 3.87 pF with the 6u/1u comparator loads, dev runs of 2026-12-25)
XMDIS RAMP DIS VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 $ about 0.5 kOhm at VPH, 2 ns on C_os; no DC current, the DAC is steered away

* THRESHOLD
XCMP RAMP VTH R IB VDD VSS rampcomp

* RESET-DOMINANT LATCH
* Q = not R and (TRIG and READY or Q): a reset always wins, and the latch sets again once the
* reset clears while TRIG is still high, so the loop can never stop. READY holds a retrigger
* off until C_os is fully discharged.
XMRNN RN R VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMRNP RN R VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMLN1 QN RN LX VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ series with the set and hold paths
XMLN2 LX TRIG LS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ set
XMLN4 LS READY VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ set only when discharged
XMLN3 LX Q VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ hold
XMLP1 QN RN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ reset
XMLP2 LY TRIG VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMLP4 LY READY VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMLP3 QN Q LY VDD sg13_hv_pmos w=4u l=0.4u ng=1

* DISCHARGE TIME
* READY rises about 50 ns after Q falls: nine time constants of the discharge at the slow corner.
XMDLN DL Q VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ fast reset as Q rises
XMDLP DL Q VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 $ weak: a few uA into XCDL
XCDL DL VSS cap_cmim w=10u l=10u $ 150 fF
XMRYN1 DLB DL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMRYP1 DLB DL VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMRYN2 READY DLB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMRYP2 READY DLB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMQN Q QN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ drives Q out and the gates below
XMQP Q QN VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMQBN QB Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMQBP QB Q VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1

* DISCHARGE GATE ON VPH
XMDISN DIS Q VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ fast release at the start of the ramp
XMDISP DIS Q VPH VPH sg13_hv_pmos w=2u l=0.4u ng=1 $ own well at VPH

* PACKET STEERING P AND PB ON VPH
* Cross-coupled NAND gates: the rising side goes first and the falling side follows it, so P
* and PB overlap high at each edge and are never low together.
XMPN1 P QB PX VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMPN2 PX PB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMPP1 P QB VPH VPH sg13_hv_pmos w=4u l=0.4u ng=1 $ P rises with Q
XMPP2 P PB VPH VPH sg13_hv_pmos w=4u l=0.4u ng=1
XMBN1 PB Q BX VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMBN2 BX P VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMBP1 PB Q VPH VPH sg13_hv_pmos w=4u l=0.4u ng=1 $ PB rises as Q falls
XMBP2 PB P VPH VPH sg13_hv_pmos w=4u l=0.4u ng=1

* The one-shot is drawn (layout/oneshot.tcl), so its estimated wire loads, and those of the
* trim DAC inside it, live in oneshot_wires.spice, for schematic runs; LVS refuses them here,
* and the extracted one-shot carries its own wiring.
.ends oneshot
