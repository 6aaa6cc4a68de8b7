Trim range short at the ss corners
==================================

With the range rows back at +16 / -16 mV at 27 C, the previous DAC (current
drive, 40 um / 0.5 um pair) gave steps of 0.936 mV (ss_hot, 27 C) to
1.225 mV (ff_cold, -20 C). Measured from the midpoint of codes 15 and 16, its
range was only +-14.70 mV at ss_hot, from `signoff sim signoff/quoterm.toml
trim_steps --corner tt,ss_hot,ss_cold,ss_hot_wcs,ff_cold --schematic
--samples 0 --at temp=-20,27,100` at commit d273232, schematic. The midpoint
figure was worked out from the offsets per code that the bench writes.

Cause
-----
Hand decks of the whole block (schematic, step read between codes 15 and 16,
27 C), one factor at a time, moved the step by -9.8% at ss, +2.9% at ff,
-1.8% at 1.14 V, +1.8% at 1.26 V and under 1% with the resistor corners. At ss
every tail on vbn loses 7% with its lower Vds. The 0.13 um signal pairs win
5.5% of gm/Id back, so A1 gm2 holds, while the reference pair gains only 1.7%
and its drive fell 3.4%.

Attempts
--------
Each was scored in the same hand decks by the spread of the middle step over
the four distinct corners and three temperatures (largest over the least at
27 C). It was 1.21 before, and the window allows about 1.14.

1. A Vgs/R current from a local loop added to the drive current. The best
   blend of tracked, pin, Vgs/R and delta-Vgs/R currents spread 1.15. The
   currents that carry Vt fall with temperature, so the cold steps stayed
   high, and being 1/R they split ss_hot from ss_cold.
2. Reference pair at 80 um / 0.5 um or 20 um / 1 um, or its tail at one or
   four units: spread 1.21 to 1.23.
3. Drive as a fixed fraction of one diode's Vgs, the diode fed from the pin's
   copy and the divider returned to vss: spread 1.09, but the gates sat at
   0.66 V and left the tail 0.21 V at ss_hot.
4. Two diodes stacked to lift the gates: the PMOS feed had 0.19 V left at ss,
   -20 C and 1.14 V, and the step fell 15% at ss, 100 C.

Fix
---
The diode's source sits on 1.6 kohm, which lifts the gates 0.21 V, and the
divider runs from its gate to its own source, so the drive is a fraction of
Vgs alone. 600 ohm of rsil in the upper leg (+3100 ppm/K against the rppd's
170) makes the fraction grow with temperature against the diode's falling Vgs.
The fixed unit is gone, so the code is centred. The same `signoff sim` command
on the new DAC gives steps of 1.034 mV (ff_cold, 27 C) to 1.204 mV (ss_cold,
100 C) and ranges of at least +-16.32 mV (ff_cold) at 27 C, schematic. The
supply current at tt rises about 0.2 mA with the drive's own feed.

The divider was changed again to hold the range over mismatch at ff_cold
(see Trim range short over mismatch at ff_cold).
