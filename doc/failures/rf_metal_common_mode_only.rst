RF's metal sized for the common-mode current alone
==================================================

The current table sized RF, its heads and the inp and inn buses for 1.71 mA a
side, the current of a source common mode 0.5 V off the block's input level.
The rf_current bench at ff, 1.26 V, 100 °C with bcs resistors (``signoff sim
signoff/crossings/quoterm_crossings.toml rf_current --corner ff_hot_1v26 --at
temp=100 --samples 0 -j 1``, extracted core, commit 6e9a133) read 2.16 to
2.49 mA a side for a steady 0.4 to 0.6 V difference from the source with its
centre tap at 0.64 V, 2.40 to 2.89 mA with it at 1.14 V, and 3.60 mA at a
1.0 V difference. The drawing held 2.4 mA a side at the limit (3 Via3 cuts
and 4 Via1 cuts a head, 1.2 um of Metal3), which is 1.92 mA with the 25%
margin.

Cause
-----
A switched pair pulls its o1 down while the driven input keeps rising, so RF
carries the pair's share on top of the source's common-mode current. The table
took the second alone.

Fix
---
Each RF head has three rows of cuts on Metal1 drawn past its contact bar, 12
cuts on every via layer that it uses, and the inp and inn buses are 2.4 um. The paths now
hold 3.67 mA a side, the largest current of the sweep with the trim DAC moved
to o1, with a least margin of 1.31 on the input buses. The stage grew 2.4 um
taller, and its inputs gained 4.8 fF (inp) and 7.0 fF (inn) of wiring. The
whole block's bandwidth at ss_cold went from 1.124 to 1.123 GHz and the worst
Sdd11 from -11.33 to -11.32 dB at ss_hot_wcs (``signoff sim
signoff/quoterm.toml sparam noise --samples 0 -j 2`` at the five corners,
commit dd4b1b1).
