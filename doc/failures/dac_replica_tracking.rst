Trim step drift with a long-channel replica
===========================================

The plan asked for the DAC's unit current to come from a replica of stages 1
and 2 built from devices about 1 um long, so that the replica's own mismatch
would not make the step random.

Cause
-----
At a fixed current, gm/Id of an L = 1 um NMOS falls about 30% from -20 C to
100 C, while the L = 0.13 um signal pairs lose only 13% and the product A1 gm2
falls 23%. Two such replica stages in cascade would move the step by about
+18% cold and -19% hot, outside the +-15% budget. This estimate comes from
single-device operating points at the three temperatures. The two-stage
replica was not built as a circuit.

Fix
---
One transconductor pair at L = 0.5 um, 40 um a side, loses gm/Id over
temperature at about the rate of A1 gm2. It is driven with 35 mV across an
rppd, so its own 1.2 mV offset sigma is about 3% of the drive, and its
difference current (2 Iu) is mirrored into the unit diode. Hand operating
points at tt gave a centre step of 0.984, 0.985 and 1.030 mV at -20, 27 and
100 C (+4.5%). Twelve hand mismatch seeds gave a step sigma of 4.3%, and the
trim_steps bench under 30 signoff samples kept every step between 0.88 and
1.13 mV. The reference does not follow the process and resistor corners: the
step is 0.83 mV at ss_cold, which is on the pending list.
