Gain stage currents
===================

Every path of the drawn gain stage is sized for its DC current at ff,
1.26 V, 100 °C with bcs resistors, where the tracked bias is largest. The
limits are the kit's DC densities from its technology LEF: 1 mA/um on Metal1,
2 mA/um on Metal2 to Metal5 and 0.4 mA a via cut, each with at least 25%
margin. Extraction gives capacitance only, so no bench sees current density,
and this table is the check.

Currents
--------

``signoff sim signoff/quoterm.toml stability --corner ff_cold --at temp=100
--schematic --samples 0 -j 1 --out /tmp/h1/ffhot`` was run on commit
eac809a. An operating point of that run's deck, run by hand in ngspice with a
0 V source in the gain stage's vdd line, gave a tail current of 4.386 mA. The
same deck read 3.055 mA at tt and 2.177 mA at ss_cold. The trim DAC sits on
o1, so RL2 carries the tail current and nothing else.

The block is DC-coupled, so a steady difference on o1 can hold the pair
fully switched, and one side then carries the whole tail. Every per-side
path (drains, the o2 buses, RL2 and its heads, the vdd bar) is therefore
sized for 4.39 mA.

A current shared by a row of devices is split evenly, so a pair unit carries
4.39 / 8 = 0.548 mA with its side switched, and each of its three drain
strips 0.183 mA. Each RL2 segment carries half its side, 2.19 mA, because
the two segments of a side sit symmetrically about the centre. The o2 buses
are fed by the RL2 drops, two a side. On the upper row's o2p bus, the units
6 and 10 um left of the centre both feed the drop 2 um left of it, so the
bus between 6 and 2 um carries two units (1.10 mA). No other bus section
carries more than one unit.

Each column of the pair holds one A and one B unit, one in each row, so the
pair's tail bus carries the same currents whether the pair is balanced or
fully switched. The two tail straps sit over the outer tail units, 9.8 um
either side of the centre, and each takes half the tail.

Paths
-----

Margin is the limit divided by the density.

.. list-table::
   :header-rows: 1

   * - Path
     - Layer
     - Current (mA)
     - Drawn
     - Density
     - Margin
   * - Pair drain strip, below its step
     - Metal1
     - 0.110
     - 0.16 um
     - 0.69 mA/um
     - 1.46
   * - Pair drain strip, top 2.0 um
     - Metal1
     - 0.183
     - 0.24 um
     - 0.76 mA/um
     - 1.31
   * - Pair drain bar
     - Via1
     - 0.548
     - 5 cuts
     - 0.110 mA/cut
     - 3.65
   * - Pair drain stub
     - Metal2
     - 0.183
     - 0.30 um
     - 0.61 mA/um
     - 3.28
   * - Pair drain stub landing on its o2 bus
     - Via2
     - 0.183
     - 2 cuts
     - 0.091 mA/cut
     - 4.38
   * - o2p bus, upper row, between its two units and the drop
     - Metal3
     - 1.10
     - 0.8 um
     - 1.37 mA/um
     - 1.46
   * - RL2 drop
     - Metal4
     - 2.19
     - 1.5 um
     - 1.46 mA/um
     - 1.37
   * - RL2 drop landing, each o2 bus
     - Via3
     - 2.19
     - 10 cuts
     - 0.219 mA/cut
     - 1.82
   * - RL2 head, each end
     - Via1, Via2, Via3
     - 2.19
     - 18 cuts each
     - 0.122 mA/cut
     - 3.28
   * - RL2 head, sideways from the contact bar
     - Metal1
     - 1.10
     - 2.96 um
     - 0.37 mA/um
     - 2.70
   * - RL2 far head up to the vdd bar
     - Metal4
     - 2.19
     - 2.96 um
     - 0.74 mA/um
     - 2.70
   * - vdd bar, taken from one end on Metal5 alone
     - Metal5
     - 4.39
     - 3.0 um
     - 1.46 mA/um
     - 1.37
   * - Pair source strip
     - Metal2 over Metal1
     - 0.183
     - 0.21 um each
     - 0.87 mA/um
     - 2.30
   * - Pair source landing on the tail bus
     - Via2
     - 0.183
     - 2 cuts
     - 0.091 mA/cut
     - 4.38
   * - Pair tail bus, from the two inner columns to a strap
     - Metal3
     - 1.10
     - 1.2 um
     - 0.91 mA/um
     - 2.19
   * - Tail strap
     - Metal4
     - 2.19
     - 2.0 um
     - 1.10 mA/um
     - 1.82
   * - Tail strap landing, each bus
     - Via3
     - 2.19
     - 8 cuts
     - 0.274 mA/cut
     - 1.46
   * - Tail drain bus, from the centre unit to a strap
     - Metal3
     - 0.731
     - 1.2 um
     - 0.61 mA/um
     - 3.28
   * - Tail unit drain strip
     - Metal2 over Metal1
     - 0.146
     - 0.30 and 0.34 um
     - 0.94 mA capacity
     - 6.43
   * - Tail unit drain bar
     - Via1
     - 0.731
     - 17 cuts
     - 0.043 mA/cut
     - 9.30
   * - Tail unit drain stub
     - Metal2
     - 0.146
     - 0.5 um
     - 0.29 mA/um
     - 6.84
   * - Tail unit drain stub landing
     - Via2
     - 0.146
     - 2 cuts
     - 0.073 mA/cut
     - 5.47
   * - Tail unit source strip
     - Metal2 over Metal1
     - 0.146
     - 0.35 um each
     - 0.42 mA/um
     - 4.79
   * - Tail source landing on the vss bus
     - Via2
     - 0.146
     - 2 cuts
     - 0.073 mA/cut
     - 5.47
   * - vss pads on the tail's source bus
     - Via3, Via4
     - 4.39
     - 150 cuts each
     - 0.029 mA/cut
     - 13.7
   * - vss pin, taken from one end
     - Metal5
     - 4.39
     - 15.75 um
     - 0.28 mA/um
     - 7.2

The worst path is the top of a pair drain strip at a margin of 1.31. The
strip gathers its two fingers' current along its 5 um, so only its top
2.0 um is widened to 0.24 um, which keeps the extra drain-to-source
capacitance on o2 small. Each drop is 1.5 um wide over the pair and widens
to 2.5 um where it lands on an o2 bus, so its landing holds the whole drop's
current even if one row fed it alone.

Notes
-----

The vdd pin is the Metal5 bar along the top edge, over the RL2 far heads,
and the vss pin is the Metal5 plate over the lower tail row down to the
bottom edge. Both stand being taken from one end on Metal5 alone.

The tail's current returns through that plate only. The guard ring and the
substrate strips tie the substrate, the pair's and tail's dummies and the
resistor dummies, and they meet vss at one via stack under the vss pin, so
no device current flows in them.

The gate buses, vbn and the o2 pins carry no DC current beyond gate leakage.
Contacts are the PCells' own and are not in the table.

The stage is 48.82 um by 68.22 um (3,330 um²). Its extracted wiring is
58.7 fF on o2p and 60.9 fF on o2n, of which 33 to 35 fF is to the tail node
and 11.9 fF between o2p and o2n, against the 20 fF a side that the schematic
had estimated. The gate buses add 45.0 fF to each o1, 5.4 fF of it between
i2p and i2n (``signoff run signoff/quoterm_gain_stage.toml -j 2``, commit
f07388b). The o2 to tail part lies in the kit's own source and drain strips:
leaving the drain strips at 0.16 um took it only from 32.9 to 31.4 fF, and
drawing the o2 buses 2.5 um apart in place of 0.8 um took the coupling
between them only from 11.8 to 9.0 fF (``signoff extract``, uncommitted
trials on branch h1). The gate buses were 0.8 um wide and 0.5 um apart at
first, with 53.7 fF on each o1 and 9.5 fF between i2p and i2n, and are now
0.5 um wide and 1.0 um apart.

In the whole block at ss_cold, with the input stage extracted and every
other block a schematic without wire loads, the bandwidth is 1.320 GHz. With
this stage's extracted netlist as well it is 1.194 GHz, and Sdd21 moves from
15.458 to 15.441 dB. Both come from ``signoff sim CONFIG sparam --corner
ss_cold --samples 0 -j 1`` on commit f07388b, the first with
signoff/quoterm.toml and the second with a scratch copy of it that gives
this stage its layout key.
