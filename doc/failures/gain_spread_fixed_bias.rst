Gain spread under a fixed bias current
======================================

With every current a fixed multiple of the 100 uA from the pin, the function
row read 10.28 dB at ss_hot against 14.11 dB at tt and 17.20 dB at ss_cold.
Each stage's gain is (gm/Id)(I R). The product I R follows the resistor corner
(bcs cost 1.85 dB), and gm/Id falls with temperature (100 C cost 2.0 dB), so
the least-gain and least-bandwidth corners sat 6.9 dB apart in Sdd21.

Cause
-----
The bias did not know about the sheet resistance or the temperature. Raising
the pin current by 15% at ss_hot gave +2.0 dB, so the gain is steep in the
current, and raising it everywhere would have cost the power budget and the
bandwidth at ss_cold.

Fix
---
quoterm_bias now makes its own current: a delta-Vgs of a diode fed from the
pin and a four times wider device in weak inversion, across an rppd, with 2x
of the result returned into the diode. The current rises with temperature and
with falling sheet resistance. Its share at each corner from the first hand
runs (ideal mirrors) was close to what the chain needs for equal gain. L =
0.5 um devices tracked far better than L = 0.13 um, whose process spread ran
the wrong way at ff_cold, and a plain Widlar source without the 2x return fell
short at ss_hot (1.16 of typical against 1.32 needed). With the reference in
place, `signoff sim signoff/quoterm.toml function` gave 14.56 dB (tt), 14.06
(ss_hot), 13.80 (ss_cold), 14.55 (ss_hot_wcs) and 15.19 (ff_cold), and the
power row 22.3 mW at tt.
