CMFB currents
=============

The drawn CMFB amplifier is sized for its DC currents at ff, 1.26 V, 100 °C
with bcs resistors, against the kit's densities from its technology LEF:
1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5 and 0.4 mA a via cut, each
with at least 25% margin. Extraction gives capacitance only, so this table is
the check.

Layout
------

The cell is three rows of the kit's PCells: the NMOS row (power-down
inverter, clamp, return mirror, the input pair and its tail, the reference's
half unit and diode), the PMOS row (header replica, mirrors) and the resistor
row (sense pair and reference string). The layout script places each PCell on
its own, left to right along its row, and names every Metal3 track of the four
channels in a fixed order. Every source and drain strip rises on Metal2 to its
track in the channel above its row, and every gate bar and lower resistor head
drops to a track in the channel below. The rising stubs land on a channel's
lower tracks and the falling ones on its upper tracks, so no two stubs of
different nets meet on Metal2. A net in several channels is joined by a 0.8 um
Metal4 jumper at a fixed x among its own stubs, so its tracks stay short.
vdd, vss and vctl (for XCC's top plate) have spines at the left edge instead.

The pair XM1/XM2 is drawn as its four fingers, ABBA between two dummies, so
both devices share one centre. XMP3 sits beside XMP1 and XMP4 beside XMP2.
The sense resistors XRSA and XRSB lie side by side between rhigh dummies of
their own length, and the eight reference segments lie together between rppd
dummies, joined head to head on Metal1. Dummies tie their strips, gates and
heads to their row's substrate strip, so LVS drops them. XCC's bottom plate
is part of the vss strap.

The NMOS sources return on Metal3 tracks to a 2 um Metal4 spine, which lands
on the vss pin, a 3 um Metal5 strap along the bottom edge. The guard ring and
the rows' substrate strips tie the substrate and the dummies only, and meet
vss at one via stack under the vss pin. vdd is the same on the top edge.

The cell is 45.76 um by 67.37 um (3,083 um²), with 230 fF of extracted
wiring in all (``signoff run signoff/quoterm_cmfb.toml -j 2`` on commit
36d7ca9). Its ports are o1p, o1n, vctl, vbn and pd on Metal3 at the left edge, with vdd and vss on Metal5 along the
top and bottom edges. The internal net ref is labelled on its track, so a
bench can probe it on a faulty drawing too.

Currents
--------

``signoff sim signoff/quoterm.toml stability --corner ff_cold --at
temp=100 --schematic --samples 0 -j 1 --out /tmp/h3/ffhot`` on commit a53d2b4
printed ``cmfb_ua = 405.65``. The device currents below come from an
operating point of that run's deck, run by hand in ngspice in its folder with
each device's ids printed.

.. list-table::
   :header-rows: 1

   * - Device
     - Balanced (uA)
     - Design (uA)
     - Case
   * - XMT (tail)
     - 76.0
     - 76.0
     - the tail
   * - XM1, XMP1 / XM2, XMP2
     - 37.3 / 38.7
     - 76.0
     - the pair fully switched to one side
   * - XMP3, XMN6 / XMP4, XMN5
     - 126.4 / 128.1
     - 258
     - the whole tail times the mirror's 3.39
   * - XMRH, XRR1 to XRR8, XMRC, XMR
     - 72.8
     - 72.8
     - the reference string
   * - XRSA, XRSB
     - 0
     - 88
     - o1p and o1n at opposite rails, 1.26 V over 2 x 7.14 kohm (rhigh at bcs)
   * - vdd and vss
     - 405.6
     - 410
     - the cell, balanced or switched

The pair's inputs are o1's common mode and the reference, so a large
common-mode error (at start-up, or a source far outside its window) can hold
the pair fully switched. One side then carries the whole tail, and the mirror
on that side three times as much, so each per-side path is sized for that.
vctl and vbn carry only gate current (vctl drives the stage-1 controlled
tail's gates, vbn the tail and the half unit).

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
   * - XMN5 or XMN6 strip (one finger)
     - Metal2 over Metal1
     - 0.258
     - 0.21 um
     - 0.42
     - 1.63
   * - XMN5 or XMN6 strip onto its track
     - Via2
     - 0.258
     - 1 cut
     - 0.40
     - 1.55
   * - XMP3 or XMP4 strip (nine fingers)
     - Metal2 over Metal1
     - 0.029
     - 0.21 um
     - 0.42
     - 14.5
   * - XMT, XM1, XMP1 strip
     - Metal2 over Metal1
     - 0.076
     - 0.21 um
     - 0.42
     - 5.5
   * - vctl and ret tracks
     - Metal3
     - 0.258
     - 0.4 um
     - 0.80
     - 3.1
   * - vctl and ret, track to spine or jumper
     - Via3
     - 0.258
     - 2 cuts
     - 0.80
     - 3.1
   * - vctl spine, ret jumper
     - Metal4
     - 0.258
     - 0.8 um
     - 1.60
     - 6.2
   * - Reference segment head
     - Via1
     - 0.073
     - 2 cuts
     - 0.80
     - 11.0
   * - Reference heads joined
     - Metal1
     - 0.073
     - 0.3 um
     - 0.30
     - 4.1
   * - Sense resistor head
     - Via1
     - 0.088
     - 2 cuts
     - 0.80
     - 9.1
   * - vss and vdd tracks
     - Metal3
     - 0.410
     - 1.0 um
     - 2.00
     - 4.9
   * - vss and vdd, track to spine
     - Via3
     - 0.410
     - 8 cuts
     - 3.20
     - 7.8
   * - vss and vdd spines
     - Metal4
     - 0.410
     - 2.0 um
     - 4.00
     - 9.8
   * - vss and vdd, spine to strap
     - Via4
     - 0.410
     - 20 cuts
     - 8.00
     - 19.5
   * - vss and vdd pins, taken from one end
     - Metal5
     - 0.410
     - 3.0 um
     - 6.00
     - 14.6

The worst path is the Via2 landing of a one-finger return mirror device
(XMN5 or XMN6) with the pair fully switched, at a margin of 1.55. Balanced,
the same cut carries 0.128 mA (margin 3.1).

Notes
-----

In the whole block the drawn CMFB and bias cell cost the CMFB loop about 3°
of phase margin. With both cells extracted (a scratch copy of the block's
configuration that gives them their layout keys, the stability bench at the
five corners with ``--samples 0 -j 2``, drawing of commit e0512af) the margin
reads 61.3° (ff_cold) to 84.1° (ss_hot), 67.4° at tt, against 64.3° to
85.4° and 70.2° on the schematics without their wire loads. A first drawing
that joined every net on a spine at the left edge had 336 fF of wiring
against 230 fF, and left 58.9° at tt.
