Design review of mocvf
======================

The plan was reviewed three times by reading it against the specification: once before any
circuit existed (R1 to R8), once more on the plan alone (the second round's two cases), and
once on the first cut's netlists, waveforms and CI run (N1 to N8). The plan was corrected for
every finding before the circuit changed, and no requirement was eased. This is the project's
only review table. Each row names the bench and row that cover the finding; "CI" means the
sign-off run of ``signoff/mocvf.toml`` that ``.ci/run`` makes, on the schematic unless the
README's results table says the core is extracted. Parts not built yet stand in
``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 28 9 35 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1. The ramp current flowed through the discharge switch, so the ramp started above
       VSS and followed VDD through the switch's gate drive.
     - serious
     - The DAC's current is steered by a PMOS pair into C_os while Q is high and into a dump
       otherwise; the discharge switch carries no DC current, its gate swings VSS to VPH.
     - CI: bench ``oneshot`` (rows oneshot_ramp_start, oneshot_tos_per_volt) at every corner;
       bench ``psens`` (row supply_sensitivity) at tt.
   * - R2. The search truncates, so calibration ends up to one step low and the error budget
       does not close.
     - serious
     - A rounding step after the search; the bow and the offset are held as block figures.
     - CI: bench ``cal`` (rows cal_error at every corner, cal_mismatch over ten samples);
       bench ``logic``, case offset_follows_chop and the untrimmed cases (row logic_bench);
       ``make cal-sweep``, -20% to +20% in 0.02% steps with and without the rounding step
       (*Long records of the model*, calibration over the untrimmed error; *mocvf datasheet*,
       Curves).
   * - R3. The one-shot's fixed delay shrinks the trim span and moves the untrimmed centre.
     - serious
     - Trim law I_ramp = I_mid (0.67 + 0.33 code/128); the typical centred near
       0.489 MHz/V; t_d held to 15 ns.
     - CI: bench ``oneshot`` (row oneshot_delay) and bench ``trim`` (rows trim_span_down,
       trim_span_up) at every corner; bench ``scale`` for the centre.
   * - R4. Calibration can count before the converter runs, and an open VCAL fails silently.
     - serious
     - 512 cycles of settling after reset; cal_err on code 0 or 255 or a count under 768.
     - CI: bench ``logic``, cases late_analog_start (first pulse 32 us after power-up) and
       vcal_open (must end with cal_err) (row logic_bench).
   * - R5. Set and reset together stop a NOR-latch one-shot.
     - serious
     - A reset-dominant latch; Q-bar, P, PB and the discharge all come from Q.
     - CI: bench ``oneshot`` (rows oneshot_retrigger, oneshot_no_overlap), TRIG held high
       through a supply ramp, at every corner.
   * - R6. rppd's temperature coefficient sets the drift and pushes the crossings outside
       the untrimmed +-20%.
     - serious for the crossings
     - No compensation, by decision; the trim covers the crossings.
     - The crossings run (``make crossings``, results in *Crossings of the operating range*);
       CI: bench ``drift`` (stretch row drift, the model at -40, 27 and 125 C).
   * - R7. CI would take about 40 minutes.
     - serious for the work
     - One transient a bench, inputs and codes stepped by PWL; 2 us supply ramps; frequency
       from interpolated crossings over whole periods.
     - ``.ci/run`` prints each bench's CPU time and its own wall time.
   * - R8. Port and level slips: VCP and the steering level missing at the one-shot; TRIM and
       SEL_CAL driven at a fixed 1.2 V.
     - low
     - VCP and VPH reach the one-shot; every logic-level pin is driven at the corner's VDDD.
     - CI: every converter bench drives TRIM, SEL_CAL and CHOP from VDDD or VSS through
       1 kOhm; bench ``trim`` steps the code with 2 ns edges.
   * - Second round, case 1. Calibration accuracy was budgeted without device mismatch: an OTA
       offset becomes a slope error of Vos / 1.5 V, and a DAC source error a large step at
       code 127/128.
     - serious
     - The OTA is chopped (N1), the DAC segmented (N2) and the resistor units enlarged (N3);
       the calibration bench must also run on mismatch samples.
     - CI: rows integrator_offset_mismatch, dac_step_mismatch and resistor_match_mismatch,
       ten fixed-seed samples at tt; bench ``cal`` on the same ten samples, each with its own
       offsets, resistor ratio and DAC currents from its block benches (row cal_mismatch).
   * - Second round, case 2. A model whose packet charge depends on the code alone is linear
       by construction, so its nonlinearity row cannot fail.
     - serious
     - The model's packet charge depends on the code and on the time since the last packet,
       from packet-path transistor runs at several rates and after a long idle interval.
     - The model's parameter benches (``meas/params.py``, packet-path transient at several
       rates and after a long idle) in every model bench; bench ``linmodel`` (stretch row
       nonlinearity_model). The transistor bow is measured by bench ``transfer`` (row
       nonlinearity).
   * - N1. The integrator offset (sigma 1.37 mV, worst 4.8 mV) enters the calibrated slope.
     - serious
     - A static chopper in the OTA on a new pin CHOP: it swaps the pair's gates, moves the
       load's diode connection and takes the second stage from the other drain.
     - CI: bench ``integ_loop`` prints the offset in each state and their mean (row
       integrator_offset_mismatch on the mean, every sample; row integrator_pm on the worse
       state); bench ``chop`` toggles CHOP in a half-scale window (row chop_toggle) at every
       corner.
   * - N2. The trim DAC's step error reaches 0.61 LSB under mismatch at the 16-unit MSB.
     - serious
     - Bits 7..5 as seven thermometer segments of 4 units, decoded inside the DAC; pins
       unchanged.
     - CI: bench ``dac`` (rows dac_step at every corner, dac_step_mismatch over ten samples).
   * - N3. The R_cal to R_in ratio has 0.065% sigma with 1u x 77u units.
     - serious
     - Units of 2u x 154u, the same 77 squares at four times the area.
     - CI: bench ``rratio`` (row resistor_match_mismatch, 0.09% in every one of ten
       samples); row integrator_pm rechecked with the larger resistors.
   * - N4. The rounding window was counted in one chopper state, which turns rounding back
       into truncation.
     - serious
     - Every counted window is chopped, the rounding window included.
     - CI: bench ``logic``, cases offset_follows_chop_plus and _minus (+-4.8 mV following
       CHOP, target 0.9 code above 67, the fast_hot corner's code; both must end at 68).
   * - N5. Segment currents do not add like bits, so a step predicted from bit currents errs
       by seg1 - seg3.
     - minor
     - The 13 currents are read in one run and I_ramp(code) is built through the decode.
     - Unit test ``tests/test_dac.py``: +0.6 LSB planted in segment 3 fails at the 95 to 96
       step; bench ``dac`` reads the 13 currents in CI, and the model builds I_ramp(code)
       through the same decode from the 13 currents of its own block bench.
   * - N6. The untrimmed scale's mismatch (sigma 1.8%) leaves the window at the extreme
       corners.
     - serious
     - Larger devices in the mirror chains that set i0 and I_ramp (bias and sink units at L 10
       and 12 um) and a larger ramp comparator pair with a longer load; C_os recentred.
     - CI: row scale_sigma (sigma over mean of the ten tt samples). Outside CI: the scale
       bench's ten samples at slow_cold and fast_hot in ``make crossings``.
   * - N7. The design review lived in two folders.
     - minor
     - One folder, doc/, with this table.
     - This file.
   * - N8. A slow_cold mismatch sample stopped at the transient's first point, with VCAL live
       while VDD was still 0 V.
     - serious
     - Cause found: with VCAL live and the supplies at 0 V, the summing node, the idle inner
       end and the integrator output are held only by leakage, below the solver's conductance
       floor at -40 C (*Design failures*, "Unpowered operating point with VCAL live"). Not
       mended in the circuit; listed as ``unpowered_op``.
     - Outside CI: the scale bench's ten samples at slow_cold in ``make crossings``, all
       simulated (*Crossings of the operating range*).
