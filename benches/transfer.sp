mocvf transfer: five inputs from 100% down to 10% of full scale through 1 kOhm, mid trim
.include benches/converter.inc

* SUPPLIES: 2 us ramp, 1 Ohm source
VVDD vdds 0 pwl(0 0 2u {vdd})
RVDD vdds vdd 1
VVDDD vddds 0 pwl(0 0 2u {vddd})
RVDDD vddds vddd 1

* INPUT STEPS 2.0, 1.5, 1.0, 0.5, 0.2 V ABOVE THE REFERENCE, 20 ns edges
VINS vis vrs pwl(0 0 2u 2.0 10u 2.0 10.02u 1.5 17.5u 1.5 17.52u 1.0 28u 1.0 28.02u 0.5 49u 0.5 49.02u 0.2 102u 0.2)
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

* MEASUREMENT WINDOWS
* Each opens a period or more after its step and holds three periods at slow_cold, so at least
* two whole periods are always counted.
VWIN win 0 pwl(0 0 6u 0 6.01u 5 10u 5 10.01u 0 12u 0 12.01u 4 17.5u 4 17.51u 0 20u 0 20.01u 3 28u 3 28.01u 0 33u 0 33.01u 2 49u 2 49.01u 0 62u 0 62.01u 1 102u 1)
RWIN win 0 1meg

* Step limit 20 ns: the edges' steps come from the truncation-error control; with 5 ns the
* converter benches read the same frequencies to five or six digits at tt
.save v(fout) v(win) v(vis) v(vrs)
.tran 20n 102u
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
