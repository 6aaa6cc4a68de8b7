Output stage currents
=====================

Every path of the drawn output stage is sized for its DC current at ff,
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
0 V source in the output stage's vdd line, gave 7.829 mA for both tails
together. The same deck read 5.455 mA at tt and 3.887 mA at ss_cold.

The block is DC-coupled, so a steady difference on o2 can hold the pair
fully switched, and one side then carries the whole 7.83 mA. Every per-side
path (drains, the output buses, the back-termination resistors, their heads
and the vdd bar) is sized for it. Each tail stays a current source, so with
the pair switched the tail under the conducting side still takes half the
current (3.91 mA) and the other half crosses XRS from the other tail.

A current shared by a row of devices is split evenly, so a pair unit carries
7.83 / 10 = 0.783 mA with its side switched, and a drain or source strip
between two fingers 0.313 mA. Each back-termination segment carries half
its side, 3.91 mA, because the two segments of a side sit symmetrically about
the centre. On the output buses no section carries more than two units
(1.57 mA). Each tail has two straps, one 19.18 um and one 15.68 um from the
centre on opposite sides, and the table takes half the tail in each; the
source bus and the tail buses keep a margin of 1.36 at a 60/40 split.

The lower pair row is turned end for end. With five fingers a unit, its
sources then run in the columns where the upper row has its drains, so the
sources of both rows cross the channel to srca or srcb without meeting. XRS
lies across the channel between the two source buses, 35 um wide, and every
source strip that crosses its own side's head lands on it with one Via1 cut.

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
   * - Pair drain strip
     - Metal2 over Metal1
     - 0.313
     - 0.30 and 0.24 um
     - 0.84 mA capacity
     - 2.68
   * - Pair drain bar
     - Via1
     - 0.783
     - 5 cuts
     - 0.157 mA/cut
     - 2.55
   * - Pair drain stub
     - Metal2
     - 0.313
     - 0.30 um
     - 1.04 mA/um
     - 1.92
   * - Pair drain stub landing on its output bus
     - Via2
     - 0.313
     - 3 cuts
     - 0.104 mA/cut
     - 3.83
   * - Output bus, two units to a drop
     - Metal3
     - 1.57
     - 1.6 um
     - 0.98 mA/um
     - 2.04
   * - Output pin, from the load to the buses
     - Metal3
     - 1.96
     - 1.6 um
     - 1.22 mA/um
     - 1.63
   * - Back-termination drop
     - Metal4
     - 3.91
     - 3.0 um
     - 1.30 mA/um
     - 1.53
   * - Back-termination drop landing, each output bus
     - Via3
     - 3.91
     - 18 cuts
     - 0.217 mA/cut
     - 1.84
   * - Back-termination head, each end
     - Via1, Via2, Via3
     - 3.91
     - 36 cuts each
     - 0.109 mA/cut
     - 3.68
   * - Back-termination head, sideways from the contact bar
     - Metal1
     - 1.96
     - 5.96 um
     - 0.33 mA/um
     - 3.05
   * - Back-termination far head up to the vdd bar
     - Metal4
     - 3.91
     - 5.96 um
     - 0.66 mA/um
     - 3.05
   * - vdd bar, taken from one end on Metal5 alone
     - Metal5
     - 7.83
     - 5.5 um
     - 1.42 mA/um
     - 1.41
   * - Pair source strip, across the channel
     - Metal2
     - 0.313
     - 0.21 um
     - 1.49 mA/um
     - 1.34
   * - Pair source landing on its source bus
     - Via2
     - 0.313
     - 3 cuts
     - 0.104 mA/cut
     - 3.83
   * - XRS head, from the source strips of one side
     - Via1
     - 3.91
     - 30 cuts
     - 0.130 mA/cut
     - 3.07
   * - Source bus to a tail strap
     - Metal3
     - 1.96
     - 1.6 um
     - 1.22 mA/um
     - 1.63
   * - Tail strap
     - Metal4
     - 1.96
     - 2.0 um
     - 0.98 mA/um
     - 2.04
   * - Tail strap landing on the source bus
     - Via3
     - 1.96
     - 12 cuts
     - 0.163 mA/cut
     - 2.45
   * - Tail strap landing on a tail drain bus
     - Via3
     - 1.96
     - 8 cuts
     - 0.245 mA/cut
     - 1.63
   * - Tail drain bus, two units to a strap
     - Metal3
     - 1.33
     - 1.2 um
     - 1.11 mA/um
     - 1.81
   * - Tail unit drain strip (9 fingers)
     - Metal2 over Metal1
     - 0.148
     - 0.30 and 0.34 um
     - 0.94 mA capacity
     - 6.36
   * - Tail unit drain bar (9 fingers)
     - Via1
     - 0.665
     - 15 cuts
     - 0.044 mA/cut
     - 9.03
   * - Tail unit drain stub
     - Metal2
     - 0.148
     - 0.5 um
     - 0.30 mA/um
     - 6.77
   * - Tail unit drain stub landing
     - Via2
     - 0.148
     - 2 cuts
     - 0.074 mA/cut
     - 5.42
   * - Tail unit source strip
     - Metal2 over Metal1
     - 0.148
     - 0.35 um each
     - 0.42 mA/um
     - 4.74
   * - Tail source landing on the vss bus
     - Via2
     - 0.148
     - 2 cuts
     - 0.074 mA/cut
     - 5.42
   * - vss pads on the tails' source bus
     - Via3, Via4
     - 7.83
     - 190 cuts each
     - 0.041 mA/cut
     - 9.7
   * - vss pin, taken from one end
     - Metal5
     - 7.83
     - 20.05 um
     - 0.39 mA/um
     - 5.1

The worst path is a pair source strip where it crosses the channel on
Metal2 alone, at a margin of 1.34. Inside the row the same strip has Metal1
under it.

Notes
-----

The tails are two interleaved groups in two rows. Each row holds six
columns, A and B in turn, with the rows swapped, and each column has the same
finger count in both rows (five of 9 fingers and one of 8). Each tail
therefore has one unit in every column, and the two tails share one centroid
along the rows. Across the rows they differ by one finger in 53, because 53
is odd.

The vdd pin is the Metal5 bar along the top edge, over the back-termination
far heads, and the vss pin is the Metal5 plate over the lower tail row down
to the bottom edge. Both stand being taken from one end on Metal5 alone.
The tails' current returns through that plate only. The guard ring and the
substrate strips tie the substrate and the dummies, and they meet vss at one
via stack under the vss pin, so no device current flows in them.

With the 100 ohm differential load of the benches and the pair switched,
the conducting side's back-termination carries 5.87 mA and the load 1.96 mA,
which the other side's back-termination feeds. The output pins carry that
1.96 mA, and the table keeps the whole tail for the heads and drops, which
is the case with no load. The gate buses and vbn carry no DC current beyond
gate leakage. Contacts are the PCells' own and are not in the table.

The stage is 65.42 um by 85.50 um (5,593 um²). Its extracted wiring is
52.5 fF on i3p and 52.3 fF on i3n, which load o2, 6.6 fF of it between the
two, against nothing that the schematic had estimated there, and 132 fF on
outp and 134 fF on outn, against 30 fF (``signoff run
signoff/quoterm_output_stage.toml -j 2``, commit f07388b). Of each output's
wiring, 80 fF is to its own side's source node, along the drain and source
strips. The pair's buses stop at the pair, and only the pins run on to the
edges past the wider tail rows. With the buses across the whole width and
the gate buses 0.8 um wide and 0.5 um apart, the first drawing had 66.1 fF
on each input and 13.3 fF between them.

In the whole block, with the input stage extracted and every other block a
schematic without wire loads, the bandwidth is 1.320 GHz at ss_cold and µ at
least 1.82. With this stage extracted as well they are 1.238 GHz and 1.37.
The table gives the whole block with all three stages extracted, from
``signoff sim CONFIG sparam --corner tt,ss_hot,ss_cold,ss_hot_wcs,ff_cold
--samples 0 -j 2`` on commit f07388b, with signoff/quoterm.toml and with a
scratch copy of it that gives the gain and output stages their layout keys.
Every row still holds, and the bandwidth keeps 12.7% over its 1 GHz at
ss_cold. The larger output capacitance costs µ most, through Sdd22. The
function bench on the same scratch configuration (``signoff sim CONFIG
function``, the five corners, same commit) reads 13.40 dB (ss_cold) to
15.11 dB against the row's 12 dB, with the output common mode at 0.993 V
(ss_hot) to 1.125 V, and the stability bench puts o1's common mode at
0.799 to 0.949 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth, input stage drawn (GHz)
     - Bandwidth, three stages drawn (GHz)
     - µ, three stages drawn
     - Sdd21, three stages drawn (dB)
     - Worst Sdd11, three stages drawn (dB)
   * - tt
     - 1.469
     - 1.263
     - 1.39
     - 15.96
     - -12.70
   * - ss_hot
     - 1.630
     - 1.388
     - 1.40
     - 15.10
     - -13.85
   * - ss_cold
     - 1.320
     - 1.127
     - 1.36
     - 15.43
     - -11.25
   * - ss_hot_wcs
     - 1.399
     - 1.183
     - 1.36
     - 16.12
     - -11.24
   * - ff_cold
     - 1.529
     - 1.333
     - 1.41
     - 16.37
     - -14.82
