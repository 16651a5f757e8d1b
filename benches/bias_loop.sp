bias loop gain in place: voltage probe at the feedback gate, every output loaded by its block
.include spice/bias.spice
.include spice/sink.spice
.include spice/ota.spice
.include spice/incomp.spice
.option num_threads=1

* SUPPLY AND REFERENCE
VVDD vdd 0 {vdd}
VREFS vrs 0 0.8
RREF vrs vref 100

* BIAS, LOOP OPENED AT THE FEEDBACK GATE
* the probe is 0 V at DC: the operating point is the closed loop's
VPROBE fb rtop dc 0 ac 1
Xbias vref fb rtop ibota ibinc ibrc irdac irsnk vcn vcp vph vdd 0 bias_open

* LOADS: REAL BLOCKS
Xota vref vref otaout ibota ch chb vdd 0 ota
RCH 0 ch 1k $ chopper state low
RCHB vdd chb 1k
COTA otaout 0 5p
Xinc vref vref trig ibinc vdd 0 incomp
CTRIG trig 0 15f
Xsink irsnk sum vdd vph 0 vcn vdd 0 sink

* LOADS: FIXTURES FOR BLOCKS NOT IN THIS BENCH
XRC ibrc ibrc vdd vdd sg13_hv_pmos w=10u l=1u ng=2
XDAC irdac irdac vdd vdd sg13_hv_pmos w=10u l=1u ng=2
CDACVCP vcp vdd 0.2p
VSUMS sum 0 0.8

.save v(fb) v(rtop)
.ac dec 40 1 10g
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let t = -v(rtop)/v(fb)
let lre = real(t)
let lim = imag(t)
wrdata loop.dat lre lim
shell ps -C ngspice -o times -o args
.endc
.end
