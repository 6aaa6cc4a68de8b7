Trim DAC power plates failed DRC
================================

The first drawing of the trim DAC failed the kit's DRC in ``signoff run
signoff/quoterm_trim_dac.toml --only drc,lvs -j 2``: two errors of Slt.c.M5,
"Max. Metal5 width without requiring a slit = 30.00", at (242.13, 120.43) and
(242.13, 293.45). The LVS of that run refused the schematic's wire loads,
which were removed as planned once the layout existed.

Cause
-----
vdd and vss were each one solid Metal5 plate over their rows, about 340 um
wide, and the kit asks for slits in Metal5 wider than 30 um.

Fix
---
The plates are teeth of 25 um with 2 um gaps, hanging off the 3 um edge
strips that carry the pins. The same run then passed DRC and LVS.
