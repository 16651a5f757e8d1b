Second design review
====================

A second round was held on the plan and the specification alone, by reading; nothing was
simulated for it. Both cases held for the plan. Both concern the real-number model and the
calibration, which are not built yet, so each rule below is carried by its item in the
project's pending list (``signoff/pending``) until that part exists. The block errors behind
the first case were then simulated on the schematic. The first round, R1 to R8,
is kept in the project's review table, *Design review of mocvf*.

.. list-table::
   :header-rows: 1
   :widths: 30 10 40 20

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Calibration accuracy is budgeted without device mismatch. The search trims at one
       input (1.5 V), so an OTA offset becomes a slope error of Vos / 1.5 V: 2.5 mV, ordinary
       for an untrimmed pair, gives 0.17% where the budget holds 0.033%, and 1.6% error in the
       DAC's largest source is a 2 LSB step at code 127/128 where 0.5 LSB was budgeted. The
       corner runs contain neither, and the mismatch row judges the untrimmed scale to +-20%,
       where both are invisible.
     - serious
     - The calibration bench also runs at tt with fixed-seed mismatch samples of the OTA
       offset, the R_in/R_cal ratio and the nine DAC currents, and every sample is held to
       +-0.5%; the OTA input pair and the DAC sources are sized for it.
     - Rows integrator_offset_mismatch (bench integ_loop) and dac_step_mismatch (bench dac),
       ten fixed-seed samples at tt in the CI run, show both errors on the schematic: up to 4.8 mV and
       0.61 LSB, both missed and listed. The calibration bench itself waits for the model and
       the logic: pending item ``cal_mismatch``.
   * - The model is linear by construction. Its packet charge depends on the code alone, so
       f = (I_in - I_leak) / Q is exactly linear and the 64-input model row cannot fail. A
       packet that shrinks by 0.6% from low rate to 1 MHz (incomplete ramp reset, bias kick)
       bows the transfer by about 0.15% FS, and adds about 0.13% slope error after
       calibration at 75% FS, where 0.067% is budgeted.
     - serious
     - The model's packet charge is a function of the code and of the time since the last
       packet, taken at each corner from transistor runs of the packet path at several rates,
       one after a long idle interval.
     - Not built yet: pending item ``packet_vs_rate`` (model). The transistor bow is measured
       now by the transfer bench at five inputs.
