Power-down buffer grounded through the guard ring
=================================================

In the drawing of commit d5a9908 the power-down buffer's nMOS sources reached
vss only through the guard ring's Metal1. With the ring's one via stack to
vss removed from a copy of the layout script, ``signoff extract
signoff/quoterm_input_stage.toml`` found 6 sg13_lv_nmos bodies and 2
sg13_lv_nmos source or drain terminals on the untied substrate.

Cause
-----
The buffer's ground rail was run to the ring's right side, the nearest vss.

Fix
---
The rail now stops short of the ring, and a 1 um Metal4 line takes it down the
right side of the stage to the vss plate. The same check on the new drawing
finds the 6 bodies only, so no device current uses the ring, and ``signoff
run signoff/quoterm_input_stage.toml`` passes DRC and LVS.
