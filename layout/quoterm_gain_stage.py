# quoterm_gain_stage layout from the kit's SG13_dev PCells
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, VIA1, VIA2, VIA3, VIA4  # noqa: E402
from draw import FINGER_SPACE, GATE_INSET, STRIP_INSET, STRIP_W, Half, device_width, rect, snap, stack, um, vias  # noqa: E402

# sizes from spice/quoterm_gain_stage.spice (um)
PAIR_W, PAIR_L, PAIR_NG = 30.0, 0.13, 6
PAIR_UNITS = 8
TAIL_W, TAIL_L, TAIL_NG = 300.0, 0.5, 60
TAIL_UNIT_NG = 10
LOAD_W, LOAD_L = 6.0, 3.655
RESISTOR_SEGMENTS = 2

# placement
PAIR_PITCH = 4.0
TAIL_GAP = 0.7
RESISTOR_GAP = 1.0
DUMMY_RESISTOR_W = 2.0
BUS_SPACE = 0.5
# Narrow gate buses far apart keep o1's load and the i2p to i2n coupling small.
GATE_BUS = 0.5
GATE_SPACE = 1.0
GROUP_SPACE = 3.0
STRAP = 1.0
STRAP_SPACE = 0.5

# metal sized for the worst DC current (doc/gain_stage_currents.rst)
MIDDLE_BUS = 1.2
O2_BUS = 0.8
# The o2 buses sit further apart than the others, to keep o2p off o2n.
O2_SPACE = 0.8
TAIL_BUS = 1.2
LOAD_DROP = 1.5
# A drop widens over each o2 bus it lands on, for its Via3 cuts.
LANDING = 2.5
TAIL_STRAP = 2.0
VDD_BAR = 3.0
# pair drain strip step: width, length down from the top of the fingers
PAIR_DRAIN_STEPS = ((0.24, 2.0),)
TAIL_DRAIN_STRIP = 0.34
TAIL_SOURCE_STRIP = 0.35
TAIL_DRAIN_STUB = 0.5

OUTPUT = globals().get("output") or "build/gds/quoterm_gain_stage.gds"

layout, top = draw.start("quoterm_gain_stage")
buses = {}


def bus(net, y0, y1, x0, x1, layer=METAL3):
    buses.setdefault(net, []).append(rect(layer, x0, y0, x1, y1))


# half-row bus stack, from the middle line outwards
MIDDLE_TOP = MIDDLE_BUS / 2
FAR_GATE = (MIDDLE_TOP + GATE_SPACE, MIDDLE_TOP + GATE_SPACE + GATE_BUS)
NEAR_GATE = (FAR_GATE[1] + GATE_SPACE, FAR_GATE[1] + GATE_SPACE + GATE_BUS)
ROW_Y = NEAR_GATE[1] + 1.1
GATE_BAR = (ROW_Y - 0.8, ROW_Y - 0.5)


def mos(half, x, w, l, ng, drain_bus, gate_bus, **options):
    draw.mos(half, x, w, l, ng, drain_bus, gate_bus, ROW_Y, MIDDLE_TOP, **options)


def drain_stack(finger, widths, space=BUS_SPACE):
    """Drain buses above a row, nearest first (local y)."""
    bottom, found = ROW_Y + finger + 0.95 + 0.3, []
    for width in widths:
        found.append((bottom, bottom + width))
        bottom += width + space
    return found


def substrate_strip(middle_y, x0, x1):
    strip = draw.pcell("ptap1", w=um(snap(x1 - x0)), l="1u")
    top.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(db.DVector(snap(x0), snap(middle_y - 0.5)))))


# pair rows: ABBA over BAAB, a dummy unit at each end
units_per_row = PAIR_UNITS
upper_row = "D" + "ABBA" * (units_per_row // 4) + "D"
lower_row = "D" + "BAAB" * (units_per_row // 4) + "D"
pair_width = (len(upper_row) - 1) * PAIR_PITCH + device_width(PAIR_L, PAIR_NG)
centre_x = pair_width / 2
finger = PAIR_W / PAIR_NG
gates, drains = {"A": "i2p", "B": "i2n"}, {"A": "o2n", "B": "o2p"}

# Each half puts its own side's gate and drain bus nearest, so both sides see the same stub lengths.
pair_drains = drain_stack(finger, [O2_BUS, O2_BUS], O2_SPACE)
halves = {"upper": (Half(0.0, 1), upper_row, ("i2p", "i2n"), ("o2n", "o2p")),
          "lower": (Half(0.0, -1), lower_row, ("i2n", "i2p"), ("o2p", "o2n"))}
gate_y, drain_y = {}, {}
for name, (half, row, gate_order, drain_order) in halves.items():
    gate_y[name] = dict(zip(gate_order, (NEAR_GATE, FAR_GATE)))
    drain_y[name] = dict(zip(drain_order, pair_drains))
    for index, kind in enumerate(row):
        x = index * PAIR_PITCH
        if kind == "D":
            mos(half, x, PAIR_W, PAIR_L, PAIR_NG, None, None, dummy=True)
        else:
            mos(half, x, PAIR_W, PAIR_L, PAIR_NG, drain_y[name][drains[kind]], gate_y[name][gates[kind]],
                drain_steps=PAIR_DRAIN_STEPS)

# tail rows: the 60 fingers as six units of 10, three a row about the centre
assert abs(TAIL_W / TAIL_NG - finger) < 1e-9
tail_units = TAIL_NG // TAIL_UNIT_NG
assert tail_units * TAIL_UNIT_NG == TAIL_NG
tail_row = "d" + "T" * (tail_units // 2) + "d"
tail_unit_w = TAIL_UNIT_NG * finger
dummy_ng = 2
widths = {"d": device_width(TAIL_L, dummy_ng), "T": device_width(TAIL_L, TAIL_UNIT_NG)}
tail_width = sum(widths[kind] for kind in tail_row) + TAIL_GAP * (len(tail_row) - 1)

tail_drains = drain_stack(finger, [TAIL_BUS])
tail_middle = -(pair_drains[-1][1] + GROUP_SPACE + tail_drains[-1][1])
tail_halves = [Half(tail_middle, 1), Half(tail_middle, -1)]
tail_unit_centres = []
for half in tail_halves:
    x = centre_x - tail_width / 2
    for kind in tail_row:
        if kind == "d":
            mos(half, x, dummy_ng * finger, TAIL_L, dummy_ng, None, None, dummy=True)
        else:
            mos(half, x, tail_unit_w, TAIL_L, TAIL_UNIT_NG, tail_drains[0], NEAR_GATE, drain_steps=((TAIL_DRAIN_STRIP, finger),),
                drain_metal2=True, source_strip=TAIL_SOURCE_STRIP, drain_stub=TAIL_DRAIN_STUB)
            tail_unit_centres.append(x + widths[kind] / 2)
        x += widths[kind] + TAIL_GAP

# i2p, i2n and vbn straps on the left edge
i2p_strap = (-STRAP_SPACE - STRAP, -STRAP_SPACE)
i2n_strap = (i2p_strap[0] - STRAP_SPACE - STRAP, i2p_strap[0] - STRAP_SPACE)
bus_left, bus_right = i2n_strap[0] - 0.1, pair_width + STRAP_SPACE

# pair buses
bus("tail", -MIDDLE_TOP, MIDDLE_TOP, bus_left, bus_right)
for name, (half, *_) in halves.items():
    for net, (y0, y1) in gate_y[name].items():
        bus(net, half.y(y0), half.y(y1), bus_left, bus_right)
    for net, (y0, y1) in drain_y[name].items():
        bus(net, half.y(y0), half.y(y1), bus_left, bus_right)

# tail buses
bus("vss", tail_middle - MIDDLE_TOP, tail_middle + MIDDLE_TOP, bus_left, bus_right)
for half in tail_halves:
    bus("vbn", half.y(NEAR_GATE[0]), half.y(NEAR_GATE[1]), bus_left, bus_right)
    bus("tail", half.y(tail_drains[0][0]), half.y(tail_drains[0][1]), bus_left, bus_right)

# tail gate buses join on Metal2 beside the rows
y0, y1 = min(box.bottom for box in buses["vbn"]), max(box.top for box in buses["vbn"])
rect(METAL2, i2p_strap[0] + 0.2, y0, i2p_strap[1] - 0.2, y1)
for box in buses["vbn"]:
    vias(VIA2, i2p_strap[0] + 0.2, box.bottom, i2p_strap[1] - 0.2, box.top)

# gate buses join on Metal4 beside the rows
for net, (x0, x1) in (("i2p", i2p_strap), ("i2n", i2n_strap)):
    y0, y1 = min(box.bottom for box in buses[net]), max(box.top for box in buses[net])
    rect(METAL4, x0, y0, x1, y1)
    for box in buses[net]:
        vias(VIA3, x0, box.bottom, x1, box.top)

# resistor row: RL2 segments ABBA, a dummy of the same length at each end
load_w = LOAD_W / RESISTOR_SEGMENTS
half_row = [("RL", "A"), ("RL", "B")] * (RESISTOR_SEGMENTS // 2)
resistors = [("dummy", None)] + half_row + half_row[::-1] + [("dummy", None)]
sizes = {"RL": load_w, "dummy": DUMMY_RESISTOR_W}
row_width = sum(sizes[kind] for kind, _ in resistors) + RESISTOR_GAP * (len(resistors) - 1)
resistor_y = pair_drains[-1][1] + 1.3
ring_bus = (resistor_y + LOAD_L + 1.43, resistor_y + LOAD_L + 2.43)
bus("ring", *ring_bus, bus_left, bus_right)
vdd_bar = (ring_bus[1] + BUS_SPACE + 0.3, ring_bus[1] + BUS_SPACE + 0.3 + VDD_BAR)
near_ends = {"A": "o2n", "B": "o2p"}
upper_half, lower_half = halves["upper"][0], halves["lower"][0]
lower_o2 = {net: (lower_half.y(y1), lower_half.y(y0)) for net, (y0, y1) in drain_y["lower"].items()}

x = centre_x - row_width / 2
load_drops = []
for kind, side_name in resistors:
    w = sizes[kind]
    resistor = draw.pcell("rppd", w=um(w), l=um(LOAD_L), b="0")
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(db.DVector(snap(x), snap(resistor_y)))))
    near = (x + 0.02, resistor_y - 0.43, x + w - 0.02, resistor_y - 0.13)
    far = (x + 0.02, resistor_y + LOAD_L + 0.13, x + w - 0.02, resistor_y + LOAD_L + 0.43)
    if kind == "dummy":
        vias(VIA1, *near, margin_y=0.055)
        vias(VIA1, *far, margin_y=0.055)
        rect(METAL2, near[0], near[1], near[2], ring_bus[1])
        vias(VIA2, near[0], ring_bus[0], near[2], ring_bus[1])
    else:
        # Each head gets three rows of cuts on Metal1 drawn past both sides of its contact bar.
        near_pad = (near[0], near[1] - 0.5, near[2], near[3] + 0.5)
        far_pad = (far[0], far[1] - 0.5, far[2], far[3] + 0.5)
        stack(METAL1, METAL4, *near_pad)
        stack(METAL1, METAL4, *far_pad)
        net = near_ends[side_name]
        centre = (near[0] + near[2]) / 2
        load_drops.append(centre)
        # the drop goes on to the lower row's o2 bus, so no side strap carries a row's current
        rect(METAL4, centre - LOAD_DROP / 2, lower_o2[net][0], centre + LOAD_DROP / 2, near_pad[3])
        for y0, y1 in (upper_half.y(drain_y["upper"][net][0]), upper_half.y(drain_y["upper"][net][1])), lower_o2[net]:
            rect(METAL4, centre - LANDING / 2, y0, centre + LANDING / 2, y1)
            vias(VIA3, centre - LANDING / 2, y0, centre + LANDING / 2, y1)
        # far end up to the vdd bar, as wide as the head
        rect(METAL4, far_pad[0], far_pad[1], far_pad[2], vdd_bar[1])
    x += w + RESISTOR_GAP

# tail straps: the pair's tail bus down to both tail drain buses, over the outer tail units
lowest_tail = min(box.bottom for box in buses["tail"])
strap_centres = [tail_unit_centres[0], tail_unit_centres[tail_units // 2 - 1]]
for centre in strap_centres:
    assert all(abs(centre - drop) > (TAIL_STRAP + LOAD_DROP) / 2 + 0.5 for drop in load_drops)
    x0, x1 = centre - TAIL_STRAP / 2, centre + TAIL_STRAP / 2
    rect(METAL4, x0, lowest_tail, x1, MIDDLE_TOP)
    for box in buses["tail"]:
        vias(VIA3, x0, box.bottom, x1, box.top)

# guard ring, a substrate strip under each middle bus
ring_inner_x = (bus_left - 1.9, bus_right + 1.9)
ring_x = (ring_inner_x[0] - 1.0, ring_inner_x[1] + 1.0)
ring_y = (tail_middle - tail_drains[0][1] - 2.0, vdd_bar[0] - 0.2)
for middle_y in (0.0, tail_middle):
    substrate_strip(middle_y, ring_inner_x[0] + 0.5, ring_inner_x[1] - 0.5)
ring_w = snap(ring_x[1] - ring_x[0])
ring_h = snap(ring_y[1] - ring_y[0] - 1.0)
for y in (ring_y[0] - 1.0, ring_y[1]):
    top.insert(db.DCellInstArray(draw.pcell("ptap1", w=um(ring_w), l="1u").cell_index(), db.DTrans(db.DVector(snap(ring_x[0]), snap(y)))))
for x in ring_x[0], ring_x[1] - 1.0:
    top.insert(db.DCellInstArray(draw.pcell("ptap1", w="1u", l=um(ring_h)).cell_index(), db.DTrans(db.DVector(snap(x), snap(ring_y[0] + 0.5)))))
    rect(METAL1, x + 0.08, ring_y[0] - 0.2, x + 0.92, ring_y[0] + 0.9)
    rect(METAL1, x + 0.08, ring_y[1] - 0.9, x + 0.92, ring_y[1] + 0.2)
for middle_y in (0.0, tail_middle):
    rect(METAL1, ring_inner_x[0] - 0.4, middle_y - 0.42, ring_inner_x[0] + 0.8, middle_y + 0.42)
    rect(METAL1, ring_inner_x[1] - 0.8, middle_y - 0.42, ring_inner_x[1] + 0.4, middle_y + 0.42)

# The resistor dummies' strip is the ring's and stays off the vss return.
rect(METAL3, ring_x[0] + 0.08, ring_bus[0], bus_left, ring_bus[1])
rect(METAL3, bus_right, ring_bus[0], ring_x[1] - 0.08, ring_bus[1])
for x in ring_x[0], ring_x[1] - 1.0:
    stack(METAL1, METAL3, x + 0.08, ring_bus[0], x + 0.92, ring_bus[1])

# vdd: the bar over the resistors' far heads, Metal3 to Metal5, up to the top edge
edge_top = ring_y[1] + 1.0
vdd_box = (ring_x[0], vdd_bar[0], ring_x[1], max(vdd_bar[1], edge_top))
stack(METAL3, METAL5, *vdd_box)

# vss: the tail return on Metal5 from the tail's source bus to the bottom edge
edge_bottom = ring_y[0] - 1.0
vss_box = buses["vss"][0]
gaps = sorted([bus_left, bus_right] + [centre + sign * (TAIL_STRAP / 2 + 0.5) for centre in strap_centres for sign in (-1, 1)])
for x0, x1 in zip(gaps[0::2], gaps[1::2]):
    stack(METAL3, METAL5, x0, vss_box.bottom, x1, vss_box.top)
rect(METAL5, ring_x[0], edge_bottom, ring_x[1], vss_box.top)
# The ring joins vss at this one point under the pin, so no device current flows in it.
stack(METAL1, METAL5, centre_x - 2.0, edge_bottom + 0.08, centre_x + 2.0, ring_y[0] - 0.08)


# pins at the edges
def edge_pin(net, y0, y1, left=True):
    if left:
        rect(METAL3, ring_x[0], y0, bus_left, y1)
    else:
        rect(METAL3, bus_right, y0, ring_x[1], y1)
    draw.label(METAL3, net, ring_x[0] + 0.5 if left else ring_x[1] - 0.5, (y0 + y1) / 2)


for net in ("i2p", "i2n"):
    y0, y1 = gate_y["upper"][net]
    edge_pin(net, upper_half.y(y0), upper_half.y(y1))
for net in ("o2n", "o2p"):
    y0, y1 = drain_y["upper"][net]
    edge_pin(net, upper_half.y(y0), upper_half.y(y1), left=False)
upper_tail = tail_halves[0]
edge_pin("vbn", upper_tail.y(NEAR_GATE[0]), upper_tail.y(NEAR_GATE[1]))
draw.label(METAL5, "vdd", centre_x, vdd_box[3] - 0.5)
draw.label(METAL5, "vss", centre_x, edge_bottom + 0.5)

draw.write(OUTPUT)
