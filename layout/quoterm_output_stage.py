# quoterm_output_stage layout from the kit's SG13_dev PCells
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, VIA1, VIA2, VIA3  # noqa: E402
from draw import FINGER_SPACE, GATE_INSET, STRIP_INSET, STRIP_W, Half, device_width, rect, snap, stack, um, vias  # noqa: E402

# sizes from spice/quoterm_output_stage.spice (um)
PAIR_W, PAIR_L, PAIR_NG = 25.0, 0.13, 5
PAIR_UNITS = 10
TAIL_W, TAIL_L, TAIL_NG = 265.0, 0.5, 53
# Each tail's 53 fingers as five units of 9 and one of 8, the 8 in the last column.
TAIL_COLUMNS = (9, 9, 9, 9, 9, 8)
DEGENERATION_W, DEGENERATION_L = 35.0, 0.8
LOAD_W, LOAD_L = 12.0, 2.04
RESISTOR_SEGMENTS = 2

# placement
PAIR_PITCH = 3.5
TAIL_GAP = 0.7
RESISTOR_GAP = 1.0
DUMMY_RESISTOR_W = 2.0
BUS_SPACE = 0.5
# Narrow gate buses far apart keep o2's load and the i3p to i3n coupling small.
GATE_BUS = 0.5
GATE_SPACE = 1.0
GROUP_SPACE = 3.0
STRAP = 1.0
STRAP_SPACE = 0.5

# metal sized for the worst DC current (doc/output_stage_currents.rst)
VSS_BUS = 1.2
SOURCE_BUS = 1.6
OUT_BUS = 1.6
TAIL_BUS = 1.2
LOAD_DROP = 3.0
TAIL_STRAP = 2.0
VDD_BAR = 5.5
PAIR_DRAIN_STRIP = 0.24
TAIL_DRAIN_STRIP = 0.34
TAIL_SOURCE_STRIP = 0.35
TAIL_DRAIN_STUB = 0.5

OUTPUT = globals().get("output") or "build/gds/quoterm_output_stage.gds"

layout, top = draw.start("quoterm_output_stage")
buses = {}


def bus(net, y0, y1, x0, x1, layer=METAL3):
    buses.setdefault(net, []).append(rect(layer, x0, y0, x1, y1))


# middle channel, local y from the degeneration resistor's centre line outwards
HEAD = (0.53, 0.83)
SOURCE_Y = (1.6, 1.6 + SOURCE_BUS)
FAR_GATE = (SOURCE_Y[1] + GATE_SPACE, SOURCE_Y[1] + GATE_SPACE + GATE_BUS)
NEAR_GATE = (FAR_GATE[1] + GATE_SPACE, FAR_GATE[1] + GATE_SPACE + GATE_BUS)
ROW_Y = NEAR_GATE[1] + 1.1
GATE_BAR = (ROW_Y - 0.8, ROW_Y - 0.5)
STRIP_MIDDLE = (SOURCE_Y[0] + SOURCE_Y[1]) / 2
VSS_Y = (-VSS_BUS / 2, VSS_BUS / 2)


def mos(half, x, w, l, ng, drain_bus, gate_bus, source_bus=VSS_Y, head=None, flip=False, drain_strip=STRIP_W,
        source_strip=0.21, drain_stub=0.3, dummy=False, tie=0.2):
    """One nmos PCell with its gate strap, drain bar and stubs to the buses (local y).

    A flipped unit is turned end for end, so with an odd finger count its
    sources sit where an unflipped unit has its drains.
    """
    device = draw.pcell("nmos", w=um(w), l=um(l), ng=str(ng))
    pitch = l + FINGER_SPACE
    if abs(device.dbbox().width() - device_width(l, ng)) > 1e-6:
        raise RuntimeError(f"nmos w={w} l={l} ng={ng} is not drawn at the expected finger pitch")
    half.place(device, x, ROW_Y, flip)
    base = ROW_Y
    strips = [x + STRIP_INSET + k * pitch for k in range(ng + 1)]
    centres = [x + GATE_INSET + k * pitch + l / 2 for k in range(ng)]
    sources, drains = (strips[1::2], strips[0::2]) if flip and ng % 2 else (strips[0::2], strips[1::2])
    top_of_fingers = base + w / ng
    bar_x = (strips[0], strips[-1] + STRIP_W) if dummy else (centres[0] - 0.15, centres[-1] + 0.15)
    draw.gate_strap(half, x, l, ng, bar_x, base)
    if not dummy:
        # With an odd finger count a drain strip sits at the unit's edge, past
        # the gate bar, so the bar's Metal1 is drawn out over it for its Via1.
        half.rect(METAL1, min(bar_x[0], drains[0] - 0.12), GATE_BAR[0], max(bar_x[1], drains[-1] + STRIP_W + 0.12), GATE_BAR[1])

    # drain bar
    bar = (top_of_fingers + 0.55, top_of_fingers + 0.95)
    widen = (drain_strip - STRIP_W) / 2
    first, last = (strips[0], strips[-1]) if dummy else (drains[0] - widen, drains[-1] + widen)
    half.rect(METAL1, first, bar[0], last + STRIP_W, bar[1])

    if dummy:
        # LVS drops a device whose drain, gate and source share one net, so the
        # dummies tie all three to the substrate strip and stay out of the schematic.
        for strip in strips:
            half.rect(METAL1, strip, GATE_BAR[1] - 0.1, strip + STRIP_W, bar[0] + 0.05)
        middle = (bar_x[0] + bar_x[1]) / 2
        half.rect(METAL1, middle - 0.2, tie, middle + 0.2, GATE_BAR[0] + 0.05)
        return

    # drain strips on Metal1 and Metal2 together
    for strip in drains:
        half.rect(METAL1, strip - widen, base, strip + STRIP_W + widen, bar[0] + 0.05)
        half.vias(VIA1, strip - widen, base + 0.24, strip + STRIP_W + widen, top_of_fingers - 0.24, margin_x=0.01)
        half.rect(METAL2, strip - 0.07, base + 0.2, strip + STRIP_W + 0.07, bar[1])
    half.vias(VIA1, first, bar[0], last + STRIP_W, bar[1])
    half.rect(METAL2, first, bar[0], last + STRIP_W, bar[1])

    # sources to their bus, widened for Via1; a source crossing its own head lands on it
    for strip in sources:
        left, right = strip + STRIP_W / 2 - source_strip / 2, strip + STRIP_W / 2 + source_strip / 2
        half.rect(METAL1, left, base, right, top_of_fingers)
        half.vias(VIA1, left, base + 0.24, right, top_of_fingers - 0.24, margin_x=0.01)
        half.rect(METAL2, left, min(source_bus[0], head[0]) if head else source_bus[0], right, top_of_fingers - 0.2)
        half.vias(VIA2, left, source_bus[0], right, source_bus[1], margin_x=0.01)
        if head is not None:
            half.vias(VIA1, left, head[0], right, head[1], margin_x=0.01, margin_y=0.055)

    # gate and drain stubs over the drain columns
    for strip in drains:
        centre = strip + STRIP_W / 2
        half.vias(VIA1, centre - 0.15, GATE_BAR[0], centre + 0.15, GATE_BAR[1], margin_x=0.055, margin_y=0.055)
        half.rect(METAL2, centre - 0.15, gate_bus[0], centre + 0.15, GATE_BAR[1])
        half.vias(VIA2, centre - 0.15, gate_bus[0], centre + 0.15, gate_bus[1], margin_x=0.055)
        half.rect(METAL2, centre - drain_stub / 2, bar[0], centre + drain_stub / 2, drain_bus[1])
        half.vias(VIA2, centre - drain_stub / 2, drain_bus[0], centre + drain_stub / 2, drain_bus[1], margin_x=0.055)


def drain_stack(finger, widths):
    """Drain buses above a row, nearest first (local y)."""
    bottom, found = ROW_Y + finger + 0.95 + 0.3, []
    for width in widths:
        found.append((bottom, bottom + width))
        bottom += width + BUS_SPACE
    return found


def substrate_strip(middle_y, x0, x1):
    strip = draw.pcell("ptap1", w=um(snap(x1 - x0)), l="1u")
    top.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(db.DVector(snap(x0), snap(middle_y - 0.5)))))


# pair rows: ABBA over BAAB, a dummy unit at each end
# The lower row is turned end for end, so its sources run in the upper row's
# drain columns and the two rows' sources cross the channel without meeting.
upper_row = "D" + ("ABBA" * PAIR_UNITS)[:PAIR_UNITS] + "D"
lower_row = "D" + ("BAAB" * PAIR_UNITS)[:PAIR_UNITS] + "D"
pair_width = (len(upper_row) - 1) * PAIR_PITCH + device_width(PAIR_L, PAIR_NG)
centre_x = pair_width / 2
finger = PAIR_W / PAIR_NG
gates, drains = {"A": "i3p", "B": "i3n"}, {"A": "outn", "B": "outp"}
sides = {"A": "srca", "B": "srcb"}

pair_drains = drain_stack(finger, [OUT_BUS, OUT_BUS])
upper, lower = Half(0.0, 1), Half(0.0, -1)
# srca runs above XRS and srcb below it, so each row has its own near source bus
halves = {"upper": (upper, upper_row, ("i3p", "i3n"), ("outn", "outp"), "srca", False),
          "lower": (lower, lower_row, ("i3n", "i3p"), ("outp", "outn"), "srcb", True)}
gate_y, drain_y = {}, {}
for name, (half, row, gate_order, drain_order, near_side, flip) in halves.items():
    gate_y[name] = dict(zip(gate_order, (NEAR_GATE, FAR_GATE)))
    drain_y[name] = dict(zip(drain_order, pair_drains))
    for index, kind in enumerate(row):
        x = index * PAIR_PITCH
        if kind == "D":
            mos(half, x, PAIR_W, PAIR_L, PAIR_NG, None, None, dummy=True, tie=STRIP_MIDDLE)
            continue
        near = sides[kind] == near_side
        source_bus = SOURCE_Y if near else (-SOURCE_Y[1], -SOURCE_Y[0])
        head = HEAD if near else (-HEAD[1], -HEAD[0])
        mos(half, x, PAIR_W, PAIR_L, PAIR_NG, drain_y[name][drains[kind]], gate_y[name][gates[kind]],
            source_bus=source_bus, head=head, flip=flip, drain_strip=PAIR_DRAIN_STRIP)

# degeneration resistor across the channel, its heads on the source strips
degeneration = draw.pcell("rppd", w=um(DEGENERATION_W), l=um(DEGENERATION_L), b="0")
degeneration_x = centre_x - DEGENERATION_W / 2
top.insert(db.DCellInstArray(degeneration.cell_index(), db.DTrans(db.DVector(snap(degeneration_x), snap(-DEGENERATION_L / 2)))))
assert abs(DEGENERATION_L / 2 + 0.13 - HEAD[0]) < 1e-9
assert degeneration_x < PAIR_PITCH + STRIP_INSET and degeneration_x + DEGENERATION_W > PAIR_UNITS * PAIR_PITCH + device_width(PAIR_L, PAIR_NG) - STRIP_INSET

# tail rows: the two tails interleaved column by column, swapped between the rows
tail_rows = {"upper": "AB" * (len(TAIL_COLUMNS) // 2), "lower": "BA" * (len(TAIL_COLUMNS) // 2)}
assert sum(TAIL_COLUMNS) == TAIL_NG and abs(TAIL_W / TAIL_NG - finger) < 1e-9
dummy_ng = 2
column_widths = [device_width(TAIL_L, ng) for ng in TAIL_COLUMNS]
dummy_width = device_width(TAIL_L, dummy_ng)
tail_width = sum(column_widths) + 2 * dummy_width + TAIL_GAP * (len(TAIL_COLUMNS) + 1)

tail_drains = drain_stack(finger, [TAIL_BUS, TAIL_BUS])
tail_middle = -(pair_drains[-1][1] + GROUP_SPACE + tail_drains[-1][1])
tail_halves = {"upper": Half(tail_middle, 1), "lower": Half(tail_middle, -1)}
tail_drain_y = {"upper": dict(zip(("srca", "srcb"), tail_drains)), "lower": dict(zip(("srcb", "srca"), tail_drains))}
for name, half in tail_halves.items():
    x = centre_x - tail_width / 2
    mos(half, x, dummy_ng * finger, TAIL_L, dummy_ng, None, None, dummy=True)
    x += dummy_width + TAIL_GAP
    for kind, ng, width in zip(tail_rows[name], TAIL_COLUMNS, column_widths):
        mos(half, x, ng * finger, TAIL_L, ng, tail_drain_y[name][sides[kind]], NEAR_GATE, drain_strip=TAIL_DRAIN_STRIP,
            source_strip=TAIL_SOURCE_STRIP, drain_stub=TAIL_DRAIN_STUB)
        x += width + TAIL_GAP
    mos(half, x, dummy_ng * finger, TAIL_L, dummy_ng, None, None, dummy=True)

# i3p and i3n straps beside the pair, vbn beside the tails
# The pair's buses stop at the pair, and only the pins run on to the edges,
# so the wider tail rows add no length to the buses on o2.
i3p_strap = (-STRAP_SPACE - STRAP, -STRAP_SPACE)
i3n_strap = (i3p_strap[0] - STRAP_SPACE - STRAP, i3p_strap[0] - STRAP_SPACE)
tail_left = centre_x - tail_width / 2
vbn_strap = (tail_left - STRAP_SPACE - STRAP, tail_left - STRAP_SPACE)
pair_left, pair_right = i3n_strap[0] - 0.1, pair_width + STRAP_SPACE
tail_bus_left, tail_bus_right = vbn_strap[0] - 0.1, centre_x + tail_width / 2 + STRAP_SPACE
bus_left, bus_right = min(pair_left, tail_bus_left), max(pair_right, tail_bus_right)

# pair buses
for net, (y0, y1) in (("srca", SOURCE_Y), ("srcb", (-SOURCE_Y[1], -SOURCE_Y[0]))):
    bus(net, y0, y1, pair_left, pair_right)
for name, (half, *_) in halves.items():
    for net, (y0, y1) in gate_y[name].items():
        bus(net, half.y(y0), half.y(y1), pair_left, pair_right)
    for net, (y0, y1) in drain_y[name].items():
        bus(net, half.y(y0), half.y(y1), pair_left, pair_right)

# tail buses
bus("vss", tail_middle + VSS_Y[0], tail_middle + VSS_Y[1], tail_bus_left, tail_bus_right)
for name, half in tail_halves.items():
    bus("vbn", half.y(NEAR_GATE[0]), half.y(NEAR_GATE[1]), tail_bus_left, tail_bus_right)
    for net, (y0, y1) in tail_drain_y[name].items():
        bus(net, half.y(y0), half.y(y1), tail_bus_left, tail_bus_right)

# tail gate buses join on Metal2 beside the rows
y0, y1 = min(box.bottom for box in buses["vbn"]), max(box.top for box in buses["vbn"])
rect(METAL2, vbn_strap[0] + 0.2, y0, vbn_strap[1] - 0.2, y1)
for box in buses["vbn"]:
    vias(VIA2, vbn_strap[0] + 0.2, box.bottom, vbn_strap[1] - 0.2, box.top)

# gate buses join on Metal4 beside the rows
for net, (x0, x1) in (("i3p", i3p_strap), ("i3n", i3n_strap)):
    y0, y1 = min(box.bottom for box in buses[net]), max(box.top for box in buses[net])
    rect(METAL4, x0, y0, x1, y1)
    for box in buses[net]:
        vias(VIA3, x0, box.bottom, x1, box.top)

# resistor row: back-termination segments ABBA, a dummy of the same length at each end
load_w = LOAD_W / RESISTOR_SEGMENTS
half_row = [("RB", "A"), ("RB", "B")] * (RESISTOR_SEGMENTS // 2)
resistors = [("dummy", None)] + half_row + half_row[::-1] + [("dummy", None)]
sizes = {"RB": load_w, "dummy": DUMMY_RESISTOR_W}
row_width = sum(sizes[kind] for kind, _ in resistors) + RESISTOR_GAP * (len(resistors) - 1)
resistor_y = pair_drains[-1][1] + 1.3
ring_bus = (resistor_y + LOAD_L + 1.43, resistor_y + LOAD_L + 2.43)
bus("ring", *ring_bus, bus_left, bus_right)
vdd_bar = (ring_bus[1] + BUS_SPACE + 0.3, ring_bus[1] + BUS_SPACE + 0.3 + VDD_BAR)
near_ends = {"A": "outn", "B": "outp"}
lower_out = {net: (lower.y(y1), lower.y(y0)) for net, (y0, y1) in drain_y["lower"].items()}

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
        # the drop goes on to the lower row's output bus, so no side strap carries a row's current
        rect(METAL4, centre - LOAD_DROP / 2, lower_out[net][0], centre + LOAD_DROP / 2, near_pad[3])
        vias(VIA3, centre - LOAD_DROP / 2, drain_y["upper"][net][0], centre + LOAD_DROP / 2, drain_y["upper"][net][1])
        vias(VIA3, centre - LOAD_DROP / 2, lower_out[net][0], centre + LOAD_DROP / 2, lower_out[net][1])
        # far end up to the vdd bar, as wide as the head
        rect(METAL4, far_pad[0], far_pad[1], far_pad[2], vdd_bar[1])
    x += w + RESISTOR_GAP

# tail straps: each source bus down to its tail's drain buses, one strap of
# each tail on either side, the inner and outer places swapped between the tails
outer = centre_x - (pair_width / 2 - TAIL_STRAP / 2 - 0.5)
inner = outer + TAIL_STRAP + 1.5
strap_centres = {"srca": (outer, 2 * centre_x - inner), "srcb": (inner, 2 * centre_x - outer)}
lowest_tail = min(box.bottom for net in sides.values() for box in buses[net])
for net, centres in strap_centres.items():
    top_y = max(box.top for box in buses[net] if box.bottom > -SOURCE_Y[1] - 1e-6)
    for centre in centres:
        assert all(abs(centre - drop) > (TAIL_STRAP + LOAD_DROP) / 2 + 0.5 for drop in load_drops)
        x0, x1 = centre - TAIL_STRAP / 2, centre + TAIL_STRAP / 2
        rect(METAL4, x0, lowest_tail, x1, top_y)
        for box in buses[net]:
            vias(VIA3, x0, box.bottom, x1, box.top)

# guard ring, a substrate strip under each source bus and under the vss bus
ring_inner_x = (bus_left - 1.9, bus_right + 1.9)
ring_x = (ring_inner_x[0] - 1.0, ring_inner_x[1] + 1.0)
ring_y = (tail_middle - tail_drains[-1][1] - 2.0, vdd_bar[0] - 0.2)
strip_lines = (STRIP_MIDDLE, -STRIP_MIDDLE, tail_middle)
for middle_y in strip_lines:
    substrate_strip(middle_y, ring_inner_x[0] + 0.5, ring_inner_x[1] - 0.5)
ring_w = snap(ring_x[1] - ring_x[0])
ring_h = snap(ring_y[1] - ring_y[0] - 1.0)
for y in (ring_y[0] - 1.0, ring_y[1]):
    top.insert(db.DCellInstArray(draw.pcell("ptap1", w=um(ring_w), l="1u").cell_index(), db.DTrans(db.DVector(snap(ring_x[0]), snap(y)))))
for x in ring_x[0], ring_x[1] - 1.0:
    top.insert(db.DCellInstArray(draw.pcell("ptap1", w="1u", l=um(ring_h)).cell_index(), db.DTrans(db.DVector(snap(x), snap(ring_y[0] + 0.5)))))
    rect(METAL1, x + 0.08, ring_y[0] - 0.2, x + 0.92, ring_y[0] + 0.9)
    rect(METAL1, x + 0.08, ring_y[1] - 0.9, x + 0.92, ring_y[1] + 0.2)
for middle_y in strip_lines:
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
straps = sorted(centre for centres in strap_centres.values() for centre in centres)
gaps = sorted([tail_bus_left, tail_bus_right] + [centre + sign * (TAIL_STRAP / 2 + 0.5) for centre in straps for sign in (-1, 1)])
for x0, x1 in zip(gaps[0::2], gaps[1::2]):
    if x1 - x0 > 1.0:
        stack(METAL3, METAL5, x0, vss_box.bottom, x1, vss_box.top)
rect(METAL5, ring_x[0], edge_bottom, ring_x[1], vss_box.top)
# The ring joins vss at this one point under the pin, so no device current flows in it.
stack(METAL1, METAL5, centre_x - 2.0, edge_bottom + 0.08, centre_x + 2.0, ring_y[0] - 0.08)


# pins at the edges
def edge_pin(net, y0, y1, left=True, start=None):
    if left:
        rect(METAL3, ring_x[0], y0, bus_left if start is None else start, y1)
    else:
        rect(METAL3, bus_right if start is None else start, y0, ring_x[1], y1)
    draw.label(METAL3, net, ring_x[0] + 0.5 if left else ring_x[1] - 0.5, (y0 + y1) / 2)


for net in ("i3p", "i3n"):
    y0, y1 = gate_y["upper"][net]
    edge_pin(net, upper.y(y0), upper.y(y1), start=pair_left)
for net in ("outn", "outp"):
    y0, y1 = drain_y["upper"][net]
    edge_pin(net, upper.y(y0), upper.y(y1), left=False, start=pair_right)
upper_tail = tail_halves["upper"]
edge_pin("vbn", upper_tail.y(NEAR_GATE[0]), upper_tail.y(NEAR_GATE[1]), start=tail_bus_left)
draw.label(METAL5, "vdd", centre_x, vdd_box[3] - 0.5)
draw.label(METAL5, "vss", centre_x, edge_bottom + 0.5)

draw.write(OUTPUT)
