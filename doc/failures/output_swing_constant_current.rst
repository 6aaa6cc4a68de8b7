Output P1dB held short by the output tail
=========================================

The output 1 dB compression point read -14.4 dBm at tt against the -12 dBm
stretch row (`signoff sim signoff/quoterm.toml p1db --corner tt
--schematic`), with M3 as 8 instances of 25 um a side on a 55-unit tail. A
sizing deck that is not kept (the p1db bench's source and load, with o1 and
o2 saved, at tt on the schematic) shows the output stage compressing first.
At the step where the whole block has compressed by 0.94 dB, M3 accounts for
0.82 dB, the gain stage for 0.11 dB and the input stage for 0.01 dB.

Cause
-----
Each side's current swings by at most half the tail into 25 ohm, so the
differential limit is I3 x 25 ohm, about 140 mV at 5.7 mA. Linearising M3
brings the pair closer to that limit but never past it. We tried two
linearisations at constant current, and neither reached the row.

1. Source degeneration on a split tail: two 27.5-unit tails with an rppd
   between them, M3 widened to win back gain. We swept 8 to 16 instances a
   side and 8 to 24 ohm.
2. A multi-tanh doublet: two pairs on their own 27.5-unit tails, each with 16
   instances on one side and 4 on the other, in opposite senses.

Attempt 1 is the degenerated pair with 12 instances and 8 ohm, attempt 2 the
doublet, and the fix is described below. Every figure is from the schematic:
`signoff sim signoff/quoterm.toml BENCH --corner
tt,ss_hot,ss_cold,ss_hot_wcs,ff_cold --schematic -j 2` for function and
sparam, the same at tt for power and p1db. "Fine steps" is the sizing deck
with steps of 2, 10, 15, 20, 25, 30, 35, 40 and 50 mV.

+---------------------------+--------+-----------+-----------+--------+
|                           | Today  | Attempt 1 | Attempt 2 | Fix    |
+===========================+========+===========+===========+========+
| p1db bench (dBm)          | -14.41 | -13.98    | -13.35    | -11.70 |
+---------------------------+--------+-----------+-----------+--------+
| Fine steps (dBm)          | -12.08 | -11.46    | -11.28    | -10.27 |
+---------------------------+--------+-----------+-----------+--------+
| power_mw at tt            | 23.20  | 23.29     | 23.39     | 24.75  |
+---------------------------+--------+-----------+-----------+--------+
| out_cm_v, ss_cold (V)     | 1.032  | 1.030     | 1.028     | 1.031  |
+---------------------------+--------+-----------+-----------+--------+
| out_cm_v, ss_hot (V)      | 0.990  | 0.987     | 0.984     | 0.990  |
+---------------------------+--------+-----------+-----------+--------+
| Function, tt (dB)         | 14.88  | 14.68     | 13.80     | 13.84  |
+---------------------------+--------+-----------+-----------+--------+
| Function, ss_hot (dB)     | 14.20  | 14.12     | 13.25     | 13.25  |
+---------------------------+--------+-----------+-----------+--------+
| Function, ss_cold (dB)    | 13.84  | 13.78     | 12.84     | 13.04  |
+---------------------------+--------+-----------+-----------+--------+
| Function, ss_hot_wcs (dB) | 14.69  | 14.59     | 13.76     | 13.71  |
+---------------------------+--------+-----------+-----------+--------+
| Function, ff_cold (dB)    | 15.72  | 15.44     | 14.52     | 14.60  |
+---------------------------+--------+-----------+-----------+--------+
| Bandwidth, ss_cold (GHz)  | 1.227  | 1.100     | 0.949     | 1.123  |
+---------------------------+--------+-----------+-----------+--------+
| Sdd11, ss_hot_wcs (dB)    | -11.37 | -11.34    | -11.29    | -11.35 |
+---------------------------+--------+-----------+-----------+--------+
| Least mu                  | 1.71   | 1.56      | 1.37      | 1.22   |
+---------------------------+--------+-----------+-----------+--------+

ss_cold has the least bandwidth and ss_hot_wcs the worst Sdd11 in every
column. The doublet also misses the bandwidth row, because its 20 instances a
side load o2.

Over the whole sweep, a quasi-static estimate from a DC sweep of the block
at tt (another sizing deck, within 0.1 dB of the bench today) never read
better than -12.8 dBm on the bench's steps while the gain stayed high enough
for 12 dB at ss_cold. It reached -12 dBm only near 12 dB of gain at tt, which
leaves ss_cold about 1 dB short. An ideal clipper at 137 mV with 15 dB of
gain would itself read -12.8 dBm on the bench's steps (a numerical check,
not a simulation).

Fix
---
Two things were wrong, and the second hid the first attempt's success.

The bench's amplitude steps jumped from 10 mV (0.29 dB of compression) to
30 mV (2.5 dB), and the point was interpolated between the two, so it read
1.4 to 2.5 dB low. On a tanh limiter whose point falls where the block's does
that grid reads 1.6 dB low (tests/test_p1db.py). The steps are now 2, 10, 15,
20, 25, 30, 40, 60, 90 and 140 mV, which read the same limiter within 0.04 dB.

With the bench reading true, attempt 1 meets the row at constant current.
The third column of the table (66 units and a PMOS bleed) is not kept: it
cost 1.55 mW, 0.8 dB of function margin at ss_cold and a least mu of 1.22,
for a row that gates nothing. The output stage is attempt 1 with the tail
trimmed to 53 units (5.3 mA), which puts the output common mode back at
0.99 V at ss_hot. After the DAC's reference change, on the schematic unless
marked:

+---------------------------+-------------------------------+
| p1db, tt, extracted core  | -11.75 dBm                    |
+---------------------------+-------------------------------+
| power_mw at tt            | 23.33                         |
+---------------------------+-------------------------------+
| out_cm_v, ss_hot / ss_cold| 0.992 / 1.034 V               |
+---------------------------+-------------------------------+
| Function, worst (ss_cold) | 13.53 dB                      |
+---------------------------+-------------------------------+
| Bandwidth, worst (ss_cold)| 1.096 GHz                     |
+---------------------------+-------------------------------+
| Sdd11, ss_hot_wcs         | -11.33 dB                     |
+---------------------------+-------------------------------+
| Least mu                  | 1.56                          |
+---------------------------+-------------------------------+

From `signoff sim signoff/quoterm.toml function sparam power --corner
tt,ss_hot,ss_cold,ss_hot_wcs,ff_cold --schematic` and `signoff sim
signoff/quoterm.toml p1db --corner tt`. The price is about 0.4 dB of Sdd21
and 11% of bandwidth at every corner, because the twelve instances a side
load o2.
