Header drawing failed DRC
=========================

The first drawing of the stage-1 header and its power-down buffer failed
the kit's DRC in ``signoff run signoff/quoterm_input_stage.toml --only
drc,lvs``, with LVS matched. pSD.b (0.31 um) failed in the three gaps between
the header's PMOS units, and V1.c and V1.c1 failed at both ends of the n-well
tap.

Cause
-----
Each PMOS PCell draws its pSD 0.18 um past its active area, so the 0.6 um gap
between units left 0.24 um of pSD space. The tap was drawn exactly as long as
the header, and its Metal1 stops 0.07 um inside its ends, short of the Via1
over the outermost source strips.

Fix
---
The units are 0.7 um apart (0.34 um of pSD space), and the tap runs 0.4 um
past the header at both ends. The same run then passed DRC and LVS.
