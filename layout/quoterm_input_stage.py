# quoterm_input_stage layout from the kit's SG13_dev PCells
import os

import klayout.db as db

# sizes from spice/quoterm_input_stage.spice (um)
PAIR_W, PAIR_L, PAIR_NG = 20.0, 0.13, 4
# Each unit stays its own instance: the kit adds rgo = 40 ohm per instance, so
# merged units would raise the gate resistance from 1.25 ohm to 40 ohm a side.
PAIR_UNITS = 32
TAIL_FIXED_W, TAIL_FIXED_NG = 600.0, 120
TAIL_CONTROLLED_W, TAIL_CONTROLLED_NG = 100.0, 20
TAIL_L = 0.5
TAIL_UNIT_NG = 10
LOAD_W, LOAD_L = 10.0, 2.615
FEEDBACK_W, FEEDBACK_L = 4.0, 3.885
RESISTOR_SEGMENTS = 2

# kit nmos PCell: finger pitch l + 0.38, strips 0.07 in from the active edge
FINGER_SPACE = 0.38
STRIP_INSET = 0.07
STRIP_W = 0.16
GATE_INSET = 0.34

# placement
PAIR_PITCH = 3.0
TAIL_GAP = 0.7
RESISTOR_GAP = 1.0
DUMMY_RESISTOR_W = 2.0
ROW_Y = 4.7
NARROW_BUS = 0.8
WIDE_BUS = 2.0
O1_BUS = 1.0
BUS_SPACE = 0.5
GROUP_SPACE = 3.0
STRAP = 1.0
STRAP_SPACE = 0.5

OUTPUT = globals().get("output") or "build/gds/quoterm_input_stage.gds"

GATPOLY, CONT, METAL1 = (5, 0), (6, 0), (8, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
LABEL = 25

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("quoterm_input_stage")
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no PCell {name} in SG13_dev: set KLAYOUT_PATH to the kit's klayout folder")
        pcells[key] = cell
    return pcells[key]


def um(value):
    return f"{value:g}u"


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layout.layer(*layer)).insert(box)
    return box


def vias(layer, x0, y0, x1, y1, margin_x=0.06, margin_y=0.06):
    # Spacing 0.30 keeps arrays clear of the wider rule for large via arrays.
    size, space = (0.16, 0.18) if layer == CONT else (0.19, 0.30)
    x0, x1, y0, y1 = min(x0, x1) + margin_x, max(x0, x1) - margin_x, min(y0, y1) + margin_y, max(y0, y1) - margin_y
    columns = int((x1 - x0 - size) / (size + space) + 1e-6) + 1
    rows = int((y1 - y0 - size) / (size + space) + 1e-6) + 1
    if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        raise RuntimeError(f"no room for a via on {layer} at ({x0:.3f}, {y0:.3f})")
    left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * (size + space), bottom + row * (size + space)
            rect(layer, x, y, x + size, y + size)


def label(layer, text, x, y):
    top.shapes(layout.layer(layer[0], LABEL)).insert(db.DText(text, snap(x), snap(y)))


buses = {}


def bus(net, y0, y1, x0, x1, layer=METAL3):
    buses.setdefault(net, []).append(rect(layer, x0, y0, x1, y1))


class Half:
    """One row of a mirrored pair of rows; local y grows from the shared middle channel towards the row."""

    def __init__(self, middle_y, sign):
        self.middle_y, self.sign = middle_y, sign

    def y(self, local):
        return self.middle_y + self.sign * local

    def rect(self, layer, x0, y0, x1, y1):
        return rect(layer, x0, self.y(y0), x1, self.y(y1))

    def vias(self, layer, x0, y0, x1, y1, **margins):
        vias(layer, x0, self.y(y0), x1, self.y(y1), **margins)

    def place(self, cell, x, y):
        mirror = db.DTrans.R0 if self.sign > 0 else db.DTrans.M0
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(mirror, db.DVector(x, self.y(y)))))


# half-row bus stack, from the middle line outwards
MIDDLE_TOP = WIDE_BUS / 2
FAR_GATE = (MIDDLE_TOP + BUS_SPACE, MIDDLE_TOP + BUS_SPACE + NARROW_BUS)
NEAR_GATE = (FAR_GATE[1] + BUS_SPACE, FAR_GATE[1] + BUS_SPACE + NARROW_BUS)
GATE_BAR = (ROW_Y - 0.8, ROW_Y - 0.5)
assert NEAR_GATE[1] + 0.3 <= GATE_BAR[0] + 1e-9


def mos(half, x, w, l, ng, drain_bus, gate_bus, dummy=False):
    """One nmos PCell with its gate strap, drain bar and stubs to the buses (local y)."""
    device = pcell("nmos", w=um(w), l=um(l), ng=str(ng))
    pitch = l + FINGER_SPACE
    if abs(device.dbbox().width() - device_width(l, ng)) > 1e-6:
        raise RuntimeError(f"nmos w={w} l={l} ng={ng} is not drawn at the expected finger pitch")
    half.place(device, x, ROW_Y)
    base = ROW_Y
    strips = [x + STRIP_INSET + k * pitch for k in range(ng + 1)]
    centres = [x + GATE_INSET + k * pitch + l / 2 for k in range(ng)]
    drains = strips[1::2]
    top_of_fingers = base + w / ng

    # gate strap
    bar_x = (strips[0], strips[-1] + STRIP_W) if dummy else (centres[0] - 0.15, centres[-1] + 0.15)
    for centre in centres:
        half.rect(GATPOLY, centre - l / 2, GATE_BAR[1] - 0.05, centre + l / 2, base - 0.1)
        half.rect(CONT, centre - 0.08, GATE_BAR[0] + 0.07, centre + 0.08, GATE_BAR[0] + 0.23)
    half.rect(GATPOLY, bar_x[0], GATE_BAR[0], bar_x[1], GATE_BAR[1])
    half.rect(METAL1, bar_x[0], GATE_BAR[0], bar_x[1], GATE_BAR[1])

    # drain bar
    bar = (top_of_fingers + 0.55, top_of_fingers + 0.95)
    first, last = (strips[0], strips[-1]) if dummy else (drains[0], drains[-1])
    half.rect(METAL1, first, bar[0], last + STRIP_W, bar[1])

    if dummy:
        # LVS drops a device whose drain, gate and source share one net, so the
        # dummies tie all three to the substrate strip and stay out of the schematic.
        for strip in strips:
            half.rect(METAL1, strip, GATE_BAR[1] - 0.1, strip + STRIP_W, bar[0] + 0.05)
        middle = (bar_x[0] + bar_x[1]) / 2
        half.rect(METAL1, middle - 0.2, 0.2, middle + 0.2, GATE_BAR[0] + 0.05)
        return

    for strip in drains:
        half.rect(METAL1, strip, top_of_fingers - 0.1, strip + STRIP_W, bar[0] + 0.05)
    half.vias(VIA1, first, bar[0], last + STRIP_W, bar[1])
    half.rect(METAL2, first, bar[0], last + STRIP_W, bar[1])

    # sources down to the middle bus, widened for Via1
    for strip in strips[0::2]:
        left, right = strip - 0.025, strip + STRIP_W + 0.025
        half.rect(METAL1, left, base, right, top_of_fingers)
        half.vias(VIA1, left, base + 0.24, right, top_of_fingers - 0.24, margin_x=0.01)
        half.rect(METAL2, left, -MIDDLE_TOP, right, top_of_fingers - 0.2)
        half.vias(VIA2, left, -MIDDLE_TOP, right, MIDDLE_TOP, margin_x=0.01)

    # gate and drain stubs over the drain columns
    for strip in drains:
        centre = strip + STRIP_W / 2
        half.vias(VIA1, centre - 0.15, GATE_BAR[0], centre + 0.15, GATE_BAR[1], margin_x=0.055, margin_y=0.055)
        half.rect(METAL2, centre - 0.15, gate_bus[0], centre + 0.15, GATE_BAR[1])
        half.vias(VIA2, centre - 0.15, gate_bus[0], centre + 0.15, gate_bus[1], margin_x=0.055)
        half.rect(METAL2, centre - 0.15, bar[0], centre + 0.15, drain_bus[1])
        half.vias(VIA2, centre - 0.15, drain_bus[0], centre + 0.15, drain_bus[1], margin_x=0.055)


def device_width(l, ng):
    return ng * (l + FINGER_SPACE) + 2 * STRIP_INSET + STRIP_W


def drain_stack(finger, widths):
    """Drain buses above a row, nearest first (local y)."""
    bottom, found = ROW_Y + finger + 0.95 + 0.3, []
    for width in widths:
        found.append((bottom, bottom + width))
        bottom += width + BUS_SPACE
    return found


def substrate_strip(middle_y, x0, x1):
    strip = pcell("ptap1", w=um(snap(x1 - x0)), l="1u")
    top.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(db.DVector(x0, middle_y - 0.5))))


# pair rows: ABBA over BAAB, a dummy unit at each end
units_per_row = PAIR_UNITS // 2
upper_row = "D" + "ABBA" * (units_per_row // 2) + "D"
lower_row = "D" + "BAAB" * (units_per_row // 2) + "D"
pair_width = (len(upper_row) - 1) * PAIR_PITCH + device_width(PAIR_L, PAIR_NG)
centre_x = pair_width / 2
finger = PAIR_W / PAIR_NG
gates, drains = {"A": "inp", "B": "inn"}, {"A": "o1n", "B": "o1p"}

# Each half puts its own side's gate and drain bus nearest, so both sides see the same stub lengths.
pair_drains = drain_stack(finger, [O1_BUS, O1_BUS])
halves = {"upper": (Half(0.0, 1), upper_row, ("inp", "inn"), ("o1n", "o1p")),
          "lower": (Half(0.0, -1), lower_row, ("inn", "inp"), ("o1p", "o1n"))}
gate_y, drain_y = {}, {}
for name, (half, row, gate_order, drain_order) in halves.items():
    gate_y[name] = dict(zip(gate_order, (NEAR_GATE, FAR_GATE)))
    drain_y[name] = dict(zip(drain_order, pair_drains))
    for index, kind in enumerate(row):
        x = index * PAIR_PITCH
        if kind == "D":
            mos(half, x, PAIR_W, PAIR_L, PAIR_NG, None, None, dummy=True)
        else:
            mos(half, x, PAIR_W, PAIR_L, PAIR_NG, drain_y[name][drains[kind]], gate_y[name][gates[kind]])

# tail rows: the controlled units in the middle of both rows
assert abs(TAIL_FIXED_W / TAIL_FIXED_NG - finger) < 1e-9 and abs(TAIL_CONTROLLED_W / TAIL_CONTROLLED_NG - finger) < 1e-9
fixed_units, controlled_units = TAIL_FIXED_NG // TAIL_UNIT_NG, TAIL_CONTROLLED_NG // TAIL_UNIT_NG
assert fixed_units * TAIL_UNIT_NG == TAIL_FIXED_NG and controlled_units * TAIL_UNIT_NG == TAIL_CONTROLLED_NG
side = fixed_units // 4
tail_row = "d" + "F" * side + "C" * (controlled_units // 2) + "F" * side + "d"
tail_unit_w = TAIL_UNIT_NG * finger
dummy_ng = 2
widths = {"d": device_width(TAIL_L, dummy_ng), "F": device_width(TAIL_L, TAIL_UNIT_NG), "C": device_width(TAIL_L, TAIL_UNIT_NG)}
tail_width = sum(widths[kind] for kind in tail_row) + TAIL_GAP * (len(tail_row) - 1)

tail_drains = drain_stack(finger, [WIDE_BUS])
# The wide gap keeps the tail bus from loading the nearer o1 bus more than the other.
tail_middle = -(pair_drains[-1][1] + GROUP_SPACE + tail_drains[-1][1])
tail_halves = [Half(tail_middle, 1), Half(tail_middle, -1)]
tail_gates = {"vbn": NEAR_GATE, "vctl": FAR_GATE}
for half in tail_halves:
    x = centre_x - tail_width / 2
    for kind in tail_row:
        if kind == "d":
            mos(half, x, dummy_ng * finger, TAIL_L, dummy_ng, None, None, dummy=True)
        else:
            mos(half, x, tail_unit_w, TAIL_L, TAIL_UNIT_NG, tail_drains[0], tail_gates["vbn" if kind == "F" else "vctl"])
        x += widths[kind] + TAIL_GAP

# straps beside the rows: left tail, inp, o1n; the right side mirrors with inn and o1p
def strap_x(slot, right):
    inner = -STRAP_SPACE - slot * (STRAP + STRAP_SPACE)
    x0, x1 = inner - STRAP, inner
    return (2 * centre_x - x1, 2 * centre_x - x0) if right else (x0, x1)


bus_left, bus_right = strap_x(2, False)[0] - 0.1, strap_x(2, True)[1] + 0.1
ring_inner_x = (bus_left - 1.9, bus_right + 1.9)
ring_x = (ring_inner_x[0] - 1.0, ring_inner_x[1] + 1.0)

# pair buses
bus("tail", -MIDDLE_TOP, MIDDLE_TOP, bus_left, bus_right)
for name, (half, *_) in halves.items():
    for net, (y0, y1) in gate_y[name].items():
        bus(net, half.y(y0), half.y(y1), bus_left, bus_right)
    for net, (y0, y1) in drain_y[name].items():
        bus(net, half.y(y0), half.y(y1), bus_left, bus_right)
substrate_strip(0.0, ring_inner_x[0] + 0.5, ring_inner_x[1] - 0.5)

# tail buses
bus("vss", tail_middle - MIDDLE_TOP, tail_middle + MIDDLE_TOP, ring_x[0], ring_x[1])
for half in tail_halves:
    for net, (y0, y1) in tail_gates.items():
        bus(net, half.y(y0), half.y(y1), bus_left, bus_right)
    bus("tail", half.y(tail_drains[0][0]), half.y(tail_drains[0][1]), bus_left, bus_right)
substrate_strip(tail_middle, ring_inner_x[0] + 0.5, ring_inner_x[1] - 0.5)

# tail gate buses join on Metal2 beside the rows
for net, right in (("vbn", False), ("vctl", True)):
    x0, x1 = strap_x(1, right)
    y0, y1 = min(box.bottom for box in buses[net]), max(box.top for box in buses[net])
    rect(METAL2, x0 + 0.2, y0, x1 - 0.2, y1)
    for box in buses[net]:
        vias(VIA2, x0 + 0.2, box.bottom, x1 - 0.2, box.top)

# resistor row: RL1 and RF segments in common centroid, a dummy at each end
load_w, feedback_w = LOAD_W / RESISTOR_SEGMENTS, FEEDBACK_W / RESISTOR_SEGMENTS
half_row = [("RL", "A"), ("RF", "B"), ("RL", "B"), ("RF", "A")]
resistors = [("dummy", None)] + half_row + half_row[::-1] + [("dummy", None)]
assert len(half_row) == 2 * RESISTOR_SEGMENTS
sizes = {"RL": (load_w, LOAD_L), "RF": (feedback_w, FEEDBACK_L), "dummy": (DUMMY_RESISTOR_W, FEEDBACK_L)}
row_width = sum(sizes[kind][0] for kind, _ in resistors) + RESISTOR_GAP * (len(resistors) - 1)
resistor_y = pair_drains[-1][1] + 1.05
tallest = max(length for _, length in sizes.values())
channel = resistor_y + tallest + 0.43 + 0.7
resistor_buses = {}
# vdd beside inp and vss beside inn, so each input bus has one quiet neighbour
for net, width in (("vdd", WIDE_BUS), ("inp", NARROW_BUS), ("inn", NARROW_BUS), ("vss", O1_BUS)):
    resistor_buses[net] = (channel, channel + width)
    bus(net, channel, channel + width, ring_x[0] if net == "vss" else bus_left, ring_x[1] if net == "vss" else bus_right)
    channel += width + BUS_SPACE
far_ends = {("RL", "A"): "vdd", ("RL", "B"): "vdd", ("RF", "A"): "inp", ("RF", "B"): "inn"}
near_ends = {"A": "o1n", "B": "o1p"}

x = centre_x - row_width / 2
for kind, side_name in resistors:
    w, length = sizes[kind]
    resistor = pcell("rppd", w=um(w), l=um(length), b="0")
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(db.DVector(x, resistor_y))))
    near = (x + 0.02, resistor_y - 0.43, x + w - 0.02, resistor_y - 0.13)
    far = (x + 0.02, resistor_y + length + 0.13, x + w - 0.02, resistor_y + length + 0.43)
    vias(VIA1, *near, margin_y=0.055)
    vias(VIA1, *far, margin_y=0.055)
    if kind == "dummy":
        bottom, top_y = resistor_buses["vss"]
        rect(METAL2, near[0], near[1], near[2], top_y)
        vias(VIA2, near[0], bottom, near[2], top_y)
    else:
        # near end: down over the o1 buses on Metal4, clear of the pair's Metal2 stubs
        rect(METAL2, *near)
        vias(VIA2, *near, margin_y=0.055)
        rect(METAL3, *near)
        net = near_ends[side_name]
        target = drain_y["upper"][net]
        centre, half_w = (near[0] + near[2]) / 2, min(0.5, (near[2] - near[0]) / 2)
        rect(METAL4, centre - half_w, target[0], centre + half_w, near[3])
        vias(VIA3, centre - half_w, near[1], centre + half_w, near[3], margin_y=0.055)
        vias(VIA3, centre - half_w, target[0], centre + half_w, target[1])
        # far end: up to its bus on Metal2
        bottom, top_y = resistor_buses[far_ends[kind, side_name]]
        rect(METAL2, far[0], far[1], far[2], top_y)
        vias(VIA2, far[0], bottom, far[2], top_y)
    x += w + RESISTOR_GAP

# straps
for slot, left_net, right_net in ((0, "tail", "tail"), (1, "inp", "inn"), (2, "o1n", "o1p")):
    for right, net in ((False, left_net), (True, right_net)):
        x0, x1 = strap_x(slot, right)
        y0, y1 = min(box.bottom for box in buses[net]), max(box.top for box in buses[net])
        rect(METAL4, x0, y0, x1, y1)
        for box in buses[net]:
            vias(VIA3, x0, box.bottom, x1, box.top)

# guard ring
ring_y = (min(box.bottom for boxes in buses.values() for box in boxes) - 2.0,
          max(box.top for boxes in buses.values() for box in boxes) + 1.0)
ring_w = snap(ring_x[1] - ring_x[0])
ring_h = snap(ring_y[1] - ring_y[0] - 1.0)
for y in (ring_y[0] - 1.0, ring_y[1]):
    top.insert(db.DCellInstArray(pcell("ptap1", w=um(ring_w), l="1u").cell_index(), db.DTrans(db.DVector(ring_x[0], y))))
for x in ring_x[0], ring_x[1] - 1.0:
    top.insert(db.DCellInstArray(pcell("ptap1", w="1u", l=um(ring_h)).cell_index(), db.DTrans(db.DVector(x, ring_y[0] + 0.5))))
    rect(METAL1, x + 0.08, ring_y[0] - 0.2, x + 0.92, ring_y[0] + 0.9)
    rect(METAL1, x + 0.08, ring_y[1] - 0.9, x + 0.92, ring_y[1] + 0.2)
for middle_y in (0.0, tail_middle):
    rect(METAL1, ring_inner_x[0] - 0.4, middle_y - 0.42, ring_inner_x[0] + 0.8, middle_y + 0.42)
    rect(METAL1, ring_inner_x[1] - 0.8, middle_y - 0.42, ring_inner_x[1] + 0.4, middle_y + 0.42)

# vss buses down to the ring
for box in buses["vss"]:
    for x in ring_x[0], ring_x[1] - 1.0:
        vias(VIA1, x + 0.08, box.bottom, x + 0.92, box.top)
        rect(METAL2, x + 0.08, box.bottom, x + 0.92, box.top)
        vias(VIA2, x + 0.08, box.bottom, x + 0.92, box.top)

# ports
for net in ("inp", "inn", "vdd"):
    y0, y1 = resistor_buses[net]
    label(METAL3, net, centre_x, (y0 + y1) / 2)
for net in ("o1n", "o1p"):
    y0, y1 = drain_y["upper"][net]
    label(METAL3, net, centre_x, halves["upper"][0].y((y0 + y1) / 2))
for net in ("vbn", "vctl"):
    box = buses[net][0]
    label(METAL3, net, centre_x, box.center().y)
label(METAL1, "vss", ring_x[0] + 0.5, 0.5 * (ring_y[0] + ring_y[1]))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"{OUTPUT}: {box.width():.2f} x {box.height():.2f} um")
