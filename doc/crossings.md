# Crossings of the operating range

The three sign-off corners pair slow devices with slow passives and fast with fast. The
crossings that the specification's ranges allow were run outside CI with `make crossings` on
2026-12-26 (8 cores), on commit e45b0b8, whose circuits and benches are those of the CI run of
dd7b6ec. The run before it (2026-12-25, the tree of 6c39b6a) came before the packet sink's
mirror was made four times larger and the bias amplifier was resized; its figures are replaced
here. Every figure here comes from the run of 2026-12-26: every bench with the core and the
bias extracted, the one-shot as its schematic with the drawn block's per-net wiring and the
level shifters as schematics, as in `signoff/mocvf.toml`. The configuration is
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
| integrator_pm (worse chopper state) | at least 55 deg | 63.1 | 67.2 | 61.4 | 66.5 |
| bias_pm | at least 45 deg | 62.2 | 63.3 | 59.9 | 63.2 |
| startup (later of IBRC and IRDAC) | at most 30 us | 9.03 | 8.31 | 8.97 | 9.82 |
| dac_step | at most 0.5 LSB | 0.124 | 0.124 | 0.124 | 0.124 |
| oneshot_delay, t_d | at most 15 ns | 10.44 | 12.99 | 10.86 | 14.29 |
| oneshot_ramp_start | at most 0.1 mV | 0.061 | 0.053 | 0.064 | 0.049 |
| oneshot_tos_per_volt | at most 0.25 ns/V | 0.124 | 0.208 | 0.173 | 0.243 |
| oneshot_retrigger | at least 3 | 8 | 6 | 7 | 4 |
| oneshot_no_overlap | 0 ns | 0 | 0 | 0 | 0 |
| trim_span_down | at least 30% | 32.67 | 32.77 | 32.71 | 32.73 |
| trim_span_up | at least 30% | 32.15 | 32.32 | 32.20 | 32.25 |

The one-shot takes its currents from the bias block, so its delay follows the bias's corner
as well as its own: it spans 10.44 to 14.29 ns. The least room of any block row at a crossing is
the one-shot's width change with the integrator's level, 0.243 ns/V against 0.25 at
ss_wcs_hot_low (slow devices, wcs passives, 3.0 V, 125 C), where the run of 2026-12-25 read
0.103 on the earlier circuit; next is the delay's 0.71 ns there. The resistor ratio bench reads
R_in equal to R_cal at every crossing (356.66 kOhm at ss_bcs_cold, 448.60 to 448.69 kOhm at the
wcs corners, 367.42 kOhm at ff_hot_low). The integrator's offset in place is 0.013 to 0.017 mV
at the four crossings (nominal devices, no mismatch).

## Untrimmed scale and the trim

The untrimmed scale leaves 0.4 to 0.6 MHz/V at three of the four crossings, as the plan
expects: rppd's temperature coefficient and the passives' corner move R C_os against a
transistor corner that the passives do not follow (design review R6). The trim must still
reach 0.5 MHz/V, that is 750 kHz at the 1.5 V input, between codes 0 and 255, and it does at
every crossing:

| corner | scale, mid code | f at code 0 | f at code 128 | f at code 255 | 750 kHz reached |
|---|---|---|---|---|---|
| ss_bcs_cold | 0.6084 MHz/V (over 0.6) | 614.4 kHz | 912.5 kHz | 1205.9 kHz | yes, near code 58 |
| ff_wcs_hot | 0.3950 MHz/V (under 0.4) | 398.4 kHz | 592.6 kHz | 784.0 kHz | yes, near code 232 |
| ff_hot_low | 0.5805 MHz/V | 586.0 kHz | 870.7 kHz | 1151.1 kHz | yes, near code 74 |
| ss_wcs_hot_low | 0.3964 MHz/V (under 0.4) | 400.0 kHz | 594.5 kHz | 786.3 kHz | yes, near code 231 |

The codes are interpolated linearly between the two measured codes on either side of 750 kHz.

The untrimmed scale also fails at ff with bcs passives, -40 C (above 0.6 MHz/V at 3.0 and
3.6 V), which `make crossings` does not run; the trim reaches 0.5 MHz/V there. That case comes from one run of
the whole converter outside `make crossings` (extracted core, one-shot and bias, the level
shifters as schematics), whose record is not kept here.

## Untrimmed scale under mismatch at the extreme corners

The same run took the scale bench's ten fixed-seed samples at slow_cold and at fast_hot. Every
one of the twenty samples simulated, with no warning, error or failed stepping in any ngspice
log, and every one lies inside 0.4 to 0.6 MHz/V:

| corner | nominal | ten samples | sigma / mean |
|---|---|---|---|
| slow_cold | 0.4127 MHz/V | 0.4084 to 0.4178 | 0.74% |
| fast_hot | 0.5807 MHz/V | 0.5751 to 0.5867 | 0.66% |

The least room is slow_cold sample 2, 0.0084 MHz/V above 0.4; scale_sigma reads 0.74% against
its 0.8%.

Once the converter benches' step limit went to 20 ns, a slow_cold sample of the scale bench
stopped while the supply ramped ("timestep too small"; sample 3 of the former bias at 0.56 us,
sample 2 of the present one at 0.565 us), so the record of 817ce89 saying that every sample
simulated had stopped being true. Two causes were mended (*Design failures*, "A live VCAL
before the supply, and a floating start-up node"): the benches held VCAL live before the
reference came up, and the bias's start-up node KICK floated below ground at -40 C while VDD
was still under its weak pull-up's threshold, which a 50 fF capacitor from VDD to KICK now
carries up with the supply. The unpowered operating point with VCAL live is a state that no
bench meets now; it is not mended in the circuit and stays listed as `unpowered_op`.
