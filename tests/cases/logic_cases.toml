# Cases of the calibration logic's self-checking bench (python3 -m meas.model logic).
# Every case starts from the model parameters that the block benches give at the corner, then
# applies its own overrides. The untrimmed scale is placed by scaling C_os V_TH through the
# model's own equation. Every case is also checked for cal_done, the cycle count, VIN
# reselected, and CHOP toggling every CHOP_HALF cycles (the logic's own parameter) in
# calibration and in operation, or parked low in operation where the case sets chop_run = 0.
# The check in operation was 'CHOP back low' before the logic chopped in operation; it
# changed with that design change, and no other expectation did.

[[case]]
name = "nominal"
about = "the block benches' parameters as they are"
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
[[case]]
name = "chopped_gates"
mode = "chopped"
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
about = "as chopped_gates with chop_run = 0: the cost of parking, then chop_run rises and CHOP restarts"
chop_run = 0
params = { vos_ch0_v = 0.0054, vos_ch1_v = -0.0054 }
inputs_pct = [10, 50, 100]
gates = [[0.0, 1.0], [0.3, 1.0], [0.55, 1.0], [0.8, 1.0], [0.3, 1.37]]
expect = { cal_err = 0, code = "nearest", gate_residual_min_mv = 4.9, gate_residual_max_mv = 5.9, chop_resume_clean = true }

[[case]]
name = "chopped_gates_corner"
mode = "chopped"
about = "the corner's own per-state offsets from the block benches; each gate's reading with the mean offset"
inputs_pct = [10, 50, 100]
gates = [[0.0, 1.0], [0.3, 1.0], [0.55, 1.0], [0.8, 1.0], [0.3, 1.37]]
expect = { cal_err = 0, code = "nearest", gate_total_max_mv = 0.5, chop_stop_max_cycles = 3, chop_resume_clean = true }
