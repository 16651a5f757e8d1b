# mocvf

mocvf is a charge-balancing voltage-to-frequency converter macro on IHP SG13G2, built from
sg13_hv devices for 3.0 to 3.6 V and -40 to 125 C. It turns a sensor voltage vin, 0 to 2.0 V
above a 0.8 V reference pin, into a pulse train of 0.5 MHz/V (1 MHz at 2.0 V) on a 1.2 V
output, for a sensor-interface chip that sends the value over an isolated or long link. An
active integrator takes the input current vin/R into its summing node, and each time its
output falls to VREF the one-shot fires and a packet sink pulls a fixed charge i0 t_os back
out, so f = vin / (R i0 t_os). An 8-bit trim of the one-shot's ramp current sets the scale
factor; a calibration state machine (not built yet) will trim it at every start-up against
the 4 MHz chip clock, with the integrator's chopper (pin CHOP) inverted in the middle of every
counted window so that the OTA's offset cancels.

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
                     |                                                     | C_os 4 pF |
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

## Results

All figures below are from one `signoff run signoff/mocvf.toml` (the CI run named under CI time) on the schematic,
with junction areas and estimated wire loads; no block is drawn or extracted yet, and the model
is not built yet. Corners: tt (3.3 V, 27 C), slow_cold (ss, wcs passives, 3.0 V, -40 C) and
fast_hot (ff, bcs passives, 3.6 V, 125 C).

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| convert_typ: f at half scale (1.0 V), mid code | 450 to 550 kHz | 488.16 kHz | | | met |
| convert: f at half scale, every corner | 400 to 600 kHz | 488.16 kHz | 409.73 kHz | 585.43 kHz | met |
| nonlinearity: endpoint, five inputs | +-0.25% FS | | | worst 0.0014% FS | met |
| scale_untrimmed: f / vin at 75% FS, mid code | 0.4 to 0.6 MHz/V | 0.4882 | 0.4097 | 0.5854 | met |
| scale_untrimmed_mismatch: 10 samples at tt | 0.4 to 0.6 MHz/V | 0.4744 to 0.5065 | | | met |
| trim_span_down: code 128 to 0 | at least 30% | | | worst 32.73% | met |
| trim_span_up: code 128 to 255 | at least 30% | | | worst 32.28% | met |
| supply_sensitivity: 3.0 to 3.6 V, 75% FS | at most 0.25%/V | 0.061%/V | | | met |
| integrator_pm: in place | at least 55 deg | | | worst 74.2 deg | met |
| bias_pm: self-biased loop | at least 45 deg | | | worst 89.5 deg | met |
| startup: 10 us supply ramp to 1% of final I_B | at most 30 us | | worst 7.23 us | | met |
| power: full scale, both supplies | at most 1.5 mW | 0.825 mW | | | met |
| oneshot_ramp_start (project row) | at most 0.1 mV | | | worst 0.086 mV | met |
| oneshot_tos_per_volt (project row) | at most 0.25 ns/V | | | worst 0.065 ns/V | met |
| oneshot_delay, t_d (project row) | at most 15 ns | | 10.02 ns | 10.47 ns | met |
| oneshot_retrigger (project row) | at least 3 pulses | | worst 6 | | met |
| oneshot_no_overlap, P and PB both low (project row) | 0 ns | 0 | 0 | 0 | met |
| dac_step: largest code-step error (project row) | at most 0.5 LSB | | | worst 0.095 LSB | met |
| dac_step_mismatch: 10 samples at tt (project row) | at most 0.5 LSB | 0.18 to 0.61 LSB | | | missed, pending |
| integrator_offset_mismatch: 10 samples at tt (project row) | at most 0.5 mV | 0.01 to 4.81 mV | | | missed, pending |
| cal_error, agreement, logic_bench, logic_reset, flow_routed, flow_setup, flow_hold | | | | | not built yet, pending |
| drift, nonlinearity_model (stretch) | | | | | not built yet |

A "worst" entry is the worst of the three corners, at the corner whose column holds it.

Rows that are missed or not built yet stand in `signoff/pending` with their reason, which CI
prints. Each bench's CPU time is printed by `.ci/run` at the end of the run.

One planted circuit fault is kept in `tests/faults/`: the bias start-up injector's drain left
unconnected (`startup_open`). `signoff run` applies it to a copy and the startup row catches it:
in the CI run the bias never started at tt and slow_cold (settle_us 40, the whole run), while at
fast_hot leakage at 125 C started it by itself (settle_us 19.3, schematic).

## CI time

The CI run of 2026-12-24 (a clean clone of commit 31d3649, on 8 cores) took 1181 s of wall
time, inside the 30-minute aim, and its ngspice runs took 5351 CPU seconds (printed by
`.ci/run` from each run's log). Every figure of the results table came out the same to the
digits shown.

| bench | runs | CPU s |
|---|---|---|
| transfer | 3 | 1651 |
| oneshot | 3 | 1226 |
| scale | 13 | 1012 |
| trim | 3 | 783 |
| half | 3 | 374 |
| psens | 1 | 98 |
| dac | 13 | 90 |
| power | 1 | 72 |
| startup | 3 | 42 |
| integ_loop | 13 | 3 |
| bias_loop | 3 | 0 (AC, under a second) |

In an earlier CI run the same decks took 2084 s of wall time and 10800 CPU seconds on a
slower machine of 8 cores, over the aim; by these CPU times a machine of 2 cores would need 45 to 90 minutes. The
three long transient benches (transfer, oneshot, scale) set the wall time. The sign-off options
carry `trtol=1`, because the default stops the scale bench with a timestep too small; where it
was measured it took about 70% more time steps (docs/failures.md).

## Running it

The main job runs the whole converter at tt with five inputs (10 to 100% of full scale through
1 kOhm, mid code) and prints f against vin:

    make main

The tests (the measurement code's unit tests, then the whole sign-off, which took 20 to 35
minutes on 8 cores) are run by:

    make test

Other corners and single benches: `make main CORNER=fast_hot`, `make bench BENCH=oneshot`.

The project needs `signoff`, the sign-off command installed on this machine, and ngspice 45
with the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed
off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN. `.ci/run` installs make,
patch and the Python packages of `requirements.txt`, then runs `make test`.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: ota, rsel, sink, incomp, trimdac, rampcomp, bias, lsu, lsd, and the levels above them, core, oneshot and mocvf |
| `benches/` | ngspice decks, one transient or AC run each; `converter.inc` holds the common bench around the whole converter |
| `meas/` | measurements of the decks' data (frequency over whole periods, nonlinearity, power, settling, phase margin, DAC step error, one-shot figures) and the CPU-time report |
| `tests/` | unit tests of `meas/`, and `faults/` with the planted circuit fault |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `docs/` | design review table, design failures |
| `doc/` | the second design review |
