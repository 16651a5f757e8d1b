mocvf product of f and FOUT's high time against VDD and VDDD: 2.0 V input through 1 kOhm, mid trim, CHOP high
.include benches/converter.inc

* Run by meas/product.py at the typical corner's 27 C alone, beside the product bench's
* temperature runs (benches/product.sp); each supply window's product is against window 9, at
* the corner's supplies in the same run and chopper state.

* SUPPLIES: 2 us ramp, 1 Ohm source; from 9.4 us, 0.5 us steps to VDD 3.0 V (window 3) and
* 3.6 V (window 4), then back to the corner's VDD with VDDD 1.08 V (window 5) and 1.32 V (window 6)
VVDD vdds 0 pwl(0 0 2u {vdd} 9.4u {vdd} 9.9u 3.0 15.1u 3.0 15.6u 3.6 20.8u 3.6 21.3u {vdd})
RVDD vdds vdd 1
VVDDD vddds 0 pwl(0 0 2u {vddd} 20.8u {vddd} 21.3u 1.08 26.5u 1.08 27u 1.32)
RVDDD vddds vddd 1

* INPUT 2.0 V ABOVE THE REFERENCE (100% FS); 2 us ramp
VINS vis vrs pwl(0 0 2u 2.0)
RIN vis vin 1k

* CHOPPER HIGH, through 1 kOhm: its level is the corner's VDDD, which windows 5 and 6 move by
* 10% under it
VCHOPS chops 0 pwl(0 0 2u {vddd})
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
* 9: the corner's supplies, timed as the product bench's window 1.
* 3 to 6: at each supply, 3.2 us long, opening 2 us after the end of the 0.5 us supply step
*    (window 6, the smallest step: 1.2 us). At tt the first period that starts 0.8 us after a
*    step is 59 ppm off (VDD 3.6 V), the next one is settled to 2.3 ppm; at VDDD 1.32 V the
*    first is settled to 0.8 ppm.
* The window marker is a behavioural source of time, outside the converter: it makes no
* breakpoints, where a pwl source's corners did, and the FOUT edge after such a corner came out
* about 20 ps late, 20 ppm of a period at full scale (Design failures, "A window's breakpoint
* moved the next edge").
BWIN win 0 V = pwl(time, 0, 0, 6u, 0, 6.01u, 9, 9.2u, 9, 9.21u, 0, 11.9u, 0, 11.91u, 3,
+ 15.1u, 3, 15.11u, 0, 17.6u, 0, 17.61u, 4, 20.8u, 4, 20.81u, 0, 23.3u, 0, 23.31u, 5, 26.5u, 5,
+ 26.51u, 0, 28.2u, 0, 28.21u, 6, 31.4u, 6)
RWIN win 0 1meg

* Step limit 20 ns, as in the other converter benches: the edges' steps come from the
* truncation-error control (about 1 ns at 1 MHz); meas/product.py sets the stop time.
* R_B's top (the bias amplifier holds it at VREF plus its offset, and i0 = k0 V(RTOP) / R_B)
* and the VREF pin are saved, so that the bias amplifier's share of the drift is printed.
.save v(fout) v(win) v(vis) v(vrs) v(vdd) v(vddd) v(chop) v(xdut.xbias.rtop) v(vref)
.tran 20n 31.4u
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
