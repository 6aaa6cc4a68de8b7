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

These are numbered S1 to S3 here, so that the numbers 10 to 15 stay with the
review of the revised plan below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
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
   * - S2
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
   * - S3
     - No bench checked the DAC's range or step, so a unit current off by a
       factor of two would pass every row with half the specified range.
     - high
     - A bench steps all 32 codes at every corner and prints the least and
       greatest step and both end values, input-referred.
     - trim_step_min, trim_step_max, trim_range_low and trim_range_high rows
       (trim_steps bench, every corner). The range misses at ss_cold and
       ss_hot stand on the pending list.

Cases from the review of the revised plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Result
     - Covered by
   * - 10
     - Output current and gain moves alone cannot lift the function row
       from 10.3 dB at ss_hot within the power budget.
     - high
     - Fixed. quoterm_bias makes a tracked current (a weak-inversion
       delta-Vgs over an rppd, fed from the pin) that rises with temperature
       and falling sheet resistance, and every tail, the CMFB reference and
       half of the DAC drive take it from vbn. The loss from tt to ss_hot
       fell from 3.83 dB to 0.66 dB (83% cancelled). The output stage needed
       no top-up.
     - function row at every corner (14.22 dB at ss_hot, 13.85 dB least at
       ss_cold); the reference_loop_gain and reference_peaking rows
       (reference bench, every corner); the ff hot crossings.
   * - 11
     - A start-up bench judged against an operating point can share a dead
       state with it.
     - high
     - Fixed. The startup command bench solves the op with vdd and ibias at
       their final dc values, judges every bias node and the reference's
       loop nodes against it, solves the reference from a .nodeset and from
       zero, and compares the settled supply current with the op's and with
       a design value per corner. A planted slip (the pin's copy sent to
       vss instead of the reference's diode) leaves a stable state at about
       70% of the design current: every solve agrees with the transient
       there, and only the design ratio (0.68 to 0.75) shows it. An earlier
       slip, the copy landing on the top of XRT, left only the dead state,
       but once the DAC's mirrors changed its op from the intended state no
       longer converged as an op at ss_cold, so the bench gave no value there
       instead of a fail, and the slip was replaced.
     - startup, startup_supply_ratio, startup_supply_design and
       startup_reference_state rows (every corner); the fault
       reference_no_pin_current, caught by startup_supply_design.
   * - 12
     - ff at 1.14 V, 100 C with bcs resistors is as low in gain as ss_hot and
       is not a corner.
     - medium
     - Run. With the tracking bias the function figure there is far above
       the 12.7 dB budget.
     - doc/crossings.rst (make crossings).
   * - 13
     - The trim-step ceiling was checked only where ff is cold.
     - medium
     - Fixed. The four trim_steps rows run at -20 and 100 C of every corner.
       That showed the step 11% low at ss and 7% high at 100 C. The DAC drive
       is now half tracked and half from the pin's current, which removes the
       temperature rise (the ss shift stays, about -10%), and the step is set
       to about 1.1 mV at typical.
       Steps were then 0.946 to 1.222 mV and the ranges at least +15.44 /
       -14.44 mV (commit dcaef88). Case 19 below replaced that drive with a
       fraction of a diode's Vgs: steps now 1.074 to 1.246 mV over the three
       temperatures of every corner.
     - trim_step_min, trim_step_max, trim_range_low and trim_range_high
       rows with at = {temp = [-20, 100]}; the two mismatch rows.
   * - 14
     - Under the layout key the offset sigma would be taken on finger-by-
       finger devices and read low.
     - medium
     - Still open, on the pending list with a reason starting 'tool:'. A
       command bench that includes the schematic netlists of all six cells
       gave the same per-sample offset as the deck on the schematic, but
       signoff refuses a command bench that never reads $SIGNOFF_NETLIST.
       The deck therefore stays, the row is judged on the extracted core, and
       the schematic figure from `signoff sim --schematic` over the same 30
       samples stands beside it in the README.
     - offset_sigma row (30 samples, extracted core); the schematic run
       recorded in the README.
   * - 15
     - Hot with high resistors has the worst match.
     - medium
     - Covered. The locked limits hold the fifth corner ss_hot_wcs, and the
       s11 row is judged there on the extracted core.
     - s11 row at ss_hot_wcs.

Cases from the review of the landed block
-----------------------------------------

A review of the landed block and of the plan beyond the specification raised
these cases. Figures are from the CI run named in the README unless a run is
named here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Result
     - Covered by
   * - 16
     - The drawn core was over the kit's current densities (two 1 um Metal4
       tail straps at about 4.1 mA each, RL1 landing on two Via3 cuts).
     - high
     - Fixed for all six blocks. Every path is sized for ff, 1.26 V,
       100 C with bcs resistors and at least 25% margin; the DAC's paths
       are sized at -20 C, where its unit current is larger. The least
       margins are 1.31 (input stage, inp/inn bus), 1.31 (gain stage, the
       top of a pair drain strip), 1.34 (output stage, a pair source strip
       on Metal2), 1.65 (trim DAC, the o1 spine's six Via3 cuts), 1.55
       (CMFB, a Via2 cut of XMN5 or XMN6) and 2.71 (bias cell, XMD's drain
       Via2).
     - The tables of Input stage currents, Gain stage currents, Output
       stage currents, Trim DAC currents, CMFB currents and Bias cell
       currents; each block's analog configuration; every whole-block row
       on the six extracted blocks.
   * - 17
     - The tail current returned through the substrate ring.
     - high
     - Fixed for all six blocks. In each, the device currents return on a
       Metal5 strap along the bottom edge to the block's labelled vss pin,
       the guard ring and the substrate strips tie the substrate and the
       dummies only, and they meet vss at one point. The input stage's
       power-down buffer has its own vss line.
     - Each block's layout script and its current table; DRC and LVS of
       each block's configuration; an extraction of the input stage with
       the ring's only via to vss removed left no device terminal on the
       untied substrate (the failure note Power-down buffer grounded
       through the guard ring).
   * - 18
     - The source common-mode window was quoted for every row but measured
       for three, and above the 1.14 V supply.
     - medium
     - Fixed. The sweep rises until the tap reaches 1.14 V and falls until a
       row fails. At each end of the window the sparam, noise and stability
       rows run as well, and an end that misses one moves inwards. The
       datasheet quotes the span per corner.
     - source_cm_below and source_cm_above rows (source_cm bench, every
       corner); tests of the window search and of the end checks.
   * - 19
     - The trim range was short of the specification's +-16 mV at the ss
       corners.
     - high
     - Fixed. The DAC reference's drive is a fraction of a diode's Vgs, so
       the step follows A1 gm2 across the MOS corners, and the code is
       centred (no fixed unit). The range rows read +-16 mV from the
       untrimmed midpoint at 27 C of every corner.
     - trim_range_low and trim_range_high (27 C, every corner), with their
       mismatch rows at tt, ss_cold and ff_cold; trim_step_min and
       trim_step_max at -20, 27 and 100 C.
   * - 20
     - The datasheet's worst supply current and its second load were not
       measured.
     - medium
     - Fixed. `make datasheet` runs the power bench at every corner and at
       ff, 1.26 V, 100 C, and the datasheet gives only the load that the
       benches run (100 ohm with the centre tap open).
     - The datasheet's operating conditions and supply current table.
   * - 21
     - Power-down drew about 1.5 mA through the input pins from a
       DC-coupled source that stays on.
     - high
     - Fixed. A PMOS header at the common top of RL1 opens in power-down;
       with the tap at either end of the window the source then drives at
       most 1.4 uA, and the block draws at most 7.9 uA in all.
       It costs about 8 mV of o1 level at tt and nothing in stage-1 current,
       because a 1/160 replica sits in the CMFB's reference string, and
       against a short in its place 0.10 to 0.12 dB of Sdd21, 0.17 to
       0.18 dB of Sdd11 and 0.06 dB of noise figure (schematic, tt and
       ss_cold).
     - pd_supply, pd_current and wake rows (powerdown bench, every
       corner, source floating, and after entering during the ramp), and
       pd_supply_tap, pd_current_tap and wake_tap (pd_tap bench, every
       corner, the centre tap at 0.64 and 1.14 V, one run a level);
       pd_ramp_settle and pd_low_level rows; the fault
       vctl_floating_in_powerdown, caught by pd_current_tap (with the
       source floating nothing feeds the tail that the fault leaves on).
   * - 22
     - A reference pair at the signal pairs' geometry would break the step's
       mismatch.
     - high
     - Fixed. The pair is four 80 um / 1 um instances a side, the corner
       tracking comes from its drive, and the PMOS mirrors run at L = 2 um.
       With the DAC on o1 the end codes' excess is gone, and over the
       samples the largest step reads 1.237 mV (tt, sample 29) and the least
       range 16.44 mV (ss_cold, sample 14), CI run of 2d406c6 (1.227 and
       16.56 mV at ad4efb9, before the DAC's power-down switches). On o2 it had
       read 1.263 mV after three recorded attempts (failure note "Largest
       trim step over mismatch, extracted input stage").
     - trim_step_min_mismatch, trim_step_max_mismatch and the range mismatch
       rows (30 samples at tt, ss_cold and ff_cold, 27 C).
   * - 23
     - A sign-only calibration engine cannot reach +-1 mV.
     - high
     - Not built yet (on the pending list). The trim code still comes from
       pins.
     - The calibration bench over 30 samples at every corner, when it is
       built.
   * - 24
     - Current density was to be sized from the quiescent half tail.
     - high
     - Fixed for all six blocks. In the input stage every per-side path
       carries 15.05 mA, the whole tail after the CMFB has taken both sides'
       RF current at the source's upper edge (0.5 V off, bcs RF). In the
       gain stage (4.39 mA tail) and the output stage (7.83 mA tail, whose
       back-termination heads and vdd taps carry it too) every per-side path
       carries the whole tail. The DAC's o1 paths carry all 31 units and the
       common-mode return at the end codes.
     - The tables of Input stage currents, Gain stage currents, Output
       stage currents and Trim DAC currents.
   * - 25
     - The P1dB plan broke the output common mode at ss_cold and the power
       budget.
     - medium
     - Fixed. M3 is linearised at constant current (degeneration between
       split tails, 5.3 mA), and the p1db bench's steps now lie 5 mV apart
       through the compression point, where the old grid read 1.4 to 2.5 dB
       low (doc/failures/output_swing_constant_current.rst). P1dB reads
       -11.75 dBm at tt, the output common mode 1.03 V at ss_cold and the
       power 23.4 mW at tt.
     - p1db row (stretch, tt); power row; function row and the output
       common mode printed by the function bench; a p1db test on a soft
       limiter at the bench's own steps.

Findings on the power-down, trim-range and output-swing landing
---------------------------------------------------------------

A later review read the landed block and reran its own DC sweep. Every case
was then run here.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - RF's metal was sized for the source's common-mode current alone, while
       a fully switched stage drives RF too (2.16 to 2.88 mA a side against
       1.92 mA with the margin).
     - high
     - Fixed. The rf_current bench sweeps the source difference to ±1.0 V at
       ff, 1.26 V, 100 °C, bcs, with the tap at 0.64 and 1.14 V. RF drew
       3.67 mA a side at most (DAC on o1, end code, tap 1.14 V), and RF's
       heads, landings and the inp/inn buses are sized for it. Least margin
       1.31 (the inp/inn bus). The stage's own sign-off ended in SIGNOFF
       PASS on the new drawing.
     - doc/input_stage_currents.rst, with the sweep's run named; the input
       stage's analog configuration; every whole-block row in the CI run of
       2d406c6.
   * - 27
     - The trim step rested on rsil, rppd and rhigh, which the kit's
       statistical model varies apart; with rsil 3σ high and rhigh 3σ low the
       largest step reached 1.255 mV.
     - high
     - Fixed. The DAC now injects at o1 and its drive's divider is rppd
       alone, with the temperature slope from the tracked current. No
       netlist holds rsil. With rppd and rhigh 3σ apart either way the step
       reads 1.138 to 1.160 mV and the range ±17.75 mV at least.
     - trim_step_max_skew, trim_step_min_skew and the two range skew rows
       (trim_steps_skew bench, tt, 27 °C).
   * - 28
     - The trim-step crossings were closed on a run of an older DAC.
     - medium
     - Rerun on the DAC at o1 at the six crossings and at typical, 1.26 V,
       −20 °C: steps 1.111 to 1.203 mV, ranges ±17.30 mV at least, no miss.
     - doc/crossings.rst, "Trim steps with the DAC on o1".
   * - 29
     - The output common mode quoted to the next stage was not the measured
       least (0.972 V at ff, 1.14 V, 100 °C, bcs).
     - medium
     - Quoted as measured. The least over the corners and crossings is
       0.973 V at that crossing (0.993 V at the corners). Holding 0.99 V by
       feeding part of the output tail from the pin current left P1dB
       0.08 dB of margin and was not taken.
     - function bench at the corners and at the crossings (commit d4d6233);
       the datasheet's operating conditions.
   * - 30
     - The power-down measurement code had no tests.
     - medium
     - Fixed. The figure-taking code is a function of its own, tested on
       signals with known answers, worsts in both orders, and a missing,
       truncated and garbled wrdata file, each of which fails.
     - tests/test_powerdown.py.
   * - 31
     - The datasheet named no trim search, so a system could stop a step
       from zero (case 9).
     - medium
     - Fixed. The datasheet's trim code row names the neighbour search and
       the sign-only search's error.
     - The datasheet's operating conditions.

The lesser points were taken too: the power-down tap and the rows' text say
0.64 V, the window's least common end; wake-up is run with the source
floating and with its tap at 0.64 and 1.14 V; the input level reads 0.799 to
0.949 V; `make venv` checks for Python 3.12 or later and removes a venv whose
install failed; and `make sim` runs one bench with the venv on PATH.

Moving the DAC to o1 also moved its power-down: o1's return sees the
header's open top, so a leaking return drove its current through RF into the
source, and the one-layer drive's leg to drive_bias conducted. The DAC now
has its own pd buffer (failure note "Trim drive conducts in power-down").

Findings on the model
---------------------

A review of the model, its bench and its fault raised these cases. They are
numbered M1 to M5 here, so that the numbers 16 to 25 stay with the review of
the landed block below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A model whose noise parameters were read off the whole block's own
       .noise run would agree with it by construction.
     - high
     - Every parameter comes from a block simulated alone at the block's
       operating point: the input stage with its gates and o1 held (gm1,
       gds1, the capacitances), with its tail off (RL1, RF), with its gates
       held and o1 free (Rn), and stage 2 onward driven at o1 (its load on
       o1, A2, the gain to the pins, its noise). The whole block's .noise
       run is used only as the figure to meet.
     - model_nf row at every corner; each run's model.json names the block
       simulation behind every parameter.
   * - M2
     - The specification's high-loop-gain expression reads 0.7 dB low at
       typical (3.56 dB against 4.28 dB), so a model built on it alone would
       miss the 0.5 dB agreement.
     - high
     - The model solves the two-node half circuit exactly, with every
       internal source at the circuit temperature and the source at 290 K,
       and prints the expression beside it (nf_expression_db).
     - model_nf row; tests of the half circuit worked by hand, at 100 C, and
       of the expression where it is exact (gm1 very large).
   * - M3
     - A slip in a circuit moves the block and its model together, so
       model_nf alone never catches it.
     - medium
     - The model's own Sdd21 at 100 MHz is held to the specification's
       12 dB at every corner (row model_s21).
     - The planted fault stage2_load_halved (RL2 drawn at twice its width),
       which the model sees through its stage-2 block simulation.
   * - M4
     - The o2 pole fitted at 1 GHz stands for two poles (o2 and the output),
       so the model's bandwidth reads high.
     - low
     - Partly fixed. The model now takes the o2 and output poles apart (fo2
       and fout) and solves the -3 dB point with scipy. It still reads 5.1 to
       5.5% above the transistors at every corner, printed as bw_error_pct
       and unjudged; the gain after o1 matches within 0.1% at 1.36 GHz, so
       the rest sits in the stage-1 loop and o1's load. The bandwidth row is
       judged on the transistors.
     - bw_model_ghz, bw_error_pct beside bw_ghz in every model run.
   * - M5
     - The trim step's mismatch rows are taken at tt alone, while the widest
       step is at ff_cold and -20 C.
     - low
     - Partly fixed. The mismatch rows now run at tt, ss_cold and ff_cold,
       at 27 C. On the present circuit the offset_pairs samples of `make
       yield` (commit 80b88c6) have one step above 1.25 mV, 1.252 mV at tt
       and -20 C, and trim_step_max_mismatch reads 1.263 mV at tt and 27 C.
       The neighbour search still lands every one of 1000 seeds within
       0.68 mV. Both are listed in signoff/pending.
     - `make yield` (build/yield/yield.md).
