Output pair's edge drain past its gate bar
==========================================

The first drawing of the output stage failed the kit's DRC in ``signoff run
signoff/quoterm_output_stage.toml -j 2`` with LVS matched and both rows met:
V1.c1 (Metal1 endcap enclosure of Via1) failed 30 times, at the gate bars of
the pair units and of the 9-finger tail units.

Cause
-----
With an odd finger count one drain strip sits at the unit's edge. The gate
stub over that strip drops its Via1 onto the gate bar's Metal1, which ends
0.15 um past the outermost gate, short of the via's far side.

Fix
---
The gate bar's Metal1 is drawn out 0.12 um past the outermost drain strip on
each side, while its poly keeps its length. The same run then passed DRC and
LVS.
