CMFB reference current read high
================================

The first CMFB reference fed Rref from a half bias unit whose drain sat at
vref, about 0.9 V, while the bias diode it mirrors sits near 0.45 V. The unit
read 16% high at typical, so the replica drop was 16% too large and stage 1
ran at 9.1 mA instead of 8 mA.

Cause
-----
Channel-length modulation of the L = 0.5 um mirror: its drain voltage was
twice the diode's.

Fix
---
A diode-connected NMOS in series above the half unit holds the unit's drain
near vbn. Stage 1 then ran at 7.88 mA at tt in the stability bench. Across the
four corners it spans 7.21 to 8.36 mA, because Iref itself still moves from
45.6 to 52.5 uA while vref follows vdd. A cascode would need a bias that this
cell does not have yet.
