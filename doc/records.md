# Long records of the model

These records run outside CI as make targets. Each one first runs the model's block benches
(`meas/params.py`: the extracted core, the other blocks as schematics) at its corner, then the
calibration logic and the real-number model in Icarus. Both runs were made on 2026-12-24 from
the sources of commit 6ad20d4; the figures are the model's.

## Calibration over the untrimmed error (`make cal-sweep`)

The untrimmed scale was placed from -20% to +20% of 0.5 MHz/V in 0.02% steps (2001 points) by
scaling C_os V_TH through the model's equation, with every other parameter from the block
benches at tt. Each point runs the whole search and then reads the endpoint scale of the input
path (10 to 100% FS) at the final code and at the search's own result before the rounding step.

| | worst scale error | where |
|---|---|---|
| with the rounding step | +0.190% | untrimmed +15.44%, code 76 |
| without it (truncated search) | -0.321% | untrimmed +18.00%, code 67 |

No point raised cal_err. The 0.5% limit of the specification holds with 0.31 points to spare
after rounding, and truncation alone would already take 0.32% of it at the fast corner's code
(design review R2). The run took 4243 CPU seconds (6 workers). The sweep's table is
build/cal_sweep/sweep_tt.csv, which is not committed.

## Linearity of the model (`make lin-sweep`)

1024 inputs from 0.5 to 100% FS at mid code, through the 1 kOhm source, at each corner.

| corner | endpoint nonlinearity |
|---|---|
| tt | 0.00014% FS |
| slow_cold | 0.00033% FS |
| fast_hot | 0.00019% FS |

The model's packet charge follows the packet-path runs, whose charge changes by less than
2e-5 between 0.75 us and 20 us after the last packet, so its bow stays far below the
transistors' (0.0041% FS worst of five inputs in CI).
