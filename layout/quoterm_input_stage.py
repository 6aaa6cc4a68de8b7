# quoterm_input_stage layout from the kit's SG13_dev PCells
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, VIA1, VIA2, VIA3, VIA4  # noqa: E402
from draw import FINGER_SPACE, GATE_INSET, STRIP_INSET, STRIP_W, Half, device_width, label, pcell, rect, snap, stack, um, vias  # noqa: E402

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
HEADER_W, HEADER_L, HEADER_NG, HEADER_UNITS = 480.0, 0.13, 48, 4
INVERTER_W, INVERTER_L = 0.5, 2.0
VSS_LINE = 1.0

# placement
PAIR_PITCH = 3.0
TAIL_GAP = 0.7
HEADER_GAP = 0.7
RESISTOR_GAP = 1.0
DUMMY_RESISTOR_W = 2.0
ROW_Y = 4.7
NARROW_BUS = 0.8
WIDE_BUS = 2.0
BUS_SPACE = 0.5
GROUP_SPACE = 3.0
STRAP = 1.0
STRAP_SPACE = 0.5

# metal sized for the worst DC current (doc/input_stage_currents.rst)
# The lower row's o1p bus feeds 7 units beyond its RL1 drop, one more than any
# upper bus. Both lower buses are widened, so o1p and o1n keep equal loads.
O1_BUS = {"upper": 2.0, "lower": 2.2}
LOAD_DROP = 5.0
LOWER_DROP = 2.5
FEEDBACK_DROP = 1.6
# inp and inn carry RF's whole current from the pin to the nearer RF head
INPUT_BUS = 2.4
TAIL_STRAP = 3.0
VDD_BAR = 3.9
# pair drain strip steps: width, length down from the top of the fingers
PAIR_DRAIN_STEPS = ((0.24, 2.5), (0.32, 1.25))
TAIL_DRAIN_STRIP = 0.34
TAIL_SOURCE_STRIP = 0.35
TAIL_DRAIN_STUB = 0.5

OUTPUT = globals().get("output") or "build/gds/quoterm_input_stage.gds"

layout, top = draw.start("quoterm_input_stage")


buses = {}


def bus(net, y0, y1, x0, x1, layer=METAL3):
    buses.setdefault(net, []).append(rect(layer, x0, y0, x1, y1))


# half-row bus stack, from the middle line outwards
MIDDLE_TOP = WIDE_BUS / 2
FAR_GATE = (MIDDLE_TOP + BUS_SPACE, MIDDLE_TOP + BUS_SPACE + NARROW_BUS)
NEAR_GATE = (FAR_GATE[1] + BUS_SPACE, FAR_GATE[1] + BUS_SPACE + NARROW_BUS)
GATE_BAR = (ROW_Y - 0.8, ROW_Y - 0.5)
assert NEAR_GATE[1] + 0.3 <= GATE_BAR[0] + 1e-9


def mos(half, x, w, l, ng, drain_bus, gate_bus, **options):
    draw.mos(half, x, w, l, ng, drain_bus, gate_bus, ROW_Y, MIDDLE_TOP, **options)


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
pair_drains = {name: drain_stack(finger, [width, width]) for name, width in O1_BUS.items()}
halves = {"upper": (Half(0.0, 1), upper_row, ("inp", "inn"), ("o1n", "o1p")),
          "lower": (Half(0.0, -1), lower_row, ("inn", "inp"), ("o1p", "o1n"))}
gate_y, drain_y = {}, {}
for name, (half, row, gate_order, drain_order) in halves.items():
    gate_y[name] = dict(zip(gate_order, (NEAR_GATE, FAR_GATE)))
    drain_y[name] = dict(zip(drain_order, pair_drains[name]))
    for index, kind in enumerate(row):
        x = index * PAIR_PITCH
        if kind == "D":
            mos(half, x, PAIR_W, PAIR_L, PAIR_NG, None, None, dummy=True)
        else:
            mos(half, x, PAIR_W, PAIR_L, PAIR_NG, drain_y[name][drains[kind]], gate_y[name][gates[kind]],
                drain_steps=PAIR_DRAIN_STEPS)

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
tail_middle = -(pair_drains["lower"][-1][1] + GROUP_SPACE + tail_drains[-1][1])
tail_halves = [Half(tail_middle, 1), Half(tail_middle, -1)]
tail_gates = {"vbn": NEAR_GATE, "vctl": FAR_GATE}
for half in tail_halves:
    x = centre_x - tail_width / 2
    for kind in tail_row:
        if kind == "d":
            mos(half, x, dummy_ng * finger, TAIL_L, dummy_ng, None, None, dummy=True)
        else:
            mos(half, x, tail_unit_w, TAIL_L, TAIL_UNIT_NG, tail_drains[0], tail_gates["vbn" if kind == "F" else "vctl"],
                drain_strip=TAIL_DRAIN_STRIP, drain_metal2=True, source_strip=TAIL_SOURCE_STRIP, drain_stub=TAIL_DRAIN_STUB)
        x += widths[kind] + TAIL_GAP


# inp and vbn straps on the left, inn and vctl on the right
def strap_x(right):
    x0, x1 = -STRAP_SPACE - STRAP, -STRAP_SPACE
    return (2 * centre_x - x1, 2 * centre_x - x0) if right else (x0, x1)


bus_left, bus_right = strap_x(False)[0] - 0.1, strap_x(True)[1] + 0.1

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
    for net, (y0, y1) in tail_gates.items():
        bus(net, half.y(y0), half.y(y1), bus_left, bus_right)
    bus("tail", half.y(tail_drains[0][0]), half.y(tail_drains[0][1]), bus_left, bus_right)

# tail gate buses join on Metal2 beside the rows
for net, right in (("vbn", False), ("vctl", True)):
    x0, x1 = strap_x(right)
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
resistor_y = pair_drains["upper"][-1][1] + 1.3
tallest = max(length for _, length in sizes.values())
channel = resistor_y + tallest + 0.43 + 0.7
resistor_buses = {}
# The ring's strip sits below inp and the header above inn, so each input bus has one quiet neighbour.
for net, width in (("ring", 1.0), ("inp", INPUT_BUS), ("inn", INPUT_BUS)):
    resistor_buses[net] = (channel, channel + width)
    bus(net, channel, channel + width, bus_left, bus_right)
    channel += width + BUS_SPACE
header_y = channel - BUS_SPACE + 0.8
far_ends = {("RF", "A"): "inp", ("RF", "B"): "inn"}
near_ends = {"A": "o1n", "B": "o1p"}
lower_o1 = {net: (halves["lower"][0].y(y1), halves["lower"][0].y(y0)) for net, (y0, y1) in drain_y["lower"].items()}

x = centre_x - row_width / 2
load_heads = []
for kind, side_name in resistors:
    w, length = sizes[kind]
    resistor = pcell("rppd", w=um(w), l=um(length), b="0")
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(db.DVector(x, resistor_y))))
    near = (x + 0.02, resistor_y - 0.43, x + w - 0.02, resistor_y - 0.13)
    far = (x + 0.02, resistor_y + length + 0.13, x + w - 0.02, resistor_y + length + 0.43)
    if kind == "dummy":
        vias(VIA1, *near, margin_y=0.055)
        vias(VIA1, *far, margin_y=0.055)
        bottom, top_y = resistor_buses["ring"]
        rect(METAL2, near[0], near[1], near[2], top_y)
        vias(VIA2, near[0], bottom, near[2], top_y)
    elif kind == "RL":
        # A head's one row of cuts carries 4 mA, so each RL1 head gets three rows
        # on Metal1 drawn past both sides of its contact bar.
        near_pad = (near[0], near[1] - 0.5, near[2], near[3] + 0.5)
        far_pad = (far[0], far[1] - 0.5, far[2], far[3] + 0.5)
        stack(METAL1, METAL4, *near_pad)
        stack(METAL1, METAL4, *far_pad)
        load_heads.append(far_pad)
        net = near_ends[side_name]
        centre = (near[0] + near[2]) / 2
        rect(METAL4, centre - LOAD_DROP / 2, drain_y["upper"][net][0], centre + LOAD_DROP / 2, near_pad[3])
        vias(VIA3, centre - LOAD_DROP / 2, drain_y["upper"][net][0], centre + LOAD_DROP / 2, drain_y["upper"][net][1])
        # the drop goes on to the lower row's o1 bus, so no side strap carries a row's current
        rect(METAL4, centre - LOWER_DROP / 2, lower_o1[net][0], centre + LOWER_DROP / 2, drain_y["upper"][net][0])
        vias(VIA3, centre - LOWER_DROP / 2, lower_o1[net][0], centre + LOWER_DROP / 2, lower_o1[net][1])
    else:
        # An RF head carries up to 1.8 mA with the pair switched, so it gets three
        # rows of cuts on Metal1 drawn past both sides of its contact bar, as RL1's do.
        near_pad = (near[0], near[1] - 0.5, near[2], near[3] + 0.5)
        far_pad = (far[0], far[1] - 0.5, far[2], far[3] + 0.5)
        # near end: down over the o1 buses on Metal4, clear of the pair's Metal2 stubs
        stack(METAL1, METAL4, *near_pad)
        net = near_ends[side_name]
        target = drain_y["upper"][net]
        centre = (near[0] + near[2]) / 2
        rect(METAL4, centre - FEEDBACK_DROP / 2, target[0], centre + FEEDBACK_DROP / 2, near_pad[3])
        vias(VIA3, centre - FEEDBACK_DROP / 2, target[0], centre + FEEDBACK_DROP / 2, target[1])
        # far end: up to its bus on Metal2
        stack(METAL1, METAL2, *far_pad)
        bottom, top_y = resistor_buses[far_ends[kind, side_name]]
        rect(METAL2, far[0], far[1], far[2], top_y)
        vias(VIA2, far[0], bottom, far[2], top_y)
    x += w + RESISTOR_GAP

# tail straps: the pair's tail bus down to both tail drain buses, between the RL1 drops
tail_bus_boxes = list(buses["tail"])
lowest_tail = min(box.bottom for box in tail_bus_boxes)
strap_centres = [centre_x + sign * offset for offset in (10.5, 33.0) for sign in (-1, 1)]
for centre in strap_centres:
    x0, x1 = centre - TAIL_STRAP / 2, centre + TAIL_STRAP / 2
    rect(METAL4, x0, lowest_tail, x1, MIDDLE_TOP)
    for box in tail_bus_boxes:
        vias(VIA3, x0, box.bottom, x1, box.top)

# header: four PMOS at the common top of both RL1, drains on Metal3 and Metal4 over the devices
header_unit = device_width(HEADER_L, HEADER_NG)
header_width = HEADER_UNITS * header_unit + (HEADER_UNITS - 1) * HEADER_GAP
header_left = centre_x - header_width / 2
header_right = header_left + header_width
header_finger = HEADER_W / HEADER_NG
header = Half(header_y - ROW_Y, 1)
header_top = header_y + header_finger
tap_y = header_top + 1.0
vdd_bar = (header_top + 0.5, header_top + 0.5 + VDD_BAR)
header_pitch = HEADER_L + FINGER_SPACE
for unit in range(HEADER_UNITS):
    x = header_left + unit * (header_unit + HEADER_GAP)
    device = pcell("pmos", w=um(HEADER_W), l=um(HEADER_L), ng=str(HEADER_NG))
    header.place(device, x, ROW_Y)
    for k in range(HEADER_NG):
        centre = x + GATE_INSET + k * header_pitch + HEADER_L / 2
        header.rect(GATPOLY, centre - HEADER_L / 2, GATE_BAR[1] - 0.05, centre + HEADER_L / 2, ROW_Y - 0.1)
        header.rect(CONT, centre - 0.08, GATE_BAR[0] + 0.07, centre + 0.08, GATE_BAR[0] + 0.23)
    for k in range(HEADER_NG + 1):
        left = x + STRIP_INSET + k * header_pitch - 0.025
        right = left + STRIP_W + 0.05
        rect(METAL1, left, header_y, right, header_top)
        vias(VIA1, left, header_y + 0.24, right, header_top - 0.24, margin_x=0.01)
        if k % 2:
            rect(METAL2, left, header_y, right, header_top)
            vias(VIA2, left, header_y + 0.24, right, header_top - 0.24, margin_x=0.01)
        else:
            rect(METAL2, left, header_y, right, vdd_bar[1])
            vias(VIA1, left, tap_y, right, tap_y + 1.0, margin_x=0.01, margin_y=0.1)
            vias(VIA2, left, vdd_bar[0], right, vdd_bar[1], margin_x=0.01)
first_gate = header_left + GATE_INSET - 0.15
header_gate = (header_y - 0.8, header_y - 0.5)
rect(GATPOLY, first_gate, header_gate[0], header_right - GATE_INSET + 0.15, header_gate[1])
header_plate = (header_left, header_y, header_right, header_top)
rect(METAL3, *header_plate)
vias(VIA3, *header_plate)
rect(METAL4, *header_plate)

# top: one Metal4 finger from each RL1 head up to the header
for x0, y0, x1, y1 in load_heads:
    centre = (x0 + x1) / 2
    rect(METAL4, centre - LOAD_DROP / 2, y0, centre + LOAD_DROP / 2, header_y)

# power-down buffer beside the header: pd to pd_n (long inverter), pd_n to header_off
buffer_x = header_right + 1.2
inverter_x = buffer_x + 3.14
driver_p = pcell("pmos", w="8u", l="0.13u", ng="4")
driver_n = pcell("nmos", w="4u", l="0.13u", ng="2")
input_p = pcell("pmos", w=um(INVERTER_W), l=um(INVERTER_L), ng="1")
input_n = pcell("nmos", w=um(INVERTER_W), l=um(INVERTER_L), ng="1")
inverter_pitch = INVERTER_L + FINGER_SPACE
pmos_y, nmos_y = header_y + 6.0, header_y + 0.5
for cell, x, y in ((driver_p, buffer_x, pmos_y), (driver_n, buffer_x, nmos_y), (input_p, inverter_x, pmos_y), (input_n, inverter_x, nmos_y)):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def strip_at(x0, k, pitch=0.51):
    return x0 + STRIP_INSET + k * pitch - 0.025, x0 + STRIP_INSET + k * pitch + STRIP_W + 0.025


# header_off: driver drains down to the header's gate bar
off_left, off_right = strip_at(buffer_x, 1)
for y0, y1 in ((pmos_y, pmos_y + 2.0), (nmos_y, nmos_y + 2.0)):
    rect(METAL1, off_left, y0, off_right, y1)
    vias(VIA1, off_left, y0 + 0.2, off_right, y1 - 0.2, margin_x=0.01)
third_left, third_right = strip_at(buffer_x, 3)
rect(METAL1, third_left, pmos_y, third_right, pmos_y + 2.0)
vias(VIA1, third_left, pmos_y + 0.2, third_right, pmos_y + 2.0 - 0.2, margin_x=0.01)
rect(METAL2, third_left, pmos_y - 0.8, third_right, pmos_y + 2.0)
rect(METAL2, off_left, pmos_y - 0.8, third_right, pmos_y - 0.5)
rect(METAL2, off_left, header_gate[0], off_right, pmos_y + 2.0)
rect(METAL1, first_gate, header_gate[0], off_right + 0.1, header_gate[1])
vias(VIA1, off_left, header_gate[0], off_right, header_gate[1], margin_x=0.01, margin_y=0.055)

# driver gates on a poly bar, fed from pd_n
drive_gate = (header_y + 3.8, header_y + 4.1)
for k in range(4):
    centre = buffer_x + GATE_INSET + k * 0.51 + 0.065
    low = nmos_y + 2.0 + 0.1 if k < 2 else drive_gate[0]
    rect(GATPOLY, centre - 0.065, low, centre + 0.065, pmos_y - 0.1)
rect(GATPOLY, buffer_x + GATE_INSET, drive_gate[0], buffer_x + 2.7, drive_gate[1])
rect(CONT, buffer_x + 2.4, drive_gate[0] + 0.07, buffer_x + 2.56, drive_gate[0] + 0.23)
rect(METAL1, buffer_x + 2.33, drive_gate[0], inverter_x + 0.3, drive_gate[1])
pd_n_left, pd_n_right = strip_at(inverter_x, 0, inverter_pitch)
vias(VIA1, pd_n_left, drive_gate[0], pd_n_right, drive_gate[1], margin_x=0.01, margin_y=0.055)
for y0, y1 in ((pmos_y, pmos_y + 1.0), (nmos_y, nmos_y + 1.0)):
    rect(METAL1, pd_n_left, y0, pd_n_right, y1)
    vias(VIA1, pd_n_left, y0 + 0.2, pd_n_right, y1 - 0.2, margin_x=0.01)
rect(METAL2, pd_n_left, nmos_y, pd_n_right, pmos_y + 1.0)

# input gate, fed from the pd pin
pd_y = (header_y + 4.7, header_y + 5.0)
rect(GATPOLY, inverter_x + 0.34, nmos_y + INVERTER_W + 0.1, inverter_x + 0.84, pmos_y - 0.1)
rect(CONT, inverter_x + 0.51, pd_y[0] + 0.07, inverter_x + 0.67, pd_y[0] + 0.23)
rect(METAL1, inverter_x + 0.44, pd_y[0], inverter_x + 1.75, pd_y[1])
pd_pad = (inverter_x + 1.4, pd_y[0] - 0.1, inverter_x + 1.75, pd_y[1] + 0.1)
stack(METAL1, METAL3, *pd_pad)

# buffer sources: PMOS up to the vdd bar, NMOS down to a rail of their own
for x0, k, pitch, height in ((buffer_x, 0, 0.51, 2.0), (buffer_x, 2, 0.51, 2.0), (buffer_x, 4, 0.51, 2.0), (inverter_x, 1, inverter_pitch, 1.0)):
    left, right = strip_at(x0, k, pitch)
    rect(METAL1, left, pmos_y, right, pmos_y + height)
    vias(VIA1, left, pmos_y + 0.2, right, pmos_y + height - 0.2, margin_x=0.01)
    rect(METAL2, left, pmos_y, right, vdd_bar[1])
    vias(VIA1, left, tap_y, right, tap_y + 1.0, margin_x=0.01, margin_y=0.1)
    vias(VIA2, left, vdd_bar[0], right, vdd_bar[1], margin_x=0.01)
buffer_ground = (header_y - 0.15, header_y + 0.15)
for x0, k, pitch in ((buffer_x, 0, 0.51), (buffer_x, 2, 0.51), (inverter_x, 1, inverter_pitch)):
    left, right = strip_at(x0, k, pitch)
    rect(METAL1, left + 0.025, buffer_ground[0], right - 0.025, nmos_y + 0.1)

# n-well: header, buffer PMOS and the tap along their top
buffer_right = inverter_x + device_width(INVERTER_L, 1)
tap_right = buffer_right + 0.4
rect(NWELL, header_left - 0.64, header_y - 0.31, buffer_x - 0.6, tap_y + 1.24)
rect(NWELL, buffer_x - 0.6, pmos_y - 0.31, tap_right + 0.24, tap_y + 1.24)
tap = pcell("ntap1", w=um(snap(tap_right - header_left + 0.4)), l="1u")
top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(header_left - 0.4, tap_y))))

# guard ring, a substrate strip under each middle bus
ring_inner_x = (bus_left - 1.9, max(bus_right + 1.9, tap_right + 1.5))
ring_x = (ring_inner_x[0] - 1.0, ring_inner_x[1] + 1.0)
ring_y = (tail_middle - tail_drains[0][1] - 2.0, tap_y + 1.24 + 1.2)
for middle_y in (0.0, tail_middle):
    substrate_strip(middle_y, ring_inner_x[0] + 0.5, ring_inner_x[1] - 0.5)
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

# The resistor dummies' strip is the ring's and stays off the vss return.
bottom, top_y = resistor_buses["ring"]
rect(METAL3, ring_x[0] + 0.08, bottom, bus_left, top_y)
rect(METAL3, bus_right, bottom, ring_x[1] - 0.08, top_y)
for x in ring_x[0], ring_x[1] - 1.0:
    stack(METAL1, METAL3, x + 0.08, bottom, x + 0.92, top_y)

# vdd: the bar over the header's sources, Metal3 to Metal5, along the top edge
edge_top = ring_y[1] + 1.0
vdd_box = (ring_x[0], vdd_bar[0], ring_x[1], vdd_bar[1])
stack(METAL3, METAL5, *vdd_box)
# Metal5 also covers the header, so vdd taken from one end still meets the density limit.
rect(METAL5, ring_x[0], header_y, ring_x[1], vdd_bar[1])
assert vdd_bar[1] <= edge_top

# vss: the tail return on Metal5 from the tail's source bus to the bottom edge
edge_bottom = ring_y[0] - 1.0
vss_box = buses["vss"][0]
gaps = sorted([bus_left, bus_right] + [centre + sign * (TAIL_STRAP / 2 + 0.5) for centre in strap_centres for sign in (-1, 1)])
for x0, x1 in zip(gaps[0::2], gaps[1::2]):
    stack(METAL3, METAL5, x0, vss_box.bottom, x1, vss_box.top)
rect(METAL5, ring_x[0], edge_bottom, ring_x[1], vss_box.top)
# The ring joins vss at this one point under the pin, so no device current flows in it.
stack(METAL1, METAL5, centre_x - 2.0, edge_bottom + 0.08, centre_x + 2.0, ring_y[0] - 0.08)

# buffer ground line to the vss plate
line_x = (buffer_right + 0.4, buffer_right + 0.4 + VSS_LINE)
line_pad = (line_x[0], header_y - 0.4, line_x[1], header_y + 0.6)
rect(METAL1, buffer_x, buffer_ground[0], line_x[1], buffer_ground[1])
stack(METAL1, METAL4, *line_pad)
rect(METAL4, line_x[0], vss_box.bottom, line_x[1], line_pad[3])
vias(VIA4, line_x[0], vss_box.bottom, line_x[1], vss_box.top)

# straps: inp and inn join their gate buses to the channel
for right, net in ((False, "inp"), (True, "inn")):
    x0, x1 = strap_x(right)
    y0, y1 = min(box.bottom for box in buses[net]), max(box.top for box in buses[net])
    rect(METAL4, x0, y0, x1, y1)
    for box in buses[net]:
        vias(VIA3, x0, box.bottom, x1, box.top)

# pins at the edges
def edge_pin(net, y0, y1, left=True, both=False):
    if left or both:
        rect(METAL3, ring_x[0], y0, bus_left, y1)
    if not left or both:
        rect(METAL3, bus_right, y0, ring_x[1], y1)
    label(METAL3, net, ring_x[0] + 0.5 if left else ring_x[1] - 0.5, (y0 + y1) / 2)


edge_pin("inp", *resistor_buses["inp"])
edge_pin("inn", *resistor_buses["inn"], left=False)
# Both o1 buses reach both edges, so the two sides carry the same pin metal.
for net, left in (("o1n", True), ("o1p", False)):
    y0, y1 = drain_y["upper"][net]
    edge_pin(net, halves["upper"][0].y(y0), halves["upper"][0].y(y1), left=left, both=True)
upper_tail = tail_halves[0]
edge_pin("vbn", upper_tail.y(tail_gates["vbn"][0]), upper_tail.y(tail_gates["vbn"][1]))
edge_pin("vctl", upper_tail.y(tail_gates["vctl"][0]), upper_tail.y(tail_gates["vctl"][1]), left=False)
rect(METAL3, pd_pad[0], pd_pad[1], ring_x[1], pd_pad[3])
label(METAL3, "pd", ring_x[1] - 0.5, (pd_pad[1] + pd_pad[3]) / 2)
label(METAL5, "vdd", centre_x, edge_top - 0.5)
label(METAL5, "vss", centre_x, edge_bottom + 0.5)

draw.write(OUTPUT)
