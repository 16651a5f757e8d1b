.subckt lsd A Y VDDD VSS
* Two hv inverters on VDDD. The first takes the full VDD swing at its gate, which the hv
* oxide allows; its PMOS is fully off while A is above VDDD.
* Every device gives ng, so the kit computes its junction areas and perimeters.

XMN1 N A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ strong gate drive from VDD
XMP1 N A VDDD VDDD sg13_hv_pmos w=4u l=0.4u ng=2 $ only 1.08 V of gate drive at ss
XMN2 Y N VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 $ edges under 5 ns into 50 fF at ss cold
XMP2 Y N VDDD VDDD sg13_hv_pmos w=16u l=0.4u ng=4 $ weak hv PMOS at 1.08 V

* ESTIMATED WIRING
CWN N VSS 3f $ estimate
.ends lsd
