mocvf scale factor: 1.5 V input (75% of full scale) through 1 kOhm, mid trim
.include benches/converter.inc

* SUPPLIES: 2 us ramp, 1 Ohm source
VVDD vdds 0 pwl(0 0 2u {vdd})
RVDD vdds vdd 1
VVDDD vddds 0 pwl(0 0 2u {vddd})
RVDDD vddds vddd 1

* INPUT 1.5 V ABOVE THE REFERENCE
VINS vis vrs pwl(0 0 2u 1.5)
RIN vis vin 1k

* CHOPPER STATE LOW
RCHOP 0 chop 1k

* MID CODE 128
RT7 vddds trim7 1k
RT6 0 trim6 1k
RT5 0 trim5 1k
RT4 0 trim4 1k
RT3 0 trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k

* MEASUREMENT WINDOW
VWIN win 0 pwl(0 0 7u 0 7.01u 1 12u 1)
RWIN win 0 1meg

* Step limit 20 ns: the edges' steps come from the truncation-error control; with 5 ns the
* converter benches read the same frequencies to five or six digits at tt
.save v(fout) v(win) v(vis) v(vrs)
.tran 20n 12u
.control
run
set wr_singlescale
set wr_vecnames
let fout = v(fout)
let win = v(win)
let vin = v(vis) - v(vrs)
wrdata tran.dat fout win vin
shell ps -C ngspice -o times -o args
.endc
.end
