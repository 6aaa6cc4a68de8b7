Trim DAC currents
=================

Every path of the drawn trim DAC is sized for its DC current at ff, 1.26 V
with bcs resistors. The limits are the kit's DC densities from its technology
LEF: 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5 and 0.4 mA a via cut,
each with at least 25% margin. Extraction gives capacitance only, so no bench
sees current density, and this table is the check.

Currents
--------

The project sizes metal at ff, 1.26 V, 100 °C, where the tracked bias is
largest. The DAC's unit current does not rise with temperature, though: with
the ideal 100 µA bias of its own bench the unit carries 35.7 µA at 100 °C and
46.9 µA at −20 °C. The paths are therefore sized for the larger of the two,
and the table gives both.

``signoff sim signoff/quoterm_trim_dac.toml step --corner ff_cold --at
temp=100 --schematic -j 1 --out /tmp/h2/ffhot`` gives the terminal currents
at 100 °C, and ``signoff sim signoff/quoterm_trim_dac.toml step --corner
tt,ss_hot,ss_cold,ss_hot_wcs,ff_cold --schematic -j 2 --out /tmp/h2/sch``
those at ff_cold, −20 °C. The device currents come from an operating point
of the first run's deck, run by hand in ngspice at codes 0 and 31 with the
devices' drain currents printed, once as written and once with .temp -20.
All are schematic figures. The step bench gives the same figures to five
digits on the extracted layout, since the run is DC.

.. list-table::
   :header-rows: 1

   * - Quantity
     - 100 °C
     - −20 °C
   * - Unit current Iu (XU4_01)
     - 35.7 µA
     - 46.9 µA
   * - One return PMOS (XPSP1), 2 Iu
     - 72.7 µA
     - 95.5 µA
   * - Return current a side, 8 instances
     - 581.7 µA
     - 764.3 µA
   * - Bit 4's switch (XSP4 at code 31), 16 Iu
     - 571.0 µA
     - 750.7 µA
   * - o1p into the block at code 31 (31 Iu less the return)
     - 524.6 µA
     - 690.3 µA
   * - Supply current
     - 2.229 mA
     - 2.598 mA
   * - Reference tail (XMRT1 and XMRT2)
     - 207 µA
     - 197 µA

The code sets where o1's current flows. At code 31 every unit sinks from
o1p, so o1p's track in the switch row carries 31 Iu: the return's 16 Iu down
the o1p spine and the rest from the pin (1.106 mA at 100 °C and 1.455 mA at
−20 °C). At code 0 the return's whole current leaves through the pin. o1n is
the same at the other end code.

.. list-table::
   :header-rows: 1

   * - Paths
     - Current (100 °C / −20 °C)
     - From
   * - o1 track in the switch row, the o1 spine, its landings
     - 1.106 / 1.455 mA
     - 31 Iu at an end code
   * - o1 track in the return row, the o1 pin
     - 0.582 / 0.764 mA
     - the return's 16 Iu, or the pin's current
   * - Bit 4's switch, its leg track, spine and landings
     - 0.571 / 0.751 mA
     - 16 Iu
   * - One switch finger, one unit
     - 35.7 / 46.9 µA
     - Iu
   * - vdd
     - 2.229 / 2.598 mA
     - the supply current
   * - vss
     - 2.229 / 2.598 mA at most
     - the supply current less what leaves through o1

Paths
-----

Margin is the limit divided by the density at −20 °C, the larger current.

.. list-table::
   :header-rows: 1

   * - Path
     - Layer
     - Current (mA)
     - Drawn
     - Density
     - Margin
   * - o1 track, switch row, from the spine to the switches
     - Metal3
     - 1.455
     - 1.4 um
     - 1.04 mA/um
     - 1.92
   * - o1 spine, return row to switch row
     - Metal4
     - 1.455
     - 1.4 um
     - 1.04 mA/um
     - 1.92
   * - o1 spine landing, switch row
     - Via3
     - 1.455
     - 9 cuts
     - 0.162 mA/cut
     - 2.47
   * - o1 spine landing, return row
     - Via3
     - 1.455
     - 6 cuts
     - 0.243 mA/cut
     - 1.65
   * - o1 track, return row, and the o1 pin
     - Metal3
     - 0.764
     - 0.8 um
     - 0.96 mA/um
     - 2.09
   * - Bit 4's switch, drain strip (two fingers)
     - Metal1
     - 0.094
     - 0.16 um
     - 0.59 mA/um
     - 1.71
   * - Bit 4's switch, source strip (two fingers)
     - Metal1
     - 0.094
     - 0.21 um
     - 0.45 mA/um
     - 2.24
   * - Bit 4's switch, source foot
     - Via1
     - 0.094
     - 1 cut
     - 0.094 mA/cut
     - 4.26
   * - Bit 4's switch, drain bar
     - Via1
     - 0.751
     - 15 cuts
     - 0.050 mA/cut
     - 8.0
   * - Bit 4's switch, drain stub to o1 (one of eight)
     - Metal2
     - 0.094
     - 0.3 um
     - 0.31 mA/um
     - 6.4
   * - Bit 4's switch, drain stub landing on o1
     - Via2
     - 0.094
     - 3 cuts
     - 0.031 mA/cut
     - 12.8
   * - leg4 track, switch row, and the leg4 spine
     - Metal3, Metal4
     - 0.751
     - 0.8 um
     - 0.94 mA/um
     - 2.13
   * - leg4 spine landings
     - Via3
     - 0.751
     - 4 cuts
     - 0.188 mA/cut
     - 2.13
   * - Return PMOS, drain or source strip (two fingers)
     - Metal1
     - 0.066
     - 0.16 um
     - 0.41 mA/um
     - 2.42
   * - vdd, the top edge taken from one end
     - Metal5
     - 2.598
     - 3.0 um
     - 0.87 mA/um
     - 2.31
   * - vss, the bottom edge taken from one end
     - Metal5
     - 2.598
     - 3.0 um
     - 0.87 mA/um
     - 2.31

The worst path is the o1 spine's landing on the return row's o1 track, at a
margin of 1.65 at −20 °C and 2.17 at 100 °C, and the next the drain strip of a
bit-4 switch finger, at 1.71. Every other path, the reference, the drive and
the logic, carries 0.23 mA at most (the drive's four diodes together) on
tracks of 0.6 um and more, a margin of 5 or more.

Each row's vdd or vss track joins the Metal5 plate above it by stacked vias
along its whole length, so no track carries a row's current sideways. The
unit sources return on the vss tracks of the unit rows, up to the Metal5
teeth over the rows and down them to the vss pin along the bottom edge.

Notes
-----

The vdd pin is Metal5 along the top edge and the vss pin Metal5 along the
bottom edge. The kit asks for slits in Metal5 wider than 30 um, so the plates
over the rows are teeth of 25 um off the edge strips. Each strip stands being
taken from one end alone.

The well taps join vdd at the left end of each PMOS row. The substrate taps
of the NMOS rows, the unit array's dummies and the reference pair's dummies
join a substrate spine of their own, which meets the vss strip at one via
stack under the pin, so no device current flows in them.

The o1 wiring is kept short: o1p and o1n each run in two rows only (the
return and the switches), 3 um apart and with no Metal5 over them, on
spines beside the rows and out to the left edge. The extraction gives
45.9 fF of wiring on o1p and 48.5 fF on o1n, of which 7.6 fF between them
(``signoff run signoff/quoterm_trim_dac.toml`` on commit 4e49651), against
the 10 fF each that the schematic's wire loads estimated.

The cell is 326.42 um by 391.40 um (127,760 um²).
