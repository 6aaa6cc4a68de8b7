Trim step across process corners
================================

The trim range rows need every step between about 0.94 and 1.25 mV at every
corner and at both temperature ends. With the tracking bias in place the step
was 0.818 to 0.859 mV at ss_cold (range +13.3 / -12.5 mV) and 1.058 to
1.126 mV at ff_cold, from `signoff sim signoff/quoterm.toml trim_steps
--samples 0`. At tt, one factor at a time moved the least step by -11% (ss),
+4% (ff), +6% (100 C), -1% (-20 C), -2.5% (1.14 V), +2.4% (1.26 V) and under
2% for the resistor corners.

Cause
-----
The unit current is gm_D V_A, and both terms rode the tracked current, so the
step went roughly as the square of the bank current while A1 gm2 sees it
once. Operating points at tt and ss: the pair's tail copy fell 6.1% and V_A
4.2% at ss, while A1 gm2 rose 0.8%. Hand runs with ideal sources in a copy of
the DAC showed the rest. A constant 103.2 uA in place of the reference's
output still left ss at -11.2%, so the reference is not the cause. A
constant V_A and a constant tail together left ss at -4.0%, but moved the step
-15.8% at 100 C and +13% with wcs resistors.

Two changes that did not help: the pair's gates raised 45 mV (XRT 18 um)
brought the tail's Vds to the diode's and left ss at -11.8%; an L = 0.13 um
pair gave -8.1% at ss but +15% at 100 C.

Fix
---
The ss shift was not removed. What the hand runs did show is that the drive
voltage V_A sets the temperature and resistor behaviour: a tracked V_A alone
gave +6.8% at 100 C, a constant V_A alone gave -3.7% at 100 C and -5.6% /
+5.2% with bcs / wcs resistors. V_A is now made by two half units, one on the
tracked vbn and one on vbc, a copy of the pin current that follows neither
temperature nor sheet resistance. The bias cell gives vbc from its own diode
and feeds XMA through a PMOS copy, so the reference keeps its start-up
current. By hand at tt the step then moved -10.5% (ss), +3.5% (ff), +0.8%
(100 C), +2.7% (-20 C) and 1.3% with the resistor corners. With the
temperature rise gone, the spread over corners and temperature ends fits the
window once the step is set to about 1.1 mV at typical (XRA). `signoff sim
signoff/quoterm.toml trim_steps --samples 0` at -20 and 100 C of every corner
then gave steps of 0.946 to 1.219 mV and ranges of at least +15.44 /
-14.44 mV, and 30 samples at tt gave 0.962 to 1.199 mV. The margin is about
3% at each end, and the crossing of ff, wcs, 1.26 V and -20 C exceeds the
1.25 mV ceiling (doc/crossings.rst).
