Input stage per-side paths short of the raised tail
===================================================

The current table sized each side of the drawn input stage for 13.34 mA, the
whole tail plus one side's RF current. With the source common mode at its
upper edge the CMFB moves both sides' RF current into the tail, and a fully
switched pair then puts the whole 15.05 mA in one side. Against 15.05 mA the
drawing of commit d5a9908 fell short of the 25% margin in four places, by
hand from the current table: the pair drain strip at 1.14 below its widening
and 1.19 above it, the 4.5 um RL1 drops and top fingers at 1.20, and the
2.0 um o1 bus beyond the outer drop at 1.22.

Cause
-----
The per-side row took one side's RF current where the tail holds both.

Fix
---
The drain strips widen in two steps (0.24 um, then 0.32 um over the top
1.25 um), the RL1 drops and top fingers are 5.0 um, and the lower row's o1
buses, which feed 7 units beyond a drop, are 2.2 um. The worst per-side path
is now an RL1 head's Metal1 at 1.32. Each o1 gained 4.5 fF of wiring, and the
worst Sdd11 stayed at -11.355 dB at ss_hot_wcs (``signoff sim
signoff/quoterm.toml sparam noise function --corner
tt,ss_hot,ss_cold,ss_hot_wcs,ff_cold -j 2 --out build/wholeblock``,
extracted core).
