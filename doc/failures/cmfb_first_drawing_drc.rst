CMFB drawing failed DRC
=======================

The first drawing of the CMFB amplifier matched in LVS but failed the kit's
DRC in ``signoff run signoff/quoterm_cmfb.toml --only drc,lvs -j 2``
(uncommitted change on branch h3): pSD.b (0.31 um) at 6 places, M2.c1 at 28
and V4.c1 at 2.

Cause
-----
The PMOS units and the resistors stood 0.6 um apart, and the pSD that each
PCell draws 0.18 um past its body left 0.24 um between neighbours. The
reference string's heads that are joined on Metal1 still had Via1 cuts with
no Metal2 over them. The Metal4 spine under XCC's top-plate island stopped at
the island's centre, half way along its Via4 cuts.

Fix
---
PMOS units stand 0.7 um apart and resistors 1.0 um. Via1 is drawn only on a
head that rises to a track, and the Metal2 over it runs 0.05 um past the
head. The spine runs the island's whole height. The next run passed DRC and
LVS (commit 9873702).
