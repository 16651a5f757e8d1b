integrator noise in place at three inputs, packet off and on, and the input comparator at its balance point
.include corner.inc
.include spice/core.spice
.include spice/core_wires.spice
.include spice/ota.spice
.include spice/rsel.spice
.include spice/sink.spice
.include spice/incomp.spice
.include spice/bias.spice
.include spice/bias_wires.spice

* SUPPLY AND REFERENCE
VVDD vdds 0 {vdd}
RVDD vdds vdd 1
VREFS vrs 0 0.8
RREF vrs vref 100
CPADREF vref 0 2p $ estimate, bond pad and protection of the VREF pin

* BIAS
Xbias vref ibota ibinc ibrc irdac irsnk vcn vcp vph vdd 0 bias_wired
* trim DAC's reference diode; the ramp comparator's output biases the comparator copy below
XMBDAC irdac irdac vdd vdd sg13_hv_pmos w=10u l=1u ng=2

* INPUTS: VIN through 1 kOhm, stepped by the control block; calibration drive idle
VINS vis vrs dc 1.0 ac 0
RIN vis vin 1k
VCALS vcs vrs 1.5
RCAL vcs vcal 1k
VSELS sels 0 0
RSEL sels sel 1k
VSELBS selbs 0 {vdd}
RSELB selbs selb 1k

* CHOPPER STATE 0, at the level shifter's VDD swing
ECHS chs 0 vdd 0 0
RCH chs ch 1k
ECHBS chbs 0 vdd 0 1
RCHB chbs chb 1k

* STEERING AT THE BIAS LEVEL VPH: gains 0 and 1 steer the packet to the dump, 1 and 0 into SUM
EPS ps 0 vph 0 0
RP ps p 1k
EPBS pbs 0 vph 0 1
RPB pbs pb 1k

* CORE WITH ITS ESTIMATED WIRING, LOOP CLOSED
Xcore vin vcal vref sel selb ch chb p pb ibota ibinc irsnk vcn trig sum sum int vdd 0 core_wired
CTRIG trig 0 15f $ one-shot input

* OPERATING POINT
* An integrator has no DC path: 1e12 H across C_int holds INT at SUM, near the comparator's
* threshold, at DC only. It carries the net DC current of the summing node, I_in or I_in - i0.
LDC int dcmid 1e12
VSHIFT dcmid sum 0

* INPUT COMPARATOR COPY AT ITS BALANCE POINT
* Both gates on VREF, so the first stage sits at its symmetric point, where the decision is
* made; VCMP is the noise input, DA - DB the output.
VCMP cinn vref dc 0 ac 0
Xcmp vref cinn tcopy ibrc vdd 0 incomp
CTCOPY tcopy 0 15f

.control
set num_threads=1
set filetype=binary

* COMPARATOR
op
let imbalance_mv = abs(v(xcmp.da) - v(xcmp.db))*1000
print imbalance_mv
if imbalance_mv > 1
  echo "error: comparator copy latched at the operating point, not at its balance point"
  quit 1
end
noise v(xcmp.da,xcmp.db) vcmp dec 20 1 1g
setplot previous
write noise_comparator.raw onoise_spectrum inoise_spectrum
destroy all

* INTEGRATOR AT 10%, 50% AND 100% OF FULL SCALE, PACKET TO THE DUMP AND INTO SUM
foreach vin 0.2 1.0 2.0
  foreach state 0 1
    alter vins dc=$vin
    if $state = 0
      alter eps gain=0
      alter epbs gain=1
    else
      alter eps gain=1
      alter epbs gain=0
    end
    op
    let vint = v(int)
    let vgota = v(vdd) - v(ibota)
    let vsum_mv = (v(sum) - v(vref))*1000
    print vint vgota vsum_mv
    if vgota < 0.5
      echo "error: OTA bias diode off at the operating point"
      quit 1
    end
    if abs(vsum_mv) > 5
      echo "error: summing node not held at VREF at the operating point"
      quit 1
    end
    noise v(int,vref) vins dec 20 1 1g 1
    setplot previous
    write noise_int_v{$vin}_sink{$state}.raw
    destroy all
  end
end
shell ps -C ngspice -o times -o args
.endc
.end
