Trim step mismatch larger than planned
======================================

The plan took the step's sigma over mismatch as 3%. `signoff sim
signoff/quoterm.toml trim_steps --corner tt --schematic --samples 30` at
commit d273232 gave 4.6% for the mean step and 7.4% for the step from code 15
to 16, and trim_step_max_mismatch missed at 1.263 mV in sample 6 against
1.25 mV (schematic).

Cause
-----
Hand decks of the DAC and the bias cell with o2 held at 0.94 V, 30 seeds, with
the kit's mismatch switched off (mm_ok=0) on all but one group, gave for the
mean step: the reference pair 3.1%, the drive's two 5 um copies 1.4%, the
difference mirrors 0.8% (PMOS) and 1.0% (NMOS), the tail 0.9% and the unit
diodes 0.5%. The whole block with the DAC's mismatch off adds 1.3%. The kit
draws each instance's length with 2 nm whatever its width, which at L = 1 um
is 0.2% of current an instance. The step from code 15 to 16 also carries
0.9% x sqrt(31), 5%, from the 8 um / 2 um units.

Fix
---
Units at 24 um / 4 um (0.4% each, 2.3% on the middle step), the pair as four
instances of 80 um / 1 um a side, four instances in each PMOS mirror, the
NMOS mirror at two of 20 um / 4 um, and the drive's feed from four copies.
A first cut with 16 um / 4 um units left the legs only 23 mV above Vdsat at
ss_hot, 100 C, and the step fell there, so the units got the wider 24 um.
The same hand decks then gave 1.8% for the DAC and 1.5% for the rest of the
block. `signoff sim signoff/quoterm.toml trim_steps --schematic -j 2` gave a
range sigma of 2.8% over 30 samples at tt and at ss_cold (27 C), with every
sample's step between 0.965 and 1.239 mV and every range at least 16.15 mV
(schematic).
