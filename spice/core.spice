* Junction areas and perimeters come from w and ng inside the kit's subcircuits.
* FB is the OTA's inverting input and SUM the summing node: two pins, joined one level up, so
* the loop bench can open the loop there. INT is brought out for the loop bench's operating point.
.subckt core VIN VCAL VREF SEL SELB CH CHB P PB IBOTA IBINC IRSNK VCN TRIG FB SUM INT VDD VSS
* INPUT RESISTORS AND SWITCHES
Xrsel VIN VCAL SUM SEL SELB VSS rsel
* INTEGRATOR
Xota VREF FB INT IBOTA CH CHB VDD VSS ota
XCINT SUM INT cap_cmim w=57.7u l=57.7u $ 5 pF: 0.5 V step per FS packet; bottom plate on the OTA output
* PACKET SINK
Xsink IRSNK SUM VDD P PB VCN VDD VSS sink
* INPUT COMPARATOR
Xincomp VREF INT TRIG IBINC VDD VSS incomp
* The core is drawn, so its estimated wire loads live in core_wires.spice, for schematic runs;
* LVS refuses them here, and the extracted core carries its own wiring.
.ends core
