# mocvf

mocvf is a charge-balancing voltage-to-frequency converter macro on IHP SG13G2, built from
sg13_hv devices for 3.0 to 3.6 V and -40 to 125 C. It turns a sensor voltage vin, 0 to 2.0 V
above a 0.8 V reference pin, into a pulse train of 0.5 MHz/V (1 MHz at 2.0 V) on a 1.2 V
output, for a sensor-interface chip that sends the value over an isolated or long link. An
active integrator takes the input current vin/R into its summing node, and each time its
output falls to VREF the one-shot fires and a packet sink pulls a fixed charge i0 t_os back
out, so f = vin / (R i0 t_os). An 8-bit trim of the one-shot's ramp current sets the scale
factor; a calibration state machine (`rtl/mocvf_cal.sv`) trims it at every start-up against
the 4 MHz chip clock, with a rounding step after the binary search and a final recount. The
same logic keeps the integrator's chopper (pin CHOP) running every 128 clock cycles, in
calibration and in conversion, so that the OTA's offset cancels in every count and in any
receiver gate of 1 ms or more.
In operation it also holds FOUT's high time against the chip clock, which holds the scale
factor over temperature (3.6 ppm/C at worst from -40 to 125 C on the model, against -210 and
-281 ppm/C with the code held, CI run of a0f7df7; section Calibration logic and model below).
The datasheet (*mocvf datasheet*, doc/datasheet.md) gives its pins, operating conditions, the
figures of every row at every corner, its curves and the noise estimate.

## Calibration logic and model

After reset the logic selects VCAL (1.5 V above VREF) and waits 512 cycles. From the release of
reset it inverts CHOP every 128 cycles (32 us), in calibration and in operation alike, so every
counted window of 8192 cycles holds 32 whole chopper periods and the OTA's offset cancels in it
whatever the window's phase. For bits 7 to 0 the logic sets the bit, waits 64 cycles, counts
FOUT's pulses (two-flop synchroniser, edge detector) over 8192 cycles and clears the bit if the
count exceeds 1536. The rounding step compares the counts at c and c + 1 (reusing bit 0's window
where bit 0 was cleared) and keeps the nearer. The final code is then counted once more in a
fresh window, which catches a converter that ran for only part of an earlier window. The search
ends after 74,819 or 83,075 cycles, and the reference window below follows on VCAL before VIN
is reselected. cal_err rises and stays on a result at code 0 or 255, on any window under 768
counts, or when the final code's own count misses 1536 by more than 8. The input chop_run (tied
to 1 in normal use) parks CHOP low in operation when it is 0; calibration always chops.

Calibration ends with a reference window: on VCAL at the calibrated code the logic sums, over
2^17 rising edges of FOUT, the half-cycles of the clock in which FOUT is high (FOUT sampled on
both clock edges), then reselects VIN and raises cal_done, about 193 ms after reset (773,235
cycles at tt on the model). In operation it goes on summing FOUT's high time over windows of
2^17 pulses (0.13 s at full scale, 13 s at 1% FS) and steps the trim toward the reference:
charge balance gives f t_os = vin R_B / (k0 VREF R_in), so holding FOUT's high time against
the chip clock holds the scale while rppd, the mirrors and the one-shot drift with
temperature. Each window is judged against the last accepted one (0.98%) and discarded if it
differs more or holds a pulse four clock cycles high (merged pulses, over range); a window
with no edge for 1 ms restarts. An accepted window steps a whole code beyond five quarter-code
steps of error and a quarter code beyond one, the quarter-code step measured at each
whole-code step. A 15-bit LFSR draws the trim from nine codes around the mean every four
pulses, in the reference window too, so that the sampling phase spreads at inputs that are
simple fractions of the clock and the mean moves in quarter codes; the mean stays within codes
5 to 250 and cal_err rises at a limit. The input track_run (tied to 1) holds the nearest whole
code, undithered, when it is 0. The logic passes the kit's stock
OpenROAD flow with sg13g2_stdcell (`flow/`, `make flow`) and a reset test in Icarus
(`make reset`) that runs to cal_done with a reset asserted in the middle of the search.

`model/mocvf_model.sv` is a real-number, event-driven model that reads like the converter's
equation: I_in = (vin - V_os(CHOP)) / (R + R_source) + I_leak, packets of
i0 (C_os V_TH / I_ramp(code) + t_d) g(dt), I_ramp built from the DAC's 13 currents through the
segment decode, g the packet's change with the time since the last packet, and the input
comparator's delay and hysteresis; FOUT's high time as the packet's width plus the output
shifter's skew, and seeded period jitter sized from the noise estimate, both of which the
tracking sum rests on; and the parameters at a temperature interpolated between three
block-bench sets, for temperature ramps. Every model bench (cal, agree, linmodel, drift, logic)
takes these parameters from block benches that it runs itself at its corner and sample
(`meas/params.py`, `benches/model/`), with the core extracted. The self-checking logic bench's
cases are in `tests/cases/logic_cases.toml`. The long records (`make cal-sweep`,
`make lin-sweep`) are in *Long records of the model* (doc/records.md), and the noise and
jitter estimate (`make noise`, from .noise runs without KLU) is printed by that target.

```
                 rsel                     C_int 5 pF
   VIN  --1k--+--R_in 400k--sw--+----------||----------+
   VCAL --1k--+--R_cal 400k-sw--+ SUM                  |
                                |    +-----+           |      +--------+
                                +----|-    |    INT    +------|- incomp|-- TRIG --+
                                |    | ota |-----------+      |+       |          |
                                |    |chop-|-- CH/CHB         |        |          |
   VREF --100R-------+----------|----|+    |                  +---+----+          |
                     |          |    +-----+                      |               v
                     |          |                      VREF ------+        +-----------+
                     |          +-- OUT  sink  DUMP -- VDD                 |  oneshot  |
                     |                  P  PB  <---------------------------| trimdac   |-- Q -- lsd -- FOUT
                     |                                                     | C_os 3.8pF|
                     +--> bias: I_B = VREF / R_B  -->  all currents,       | rampcomp  |
                                VCN, VCP, VPH                              | latch     |
   SEL_CAL, CHOP, TRIM[7:0] (1.2 V) -- 10 x lsu --> SEL/SELB, CH/CHB, T/TB (VDD) --> +------+
```

## What sets the design apart

- Every current in the macro is one reference current, I_B = VREF / R_B with R_B an rppd
  resistor, times mirror ratios: the packet current i0 = I_B and the ramp current
  I_ramp = kr(code) I_B. The one-shot ramps C_os to VREF, so
  f = (vin / VREF) (kr / k0) / (R C_os), and neither R_B nor VDD appears. The untrimmed
  scale rests on R C_os (rppd times cmim) and on ratios.
- The packet and the ramp current are both steered, never switched off. The sink's 10 uA flows
  either into the summing node (P) or to VDD (PB), and the DAC's current either into C_os (Q)
  or to a dump, so no mirror ever starts from zero and C_os's discharge switch carries no DC
  current. P, PB and the discharge gate swing between VSS and the bias level VPH, not VDD.
- The input and calibration resistors are switched at the virtual-ground end, where the switch
  sees 0.8 V and almost no voltage across it, so its resistance and leakage hardly depend on vin.
- The OTA is statically chopped: CHOP swaps the input pair's gates, moves the load's diode
  connection to the other mirror device and takes the second stage from the other drain, so
  the pair's and the mirror's mismatch both change sign while the gain keeps its sign. A count
  split between the two states sees the mean offset (0.026 mV worst of ten samples, against
  up to 3.4 mV in either state alone, extracted core, CI run of 6c39b6a).
- The trim DAC's top three bits are seven thermometer segments of 4 units, decoded by hv gates
  inside the block, and its measurement reads 13 currents (base, segments, bits) and builds
  every code through the decode.

## The drawn blocks

Three blocks are drawn, each by a short Magic script on the kit's device generators (device
rows, Metal3 risers, Metal4 track bands, Metal5 spines); `make layout` writes their GDS and LEF
to build/layout/, which are never committed.

- The core (the OTA with its chopper, C_int, R_in and R_cal with their switches, the packet
  sink and the input comparator), `layout/core.tcl`, 267 x 365 um (97,470 um2). The sink
  mirror, 3840 um2 a side for the tracking's sake (design review T13), is common-centroid in
  eighths on four rows (R O O R / O R R O / O R R O / R O O R) with a dummy at each row end,
  the OTA pair and the comparator pair are split A B B A, and the 42 resistor units stand in
  one row, R_in and R_cal interleaved, with a dummy unit at each end.
- The one-shot with its trim DAC and ramp comparator, `layout/oneshot.tcl`, 409 x 407 um
  (166,610 um2). The DAC's unit sources stand in one common-centroid array with the seven
  segments interleaved, the binary bits' units spread across it, the reference device in its
  centre and a ring of dummy units; C_os (3.87 pF) sits beside the ramp comparator, whose pair
  is split A B B A; the latch, the discharge switch and the steering gates share the delay
  path's row.
- The bias, `layout/bias.tcl`, 329 x 271 um: its reference diodes common-centroid with their
  outputs, the loop amplifier's pair and load split A B B A, R_B's four units in a row with a
  dummy at each end, the cascode and steering levels with their capacitors, and its start-up
  devices.

Every transistor keeps the generator's own guard ring as its bulk tie.

![core layout](doc/plots/core.png) ![one-shot layout](doc/plots/oneshot.png) ![bias layout](doc/plots/bias.png)

Each block has a configuration of its own that judges it alone: the kit's DRC decks, LVS
against its schematic and children, capacitance extraction, its LEF, one row on the block and a
planted layout fault. `signoff/core.toml`: the row core_loop_pm (the integrator loop of the
worse chopper state, fed by the bias schematic). `signoff/oneshot.toml`: the row oneshot_delay
on the extracted one-shot fed by the bias schematic (bench oneshot_td). `signoff/bias.toml`:
the row bias_startup, the start-up of the extracted bias with its loads as schematics.

In `signoff/mocvf.toml` the core and the bias are leaves with their layouts, so every bench
that contains one of them runs on its extracted netlist. The one-shot is not, yet: on its
extraction the one-shot bench missed oneshot_ramp_start and oneshot_tos_per_volt in the CI run
of 8055a35 (0.125 to 0.153 mV against 0.1, 1.06 to 1.48 ns/V against 0.25), so the converter
simulates the one-shot's schematic with the drawn block's per-net wiring
(`build/views/oneshot.wired.spice`, written by `layout/wired_view.py`), under which both are met,
and the drawn one-shot is signed off alone; the item stands in `signoff/pending`
(oneshot_extracted). The level shifters are schematics with junction areas and estimated wire
loads. The netlist simulated is Magic's
extraction with each block's parallel fingers merged into one device (`layout/merge.py`, run
by `make layout` after `signoff extract`): Magic writes each finger as a device, 810 MOS in
the three blocks, which the merge writes as 270, with all of Magic's wiring capacitance; the
scale bench at tt read 0.498424 MHz/V merged against 0.498434 MHz/V unmerged, in 85 against
208 CPU seconds (dev runs of 2026-12-25 on the same deck, before C_os was re-centred, the
machine shared with a CI run). signoff checks that the merged netlist matches the
schematic and holds Magic's capacitance.

The estimates that the blocks' files carried before they were drawn were taken out of the
schematics that LVS reads (LVS refuses any capacitor it can reach from them). The block
benches that take part of a drawn block alone, as a schematic, load it instead with the drawn
block's wiring, each net's extracted capacitance lumped to ground: `spice/oneshot_wires.spice`
(the trim DAC alone, in the DAC bench and the model's DAC deck; C_os's node in the start-up
and loop benches) and `spice/bias_wires.spice` (the bias with its loop opened, in the bias
loop bench; the noise estimate). `spice/core_wires.spice` keeps the core's old estimates for
the noise estimate (`benches/noise.sp`), a .noise run of the schematic that the model's block
benches also make for the period jitter.

## Results

Every row of the specification and of the project, with its figure at each corner, its worst
and its margin, stands in the datasheet's table (*mocvf datasheet*, doc/datasheet.md, section
Electrical characteristics), which `make datasheet` writes from the figures of one sign-off run
of both configurations, `signoff run signoff/mocvf.toml` and `signoff run signoff/core.toml`.
The table names its run: the CI run of a0f7df7 (`.ci/run` on a clean clone, 8 cores, empty
HOME, 2026-12-25), which ended with SIGNOFF PASS for the converter, the core, the bias, the
one-shot and the fvc. "Extracted core and bias, one-shot with drawn wiring" there means a bench
on the whole converter with the core's and the bias's extracted netlists (capacitance, parallel
fingers merged), the one-shot's schematic carrying the drawn one-shot's extracted per-net
wiring (its extraction still misses two one-shot rows: `signoff/pending`, oneshot_extracted),
and the level shifters as schematics with junction areas and estimated wire loads; "schematic"
a block bench that holds no drawn block; "model" the real-number model in Icarus with
parameters from block benches run at the same corner on those netlists. Corners: tt (3.3 V,
27 C), slow_cold (ss, wcs passives, 3.0 V, -40 C) and fast_hot (ff, bcs passives, 3.6 V, 125 C).

In that run every row was met but the stretch row drift_held (-210 and -281 ppm/C against 100,
model, the code held after calibration); the stretch row drift, with tracking on, read
3.6 ppm/C, and the project's row product_drift 2.4 ppm/C against 10 (tt). The rows with the
least room, each at its worst corner or sample:

| row | limit | worst | netlist |
|---|---|---|---|
| dac_step_mismatch | at most 0.5 LSB | 0.435 LSB (tt sample 1) | trim DAC schematic with the drawn wiring, bias extracted |
| scale_sigma | at most 0.008 | 0.00707 | extracted core and bias, one-shot with drawn wiring |
| resistor_match_mismatch | at most 0.09% | 0.0708% (tt sample 8) | schematic |
| convert, scale_untrimmed | 400 to 600 kHz; 0.4 to 0.6 MHz/V | 412.7 kHz, 0.4127 MHz/V (slow_cold); 580.7 kHz, 0.5807 MHz/V (fast_hot) | extracted core and bias, one-shot with drawn wiring |
| oneshot_ramp_start | at most 0.1 mV | 0.0636 mV (fast_hot) | one-shot schematic with its drawn wiring, bias extracted |
| oneshot_tos_per_volt | at most 0.25 ns/V | 0.172 ns/V (fast_hot) | one-shot schematic with its drawn wiring, bias extracted |
| oneshot_delay | at most 15 ns | 12.57 ns (slow_cold); 14.3 ns drawn and extracted (signoff/oneshot.toml) | as above |
| trim_span_up | at least 30% | 32.21% (fast_hot) | extracted core and bias, one-shot with drawn wiring |
| integrator_pm | at least 55 deg | 61.8 deg (fast_hot) | extracted core and bias |
| cal_error | +-0.5% | 0.166% (fast_hot) | model |

The transfer at tt reads 97.79, 244.47, 488.92, 733.38 and 977.81 kHz at 0.2, 0.5, 1.0, 1.5 and
2.0 V (endpoint nonlinearity 0.0019% FS).

Rows that are missed or not built yet stand in `signoff/pending` with their reason, which CI
prints. The crossings of the operating range, run outside CI (last on e45b0b8), are in
*Crossings of the operating range*.

## Planted faults

Eight planted faults are kept in `tests/faults/`, each a patch that `signoff run` applies to a
copy; each was caught in the CI run of a0f7df7.

- `startup_open` (circuit, `signoff/mocvf.toml`): the bias start-up injector's drain is on a
  net of its own, in the bias's schematic and its drawing alike, so LVS still matches; rebuilt
  with `make layout`, the startup row must catch it.
- `rcal_unit_shorted` (circuit, `signoff/mocvf.toml`): a Metal3 strap over the first R_cal unit
  joins its pads, in the drawn core and its schematic alike, so R_cal has 19 active units;
  rebuilt with `make layout`, it moves the model's R_cal and must fail the row cal_error.
- `dac_unit_open` (circuit, `signoff/mocvf.toml`): the fourth unit source of trim DAC segment
  4 has its drain on a net of its own in the DAC's schematic, so the segment carries 3 units
  instead of 4 and the current falls by about 7 LSB from code 127 to 128; the DAC bench, which
  takes the DAC's schematic, must fail the row dac_step.
- `cal_decision_inverted` (logic, `signoff/mocvf.toml`): the search clears a bit when its count
  is at or below 1536; the logic bench must fail.
- `core_dummy_gate` (layout, `signoff/core.toml`): the left dummy of the sink mirror has its gate
  on the mirror gate line instead of VSS, rebuilt with `make layout-core`. LVS catches it: an
  extra NMOS on IRSNK.
- `oneshot_unit_gate` (layout, `signoff/oneshot.toml`): the fourth unit source of trim DAC
  segment 4 has its gate on the cascode level VCP instead of IREF in the drawn one-shot,
  rebuilt with `make layout-oneshot`; LVS catches it (a PMOS with its gate on VCP).
- `edge_clear_level` (circuit, `signoff/fvc.toml`): the fvc's edge latch is cleared by Q's
  level instead of its rising edge, so an edge that arrives during a packet is lost; the row
  fvc_rate_rises must fail (0.90 at tt in a dev run, against 0.99).
- `bias_rb_unit_shorted` (layout, `signoff/bias.toml`): a Metal3 strap over R_B's second unit,
  so R_B has three units (I_B 13 uA), rebuilt with `make layout-bias`; LVS catches it (R_B
  231 um long against the schematic's 308 um).

The reset test has a planted case of its own in `tests/cases/`, applied by
`tests/test_reset.py` to a copy of the logic: the search register probe left out of the reset,
which the test must report as a failure.

## CI time

The CI run of a0f7df7 (`.ci/run` on a clean clone, 8 cores, empty HOME, 2026-12-25) ended with
SIGNOFF PASS for the converter, the core, the bias, the one-shot and the fvc, in 3559 s of wall
time, but `.ci/run` itself exited with a failure: its CPU-time report found no ngspice time
line in the fvc's edge bench, which printed its time with `rusage` only. The deck now ends
with the same `ps` line as every other deck. One helper's whole-fvc simulations shared the
machine through the run. The wall time is twice the 30-minute aim and the CPU time over 3
CPU-hours: mocvf's benches took 13,279 CPU seconds (3.69 CPU-hours) as `.ci/run` prints them,
and the fvc's about 3,040 more (its ngspice decks and
command benches, the edge bench's three runs from their own `rusage` lines, 1,937 s of it),
4.5 CPU-hours in all.

The CI run of b6c43f4 (2026-12-26; the circuits, benches and CI of e210f34) read the edge
bench's `ps` line, but signoff stopped four benches after 30 minutes and the fvc and the
converter ended SIGNOFF FAIL in 6191 s with no figure over a limit; its CPU time was not printed
(*Design failures*, "The CI run of b6c43f4"). The model's packet deck at 125 C was the cause,
and now sets KLU's pivot tolerance to 0.1. The CI run of d206fd5 then signed off all five
configurations in 5010 s, but meas/model.py's own 900 s limit on an Icarus run stopped the
drift bench, and `.ci/run` failed on its missing CPU line (*Design failures*, "The CI run of
d206fd5").

The CI run of dd7b6ec (`.ci/run` on a clean clone, 8 cores, empty HOME, nothing else running,
2026-12-26), without that limit, ended SIGNOFF PASS for the converter, the core, the bias, the
one-shot and the fvc, and `.ci/run` exited 0 after 5279 s of wall time: nearly three times the
30-minute aim (`signoff/pending`, ci_wall_time). Its benches took 30,126 CPU seconds (8.37
CPU-hours) as `.ci/run` prints them, about twice the CPU time of the same benches in the run of
a0f7df7 (bias_startup 528 against 308 s, cal 3664 against 1852 s), though the circuits are the
same and the benches differ only in the packet deck's solver option, the edge bench's `ps`
line and the model's time-outs; the cause of that difference is not known. The table is of the
run of dd7b6ec.

| bench | runs | CPU s |
|---|---|---|
| cal | 13 | 3664 |
| scale | 13 | 2902 |
| agree | 3 | 2762 |
| product | 1 | 2714 |
| logic | 1 | 2390 |
| transfer | 3 | 2211 |
| chop | 3 | 1955 |
| oneshot | 3 | 1638 |
| trim | 3 | 1555 |
| drift | 1 | 1276 |
| flow | 1 | 816 |
| half | 3 | 625 |
| dac | 13 | 555 |
| bias_startup (bias.toml) | 3 | 528 |
| oneshot_td (oneshot.toml) | 3 | 530 |
| startup | 3 | 379 |
| psens | 1 | 361 |
| power | 1 | 257 |
| integ_loop | 13 | 75 |
| reset | 1 | 45 |
| core_loop (core.toml) | 3 | 25 |
| bias_loop | 3 | 14 |
| linmodel | 3 | 4 |
| rratio | 10 | 0 |
| fvc_edge (fvc.toml) | 3 | 1497 |
| fvc_model (fvc.toml) | 3 | 886 |
| fvc_link (fvc.toml) | 1 | 294 |
| fvc_filter (fvc.toml) | 3 | 142 |
| fvc_vout_loop (fvc.toml) | 3 | 21 |
| fvc_vout_swing (fvc.toml) | 3 | 5 |

The CI run of 62d5000 before the drawn one-shot and bias took 2668 s and 3.12 CPU-hours, and
the CI runs of 069d528 and 8055a35 on the way here failed (*Design failures*).

The model benches (cal, agree, linmodel, drift, logic) each need the block benches' parameters
at their corner and sample, about 110 CPU seconds a set; the packet-path deck takes most of it,
in the time steps around its six packets. At 125 C that deck took 776 CPU s alone with KLU's
default pivot tolerance, an accepted step of its first packet taking 20 to 54 Newton
iterations on average; it sets pivrel=0.1, with which it takes 119 to 148 CPU s at each
sign-off corner and at -40, 27 and 125 C (*Design failures*, "The CI run of b6c43f4"). The
first bench to need a set runs it and the others
with the same header, netlist and measurement code read it from the cache and wait on its lock
while it runs. The sign-off options select the KLU solver: with
the extracted core and the larger DAC, the SPARSE solver's LU factorisation took about 80% of
each run (*Design failures*). They also carry `trtol=1`, because the default
stopped the scale bench with a timestep too small.

## The matching frequency-to-voltage converter (fvc), first cut

The receiving chip turns the pulse train back into a voltage with mocvf's own blocks, and
calibrates itself against its own 4 MHz clock as mocvf does, because in calibration it is a
mocvf (*mocvf architecture*, section 7; design review F1 to F5). Its rows are the project's
own, in `signoff/fvc.toml`; the specification locks none.

    FIN --[edge]--TRIG--[one-shot]--P/PB--[sink]--+-- SUM --[OTA]-- INT --[sk]--FILT--[vout]-- VOUT
          latch    |      t_os       Q->QOUT       |   R_f, C_f (rfb)          Sallen-Key  gain 2,
          OVR      |                               |   R_cal <- VCAL in calib. ~3 kHz      ref. VREF
                   +-- CMP [incomp on INT] (SEL_CAL high: fires the one-shot in place of FIN)

- edge (`spice/edge.spice`): FIN, a 1.2 V pulse train, through mocvf's level shifter; a rising
  edge sets a latch that holds one pending edge and is cleared by a pulse from Q's rising
  edge, so beyond the one-shot's limit it runs back to back and the output only rises; OVR
  tells whether the latest edge found the one-shot busy.
- rfb (`spice/rfb.spice`): R_f = 200 kOhm (ten of R_cal's 20 kOhm units) in parallel with
  C_f = 50 pF from the summing node to the integrator's output, and R_cal = 400 kOhm from VCAL,
  each switched at the summing-node end, interleaved in one row. In operation
  VINT - VREF = f i0 t_os R_f, 0 to 1.0 V.
- sk and vout (`spice/sk.spice`, `spice/vout.spice`): a gain-2 Sallen-Key low-pass near 3 kHz
  (Q 0.69) whose amplifier is the output amplifier, a PMOS-input folded cascode with a
  common-source PMOS output that reaches 3.0 V at VDD 3.0 V, compensated for 20 pF || 100 kOhm,
  its gain set by a divider of interleaved rppd units to VREF:
  VOUT = VREF + f / (0.5 MHz/V).
- fvc (`spice/fvc.spice`): mocvf's OTA, sink, input comparator, one-shot, bias and level
  shifters unchanged, with the blocks above.
- Calibration: with SEL_CAL high R_f opens, R_cal takes VCAL and the input comparator fires the
  one-shot, so the unchanged `rtl/mocvf_cal.sv` trims i0 t_os R_cal to 2 us V against the
  receiving chip's clock; in operation the gain is then 2 R_f / R_cal times f / (0.5 MHz/V).
- Model: `model/fvc_model.sv` runs the packets (mocvf's one-shot and DAC equations, from
  mocvf's block benches at the corner) into R_f || C_f, the filter and the amplifier, with
  `benches/model/fvc_blocks.sp` giving R_f, R_cal, C_f, the integrator's offset, the filter's
  f0 and Q and the amplifier's gain and offset at the same corner; `meas/fvc_model.py`
  calibrates it on mocvf's model with the fvc's R_cal and C_f and runs the crossed link.

In the CI run of a0f7df7 `signoff run signoff/fvc.toml` ended with SIGNOFF PASS on its first-cut
rows (*mocvf datasheet*, section The matching frequency-to-voltage converter, gives each at
every corner):

| row | limit | worst | netlist |
|---|---|---|---|
| fvc_gain_error, after calibration by the mocvf logic | +-0.5% | 0.267% (tt; code 137) | model |
| fvc_link_gain, crossed corners, calibrated | +-1% | 0.359% (fast_hot into slow_cold; 1.404 untrimmed) | model |
| fvc_settling, 10 to 90% FS to 0.1% | 2000 us | 629 us (slow_cold) | model |
| fvc_filter_settle, filter and amplifier alone | 2000 us | 623 us (slow_cold) | schematic |
| fvc_vout_pm, in place with 20 pF and 100 kOhm | 55 deg | 69.5 deg (fast_hot) | schematic |
| fvc_vout_reach at VDD 3.0 V | 2.9 V | 2.998 V (slow_cold) | schematic |
| fvc_back_to_back, FIN at 2.5 MHz | 1.3 MHz | 1.45 MHz (slow_cold) | schematic |
| fvc_width_20ns_high / _low, edges lost | 0 | 0 (every corner) | schematic |

The whole fvc's transistor benches (half scale, nonlinearity, ripple, trim span, the loops of
the integrator, supply sensitivity, power, calibration mode, start-up) are not built yet, and
the fvc's gain before trim at slow_cold, +20.8% on the model, is outside the plan's +-20%; both
stand in `signoff/pending` with the fvc's mismatch and layout.

## Running it

The main job runs the whole converter at tt with five inputs (10 to 100% of full scale through
1 kOhm, mid code) on the extracted core and bias, with the one-shot's schematic carrying the
drawn one-shot's wiring, and prints f against vin. It first
draws the three blocks from their scripts and extracts them (`make layout`, under a minute),
since every converter bench reads their layouts:

    make main

The tests (the measurement code's unit tests, and beside them the drawn blocks' GDS from their
scripts, then the sign-offs of the core, the one-shot, the bias and the whole converter side by
side; each part's output is printed whole when it ends) are run by:

    make test

Other corners and single benches: `make main CORNER=fast_hot`, `make bench BENCH=oneshot`.
The crossings, outside CI: `make crossings`; f times FOUT's high time in the ten mismatch
samples, once outside CI: `make product-mismatch` (its record: doc/product_mismatch.md, of
commit a6105b8, every sample within 10 ppm/C). The layout's picture: `make layout-plot`.
The model's long records: `make cal-sweep`, `make lin-sweep`; the noise estimate: `make noise`;
the logic alone: `make flow`, `make reset`. The datasheet's table from a sign-off run:
`make datasheet DATASHEET_RUN="CI run of ..."`; its curves: `make plots PLOTS_RUN_NAME="..."`
with a Python that has matplotlib (`requirements-plots.txt`; CI makes no plot).

The project needs `signoff`, the sign-off command installed on this machine, ngspice 45 with the
IHP SG13G2 kit under `$PDK_ROOT`, Magic, Icarus Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`, and a Python
with KLayout's module in `$PYTHON_EXE`.
Only a run whose last line is SIGNOFF PASS is signed off. The items of `signoff/pending` stand
under keys with no colon: signoff prints them and judges none, so CI ends with SIGNOFF PASS for
both configurations while every row is met. A row under a NAME:CHECK key that failed and stood
on the list would end the run with SIGNOFF OPEN instead. `.ci/run` installs make, patch and the
Python packages of `requirements.txt`, checks for the tools of the machine image, then runs
`make test`.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: ota, rsel, sink, incomp, trimdac, rampcomp, bias, lsu, lsd, and the levels above them, core, oneshot and mocvf; the fvc's edge, rfb, sk, vout and its top, fvc; `core_wires.spice` holds the core's former wire estimates, `oneshot_wires.spice` and `bias_wires.spice` the drawn blocks' per-net wiring |
| `layout/` | the Magic scripts of the core, the one-shot and the bias, the EXTBlock step for their rppd units, the merge of parallel fingers in the extracted netlists, the one-shot's schematic view with its drawn wiring, and the script that draws their pictures |
| `benches/` | ngspice decks, one transient, DC or AC run each; `converter.inc` holds the common bench around the whole converter; `crossings.toml` the configuration of the crossings |
| `meas/` | measurements of the decks' data (frequency over whole periods, nonlinearity, power, settling, phase margin, the chopper toggle's slip, the DAC's 13 currents through its decode, one-shot figures), the model's block benches and benches, the noise estimate, the flow's report, the CPU-time report and the datasheet's table |
| `model/` | the real-number models of the converter and of the fvc in operation |
| `rtl/` | the calibration logic |
| `tb/` | the Icarus benches of the logic on the model, and the reset test |
| `flow/` | the stock OpenROAD flow's configuration, constraints and the script that runs it |
| `tests/` | unit tests of `meas/`, `cases/` with the logic and reset tests' cases, and `faults/` with the planted faults |
| `signoff/` | the sign-off configurations (`mocvf.toml`, `core.toml`, `oneshot.toml`, `bias.toml`, `fvc.toml`), the locked limits and the pending list |
| `doc/` | the datasheet, design review table, design failures, the crossings, the model's long records, plots and their script |
