* mocvf in its bench: reference, calibration drive, select line, output load.
* Each deck adds VDD, VDDD, VIN, the trim lines and its measurement windows.
.include spice/core.spice
.include spice/oneshot.spice
.include spice/mocvf.spice
.option num_threads=1

* STEPS THROUGH THE SUPPLY RAMP: a breakpoint every 5 ns to 2.5 us (benches/step_guide.inc, no
* part of the circuit). Without it the nominal circuit at slow_cold stopped at 0.56 us in the
* scale, trim and agreement benches ("timestep too small", trouble at node vref) in the CI run of
* 069d528, as mismatch samples of the product bench had at -40 C before
.include benches/step_guide.inc

* REFERENCE AND CALIBRATION DRIVE
VREFS vrs 0 pwl(0 0 2u 0.8)
RREF vrs vref 100
CPADREF vref 0 2p $ estimate, bond pad and protection of the VREF pin
* VCAL comes up with the reference, as the sensor chip's own drive does: with VCAL live while
* VDD and VREF are 0 V, the summing node, R_cal's idle inner end and the integrator output sit
* on leakage alone, the operating point needs ngspice's transient fallback, and at slow_cold
* one mismatch sample stopped during the supply ramp (Design failures, "A live VCAL before the
* supply, and a floating start-up node")
VCALS vcs vrs pwl(0 0 2u 1.5)
RCAL vcs vcal 1k

* SELECT: input path
VSELS sels 0 0
RSEL sels sel 1k

* CONVERTER
Xdut vdd vddd 0 vref vin vcal sel chop trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 fout mocvf

* OUTPUT LOAD: 50 fF and one standard-cell input
CFOUT fout 0 50f
Xload fout_buf fout vddd 0 sg13g2_buf_1
