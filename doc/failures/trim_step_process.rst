Trim step across process corners
================================

The trim range rows need every step between about 0.94 and 1.25 mV at every
corner and at both temperature ends. The step does not hold that window.

Attempts
--------
1. First cut, fixed bias (previous session's sign-off run): 0.835 mV at
   ss_cold to 1.12 mV at ff_cold; range +13.6 / -12.8 mV at ss_cold.
2. Tracking bias (this change): A1 gm2 now holds within 1% at ss and 7% at ff,
   but the step is 0.818 to 0.859 mV at ss_cold (range +13.3 / -12.5 mV) and
   1.058 to 1.126 mV at ff_cold, from `signoff sim signoff/quoterm.toml
   trim_steps --samples 0` at those corners. At tt one factor at a time moved
   the least step by -11% (ss), +4% (ff), +6% (100 C), -1% (-20 C), -2.5%
   (1.14 V), +2.4% (1.26 V) and under 2% for the resistor corners.
3. Two changes to the DAC reference, each on a hand copy of the tt deck with
   ss and ff models: the pair's gates raised 45 mV (XRT 18 um instead of
   26.65 um) left the process shift at -11.8% / +4.7%; an L = 0.13 um pair
   gave -8.1% / +3.8% but moved the step +15% at 100 C and -7% at -20 C.

Cause
-----
Operating points at tt and ss show where the 11% goes. The unit current is
gm_D V_A, and both terms ride the tracked current: the pair's tail copy fell
6.1% and V_A 4.5% at ss, while the bank diode fell only 3%, because the diode
sits at a higher Vds than the tails when Vt is high. A1 gm2 moved only +0.8%,
since the stage gains are what the reference holds. So the step goes roughly
as the square of the tail-copy error, while the signal chain sees it once.

What is left
------------
A reference voltage for V_A that does not follow the tracked current, or
tails held at the diode's Vds by cascodes, would remove the square. Neither
is built. The range rows stay on the pending list with the figures above.
