# Design failures

Each failure met while designing, with its cause and the fix. All were found on the schematic
at the corner named unless the note says extracted. Where no `signoff` run is named, the figure
comes from a one-off scratch deck of the block that is not kept in the project; figures named as
from the CI run come from a `.ci/run`. The notes of the first cut come first.

## Input comparator delay over 50 ns
At fast_hot the input comparator took 56 ns to switch at 10 mV overdrive (50 ns at tt), against
the 50 ns budget. With a 10 uA tail only 5 uA per side charged the diode and cross-coupled loads
and the drains of the wide input pair. The tail was raised to 20 uA (two units): 40.6 ns at
fast_hot, and the comparator's current grew from 20 to 30 uA, inside its 60 uA budget.

## OTA random offset of several millivolts
Five mismatch samples gave an offset sigma of 2.6 mV (worst 7 mV). The NMOS mirror load was
small (5u/1u). It became 10u/2u, with the second stage 70u/2u at the same current density; the
ten samples of the CI run now give sigma 1.37 mV, worst 4.8 mV, and A0 rose by 8 dB at a cost of about 7 degrees
of loop phase margin. Because calibration trims at one input, this offset still enters the
calibrated slope (pending item `cal_mismatch`).

## Integrator loop gain not real at low frequency
The first loop bench swept from 100 Hz and found a loop gain of 13 at +86 degrees. Below the
400 kOhm by C_int corner (80 kHz) the feedback factor is j w R C, so the return ratio is not
positive real there. The sweep starts at 10 kHz, where it is (160 to 190).

## Integrator operating point at a rail in the AC run
An integrator has no DC feedback path, so the AC operating point put INT at a rail. The loop
bench holds INT at 1.3 V through a 1e12 H inductor in series with 0.5 V across C_int, in the
bench only, and opens the loop through `core_open`.

## Hysteresis read as zero at slow_cold
A scratch measurement of the input comparator caught a crossing during the supply ramp. The
measurement now starts at 3 us, after the ramp.

## Both steering gates low in the start-up bench
The start-up bench's first fixture P/PB drivers on VPH had weak pull-ups (PMOS 2 um wide with
only about 1.3 V of gate drive). P rose in about 30 ns while PB fell in 2 ns, so the steering
pair's common node fell to 0 V, VCN kicked 26 mV and I_B moved 0.8%. The fixture drivers now
have 10 um pull-ups with the rising side leading by 10 ns. The one-shot's own drivers are
cross-coupled NAND gates on VPH, so the rising side leads there too (row oneshot_no_overlap).

## Pulled bias outputs moved 0.42%/V with VDD
The hv NMOS cascode at l = 0.5 um has an intrinsic gain of only about 50, and avalanche current
(8.5 nA at 2.4 V) added to the output. The cascode is now l = 1 um, the mirror l = 3 um, with
an upper cascode gated by VPH taking the high drain voltage: 0.09%/V at tt.

## Sink output resistance below 1 GOhm
With an l = 0.5 um cascode and an l = 2 um mirror the sink's output resistance was 0.84 GOhm at
tt. An l = 1 um cascode, an l = 3 um mirror and a wider steering pair (8 um) give 1.68 GOhm at
tt. At fast_hot it is still 0.77 GOhm because the steering device sits near the edge of triode
at 125 C (62 mV margin). Open: the summing node moves only by millivolts, about 1 pA of error.

## Sink cascode headroom of 49 mV at fast_hot
The first cascodes (10u/0.5u) left 49 mV of the 50 mV required. They are 20 um wide now, and the
steering pair's common source sits on a 0.55 V floor set by VPH.

## One-shot period moved 0.28 ns/V with VDD
The ramp comparator's input pair and the DAC's output pair had their wells at VDD, so the ramp
node's capacitance and the injected charge followed VDD. The comparator's pair has its well on
its tail and the output pair on its source node: 0.03 to 0.09 ns/V.

## Short first packets after power-up
The first packets after the supply ramp were 0.4 ns long because the DAC's large gate node was
still settling about 1 us after the ramp. The one-shot bench measures from 4.9 us on.

## One-shot retriggered before C_os was discharged
With TRIG held high, the latch set again 2 ns after its reset, while C_os was still near 0.3 V,
so packets shrank to 300 ns. The latch now sets only when READY is high, 50 to 90 ns after Q
falls, once C_os is fully discharged.

## Stray samples in measurement windows
A window signal stepping from 1 to 4 passes 2 and 3 on the way, so the post script found a pulse
outside its window. Each window is now the longest unbroken run of its number.

## Planted start-up fault not caught at fast_hot
With the start-up injector's drain left unconnected, the bias never starts at tt and slow_cold,
but at fast_hot leakage at 125 C starts it by itself within 19 us, inside the 30 us row. The
fault is caught at two of the three corners; the circuit was not weakened to change that. With the
bias's longer mirror devices (L 10 and 12 um) the same fault now holds the bias off at fast_hot
too, so it is caught at every corner (settle_us 40 at all three in the sign-off run).

## One-shot period moved 0.56 ns/V with the bias's own currents
With the bias block's IRDAC and IBRC feeding the one-shot bench, the period moved 0.56 ns/V at
tt (0.11%/V), against 0.02 ns/V with ideal 10 uA references (both `signoff sim ... oneshot
--corner tt`, schematic). The difference is the bias's pulled outputs, which move about 0.09%/V
with VDD. In the converter that share largely cancels against the sink current, which comes
from the same reference (supply_sensitivity 0.06%/V at tt). The one-shot bench now takes VCP
and VPH from the bias and its two reference currents from ideal fixtures, so its row judges the
one-shot alone; the bias's output resistance is still worth raising.

## Trim DAC step error under mismatch
The nine DAC currents meet 0.08 LSB without mismatch, but in the ten fixed-seed samples of the
CI run at tt the largest step error reaches 0.61 LSB (2 samples over 0.5 LSB). The cause is the
random mismatch of the 2u x 10u unit sources against a 16-unit MSB. Not fixed yet, and listed
as pending.

Attempt 1, not kept: every unit, the base and the 76-finger reference at 4u x 20u, four times
the area at the same W/L, to halve the unit's sigma. With the same seeds `signoff sim ... dac
--corner tt` read 2.16 LSB without mismatch. The reference gate line now carries about four
times the gate area on the same 10 uA diode, and after the supply ramp the DAC current still
drifted by 5 nA/us at 8 us and 0.3 nA/us at 15 us (a time constant near 3 us, against
about 0.7 us before), so code 0, read at 7.4 to 7.9 us, sat below its final value and every bit
read wrong. The converter benches open their windows 6 to 8 us after the supply ramp starts and
would read a ramp current still moving. With the same command, a variant with only the bits at 4u x 20u and the
reference and base at 2u x 10u settled faster but read 1.48 LSB: at the same W/L and VSG the
4u x 20u device carries 3.5% less current than the 2u x 10u one (127.1 against 131.7 nA in a
DC sweep at tt), which would also move the untrimmed scale toward the slow_cold limit. The
sources stay at 2u x 10u. The gate line settles with C_gate / gm of the reference diode, so more
area costs settling time in proportion. Two ways remain: thermometer-coded top bits, so that
the worst step sets one 4-unit segment against 3.9 units instead of 16 against 15.9 and its
sigma halves at the same area and gate load (this changes the plan's binary DAC and its
nine-current measurement, so it goes through design review first), or a longer settling time
written into the start-up sequence before calibration.

## Integrator offset under mismatch
The OTA's systematic offset in place is 13 uV, but the ten fixed-seed samples of the CI run at
tt reach 4.8 mV
(sigma 1.37 mV). Calibration at one input turns that into a slope error of Vos / 1.5 V, up to
0.32%. Device area alone cannot bring a random offset to 0.5 mV. Fixed by the static chopper in
the OTA: on the same seeds each state reaches about 3.8 mV and their mean 0.06 mV (`signoff sim
signoff/mocvf.toml integ_loop --corner tt`, 10 samples, schematic).

## Transient stopped with a timestep too small at VREF
The scale and trim benches at tt stopped at the same instant, as the ramp crossed V_TH, with
"timestep too small, trouble with node vref". The same deck ran with the trapezoidal method, with
a 1 ns step limit, or with `trtol=1`. The sign-off options now carry `trtol=1`, which makes the
truncation-error control stricter; on that deck it took about 70% more time steps.
On the circuits as they stand, the trapezoidal method with the default trtol stops the same way
(`signoff sim ... scale --corner tt` with `method=trap reltol=1e-4`: the tt run and 6 of the 10
mismatch samples), so `trtol=1` stays, with its extra time steps.

## Too few periods in the 10% window at slow_cold
The first CI run stopped the nonlinearity row at slow_cold: its 10% window (31 us) held only one
whole period of the 82 kHz output, because a window of 2.5 periods holds two or three rising
edges depending on phase. Every transfer window now opens a period after its input step and
holds at least three periods at slow_cold; the bench runs 102 us instead of 86 us.

## DAC steps read while the bias was still settling
Once the DAC bench started from a 2 us supply ramp, code 0 was read 1.4 us after the ramp,
before the bias had settled, and the step error read 1.39 LSB at tt. Code 0 is now held until
8 us and read at 7.4 to 7.9 us: 0.08 LSB again.

## Stretch rows on the pending list
The second CI run failed because the pending list held the stretch rows drift and
nonlinearity_model, which gate nothing, so nothing failed under them. They left the list; the
model's item says that they are not measured until the model exists.

## Unpowered operating point with VCAL live
In the first cut's scale bench at slow_cold, mismatch sample 3 stopped at the transient's
operating point ("timestep too small", trouble at node cal5 of the R_cal string). At t = 0
the supplies and the reference are 0 V but VCAL is already 1.5 V, so the R_cal string, its
switch's inner end, the summing node and the integrator output are held only by junction and
subthreshold leakage, which at -40 C lies far below the solver's conductance floor (the PSP
devices add no gmin of their own). Reproduced with `signoff sim` of a 0.6 us copy of the scale
deck on the first cut (samples 1 to 4 at slow_cold: sample 3 fails). The same sample converges
with 1 TOhm added from any one of SUM, the idle inner end or INT to VSS, or with VCAL ramping
from 0 V with the reference; the kit's pad protection diodes on VIN, VCAL and VREF did not help.
The macro itself survives the case (every junction on the path is reverse biased), so the
operating point is numerically undefined rather than wrong. On the current circuit all ten
slow_cold samples pass the first 0.6 us of the same deck and the whole scale bench (crossings
run, *Crossings of the operating range*). No mend is made in the circuit: a defined level for
the unpowered summing node would add a leakage path to the precision node. The item stays
listed (`unpowered_op`).

## Stacked fractional bits carry more than 1/N
In the segmented trim DAC, stacks of 2, 4 and 8 units in series carry 0.9%, 1.4% and 1.6% more
than 1/N of a unit (DC at tt): the lower devices of a stack sit in the same well with a small
V_DS. Bits 4..0 then added up to 0.08 LSB more than one segment less one LSB, and every segment
step erred by -0.08 LSB; with mismatch that reached 0.522 LSB at slow_cold (3 of 10 samples
over 0.5) with bit 0 as 8 units in series. Bit 0 is now nine units in series (0.906 LSB): the
systematic error moves to the bit 0..2 steps (+0.124 LSB), where mismatch is small, and the
segment steps drop to +0.02 LSB (`signoff sim signoff/mocvf.toml dac`, schematic: worst sample
0.377 LSB at tt, 0.425 at slow_cold, 0.345 at fast_hot).

## C_int clamped by the cell generator
Magic's cap_cmim cell generator limits a side to 30 um, so a 57.7 um C_int came out 30 x 30 um
and LVS would have failed on its size. The script calls `sg13g2::cap_cmim_draw` with the full
size in a cell of its own.

## Guard ring with no top gate contact
A transistor drawn with its guard ring and no top gate contact puts the ring's implant 0.22 um
from the gate, failing pSD.i and pSD.j (0.4 um inside ThickGateOx). Every device keeps both gate
contacts, and sources and drains are carried up on Metal3 over the top gate pads.

## rppd not a device in LVS
Magic writes rppd without EXTBlock (111/0), so LVS found no resistor. `layout/extblock.py` adds
the layer over each rppd cell after the GDS is written.

## Shorted spines in the core
A capacitor stub was placed from the wrong instance's box, and one Metal4 stub crossed every
spine; LVS showed the MIM shorted. The script now names each instance and reads its own box.

## Small DRC slips in the core
Short-gate pads were under Metal2's 0.144 um^2 minimum area, and risers ended flush with their
via cuts (M3.c1, V2.c1). Pads of gates under 0.6 um are lengthened, and each riser ends 0.05 um
past its via.

## Wire estimates refused by LVS
With the core drawn, LVS reads its schematic, and it refuses every capacitor it reaches, an
`.include` inside the core and the kit's cparasitic alike. The estimates moved to
`spice/core_wires.spice`, a wrapper `core_wired` that no bench instantiates now: every bench
runs on the extracted core, which carries its own wiring (about 3.5 pF in all; SUM 101 fF
against 25 fF estimated, INT 211 fF against 30 fF, IRSNK 432 fF against 10 fF).

## Converter benches several times slower after the changes
With the chopper, the segmented DAC and the extracted core, the first 6 us of the half bench at
slow_cold took 826 CPU seconds (294 s on the schematic, 129 s on the first cut), with about the
same number of time points. ngspice's statistics (`rusage all` on a 3 us copy of the deck) put
179 of 228 seconds in the SPARSE solver's LU factorisation. With `klu` in the sign-off options
the same copy took 28 s on the schematic and 35 s with the extracted core, with the same time
points and FOUT within 16 uV. KLU breaks .noise, which no sign-off bench runs.

## The ramp comparator's offset led the untrimmed scale
Before the resizing, the scale bench's ten tt samples gave a sigma of 3.7% of the mean (with
the chopped OTA and the larger resistor units already in), and scratch DC decks at tt with
fixed seeds split it into its chains. The ramp comparator's 2u x 0.45u
mirror load gave 9.6 mV input offset sigma in 30 seeds, 1.2% of V_TH; it had been ranked after
the mirrors and never measured. The pair is now 80u x 0.5u with a 40 uA tail, and the load and
XM6 are 2u x 1u at equal density: 2.6 to 3.8 mV. The delay on the ramp rose by 2.3 ns (t_d
12.2 ns at tt), and C_os was recentred to 3.81 pF for the pair's larger input capacitance.

## Mirror units sized for headroom, not matching
The bias block's 20u x 1u PMOS units at gm/Id 9.5 gave about 0.96% current sigma a device, and
its 20u x 3u NMOS units 0.84%, so IRDAC / IRSNK had 2.4% sigma and the sink's i0 / IRSNK 1.2%.
The PMOS units are now 80u x 10u (W/L 8, gm/Id 6.2) and the NMOS units 80u x 12u at the old
W/L, in the bias and in the sink: 0.43% and 0.26% (40 seeds, scratch DC decks), with the same
headroom (sink worst Vds - Vdsat 124 mV at slow_cold) and three times the sink's Rout. The
untrimmed scale's sigma over its mean is 0.64% in the sign-off run's ten samples.

## Loop and start-up benches behind the OTA's new pins
When the OTA gained CH and CHB, the start-up and bias-loop benches still instantiated it with
six pins. Both now tie CH low and CHB high through 1 kOhm. When the sink moved under the drawn
core, the one-shot bench lost its definition of the sink and now includes spice/sink.spice
itself, as the start-up bench does.

## Too few periods in the trim bench's code-0 window at slow_cold
After the scale was recentred, code 0 at slow_cold ran at 418 kHz, and its 6 us window held
two rising edges, one whole period (the sign-off run's trim rows read no value there). The
window is 8 us now, three periods at that frequency, and the bench runs 27 us.

## The model's event loop stalled at one time point
The first event loop of model/mocvf_model.sv woke at a threshold crossing computed from the
integrator's slope, then compared the integrator with the threshold again. The delay had been
rounded to the 1 fs time step, so the integrator stood a hair short of the threshold, no event
fired and the loop waited zero time for ever (vvp filled the memory). The loop now acts on the
event that it waited for and puts the integrator exactly on the threshold.

## Icarus compares a string with a literal wrongly
In Icarus 13, `name == "r_in_ohm"` and a `case` on a string variable compiled, then stopped vvp
with "operand width mismatch" or a segmentation fault. The model and the bench compare strings
only through a function with two string arguments.

## Clock root fanout of 16 in the flow
The first full flow, with `CTS_BUF_DISTANCE = 100`, left the root clock buffer driving 16 leaf
buffers against Liberty's limit of 8; on a block about 200 um wide that distance added no level
above the leaves. With `CTS_BUF_DISTANCE = 50` the tree has four levels with fanouts of 4 and
5, and the final report lists no fanout violator.

## Unconstrained synchroniser input
With only `set_max_delay -from fout`, `check_setup` still reported the first synchroniser
flop's D pin as unconstrained, because an input with no input delay has no arrival. The
asynchronous inputs now get `set_input_delay 0 -clock clk` ahead of the 10 ns bound and the
hold false path, and meas/flow.py fails on any `check_setup` warning.

## Bias loop noise led the first noise estimate
Weighted by duty alone, the sink-on .noise runs put the bias loop amplifier's flicker at 85 to
90% of the 1 ms noise. I_B also sets I_ramp, so its noise leaves the packet charge except for
the one-shot delay's share (12 ns of 0.5 us). The estimate now cuts I_B's own noise by that
share squared, and weights slow packet noise by duty squared and fast noise by duty less duty
squared. The tt 1 ms noise at 10% FS fell from 60 to 16 uV rms.

## The noise run stopped on its input source
`.noise` aborted with "Too many iterations without convergence" after "input source vins has
no AC value". VINS now carries `ac 0`.

## Comparator thresholds by DC sweep failed at slow_cold
A DC continuation through the input comparator's switching points, for the model's hysteresis,
worked at tt but stopped at slow_cold one step past the falling switch ("timestep too small",
trouble at VREF); gmin and source stepping failed too. The comparator's positive feedback
leaves no nearby solution, so each point must jump branches. The thresholds now come from a
2 mV/us transient ramp in the packet deck, about 1 mV outside the static values at tt.

## Chopper toggles inside a packet slip charge
The first chopper bench toggled CHOP once, 17 us into a half-scale run, and read 0.0056 cycles
of slip at fast_hot against 0.0004 at tt and slow_cold (extracted core). The fast_hot toggle
fell 0.3 us after FOUT rose, inside the one-shot's packet, while the integrator output slews at
about 1 V/us and the OTA carries its largest dynamic error; at the other corners it fell between
packets. A copy of the fast_hot deck with the rise moved between packets and the fall moved
into one read 0.0004 and 0.0081 cycles, so a toggle inside a packet loses its charge in the same
direction whichever way CHOP moves. Toggles on a fixed grid land inside a packet for the
packet's share of the period (a quarter at half scale, half at full scale), so this part adds
up with the chopping rate. The bench now toggles seven times at spread phases of the output
cycle and reports their mean (0.0013 cycles at tt, 0.0015 at fast_hot, at half scale), and the
chopper's half-period of 128 clock cycles was chosen with that mean, not with one toggle.

## A clock-tree dummy load without parasitics
With the chopper's half-period at 128 cycles the flow's clock tree gained a dummy load cell
(clkload0), and the new check that the one SPEF reaches every driver failed on it: its output
is on no net, so there is nothing to annotate. The timing report now lists every output on no
net, and the check lets an unannotated driver pass only when that list names it; any wired
driver without parasitics still fails the flow bench.

## The model threw away the charge of a chopper step
With chopping added, the model steps the integrator output by the change of offset at each
CHOP toggle. Where that step carried the output past the comparator's threshold, the next
event was a crossing at once, and the crossing set the output to the threshold, so the charge
beyond it was lost; found by reading the event loop while writing the chopped logic cases. A
crossing now moves the output to the threshold only from the near side and keeps any charge
beyond it.

## The one-shot's period followed the supply once the real bias fed it
With IREF and IB taken from the bias block's IRDAC and IBRC instead of ideal 10 uA sources,
the one-shot bench read 0.639 ns/V at fast_hot and 0.248 ns/V at slow_cold against the row's
0.25 ns/V (dev run of the one-shot bench, schematic). The bias's outputs rose with VDD: the loop
amplifier's PMOS pair sits in a well at VDD, so its sources and its output moved about 0.26 V
per volt of supply, and the short follower's drain-induced barrier lowering passed VDD on to
R_B. The loop amplifier's output now reaches the follower through a PMOS level-shift follower,
the follower is 80/4 um instead of 20/1 um, and each pulled output has a top cascode at PGATE,
which also splits the 3.6 V across two cascodes. The one-shot bench reads at most 0.052 ns/V
(slow_cold), and the converter's supply sensitivity at tt fell from 0.054 to 0.012 %/V (psens
bench, extracted core).

## The integrator loop bench lost its operating point under the real DAC load
The first bench that loaded IRDAC with the whole trim DAC, its switches and series stacks
included, found no operating point in two of the ten mismatch samples at tt (gmin and source
stepping failed, then the transient fallback); with the former bias one sample converged to an
integrator output below its range. The stacks' inner nodes carry a fraction of a unit's current
and float at DC. That bench reads only operating points and the OTA's loop, so it now loads
IRDAC with the DAC's reference device and the gates of its 80 unit sources, the same 3,120 um2
of gate, and all ten samples converge (0.032 mV at most, tt). The start-up bench (a transient) and
the bias-loop bench, which have no mismatch samples, keep the whole DAC.

## The packet deck stopped while the DAC's smallest bit settled
With the present bias, the model's packet deck stopped at 4.07 us at tt with "timestep too
small", taking steps of 145 ns through a quiet stretch while the inner node of the trim DAC's
bit-0 stack (nine units in series, 15 nA) followed the cascode line VCP up after the supply
ramp. The deck's steps are now at most 100 ns; its CPU time rose from 75 to about 110 s at tt.

## A live VCAL before the supply, and a floating start-up node
After the converter benches' step limit went to 20 ns, slow_cold mismatch sample 3 of the
scale bench stopped again, at 0.56 us during the supply ramp ("timestep too small", trouble at
node vref); reproduced on the former bias with `signoff sim` of samples 1 to 3 at slow_cold.
Two causes were found. First, every converter bench held VCAL 1.5 V above a reference still
at 0 V, so its operating point at t = 0 came only from ngspice's transient fallback (the cause
of "Unpowered operating point with VCAL live"; signoff's note on five benches). The benches'
calibration drive now comes up with the reference over the same 2 us, as the sensor chip's own
drive does, and every operating point at t = 0 converges at once. With that alone, `make
crossings` on the present bias still stopped slow_cold sample 2 at 0.565 us, at VDD 0.85 V.
Saving every node showed the second cause: the bias start-up node KICK fell from +0.03 to
-0.26 V while VDD rose from 0.72 to 0.85 V, because at -40 C its pull-up XMS1 (gate at VSS)
is below its threshold there and its pull-down is off, so KICK had no conductance at all and
drifted until a junction began to conduct. A 50 fF cap_cmim from VDD to KICK now carries KICK
up with a supply ramp, the classic start-up kick (XMS3 and XMS4 then pull the reference
gates, and KICK falls to 12 mV once the bias is live); the failing sample then runs through
(the same deck, 12 us). The start-up row stayed at 8.99 us at slow_cold and moved from 7.90
to 7.87 us at tt (dev runs of the start-up bench, schematic). The unpowered case with VCAL live
is still not mended in the circuit and stays listed (`unpowered_op`).

## The model's loop deck found no operating point in one sample
With the present bias, the parameter deck that takes offsets, paths and leakage found no
operating point at its first sweep point in mismatch sample 9 at tt (gmin and source stepping
and the transient fallback failed; trouble at node vdd). A nodeset of nine bias nodes at their
tt levels solved sample 9 but lost samples 4, 5 and 6; a nodeset of the two mirror gates PGATE
and NGATE alone converged in the nominal run and all ten samples. A nodeset only gives Newton
its first guess, so the point solved is the circuit's own.

Once the start-up node got its capacitor, the mismatch draws moved (ngspice draws devices in
the order of the instances), and the same two-node guess lost sample 4 at tt and sample 3 at
slow_cold (dev run of the cal bench at tt, slow_cold and fast_hot with ten samples each), while
both converged from ngspice's own start. A ramp of every source from 0 V inside the DC sweep
did not help: its second point, at 41 mV of supply, failed already. So `meas/params.py` now
runs the loop deck from each of two Newton's starts in turn, the two-node guess first and
ngspice's own start where the first fails, keeps the failed run's log beside it, and fails
the bench when both fail; the deck's checks (OTA bias on, INT in range) judge the point
either start finds. Both samples converged on the second start (dev runs of the parameter
decks alone).

## The comparator's slow ramp too narrow for a mismatch sample
In the same run, three mismatch samples stopped in the packet deck's slow ramp for the input
comparator's thresholds: one sample's falling threshold lay 7.8 mV below the reference, and
with the OTA pulling on the overridden INT the ramp that was to reach 15 mV above the
reference turned at 4.9 mV, short of the rising threshold. The ramp now spans 30 mV each side
at 4 mV/us in the same 30 us.

## A trim window too short for the slowest crossing
In `make crossings` with the present bias, the trim bench at ss_wcs_hot_low stopped in its
measurement: its 5 us window at code 128 held only two rising edges of a 594 kHz output, one
whole period against the two that the measurement needs. The window is now 6.5 us, and the
code-0 window 8 us, three periods or more at the lowest frequencies of the crossings.

## Five dither codes left a window 0.11% off at a fraction of the clock
The first tracking logic sampled FOUT on the rising clock edge alone and drew the trim from
five codes around the mean (c - 2 to c + 2) every four pulses. In windows of 2^17 pulses the
logic bench's cases at 500 and 800 kHz, with the model's period jitter, read the sum 0.108% and
0.075% away from FOUT's true high time (dev run of the logic bench at tt, model), against the
0.05% that the tracking needs; a numerical study of the sampling (random phase starts, the same
dither and jitter) gave 0.05 to 0.07% rms at 500 kHz, 800 kHz and 1 MHz. The random walk of
the sampling phase covered the 250 ns clock only a few times a window. FOUT is now sampled on
both clock edges (the sum counts half-cycles) and the dither draws from nine codes (c - 4 to
c + 4, 2.3 codes rms): 0.019% and 0.011% in the same cases (dev run). The price is a receiver's
share of the dither, 0.036% rms in a 1 ms gate at full scale, twice the first design's, and
a tracking range of mean codes 5 to 250.

## The first tracking logic took 52,000 um2
Through the stock flow the first tracking logic ended at 51,888 um2, five times the search's
(dev run of `make flow`): each magnitude was written as a comparison and two subtractions, a
20-bit register held a copy of the last accepted window, the step register was as wide as the
sums, and the flow's speed script mapped the adders. Each magnitude is now one subtraction and
a conditional negation, the copy is gone (the last accepted window is the one that made the
step), the step register is 8 bits narrower, and the flow runs the area script, which the
9.6 ns of setup slack allows: 36,513 um2 with both clock edges sampled (dev run of `make flow`).

## The chopped gates read the dithered trim at cal_done
With tracking in the logic, the chopped-gate cases failed at 10% FS by about 1 mV with tracking
off: the bench took its reference frequency from the trim output in the same time step as
cal_done, when the trim still held the reference window's last dithered code (135 against the
held 137). The bench now takes the code that the logic holds (its nearest whole code) with
tracking off, and the dither's mean around the quarter-code with tracking on.

## The exact-count source slowed by the dither
In the first CI run with tracking (a clean clone of 8324b50), two exact-count cases of the
logic bench took 129,223 and 129,393 cycles to cal_done, over the bench's limit: the bench's
own pulse source re-anchors its train after each code change so that every search window counts
exactly, and the dither's change every four pulses then left a gap each time, slowing the
reference window below the 712.5 kHz that the limit allows. The source now runs on from its
last rise at each new code's period once the logic dithers; the search's windows keep their
exact counts (dev run: the six exact cases pass, 118,571 to 127,001 cycles).

## Mismatch samples of the product bench at -40 C
`make product-mismatch` runs the product bench in the ten fixed-seed mismatch samples at tt
and at -40, 27 and 125 C. In runs of 2026-12-25 some samples stopped at -40 C in the supply
ramp with "timestep too small" at node vref: four of ten with a larger bias amplifier tried for
the tracking (design review T13), and samples 6 and 8 with the bias as then committed (their
logs were removed by a later run before they were read); which state of the deck those runs
had, the step guide (a breakpoint every 5 ns through the ramp) included or not, was not kept.
With the step guide in the deck, the larger bias amplifier (16u/8u pair, 6u/12u load, 2 pF)
ran through -40 C in all ten samples in three runs on the working tree of 2026-12-25 (one at
-40 C alone, two whole) and in the recorded run (doc/product_mismatch.md). Not seen since; the
cause of the earlier stops is not established.

## The product at 10% FS read the integrator's offset
With the sink mirror enlarged, a run of the product bench in the mismatch samples with CHOP
held low gave up to +18.3 ppm/C at 10% FS in a sample whose 100% FS figure was +6.7 ppm/C: the
integrator's offset in one chopper state (up to 3.4 mV in these samples) enters the input
current as Vos / vin, ten times more at 0.2 V than at 2.0 V, and its drift read as a drift of
the product. The macro chops in operation, which cancels that offset, so the bench now runs
each temperature in both chopper states and takes the mean (that sample: +5.7 ppm/C).

## A window's breakpoint moved the next edge
In `make product-mismatch` on 572615e, sample 7 at 27 C gave no figure: window 1's single
periods' products spread by 20.8 ppm, more than the bench's 20 ppm. The periods read -18.3 and
+19.6 ppm on either side of the first FOUT edge in the window, one edge about 20 ps late, and
the same pair had stood round the window's opening at 6 us in an earlier run (-16.7, +23.5
ppm), where it looked like ringing after the supply ramp and the window was moved to 7 us. The
cause is the window marker: a pwl voltage source, whose corners at the window's opening are
breakpoints of the solver, and the edge that follows a breakpoint came out late. The product
decks now mark their windows with a behavioural source of time, which makes no breakpoints:
the same deck of sample 7 then reads 0.2 and 0.9 ppm for those periods and a spread of 0.9 ppm.
The other converter benches still mark windows with pwl sources; a 20 ps edge in a window of
many periods moves their figures by about 1 ppm or less, and they were not changed.

## The agreement bench refused the model's jitter
In the CI run of 537762f the agreement bench stopped at every corner: it checks that the model's
two readings of the half-scale point (20 periods each) agree to 1 ppm, and with the model's
period jitter they differed by 17 ppm. The model benches that read a transfer curve or compare
with the transistors, whose transient is noiseless, now run the model with its jitter off
(agree, linmodel); the calibration, drift and logic benches keep it.

## The drawn one-shot's delay over its row
The first drawing of the one-shot (layout/oneshot.tcl) passed DRC and LVS but missed the
project's row oneshot_delay (15 ns) on the extracted one-shot: 15.15 ns at tt, 16.38 ns at
slow_cold, 14.13 ns at fast_hot, against 11.63, 12.90 and 10.51 ns on the schematic without
wire loads (signoff/oneshot.toml, bench oneshot_td). The ramp comparator's first-stage output
DB carried about 17 fF of wiring; with the ramp crossing V_TH at about 1.6 mV/ns, DB slews
about 1 V, from near ground to the trip of the second stage, on the pair's differential
current, and at 40 uA of tail that took 7.6 ns (tt) and 9.5 ns (fast_hot) of the delay in a
probed run of the extracted deck. The tail was doubled to 80 uA (with the second stage's
pull-up to 40 uA to match), the loads and the second-stage device shortened to 4u/0.5u so that
DB's trip sits near 1 V and its swing shrinks, and the pair halved to 40u a side, which halves
its drain on DB (pair sigma about 1.4 mV, 0.18% of scale before trim). Schematic trials with
17 fF added at DA and DB, fast_hot: 12.55 ns as drawn first, 10.25 ns with the tail alone,
9.01 ns with the shorter loads, 8.40 ns with the halved pair as well. Extracted, the one-shot
then reads the figures of signoff/oneshot.toml's run in the datasheet.

## The CI run of 069d528
The first CI run after the packet sink's mirror was enlarged and the bias amplifier resized
(commit 572615e, whose circuit had only been through dev runs of single benches) ended SIGNOFF
FAIL for the converter, in 2352 s:
- the scale, trim and agreement benches stopped at slow_cold, the nominal circuit, at 0.56 us in
  the supply ramp ("timestep too small", trouble at node vref), as mismatch samples of the
  product bench had at -40 C before its step guide. Every converter bench now takes the step
  guide from benches/converter.inc.
- the model's loop deck found no operating point at fast_hot and in two mismatch samples at tt
  (cal, linmodel); on the drawn blocks it then converged at slow_cold from the designed levels
  to a second DC solution, the integrator at 7 mV with the OTA's input 0.95 V from balance, which
  the deck's own checks refused. A start whose point fails those checks is now run again from
  the next start, and ngspice's own start finds the working point (INT 1.30 V, offset 12 uV).
- two cases of the logic bench (late_analog_start, reset_mid_search) ended at code 136 against
  the nearest 137, at a tie of counts (1534 against 1538 for a target of 1536).
- the flow stopped at the floorplan ("No rule to make target ... 2_1_floorplan.sdc"): since
  `make test` runs the unit tests and the sign-off side by side with -k and -j 2, the flow's
  own make inherited those flags through MAKEFLAGS. flow/run.sh now starts it without them.
The run was not repeated on that commit; the fixes came with the drawn one-shot and bias.

## The DAC's stacks settle slowly after power-up
On the drawn one-shot the converter's periods wandered by about 0.2% for 15 us after the supply
ramp (tt: 1335.5, 1337.7, 1338.5, 1337.8 ns ... settling at 1336.25 ns by 17 us), where the
schematic one-shot's settled within three periods; the agreement bench, whose first windows
opened at 6 us, read the transistors 0.13% below the model at slow_cold. A run that saved every
node (dev run of 2026-12-25, tt) found the cause in the trim DAC: the inner nodes of its
sub-unit series stacks (bit 0 is nine units in series, about 15 nA) carry 100 to 145 fF of
wiring each, because the stacks' units are spread across the unit array for matching, and they
charge to their levels over microseconds; their displacement current into the unit gate line
(IREF) moved it by about 0.2 mV, which moves every unit's current by about 0.2%. The agreement
bench now opens its first window at 20 us. The cure in the circuit, drawing each stack's units
side by side (a bit below one unit needs no spread), is not done yet and stands in
signoff/pending (dac_stack_settling).

## The drawn one-shot on the converter: two one-shot rows lost, and the ramp comparator's loads
The CI run of 8055a35 (8 cores, empty HOME, 2026-12-25) signed off the core, the bias and the
one-shot alone and ended SIGNOFF FAIL for the converter, in 2356 s:
- oneshot_ramp_start read 0.125 to 0.153 mV against 0.1, and oneshot_tos_per_volt 1.06 to
  1.48 ns/V against 0.25, both on the extracted one-shot (the one-shot bench). Runs of that
  bench at tt outside CI on the same extraction, merged and unmerged alike (so not the merge),
  showed two causes. The DAC's stacks (above) still settle through the bench's 3.0 V window, so
  the width wanders by 0.6 ns there; with the bench's windows 20 us later the extraction still
  read 0.56 ns/V. And RAMP carries coupling capacitance that the schematic with the drawn
  block's per-net wiring does not: 13.9 fF to VDD, 7.3 fF to TB7, 6.3 fF to the comparator's
  bias line, 4.3 fF to its tail; with those, C_os starts each ramp 0.139 mV up (0.057 mV on the
  schematic with the drawn wiring).
- scale_sigma read 0.0086 against 0.008 (10 samples). A run on the schematic with the drawn
  wiring read 0.0110, so the cause was not the drawing: the ramp comparator's mirror loads,
  resized for speed to 4u/0.5u (2 um2, 4.9 mV threshold sigma each, at about 0.45 of the pair's
  gm), added about 0.4% of scale before trim.
- integrator_offset_mismatch gave no value: in sample 3 the integrator loop bench's operating
  point came out with the extracted bias off and the integrator at its low rail.
The ramp comparator's loads and second stage are now 6u/1u (6 um2, 2.9 mV each): on the
schematic with the drawn wiring scale_sigma reads 0.0071 (10 samples at tt, outside CI), and
O2's slew, which lengthens with VDD, now balances the inverters' delay, which shortens with it:
0.11, 0.11 and 0.16 ns/V at tt, slow_cold and fast_hot (0.24 to 0.31 ns/V with the 4u/0.5u
loads, 0.10 to 0.76 with three other sizings tried). t_d on the extracted one-shot is 13.5 ns
at tt and 14.3 ns at slow_cold against 15 (signoff/oneshot.toml). The converter simulates the
one-shot's schematic with the drawn block's per-net wiring (build/views/oneshot.wired.spice)
until the drawn one-shot meets its two rows, which stand in signoff/pending
(oneshot_extracted). The integrator loop bench's operating points take KLU's pivot tolerance
at 0.1: with the default, gmin and source stepping met a singular matrix and the transient
fallback settled at a second DC solution with the integrator at its low rail, in one or two of
the ten samples (a first guess at the drawn bias's inner mirror gates broke the core's own
configuration, which simulates the bias's schematic with other inner names: the CI run of
d39ffc2 stopped there; a guess at the bias's ports did not cure it, and one at the summing node
and INT made six of ten fail); with 0.1 all ten converge, and the nominal corners read
the same phase margins as before (dev runs of 2026-12-25).
With the larger loads t_d rose by about 3 ns and the untrimmed scale fell to 0.409 MHz/V at
slow_cold (0.576 at fast_hot), so C_os went from 3.87 to 3.83 pF (50.54 um square): 0.4889,
0.4127 and 0.5807 MHz/V at tt, slow_cold and fast_hot (scale bench, dev run of 2026-12-25).
With these parameters the logic bench's case untrimmed_minus_5, listed as a miss since the
drawn one-shot and bias (code 148 against the nearest 149), ends at the nearest code, 149
(logic bench at tt, dev run of 2026-12-25, 40 cases), and is no longer listed.

## fvc: the output amplifier's first sizings (schematic, dev runs of 2026-12-25)
- The input pair's well at its tail stalled the operating point; the pair's well is at VDD.
- Without capacitors across its divider, the divider's own capacitance to substrate left the
  amplifier 5 to 15 degrees of phase margin; 1.6 pF across the upper half and 1 pF from the tap
  to VSS give 69 to 76 degrees (worst of three inputs, every corner).
- Fold sinks of 4u x 4u gave 3.2 mV of offset sigma at VOUT; they are 16u x 16u.
- A divider of 10 + 10 units moved VREF by 0.11 mV with bcs resistors at full scale; it is
  12 + 12 units (0.09 mV).
- A mirror of 8u/2u left 0.57 mV of systematic offset at fast_hot; at 80u/4u its gate voltage
  sits within 0.1 V of the output stage's.
- With KLU's default pivot tolerance, about one operating point in fifteen of the bias, OTA and
  amplifier fixture landed on a transient fallback that is no DC solution (2 of 30 mismatch
  samples of the bias and OTA alone); the amplifier's benches set pivrel=0.1, with which none
  of 120 runs failed and a converged point is unchanged.

## fvc: the edge latch's first over-range flag (schematic, dev runs of 2026-12-25)
The first OVR sampled Q itself (its rise masked by 4 ns); beyond the one-shot's limit it
toggled low whenever an edge landed in the one-shot's recovery. OVR now samples BUSY, a replica
of the one-shot's READY delay with 1.3 times its capacitor. The one-shot's recovery (READY after
Q falls) is 87 to 92 ns, not the 50 ns of its first design note, so the back-to-back rate at
mid code is 1.68 MHz at tt and 1.44 MHz at slow_cold, below the plan's 1.82 MHz. A step limit of
20 ns stopped the edge bench at a FIN edge ("timestep too small"); it runs at 10 ns.

## fvc: a row that asked for exactly its own value
The row fvc_rate_rises first asked the ratio of the packet rates at 3 and 2.5 MHz to be at least
1. Beyond the one-shot's limit both are the same back-to-back rate, and the two windows agree to
a few ppm either way (1.000001 to 1.000003 in the edge bench's dev runs), so in the CI run of
8e01bc6 (stopped once the fvc's sign-off had failed) the three corners read 0.999997 to
0.999999 and failed the row. It now asks at least
0.99: a latch that drops the edges arriving during a packet reads about 0.90 (the planted fault
edge_clear_level, dev run at tt).

## The CI run of a0f7df7: every sign-off passed, the CPU report failed
The converter, the core, the bias, the one-shot and the fvc each ended SIGNOFF PASS (3559 s of
wall time), but `.ci/run` exited with a failure: meas/cputime.py found no ngspice time line in
the fvc's edge bench, which printed its CPU time only with `rusage`. The deck now ends with the
`ps` line of every other deck; checked by running that bench alone at tt and reading it with
meas/cputime.py, outside CI.

## The CI run of b6c43f4: benches stopped after 30 minutes
The CI run of b6c43f4 (8 cores, empty HOME, 2026-12-26), whose circuits, benches and CI are
those of e210f34, signed off the core, the bias and the one-shot, and ended SIGNOFF FAIL for the
fvc and the converter in 6191 s. No figure missed a limit; signoff stopped four commands after
30 minutes of wall time:
- fvc: fvc_model at fast_hot (rows fvc_gain_error, fvc_cal_flag, fvc_settling) and fvc_link at
  tt (fvc_link_gain);
- mocvf: logic (logic_bench) and drift (stretch row drift) at tt; with logic_bench unmeasured,
  the planted fault cal_decision_inverted could not be judged (3 of 4 faults);
- meas/cputime.py then found no cpu_s line in fvc_link's log, so the CPU time of the fvc and the
  converter was not printed.
Cause, as read from the run's logs: the model's packet deck at 125 C took 1178 CPU s (fast_hot)
and 1108 CPU s (tt, the drift bench's hot set), against 95 to 166 CPU s for the run's fifteen
other parameter sets, and the benches that need or wait for such a set ran out of time. Under
the full load the block sign-offs' benches also took about twice their CPU time of the run of
a0f7df7 (bias_startup 661 against 308 s, oneshot_td 622 against 300 s, three corners each), and
bias_startup at tt took 219 CPU s in the run against 105 s alone on the idle machine after it.
Whether the 125 C packet deck was as slow in the run of a0f7df7 is not known; its sets were not
kept. The project's CI run of 46e2be3 (documents only since b6c43f4) failed in 5919 s with three of
them stopped the same way: fvc_link, logic and drift at tt (fvc_model at fast_hot finished).

Cause of the slow deck, found by running the drift bench's hot deck of that run alone (dev runs
of 2026-12-26, the run's own deck and cells): with KLU's default pivot tolerance (pivrel 1e-3)
it took 280,131 Newton iterations and 776 CPU s at tt and 125 C, against 35,635 and 103 s at
27 C; in the first packet an accepted step took 20 to 54 iterations on average, though no step
failed to converge (raising itl4 changed nothing). The Sparse solver took 31,847 iterations at
125 C, but was stopped after 16 minutes at -40 C; KLU with pivrel 0.1 took 31,765 iterations
(119 CPU s) at 125 C and 134 to 148 CPU s at -40 C, 27 C, slow_cold and fast_hot, and its q_ref
agrees with Sparse's to 0.2 ppm, where the default's read 7 ppm off. The packet deck now sets
pivrel=0.1, as the integrator's and the fvc amplifier's benches do. No bench of `make
crossings` reads this deck; the crossings were run again on e45b0b8 all the same (*Crossings of
the operating range*).

## The CI run of d206fd5: the drift bench stopped by its own 900 s limit
The CI run of d206fd5 (8 cores, empty HOME, 2026-12-26), the first with the packet deck's pivot
tolerance at 0.1, ended SIGNOFF PASS for the converter, the core, the bias, the one-shot and the
fvc in 5010 s: logic, fvc_model and fvc_link finished (logic in about 22 minutes), and every
binding row and fault passed. The stretch row drift was not measured: meas/model.py stopped each
Icarus run after 900 s of wall time, and the drift bench's run to 125 C, about 7 minutes alone,
had not ended after 900 s under the full load; meas/cputime.py then found no cpu_s line in its
log, and `.ci/run` exited with a failure. The Icarus runs of meas/model.py and meas/fvc_model.py
now have no wall-clock limit of their own: the benches bound each wait in simulated time or
clock cycles and end with $finish, and signoff's time-out of the bench stops a run that hangs.
The drift and logic benches take `minutes = 60`, as the product, transfer and agreement benches
do: the drift bench had run 19 minutes when it was stopped, and logic took about 22 of its 30.
In the CI run of dd7b6ec that followed, drift took about 21 minutes and logic about 23, every
configuration signed off, and `.ci/run` exited 0 after 5279 s.
