mocvf resistor match: R_cal against R_in with their switches, 1.5 V across each path
.include spice/rsel.spice
.option num_threads=1

* SUPPLY AND REFERENCE
VVDD vdds 0 {vdd}
RVDD vdds vdd 1
VREFS vrs 0 0.8

* BOTH PINS 1.5 V ABOVE THE REFERENCE THROUGH 1 KOHM
VINS vis vrs 1.5
RIN vis vin 1k
VCALS vcs vrs 1.5
RCAL vcs vcal 1k

* SUMMING NODE HELD AT THE REFERENCE; its ammeter reads the selected path's current
VSUM sum vrs 0

* SELECT LINES AT THE LEVEL SHIFTER'S VDD SWING; the control block sets both states
ESELS sels 0 vdd 0 0
RSEL sels sel 1k
ESELBS selbs 0 vdd 0 1
RSELB selbs selb 1k

Xdut vin vcal sum sel selb 0 rsel

.control
set num_threads=1
* INPUT PATH
alter esels gain=0
alter eselbs gain=1
op
let i_in = i(vsum)
* CALIBRATION PATH
alter esels gain=1
alter eselbs gain=0
op
let i_cal = i(vsum)
if op1.i_in < 1e-6
  echo "error: input path carries no current"
  quit 1
end
if op2.i_cal < 1e-6
  echo "error: calibration path carries no current"
  quit 1
end
* R_cal / R_in - 1 = I_in / I_cal - 1, source resistors included alike
let ratio_pct = abs(op1.i_in/op2.i_cal - 1)*100
let r_in_kohm = 1.5/op1.i_in/1000
let r_cal_kohm = 1.5/op2.i_cal/1000
print ratio_pct
print r_in_kohm
print r_cal_kohm
shell ps -C ngspice -o times -o args
.endc
.end
