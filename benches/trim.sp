mocvf trim span: codes 128, 0 and 255 at 1.5 V input (75% of full scale) through 1 kOhm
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

* CODES 128, 0, 255: 2 ns edges at VDDD through 1 kOhm
VTM trims_msb 0 pwl(0 0 2u {vddd} 12.5u {vddd} 12.502u 0 22.5u 0 22.502u {vddd})
VTL trims_lsb 0 pwl(0 0 22.5u 0 22.502u {vddd})
RT7 trims_msb trim7 1k
RT6 trims_lsb trim6 1k
RT5 trims_lsb trim5 1k
RT4 trims_lsb trim4 1k
RT3 trims_lsb trim3 1k
RT2 trims_lsb trim2 1k
RT1 trims_lsb trim1 1k
RT0 trims_lsb trim0 1k

* MEASUREMENT WINDOWS: 1 code 128, 2 code 0, 3 code 255
* Windows 1 and 2 hold three periods or more at the lowest frequencies of the crossings (594
* kHz at code 128, 400 kHz at code 0), so two whole periods are always counted; a window of
* 5 us at code 128 held only two edges at ss_wcs_hot_low.
VWIN win 0 pwl(0 0 6u 0 6.01u 1 12.5u 1 12.51u 0 14.5u 0 14.51u 2 22.5u 2 22.51u 0 24u 0 24.01u 3 28.5u 3)
RWIN win 0 1meg

* Step limit 20 ns: the edges' steps come from the truncation-error control; with 5 ns the
* converter benches read the same frequencies to five or six digits at tt
.save v(fout) v(win)
.tran 20n 28.5u
.control
run
set wr_singlescale
set wr_vecnames
let fout = v(fout)
let win = v(win)
wrdata tran.dat fout win
shell ps -C ngspice -o times -o args
.endc
.end
