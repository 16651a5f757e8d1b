.subckt lsu A Y YB VDD VDDD VSS
* Cross-coupled PMOS loads with wide hv pull-downs. At VDDD 1.08 V, ss, -40 C the pull-down
* has under 0.3 V of overdrive, so the PMOS loads are long and narrow to lose every fight.
* Every device gives ng, so the kit computes its junction areas and perimeters.

* INPUT INVERTER ON VDDD
XMNI AB A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ drives the second pull-down only
XMPI AB A VDDD VDDD sg13_hv_pmos w=4u l=0.4u ng=2 $ weak hv PMOS at 1.08 V needs width

* LATCH
XMN1 X A VSS VSS sg13_hv_nmos w=10u l=0.45u ng=4 $ wide: 0.3 V overdrive at ss cold
XMN2 Z AB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=4 $ as MN1
XMP1 X Z VDD VDD sg13_hv_pmos w=0.5u l=3u ng=1 $ weak load, about 1/20 of the pull-down
XMP2 Z X VDD VDD sg13_hv_pmos w=0.5u l=3u ng=1 $ as MP1

* OUTPUT BUFFERS ON VDD
XMN3 Y X VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ Y follows A
XMP3 Y X VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ balanced edges with MN3
XMN4 YB Z VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ YB is its complement
XMP4 YB Z VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ as MP3

* ESTIMATED WIRING
CWX X VSS 5f $ estimate
CWZ Z VSS 5f $ estimate
CWAB AB VSS 3f $ estimate
.ends lsu
