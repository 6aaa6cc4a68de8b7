Bias cell whole-block fault did not build
=========================================

The first regeneration of the whole block's planted fault (the pin's copy on
vss) against the hand-drawn bias script changed only the drains of XPIA1 and
XPIA2 and added a vss track to the channel above them. Drawing it with
``klayout -zz -r layout/quoterm_bias.py`` on the patched copy of commit
a8664e0 stopped with ``KeyError: (4, 'a', 'up')``, so no layout was written.

Cause
-----
The hand script draws every track listed for a channel from the stubs that
land on it. XPIA1 and XPIA2 were the only devices with stubs on net a in that
channel, so the listed a track had none.

Fix
---
The patch puts the vss track in place of the a track in that channel. The
faulted copy then built and matched in ``make extract``, and its startup
bench read a design ratio of 0.727 at tt against the row's 0.9 to 1.1
(``signoff sim signoff/quoterm.toml startup --corner tt --samples 0 -j 1``).
