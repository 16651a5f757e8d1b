mocvf supply sensitivity: VDD 3.0 V then 3.6 V at 1.5 V input (75% of full scale), mid trim
.include benches/converter.inc

* SUPPLIES: VDD ramps to 3.0 V, then moves to 3.6 V in 1 us
VVDD vdds 0 pwl(0 0 2u 3.0 11u 3.0 12u 3.6)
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

* MEASUREMENT WINDOWS: 1 at 3.0 V, 2 at 3.6 V
VWIN win 0 pwl(0 0 6u 0 6.01u 1 11u 1 11.01u 0 14u 0 14.01u 2 19u 2)
RWIN win 0 1meg

* Step limit 20 ns: the edges' steps come from the truncation-error control; with 5 ns the
* converter benches read the same frequencies to five or six digits at tt
.save v(fout) v(win) v(vdd)
.tran 20n 19u
.control
run
set wr_singlescale
set wr_vecnames
let fout = v(fout)
let win = v(win)
let vdd = v(vdd)
wrdata tran.dat fout win vdd
shell ps -C ngspice -o times -o args
.endc
.end
