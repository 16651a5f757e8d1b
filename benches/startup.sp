bias start-up: 10 us supply ramp, every output loaded by its block
.include spice/bias.spice
.include spice/sink.spice
.include spice/ota.spice
.include spice/incomp.spice
.option num_threads=1

* SUPPLY: 10 us ramp, 1 Ohm source
VVDD vdds 0 pwl(0 0 10u {vdd})
RVDD vdds vdd 1

* REFERENCE: as in the converter benches
VREFS vrs 0 pwl(0 0 2u 0.8)
RREF vrs vref 100

* BIAS
Xbias vref ibota ibinc ibrc irdac irsnk vcn vcp vph vdd 0 bias

* LOADS: REAL BLOCKS
Xota vref vref otaout ibota ch chb vdd 0 ota
RCH 0 ch 1k $ chopper state low
RCHB vdd chb 1k
COTA otaout 0 5p
Xinc vref vref trig ibinc vdd 0 incomp
CTRIG trig 0 15f
Xsink irsnk sum vdd p pb vcn vdd 0 sink

* LOADS: FIXTURES FOR BLOCKS NOT IN THIS BENCH
* ramp comparator's bias diode, with the ammeter of ib
VAMM vdd rcsource 0
XRC ibrc ibrc rcsource vdd sg13_hv_pmos w=10u l=1u ng=2
* trim DAC's reference diode and its cascode gate line
XDAC irdac irdac vdd vdd sg13_hv_pmos w=10u l=1u ng=2
CDACVCP vcp vdd 0.2p
* summing node held at VREF by the integrator
VSUMS sums 0 pwl(0 0 2u 0.8)
RSUM sums sum 100

* STEERING DRIVERS ON VPH, one-shot packets of 0.5 us at 1 MHz from 15 us
* the rising side leads the falling side by 10 ns, as the one-shot's P and PB
VQS qs 0 pulse(0 {vdd} 15.01u 2n 2n 0.49u 1u)
RQ qs q 1k
VQBS qbs 0 pulse({vdd} 0 15u 2n 2n 0.51u 1u)
RQB qbs qb 1k
XDN p qb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XDP p qb vph vdd sg13_hv_pmos w=10u l=0.4u ng=2 $ wide: V_SG is only VPH
XDBN pb q 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XDBP pb q vph vdd sg13_hv_pmos w=10u l=0.4u ng=2
CWP p 0 20f
CWPB pb 0 20f

.save i(vamm) v(vph)
.tran 10n 40u
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let ib = i(vamm)
wrdata startup.dat ib
shell ps -C ngspice -o times -o args
.endc
.end
