mocvf chopper toggle: CHOP rises in the middle of a half-scale window, 1.0 V input through 1 kOhm, mid trim
.include benches/converter.inc

* SUPPLIES: 2 us ramp, 1 Ohm source
VVDD vdds 0 pwl(0 0 2u {vdd})
RVDD vdds vdd 1
VVDDD vddds 0 pwl(0 0 2u {vddd})
RVDDD vddds vddd 1

* INPUT 1.0 V ABOVE THE REFERENCE
VINS vis vrs pwl(0 0 2u 1.0)
RIN vis vin 1k

* CHOPPER: low, then high from 17 us with a 2 ns edge at VDDD
VCHOPS chops 0 pwl(0 0 17u 0 17.002u {vddd})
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

* MEASUREMENT WINDOWS: 1 before the toggle, 2 after it; the cycles between them are counted too
VWIN win 0 pwl(0 0 8u 0 8.01u 1 16.5u 1 16.51u 0 17.5u 0 17.51u 2 26u 2)
RWIN win 0 1meg

* Step limit 20 ns: the edges' steps come from the truncation-error control; with 5 ns the
* converter benches read the same frequencies to five or six digits at tt
.save v(fout) v(win) v(chop)
.tran 20n 26u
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
