* ESTIMATED WIRING OF THE BIAS
* For schematic runs only: instantiate bias_wired in place of bias, or bias_open_wired in place
* of bias_open. LVS reads bias.spice, which must hold no capacitor but the kit's devices, and the
* extracted bias carries its own wiring. These are the estimates that bias.spice carried before
* the bias was drawn.
.subckt bias_wired VREF IBOTA IBINC IBRC IRDAC IRSNK VCN VCP VPH VDD VSS
Xbias VREF IBOTA IBINC IBRC IRDAC IRSNK VCN VCP VPH VDD VSS bias
CWPGATE xbias.xloop.pgate VSS 80f $ estimate, PMOS gate line along eight mirrors of up to 80 um
CWNGATE xbias.xloop.ngate VSS 80f $ estimate, NMOS gate line along seven mirrors of up to 80 um
CWDRIVE xbias.xloop.drive VSS 5f $ estimate
CWAOUT xbias.xloop.aout VSS 5f $ estimate
CWRTOP xbias.rtop VSS 10f $ estimate, R_B strip
.ends bias_wired

.subckt bias_open_wired VREF FB RTOP IBOTA IBINC IBRC IRDAC IRSNK VCN VCP VPH VDD VSS
Xloop VREF FB RTOP IBOTA IBINC IBRC IRDAC IRSNK VCN VCP VPH VDD VSS bias_open
CWPGATE xloop.pgate VSS 80f $ estimate, PMOS gate line along eight mirrors of up to 80 um
CWNGATE xloop.ngate VSS 80f $ estimate, NMOS gate line along seven mirrors of up to 80 um
CWDRIVE xloop.drive VSS 5f $ estimate
CWAOUT xloop.aout VSS 5f $ estimate
CWRTOP RTOP VSS 10f $ estimate, R_B strip
.ends bias_open_wired
