Crossings
=========

The specification's five corners leave out some crossings of process, supply,
temperature and passives that could still be worst for a row. We run them
outside CI with ``make crossings``, which calls ``tools/crossings.py``. It
runs the function, sparam, noise, stability, startup and trim_steps benches
through the configuration ``signoff/crossings/quoterm_crossings.toml``, which
includes the sign-off configuration and adds the crossings as corners, and it
writes every printed figure to ``build/crossings/figures.csv`` and
``build/crossings/table.md``. In the runs below the input stage is the
extracted layout and the other blocks are schematics, as sign-off had them
then, except in the last section, where all six blocks are extracted as
sign-off now has them.

Run of 2026-12-23
-----------------

The run went from 07:58 to 08:19 UTC on commit c94b46d with the bench changes
of this commit not yet in (the circuits were the same), with these commands:

.. code-block:: none

   signoff sim -j 2 --samples 0 --out build/crossings/signoff/temp_100 signoff/crossings/quoterm_crossings.toml function sparam noise stability startup trim_steps --corner ff_hot_1v14,ff_hot_1v26 --at temp=100
   signoff sim -j 2 --samples 0 --out build/crossings/signoff/temp_27 signoff/crossings/quoterm_crossings.toml function sparam noise stability startup trim_steps --corner tt_1v14,tt_1v26 --at temp=27
   signoff sim -j 2 --samples 0 --out build/crossings/signoff/temp_-20 signoff/crossings/quoterm_crossings.toml function sparam noise stability startup trim_steps --corner ff_cold_wcs,ss_cold_bcs --at temp=-20

The first two exited 0. The third exited 1, because one row missed (below).

.. list-table::
   :header-rows: 1

   * - Condition
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_hot_1v14
     - ff
     - 1.14 V
     - 100 C
     - bcs
   * - ff_hot_1v26
     - ff
     - 1.26 V
     - 100 C
     - bcs
   * - tt_1v14
     - tt
     - 1.14 V
     - 27 C
     - typical
   * - tt_1v26
     - tt
     - 1.26 V
     - 27 C
     - typical
   * - ff_cold_wcs
     - ff
     - 1.26 V
     - -20 C
     - wcs
   * - ss_cold_bcs
     - ss
     - 1.14 V
     - -20 C
     - bcs

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_1v14
     - ff_hot_1v26
     - tt_1v14
     - tt_1v26
     - ff_cold_wcs
     - ss_cold_bcs
   * - function gain (dB)
     - 15.28
     - 16.19
     - 14.30
     - 15.41
     - 16.09
     - 13.42
   * - Sdd21 (dB)
     - 16.65
     - 17.47
     - 16.03
     - 17.04
     - 17.95
     - 14.88
   * - bandwidth (GHz)
     - 1.562
     - 1.573
     - 1.414
     - 1.421
     - 1.270
     - 1.495
   * - peaking (dB)
     - 0.015
     - 0.015
     - 0.019
     - 0.019
     - 0.024
     - 0.017
   * - worst Sdd11 (dB)
     - -14.08
     - -14.50
     - -12.55
     - -13.01
     - -12.09
     - -14.01
   * - mu, least
     - 1.811
     - 1.815
     - 1.766
     - 1.772
     - 1.738
     - 1.793
   * - NF at 500 MHz (dB)
     - 4.71
     - 4.54
     - 4.38
     - 4.19
     - 3.64
     - 4.22
   * - CMFB phase margin (deg)
     - 78.8
     - 74.5
     - 71.2
     - 67.8
     - 58.6
     - 72.2
   * - o1 error (mV)
     - -2.65
     - -3.23
     - -0.71
     - -1.20
     - -1.05
     - 0.36
   * - start-up settling (us)
     - 0.995
     - 0.996
     - 0.996
     - 0.997
     - 0.997
     - 0.996
   * - trim step, least (mV)
     - 1.081
     - 1.113
     - 1.041
     - 1.080
     - 1.159
     - 0.946
   * - trim step, greatest (mV)
     - 1.128
     - 1.164
     - 1.099
     - 1.145
     - **1.269**
     - 1.000
   * - trim range from code 16 (mV)
     - +17.55 / -16.43
     - +18.09 / -16.93
     - +16.98 / -15.88
     - +17.65 / -16.50
     - +19.15 / -17.89
     - +15.44 / -14.44

At the two ff hot conditions the startup bench was still the old deck, which
prints settling time alone. At the other four the new bench gave a settled
supply current equal to its operating point's (ratio 1.000), within 0.03% of
the design value, and reference states within 0.05 mV of each other.

Findings
--------

Case 12 of the review (ff at 1.14 V, 100 C, bcs) now gives 15.28 dB on the
function row, 2.6 dB above the 12.7 dB budget, because the tracking bias
raises the current there.

ff with wcs resistors at 1.26 V and -20 C misses the trim_step_max row:
1.269 mV against 1.25 mV. Fast devices, high resistors, cold and the high
supply each raise the step a little (by hand at tt, +3.5%, +1.3%, +2.7% and
+2.1%), and no corner of the specification puts all four together. It stays
on the pending list as a crossing miss.

Partial runs after power-down, the centred trim code and the output stage
--------------------------------------------------------------------------

The runs above predate the power-down header, the DAC's new reference and
the degenerated output stage. The whole set was not run again. These benches
were run on the crossings since, each on the extracted input stage:

.. code-block:: none

   signoff sim -j 6 --samples 0 --out build/xtrim signoff/crossings/quoterm_crossings.toml trim_steps --corner ff_hot_1v14,ff_hot_1v26,tt_1v14,tt_1v26,ff_cold_wcs,ss_cold_bcs
   signoff sim -j 6 --out build/st2 signoff/crossings/quoterm_crossings.toml startup --corner ff_hot_1v14,ff_hot_1v26,tt_1v14,tt_1v26,ff_cold_wcs,ss_cold_bcs
   signoff sim -j 2 --out build/pdhot2 signoff/quoterm.toml powerdown --corner ff_cold,tt --at temp=100

The trim_steps run was made with the DAC as it stood before its last change
(the step at ff was then about 4% lower). Its steps lay between 1.033 and
1.199 mV and its ranges at 27 C were at least +-16.30 mV, so the earlier miss
of trim_step_max at ff_cold_wcs is gone. Start-up settled within 0.997 us at
every crossing, and the supply currents it gave (17.88 to 27.22 mA) are the
design values of the start-up bench.

Power-down misses its rows hot at ff and tt, which are not corners of the
specification:

.. list-table::
   :header-rows: 1

   * - Condition
     - pd_current
     - pd_supply
     - wake
   * - ff, 1.26 V, 100 C, bcs
     - 56.7 uA
     - 43.6 uA
     - 0.092 us
   * - tt, 1.2 V, 100 C
     - 17.9 uA
     - 13.0 uA
     - 0.105 us

The current is subthreshold leakage of the lv tails (about 1700 um at
L = 0.5 um) and of the 1920 um header at L = 0.13 um, with vbn and vctl at
vss. Every corner of the specification holds the 10 uA rows. The case is on
the pending list.

Trim steps with the DAC on o1
-----------------------------

The DAC now injects at o1, with its drive on rppd alone (failure note "Trim
drive on one resistor layer, DAC on o1"), so trim_steps was run again at
every crossing and at typical, 1.26 V, -20 C. The run went on 2026-12-24 from
08:30 to 08:49 UTC on branch h1 at commit 968ce74, input stage extracted:

.. code-block:: none

   signoff sim signoff/crossings/quoterm_crossings.toml trim_steps --samples 0 --corner ff_hot_1v14,ff_hot_1v26 --at temp=100 -j 2
   signoff sim signoff/crossings/quoterm_crossings.toml trim_steps --samples 0 --corner tt_1v14,tt_1v26 --at temp=27 -j 2
   signoff sim signoff/crossings/quoterm_crossings.toml trim_steps --samples 0 --corner ff_cold_wcs,ss_cold_bcs --at temp=-20 -j 2
   signoff sim signoff/quoterm.toml trim_steps --corner tt --at vdd=1.26 --at temp=-20 --samples 0

Every step lies between 1.111 and 1.203 mV and every range is at least
±17.30 mV, so no row is missed and each keeps at least 1.8% on the 1.225 mV
that the DAC aims for. The largest step is again at typical, 1.26 V, -20 C.

The same four commands ran again on 2026-12-24, ending at 20:43 UTC, on the
circuit of commit 2d406c6, after the DAC gained its power-down switches
(commits 8b80b02 and 0f9f85c) and the benches moved to KLU. Every figure
below read the same to the digits shown, except ss_cold_bcs's least step,
1.120 mV against 1.121 mV at 968ce74; the table gives the later run.

.. list-table::
   :header-rows: 1

   * - Condition
     - Least step (mV)
     - Largest step (mV)
     - Range (mV)
   * - ff_hot_1v14, 100 C
     - 1.111
     - 1.126
     - ±17.30
   * - ff_hot_1v26, 100 C
     - 1.127
     - 1.142
     - ±17.55
   * - tt_1v14, 27 C
     - 1.125
     - 1.146
     - ±17.55
   * - tt_1v26, 27 C
     - 1.150
     - 1.172
     - ±17.95
   * - ff_cold_wcs, -20 C
     - 1.137
     - 1.163
     - ±17.77
   * - ss_cold_bcs, -20 C
     - 1.120
     - 1.148
     - ±17.52
   * - typical, 1.26 V, -20 C
     - 1.176
     - 1.203
     - ±18.37

Every crossing with six blocks extracted
----------------------------------------

With every block drawn and extracted (Magic's netlists with their fingers
merged into the schematic's instances), ``make crossings`` ran the function,
sparam, noise, stability, startup, trim_steps and powerdown benches at all
six crossings on 2026-12-24 from 23:50 to 23:54 UTC on commit 12f7201, with
the three ``signoff sim -j 8 --samples 0`` commands that its table lists,
one a temperature. Every row of the specification holds at every crossing
except the power-down current at ff, 100 C:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst over the crossings
     - Where
   * - Function
     - 12.95 dB
     - ss_cold_bcs
   * - Bandwidth
     - 1.342 GHz
     - ff_cold_wcs
   * - Worst Sdd11
     - -12.03 dB
     - ff_cold_wcs
   * - Noise figure
     - 4.78 dB
     - ff_hot_1v14
   * - µ
     - 1.41
     - ff_cold_wcs
   * - CMFB phase margin
     - 57.1°
     - ff_cold_wcs
   * - Trim step
     - 1.110 to 1.172 mV
     - ff_hot_1v14, tt_1v26
   * - Trim range
     - ±17.30 mV at least
     - ff_hot_1v14
   * - Power-down current
     - 31.4 and 33.8 uA
     - ff_hot_1v14, ff_hot_1v26

The trim steps and ranges read the same to the digits shown as the run of
2d406c6 in the table above. The power-down current at ff, 100 C is the lv
devices' subthreshold leakage, as before, and stays on the pending list; it
fell from 56.7 uA (powerdown at ff_cold with temp=100, DAC on o2) to 33.8 uA
at 1.26 V.

