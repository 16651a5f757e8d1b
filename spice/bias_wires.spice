* ESTIMATED WIRING OF THE BIAS
* For schematic runs only: instantiate bias_wired in place of bias, or bias_open_wired in place
* of bias_open. LVS reads bias.spice, which must hold no capacitor but the kit's devices, and the
* extracted bias carries its own wiring. The loads are each net's wiring capacitance in the bias
* as drawn (layout/bias.tcl) and extracted with signoff/bias.toml, rounded to 1 fF, in place of the
* estimates that bias.spice carried before the bias was drawn (5 to 80 fF); they are still
* estimates of the drawn block's wiring, lumped at one node and to ground.
.subckt bias_wired VREF IBOTA IBINC IBRC IRDAC IRSNK VCN VCP VPH VDD VSS
Xbias VREF IBOTA IBINC IBRC IRDAC IRSNK VCN VCP VPH VDD VSS bias
CWPGATE xbias.xloop.pgate VSS 1053f $ the net's wiring in the extracted bias: the PMOS gate line
CWNGATE xbias.xloop.ngate VSS 1408f $ the net's wiring in the extracted bias: the NMOS gate line
CWDRIVE xbias.xloop.drive VSS 210f $ the net's wiring in the extracted bias
CWDIODE xbias.xloop.diode VSS 231f $ the net's wiring in the extracted bias
CWTAIL xbias.xloop.tail VSS 81f $ the net's wiring in the extracted bias
CWAOUT xbias.xloop.aout VSS 212f $ the net's wiring in the extracted bias
CWRTOP xbias.rtop VSS 135f $ the net's wiring in the extracted bias
.ends bias_wired

.subckt bias_open_wired VREF FB RTOP IBOTA IBINC IBRC IRDAC IRSNK VCN VCP VPH VDD VSS
Xloop VREF FB RTOP IBOTA IBINC IBRC IRDAC IRSNK VCN VCP VPH VDD VSS bias_open
CWPGATE xloop.pgate VSS 1053f $ the net's wiring in the extracted bias: the PMOS gate line
CWNGATE xloop.ngate VSS 1408f $ the net's wiring in the extracted bias: the NMOS gate line
CWDRIVE xloop.drive VSS 210f $ the net's wiring in the extracted bias
CWDIODE xloop.diode VSS 231f $ the net's wiring in the extracted bias
CWTAIL xloop.tail VSS 81f $ the net's wiring in the extracted bias
CWAOUT xloop.aout VSS 212f $ the net's wiring in the extracted bias
CWRTOP RTOP VSS 135f $ the net's wiring in the extracted bias
.ends bias_open_wired
