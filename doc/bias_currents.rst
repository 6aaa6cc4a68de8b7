Bias cell currents
==================

The drawn bias cell is sized for its DC currents at ff, 1.26 V, 100 °C with
bcs resistors, where the tracked current is largest, against the kit's
densities from its technology LEF: 1 mA/um on Metal1, 2 mA/um on Metal2 to
Metal5 and 0.4 mA a via cut, each with at least 25% margin. Extraction gives
capacitance only, so this table is the check.

Layout
------

The cell is drawn by a short script that places the kit's PCells one at a
time in six rows. The rows, the tracks of each channel between them, the
spines and the jumpers are all set by hand in the script. From the bottom:

- XRT in one piece (4 um by 42 um, laid on its side) and XRI. Drawing XRT as
  series segments would add a pair of heads for each joint, about 17 ohm
  each time at 4 um, or 0.6% of its 2.7 kohm.
- The 1:4 delta-Vgs group: XMB1, XMB2, XMA, XMB3, XMB4 between two dummies,
  so XMA sits on the centre of the four XMB units.
- The pin mirror's NMOS (XMI, XMIC), the power-down clamps and inverters, and
  the bank diode XMD.
- The pin mirror's PMOS (XPIA1, XPIC1, XPIC2, XPIA2, so both pairs share a
  centre) and the PMOS of the power-down logic.
- The PMOS loop in two rows of output, return, sense, return and output
  units (XMPO, XMPA, XMPB, XMPA, XMPO) between dummies. The sense units, the
  four return units and the four output units each share the centre of the
  two rows.

Every source and drain strip rises on Metal2 to a Metal3 track in the
channel above its row, and every gate bar drops to a track in the channel
below. In each channel the rising tracks lie below the falling ones, so no
two Metal2 stubs meet. A track runs from its first stub to its last. vss,
vdd, b and vbn have Metal4 spines at the left edge, and every other net that
is in more than one channel is joined by a 0.8 um Metal4 jumper among its
own stubs (a, s, vbc, pin_copy and the power-down nets). Dummies tie their
strips and gates to their row's substrate strip, so LVS drops them.

XCD's bottom plate is part of the vss strap and XCB's part of the vdd strap.
Their top plates are led on TopMetal1 to islands over the vbn and b spines.
The sources return on Metal3 tracks to a 2 um Metal4 spine, which lands on
the vss pin, a 3 um Metal5 strap along the bottom edge. The guard ring and
the rows' substrate strips tie the substrate and the dummies only, and meet
vss at one via stack under the vss pin. vdd is the same on the top edge.

The cell is 81.38 um by 93.76 um (7,630 um²), with 573 fF of extracted
wiring in all (``signoff run signoff/quoterm_bias.toml -j 2`` on commit
50c205d). ibias and pd are on Metal3 at the left edge and vbn and vbc at the
right, with vdd and vss on Metal5 along the top and bottom edges. The
benches probe a, b, s and the loop's devices by their schematic names, which
the extracted netlist keeps.

Currents
--------

The device currents below come from an operating point of the deck of
``signoff sim signoff/quoterm.toml stability --corner ff_cold --at
temp=100 --schematic --samples 0 -j 1 --out /tmp/h3/ffhot`` on commit
a53d2b4, run by hand in ngspice in its folder with each device's ids
printed. The cell has no differential input, so its currents do not depend
on the signal.

.. list-table::
   :header-rows: 1

   * - Device
     - Current (uA)
   * - XRI, XMI (the pin's current)
     - 100.0
   * - XMIC
     - 115.9
   * - XPIC1, XPIC2, each
     - 57.9
   * - XPIA1, XPIA2, each
     - 59.5
   * - XMA
     - 267.2
   * - XMB1 to XMB4, each; XRT carries all four
     - 17.9 (71.7)
   * - One PMOS loop unit (XMPB, XMPA, XMPO)
     - 35.9 to 37.0
   * - XMD (the four output units)
     - 147.6
   * - vdd
     - 602.3
   * - vss (vdd and the pin)
     - 702.4

vbn carries no DC current beyond XMD's. The tails that it feeds draw only
gate current, and their 8 pF bears on settling, not on the metal.

Paths
-----

Margin is the limit divided by the current. A source or drain strip is
Metal2 over Metal1 with a Via1 every 0.49 um, and is counted as its Metal2
alone.

.. list-table::
   :header-rows: 1

   * - Path
     - Layer
     - Current (mA)
     - Drawn
     - Capacity (mA)
     - Margin
   * - XMD drain strip (both fingers)
     - Metal2 over Metal1
     - 0.148
     - 0.21 um
     - 0.42
     - 2.85
   * - XMD drain strip onto its track
     - Via2
     - 0.148
     - 1 cut
     - 0.40
     - 2.71
   * - XMIC drain strip
     - Via2
     - 0.116
     - 1 cut
     - 0.40
     - 3.45
   * - XMA strip (eight fingers)
     - Metal2 over Metal1
     - 0.033
     - 0.21 um
     - 0.42
     - 12.6
   * - a (XMA's drain), track
     - Metal3
     - 0.267
     - 0.4 um
     - 0.80
     - 3.0
   * - a, track to jumper
     - Via3
     - 0.267
     - 2 cuts
     - 0.80
     - 3.0
   * - a, jumper
     - Metal4
     - 0.267
     - 0.8 um
     - 1.60
     - 6.0
   * - vbn, track, crossing and spine
     - Metal3, Via3, Metal4
     - 0.148
     - 0.4 um, 2 cuts, 0.8 um spine
     - 0.80
     - 5.4
   * - XRT head
     - Via1
     - 0.072
     - 8 cuts
     - 3.20
     - 44
   * - XRI head
     - Via1
     - 0.100
     - 4 cuts
     - 1.60
     - 16
   * - Rotated resistor head up to its track
     - Metal2
     - 0.100
     - 0.3 um
     - 0.60
     - 6.0
   * - vss and vdd tracks
     - Metal3
     - 0.702
     - 1.0 um
     - 2.00
     - 2.85
   * - vss and vdd, track to spine
     - Via3
     - 0.702
     - 8 cuts
     - 3.20
     - 4.6
   * - vss and vdd spines
     - Metal4
     - 0.702
     - 2.0 um
     - 4.00
     - 5.7
   * - vss and vdd, spine to strap
     - Via4
     - 0.702
     - 20 cuts
     - 8.00
     - 11.4
   * - vss and vdd pins, taken from one end
     - Metal5
     - 0.702
     - 3.0 um
     - 6.00
     - 8.5

The worst path is the Via2 landing of XMD's drain strip, which gathers both
fingers of the bank diode, at a margin of 2.71. A power track carries at most
its own row's share; the table charges each with the whole cell.
