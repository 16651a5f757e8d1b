# Cases of the calibration logic's self-checking bench (python3 -m meas.model logic).
# Every case starts from the model parameters that the block benches give at the corner, then
# applies its own overrides. The untrimmed scale is placed by scaling C_os V_TH through the
# model's own equation. Every case is also checked for cal_done, the cycle count, VIN
# reselected, and CHOP toggling every CHOP_HALF cycles (the logic's own parameter) in
# calibration and in operation, or parked low in operation where the case sets chop_run = 0.
# The check in operation was 'CHOP back low' before the logic chopped in operation; it
# changed with that design change, and no other expectation did. The cases of the search and
# of the chopper end their checks at cal_done or read gates in operation, so they run the logic
# with a tracking window of 2^13 pulses (its reference window takes 11 ms in place of 175 ms);
# the nominal case and the tracking cases at fractions of the clock run the product's 2^17.

[[case]]
name = "nominal"
about = "the block benches' parameters as they are, with the product's reference window of 2^17 pulses"
track_log2 = 17
expect = { cal_err = 0, code = "nearest", sf_err_max_pct = 0.5 }

# Chopped rounding window. At fast_hot the untrimmed scale is about +18%, so the search ends
# near code 67, where one code is 0.30%, about 4.7 counts. The target is put 0.9 code above 67
# and the integrator offset follows CHOP with 4.8 mV, the worst of the first cut's mismatch
# samples, which moves an unchopped count by about 4.9 counts.
[[case]]
name = "offset_follows_chop_plus"
about = "V_os +4.8 mV with CHOP low, -4.8 mV with CHOP high; target 0.9 code above 67"
place_code = 67.9
params = { vos_ch0_v = 0.0048, vos_ch1_v = -0.0048 }
expect = { cal_err = 0, code = "placed+1", sf_err_max_pct = 0.5 }

[[case]]
name = "offset_follows_chop_minus"
about = "V_os -4.8 mV with CHOP low, +4.8 mV with CHOP high; target 0.9 code above 67"
place_code = 67.9
params = { vos_ch0_v = -0.0048, vos_ch1_v = 0.0048 }
expect = { cal_err = 0, code = "placed+1", sf_err_max_pct = 0.5 }

# Analog start after the reset. The converter gives no pulse until 32 us after power-up: the
# start-up row's 30 us limit (the start-up bench's worst corner settles in 7.9 us) and 2 us for
# the integrator; the reset is released at 0.5 us, while the supply still ramps.
[[case]]
name = "late_analog_start"
about = "reset released at 0.5 us, first pulse possible at 32 us"
reset_us = 0.5
analog_start_us = 32
expect = { cal_err = 0, code = "nearest", sf_err_max_pct = 0.5 }

[[case]]
name = "vcal_open"
about = "the calibration pin left open: a source of 1e15 Ohm"
params = { r_source_cal_ohm = 1e15 }
expect = { cal_err = 1 }

# Untrimmed errors across the trim range (about -33% to +33% of the mid code)
[[case]]
name = "untrimmed_minus_20"
untrimmed_pct = -20
expect = { cal_err = 0, code = "nearest", sf_err_max_pct = 0.5 }

[[case]]
name = "untrimmed_minus_12"
untrimmed_pct = -12
expect = { cal_err = 0, code = "nearest", sf_err_max_pct = 0.5 }

[[case]]
name = "untrimmed_minus_5"
untrimmed_pct = -5
expect = { cal_err = 0, code = "nearest", sf_err_max_pct = 0.5 }

[[case]]
name = "untrimmed_plus_5"
untrimmed_pct = 5
expect = { cal_err = 0, code = "nearest", sf_err_max_pct = 0.5 }

[[case]]
name = "untrimmed_plus_12"
untrimmed_pct = 12
expect = { cal_err = 0, code = "nearest", sf_err_max_pct = 0.5 }

[[case]]
name = "untrimmed_plus_20"
untrimmed_pct = 20
expect = { cal_err = 0, code = "nearest", sf_err_max_pct = 0.5 }

# Beyond the trim range the search ends at a limit code and must say so
[[case]]
name = "untrimmed_plus_50"
about = "too fast even at code 0"
untrimmed_pct = 50
expect = { cal_err = 1, code = 0 }

[[case]]
name = "untrimmed_minus_30"
about = "too slow even at code 255"
untrimmed_pct = -30
expect = { cal_err = 1, code = 255 }

# Partial windows. The untrimmed scale is put 16% high, so bit 7's window should clear its bit.
# A window that counts for only part of its time keeps the bit instead, every lower bit clears
# and the search ends near code 128 with the whole error. Only the final code's own window can
# show it. Bit 7's window runs from about 144.5 to 2192.5 us after the reset's release.
[[case]]
name = "late_start_700us"
about = "untrimmed +16%; reset released at 1 us, the converter powered at 701 us, so its first pulse comes 700 us after the release and bit 7's window counts about 73% of its time"
untrimmed_pct = 16
reset_us = 1
analog_start_us = 701
expect = { cal_err = 1 }

[[case]]
name = "dropout_in_bit7"
about = "untrimmed +16%; the converter unpowered for 716.8 us (35% of a window) from 800 us after the release, inside bit 7's window"
untrimmed_pct = 16
dropout_at_us = 800
dropout_us = 716.8
expect = { cal_err = 1 }

# A short window near the target. At +2% untrimmed a bit-7 window that misses its first 46 us
# counts about 1531, keeps bit 7, every lower bit clears and the rounding keeps 128: the kept
# count is within 8 of 1536 while the code is 2% off. The final code's window counts about 1567.
[[case]]
name = "bit7_misses_46us"
about = "untrimmed +2%; reset released at 1 us, the converter powered at 191.5 us, 46 us into bit 7's window"
untrimmed_pct = 2
reset_us = 1
analog_start_us = 191.5
expect = { cal_err = 1 }

# Reset during the search. Bit 4's window runs from about 6336.5 to 8384.5 us after the
# release; the outputs are read while the second reset holds, and the cycle count starts again
# at its release.
[[case]]
name = "reset_mid_search"
about = "reset asserted again 7000.1 us after the release, inside bit 4's window, for 2 us: the search starts over from code 128"
rerst_at_us = 7000.1
rerst_us = 2
expect = { cal_err = 0, code = "nearest", sf_err_max_pct = 0.5, figures = { restarts = 1, rerst_trim = 128, rerst_sel_cal = 1, rerst_chop = 0, rerst_cal_done = 0, rerst_cal_err = 0 } }

# Exact counts. In these cases FOUT comes from the bench's own pulse source, not from the model:
# a periodic train of 8192 / N(code) clock cycles, N(code) = count_base + count_slope
# (code - count_code), 2 cycles high, whose edges never meet a clock edge, so that every window
# counts exactly N(code) (source_misses counts the windows that did not). The search's result
# before the rounding step (code_truncated) shows the decision at exactly 1536.
[[case]]
name = "exact_1536_keeps"
mode = "exact"
about = "N(code) = 1536 + 5 (code - 100): bit 2's window at code 100 counts exactly 1536 and keeps its bit, so the search itself ends at 100"
count_base = 1536
count_slope = 5
count_code = 100
expect = { cal_err = 0, code = 100, code_truncated = 100, figures = { source_misses = 0, final_count = 1536 } }

[[case]]
name = "exact_1536_keeps_bit0"
mode = "exact"
about = "N(code) = 1536 + 5 (code - 101): bit 0's window at code 101 counts exactly 1536 and keeps its bit; the rounding window at 102 counts 1541"
count_base = 1536
count_slope = 5
count_code = 101
expect = { cal_err = 0, code = 101, code_truncated = 101, figures = { source_misses = 0, final_count = 1536 } }

[[case]]
name = "exact_tie_bit0_cleared"
mode = "exact"
about = "N(code) = 1530 + 12 (code - 100): 1530 at 100 and 1542 at 101, both 6 from 1536; bit 0's cleared window at 101 is the count at c + 1 and the tie keeps c = 100"
count_base = 1530
count_slope = 12
count_code = 100
expect = { cal_err = 0, code = 100, code_truncated = 100, figures = { source_misses = 0, final_count = 1530 } }

[[case]]
name = "exact_tie_rounding_window"
mode = "exact"
about = "N(code) = 1530 + 12 (code - 101): 1530 at 101 and 1542 at 102; bit 0 is kept, the rounding window at 102 ties and keeps c = 101"
count_base = 1530
count_slope = 12
count_code = 101
expect = { cal_err = 0, code = 101, code_truncated = 101, figures = { source_misses = 0, final_count = 1530 } }

# The final count's limit of 8: the nearest code counts 8 from 1536, then 9
[[case]]
name = "exact_final_8_off"
mode = "exact"
about = "N(code) = 1528 + 17 (code - 102): the search ends at 102, whose window counts 1528, within 8 of 1536"
count_base = 1528
count_slope = 17
count_code = 102
expect = { cal_err = 0, code = 102, code_truncated = 102, figures = { source_misses = 0, final_count = 1528 } }

[[case]]
name = "exact_final_9_off"
mode = "exact"
about = "N(code) = 1527 + 19 (code - 102): the search ends at 102, whose window counts 1527, 9 from 1536; every window counts 768 or more"
count_base = 1527
count_slope = 19
count_code = 102
expect = { cal_err = 1, code = 102, code_truncated = 102, figures = { source_misses = 0, final_count = 1527 } }

# Chopped conversion. After cal_done the logic goes on inverting CHOP every CHOP_HALF cycles.
# The integrator's offset is +5.4 mV with CHOP low and -5.4 mV with CHOP high, the worst
# per-state offset of the mismatch samples. Each input is read through gates that start a
# chosen fraction of a chop period after a toggle (1.37 ms is no whole number of periods
# either). A gate's mean frequency over whole periods, first to last rising edge, is referred
# to the input through the model's own chop-mean frequency and slope at that input; the figure
# holds the gate's unequal share of the two states and the slip at each toggle.
# These cases run with track_run = 0, so that the trim holds one whole code: with tracking on,
# the logic's code dither adds a zero-mean noise to every gate (about 0.02% of reading rms in a
# 1 ms gate at full scale), which the case chopped_gates_tracking shows, and which would hide the
# chopper's deterministic residual that these cases measure.
[[case]]
name = "chopped_gates"
mode = "chopped"
track_run = 0
about = "per-state offsets +-5.4 mV; inputs 10, 50 and 100% FS; gates of 1 ms at 0, 0.3, 0.55 and 0.8 chop period after a toggle and one of 1.37 ms at 0.3; then chop_run falls and rises again"
params = { vos_ch0_v = 0.0054, vos_ch1_v = -0.0054 }
inputs_pct = [10, 50, 100]
gates = [[0.0, 1.0], [0.3, 1.0], [0.55, 1.0], [0.8, 1.0], [0.3, 1.37]]
expect = { cal_err = 0, code = "nearest", gate_residual_max_mv = 0.5, chop_stop_max_cycles = 3, chop_resume_clean = true }

# With chop_run = 0 from reset the calibration still chops, then CHOP stays low and every gate
# carries the CHOP-low offset. The case expects 5.4 mV within the 0.5 mV of a chopped gate, so
# that a chopper that never parks fails it.
[[case]]
name = "parked_gates"
mode = "chopped"
track_run = 0
about = "as chopped_gates with chop_run = 0: the cost of parking, then chop_run rises and CHOP restarts"
chop_run = 0
params = { vos_ch0_v = 0.0054, vos_ch1_v = -0.0054 }
inputs_pct = [10, 50, 100]
gates = [[0.0, 1.0], [0.3, 1.0], [0.55, 1.0], [0.8, 1.0], [0.3, 1.37]]
expect = { cal_err = 0, code = "nearest", gate_residual_min_mv = 4.9, gate_residual_max_mv = 5.9, chop_resume_clean = true }

[[case]]
name = "chopped_gates_corner"
mode = "chopped"
track_run = 0
about = "the corner's own per-state offsets from the block benches; each gate's reading with the mean offset"
inputs_pct = [10, 50, 100]
gates = [[0.0, 1.0], [0.3, 1.0], [0.55, 1.0], [0.8, 1.0], [0.3, 1.37]]
expect = { cal_err = 0, code = "nearest", gate_total_max_mv = 0.5, chop_stop_max_cycles = 3, chop_resume_clean = true }

# The same gates with tracking on, as the macro runs by default. The dither draws one of nine
# codes around the mean every 4 pulses (2.3 codes rms, 0.25% of period a code near code 137),
# so a gate of G holding G f pulses reads with 2 x 0.25% x 2.3 / sqrt(G f) rms of its own: at
# full scale and 1 ms 0.036% (0.73 mV), at 10% FS 0.11% of 0.2 V (0.23 mV). The bound is the
# chopper's 0.5 mV and three times that noise at full scale.
[[case]]
name = "chopped_gates_tracking"
mode = "chopped"
about = "as chopped_gates, with tracking on: the chopper's residual and the dither's noise together"
params = { vos_ch0_v = 0.0054, vos_ch1_v = -0.0054 }
inputs_pct = [10, 50, 100]
gates = [[0.0, 1.0], [0.3, 1.0], [0.55, 1.0], [0.8, 1.0], [0.3, 1.37]]
expect = { cal_err = 0, code = "nearest", gate_residual_max_mv = 2.7, chop_stop_max_cycles = 3, chop_resume_clean = true }

# TRACKING IN OPERATION
# After cal_done the logic sums FOUT's high time over windows of 2^TRACK_LOG2 pulses and steps
# the trim toward the sum of the reference window, taken on VCAL at the calibrated code. The
# bench reads, at each window's end, the window's sum against FOUT's true high time summed pulse
# by pulse from the model's edges, and the endpoint scale (10 to 100% FS) that a receiver reads
# at the logic's quarter-code, averaged over the dither, against the calibrated scale at 27 C.
# The ramps interpolate the model's parameters between the block-bench sets at 27 C and at the
# ramp's end. To fit a ramp of 14 to 24 windows into the bench they run the logic with shorter
# windows than the product's 2^17 pulses: 2^14 at full scale, 2^13 at half and 2^12 at 10% FS
# (16, 16 and 41 ms), whose sums are 2.8, 4 and 5.7 times as noisy; the reference window
# shortens with them, so from the end of the settling windows the scale is judged against the
# settled scale at 27 C. The bounds: during a ramp the scale stays within two code steps (0.6%
# where the corners calibrate: one step of lag and one of noise at these windows), and after
# it within one code step (0.3%).
[[case]]
name = "track_ramp_hot_100"
mode = "track"
about = "27 to 125 C over 24 windows at full scale, 8 windows held"
track_log2 = 14
track_pct = 100
ramp_to_c = 125
settle_windows = 3
ramp_windows = 24
hold_windows = 8
expect = { cal_err = 0, cal_err_end = 0, track_err_worst_max_pct = 0.6, track_err_end_max_pct = 0.3, track_err_held_min_pct = 1.0 }

[[case]]
name = "track_ramp_hot_50"
mode = "track"
about = "27 to 125 C over 24 windows at half scale, 8 windows held"
track_log2 = 13
track_pct = 50
ramp_to_c = 125
settle_windows = 3
ramp_windows = 24
hold_windows = 8
expect = { cal_err = 0, cal_err_end = 0, track_err_worst_max_pct = 0.6, track_err_end_max_pct = 0.3, track_err_held_min_pct = 1.0 }

[[case]]
name = "track_ramp_hot_10"
mode = "track"
about = "27 to 125 C over 24 windows at 10% of full scale, 8 windows held"
track_log2 = 12
track_pct = 10
ramp_to_c = 125
settle_windows = 3
ramp_windows = 24
hold_windows = 8
expect = { cal_err = 0, cal_err_end = 0, track_err_worst_max_pct = 0.6, track_err_end_max_pct = 0.3, track_err_held_min_pct = 1.0 }

[[case]]
name = "track_ramp_cold_100"
mode = "track"
about = "27 to -40 C over 14 windows at full scale, 8 windows held"
track_log2 = 14
track_pct = 100
ramp_to_c = -40
settle_windows = 3
ramp_windows = 14
hold_windows = 8
expect = { cal_err = 0, cal_err_end = 0, track_err_worst_max_pct = 0.6, track_err_end_max_pct = 0.3, track_err_held_min_pct = 1.0 }

[[case]]
name = "track_ramp_cold_50"
mode = "track"
about = "27 to -40 C over 14 windows at half scale, 8 windows held"
track_log2 = 13
track_pct = 50
ramp_to_c = -40
settle_windows = 3
ramp_windows = 14
hold_windows = 8
expect = { cal_err = 0, cal_err_end = 0, track_err_worst_max_pct = 0.6, track_err_end_max_pct = 0.3, track_err_held_min_pct = 1.0 }

[[case]]
name = "track_ramp_cold_10"
mode = "track"
about = "27 to -40 C over 14 windows at 10% of full scale, 8 windows held"
track_log2 = 12
track_pct = 10
ramp_to_c = -40
settle_windows = 3
ramp_windows = 14
hold_windows = 8
expect = { cal_err = 0, cal_err_end = 0, track_err_worst_max_pct = 0.6, track_err_end_max_pct = 0.3, track_err_held_min_pct = 1.0 }

# Simple fractions of the clock, with the model's period jitter, in the product's own windows
# of 2^17 pulses: without the dither the sum scatters by -0.5 to +1.5% here. The input is set
# so that the dithered mean frequency is 500 or 800 kHz. Each window's sum, and the reference
# window's on VCAL at 750 kHz, must lie within 0.05% of the true high time (twice the true high
# time over the clock period: the sum counts half-cycles).
[[case]]
name = "track_fraction_500k"
mode = "track"
about = "FOUT at 500 kHz, an eighth of the clock, for 4 windows of 2^17 pulses"
track_hz = 500000
settle_windows = 1
hold_windows = 3
expect = { cal_err = 0, cal_err_end = 0, window_err_max_pct = 0.05, ref_err_max_pct = 0.05 }

[[case]]
name = "track_fraction_800k"
mode = "track"
about = "FOUT at 800 kHz, a fifth of the clock, for 4 windows of 2^17 pulses"
track_hz = 800000
settle_windows = 1
hold_windows = 3
expect = { cal_err = 0, cal_err_end = 0, window_err_max_pct = 0.05, ref_err_max_pct = 0.05 }

# Events in a window. FOUT's high time does not depend on the input, so a step from full scale
# to 20% in the middle of a window leaves the sum as it was: no window is discarded and the
# code moves by at most a quarter step a window on noise. A pause near zero (0.02% FS, a pulse
# every 10 ms) leaves no edge for 1 ms: the window restarts, a new baseline is taken, and the
# code does not move on the pause.
[[case]]
name = "track_input_step"
mode = "track"
about = "full scale, then 20% FS from the middle of a window; 2^13-pulse windows"
track_log2 = 13
track_pct = 100
step_to_pct = 20
settle_windows = 3
hold_windows = 4
expect = { cal_err = 0, cal_err_end = 0, track_discarded_max = 0, track_err_worst_max_pct = 0.3 }

[[case]]
name = "track_input_near_zero"
mode = "track"
about = "full scale, then 0.02% FS for 5 ms from the middle of a window, then full scale again; 2^13-pulse windows"
track_log2 = 13
track_pct = 100
zero_us = 5000
settle_windows = 3
hold_windows = 4
expect = { cal_err = 0, cal_err_end = 0, track_restarts_min = 1, track_err_worst_max_pct = 0.3 }

# Over range: at 140% FS (1.4 MHz) FOUT's low time, about 210 ns, is shorter than a clock, so
# the synchronised FOUT merges pulses: every window holds a pulse 4 cycles high, is discarded,
# and the code stays.
[[case]]
name = "track_over_range"
mode = "track"
about = "140% FS for 4 windows of 2^13 pulses"
track_log2 = 13
track_pct = 140
settle_windows = 1
hold_windows = 4
expect = { cal_err = 0, cal_err_end = 0, track_discarded_min = 4, track_steps_max = 0, code_moved = false }

# track_run = 0: the nearest whole code holds through the hot ramp, and the scale drifts as the
# held code's does (about -3% at 125 C).
[[case]]
name = "track_off_hot"
mode = "track"
about = "track_run = 0, 27 to 125 C over 24 windows' time at full scale"
track_log2 = 13
track_run = 0
track_pct = 100
ramp_to_c = 125
settle_windows = 0
ramp_windows = 24
hold_windows = 0
expect = { cal_err = 0, cal_err_end = 0, code_moved = false, track_err_held_min_pct = 2.0 }

# A code driven to its limit: the calibration placed near code 245, then the hot ramp asks for
# about 15 codes more than the tracking range's top (mean code 250) allows.
[[case]]
name = "track_code_limit"
mode = "track"
about = "calibrated near code 245, then 27 to 125 C over 24 windows at full scale"
place_code = 245.4
track_log2 = 13
track_pct = 100
ramp_to_c = 125
settle_windows = 3
ramp_windows = 24
hold_windows = 4
expect = { cal_err = 0, cal_err_end = 1 }
