Drawn input stage over the DC density limits
============================================

The input stage as first drawn was checked by hand against its currents at
ff, 1.26 V, 100 °C with bcs resistors (13.34 mA a side, 15.05 mA for the
stage, see the input stage currents). Each RL1 head had one row of 10 Via1
cuts, 0.67 mA a cut against 0.4 mA. The lower pair row drew its o1 current
through 1 um Metal4 straps at the row ends (3.3 mA/um), and each 1 um tail
strap beside the rows carried half the tail (5.8 mA/um at the operating
point). The pair's drain strips were the PCell's 0.16 um at 0.21 mA, and the
only vss pin was the guard ring's Metal1, so the tail returned through the
ring.

Cause
-----
The paths were drawn for the quiescent half tail at typical, and no table of
currents was kept.

Fix
---
The RL1 drops now run on through both pair rows, and four 3 um tail straps
cross the lower pair row between them. Each RL1 head has three rows of cuts,
and the tail returns on Metal5 to its own vss pin. The worst path is now a
pair drain strip at a margin of 1.28. Sdd11 at ss_hot_wcs went from −11.37 dB
to −11.36 dB (``signoff sim signoff/quoterm.toml sparam noise function
--corner tt,ss_hot,ss_cold,ss_hot_wcs,ff_cold -j 2 --out build/wholeblock``,
extracted core).
