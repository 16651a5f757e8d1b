* ESTIMATED WIRING OF THE CORE
* For schematic runs only: instantiate core_wired in place of core. LVS reads core.spice, which
* must hold no capacitor but the kit's devices, and the extracted core carries its own wiring.
.subckt core_wired VIN VCAL VREF SEL SELB CH CHB P PB IBOTA IBINC IRSNK VCN TRIG FB SUM INT VDD VSS
Xcore VIN VCAL VREF SEL SELB CH CHB P PB IBOTA IBINC IRSNK VCN TRIG FB SUM INT VDD VSS core
CWSUM SUM VSS 20f $ estimate, resistor ends, switches, sink and OTA gate
CWINT INT VSS 30f $ estimate, OTA output to C_int and comparator
CWSINKOUT SUM VSS 5f $ estimate, sink output to the summing node
CWIREF IRSNK VSS 10f $ estimate, gate line of the sink mirror
CWCOMMON xcore.xsink.common VSS 5f $ estimate, steering pair's common source inside the sink
.ends core_wired
