Stage-1 gain lost to the pair's own output resistance
======================================================

The first sizing of the input stage gave a gain from the pins to o1 of 2.55
(8.1 dB) where the plan's expression, (gm1 - 1/RF)(RL1 || RF), gives 3.2 for
the simulated gm1 of 58 mS.

Cause
-----
The plan's expressions leave out the drain conductance of the pair. At
L = 0.13 um and this inversion level the kit's device has gm/gds of about 13,
so the 640 um side shows gds = 4.4 mS (229 ohm) beside RL1 = 75 ohm and
RF = 270 ohm. The effective load falls from 59 ohm to 48 ohm. Going to
L = 0.18 um barely moves gds (4.0 mS), because drain-induced barrier lowering
dominates at these lengths.

Fix
---
The lost gain is made up in the second stage rather than the first: its pair
runs at gm/Id 15 (1.5 mA a side, 240 um) so RL2 can rise to 170 ohm for the
same 0.255 V drop. An AC run of the signal path alone, with ideal tail currents at typical (a sizing deck that is not kept), went from 15.8 dB to 17.0 dB
Sdd21, and the −3 dB bandwidth from 1.72 GHz to 1.43 GHz. The model must carry
gds for every stage.
