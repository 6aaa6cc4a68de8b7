Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. They worked concrete cases through it by hand, and each fault they could
show is listed below with the fix that went into the plan and the test or run
that now covers it. A second reading of the plan and the specification added
the cases at the end.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A bench load of 50 ohm from each output to ground pulls outp and outn
       to 0.51 V, puts the output pair in triode and draws 47 mW.
     - high
     - Every bench loads the block with 100 ohm between outp and outn (centre
       tap open) and 100 fF per pin. The output common mode of 0.99 to
       1.14 V is a requirement on the next stage.
     - Every bench's load; the power row; the function bench prints the output
       common mode (out_cm_v).
   * - 2
     - The high-loop-gain noise formula read 1 to 2 dB low at the planned loop
       gain of about 1.5.
     - high
     - Loop gain raised (gm1 near 60 mS, RL1 75 ohm, RF 270 ohm). The model
       solves the two-node half circuit exactly.
     - nf row at every corner (noise bench); model_nf row once the model is
       built.
   * - 3
     - Stage-1 gain and input resistance left out the forward current through
       RF.
     - medium
     - Budgets use (gm1 - 1/RF)(RL1 || RF) and (RF + RL1)/(1 + gm1 RL1).
       The first operating point showed that the pair's own drain conductance
       matters as much (see the note on stage-1 output resistance).
     - s21 and s11 rows (sparam bench); the model's A1 against the block
       simulation once the model is built.
   * - 4
     - With rfmode=1 the kit adds 40 ohm of gate resistance per instance,
       divided only by parallel instances, so one wide device has about 40 ohm
       of RG.
     - high
     - The input pair is 32 separate instances a side (1.25 ohm of rgo). The
       extraction must keep them apart.
     - nf row on the schematic now and after extraction once the core is
       drawn.
   * - 5
     - At 100 C, 1.14 V and low-sheet resistors the gain falls below 12 dB.
     - high
     - The ss_hot corner takes res bcs and cap wcs.
     - s21 and function rows at ss_hot. The function bench at ss_hot
       gives 10.5 dB today, so the row stands on the pending list.
   * - 6
     - A unit current copied from a flat ibias makes the trim step grow about
       40% at 100 C, so a trimmed sample drifts out of +-2 mV.
     - high
     - The DAC's unit current comes from a replica of stages 1 and 2.
     - trimmed_drift row (trim bench, 30 samples); the trim_steps bench at
       -20 C and 100 C.
   * - 7
     - The kit draws each instance's length with a sigma of 2 nm, not scaled
       by area, which gives a one-instance pair 4 to 5 mV of offset sigma.
     - medium
     - Repeated instances: 32 a side in stage 1, 8 a side in stage 2.
     - offset_sigma row (offset bench, 30 samples).
   * - 8
     - A noise model without T/T0 reads 0.7 dB low at 100 C.
     - medium
     - The noise-figure code takes every internal source at the circuit
       temperature and the source at 290 K.
     - Pad test at 27 C and 100 C in the measurement tests; model_nf at
       ss_hot once the model is built.
   * - 9
     - A sign-only binary search can stop a whole step from the best code.
     - medium
     - After the search the code is compared with both neighbours and the
       smallest offset kept.
     - trimmed_offset row (trim bench, 30 samples).

Cases from a second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The plan's CMFB drives vctl straight from its NMOS pair, whose common
       source sits at 0.47 to 0.54 V while vctl must be 0.56 to 0.59 V. A
       stability bench run with that structure in place of the CMFB (in a
       scratch copy, not kept) gave a loop gain of 9 dB at tt,
       0.7 dB at ff_cold and none at ff, 1.26 V, 100 C, with o1 settling 22
       to 64 mV below vref and stage 1 at 9.8 mA. The phase-margin row still
       passed at tt (105 degrees).
     - high
     - A current-mirror OTA: PMOS diode loads mirrored 1:3 to the output
       branches, one side returned through an NMOS mirror, so vctl can sit
       anywhere from 0.4 to 0.6 V with every device saturated.
     - cmfb_o1_error row (stability bench, every corner, within 20 mV); the
       bench prints the loop's DC gain.
   * - 11
     - A replica pair at the signal path's current density, on the 0.09 mA
       left for the DAC reference, has about 11 mV of offset sigma against a
       20 mV drive, so the unit current and the trim step become almost
       random.
     - high
     - The reference is one wide pair (40 um a side, L = 0.5 um) at the
       signal pairs' gm/Id, driven with 35 mV, so its offset is about 3% of
       the drive. A 1 um replica was rejected because it does not follow
       A1 gm2 over temperature (see the note on the DAC replica).
     - trim_step_min_mismatch and trim_step_max_mismatch rows (trim_steps
       bench, 30 samples); the model's 1000-seed yield once it is built.
   * - 12
     - No bench checked the DAC's range or step, so a unit current off by a
       factor of two would pass every row with half the specified range.
     - high
     - A bench steps all 32 codes at every corner and prints the least and
       greatest step and both end values, input-referred.
     - trim_step_min, trim_step_max, trim_range_low and trim_range_high rows
       (trim_steps bench, every corner). The range misses at ss_cold and
       ss_hot stand on the pending list.
