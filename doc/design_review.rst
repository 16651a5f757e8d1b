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
     - ``.ci/run`` prints each bench's CPU time and its own wall time: 5279 s and 8.37
       CPU-hours in the CI run of dd7b6ec, over the aim (``signoff/pending``, ci_wall_time).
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

Round 4: the built design
-------------------------

The fourth round read the built circuits, benches, logic and model as they stood with every
row of the specification met (P1 to P11), and the plan's changes for chopped conversion and
the final recount (T6, T7). Its findings on temperature tracking (T1 to T5, T8 to T14) stand in
the table after this one; those on the frequency-to-voltage converter's plan (F1 to F5) enter
this document with that work. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 28 9 35 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1. A converter that starts 0.4 to 1.3 ms late, or drops out for a third of a window,
       ends the search at code 128 or 129 with the whole untrimmed error and no flag.
     - serious
     - After the search the final code is counted once more in a fresh window; cal_err rises
       when that count misses 1536 by more than 8.
     - CI: bench ``logic`` (row logic_bench), cases late_start_700us, dropout_in_bit7 and
       bit7_misses_46us, each expecting cal_err; exact-count cases at 8 and 9 counts off.
   * - T7. The count kept from the search misses a short bit-7 window that lands near 1536
       (+2% untrimmed, the first 46 us missed: 1531 counts, code 128, +2.0%).
     - serious
     - The fresh recount window of P1, not the kept count.
     - CI: bench ``logic``, case bit7_misses_46us.
   * - P2. The reset test sampled the outputs until 5,103 cycles after release, before the
       first decision at 8,770, so a search register left out of the reset passed.
     - serious
     - The reset test runs to cal_done with FOUT's period following the trim, checks every
       output on every clock edge after release, checks the search registers once after
       reset and once in a reset asserted during bit 4's window.
     - CI: bench ``reset`` (rows logic_reset and logic_reset_registers); unit test
       ``tests/test_reset.py`` applies a planted case that leaves probe out of the reset,
       which must fail.
   * - P3, T6. CHOP was parked after calibration, so the converter ran with one chopper
       state's offset (up to 5.4 mV in the ten samples, 0.27% of full scale); chopping every
       4096 cycles would leave a 1 ms gate almost wholly in one state.
     - serious
     - The logic inverts CHOP every 128 cycles from reset, in calibration and in conversion
       (input chop_run parks it); the half-period was chosen from the per-state offset and
       the mean slip of toggles at spread phases (*Design failures*, "Chopper toggles inside
       a packet slip charge"); calibration windows hold whole chopper periods.
     - CI: bench ``logic``, cases chopped_gates (+-5.4 mV per state, 1 ms and 1.37 ms gates
       at phases that are not whole chopper periods, each within 0.5 mV) and parked_gates;
       bench ``chop`` (row chop_toggle, one rise and seven toggles at spread phases) at every
       corner; *mocvf datasheet*, Chopped conversion.
   * - P4, P5. The model was compared with the transistors at one input and code 128 only,
       while calibration uses it near code 200 (slow_cold) and 75 (fast_hot), and its
       linearity holds by construction.
     - serious
     - The agreement bench compares the model with the transistors at codes 0 and 255 and at
       the transfer bench's five inputs, at every corner, each a project row; the datasheet
       says which terms the model carries.
     - CI: bench ``agree`` (locked row agreement and the project rows on codes and inputs).
   * - P6. The one-shot bench fed its block from ideal 10 uA sources, 8% more current than
       the real bias gives at slow_cold.
     - serious
     - IREF and IB come from the bias block's IRDAC and IBRC, as in the converter. Fed so,
       the one-shot's period followed VDD through the bias (0.639 ns/V at fast_hot, against
       0.25), so the bias's loop amplifier now drives its follower through a level shift, the
       follower is longer and each pulled output has a top cascode (*Design failures*, "The
       one-shot's period followed the supply once the real bias fed it").
     - CI: bench ``oneshot`` (every one-shot row) at every corner.
   * - P7. IRDAC was loaded by a 10 um2 diode in three benches; the start-up row watched IBRC
       alone.
     - minor
     - The trim DAC loads IRDAC (the whole DAC in the start-up and bias-loop benches, its
       reference device and unit gates in the integrator loop's operating points); the
       start-up row is the later of IBRC and IRDAC, the branch that sets the scale factor.
     - CI: benches ``startup``, ``bias_loop`` and ``integ_loop`` at every corner.
   * - P8. Since the step limit went to 20 ns, a slow_cold sample of the scale bench stopped
       during the supply ramp, and five converter benches reached their operating point only
       through the transient fallback.
     - serious for the evidence
     - Two causes. VCAL was live while the supplies and VREF were 0 V, so the operating point
       at t = 0 came only from ngspice's transient fallback: the converter benches bring VCAL
       up with the reference, and every operating point converges at once. And the bias
       start-up node KICK had no conductance at all at VDD near 0.8 V at -40 C and drifted
       below ground: a 50 fF capacitor from VDD now carries it up with the ramp (*Design
       failures*, "A live VCAL before the supply, and a floating start-up node"). The
       unpowered circuit with VCAL live stays listed as unpowered_op. The model's loop deck,
       a DC sweep with no ramp, runs again from ngspice's own start where the designed levels
       fail it (*Design failures*, "The model's loop deck found no operating point in one
       sample").
     - Outside CI: ``make crossings`` of 2026-12-25, every one of the twenty samples
       simulated (*Crossings of the operating range*). CI: the model benches' ten samples at
       tt.
   * - P9. Only one planted fault was a circuit slip in a netlist.
     - minor
     - A second circuit slip in the trim DAC's netlist, which moves a figure of the model:
       the fourth unit of segment 4 left off its segment's line (3 units instead of 4, about
       7 LSB less from code 127 to 128).
     - CI: planted fault dac_unit_open, which must fail the row dac_step.
   * - P10. ``make main`` on a fresh clone stopped for want of the core's GDS, and the README
       said that mocvf.toml ends with SIGNOFF OPEN while items stand pending.
     - serious for a user
     - ``make main`` and ``make bench`` build the layout first; the README says what CI
       prints.
     - A fresh clone's ``make main``.
   * - P11. The README put cal_done at the search's end; ff with bcs passives at -40 C, which
       ``make crossings`` does not run, misses the untrimmed scale.
     - minor
     - Documents corrected; the case listed as failing.
     - ``signoff/pending``, crossings_scale.
   * - Lesser findings of round 4: the DAC's superposition check at 1.0 LSB; the packet deck's
       comparator delay taken at 0.2 V/us; summing-node leakage taken in one state only; the
       model going on with an unknown control input; the sweep's "without rounding" figure
       taken outside code 255; the model's restart after an over-range packet at READY; the
       flow's single SPEF unwritten.
     - minor
     - The superposition check at 0.5 LSB, the step row's own limit; the comparator's delay on
       the half-scale slope of 0.5 V/us; leakage by path and chopper state; the model stops on
       an unknown control line once powered; the sweep takes the search result before rounding from the
       logic bench and stops on one outside codes 0 to 255; the
       packet deck measures the restart while TRIG stays high and the model restarts after
       it; the flow's configuration and report say that one SPEF from the typical extraction
       serves both timing corners.
     - CI: unit tests ``tests/test_meas.py``, ``tests/test_params.py``, ``tests/test_model.py``;
       the model's block benches in every model bench; bench ``flow``.

Round 4: temperature tracking
-----------------------------

The scale drifts by -256 and -302 ppm/C with the code held after a 27 C calibration (scale
bench on the extracted core at tt, and the model's drift bench). A compensated packet resistor
was planned first (T1 to T5) and rejected; the plan then took the tracking of FOUT's high time
against the chip clock in operation (T8), whose review found T9 to T14.

.. list-table::
   :header-rows: 1
   :widths: 28 9 35 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1. Taking rppd's temperature coefficient out of the scale takes out the sign-off
       corners' room: the corners pair wcs with -40 C and bcs with 125 C, so the window left
       for the typical shrinks from 7.2% to 3.9% at -100 ppm/C and 2.3% at zero drift.
     - serious
     - The compensated resistor was dropped (T8); the drift is taken out in operation by
       tracking, which leaves the untrimmed scale and its corners as they are.
     - CI: rows convert and scale_untrimmed at every corner, scale_untrimmed_mismatch.
   * - T2. A composite with rhigh in the ramp reference widens R_B's corner spread from 1.222
       to 1.264, so the untrimmed corner ratio becomes about 1.52 against the row's 1.5.
     - serious
     - No composite resistor is built (T8).
     - As T1.
   * - T3. A compensated packet reference brings in a second loop amplifier, and f then carries
       (VREF + Vos_P) / (VREF + Vos_B): 0.74% of scale per sigma with today's 4.2 mV amplifier.
     - serious
     - No second loop is built (T8); the one bias amplifier's offset under tracking is T13.
     - As T13.
   * - T4. The trim window does not hold three sigma of mismatch at a small or positive
       residual drift (+-1.15% left at zero against 1.92%).
     - serious
     - No residual is designed into the scale (T8); the untrimmed window stays at 7.2%.
     - CI: scale_sigma, scale_untrimmed_mismatch.
   * - T5. rsil and rppd track only in the corner files; the kit's statistics draw them
       independently (4.7% and 3.3% sigma).
     - serious for silicon
     - No rsil share is built (T8): R_B and R_in stay of one material.
     - None needed.
   * - T8. The drift sits in the one-shot's width, which FOUT shows: charge balance gives
       f t_os = vin R_B / (k0 VREF R_in), so f times FOUT's high time is flat while f moves.
     - the change of plan
     - The logic sums FOUT's high time over windows of 2^17 pulses in operation and steps the
       trim toward the sum of a reference window taken on VCAL at the calibrated code; input
       track_run (tied to 1) turns it off. The stretch row drift is judged with tracking on;
       the row drift_held prints the held code's drift.
     - CI: bench ``product`` (f times FOUT's high time at -40, 27 and 125 C on the extracted
       core, row product_drift); bench ``drift`` with tracking on (rows drift, drift_held).
   * - T9. At a frequency that is a simple fraction of the 4 MHz clock the sampling phases
       repeat, and a window's sum scatters by -0.5% to +1.5% even with the estimated jitter.
     - serious
     - A 15-bit LFSR draws one of five codes around the mean (c - 2 to c + 2, weights 2, 4,
       4, 4, 2 of 16) every 4 pulses, in the reference window too; its mean also gives the
       quarter-code step. The model carries seeded period jitter from the noise estimate.
     - CI: bench ``logic``, cases track_fraction_500k and track_fraction_800k in windows of
       2^17 pulses, each window's sum against FOUT's true high time.
   * - T10. A reference taken from the first window in operation may come at another
       temperature, or during an over-range input whose merged pulses make it 18% high.
     - serious
     - The reference window is counted on VCAL at the calibrated code before VIN is
       reselected; a merged pulse or a stop there raises cal_err.
     - CI: every logic-bench case prints the reference window's sum against the true high
       time; case vcal_open.
   * - T11. A fixed dead band makes the trim toggle where the code step is wide (0.21% at code
       208, up to 0.42% with a DAC step error).
     - serious
     - The loop measures the change of its sum at each whole-code step and takes a quarter of
       it as its dead band and its quarter-code step size (clamped to 0.024 to 0.195% of the
       reference); it steps a whole code beyond five quarter steps of error.
     - CI: bench ``logic``, ramp cases at 10, 50 and 100% FS, hot and cold.
   * - T12. A gross-error guard against the reference disables tracking after a pause: the
       held code moves the high time by -1.7% to +3.1% over the range.
     - serious
     - Each window is judged against the last accepted one (0.98%); a window with no edge for
       1 ms restarts and takes a new baseline, as do four discards in a row and tracking
       turned back on; a window holding a pulse high for 4 clock cycles (merged pulses, over
       range) is discarded.
     - CI: bench ``logic``, cases track_input_near_zero, track_over_range, track_input_step.
   * - T13. Under tracking, k0's mirror mismatch and the bias amplifier's offset move the scale
       with temperature (about 34 and 21 ppm/C at three sigma).
     - serious for the 20 ppm/C goal
     - The packet sink's mirror in the drawn core made four times larger (k0's share), and the
       bias amplifier's pair and load sized for the offset's drift, with its compensation
       rescaled. In the record of the product bench in the ten mismatch samples (tt, -40 and
       125 C, 10 and 100% FS, extracted core) every sample is within 10 ppm/C, the worst
       sample 2 at -8.90 ppm/C; the nominal circuit reads -2.59 ppm/C in the same run.
     - Outside CI: ``make product-mismatch``, record of commit a6105b8 (*f times FOUT's high
       time in the mismatch samples*); CI: bench ``product``, row product_drift, at the nominal.
   * - T14. FOUT's high time carries the output shifter's skew, which depends on VDDD and the
       corner; each nanosecond is 0.2% of scale under tracking.
     - minor
     - The model's FOUT carries the shifter's skew from the packet deck at each corner
       (0.48 to 1.23 ns); the product bench runs VDDD at 1.08 and 1.32 V.
     - CI: bench ``product`` at 27 C against VDD and VDDD.


Round 4: the frequency-to-voltage converter's plan
--------------------------------------------------

The matching frequency-to-voltage converter (fvc) for the receiving chip was planned from
mocvf's own blocks and reviewed by one reader before any circuit (F1 to F5). Its rows are the
project's own, in ``signoff/fvc.toml``; "CI" there means that configuration's sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 28 9 35 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1. VOUT from 0.8 to 2.8 V does not fit mocvf's OTA: at full scale and VDD 3.0 V the
       integrator's output would peak at 2.85 V against a 0.6 to 2.4 V range, and as a
       follower its NMOS chopper switches and PMOS pair stop near 2.0 V.
     - serious
     - The integrator works at half span (R_f = R_cal / 2, VINT - VREF = 0 to 1.0 V); a
       gain-2 amplifier referred to VREF (``spice/vout.spice``: PMOS-input folded cascode,
       common-source PMOS output of W/L 400) restores the span.
     - CI: bench ``fvc_vout_swing`` (rows fvc_vout_reach, 2.998 V at slow_cold, and
       fvc_vout_offset), every corner.
   * - F2. mocvf's OTA (1.2 pF Miller) as a follower into 20 pF keeps 15 to 40 degrees.
     - serious
     - The output amplifier is compensated for the load (5 pF Miller with a 5 kOhm nulling
       resistor, and 1.6 pF and 1 pF across its divider, without which the divider's own
       capacitance left 5 to 9 degrees).
     - CI: bench ``fvc_vout_loop`` (row fvc_vout_pm), the loop in place with the Sallen-Key
       network and 20 pF || 100 kOhm, at three inputs and every corner.
   * - F3. A comparator on VOUT cannot calibrate to 0.5%: its hysteresis alone is 0.6 to 0.8%
       of the span, and at 2.3 uV of ripple every count is 0 or N.
     - serious
     - Calibration by charge balance: with SEL_CAL high R_f opens at the summing node, R_cal
       takes VCAL and the input comparator fires the one-shot, so the fvc runs as a mocvf and
       the unchanged mocvf logic trims i0 t_os R_cal.
     - CI: bench ``fvc_model`` (rows fvc_gain_error and fvc_cal_flag at every corner: mocvf's
       model with the fvc's R_cal and C_f calibrated by ``rtl/mocvf_cal.sv``, then the fvc's
       model at the code found).
   * - F4. With a short edge pulse, inputs from 1.82 to 2.2 MHz lose every second edge, and
       2 MHz reads exactly full scale.
     - serious
     - The edge latch (``spice/edge.spice``) holds one pending edge and is cleared by a pulse
       from Q's rising edge, so beyond the one-shot's limit it runs back to back; OVR flags an
       edge that found the one-shot busy.
     - CI: bench ``fvc_edge`` (rows fvc_back_to_back, fvc_rate_rises, fvc_ovr_flag,
       fvc_ovr_quiet, and the widths of 20 ns); planted fault ``edge_clear_level`` (the clear
       taken from Q's level), caught by fvc_rate_rises (0.90 at tt, dev run).
   * - F5. A link bench at one corner passes whatever the codes (gain about R_f / R_in, 0.997),
       so it cannot fail.
     - serious
     - The link runs crossed: the transmitter at slow_cold with wcs passives into the receiver
       at fast_hot with bcs, and the reverse, each calibrated at its own corner, the untrimmed
       gain printed beside the calibrated one; the row is 1 +- 1%.
     - CI: bench ``fvc_link`` (row fvc_link_gain), model.
