CMFB loop bench read a larger o1 error than the whole block
===========================================================

The first stage-1 stand-in of the CMFB's own bench fed each side's RL1 from
half of the tail directly, with no pair. On the schematic it read an o1
error of -6.82 (ss_hot_wcs) to -4.64 mV (ff_cold), where the whole block's
stability bench reads -1.0 to +0.4 mV (``signoff sim
signoff/quoterm_cmfb.toml loop --schematic --corner
tt,ss_hot,ss_cold,ss_hot_wcs,ff_cold -j 2 --out /tmp/h3/cmfb_sch``,
uncommitted change on branch h3).

Cause
-----
The tail's drains sat at o1, about 0.9 V, instead of at the pair's common
source. With the larger Vds the fixed part carried more of the stage's
current, so vctl settled at 0.39 to 0.45 V instead of about 0.5 V, and the
return mirror's two devices (XMN5 at ret, XMN6 at vctl) ran at different
drain voltages.

Fix
---
The stand-in has the pair as well, each side diode-connected, since with no
current in RF each input sits at the opposite o1. The same command then read
-1.20 (ss_hot) to +0.51 mV (ss_cold), with vctl at 0.48 to 0.58 V.
