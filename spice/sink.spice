* Junction areas and perimeters come from w and ng inside the kit's subcircuits.
.subckt sink IREF OUT DUMP P PB VCN VDD VSS
* REFERENCE SIDE
XMRC IREF VCN REFTAP VSS sg13_hv_nmos w=20u l=1u ng=4 $ cascode unit, same as the output
XMR REFTAP IREF VSS VSS sg13_hv_nmos w=20u l=3u ng=4 $ NMOS unit, wide-swing diode
* OUTPUT SIDE
XMO OUTTAP IREF VSS VSS sg13_hv_nmos w=20u l=3u ng=4 $ NMOS unit, 1:1
XMOC COMMON VCN OUTTAP VSS sg13_hv_nmos w=20u l=1u ng=4 $ cascode unit: Rout, tap held at 0.3 V
* STEERING PAIR
XMSO OUT P COMMON VSS sg13_hv_nmos w=8u l=0.45u ng=1 $ short: fast handover, small gate charge
XMSD DUMP PB COMMON VSS sg13_hv_nmos w=8u l=0.45u ng=1 $ matched to XMSO
* ESTIMATED WIRING
CWCOMMON COMMON VSS 5f $ estimate
CWOUT OUT VSS 5f $ estimate, to the summing node
CWIREF IREF VSS 10f $ estimate, gate line of the mirror
.ends sink
