Trim end codes read low through output compression
==================================================

The first version of the trim_steps bench divided the whole output offset at
each code by the small-signal DC gain. The end steps came out about 16% low
(0.84 mV at typical).

Cause
-----
At codes 0 and 31 the DAC leaves about 75 mV of differential offset at the
output, where the output pair is already compressing. The incremental gain
there is lower than the small-signal gain measured at code 16, so dividing by
the latter understates the input-referred offset.

Fix
---
At each code the bench moves the differential source to that code's null in
two passes, and divides only the small residual output by the gain. The
offset is then read where the gain is the small-signal one. The trim search
itself is unaffected, because it works near the null.
