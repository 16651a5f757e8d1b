mocvf product of f and FOUT's high time: 2.0 V then 0.2 V input through 1 kOhm, mid trim, CHOP held low or high
.include benches/converter.inc

* Run by meas/product.py, which puts the corner's header (a copy at each temperature) and
* netlist in front of it and sets chop_high: each temperature is run once with CHOP low and
* once with CHOP high, side by side, and each input's product is the mean of the two, as the
* macro chops in operation (the mean cancels the integrator's offset, whose per-state drift
* would otherwise read as a drift of the product at 10% FS). The supply windows are a deck of
* their own, benches/product_supply.sp.
.param chop_high=0

* SUPPLIES: 2 us ramp, 1 Ohm source
VVDD vdds 0 pwl(0 0 2u {vdd})
RVDD vdds vdd 1
VVDDD vddds 0 pwl(0 0 2u {vddd})
RVDDD vddds vddd 1

* INPUT 2.0 V ABOVE THE REFERENCE (100% FS), 0.2 V (10% FS) FROM 9.4 US; 20 ns edges
VINS vis vrs pwl(0 0 2u 2.0 9.4u 2.0 9.42u 0.2)
RIN vis vin 1k

* CHOPPER: held low, or high with VDDD, through 1 kOhm
VCHOPS chops 0 pwl(0 0 2u {chop_high * vddd})
RCHOP chops chop 1k

* MID CODE 128
RT7 vddds trim7 1k
RT6 0 trim6 1k
RT5 0 trim5 1k
RT4 0 trim4 1k
RT3 0 trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k

* MEASUREMENT WINDOWS
* 1: 2.0 V, from 4 us after the supply ramp, 3.2 us: the first period that starts after it is
*    settled to 1 ppm at -40, 27 and 125 C (in mismatch sample 7 at 27 C the periods from 4, 5
*    and 6 us read 62, 3 and 0.2 ppm off); three rising edges, so two whole periods, up to a
*    1.066 us period, 1.2% beyond the slowest temperature (1.053 us at 125 C).
* 2: 0.2 V, opens 11.5 us after the step, after the first packet at the new input, whose
*    period is still settling (31 ppm in the first period at tt); it closes 43.6 us after the
*    step, four periods of up to 10.9 us (10.53 us at 125 C), so it holds two whole periods.
* The window marker is a behavioural source of time, outside the converter: it makes no
* breakpoints, where a pwl source's corners did, and the FOUT edge after such a corner came out
* about 20 ps late, 20 ppm of a period at full scale (Design failures, "A window's breakpoint
* moved the next edge").
BWIN win 0 V = pwl(time, 0, 0, 6u, 0, 6.01u, 1, 9.2u, 1, 9.21u, 0, 20.9u, 0, 20.91u, 2,
+ 53u, 2)
RWIN win 0 1meg

* Step limit 20 ns, as in the other converter benches: the edges' steps come from the
* truncation-error control (about 1 ns at 1 MHz); meas/product.py sets the stop time.
* R_B's top (the bias amplifier holds it at VREF plus its offset, and i0 = k0 V(RTOP) / R_B)
* and the VREF pin are saved, so that the bias amplifier's share of the drift is printed.
.save v(fout) v(win) v(vis) v(vrs) v(vdd) v(vddd) v(chop) v(xdut.xbias.rtop) v(vref)
.tran 20n 53u
.control
run
set wr_singlescale
set wr_vecnames
let fout = v(fout)
let win = v(win)
let vin = v(vis) - v(vrs)
let vdd = v(vdd)
let vddd = v(vddd)
let chop = v(chop)
let rtop = v(xdut.xbias.rtop)
let vrefpin = v(vref)
wrdata tran.dat fout win vin vdd vddd chop rtop vrefpin
shell ps -C ngspice -o times -o args
.endc
.end
