# Crossings of the operating range

Not rerun since: the packet sink's mirror was made four times larger in the drawn core and the
bias amplifier's pair, load and compensation were resized after this run (commit 572615e), so
the figures below are of the earlier circuit.

The three sign-off corners pair slow devices with slow passives and fast with fast. We also ran
the crossings that the specification's ranges allow, once, outside CI, with `make crossings` on
2026-12-25 (8 cores), on the working tree that became commit 6c39b6a (the bias with its
level-shifted drive and start-up capacitor, the one-shot bench fed from the bias, the
integrator and bias benches with the trim DAC's real load). The run came before that commit's
last changes, to the model's parameter deck (Newton's second start) and to documents; no
crossings bench reads either. This record was written after the run. Every figure
here comes from that run: the converter benches (scale, trim) and integ_loop with the core
extracted and the other blocks as schematics, the block benches on their schematics. The
configuration is `benches/crossings.toml`, which adds four corners to `signoff/mocvf.toml`:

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
| bias_pm | at least 45 deg | 74.8 | 75.0 | 73.4 | 74.8 |
| startup (later of IBRC and IRDAC) | at most 30 us | 8.26 | 7.67 | 8.08 | 9.00 |
| dac_step | at most 0.5 LSB | 0.124 | 0.124 | 0.124 | 0.124 |
| oneshot_delay, t_d | at most 15 ns | 10.70 | 13.20 | 10.90 | 14.52 |
| oneshot_ramp_start | at most 0.1 mV | 0.086 | 0.072 | 0.087 | 0.069 |
| oneshot_tos_per_volt | at most 0.25 ns/V | 0.052 | 0.096 | 0.022 | 0.103 |
| oneshot_retrigger | at least 3 | 8 | 5 | 7 | 4 |
| oneshot_no_overlap | 0 ns | 0 | 0 | 0 | 0 |
| trim_span_down | at least 30% | 32.66 | 32.70 | 32.64 | 32.67 |
| trim_span_up | at least 30% | 32.14 | 32.22 | 32.10 | 32.17 |

The one-shot now takes its currents from the bias block, so its delay follows the bias's
corner as well as its own: it spans 10.70 to 14.52 ns, against 12.13 ns at tt (a dev run of
the one-shot bench on the same sources), and the least room of any block row at a crossing is
the delay's 0.48 ns at ss_wcs_hot_low (slow devices, wcs passives, 3.0 V, 125 C). The resistor
ratio bench reads R_in equal to R_cal at every crossing (356.7 kOhm at ss_bcs_cold, 448.6 to
448.7 kOhm at the wcs corners, 367.4 kOhm at ff_hot_low). The integrator's offset in place is
0.013 to 0.017 mV at the four crossings (nominal devices, no mismatch).

## Untrimmed scale and the trim

The untrimmed scale leaves 0.4 to 0.6 MHz/V at three of the four crossings, as the plan
expects: rppd's temperature coefficient and the passives' corner move R C_os against a
transistor corner that the passives do not follow (design review R6). The trim must still
reach 0.5 MHz/V, that is 750 kHz at the 1.5 V input, between codes 0 and 255, and it does at
every crossing:

| corner | scale, mid code | f at code 0 | f at code 128 | f at code 255 | 750 kHz reached |
|---|---|---|---|---|---|
| ss_bcs_cold | 0.6101 MHz/V (over 0.6) | 616.3 kHz | 915.2 kHz | 1209.3 kHz | yes, near code 57 |
| ff_wcs_hot | 0.3950 MHz/V (under 0.4) | 398.7 kHz | 592.5 kHz | 783.4 kHz | yes, near code 233 |
| ff_hot_low | 0.5794 MHz/V | 585.4 kHz | 869.1 kHz | 1148.0 kHz | yes |
| ss_wcs_hot_low | 0.3960 MHz/V (under 0.4) | 400.0 kHz | 594.0 kHz | 785.1 kHz | yes, near code 232 |

The codes are interpolated linearly between the two measured codes on either side of 750 kHz.

The untrimmed scale also fails at ff with bcs passives, -40 C (above 0.6 MHz/V at 3.0 and
3.6 V), which `make crossings` does not run; the trim reaches 0.5 MHz/V there. That case comes from one run of
the whole converter outside `make crossings` (extracted core, one-shot and bias, the level
shifters as schematics), whose record is not kept here.

## Untrimmed scale under mismatch at the extreme corners

The same run took the scale bench's ten fixed-seed samples at slow_cold and at fast_hot. Every
one of the twenty samples simulated, none through ngspice's transient fallback for its
operating point, and every one lies inside 0.4 to 0.6 MHz/V:

| corner | nominal | ten samples | sigma / mean |
|---|---|---|---|
| slow_cold | 0.4146 MHz/V | 0.4115 to 0.4201 | 0.59% |
| fast_hot | 0.5794 MHz/V | 0.5755 to 0.5844 | 0.43% |

Once the converter benches' step limit went to 20 ns, a slow_cold sample of the scale bench
stopped while the supply ramped ("timestep too small"; sample 3 of the former bias at 0.56 us,
sample 2 of the present one at 0.565 us), so the record of 817ce89 saying that every sample
simulated had stopped being true. Two causes were mended (*Design failures*, "A live VCAL
before the supply, and a floating start-up node"): the benches held VCAL live before the
reference came up, and the bias's start-up node KICK floated below ground at -40 C while VDD
was still under its weak pull-up's threshold, which a 50 fF capacitor from VDD to KICK now
carries up with the supply. The unpowered operating point with VCAL live is a state that no
bench meets now; it is not mended in the circuit and stays listed as `unpowered_op`.
