Input stage currents
====================

Every path of the drawn input stage is sized for its DC current at ff,
1.26 V, 100 °C with bcs resistors, where the tracked bias is largest. The
limits are the kit's DC densities from its technology LEF: 1 mA/um on Metal1,
2 mA/um on Metal2 to Metal5 and 0.4 mA a via cut, each with at least 25%
margin. Extraction gives capacitance only, so no bench sees current density,
and this table is the check.

Currents
--------

``signoff sim signoff/quoterm.toml stability --corner ff_cold --at temp=100
--schematic -j 2 --out build/ffhot`` printed ``stage1_ma = 11.634`` on the
schematic. The split of the tail between its fixed part (8.75 mA) and its
controlled part (2.88 mA) comes from an operating point of that run's deck,
run by hand in ngspice with a 0 V source in series with each tail device.

The block is DC-coupled, so a steady input difference can hold the pair fully
switched, and one side then carries the whole tail. A DC-coupled source can
also sit off the block's input level. RF is 243 ohm at bcs, so a source
common mode 0.5 V away drives 0.5 V / (243 + 50) ohm = 1.71 mA a side through
RF. With the source above the block's level, the CMFB moves both sides' RF
current into the tail's controlled part. Both can happen at once, so one side
must carry the whole raised tail, which gives the design currents below.

RF carries more than the source's common-mode current once the pair is
switched, because the driven input keeps rising while the o1 that it feeds
back to sits low. The rf_current bench sweeps a steady difference from the
50 ohm a side source to 1.0 V either way, about twice the 0.5 V that switches
the pair fully, with the source's centre tap at each end of the window (0.64
and 1.14 V) and the trim code at 0, 16 and 31. It reads RF's current at the
input pins, and RL1's from a replica of its two segments across the same
drop. Past full switching RF's current still rises by about 1.4 mA a volt, so
the metal is sized for a steady difference of at most 1.0 V from the source
(0.73 to 0.78 V at the pins).

With the trim DAC on o1 instead of o2, its units sink current from one side
of o1 at the end codes. The last two rows below are the same bench on a
scratch copy of the top level with XDAC's line moved to o1p and o1n. Both
runs are ``signoff sim signoff/crossings/quoterm_crossings.toml
rf_current --corner ff_hot_1v26 --at temp=100 --samples 0 -j 1 --out
build/rf_current`` on the drawing of commit f779216.

.. list-table::
   :header-rows: 1

   * - Trim DAC on
     - Centre tap
     - RF, codes 0, 16 and 31 (mA)
     - RL1, codes 0, 16 and 31 (mA)
   * - o2
     - 0.64 V
     - 3.04, 3.04, 3.04
     - 9.31, 9.31, 9.31
   * - o2
     - 1.14 V
     - 3.60, 3.60, 3.60
     - 9.96, 9.96, 9.96
   * - o1
     - 0.64 V
     - 3.14, 3.04, 3.14
     - 9.68, 9.28, 9.68
   * - o1
     - 1.14 V
     - 3.67, 3.58, 3.67
     - 10.20, 9.89, 10.20

RF's paths are sized for the largest, 3.67 mA a side, which the two segments
of a side share. RL1 carries at most 10.20 mA in these sweeps, and the pair's
tail (both RL1 and both RF currents summed at each point) at most 13.50 mA,
both under the 15.05 mA that the per-side and stage paths are sized for, so
those paths are unchanged.

.. list-table::
   :header-rows: 1

   * - Paths
     - Current
     - From
   * - One side: drains, RL1 and its heads, the o1 buses and the RL1 drops
     - 15.05 mA
     - the whole raised tail, with the pair fully switched
   * - Header, vdd, the tail bus and straps, the vss return
     - 15.05 mA
     - the stage current plus both sides' RF current
   * - RF, its heads and the input buses
     - 3.67 mA a side
     - a steady 1.0 V difference with the centre tap at 1.14 V, the trim DAC
       on o1 at code 0 or 31
   * - One controlled tail unit (ng = 10)
     - 3.14 mA
     - 1.44 mA plus half of both sides' RF current
   * - One fixed tail unit (ng = 10)
     - 0.73 mA
     - on vbn, so it does not follow the source

A current shared by a row of devices is split evenly, so a pair unit carries
15.05 / 32 = 0.470 mA and each of its two drain strips 0.235 mA. The o1 buses
are fed by the RL1 drops, two a side, and the worst section of a bus is the
one beyond the outermost drop of its side. In the lower row the o1p bus feeds
7 units from there (3.29 mA), and every other bus at most 6 (2.82 mA), so the
lower row's two o1 buses are 2.2 um wide and the upper row's 2.0 um. A unit
whose drain stubs land under a drop feeds the drop directly and is not
counted.

Each column of the pair holds one A and one B unit, one in each row, so the
pair's tail bus and the tail straps carry the same currents whether the pair
is balanced or fully switched. The header plate is the other way round: with
o1p's side switched, the whole plate left of its inner RL1 finger feeds that
finger (6.26 mA).

Paths
-----

Margin is the limit divided by the density. Where two metals run in parallel
with a via every 0.49 um, the table gives the pair's combined capacity.

.. list-table::
   :header-rows: 1

   * - Path
     - Layer
     - Current (mA)
     - Drawn
     - Density
     - Margin
   * - Pair drain strip, below its first step
     - Metal1
     - 0.118
     - 0.16 um
     - 0.73 mA/um
     - 1.36
   * - Pair drain strip, first step (2.5 to 1.25 um below the top)
     - Metal1
     - 0.176
     - 0.24 um
     - 0.73 mA/um
     - 1.36
   * - Pair drain strip, top 1.25 um
     - Metal1
     - 0.235
     - 0.32 um
     - 0.73 mA/um
     - 1.36
   * - Pair drain bar
     - Via1
     - 0.470
     - 3 cuts
     - 0.157 mA/cut
     - 2.55
   * - Pair drain stub
     - Metal2
     - 0.235
     - 0.30 um
     - 0.78 mA/um
     - 2.55
   * - Pair source strip
     - Metal2 over Metal1
     - 0.235
     - 0.21 um each
     - 1.12 mA/um
     - 1.79
   * - Lower o1p bus beyond its outer drop
     - Metal3
     - 3.29
     - 2.2 um
     - 1.50 mA/um
     - 1.34
   * - Upper o1p bus beyond its outer drop
     - Metal3
     - 2.82
     - 2.0 um
     - 1.41 mA/um
     - 1.42
   * - RL1 head, each segment and each end
     - Via1, Via2, Via3
     - 7.53
     - 30 cuts each
     - 0.251 mA/cut
     - 1.59
   * - RL1 head, sideways from the contact bar
     - Metal1
     - 3.76
     - 4.96 um
     - 0.76 mA/um
     - 1.32
   * - RL1 drop to the upper o1 bus
     - Metal4
     - 7.53
     - 5.0 um
     - 1.51 mA/um
     - 1.33
   * - RL1 drop landing, upper bus
     - Via3
     - 3.76
     - 40 cuts
     - 0.094 mA/cut
     - 4.25
   * - RL1 drop to the lower o1 bus
     - Metal4
     - 3.76
     - 2.5 um
     - 1.51 mA/um
     - 1.33
   * - RL1 drop landing, lower bus
     - Via3
     - 3.76
     - 20 cuts
     - 0.188 mA/cut
     - 2.13
   * - top, RL1 head to the header
     - Metal4
     - 7.53
     - 5.0 um
     - 1.51 mA/um
     - 1.33
   * - Header plate, sideways to an inner RL1 finger
     - Metal4 (Metal3 under it)
     - 6.26
     - 10 um
     - 0.63 mA/um
     - 3.19
   * - Header strip, drain or source
     - Metal2 over Metal1
     - 0.157
     - 0.21 um each
     - 0.75 mA/um
     - 2.68
   * - Header source to the vdd bar
     - Via2
     - 0.157
     - 8 cuts
     - 0.020 mA/cut
     - 20.4
   * - vdd pin, taken from one end on Metal5 alone
     - Metal5
     - 15.05
     - 14.4 um
     - 1.05 mA/um
     - 1.91
   * - RF head, each end
     - Via1
     - 1.83
     - 12 cuts
     - 0.153 mA/cut
     - 2.62
   * - RF head, sideways from the contact bar
     - Metal1
     - 0.92
     - 1.96 um
     - 0.47 mA/um
     - 2.14
   * - RF near head to its drop
     - Via2, Via3
     - 1.83
     - 12 cuts each
     - 0.153 mA/cut
     - 2.62
   * - RF drop
     - Metal4
     - 1.83
     - 1.6 um
     - 1.15 mA/um
     - 1.74
   * - RF drop landing, upper o1 bus
     - Via3
     - 1.83
     - 12 cuts
     - 0.153 mA/cut
     - 2.62
   * - RF far head up to its input bus
     - Metal2
     - 1.83
     - 1.96 um
     - 0.94 mA/um
     - 2.14
   * - RF landing on its input bus
     - Via2
     - 1.83
     - 20 cuts
     - 0.092 mA/cut
     - 4.36
   * - inp and inn, pin to the RF heads
     - Metal3
     - 3.67
     - 2.4 um
     - 1.53 mA/um
     - 1.31
   * - Pair tail bus, beyond an outer strap
     - Metal3
     - 2.00
     - 2.0 um
     - 1.00 mA/um
     - 2.00
   * - Tail strap, outer pair
     - Metal4
     - 4.23
     - 3.0 um
     - 1.41 mA/um
     - 1.42
   * - Tail strap landing on the pair's tail bus
     - Via3
     - 4.23
     - 24 cuts
     - 0.176 mA/cut
     - 2.27
   * - Tail drain bus, from a strap to the controlled unit
     - Metal3
     - 2.30
     - 2.0 um
     - 1.15 mA/um
     - 1.74
   * - Controlled tail unit, drain strip
     - Metal2 over Metal1
     - 0.629
     - 0.30 and 0.34 um
     - 0.94 mA capacity
     - 1.49
   * - Controlled tail unit, drain stub
     - Metal2
     - 0.629
     - 0.5 um
     - 1.26 mA/um
     - 1.59
   * - Controlled tail unit, source strip
     - Metal2 over Metal1
     - 0.629
     - 0.35 um each
     - 1.05 mA capacity
     - 1.67
   * - Tail source to the vss bus
     - Via2
     - 0.629
     - 4 cuts
     - 0.157 mA/cut
     - 2.54
   * - vss pads on the tail's source bus
     - Via3, Via4
     - 15.05
     - 724 cuts each
     - 0.021 mA/cut
     - 19.2
   * - vss pin, taken from one end
     - Metal5
     - 15.05
     - 16.95 um
     - 0.89 mA/um
     - 2.25

The worst path is an input bus, from its pin to the nearer RF head, at a
margin of 1.31, and the next the Metal1 of an RL1 head, sideways from its
contact bar, at 1.32. A pair drain strip gathers its two fingers' current along
its 5 um towards the drain bar, so it is widened in two steps (0.24 um over
its top 2.5 um, 0.32 um over its top 1.25 um), and each part sits at a margin
of 1.36. In extraction these steps add 2.4 fF of wiring on each o1, where one
0.32 um step over the top 2.5 um would add 6.5 fF and 0.32 um along the whole
strip about 21 fF. Widening only the lower row's o1 buses saves a further
1.6 fF on each o1 against widening all four.

In all, the stage's wiring on o1p went from 171.5 fF to 175.9 fF, on o1n from
172.7 fF to 177.4 fF, and on each input by at most 0.6 fF (to 163.8 fF on
inp and 164.8 fF on inn), from ``signoff extract signoff/quoterm_input_stage.toml`` on this drawing and
on the drawing of commit d5a9908. On the new extraction the whole block's
Sdd21, Sdd11, noise figure and function moved by at most 0.005 dB from the
previous extracted figures, and its bandwidth fell by at most 0.1%, with the
worst Sdd11 still -11.355 dB at ss_hot_wcs (``signoff sim
signoff/quoterm.toml sparam noise function --corner
tt,ss_hot,ss_cold,ss_hot_wcs,ff_cold -j 2 --out build/wholeblock``).

The wider RF heads and input buses added 4.8 fF of wiring on inp (to
168.7 fF), 7.0 fF on inn (to 171.8 fF) and 1.0 fF at most on each o1 (to
176.8 fF on o1p and 178.4 fF on o1n), from the extracted netlists of
``signoff run signoff/quoterm_input_stage.toml`` on this drawing and on the
drawing of commit 04da9bc. inn gains more because its bus runs along the
header. On this extraction the whole block's bandwidth fell from 1.124 to
1.123 GHz at ss_cold, the worst Sdd11 rose from -11.33 to -11.32 dB at
ss_hot_wcs, and Sdd21 and the noise figure moved by at most 0.003 dB, against
the datasheet's figures (``signoff sim signoff/quoterm.toml sparam noise
--samples 0 -j 2 --out /tmp/h3/rf`` at the five corners, commit dd4b1b1).

Notes
-----

The vdd pin is Metal5 over the header and the bar along the top edge, and the
vss pin is the Metal5 plate over the lower tail row down to the bottom edge.
Both are drawn to stand being taken from one end on Metal5 alone, so the
level above may connect them anywhere along the edge.

The tail's current returns through that plate only. The guard ring and the
substrate strips tie the substrate and the dummies, and they meet vss at one
via stack under the vss pin, so no device current flows in them. The
power-down buffer's nMOS sources have a rail of their own, which a 1 um
Metal4 line joins to the vss plate down the right side of the stage. That
line carries only the buffer's leakage and the header gate's charge when pd
falls.

Contacts are the PCells' own, and the LEF gives no rule for them, so they are
not in the table. The gate buses, vbn, vctl, pd, header_off and the o1 pins
carry no DC current beyond gate leakage and the CMFB's sense current.

The stage is 115.76 um by 91.62 um (10,605 um²). The input buses at 2.4 um
made it 2.4 um taller than the drawing of commit 04da9bc.
