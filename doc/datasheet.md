# mocvf datasheet

mocvf is a charge-balancing voltage-to-frequency converter macro on IHP SG13G2, built from
sg13_hv devices. It turns an input voltage of 0 to 2.0 V above a 0.8 V reference pin into a
pulse train of 0.5 MHz/V (1 MHz at 2.0 V) on a 1.2 V output. An 8-bit trim sets its scale
factor, and a calibration state machine (delivered as synthesisable RTL) trims it at every
start-up against a 4 MHz chip clock and a calibration voltage 1.5 V above the reference.

Every figure in this datasheet names the run that made it and says whether it comes from the
real-number model, from schematics, or from a bench that holds extracted layouts. Three blocks
are drawn: the core (integrator with its chopper, C_int, input and calibration resistors with
their switches, packet sink, input comparator), the one-shot (with its trim DAC, C_os and ramp
comparator) and the bias. Every converter bench runs on the extracted core and bias; the
one-shot is signed off drawn on its own, but on its extraction two of its rows are still missed
(section Open items), so the converter simulates its schematic with the drawn one-shot's
extracted per-net wiring. The
level shifters and the output driver are schematics with junction areas and estimated wire
loads, and a macro layout of the whole converter does not exist yet.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply of every block |
| VDDD | supply | 1.08 to 1.32 V | logic supply of the level shifters and the output buffer |
| VSS | supply | 0 V | ground, substrate |
| VREF | input | 0.8 V | reference and sensor return; high impedance (the OTA's and the bias loop's inputs only); sets every current through I_B = VREF / R_B |
| VIN | input | VREF to VREF + 2.0 V | signal input into R_in = 400 kOhm at the summing node, 5 uA at full scale |
| VCAL | input | VREF + 1.5 V | calibration input into R_cal = 400 kOhm, the same resistor units as R_in; its error enters the calibrated scale factor one for one |
| SEL_CAL | input | VDDD logic | 1 connects R_cal and disconnects R_in; both are switched at the summing-node end |
| CHOP | input | VDDD logic | the integrator OTA's chopper state; the calibration logic inverts it every 128 clock cycles (32 us) from reset, in calibration and in conversion |
| TRIM[7:0] | input | VDDD logic | scale trim, the one-shot's ramp current: code 0 the lowest frequency, 255 the highest, 128 mid code, about 0.26% of mid code a step (spans in the rows trim_span_down and trim_span_up); bits 7 to 5 are decoded into seven thermometer segments inside the macro |
| FOUT | output | VDDD logic | one pulse a packet, high for the one-shot time t_os (about 0.5 us at mid code); load 50 fF and one standard-cell input |

Every logic input goes through a level shifter to VDD inside the macro; FOUT comes out through
a VDD-to-VDDD buffer.

## Operating conditions

| quantity | range | notes |
|---|---|---|
| VDD | 3.0 to 3.6 V | supply sensitivity: see the row supply_sensitivity |
| VDDD | 1.08 to 1.32 V | 1.2 V +-10%, the chip's logic supply |
| temperature | -40 to 125 C | |
| VREF | 0.8 V | benches drive it through 100 Ohm with 2 pF of pad |
| vin = V(VIN) - V(VREF) | 0 to 2.0 V | full scale 2.0 V; benches drive it through 1 kOhm (0.25% of R_in, calibrated out only if VCAL sees the same source) |
| calibration clock | 4 MHz | its error enters the calibrated scale factor one for one |

The sign-off corners are tt (tt, 3.3 V, 1.2 V, 27 C), slow_cold (ss with wcs passives, 3.0 V,
1.08 V, -40 C) and fast_hot (ff with bcs passives, 3.6 V, 1.32 V, 125 C). Four crossings of
the passives against the transistors were run outside CI (`make crossings` of 2026-12-26,
*Crossings of the operating range*); the untrimmed scale leaves the +-20% window at three of them, and
the trim reaches 0.5 MHz/V at all four. The untrimmed scale also fails at ff with bcs passives,
-40 C (above 0.6 MHz/V at 3.0 and 3.6 V), which `make crossings` does not run; the trim reaches
0.5 MHz/V there.

## Function

The integrator holds its summing node at VREF and takes I_in = vin / (R_in + R_source). Each
time its output falls to the input comparator's threshold, the one-shot fires for
t_os = C_os VREF / I_ramp(code) + t_d and the packet sink pulls i0 = I_B = VREF / R_B out of the
summing node. Charge balance gives

    f = I_in / (i0 t_os) = (vin / VREF) (kr(code) / k0) / (R C_os)

to first order, where I_ramp = kr(code) I_B: neither R_B nor VDD appears, and the untrimmed
scale rests on R C_os (rppd times cap_cmim), mirror ratios and the one-shot delay t_d.

The model (`model/mocvf_model.sv`) runs this equation packet by packet. It carries, each from
the block benches of `meas/params.py` at the same corner and temperature: both paths'
resistance from pin to summing node, the integrator offset in each chopper state (and its step
on C_int at a chopper toggle), the summing-node leakage by path and chopper state, the trim
DAC's 13 currents through its decode, C_os V_TH, the one-shot delay t_d and its restart time,
the packet charge against the time since the last packet, C_int, and the input comparator's
threshold, hysteresis and delay; FOUT's high time as the packet's width plus the output
shifter's skew (its fall delay less its rise delay, from the packet deck with the shifter's
load); and period jitter, a Gaussian share of each packet's charge left on C_int with a fixed
seed, sized from a .noise estimate of the schematic at the same corner (the smallest of the
estimate's three inputs, 247 to 282 ppm of the period). For temperature ramps it interpolates
every parameter between sets taken at -40, 27 and 125 C. It leaves out: the OTA's finite gain
and settling inside a packet, rppd's voltage coefficient (each path's resistance is taken at
one input), the one-shot's and the bias's change with VDD, the one-shot's own noise, and the
fact that the input comparator's share of the jitter (about a quarter of its variance at full
scale) does not accumulate, which the model lets it do. Its linearity therefore holds largely by its construction; the agreement bench
(`meas/agree.py`) checks it against one transient of the whole converter on transistors at
codes 0 and 255 and at the transfer bench's five inputs, at every corner (rows agreement,
agree_codes and agree_transfer).

## Calibration

The calibration logic (`rtl/mocvf_cal.sv`, on the 4 MHz clock, FOUT through a two-flop
synchroniser) runs after every reset. From the release of reset it inverts CHOP every 128
cycles, so every counted window of 8192 cycles holds 32 whole chopper periods, and it

1. selects VCAL (SEL_CAL = 1) and waits 512 cycles;
2. for bits 7 to 0: sets the bit, waits 64 cycles, counts FOUT's rising edges over 8192 cycles
   and clears the bit if the count exceeds 1536 (750 kHz at VCAL, the 0.5 MHz/V target);
3. counts at code c + 1 (reusing bit 0's window where bit 0 was cleared) and keeps whichever of
   c and c + 1 counts nearer 1536 (a tie keeps c);
4. sets the final code, waits 64 cycles and counts it once more in a fresh window;
5. starts the code dither, waits 64 cycles and sums FOUT's high time over 2^17 pulses on VCAL,
   the reference of the tracking in operation (section Temperature tracking);
6. reselects VIN and raises cal_done, with the trim tracked from then on.

The search ends after 74,819 or 83,075 cycles (18.7 or 20.8 ms at 4 MHz), counted in the RTL
from the release of reset; the reference window adds 64 cycles and 2^17 pulses at about
750 kHz (175 ms), so cal_done rises about 193 ms after the release (773,235 cycles at tt on the
model). cal_err rises and stays on a result at code 0 or 255 or outside the tracking range
(codes 5 to 250), on a merged pulse or a 1 ms stop in the reference window, on any window under 768
counts (the converter not running, VCAL open), or when the final code's own count misses 1536
by more than 8 (0.5%), which catches a converter that started late or dropped out during part
of a window. The offset of either chopper state cancels in every count, so the calibrated
slope sees only the mean offset over 1.5 V.

Over an untrimmed error from -20% to +20% in 0.02% steps (model, `make cal-sweep` at tt and
fast_hot, run on 2026-12-24 from the sources of commit dc20bf9), the scale error after
calibration stays within +0.190% at tt and +0.178% at fast_hot, and no point raises cal_err;
without the rounding step it would reach -0.321% and -0.326% (*Long records of the model*,
doc/records.md; the curve below).

| logic port | direction | function |
|---|---|---|
| clk | input | 4 MHz chip clock |
| rst_n | input | asynchronous active-low reset, released inside through two flops |
| fout | input | the macro's FOUT, asynchronous |
| chop_run | input | tied to 1 in normal use; 0 parks CHOP low after cal_done (asynchronous, through two flops) |
| track_run | input | tied to 1 in normal use; 0 stops the tracking and holds the nearest whole code, undithered (asynchronous, through two flops) |
| sel_cal, chop, trim[7:0] | outputs | to the macro's SEL_CAL, CHOP and TRIM[7:0] |
| cal_done | output | 1 once the reference window has ended and VIN is selected; the trim is tracked and dithered from then on unless track_run is 0 |
| cal_err | output | 1 on a result at code 0 or 255 or outside 5 to 250, a window under 768 counts, a final count more than 8 from 1536, a failed reference window, or tracking at a limit of its range |

Through the kit's stock OpenROAD flow with sg13g2_stdcell (`make flow`, the area script of
ABC), the logic with its tracking loop synthesises to 35,265 um2 of cells (Yosys) and ends
at 36,513 um2 after the clock tree and timing repair, at 37% utilisation (the search and chopper
alone took 10,841 um2); it routes with no violation and keeps positive setup and hold slack at
the slow and fast corners with a 5% derate (rows flow_routed, flow_setup and flow_hold below;
all from the flow bench of the CI run of 62d5000).

## Chopped conversion

The calibration chops every window, and after cal_done the logic goes on inverting CHOP every
128 clock cycles (32 us; input chop_run, tied to 1). A receiver's gate then holds the mean of
the two states' offsets, plus the unequal share of the last part-period, plus the charge that
each toggle slips. Figures of the CI run of 6c39b6a:

- Per-state offsets of the integrator in place, tt, the ten fixed-seed mismatch samples
  (extracted core, bench integ_loop), CHOP low / high, mV: 1.616 / -1.569, 1.090 / -1.051,
  2.988 / -2.949, 1.453 / -1.401, 0.281 / -0.253, 3.424 / -3.386, 0.050 / -0.011,
  -3.301 / 3.302, 0.793 / -0.789, -1.509 / 1.545; nominal 0.013 in both. The largest single
  state is 3.42 mV (sample 6).
- Mean of the two states: 0.026 mV at worst (sample 4; row integrator_offset_mismatch, 0.5 mV).
- Gate residual: the logic bench on the model (case chopped_gates) puts +5.4 mV on CHOP low and
  -5.4 mV on CHOP high, more than any sample above, and reads 1 ms and 1.37 ms gates that start
  at 0, 0.3, 0.55 and 0.8 of a chop period after a toggle at 10, 50 and 100% FS: 0.146 mV at
  worst against the chop-mean frequency (the gate's unequal share of the two states; the
  model's toggle moves the integrator by the change of offset and slips no charge).
- Slip: the chopper bench (extracted core, row chop_toggle) measures at most 0.0016 output
  cycles gained or lost a toggle (fast_hot); at 31,250 toggles a second that is at most 49 Hz,
  0.10 mV of input at 0.5 MHz/V, if every toggle slipped the same way.
- Together, mean offset, gate residual and slip stay under 0.3 mV for any gate of 1 ms or more,
  of any phase, against 0.5 mV.
- chop_run = 0 parks CHOP low after cal_done: every gate then reads the CHOP-low offset alone,
  up to 3.42 mV in these samples (0.17% of full scale) and 5.4 mV in the bench's case
  (parked_gates).

## Temperature tracking

Charge balance gives f t_os = vin R_B / (k0 VREF R_in): only R_B / R_in (one material), the
mirror ratio k0 and VREF appear, so the scale's drift sits in the packet width t_os, which is
FOUT's high time. After cal_done the logic holds FOUT's high time against the chip clock: it
sums, over windows of 2^17 rising edges of FOUT, the half-cycles of the 4 MHz clock in which
FOUT is high, and steps the trim toward the sum of the reference window taken on VCAL at the
calibrated code (section Calibration). A window takes 0.131 s at full scale (1 MHz), 1.31 s at
10% FS and 13.1 s at 1% FS; below about 0.1% FS (no edge for 1 ms) it restarts and the trim
holds. Figures of the CI run of a0f7df7 (tt; the drift bench and the product bench; the logic bench's window figures are of the CI run of 62d5000):

| figure | tt | netlist |
|---|---|---|
| scale drift with tracking on, 27 to -40 C / 27 to 125 C (row drift) | -3.62 / +0.38 ppm/C | model |
| scale drift with the code held (row drift_held) | -209.9 / -280.6 ppm/C | model |
| f times FOUT's high time against 27 C, worst of -40 and 125 C at 10 and 100% FS (row product_drift) | 2.42 ppm/C | extracted core and bias, one-shot with drawn wiring |
| the same product against VDD 3.0 / 3.6 V, 27 C, full scale | -143 / +93 ppm | extracted core and bias, one-shot with drawn wiring |
| the same product against VDDD 1.08 / 1.32 V, 27 C, full scale | +524 / -336 ppm | extracted core and bias, one-shot with drawn wiring |
| a window's sum against FOUT's true high time at 500 and 800 kHz, 2^17 pulses (logic bench) | 0.025% at worst | model |
| the reference window's sum against the true high time (logic bench, nominal case) | -0.025% | model |

The drift bench calibrates at 27 C, then ramps the model's parameters (interpolated between the
block-bench sets at -40, 27 and 125 C) to each end over 12 and 20 windows at full scale and
holds 12 windows there; the row's figure is the mean scale error over the last 8 against the
calibrated scale, over the temperature step. The bench runs the logic with windows of 2^15
pulses, a quarter of the product's, to fit the ramp into minutes of Icarus; their sums are
about twice as noisy as the product's windows. Under tracking the scale follows
the chip clock one for one, as the calibration does, and FOUT's high time carries the output
shifter's skew, which depends on VDDD: the product moves by +524 ppm at VDDD 1.08 V,
about 0.05% of scale. In the ten fixed-seed mismatch samples the product's drift stays within
10 ppm/C, the worst -8.90 ppm/C in sample 2, against -2.59 ppm/C for the nominal circuit
(extracted core, tt, `make product-mismatch` on commit a6105b8; the record is
doc/product_mismatch.md).

The trim is dithered: every four pulses a 15-bit LFSR draws one of nine codes around the
quarter-code mean (c - 4 to c + 4, weights 2, 4, 4, 4, 4, 4, 4, 4, 2 of 32, 2.3 codes rms), in
the reference window and in operation. Without it, at a frequency that is a simple fraction of
the clock the sampling phases repeat and a window's sum scatters by up to 1.5%; the dither
spreads them and gives the quarter-code mean step (0.05 to 0.08% of scale where the corners
calibrate). Its cost to a receiver: a gate of G at frequency f reads the dither's random walk,
2 x 0.25% x 2.3 / sqrt(G f) rms at 0.25% of scale a code, which is 0.036% (0.73 mV) in a 1 ms
gate at full scale and 0.11% of 0.2 V (0.23 mV) at 10% FS, and falls as 1 / sqrt(G): 0.012%
at 10 ms. The logic bench reads 0.56 mV at worst in 1 ms and 1.37 ms gates at
10, 50 and 100% FS with tracking on and +-5.4 mV per chopper state (case
chopped_gates_tracking). A receiver that needs less holds track_run at 0: the nearest whole
code then holds, undithered, and the scale drifts as the held code's does.

Each window is judged against the last accepted one and discarded when it differs by more
than 0.98% or holds a pulse four clock cycles high (pulses merged above about 1.33 MHz, over
range); four discards in a row, a restart or tracking turned back on take a new baseline. An
accepted window steps a whole code when its error exceeds five quarter-code steps and a quarter
code when it exceeds one; the quarter-code step is measured at each whole-code step (the change
of the sum over four), clamped to 0.024 to 0.195% of the reference, so the dead band follows
the code step where the loop sits. The mean code stays within 5 to 250; at a limit cal_err
rises. The logic bench's tracking cases (model): temperature ramps at 10, 50 and 100% FS to
-40 and to 125 C (in windows of 2^12 to 2^14 pulses), the two clock fractions, an input step
and a pause near zero in a window, an over-range input, track_run at 0 and a code driven to
its limit; each case says what it expects (`tests/cases/logic_cases.toml`).

## Electrical characteristics

Every row of the specification and of the project, with its figure at each sign-off corner and
its worst. "netlist" says what the bench simulates: "extracted core, one-shot and bias" is the
three drawn blocks' extracted netlists (capacitance, parallel fingers merged) with the level
shifters as schematics; a block bench names the blocks it holds extracted and those it holds as
schematics; "schematic" a block bench with no drawn block in it; "model" the real-number model
in Icarus, whose parameters come from block benches run at the same corner and sample on the
extracted blocks. Rows marked stretch gate nothing. The margin is the distance from the worst
figure to the nearer limit, in the row's unit.

<!-- BEGIN ROWS: generated by meas/datasheet.py (make datasheet) from the figures of the CI run of a0f7df7; edit the generator, not these lines -->

Figures of the CI run of a0f7df7, written into this table by `make datasheet`.

| row | limit | tt | slow_cold | fast_hot | worst (where) | margin | status | netlist |
|---|---|---|---|---|---|---|---|---|
| convert_typ: output frequency at half scale (vin 1.0 V through 1 kOhm), mid trim; transistors, whole circuit | 450 to 550 kHz | 488.9 |  |  | 488.9 (tt) | 38.92 | met | extracted core and bias, one-shot with drawn wiring |
| convert: output frequency at half scale, mid trim, within the untrimmed +-20%; transistors, whole circuit | 400 to 600 kHz | 488.9 | 412.7 | 580.7 | 412.7 (slow_cold) | 12.74 | met | extracted core and bias, one-shot with drawn wiring |
| nonlinearity: +- endpoint nonlinearity, five inputs 10 to 100% FS through 1 kOhm, mid trim; transistors, core extracted once drawn | at most 0.25 % FS | 0.001877 | 0.001883 | 0.00202 | 0.00202 (fast_hot) | 0.248 | met | extracted core and bias, one-shot with drawn wiring |
| scale_untrimmed: scale factor before trim, mid code, f/vin at 75% FS; transistors, whole circuit | 0.4 to 0.6 MHz/V | 0.4889 | 0.4127 | 0.5807 | 0.4127 (slow_cold) | 0.01273 | met | extracted core and bias, one-shot with drawn wiring |
| scale_untrimmed_mismatch: scale factor before trim, mid code, every one of 10 fixed-seed mismatch samples; transistors | 0.4 to 0.6 MHz/V | 10 samples, 0.4839 to 0.4946 |  |  | 0.4839 (tt sample 2) | 0.08389 | met | extracted core and bias, one-shot with drawn wiring |
| trim_span_down: scale factor fall from mid code to code 0, at 75% FS; transistors, whole circuit | at least 30 % | 32.74 | 32.74 | 32.71 | 32.71 (fast_hot) | 2.712 | met | extracted core and bias, one-shot with drawn wiring |
| trim_span_up: scale factor rise from mid code to code 255, at 75% FS; transistors, whole circuit | at least 30 % | 32.26 | 32.27 | 32.21 | 32.21 (fast_hot) | 2.208 | met | extracted core and bias, one-shot with drawn wiring |
| cal_error: +- scale-factor error after calibration (endpoint slope 10 to 100% FS through the input path); model with the calibration logic, parameters from block benches at the corner | at most 0.5 % | 0.008067 | 0.04218 | 0.1661 | 0.1661 (fast_hot) | 0.3339 | met | model (parameters: extracted core and bias, one-shot with drawn wiring) |
| supply_sensitivity: +- frequency change per volt of VDD at 75% FS, 3.0 to 3.6 V; transistors, whole circuit | at most 0.25 %/V | 0.04196 |  |  | 0.04196 (tt) | 0.208 | met | extracted core and bias, one-shot with drawn wiring |
| integrator_pm: phase margin of the integrator loop in place, with its real summing-node load; core extracted once drawn | at least 55 deg | 66.01 | 68.77 | 61.82 | 61.82 (fast_hot) | 6.816 | met | extracted core and bias; ramp comparator schematic |
| startup: time from the start of a 10 us supply ramp until the bias current stays within 1% of final; transistors | at most 30 us | 8.595 | 9.1 | 8.151 | 9.1 (slow_cold) | 20.9 | met | extracted bias; trim DAC and ramp comparator schematic |
| power: power from VDD and VDDD at full-scale input, averaged over whole output periods; transistors, whole circuit | at most 1.5 mW | 1.07 |  |  | 1.07 (tt) | 0.4297 | met | extracted core and bias, one-shot with drawn wiring |
| agreement: +- difference between model and transistors in half-scale frequency at the same corner | at most 0.5 % | 0.00358 | 0.004755 | 0.0003301 | 0.004755 (slow_cold) | 0.4952 | met | model against extracted core and bias, one-shot with drawn wiring |
| drift: +- scale-factor drift after a 27 C calibration, -40 to 125 C; model | at most 100 ppm/C | 3.623 |  |  | 3.623 (tt) | 96.38 | met (stretch) | model (parameters: extracted core and bias, one-shot with drawn wiring) |
| nonlinearity_model: +- endpoint nonlinearity, 64 inputs from 0.5 to 100% FS; model | at most 0.1 % FS | 0.0008083 | 0.001025 | 0.000712 | 0.001025 (slow_cold) | 0.09898 | met (stretch) | model (parameters: extracted core and bias, one-shot with drawn wiring) |
| bias_pm: phase margin of the self-biased reference loop; transistors | at least 45 deg | 63.16 | 65.52 | 59.97 | 59.97 (fast_hot) | 14.97 | met | schematic, loop opened, with the drawn bias's extracted wiring as loads |
| logic_bench: failed checks of the self-checking calibration bench on the real-number model | at most 0 | 0 |  |  | 0 (tt) | 0 | met | model and RTL |
| logic_reset: outputs unknown after reset in Icarus | at most 0 | 0 |  |  | 0 (tt) | 0 | met | RTL in Icarus |
| flow_routed: routing violations of the calibration logic through the kit's stock OpenROAD flow (sg13g2_stdcell) | at most 0 | 0 |  |  | 0 (tt) | 0 | met | routed netlist |
| flow_setup: worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 9.639 |  |  | 9.639 (tt) | 9.639 | met | routed netlist |
| flow_hold: worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.0987 |  |  | 0.0987 (tt) | 0.0987 | met | routed netlist |
| product_drift: +- drift of f times FOUT's mean high time against 27 C, worst of -40 and 125 C at 10% and 100% FS (vin 0.2 and 2.0 V through 1 kOhm), mid code; the premise of tracking FOUT's high time, f t_os = vin R_B / (k0 VREF R_in); core and bias extracted, one-shot schematic with its drawn wiring | at most 10 ppm/C | 2.421 |  |  | 2.421 (tt) | 7.579 | met | extracted core and bias, one-shot with drawn wiring |
| chop_toggle: +- output cycles gained or lost at a CHOP toggle at half scale, against the frequencies of the two states (a lost or extra pulse is 1): the larger of one isolated rise and the mean of seven toggles at spread phases of the output cycle; core and bias extracted, one-shot schematic with its drawn wiring | at most 0.1 cycles | 0.0007041 | 0.001387 | 0.001594 | 0.001594 (fast_hot) | 0.09841 | met | extracted core and bias, one-shot with drawn wiring |
| scale_sigma: sigma over mean of the untrimmed scale factor in the 10 fixed-seed mismatch samples; three sigma must fit the 2.4% left at slow_cold and fast_hot; core and bias extracted, one-shot schematic with its drawn wiring | at most 0.008 | 0.007066 |  |  | 0.007066 (tt, sigma/mean of 10 samples) | 0.0009335 | met | extracted core and bias, one-shot with drawn wiring |
| dac_step: +- largest code-step error of the trim DAC, from its thirteen currents (base, seven segments, five bits) through the segment decode; trim DAC schematic with the drawn one-shot's extracted wiring, bias extracted | at most 0.5 LSB | 0.1241 | 0.1243 | 0.1243 | 0.1243 (fast_hot) | 0.3757 | met | schematic, with the drawn one-shot's extracted wiring as loads; extracted bias |
| dac_step_mismatch: +- largest code-step error of the trim DAC through the segment decode, every one of 10 fixed-seed mismatch samples; trim DAC schematic with the drawn one-shot's extracted wiring, bias extracted | at most 0.5 LSB | 10 samples, 0.1659 to 0.4355 |  |  | 0.4355 (tt sample 1) | 0.06452 | met | schematic, with the drawn one-shot's extracted wiring as loads; extracted bias |
| integrator_offset_mismatch: +- input offset of the integrator in place, mean of the two chopper states, every one of 10 fixed-seed mismatch samples; it enters the calibrated slope as Vos / 1.5 V; core and bias extracted, one-shot schematic with its drawn wiring | at most 0.5 mV | 10 samples, 0.007326 to 0.03388 |  |  | 0.03388 (tt sample 1) | 0.4661 | met | extracted core and bias; ramp comparator schematic |
| resistor_match_mismatch: abs(R_cal/R_in - 1) with the switches, every one of 10 fixed-seed mismatch samples; it enters the calibrated slope one for one; rsel schematic | at most 0.09 % | 10 samples, 0.01334 to 0.07076 |  |  | 0.07076 (tt sample 8) | 0.01924 | met | schematic |
| oneshot_ramp_start: +- C_os voltage when Q rises, worst of VDD 3.0, 3.3 and 3.6 V; one-shot schematic with its drawn wiring, bias extracted | at most 0.1 mV | 0.05717 | 0.05061 | 0.06357 | 0.06357 (fast_hot) | 0.03643 | met | one-shot schematic with its drawn wiring; extracted bias |
| oneshot_tos_per_volt: +- change of the one-shot period per volt of VDD, 3.0 to 3.6 V; one-shot schematic with its drawn wiring, bias extracted | at most 0.25 ns/V | 0.1162 | 0.115 | 0.1717 | 0.1717 (fast_hot) | 0.07829 | met | one-shot schematic with its drawn wiring; extracted bias |
| oneshot_delay: packet width less C_os V_TH / I_ramp at mid code; one-shot schematic with its drawn wiring, bias extracted | at most 15 ns | 12.15 | 12.57 | 10.86 | 12.57 (slow_cold) | 2.433 | met | one-shot schematic with its drawn wiring; extracted bias |
| oneshot_retrigger: Q pulses while TRIG is held high through the supply ramp and after it; one-shot schematic with its drawn wiring, bias extracted | at least 3 | 7 | 5 | 8 | 5 (slow_cold) | 2 | met | one-shot schematic with its drawn wiring; extracted bias |
| oneshot_no_overlap: time with P and PB both below half of VPH, over the whole bench; one-shot schematic with its drawn wiring, bias extracted | at most 0 ns | 0 | 0 | 0 | 0 (tt) | 0 | met | one-shot schematic with its drawn wiring; extracted bias |
| cal_mismatch: +- scale-factor error after calibration in every one of 10 fixed-seed mismatch samples, each with its own offsets, resistor ratio and DAC currents from the block benches; model with the calibration logic | at most 0.5 % | 10 samples, 0.01356 to 0.1556 |  |  | 0.1556 (tt sample 1) | 0.3444 | met | model (parameters: extracted core and bias, one-shot with drawn wiring) |
| cal_flag: cal_err raised by the calibration on the model with the corner's parameters (1 when raised) | at most 0 | 0 | 0 | 0 | 0 (tt) | 0 | met | model (parameters: extracted core and bias, one-shot with drawn wiring) |
| agree_codes: +- largest difference between model and transistors in frequency at codes 0 and 255, 75% FS (the trim bench's points), in % of reading; 0.1% is half the code step at code 200, where slow_cold calibrates, so model and transistors land on the same code or its neighbour; model against extracted core | at most 0.1 % | 0.01613 | 0.01933 | 0.01645 | 0.01933 (slow_cold) | 0.08067 | met | model against extracted core and bias, one-shot with drawn wiring |
| agree_transfer: +- largest difference between model and transistors in frequency at the transfer bench's five inputs, mid code, in % of the transistors' full-scale output; 0.05% FS is the share of the nonlinearity budget held by the terms that the model leaves out (OTA gain and settling, rppd voltage coefficient); model against extracted core | at most 0.05 % FS | 0.007339 | 0.0084 | 0.004615 | 0.0084 (slow_cold) | 0.0416 | met | model against extracted core and bias, one-shot with drawn wiring |
| logic_reset_registers: bits of the logic's registers (the search's phase, timer, probe, rounding, recount, kept_any, code and counts, the chopper's, the synchronisers', and the tracking loop's window, sums, quarter-code, step, LFSR and dither counter) unknown at their checks in reset, once after power-up and once in a reset asserted during bit 4's window; RTL in Icarus | at most 0 | 0 |  |  | 0 (tt) | 0 | met | RTL in Icarus |
| core_loop_pm: integrator phase margin of the worse chopper state, core alone with its bias; extracted core | at least 55 deg | 66 | 68.77 | 61.8 | 61.8 (fast_hot) | 6.801 | met | extracted core; bias and ramp comparator schematic |
| bias_startup: time from the start of a 10 us supply ramp until the bias current (IBRC and IRDAC, the later) stays within 1% of final, bias alone with its loads; extracted bias | at most 30 us | 8.594 | 9.1 | 8.151 | 9.1 (slow_cold) | 20.9 | met | extracted bias; trim DAC and ramp comparator schematic |
| oneshot_delay: packet width less C_os V_TH / I_ramp at mid code, mean of two pulses at the corner's supply; extracted one-shot | at most 15 ns | 13.45 | 14.25 | 12.31 | 14.25 (slow_cold) | 0.7471 | met | extracted one-shot; bias schematic |

<!-- END ROWS -->

## Curves

All curves below were drawn by `make plots` (doc/plots/make_plots.py): the transfer, start-up
and loop-gain curves from the CI run of dc20bf9, the model's curves from the records run on
2026-12-24 from the sources of commit dc20bf9. Each picture's title names its source.

![transfer](plots/transfer.png)

Transfer and endpoint nonlinearity at the five inputs of the row nonlinearity, mid code, through
1 kOhm, at the three corners (extracted core). The untrimmed scale differs between the corners
by the rppd and cap_cmim corners; calibration removes it.

![calibration sweep](plots/cal_sweep.png)

Scale error after calibration against the untrimmed error, from -20% to +20% in 0.02% steps,
with and without the rounding step, at tt and fast_hot (model, `make cal-sweep`; *Long records
of the model*, doc/records.md).

![model nonlinearity](plots/linmodel.png)

Endpoint nonlinearity of the model, 1024 inputs from 0.5 to 100% FS at each corner, mid code
(model, `make lin-sweep`): 0.00033% FS at worst (slow_cold), against the stretch row's 0.1%.

![start-up](plots/startup.png)

Bias start-up from a 10 us supply ramp (schematic): the bias current holds within 1% of its
final value from 7.9 us at worst (slow_cold), against 30 us.

![loop gain](plots/loop_gain.png)

Integrator loop gain in place, both chopper states (extracted core): 61.6 degrees at worst
(fast_hot, CH = 1), against 55.

## Noise and jitter (estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so these
figures are an estimate from .noise runs of the schematic (`make noise`, run on 2026-12-24 from the sources of commit dc20bf9): the
noise at the integrator output, source by source, with the packet sink in each state, weighted
by the comparator's gain and by the change of the noise over one period or one gate time, over
the integrator's slope. Not included: the one-shot's own noise (ramp mirrors, trim DAC, ramp
comparator), the output buffer, and noise below 1 Hz.

| vin | % FS | period jitter, ps rms (tt / slow_cold / fast_hot) | ppm of the period at tt | input noise of a 1 ms count, uV rms (tt / slow_cold / fast_hot) |
|---|---|---|---|---|
| 0.2 V | 10 | 2986 / 3100 / 2920 | 299 | 15.8 / 14.6 / 17.1 |
| 1.0 V | 50 | 535 / 570 / 505 | 267 | 28.8 / 28.8 / 27.9 |
| 2.0 V | 100 | 263 / 281 / 246 | 263 | 50.3 / 51.6 / 47.0 |

A 1 ms count at 0.5 MHz/V resolves 2.0 mV a count, so its quantisation (at most 1.0 mV rms)
stands well above this noise. The packet sink and its bias share most of the 1 ms noise near
full scale, the OTA most of it at 10% FS (`make noise` prints the share of each source).

## Layout

![core layout](plots/core.png)
![one-shot layout](plots/oneshot.png)
![bias layout](plots/bias.png)

The pictures are drawn by `make layout-plot` from the GDS that `make layout` writes; each block
is drawn by a Magic script on the kit's device generators.

| block | script | size | matching |
|---|---|---|---|
| core | `layout/core.tcl` | 267 x 365 um (97,470 um2) | sink mirror common-centroid in eighths on four rows with a dummy at each row end; OTA pair and comparator pair split A B B A; the 42 rppd units of R_in, R_cal and their two dummies interleaved in one row |
| one-shot | `layout/oneshot.tcl` | 166,520 um2 (signoff's area figure, CI run of a0f7df7) | the trim DAC's unit sources in one common-centroid array, the seven segments interleaved, the bits' units spread, the reference device in the centre, a ring of dummy units; the ramp comparator's pair split A B B A beside C_os; the latch, discharge switch and steering gates in the delay path's row |
| bias | `layout/bias.tcl` | 329 x 271 um | reference diodes common-centroid with their outputs; loop amplifier's pair and load split A B B A; R_B's four units in a row with a dummy at each end |

The one-shot's array leaves its lower left quarter empty: the first cut packs the rows from the
right, next to their spine column, and is not yet compacted. Each block passes the kit's DRC
decks, LVS against its schematic, extraction and its LEF check in its own configuration
(`signoff/core.toml`, `signoff/oneshot.toml`, `signoff/bias.toml`; SIGNOFF PASS for each in the CI run of a0f7df7), with one
row on the block alone there: core_loop_pm, oneshot_delay and bias_startup.

## Views

| view | where | made by |
|---|---|---|
| transistor netlists, one block a file | `spice/` | hand-written |
| layouts (GDS) and abstracts (LEF) of the core, one-shot and bias | build/layout/{core,oneshot,bias}.gds and .lef | `make layout` (not committed) |
| extracted blocks, as simulated in the converter | build/extracted/{core,bias}.merged.spice | `make layout`: `signoff extract` on each block's configuration, then `layout/merge.py` (not committed) |
| the one-shot as simulated in the converter: its schematic with the drawn block's per-net wiring | build/views/oneshot.wired.spice | `make layout`: `layout/wired_view.py` from `spice/oneshot.spice`, its children and `spice/oneshot_wires.spice` (not committed) |
| real-number model | `model/mocvf_model.sv` | hand-written; parameters from `meas/params.py` at each corner |
| calibration logic | `rtl/mocvf_cal.sv`, flow in `flow/` | hand-written; routed by `make flow` |
| benches | `benches/`, `tb/` | hand-written |

## The matching frequency-to-voltage converter (fvc), first cut

The fvc turns the pulse train back into a voltage on the receiving chip: VOUT = VREF + f /
(0.5 MHz/V), 0.8 to 2.8 V for 0 to 1 MHz, into 20 pF and 100 kOhm. It reuses mocvf's OTA,
packet sink, input comparator, one-shot, bias and level shifters unchanged, with four blocks of
its own: the edge latch, R_f || C_f with R_cal and their switches (rfb), a gain-2 Sallen-Key
filter near 3 kHz and the output amplifier referred to VREF. In calibration (SEL_CAL high) it is
a mocvf: R_f opens, R_cal takes VCAL and the input comparator fires the one-shot, so mocvf's
calibration logic, unchanged, trims it against the receiving chip's own clock. Its rows are the
project's own (`signoff/fvc.toml`); the specification locks none of them. This is a first cut:
the whole fvc on transistors has no bench yet, and no block of it is drawn (Open items).

Pins: VDD, VDDD, VSS, VREF, FIN (1.2 V logic, rising edges count, widths from 20 ns to the
period less 20 ns), VCAL (VREF + 1.5 V), SEL_CAL, CHOP, TRIM[7:0] as on mocvf; VOUT; QOUT (the
one-shot's Q at VDDD, for the calibration logic); OVR (VDDD: the latest FIN edge found the
one-shot busy, in its packet or its recovery).

Figures of the CI run of a0f7df7 (`signoff run signoff/fvc.toml`), at tt / slow_cold / fast_hot;
"schematic" is the block's schematic with estimated wire loads, with mocvf's extracted bias and
the one-shot's schematic with the drawn one-shot's wiring; "model" is the fvc's model with
parameters from block benches at the corner:

| row | limit | tt | slow_cold | fast_hot | netlist |
|---|---|---|---|---|---|
| fvc_gain_error: gain error after calibration, 10 to 100% FS endpoints | +-0.5% | 0.267% | 0.201% | 0.116% | model |
| fvc_cal_flag: cal_err raised | 0 | 0 | 0 | 0 | model |
| fvc_settling: VOUT to 0.1% of a 10 to 90% FS step of FIN | 2000 us | 524 | 629 | 432 | model |
| fvc_link_gain: calibrated link gain against 1, worst of the two crossings | +-1% | 0.359% | | | model |
| fvc_filter_settle: filter and amplifier to 0.1% of a 0.9 to 1.7 V step | 2000 us | 520 | 623 | 430 | schematic |
| fvc_vout_pm: output amplifier's phase margin in place, worst of three inputs | 55 deg | 73.3 | 76.4 | 69.5 | schematic |
| fvc_vout_reach: VOUT at the top of the sweep (ideal 3.1 V) | 2.9 V | 3.100 | 2.998 | 3.100 | schematic |
| fvc_vout_offset: systematic offset of the gain-2 amplifier | +-1 mV | 0.0594 | 0.0357 | 0.148 | schematic |
| fvc_width_20ns_high / _low: edges lost at 1 MHz, 20 ns pulses | 0 | 0 | 0 | 0 | schematic |
| fvc_wide_once: packets beyond the edges with FIN held high | 0 | 0 | 0 | 0 | schematic |
| fvc_ovr_quiet: OVR at 1.1 MHz | 0 | 0 | 0 | 0 | schematic |
| fvc_ovr_flag: OVR at 2.5 MHz | 1 | 1 | 1 | 1 | schematic |
| fvc_back_to_back: packet rate with FIN at 2.5 MHz | 1.3 MHz | 1.68 | 1.45 | 1.92 | schematic |
| fvc_rate_rises: packet rate at 3 MHz over that at 2.5 MHz | 0.99 | 0.999997 | 0.999999 | 0.999997 | schematic |
| fvc_sel_ignores_fin: packets from FIN while SEL_CAL is high | 0 | 0 | 0 | 0 | schematic |

The model's calibration (codes 137, 211 and 73 at tt, slow_cold and fast_hot; the gain before trim +2.0%, +20.8% and -14.1%, after it -0.27%, -0.20% and -0.12%) and the crossed link (mocvf at slow_cold into the fvc at fast_hot: 0.709 untrimmed, 0.9984 calibrated; the reverse: 1.404 and 0.9964) are printed by
`meas/fvc_model.py` in the same run. The filter's f0 and Q are 3.06 kHz and 0.684 at tt, 2.55 kHz at slow_cold and 3.69 kHz at fast_hot (the fvc's block deck); R_f and R_cal keep
2 R_f / R_cal at 1 to within their units' mismatch, since their switches scale with them.

Its open items stand in `signoff/pending` (fvc_whole_benches, fvc_untrimmed_gain,
fvc_mismatch, fvc_drawn_integrator): the whole fvc's transistor benches (half scale, the
endpoint nonlinearity, the ripple, the sweep to 3 MHz on the whole fvc, the trim span, supply
sensitivity, power, the integrator's loop in both modes, the calibration-mode conversion and the
start-up in the fvc) are not built; the fvc's untrimmed gain at slow_cold is +20.8% on the
model, outside the plan's +-20%, because it is the inverse of mocvf's centred scale; no mismatch
run exists (the output amplifier's random offset was about 1.3 mV sigma at VOUT in scratch runs,
which calibration does not reach); nothing of the fvc is drawn.

The planted fault edge_clear_level (the latch's clear taken from Q's level, so edges arriving
during a packet are lost) is caught by fvc_rate_rises in the same run.

## Open items

These stand in `signoff/pending`, which CI prints:

- drift_held (stretch): with the code held after a 27 C calibration the scale drifts by -210
  and -281 ppm/C (model, CI run of a0f7df7), against 100 ppm/C, from rppd's temperature
  coefficient, the mirrors and the one-shot (design review R6); the macro runs with tracking on,
  under which the row drift is met (3.6 ppm/C).
- crossings_scale: the untrimmed scale leaves the +-20% window at three crossings of passives
  against transistors (0.395 to 0.608 MHz/V, core and bias extracted, one-shot schematic with
  its drawn wiring, `make crossings` outside CI on e45b0b8, 2026-12-26, *Crossings of the
  operating range*); the trim reaches 0.5 MHz/V at each. The untrimmed scale also fails at ff with bcs passives,
  -40 C (above 0.6 MHz/V at 3.0 and 3.6 V), which `make crossings` does not run; the trim
  reaches 0.5 MHz/V there.
- unpowered_op: with VCAL live while VDD and VREF are 0 V, some inner nodes are held only by
  leakage, and a transient's operating point there is numerically undefined at -40 C; the
  benches bring VCAL up with the reference, and the circuit is not mended.
- kit_rule_scripts: the project writes no script of its own for the kit's LU.b and wide-metal
  spacing rules; the kit's decks that signoff runs hold them.
- oneshot_extracted: on the drawn one-shot's extraction the one-shot bench misses
  oneshot_ramp_start and oneshot_tos_per_volt (0.135 mV and 1.01 ns/V at tt in a dev run,
  against 0.057 mV and 0.11 ns/V on the schematic with the drawn per-net wiring); the converter
  simulates that schematic with the drawn wiring until the cause is found and mended.
- dac_stack_settling: the drawn trim DAC's sub-unit stacks settle over about 15 us after
  power-up, moving the DAC's current by up to 0.2%; drawing each stack's units side by side is
  not done.
- layout_level_shifters, layout_macro_top: the level shifters, the output driver and the macro
  top (placement, straps, pins, the macro's LEF) are not drawn.
- The fvc's open items (section The matching frequency-to-voltage converter).
