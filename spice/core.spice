* Junction areas and perimeters come from w and ng inside the kit's subcircuits.
* FB is the OTA's inverting input: core ties it to SUM, the loop bench opens it there.
* INT is brought out only for the loop bench's operating point.
.subckt core_open VIN VCAL VREF SEL SELB P PB IBOTA IBINC IRSNK VCN TRIG FB SUM INT VDD VSS
* INPUT RESISTORS AND SWITCHES
Xrsel VIN VCAL SUM SEL SELB VSS rsel
* INTEGRATOR
Xota VREF FB INT IBOTA VDD VSS ota
XCINT SUM INT cap_cmim w=57.7u l=57.7u $ 5 pF: 0.5 V step per FS packet; bottom plate on the OTA output
* PACKET SINK
Xsink IRSNK SUM VDD P PB VCN VDD VSS sink
* INPUT COMPARATOR
Xincomp VREF INT TRIG IBINC VDD VSS incomp
* ESTIMATED WIRING
CWSUM SUM VSS 20f $ estimate, resistor ends, switches, sink and OTA gate
CWINT INT VSS 30f $ estimate, OTA output to C_int and comparator
.ends core_open

.subckt core VIN VCAL VREF SEL SELB P PB IBOTA IBINC IRSNK VCN TRIG VDD VSS
XLOOP VIN VCAL VREF SEL SELB P PB IBOTA IBINC IRSNK VCN TRIG SUM SUM INT VDD VSS core_open $ feedback closed
.ends core
