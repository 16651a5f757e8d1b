# Cases of the calibration logic's self-checking bench (python3 -m meas.model logic).
# Every case starts from the model parameters that the block benches give at the corner, then
# applies its own overrides. The untrimmed scale is placed by scaling C_os V_TH through the
# model's own equation. Every case is also checked for cal_done, the cycle count, VIN reselected
# and CHOP back low.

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
