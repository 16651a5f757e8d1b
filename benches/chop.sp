mocvf chopper toggles: one rise, then seven toggles at spread phases, half scale, 1.0 V input through 1 kOhm, mid trim
.include benches/converter.inc

* SUPPLIES: 2 us ramp, 1 Ohm source
VVDD vdds 0 pwl(0 0 2u {vdd})
RVDD vdds vdd 1
VVDDD vddds 0 pwl(0 0 2u {vddd})
RVDDD vddds vddd 1

* INPUT 1.0 V ABOVE THE REFERENCE
VINS vis vrs pwl(0 0 2u 1.0)
RIN vis vin 1k

* CHOPPER: low, high from 16 us, then seven toggles 2.9 us apart from 24.5 us, ending low;
* 2.9 us is 1.2 to 1.7 output periods at the three corners, so the seven land at spread phases
* of the output cycle, inside and outside the one-shot's packet. 2 ns edges at VDDD.
VCHOPS chops 0 pwl(0 0 16u 0 16.002u {vddd}
+ 24.5u {vddd} 24.502u 0 27.4u 0 27.402u {vddd} 30.3u {vddd} 30.302u 0 33.2u 0 33.202u {vddd}
+ 36.1u {vddd} 36.102u 0 39u 0 39.002u {vddd} 41.9u {vddd} 41.902u 0)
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

* MEASUREMENT WINDOWS: 1 before the rise, 2 between the rise and the chopped stretch, 3 after
* it; the cycles between neighbouring windows are counted too
VWIN win 0 pwl(0 0 8u 0 8.01u 1 15.5u 1 15.51u 0 16.5u 0 16.51u 2 24u 2 24.01u 0 42.4u 0
+ 42.41u 3 49.9u 3)
RWIN win 0 1meg

* Step limit 20 ns: the edges' steps come from the truncation-error control; with 5 ns the
* converter benches read the same frequencies to five or six digits at tt
.save v(fout) v(win) v(chop)
.tran 20n 49.9u
.control
run
set wr_singlescale
set wr_vecnames
let fout = v(fout)
let win = v(win)
let chop = v(chop)
wrdata tran.dat fout win chop
shell ps -C ngspice -o times -o args
.endc
.end
