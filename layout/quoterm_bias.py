# quoterm_bias layout from the kit's SG13_dev PCells
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, VIA1, VIA2, VIA3, VIA4  # noqa: E402

import klayout.db as db  # noqa: E402

OUTPUT = globals().get("output") or "build/gds/quoterm_bias.gds"
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)

# sizes from spice/quoterm_bias.spice (um): w, l, ng
UNIT_N = (40.0, 0.5, 8)
UNIT_P = (40.0, 1.0, 8)
BIAS_UNIT = (10.0, 0.5, 2)
DUMMY_N = (10.0, 0.5, 2)
DUMMY_P = (10.0, 1.0, 2)

# rows, bottom to top: (name, w, l, ng, drain, gate, source), None for a dummy
RESISTOR_ROW = [
    # XRT in one piece, so its heads' resistance counts once as in the schematic
    ("XRT", 4.0, 42.0, "s", "vss"),
    ("XRI", 2.0, 5.0, "ibias", "vbc"),
]
# delta-Vgs group: XMA in the middle, two XMB units each side
REFERENCE_ROW = [
    ("dummy", *DUMMY_N, None, None, None),
    ("XMB1", *UNIT_N, "b", "a", "s"),
    ("XMB2", *UNIT_N, "b", "a", "s"),
    ("XMA", *UNIT_N, "a", "a", "vss"),
    ("XMB3", *UNIT_N, "b", "a", "s"),
    ("XMB4", *UNIT_N, "b", "a", "s"),
    ("dummy", *DUMMY_N, None, None, None),
]
# pin mirror, bank diode and power-down clamps
CLAMP_ROW = [
    ("XMI", *BIAS_UNIT, "vbc", "vbc", "vss"),
    ("XMIC", *BIAS_UNIT, "pin_copy", "vbc", "vss"),
    ("XOFFC", 10.0, 0.13, 4, "vbc", "pd_on", "vss"),
    ("XOFFA", 1.0, 0.13, 1, "a", "pd_on", "vss"),
    ("XPDN", 0.5, 2.0, 1, "pd_n", "pd", "vss"),
    ("XPBN", 0.5, 0.13, 1, "pd_on", "pd_n", "vss"),
    ("XPCN", 0.5, 0.13, 1, "pd_off", "pd_on", "vss"),
    ("XOFFN", 2.0, 0.13, 1, "vbn", "pd_on", "vss"),
    ("XMD", *BIAS_UNIT, "vbn", "vbn", "vss"),
]
# pin mirror PMOS, both pairs on one centre, and the power-down PMOS
PIN_ROW = [
    ("XPIA1", *UNIT_P, "a", "pin_copy", "vdd"),
    ("XPIC1", *UNIT_P, "pin_copy", "pin_copy", "vdd"),
    ("XPIC2", *UNIT_P, "pin_copy", "pin_copy", "vdd"),
    ("XPIA2", *UNIT_P, "a", "pin_copy", "vdd"),
    ("XPDP", 0.5, 2.0, 1, "pd_n", "pd", "vdd"),
    ("XPBP", 1.0, 0.13, 1, "pd_on", "pd_n", "vdd"),
    ("XPCP", 1.0, 0.13, 1, "pd_off", "pd_on", "vdd"),
    ("XOFFB", 2.0, 0.13, 1, "b", "pd_off", "vdd"),
]
# PMOS loop in two rows: each kind's units share the centre of the pair of rows
LOOP_ROWS = [
    [("dummy", *DUMMY_P, None, None, None),
     ("XMPO1", *UNIT_P, "vbn", "b", "vdd"),
     ("XMPA1", *UNIT_P, "a", "b", "vdd"),
     ("XMPB1", *UNIT_P, "b", "b", "vdd"),
     ("XMPA2", *UNIT_P, "a", "b", "vdd"),
     ("XMPO2", *UNIT_P, "vbn", "b", "vdd"),
     ("dummy", *DUMMY_P, None, None, None)],
    [("dummy", *DUMMY_P, None, None, None),
     ("XMPO3", *UNIT_P, "vbn", "b", "vdd"),
     ("XMPA3", *UNIT_P, "a", "b", "vdd"),
     ("XMPB2", *UNIT_P, "b", "b", "vdd"),
     ("XMPA4", *UNIT_P, "a", "b", "vdd"),
     ("XMPO4", *UNIT_P, "vbn", "b", "vdd"),
     ("dummy", *DUMMY_P, None, None, None)],
]

# Channel i lies below row i. Source and drain stubs rise to the lower tracks
# of the channel above their row, and gates fall to the upper tracks of the
# channel below, so no two Metal2 stubs meet. Tracks are listed bottom up.
CHANNELS = [
    ([], []),
    (["ibias", "s", "vbc", "vss"], ["a"]),
    (["a", "b", "s", "vss"], ["pd", "pd_n", "pd_on", "vbc", "vbn"]),
    (["a", "pd_n", "pd_off", "pd_on", "pin_copy", "vbc", "vbn", "vss"], ["pd", "pd_n", "pd_off", "pd_on", "pin_copy"]),
    (["a", "b", "pd_n", "pd_off", "pd_on", "pin_copy", "vdd"], ["b"]),
    (["a", "b", "vbn", "vdd"], ["b"]),
    (["a", "b", "vbn", "vdd"], []),
]

# spines at the left edge, vss outermost (x range)
SPINES = {"vss": (2.5, 4.5), "b": (4.9, 5.7), "vbn": (6.1, 6.9), "vdd": (7.3, 9.3)}
# Metal4 jumpers among each net's own stubs, x from the rows' left edge
JUMPERS = {"pin_copy": 27.675, "vbc": 29.87, "s": 31.09, "a": 33.51, "pd_on": 38.655, "pd": 55.225, "pd_n": 56.515,
           "pd_off": 59.535}
PINS = {"ibias": ("left", 1, "up"), "pd": ("left", 2, "down"), "vbn": ("right", 2, "down"), "vbc": ("right", 1, "up")}

# geometry (um)
ROWS_LEFT = 11.8
ROWS_WIDTH = 67.02  # the PMOS loop rows
RIGHT = ROWS_LEFT + ROWS_WIDTH + 2.5
# pSD reaches 0.18 um past a PMOS or a resistor, and its spacing is 0.31 um
DEVICE_GAP = {"n": 0.6, "p": 0.7, "r": 1.0}
TAP_DROP = 2.2
CHANNEL_MARGIN = 0.8
TRACK_SPACE = 0.3
SIGNAL_TRACK = 0.4
POWER_TRACK = 1.0
JUMPER = 0.8
STRAP = 3.0
PLATE_LEAD = 2.0
MIM = 20.0

draw.start("quoterm_bias")
reach = {}


def touch(key, *xs):
    reach.setdefault(key, []).extend(xs)


def width_of(item, kind):
    if kind == "r":
        return item[2] + 1.22
    return draw.device_width(item[2], item[3])


def height_of(item, kind):
    if kind == "r":
        return item[1] + 0.4
    return item[1] / item[3]


# vertical stack: channel, row, channel, ...
ROWS = [("r", RESISTOR_ROW), ("n", REFERENCE_ROW), ("n", CLAMP_ROW), ("p", PIN_ROW), ("p", LOOP_ROWS[0]), ("p", LOOP_ROWS[1])]
tracks, bases = {}, []
y = 1.0 + CHANNEL_MARGIN + 0.5
for channel, (rising, falling) in enumerate(CHANNELS):
    for way, nets in (("up", rising), ("down", falling)):
        for net in nets:
            width = POWER_TRACK if net in ("vdd", "vss") else SIGNAL_TRACK
            tracks[channel, net, way] = (y, y + width)
            y += width + TRACK_SPACE
    if channel == len(ROWS):
        break
    kind, items = ROWS[channel]
    bases.append(y + CHANNEL_MARGIN + TAP_DROP)
    y = bases[-1] + max(height_of(item, kind) for item in items) + CHANNEL_MARGIN + 0.5
TOP = y + CHANNEL_MARGIN


def stub(row, net, way, x0, x1, start):
    """A Metal2 stub from a terminal to its net's track, rising into the channel above or falling into its own."""
    channel = row + 1 if way == "up" else row
    low, high = tracks[channel, net, way]
    draw.rect(METAL2, x0, start, x1, high if way == "up" else low)
    draw.vias(VIA2, x0, low, x1, high, margin_x=0.01)
    touch((channel, net, way), x0, x1)


def mos(cell, row, x, name, w, l, ng, drain, gate, source):
    """One PCell with its gate bar, Via1 on every strip and stubs to the named tracks."""
    base = bases[row]
    finger = w / ng
    device = draw.pcell(cell, w=draw.um(w), l=draw.um(l), ng=str(ng))
    expected = draw.device_width(l, ng) + (0.62 if cell == "pmos" else 0.0)
    if abs(device.dbbox().width() - expected) > 1e-6:
        raise RuntimeError(f"{name} is not drawn at the expected finger pitch")
    draw.place(device, x, base)
    pitch = l + draw.FINGER_SPACE
    is_dummy = name == "dummy"
    for k in range(ng + 1):
        left = x + draw.STRIP_INSET + k * pitch - 0.025
        draw.rect(METAL1, left, base - (0.55 if is_dummy else 0.0), left + 0.21, base + finger)
        if not is_dummy:
            draw.vias(VIA1, left, base, left + 0.21, base + finger, margin_x=0.01, margin_y=0.05)
            stub(row, source if k % 2 == 0 else drain, "up", left, left + 0.21, base)

    # gate bar under the fingers
    bar = (base - 0.8, base - 0.5)
    centres = [x + draw.GATE_INSET + k * pitch + l / 2 for k in range(ng)]
    span = (min(centres[0] - 0.15, centres[0] - l / 2), max(centres[-1] + 0.15, centres[-1] + l / 2))
    for centre in centres:
        draw.rect(GATPOLY, centre - l / 2, bar[1] - 0.05, centre + l / 2, base - 0.1)
        draw.rect(CONT, centre - 0.08, bar[0] + 0.07, centre + 0.08, bar[0] + 0.23)
    draw.rect(GATPOLY, span[0], bar[0], span[1], bar[1])
    middle = (centres[0] + centres[-1]) / 2
    if is_dummy:
        # A dummy's strips and gate join its row's substrate strip, so LVS drops it.
        strips = (x + draw.STRIP_INSET - 0.025, x + draw.STRIP_INSET + ng * pitch + 0.185)
        draw.rect(METAL1, strips[0], bar[0], strips[1], bar[1])
        draw.rect(METAL1, middle - 0.2, base - TAP_DROP + 0.5, middle + 0.2, bar[0] + 0.05)
        return
    draw.rect(METAL1, span[0], bar[0], span[1], bar[1])
    draw.vias(VIA1, middle - 0.15, bar[0], middle + 0.15, bar[1], margin_x=0.055, margin_y=0.055)
    stub(row, gate, "down", middle - 0.15, middle + 0.15, bar[1])


def resistor(row, x, name, w, l, bottom, top):
    """An rppd laid on its side, each head rising on Metal2 to its track."""
    base = bases[row]
    cell = draw.pcell("rppd", w=draw.um(w), l=draw.um(l), b="0")
    trans = db.DTrans(db.DTrans.R90, db.DVector(draw.snap(x + l + 0.61), draw.snap(base + 0.2)))
    draw.top.insert(db.DCellInstArray(cell.cell_index(), trans))
    heads = [polygon.bbox().to_dtype(draw.layout.dbu).transformed(trans)
             for polygon in db.Region(cell.begin_shapes_rec(draw.layout.layer(*METAL1))).merged().each()]
    heads.sort(key=lambda box: box.left)
    for head, net in zip(heads, (bottom, top)):
        draw.rect(METAL1, head.left, head.bottom, head.right, head.top)
        margin_x, margin_y = min(0.055, (head.width() - 0.19) / 2), min(0.055, (head.height() - 0.19) / 2)
        draw.vias(VIA1, head.left, head.bottom, head.right, head.top, margin_x=margin_x, margin_y=margin_y)
        draw.rect(METAL2, head.left, head.bottom - 0.05, head.right, head.top + 0.05)
        stub(row, net, "up", head.left, head.right, head.bottom)


def row_tap(kind, row, left, right, height):
    """The n-well tap under a PMOS row, led to the vdd spine, or a substrate strip under any other."""
    tap_y = bases[row] - TAP_DROP
    if kind == "p":
        draw.place(draw.pcell("ntap1", w=draw.um(draw.snap(right - left)), l="1u"), left, tap_y)
        draw.rect(NWELL, left - 0.31, tap_y - 0.24, right + 0.31, bases[row] + height + 0.31)
        draw.rect(METAL1, SPINES["vdd"][0], tap_y + 0.08, left + 1.0, tap_y + 0.92)
        draw.stack(METAL1, METAL4, SPINES["vdd"][0], tap_y + 0.08, SPINES["vdd"][1], tap_y + 0.92)
        touch("vdd", tap_y + 0.5)
    else:
        # substrate only: the strip meets the ring, never a vss track
        draw.place(draw.pcell("ptap1", w=draw.um(draw.snap(right - left)), l="1u"), left, tap_y)
        draw.rect(METAL1, 0.5, tap_y + 0.08, RIGHT - 0.5, tap_y + 0.92)


# rows, each centred on the rows' width
for row, (kind, items) in enumerate(ROWS):
    widths = [width_of(item, kind) for item in items]
    spare = ROWS_WIDTH - sum(widths) - DEVICE_GAP[kind] * (len(items) - 1)
    assert spare > -1e-6, f"row {row} is wider than the rows' width"
    x = ROWS_LEFT + spare / 2
    left = x
    for item, width in zip(items, widths):
        if kind == "r":
            resistor(row, x, *item)
        else:
            mos("pmos" if kind == "p" else "nmos", row, x, *item)
        x += width + DEVICE_GAP[kind]
    row_tap(kind, row, left, x - DEVICE_GAP[kind], max(height_of(item, kind) for item in items))

# MIMs: XCD on the vss strap, XCB on the vdd strap, top plates led to islands over their spines
MIM_LEFT = ROWS_LEFT + ROWS_WIDTH - MIM
for net, bottom in (("vbn", "vss"), ("b", "vdd")):
    if bottom == "vss":
        mim_y, island_y = 0.6, STRAP + 2.0
        draw.rect(METAL5, MIM_LEFT - 0.6, 0.0, MIM_LEFT + MIM + 0.6, mim_y)
    else:
        mim_y, island_y = TOP + 1.0 - 0.6 - MIM, TOP + 1.0 - STRAP - 2.0
        draw.rect(METAL5, MIM_LEFT - 0.6, mim_y + MIM, MIM_LEFT + MIM + 0.6, TOP + 1.0)
    draw.place(draw.pcell("cmim", w=draw.um(MIM), l=draw.um(MIM)), MIM_LEFT, mim_y)
    draw.rect(METAL5, MIM_LEFT - 0.6, mim_y - 0.6, MIM_LEFT + MIM + 0.6, mim_y + MIM + 0.6)
    x0, x1 = SPINES[net]
    centre = (x0 + x1) / 2
    draw.rect(METAL5, x0 - 0.45, island_y - 0.75, x1 + 0.45, island_y + 0.75)
    draw.vias(VIA4, x0, island_y - 0.75, x1, island_y + 0.75)
    draw.rect(TOPVIA1, centre - 0.21, island_y - 0.21, centre + 0.21, island_y + 0.21)
    lead, plate_x = PLATE_LEAD / 2, MIM_LEFT + MIM / 2
    draw.rect(TOPMETAL1, centre - lead, island_y - lead, plate_x + lead, island_y + lead)
    draw.rect(TOPMETAL1, plate_x - lead, min(island_y, mim_y + 1), plate_x + lead, max(island_y, mim_y + MIM - 1))
    touch(net, island_y - 0.75, island_y + 0.75)

# tracks on Metal3, each from its first stub to its last, and past its spine or jumper for Via3's end cap
columns = dict(SPINES)
columns.update({net: (ROWS_LEFT + x - JUMPER / 2, ROWS_LEFT + x + JUMPER / 2) for net, x in JUMPERS.items()})
for (channel, net, way), (low, high) in tracks.items():
    x0, x1 = min(reach[channel, net, way]), max(reach[channel, net, way])
    if net in columns:
        x0, x1 = min(x0, columns[net][0] - 0.1), max(x1, columns[net][1] + 0.1)
        touch(net, low, high)
    draw.rect(METAL3, x0, low, x1, high)

# spines and jumpers on Metal4, Via3 on each of the net's tracks
touch("vss", 0.3)
touch("vdd", TOP + 0.7)
for net, (x0, x1) in columns.items():
    draw.rect(METAL4, x0, min(reach[net]), x1, max(reach[net]))
    for key, (low, high) in tracks.items():
        if key[1] == net:
            draw.vias(VIA3, x0, low, x1, high)

# substrate ring, joined to vss at one point under the vss pin
for y in (0.0, TOP):
    draw.place(draw.pcell("ptap1", w=draw.um(draw.snap(RIGHT)), l="1u"), 0.0, y)
for x in (0.0, RIGHT - 1.0):
    draw.place(draw.pcell("ptap1", w="1u", l=draw.um(draw.snap(TOP - 2.0))), x, 1.5)
    draw.rect(METAL1, x + 0.08, 0.8, x + 0.92, 1.9)
    draw.rect(METAL1, x + 0.08, TOP - 0.9, x + 0.92, TOP + 0.2)
draw.rect(METAL1, 0.5, 0.08, RIGHT - 0.5, 0.92)
middle = ROWS_LEFT + ROWS_WIDTH / 2
draw.stack(METAL1, METAL5, middle - 1.5, 0.08, middle + 1.5, 0.92)

# supply straps on Metal5 along the edges
draw.rect(METAL5, 0.0, 0.0, RIGHT, STRAP)
draw.rect(METAL5, 0.0, TOP + 1.0 - STRAP, RIGHT, TOP + 1.0)
draw.vias(VIA4, SPINES["vss"][0], 0.3, SPINES["vss"][1], STRAP)
draw.vias(VIA4, SPINES["vdd"][0], TOP + 1.0 - STRAP, SPINES["vdd"][1], TOP + 0.7)

# pins on Metal3 at the edges
for net, (side, channel, way) in PINS.items():
    low, high = tracks[channel, net, way]
    ends = reach[channel, net, way]
    if side == "left":
        draw.rect(METAL3, 0.0, low, min(ends + [columns.get(net, (RIGHT,))[0]]), high)
        draw.label(METAL3, net, 0.5, (low + high) / 2)
    else:
        draw.rect(METAL3, max(ends), low, RIGHT, high)
        draw.label(METAL3, net, RIGHT - 0.5, (low + high) / 2)
draw.label(METAL5, "vss", RIGHT / 2, 1.0)
draw.label(METAL5, "vdd", RIGHT / 2, TOP)

draw.write(OUTPUT)
