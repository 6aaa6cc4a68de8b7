Trim range short over mismatch at ff_cold
=========================================

With the drive as a fraction of one diode's Vgs (600 ohm of rsil in the upper
leg), `signoff sim signoff/quoterm.toml trim_steps --corner ff_cold --samples
30 --schematic -j 2` at commit 5c3ba0c gave ranges of 15.61 to 17.18 mV at
27 C, with 3 of 30 samples under 16 mV on each side (nominal 16.32 mV,
schematic). The nominal step at 27 C was 1.098 mV at tt and 1.034 mV at
ff_cold, while the largest step over 30 samples at tt was already 1.239 mV.

Cause
-----
Hand decks of the whole block (operating point at code 16, 27 C, schematic)
gave a drive of 26.00 mV at tt, 28.39 at ss_cold, 26.87 at ss_hot and 23.61 at
ff_cold. The rsil's sheet moves 14% over the resistor corners against the
rppd's 10%, so the fraction was 3.8% higher at wcs than at bcs. That lifted
ss_cold (wcs) and pulled ff_cold (bcs) down by about 2% each. The rest of the
chain gives about 3% more step a mV of drive at bcs, and 3% less at wcs.

Attempts
--------
Steps below are nominal at 27 C from `signoff sim signoff/quoterm.toml
trim_steps --corner tt,ss_hot,ss_cold,ff_cold --schematic --samples 0 --at
temp=-20,27,100`, schematic.

1. Diode fed from vbn instead of vbc, divider returned to vss, no rsil. The
   tracked current falls 12% at ss and cancels the diode's Vt, so the drive
   held within 26.6 to 27.6 mV (hand decks) and the step was left with the
   chain's own corners: 1.147 mV at tt, 1.016 at ss_cold, 1.199 at ff_cold.
2. Pin-fed diode with the divider returned to vss, so 0.21 V of the source
   resistor sits in the span. Hand decks only: the drive moved +5.3% at
   ss_cold, -1.4% at ss_hot and -5.7% at ff_cold against tt, which leaves the
   ss steps about 5% under tt. It was not run through the bench.
3. All-rppd divider, a fraction of Vgs alone. The corners balanced (1.107 mV
   at tt, 1.069 at ss_cold, 1.114 at ss_hot, 1.063 at ff_cold), but at tt the
   step was 1.193 mV at -20 C and 1.049 mV at 100 C, and step_max reached
   1.295 mV at ss_hot, -20 C. Rhigh alone in the lower leg would give the
   needed temperature slope only with a 6.7% shift over the resistor corners
   (worked out from the sheet corners).

Fix
---
The temperature slope comes from 300 ohm of rsil in the upper leg and
1.5 kohm of rhigh in the lower one. Their shares are chosen so both legs move
11.2% over the resistor corners, and the fraction rises about 1100 ppm/K.
The divider returns 0.35 kohm below the diode's source, which trims ss_hot's
step by 1.6% against 0.35% at ss_cold. The rsil stays, because no mix of rppd
and rhigh alone gives the slope without a corner shift.

The nominal rows come from the same five-corner command with ss_hot_wcs
added, and the sample rows from `signoff sim signoff/quoterm.toml trim_steps
--corner tt,ss_cold,ff_cold --schematic --samples 30 -j 4` (schematic):

================================  =========  =====================
Figure                            Value      Where
================================  =========  =====================
Least step, nominal               1.072 mV   ss_cold, 27 C
Largest step, nominal             1.239 mV   tt, -20 C
Least range, nominal              16.97 mV   ff_cold, 27 C
Least range over samples          16.20 mV   ss_cold and ff_cold
Largest step over samples         1.227 mV   tt
Least step over samples           0.972 mV   ss_cold
================================  =========  =====================

The range sigma is 2.2% at each corner. The largest step over samples is
always at an end code, where the input stage compresses, not at the middle.
