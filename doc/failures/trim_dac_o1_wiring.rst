Trim DAC loaded o1 far beyond its estimate
==========================================

The first drawing that passed DRC and LVS (commit 3d5244f) put 136.9 fF of
wiring on o1p and 132.3 fF on o1n, 47.3 fF of it between the two, in the
extraction of ``signoff run signoff/quoterm_trim_dac.toml -j 2``. The
schematic's wire loads had estimated 10 fF each. o1 is the first stage's
output, whose pole sets much of the bandwidth.

Cause
-----
The common-mode return shared a row with the drive's mirrors, so o1p's and
o1n's tracks ran the row's whole 200 um side by side, beside drive_bias and
gate_high. Their spines ran 200 um from the switches, below the reference,
up to that row, and each o1 track crossed a field of 50 spines to reach them.

Fix
---
The return has a row of its own directly above the switches, and in both rows
o1p and o1n lie 3 um apart. Their spines sit nearest the rows with the
substrate's spine between them, every spine but the pins' moved right of the
rows, and the o1 pins cross only the pins' spines. Metal2 on the sources
stops at the foot of each strip, and no Metal5 covers the o1 tracks. The
extraction then gave 45.9 fF on o1p and 48.5 fF on o1n, 7.6 fF between them,
still about five times the estimate.

On the whole block, with the drawn input stage and the DAC's extracted
netlist in place of its schematic, the bandwidth at ss_cold fell from
1.293 to 1.270 GHz and the worst Sdd11 (ss_hot_wcs) rose from -11.32 to
-11.19 dB. Both come from the sparam bench at ss_cold and ss_hot_wcs
(``signoff sim ... sparam --samples 0``), run on signoff/quoterm.toml for
the schematic, which has had no wire loads since commit 3d5244f, and on a
copy of it with the DAC's layout key added for the drawing of commit
592de35. The schematic with 46 and 48.5 fF added on o1p and o1n, in a
scratch copy, gave 1.282 GHz and -11.31 dB, so the wiring costs less than
half of the drop, and the rest comes from the extracted devices themselves.
