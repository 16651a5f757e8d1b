* Junction areas and perimeters come from w and ng inside the kit's subcircuits.
.subckt sink IREF OUT DUMP P PB VCN VDD VSS
* REFERENCE SIDE
XMRC IREF VCN REFTAP VSS sg13_hv_nmos w=20u l=1u ng=4 $ cascode unit, same as the output
XMR REFTAP IREF VSS VSS sg13_hv_nmos w=80u l=12u ng=8 $ NMOS unit, wide-swing diode: 960 um2 for 0.2% current sigma at gm/Id 10
* OUTPUT SIDE
XMO OUTTAP IREF VSS VSS sg13_hv_nmos w=80u l=12u ng=8 $ NMOS unit, 1:1; V_DS - V_DSsat 0.12 V at slow_cold
XMOC COMMON VCN OUTTAP VSS sg13_hv_nmos w=20u l=1u ng=4 $ cascode unit: Rout, tap held at 0.3 V
* STEERING PAIR
XMSO OUT P COMMON VSS sg13_hv_nmos w=8u l=0.45u ng=1 $ short: fast handover, small gate charge
XMSD DUMP PB COMMON VSS sg13_hv_nmos w=8u l=0.45u ng=1 $ matched to XMSO
* The sink is drawn inside the core: its estimated wire loads live in core_wires.spice.
.ends sink
