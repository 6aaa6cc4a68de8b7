Trim drive on one resistor layer, DAC on o1
============================================

With the DAC's outputs moved from o2 to o1 and the bench reading offsets from
the source EMF, the step at tt, 27 C fell to 0.800 to 0.812 mV, so the unit
current had to rise about 40%. At the same time rsil and rhigh left the
drive's divider, which took its temperature slope away. Each attempt below
was judged on the spread that the window leaves to mismatch: the largest step
over every corner and temperature, over the least range at 27 C divided by
15.5. The window with 2% margin at both ends allows 1.225 / (16.32 / 15.5) =
1.163, and over 30 samples the old DAC used about 6% of that at each end.

Each line is `signoff sim signoff/quoterm.toml trim_steps --samples 0 -j 3`
(five corners at -20, 27 and 100 C, input stage extracted), uncommitted
changes on branch h1.

==============================================  ============  ==============  ======
Change                                         Largest step  Least range     Spread
==============================================  ============  ==============  ======
DAC on o1, drive as before (rsil, rhigh)       0.831 mV      11.85 mV        1.087
A: rppd divider, diode fed from vbn            1.164 mV      16.24 mV        1.111
C: diode fed from vbc, vbn sink on the tap     1.166 mV      16.01 mV        1.129
A with the reference pair at L = 0.5 um        1.238 mV      17.14 mV        1.120
E: A, a quarter of the lower leg to drive_bias 1.145 mV      15.80 mV        1.123
F: a seventh to drive_bias (kept)              1.148 mV      16.63 mV        1.070
==============================================  ============  ==============  ======

A. Feeding the diode XMG1 from two bias units on vbn gave the right
   temperature slope by itself (step +2.0% at -20 C and +1.6% at 100 C
   against 27 C at tt), and no sheet dependence. But ss read 5 to 6% under
   tt at 27 C. Part of it was the supply: the copies of vbn sit with their
   drains one PMOS Vsg below vdd, and their current rose 9% from 1.14 to
   1.26 V, which moved the drive 3.5% (hand operating points at tt).
C. The diode fed from the pin as before, and the slope taken from a vbn
   sink (four 4 um / 0.5 um in series) pulling on the divider's tap, at a
   third of the drive. The sheets then moved the step the other way, and ss
   with bcs read 7.9% under tt.
   A single 4 um / 2 um sink had tracked vbn poorly (+420 ppm/K against the
   tracked current's +3300).
   An NMOS cascode on the vbn copies with its gate on gate_high removed the
   supply term but had a dead state at zero current, so it was dropped.
A with L = 0.5 um. The shorter reference pair raised the scale 6% and moved
   the temperature slope, but left ss 6% low.
E. Returning part of the lower leg to drive_bias makes the divider's bottom
   follow a PMOS Vsg below vdd. That cancels the supply term and lifts the
   drive at ss, but at a quarter of the leg it pulled ff_cold 6.9% under tt.
F. A seventh of the leg (XRC, 102 kohm against XRB's 16.5 kohm) and three
   quarters of the diode's current from vbn. The 27 C ranges then sit within
   3% of each other (ss_cold 16.63, ff_cold 16.70, ss_hot 16.72, tt
   17.14 mV). XRA went from 9.4 to 9.85 um to centre the scale (commit
   968ce74): steps 1.103 to 1.189 mV over the corners and temperatures,
   least range 17.22 mV (ss_cold). Over 30 samples at tt, ss_cold and
   ff_cold (`--samples 30 --at temp=27`) the largest step is 1.2278 mV (tt,
   sample 22), 0.2% over the 1.225 mV aim and under the 1.25 mV row, and the
   least range 16.55 mV (ss_cold, sample 10), 1.4% over 16.32 mV.
