bias loop gain in place: voltage probe at the feedback gate, every output loaded by its block
.include spice/bias.spice
.include spice/sink.spice
.include spice/ota.spice
.include spice/incomp.spice
.include spice/bias_wires.spice
.include spice/trimdac.spice
.include spice/rampcomp.spice
.include spice/oneshot_wires.spice
.option num_threads=1

* SUPPLY AND REFERENCE
VVDD vdd 0 {vdd}
VREFS vrs 0 0.8
RREF vrs vref 100

* BIAS, LOOP OPENED AT THE FEEDBACK GATE
* the probe is 0 V at DC: the operating point is the closed loop's
VPROBE fb rtop dc 0 ac 1
Xbias vref fb rtop ibota ibinc ibrc irdac irsnk vcn vcp vph vdd 0 bias_open_wired

* LOADS: REAL BLOCKS
Xota vref vref otaout ibota ch chb vdd 0 ota
RCH 0 ch 1k $ chopper state low
RCHB vdd chb 1k
COTA otaout 0 5p
Xinc vref vref trig ibinc vdd 0 incomp
CTRIG trig 0 15f
Xsink irsnk sum vdd vph 0 vcn vdd 0 sink

* LOADS: THE ONE-SHOT'S TRIM DAC AND RAMP COMPARATOR, IDLE AT MID CODE
* As the one-shot holds them between packets: Q low, so the DAC's whole current goes to its
* dump, and C_os held discharged. The one-shot's latch is left out, as in the integrator loop
* bench, whose operating point did not converge at tt with it in place.
XDAC t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 irdac qos qbos ramp 0 vcp vph vdd 0 trimdac_wired
RQOS 0 qos 1k $ Q low from the latch
RQBOS vdd qbos 1k
XCOS ramp 0 cap_cmim w=50.54u l=50.54u $ C_os, as in the one-shot
XMDIS ramp vph 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 $ discharge switch, its gate at VPH while Q is low
CWRAMP ramp 0 74f $ estimate: RAMP's wiring in the extracted one-shot
XRC ramp vref rcout ibrc vdd 0 rampcomp
CWRCOUT rcout 0 5f $ estimate, the latch's reset input and wiring
* mid code 128 from the level shifters
RT7 vdd t7 1k
RT6 0 t6 1k
RT5 0 t5 1k
RT4 0 t4 1k
RT3 0 t3 1k
RT2 0 t2 1k
RT1 0 t1 1k
RT0 0 t0 1k
RTB7 0 tb7 1k
RTB6 vdd tb6 1k
RTB5 vdd tb5 1k
RTB4 vdd tb4 1k
RTB3 vdd tb3 1k
RTB2 vdd tb2 1k
RTB1 vdd tb1 1k
RTB0 vdd tb0 1k

* LOADS: FIXTURES FOR BLOCKS NOT IN THIS BENCH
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
