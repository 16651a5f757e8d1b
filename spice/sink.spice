* Junction areas and perimeters come from w and ng inside the kit's subcircuits.
.subckt sink IREF OUT DUMP P PB VCN VDD VSS
* REFERENCE SIDE
XMRC IREF VCN REFTAP VSS sg13_hv_nmos w=20u l=1u ng=4 $ cascode unit, same as the output
XMR REFTAP IREF VSS VSS sg13_hv_nmos w=160u l=24u ng=8 $ NMOS unit, wide-swing diode at gm/Id 10: 3840 um2 for 0.1% current sigma, since under tracking k0's threshold share moves with gm/Id over temperature (design review T13); drawn as eight 20u x 24u fingers
* OUTPUT SIDE
XMO OUTTAP IREF VSS VSS sg13_hv_nmos w=160u l=24u ng=8 $ NMOS unit, 1:1; W/L kept, so V_DS - V_DSsat stays 0.12 V at slow_cold
XMOC COMMON VCN OUTTAP VSS sg13_hv_nmos w=20u l=1u ng=4 $ cascode unit: Rout, tap held at 0.3 V
* STEERING PAIR
XMSO OUT P COMMON VSS sg13_hv_nmos w=8u l=0.45u ng=1 $ short: fast handover, small gate charge
XMSD DUMP PB COMMON VSS sg13_hv_nmos w=8u l=0.45u ng=1 $ matched to XMSO
* The sink is drawn inside the core: its estimated wire loads live in core_wires.spice.
.ends sink
