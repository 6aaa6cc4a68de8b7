Gain stage load off the drawing grid
====================================

The first drawing of the gain stage failed the kit's DRC in ``signoff run
signoff/quoterm_gain_stage.toml -j 2`` with LVS matched and its gain row met:
the rule 3.1 (every feature on a 5 nm grid) failed 152 times on GatPoly,
Cont, Metal1 and its pin layer, pSD, SalBlock, EXTBlock and PolyRes, all at the RL2 segments
and their dummies.

Cause
-----
RL2 was 3.654 um long in the schematic, and the rppd PCell draws its body
and heads from that length, so every shape past the body's near end fell
1 nm off the grid. The back-termination of the output stage, 2.038 um long,
would have failed the same way.

Fix
---
RL2 is 3.655 um long and the back-termination 2.04 um, in the schematics
and the layout scripts, which moves each resistance by 0.03% and 0.1%. The
same run then passed DRC and LVS. On the schematic the gain from i2 to o2
at tt moved from 2.8821 to 2.8826 (``signoff sim
signoff/quoterm_gain_stage.toml dc --schematic``).
