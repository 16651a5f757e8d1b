# Design review of mocvf

The plan was reviewed once before any circuit existed, by reading the specification and the
plan; the findings R1 to R8 below were corrected in the plan before the first circuit. Each row
names the run that covers the finding in this project, or the part that is not built yet. A
second round is kept in *Second design review*. All runs named here are `signoff` runs of
`signoff/mocvf.toml` on the schematic; no block is drawn yet.

| finding | severity | fix in the circuit | covering run |
|---|---|---|---|
| R1. Ramp current through the discharge switch makes the ramp start above VSS and follow VDD | serious | The trim DAC's current is steered by a PMOS pair into C_os while Q is high and into a dump otherwise; the discharge switch carries no DC current and its gate swings between VSS and VPH from the bias | bench `oneshot` (rows oneshot_ramp_start, oneshot_tos_per_volt) at all three corners; bench `psens` (row supply_sensitivity) at tt |
| R2. Calibration ends up to one step low, and the budget does not close | serious | Rounding step in the search; bow and offset held as block figures | Not built yet: calibration logic and model (pending items `calibration_logic`, `model`) |
| R3. The one-shot's fixed delay shrinks the trim span and moves the centre | serious | Trim law I_ramp = I_mid (0.67 + 0.33 code/128) in the DAC; untrimmed typical centred near 0.489 MHz/V; one-shot delay held to 15 ns | bench `oneshot` (row oneshot_delay) and bench `trim` (rows trim_span_down, trim_span_up) at all three corners; bench `scale` for the centre |
| R4. Calibration can count before the converter runs, and fails silently | serious | 512 cycles of settling after reset; cal_err on code 0, 255 or a low count | Not built yet: calibration logic (pending item `calibration_logic`) |
| R5. Set and reset together stop a NOR-latch one-shot | serious | Reset-dominant latch (set = TRIG and not R); Q-bar, P, PB and the discharge all derived from Q | bench `oneshot` (rows oneshot_retrigger, oneshot_no_overlap) at all three corners, TRIG held high through a supply ramp |
| R6. rppd's temperature coefficient: drift and the crossings | serious for the crossings | No compensation, by decision; the trim covers the crossings | Drift needs the model, not built yet (pending row `drift`); the crossings are not run yet (pending item `crossings`) |
| R7. CI would take about 40 minutes | serious for the work | One transient a bench, stepping inputs or codes by PWL; 2 us supply ramps; frequency from interpolated crossings over whole periods | `.ci/run` prints each bench's CPU time and its own wall time |
| R8. Port and level slips | low | VCP and VPH reach the one-shot from the bias; TRIM and SEL_CAL are driven at {vddd} | every converter bench ties TRIM and SEL_CAL to the corner's VDDD or VSS through 1 kOhm; bench `trim` steps the code with 2 ns edges at {vddd} |
