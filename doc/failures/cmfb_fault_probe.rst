CMFB planted fault gave no value
================================

The first run of the CMFB's planted fault (the pair's inputs swapped) failed
the faults check in ``signoff run signoff/quoterm_cmfb.toml -j 2`` on
commit 123099a with the fault's patch and entry added (uncommitted on branch
h3). Every corner's run stopped with "vector xdut.ref is not available", so
the row had no value to fail.

Cause
-----
On a drawing that does not match its schematic, signoff keeps only the inner
nets that are labelled in the top cell, and ref had no label.

Fix
---
ref is labelled on its Metal3 track. The fault then read an o1 error of
-291 to +69 mV against the row's 3 mV, and the clean drawing still passed
LVS.
