Largest trim step over mismatch, extracted input stage
======================================================

The CI run of commit 86a6dca failed trim_step_max_mismatch: 1.2676 mV at tt,
27 C, sample 13, against 1.25 mV, with the input stage extracted. The
schematic had given 1.227 mV over the same samples (trim range note for
ff_cold). The same run's least range over samples was 16.04 mV at ff_cold,
sample 20, so the range row had 0.3% to spare.

Cause
-----
Three spreads share a window whose ends are 1.25 mV for the largest step and
16 mV / 15.5 = 1.032 mV for the mean step at the least-range corner, a ratio
of 1.21:

- The end codes' steps sit 3.9% over the mean step (1.184 against 1.139 mV at
  tt, 27 C). At code 0 the null holds o1 at -42 mV, and the gain from o1 to
  o2 falls there by 4.0% (2.867 to 2.753) while the input stage's falls by
  0.4%; the DAC injects at o2, so the second pair's compression raises the
  input-referred step at both ends. Read from the whole block's DC sweeps at
  tt, with o1 and o2 printed per code.
- The corners at 27 C: range 17.65 mV at tt, 17.49 at ss_hot, 17.02 at
  ss_cold and 16.98 at ff_cold. tt lies above both the ss corner at the
  high-resistance poly and the ff one, so no single MOS or resistor slope of
  the drive lifts both.
- Mismatch: the range's sigma over 30 samples is 2.7%.

The supply is not a cause: at 27 C the range moved under 0.4% between 1.14
and 1.26 V at tt, ss_hot and ff_cold (`--at vdd=1.14` and `--at vdd=1.26`).

Attempts
--------
Each line is `signoff sim signoff/quoterm.toml trim_steps --corner
tt,ss_cold,ff_cold --samples 30 -j 8`, input stage extracted, with the
bench's DC sweeps. Since the DAC's scale moves both rows together, the figure
of merit is the largest step at tt over the least range at ff_cold; the rows
need 1.25 / 16 = 0.0781.

=====================================  ============  ==============  =======
Change                                 Largest step  Least range     Ratio
=====================================  ============  ==============  =======
none (commit 86a6dca)                  1.2668 mV     16.044 mV       0.0790
1: XRA 4.79 to 4.65 um, step -1.6%     1.2461 mV     15.787 mV       0.0789
2: PMOS mirrors 80 um / 1 to 2 um      1.2171 mV     15.517 mV       0.0784
3: as 2, and the pair at L = 2 um      1.0779 mV     13.712 mV       0.0786
2 with XRA at 5.11 um (kept)           1.2626 mV     16.085 mV       0.0785
=====================================  ============  ==============  =======

1. Scaling alone moves the miss from one row to the other: the step row
   holds, and the range falls under 16 mV at ff_cold (15.79 mV) and ss_cold
   (15.83 mV).
2. The mirrors' current error reaches the step multiplied by about 2.2,
   because the DAC takes a 60 uA difference of 134 and 74 uA. At L = 2 um the
   range's sigma fell from 2.7% to 2.6% at tt, and the ratio by 0.7%, still
   0.4% short of the window. The longer mirrors also cut the scale by 3.2%.
3. The pair at L = 2 um as well cut the scale by 13% and left the ratio where
   2 had it: the pair's offset is not the share that is left.

Kept: attempt 2 with the divider's XRA at 5.11 um, which centres the scale.
The whole five-corner run (`--samples 30`, 105 runs) then gave every nominal
row met (least step 1.074 mV at ff_cold, 27 C; largest 1.246 mV at tt,
-20 C; least range 16.97 mV at ff_cold), every range over samples at least
16.085 mV, and trim_step_max_mismatch at 1.2626 mV (tt, sample 13), 1.0%
over. The bench's line was then set to the new 1.14 mV design step, and a
clean-clone run of `.ci/run` at commit fab1e8a read 1.2629 mV for the same
sample. The row stays on the pending list with that figure.

What is left
------------
The lever that remains is the 3.9% end-code excess. Injecting the trim at o1
would leave the second pair balanced at every null, and a degenerated second
pair would compress less; both change the signal path's gain, bandwidth and
the DAC's tracking of A1 gm2, so they are left for the work that draws the
gain stage, with this row open until then.
