# quoterm_cmfb layout from the kit's SG13_dev PCells
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, VIA1, VIA2, VIA3, VIA4  # noqa: E402

import klayout.db as db  # noqa: E402

OUTPUT = globals().get("output") or "build/gds/quoterm_cmfb.gds"

TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)

# placement (um)
# pSD reaches 0.18 um past a PMOS or a resistor, and its spacing is 0.31 um
NMOS_GAP, PMOS_GAP, RESISTOR_GAP = 0.6, 0.7, 1.0
NMOS_LEFT, PMOS_LEFT, RESISTOR_LEFT = 14.61, 15.33, 10.6
RESISTOR_PITCH = 1.0 + 0.4 + RESISTOR_GAP
WIDTH = 45.7
TAP_DROP = 2.2
CHANNEL_MARGIN = 0.8
TRACK = 0.4
POWER_TRACK = 1.0
TRACK_SPACE = 0.3
STRAP = 3.0
PLATE_LEAD = 2.0

# spines at the left, and a Metal4 jumper among each other net's own stubs
SPINE = {"vss": (2.5, 4.5), "vctl": (4.9, 5.7), "vdd": (6.1, 8.1)}
JUMPER = 0.8
JUMPER_LEFT = {"pd": 16.27, "pd_n": 17.895, "pd_on": 19.305, "ref_top": 22.9, "sense": 26.865,
               "d1": 28.36, "d2": 31.04, "ret": 34.56, "ref": 38.2}

# row heights
NMOS_FINGER, PMOS_HEIGHT, RESISTOR_HEIGHT = 5.0, 12.0, 7.0 + 0.61

draw.start("quoterm_cmfb")
tracks, reach = {}, {}


def channel(name, bottom, nets):
    """Metal3 tracks stacked upwards in the order given; returns the top of the last."""
    for net in nets:
        width = POWER_TRACK if net in ("vss", "vdd") else TRACK
        tracks[name, net] = (bottom, bottom + width)
        bottom += width + TRACK_SPACE
    return bottom - TRACK_SPACE


# Rising stubs land on a channel's lower tracks and falling ones on its upper
# tracks, so no two stubs of different nets cross on Metal2.
y = 1.0 + CHANNEL_MARGIN + 0.5
y = channel("gates_n", y, ["pd", "pd_n", "pd_on", "ref", "ret", "sense", "vbn"])
NMOS_Y = y + TRACK_SPACE + CHANNEL_MARGIN + TAP_DROP
y = channel("drains_n", NMOS_Y + NMOS_FINGER + CHANNEL_MARGIN + 0.5,
            ["d1", "d2", "pd_n", "pd_on", "ref", "refs", "ret", "tail", "vctl", "vss"])
y = channel("gates_p", y + TRACK_SPACE, ["d1", "d2", "pd", "pd_n", "pd_on"])
PMOS_Y = y + TRACK_SPACE + CHANNEL_MARGIN + TAP_DROP
y = channel("drains_p", PMOS_Y + PMOS_HEIGHT + CHANNEL_MARGIN + 0.5,
            ["d1", "d2", "pd_n", "pd_on", "ref_top", "ret", "vctl", "vdd"])
y = channel("heads_low", y + TRACK_SPACE, ["o1n", "o1p", "ref", "ref_top"])
RESISTOR_Y = y + TRACK_SPACE + CHANNEL_MARGIN + TAP_DROP
y = channel("heads_high", RESISTOR_Y + RESISTOR_HEIGHT + CHANNEL_MARGIN + 0.5, ["sense"])
TOP = y + TRACK_SPACE + CHANNEL_MARGIN


def stub(name, net, x0, x1, y):
    """Metal2 from y to the net's track in a channel, with Via2 on the track."""
    y0, y1 = tracks[name, net]
    draw.rect(METAL2, x0, min(y, y0), x1, max(y, y1))
    draw.vias(VIA2, x0, y0, x1, y1, margin_x=0.01)
    reach.setdefault((name, net), []).extend([x0, x1])


def gate_bar(x, y, l, ng):
    """Poly bar under the fingers; returns its y range, x span and middle."""
    pitch = l + draw.FINGER_SPACE
    bar = (y - 0.8, y - 0.5)
    centres = [x + draw.GATE_INSET + k * pitch + l / 2 for k in range(ng)]
    span = (min(centres[0] - 0.15, centres[0] - l / 2), max(centres[-1] + 0.15, centres[-1] + l / 2))
    for centre in centres:
        draw.rect(GATPOLY, centre - l / 2, bar[1] - 0.05, centre + l / 2, y - 0.1)
        draw.rect(CONT, centre - 0.08, bar[0] + 0.07, centre + 0.08, bar[0] + 0.23)
    draw.rect(GATPOLY, span[0], bar[0], span[1], bar[1])
    return bar, span, (centres[0] + centres[-1]) / 2


def strip_left(x, l, k):
    return x + draw.STRIP_INSET + k * (l + draw.FINGER_SPACE) - 0.025


def mos(cell, y, below, above, x, w, l, ng, drain, gate, source):
    """One PCell with its gate strap, strips up to the channel above and gate down to the one below."""
    device = draw.pcell(cell, w=draw.um(w), l=draw.um(l), ng=str(ng))
    expected = draw.device_width(l, ng) + (0.62 if cell == "pmos" else 0.0)
    if abs(device.dbbox().width() - expected) > 1e-6:
        raise RuntimeError(f"{cell} w={w} l={l} ng={ng} is not drawn at the expected finger pitch")
    draw.place(device, x, y)
    for k in range(ng + 1):
        left = strip_left(x, l, k)
        draw.rect(METAL1, left, y, left + 0.21, y + w / ng)
        draw.vias(VIA1, left, y, left + 0.21, y + w / ng, margin_x=0.01, margin_y=0.05)
        stub(above, drain if k % 2 else source, left, left + 0.21, y)
    bar, span, middle = gate_bar(x, y, l, ng)
    draw.rect(METAL1, span[0], bar[0], span[1], bar[1])
    draw.vias(VIA1, middle - 0.15, bar[0], middle + 0.15, bar[1], margin_x=0.055, margin_y=0.055)
    stub(below, gate, middle - 0.15, middle + 0.15, y - 0.5)
    return x + draw.device_width(l, ng)


def nmos_dummy(x, y, w, l):
    # A dummy's strips and gate join its row's substrate strip, so LVS drops it.
    draw.place(draw.pcell("nmos", w=draw.um(w), l=draw.um(l), ng="1"), x, y)
    for k in range(2):
        left = strip_left(x, l, k)
        draw.rect(METAL1, left, y - 0.55, left + 0.21, y + w)
    bar, _, middle = gate_bar(x, y, l, 1)
    draw.rect(METAL1, strip_left(x, l, 0), bar[0], strip_left(x, l, 1) + 0.21, bar[1])
    draw.rect(METAL1, middle - 0.2, y - TAP_DROP + 0.5, middle + 0.2, bar[0] + 0.05)
    return x + draw.device_width(l, 1)


def resistor(cell, x, y, l):
    """A 1 um wide resistor; returns its lower and upper heads."""
    device = draw.pcell(cell, w="1u", l=draw.um(l), b="0")
    trans = db.DTrans(db.DVector(draw.snap(x + 0.2), draw.snap(y)))
    draw.top.insert(db.DCellInstArray(device.cell_index(), trans))
    heads = db.Region(device.begin_shapes_rec(draw.layout.layer(*METAL1))).merged()
    heads = sorted((head.bbox().to_dtype(draw.layout.dbu).transformed(trans) for head in heads.each()),
                   key=lambda box: box.bottom)
    return heads[0], heads[-1]


def head_stub(head, name, net, up):
    draw.rect(METAL1, head.left, head.bottom, head.right, head.top)
    draw.vias(VIA1, head.left, head.bottom, head.right, head.top,
              margin_x=min(0.055, (head.width() - 0.19) / 2), margin_y=min(0.055, (head.height() - 0.19) / 2))
    draw.rect(METAL2, head.left, head.bottom - 0.05, head.right, head.top + 0.05)
    stub(name, net, head.left, head.right, head.bottom if up else head.top)


def resistor_dummy(cell, x, y, l):
    # both heads and the body tied to the row's substrate strip
    low, high = resistor(cell, x, y, l)
    draw.rect(METAL1, low.left, y - TAP_DROP + 0.5, low.right, high.top)


# NMOS row, each pair device as its two fingers, ABBA about one centre
NMOS = ("nmos", NMOS_Y, "gates_n", "drains_n")
x = mos(*NMOS, NMOS_LEFT, 0.5, 2.0, 1, "pd_n", "pd", "vss") + NMOS_GAP  # XPDN
x = mos(*NMOS, x, 0.5, 0.13, 1, "pd_on", "pd_n", "vss") + NMOS_GAP  # XPBN
x = mos(*NMOS, x, 2.0, 0.13, 1, "vctl", "pd_on", "vss") + NMOS_GAP  # XMOFF
x = mos(*NMOS, x, 5.0, 1.0, 1, "vctl", "ret", "vss") + NMOS_GAP  # XMN6
x = mos(*NMOS, x, 5.0, 1.0, 1, "ret", "ret", "vss") + NMOS_GAP  # XMN5
x = nmos_dummy(x, NMOS_Y, 5.0, 0.25) + NMOS_GAP
x = mos(*NMOS, x, 5.0, 0.25, 1, "d1", "sense", "tail") + NMOS_GAP  # XM1
x = mos(*NMOS, x, 5.0, 0.25, 1, "d2", "ref", "tail") + NMOS_GAP  # XM2
x = mos(*NMOS, x, 5.0, 0.25, 1, "d2", "ref", "tail") + NMOS_GAP  # XM2
x = mos(*NMOS, x, 5.0, 0.25, 1, "d1", "sense", "tail") + NMOS_GAP  # XM1
x = nmos_dummy(x, NMOS_Y, 5.0, 0.25) + NMOS_GAP
x = mos(*NMOS, x, 5.0, 0.5, 1, "tail", "vbn", "vss") + NMOS_GAP  # XMT
x = mos(*NMOS, x, 5.0, 0.5, 1, "refs", "vbn", "vss") + NMOS_GAP  # XMR
nmos_right = mos(*NMOS, x, 5.0, 0.5, 1, "ref", "ref", "refs")  # XMRC

# PMOS row, each wide mirror output beside its diode
PMOS = ("pmos", PMOS_Y, "gates_p", "drains_p")
x = mos(*PMOS, PMOS_LEFT, 0.5, 2.0, 1, "pd_n", "pd", "vdd") + PMOS_GAP  # XPDP
x = mos(*PMOS, x, 1.0, 0.13, 1, "pd_on", "pd_n", "vdd") + PMOS_GAP  # XPBP
x = mos(*PMOS, x, 12.0, 0.13, 1, "ref_top", "pd_on", "vdd") + PMOS_GAP  # XMRH
x = mos(*PMOS, x, 45.0, 0.18, 9, "vctl", "d1", "vdd") + PMOS_GAP  # XMP3
x = mos(*PMOS, x, 15.0, 0.18, 3, "d1", "d1", "vdd") + PMOS_GAP  # XMP1
x = mos(*PMOS, x, 15.0, 0.18, 3, "d2", "d2", "vdd") + PMOS_GAP  # XMP2
pmos_right = mos(*PMOS, x, 45.0, 0.18, 9, "ret", "d2", "vdd")  # XMP4

# resistor row: the sense pair, then the reference string, each between dummies of its own length
rhigh_l, rppd_l = 7.0, 2.615
x = [RESISTOR_LEFT + k * RESISTOR_PITCH for k in range(14)]
resistor_dummy("rhigh", x[0], RESISTOR_Y, rhigh_l)
for k, net in ((1, "o1p"), (2, "o1n")):  # XRSA, XRSB
    low, high = resistor("rhigh", x[k], RESISTOR_Y, rhigh_l)
    head_stub(low, "heads_low", net, up=False)
    head_stub(high, "heads_high", "sense", up=True)
resistor_dummy("rhigh", x[3], RESISTOR_Y, rhigh_l)
resistor_dummy("rppd", x[4], RESISTOR_Y, rppd_l)

# The string's segments alternate in direction, so each joint is two
# neighbouring heads at one end, joined on Metal1 alone.
string = [resistor("rppd", x[5 + k], RESISTOR_Y, rppd_l) for k in range(8)]  # XRR1 to XRR8
head_stub(string[0][0], "heads_low", "ref_top", up=False)
head_stub(string[7][0], "heads_low", "ref", up=False)
for k in range(7):
    end = 1 if k % 2 == 0 else 0
    first, last = string[k][end], string[k + 1][end]
    for head in (first, last):
        draw.rect(METAL1, head.left, head.bottom, head.right, head.top)
    draw.rect(METAL1, first.left, first.bottom, last.right, first.top)
resistor_dummy("rppd", x[13], RESISTOR_Y, rppd_l)
resistor_right = x[13] + RESISTOR_PITCH - RESISTOR_GAP

# substrate strips under the rows, tied to the ring only
for left, right, tap_y in ((NMOS_LEFT, nmos_right, NMOS_Y - TAP_DROP), (RESISTOR_LEFT, resistor_right, RESISTOR_Y - TAP_DROP)):
    draw.place(draw.pcell("ptap1", w=draw.um(draw.snap(right - left)), l="1u"), left, tap_y)
    draw.rect(METAL1, 0.5, tap_y + 0.08, WIDTH - 0.5, tap_y + 0.92)

# n-well and its tap, joined to the vdd spine
tap_y = PMOS_Y - TAP_DROP
draw.place(draw.pcell("ntap1", w=draw.um(draw.snap(pmos_right - PMOS_LEFT)), l="1u"), PMOS_LEFT, tap_y)
draw.rect(NWELL, PMOS_LEFT - 0.31, tap_y - 0.24, pmos_right + 0.31, PMOS_Y + PMOS_HEIGHT + 0.31)
draw.rect(METAL1, SPINE["vdd"][0], tap_y + 0.08, PMOS_LEFT + 1.0, tap_y + 0.92)
draw.stack(METAL1, METAL4, SPINE["vdd"][0], tap_y + 0.08, SPINE["vdd"][1], tap_y + 0.92)
nwell_tap = tap_y + 0.5

# guard ring, joined to vss at one point under the vss pin
for ring_y in (0.0, TOP):
    draw.place(draw.pcell("ptap1", w=draw.um(draw.snap(WIDTH)), l="1u"), 0.0, ring_y)
for ring_x in (0.0, WIDTH - 1.0):
    draw.place(draw.pcell("ptap1", w="1u", l=draw.um(draw.snap(TOP - 2.0))), ring_x, 1.5)
    draw.rect(METAL1, ring_x + 0.08, 0.8, ring_x + 0.92, 1.9)
    draw.rect(METAL1, ring_x + 0.08, TOP - 0.9, ring_x + 0.92, TOP + 0.2)
draw.rect(METAL1, 0.5, 0.08, WIDTH - 0.5, 0.92)
middle = RESISTOR_LEFT + (resistor_right - RESISTOR_LEFT) / 2
draw.stack(METAL1, METAL5, middle - 1.5, 0.08, middle + 1.5, 0.92)

# supply straps on Metal5 along the edges
VSS_STRAP = (0.0, STRAP)
VDD_STRAP = (TOP + 1.0 - STRAP, TOP + 1.0)
draw.rect(METAL5, 0.0, VSS_STRAP[0], WIDTH, VSS_STRAP[1])
draw.rect(METAL5, 0.0, VDD_STRAP[0], WIDTH, VDD_STRAP[1])

# XCC: 12 um a side on the vss strap, its top plate led to an island over the vctl spine
cap_size = 12.0
cap_x, cap_y = resistor_right - cap_size, 0.6
island_x, island_y = sum(SPINE["vctl"]) / 2, STRAP + 2.0
draw.place(draw.pcell("cmim", w=draw.um(cap_size), l=draw.um(cap_size)), cap_x, cap_y)
draw.rect(METAL5, cap_x - 0.6, 0.0, cap_x + cap_size + 0.6, cap_y + cap_size + 0.6)
draw.rect(METAL5, SPINE["vctl"][0] - 0.45, island_y - 0.75, SPINE["vctl"][1] + 0.45, island_y + 0.75)
draw.vias(VIA4, SPINE["vctl"][0], island_y - 0.75, SPINE["vctl"][1], island_y + 0.75)
draw.rect(TOPVIA1, island_x - 0.21, island_y - 0.21, island_x + 0.21, island_y + 0.21)
lead, plate_x = PLATE_LEAD / 2, cap_x + cap_size / 2
draw.rect(TOPMETAL1, island_x - lead, island_y - lead, plate_x + lead, island_y + lead)
draw.rect(TOPMETAL1, plate_x - lead, cap_y + 1, plate_x + lead, cap_y + cap_size - 1)

# edge pins, joined to their tracks
PINS = {"o1p": "heads_low", "o1n": "heads_low", "vctl": "drains_n", "vbn": "gates_n", "pd": "gates_n"}
for net, name in PINS.items():
    reach[name, net].append(0.0)
    draw.label(METAL3, net, 0.5, sum(tracks[name, net]) / 2)
# ref is labelled for the benches' probe, which a layout fault keeps only where labelled
probe = reach["gates_n", "ref"]
draw.label(METAL3, "ref", (min(probe) + max(probe)) / 2, sum(tracks["gates_n", "ref"]) / 2)
draw.label(METAL5, "vss", WIDTH / 2, 1.0)
draw.label(METAL5, "vdd", WIDTH / 2, TOP)

# Metal4 spines and jumpers, with Via3 on each of their net's tracks
ends = {net: [] for net in list(SPINE) + list(JUMPER_LEFT)}
ends["vss"] += [0.3]
ends["vdd"] += [nwell_tap, TOP + 0.7]
ends["vctl"] += [island_y - 0.75, island_y + 0.75]
columns = dict(SPINE, **{net: (left, left + JUMPER) for net, left in JUMPER_LEFT.items()})
for (name, net), (y0, y1) in tracks.items():
    stubs = reach[name, net]
    x0, x1 = min(stubs), max(stubs)
    if net in columns:
        x0, x1 = min(x0, columns[net][0] - 0.1), max(x1, columns[net][1] + 0.1)
        draw.vias(VIA3, columns[net][0], y0, columns[net][1], y1)
        ends[net] += [y0, y1]
    draw.rect(METAL3, x0, y0, x1, y1)
for net, (x0, x1) in columns.items():
    draw.rect(METAL4, x0, min(ends[net]), x1, max(ends[net]))
draw.vias(VIA4, SPINE["vss"][0], 0.3, SPINE["vss"][1], STRAP)
draw.vias(VIA4, SPINE["vdd"][0], VDD_STRAP[0], SPINE["vdd"][1], TOP + 0.7)

draw.write(OUTPUT)
