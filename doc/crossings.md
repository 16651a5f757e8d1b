# Crossings of the operating range

The three sign-off corners pair slow devices with slow passives and fast with fast. We also ran
the crossings that the specification's ranges allow, once, outside CI, with `make crossings` on
2026-12-24 (8 cores), on the working tree that became commit 850752f (the crossings documents
and the pending list were written after the run). Every figure here comes from that run: the
converter benches (scale, trim) and integ_loop with the core extracted and the other blocks as
schematics, the block benches on their schematics. The configuration is
`benches/crossings.toml`, which adds four corners to `signoff/mocvf.toml`:

| corner | process | passives | VDD | VDDD | temp |
|---|---|---|---|---|---|
| ss_bcs_cold | ss | bcs | 3.0 V | 1.08 V | -40 C |
| ff_wcs_hot | ff | wcs | 3.6 V | 1.32 V | 125 C |
| ff_hot_low | ff | bcs | 3.0 V | 1.08 V | 125 C |
| ss_wcs_hot_low | ss | wcs | 3.0 V | 1.08 V | 125 C |

## Blocks

Each block's shortest bench met its rows at all four crossings.

| row | limit | ss_bcs_cold | ff_wcs_hot | ff_hot_low | ss_wcs_hot_low |
|---|---|---|---|---|---|
| integrator_pm (worse chopper state) | at least 55 deg | 62.8 | 67.0 | 61.1 | 66.3 |
| bias_pm | at least 45 deg | 89.4 | 89.6 | 89.6 | 89.9 |
| startup | at most 30 us | 7.64 | 7.21 | 7.37 | 8.63 |
| dac_step | at most 0.5 LSB | 0.124 | 0.124 | 0.124 | 0.124 |
| oneshot_delay, t_d | at most 15 ns | 11.83 | 12.13 | 11.59 | 13.35 |
| oneshot_ramp_start | at most 0.1 mV | 0.086 | 0.072 | 0.087 | 0.069 |
| oneshot_tos_per_volt | at most 0.25 ns/V | 0.003 | 0.039 | 0.025 | 0.068 |
| oneshot_retrigger | at least 3 | 8 | 6 | 7 | 6 |
| oneshot_no_overlap | 0 ns | 0 | 0 | 0 | 0 |
| trim_span_down | at least 30% | 32.66 | 32.70 | 32.64 | 32.67 |
| trim_span_up | at least 30% | 32.14 | 32.23 | 32.10 | 32.17 |

The one-shot delay stays within +1.2 ns of tt (12.17 ns), inside the plan's +-2.5 ns. The
resistor ratio bench reads R_in equal to R_cal at every crossing (356.7 kOhm at ss_bcs_cold,
448.6 to 448.7 kOhm at the wcs corners, 367.4 kOhm at ff_hot_low).

## Untrimmed scale and the trim

The untrimmed scale leaves 0.4 to 0.6 MHz/V at three of the four crossings, as the plan
expects: rppd's temperature coefficient and the passives' corner move R C_os against a
transistor corner that the passives do not follow (design review R6). The trim must still
reach 0.5 MHz/V, that is 750 kHz at the 1.5 V input, between codes 0 and 255, and it does at
every crossing:

| corner | scale, mid code | f at code 0 | f at code 128 | f at code 255 | 750 kHz reached |
|---|---|---|---|---|---|
| ss_bcs_cold | 0.6103 MHz/V (over 0.6) | 616.5 kHz | 915.5 kHz | 1209.7 kHz | yes, near code 57 |
| ff_wcs_hot | 0.3952 MHz/V (under 0.4) | 399.0 kHz | 592.9 kHz | 783.9 kHz | yes, near code 232 |
| ff_hot_low | 0.5795 MHz/V | 585.6 kHz | 869.3 kHz | 1148.3 kHz | yes |
| ss_wcs_hot_low | 0.3961 MHz/V (under 0.4) | 400.0 kHz | 594.2 kHz | 785.3 kHz | yes, near code 231 |

The codes are interpolated linearly between the two measured codes on either side of 750 kHz.

## Untrimmed scale under mismatch at the extreme corners

The same run took the scale bench's ten fixed-seed samples at slow_cold and at fast_hot. Every
sample simulated, and every one lies inside 0.4 to 0.6 MHz/V:

| corner | nominal | ten samples | sigma / mean |
|---|---|---|---|
| slow_cold | 0.4146 MHz/V | 0.4092 to 0.4185 | 0.69% |
| fast_hot | 0.5798 MHz/V | 0.5726 to 0.5826 | 0.57% |

The first cut's run of the same samples had two below 0.4 at slow_cold, one above 0.6 at
fast_hot, and one slow_cold sample that stopped at its operating point (design review N6 and
N8). All ten slow_cold samples simulate now; the cause of the earlier stop is in *Design
failures*, "Unpowered operating point with VCAL live", and stays listed as `unpowered_op`.
