# Long records of the model

These records run outside CI as make targets. Each one first runs the model's block benches
(`meas/params.py`: the extracted core, the other blocks as schematics) at its corner, then the
calibration logic and the real-number model in Icarus. Both runs were made on 2026-12-24 from
the sources of commit dc20bf9 (8 cores); the figures are the model's.

The model carries the terms listed in the *mocvf datasheet*, Function: path resistances,
offsets and leakage by chopper state, the trim DAC's 13 currents, C_os V_TH, t_d, the restart
time, the packet charge against the time since the last packet, C_int and the input
comparator. It leaves out the OTA's finite gain and settling, rppd's voltage coefficient, the
one-shot's and the bias's supply dependence, noise and jitter, and the output shifter's delays,
so the records below show the calibration logic and the model's own arithmetic, not the
circuit's nonlinearity; the agreement bench compares the two in CI.

## Calibration over the untrimmed error (`make cal-sweep SWEEP_CORNERS=tt,fast_hot`)

The untrimmed scale was placed from -20% to +20% of 0.5 MHz/V in 0.02% steps (2001 points) by
scaling C_os V_TH through the model's equation, with every other parameter from the block
benches at the corner. Each point runs the whole search and then reads the endpoint scale of
the input path (10 to 100% FS) at the final code and at the search's own result before the
rounding step.

| corner | step | worst scale error | where |
|---|---|---|---|
| tt | with the rounding step | +0.190% | untrimmed +15.44%, code 76 |
| tt | without it (truncated search) | -0.321% | untrimmed +18.00%, code 67 |
| fast_hot | with the rounding step | +0.178% | untrimmed +14.74%, code 78 |
| fast_hot | without it (truncated search) | -0.326% | untrimmed +17.28%, code 69 |

No point raised cal_err at either corner. The 0.5% limit of the specification holds with 0.31
points to spare after rounding, while truncation alone would take about 0.32% of it near the
top of the range (design review R2). The runs took 4119 and 4115 CPU seconds (6 workers
each). The sweeps' tables are build/cal_sweep/sweep_tt.csv and sweep_fast_hot.csv, which are
not committed; the datasheet's curve is drawn from them.

## Linearity of the model (`make lin-sweep`)

1024 inputs from 0.5 to 100% FS at mid code, through the 1 kOhm source, at each corner.

| corner | endpoint nonlinearity |
|---|---|
| tt | 0.00014% FS |
| slow_cold | 0.00033% FS |
| fast_hot | 0.00019% FS |

The three corners took 120, 139 and 115 CPU seconds.

The model's packet charge follows the packet-path runs, whose charge changes by less than
2e-5 between 0.75 us and 20 us after the last packet, so its bow stays far below the
transistors' (0.0042% FS worst of five inputs in the CI run of dc20bf9).
