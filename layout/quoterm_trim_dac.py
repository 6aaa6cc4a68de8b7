# quoterm_trim_dac layout from the kit's SG13_dev PCells
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, VIA1, VIA2, VIA3, VIA4  # noqa: E402

import klayout.db as db  # noqa: E402

OUTPUT = globals().get("output") or "build/gds/quoterm_trim_dac.gds"
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)

# unit array, from the centre out: each bit's units sit in point-symmetric
# pairs about bit 0's unit (D: XUD, N: XNSD)
ARRAY = ["4342434",
         "34N4D43",
         "4210124",
         "34D4N43",
         "4342434"]
UNIT = dict(w=33.6, l=4.0, ng=6)

# placement
DEVICE_GAP = 0.7
TRACK = 0.6
TRACK_SPACE = 0.5
ROW_GAP = 1.5
WELL_GAP = 3.0
SPINE_SPACE = 0.6
EDGE = 3.0
# metal sized for the worst DC current (doc/trim_dac_currents.rst)
WIDE = {"o1p": 0.8, "o1n": 0.8, "vdd": 1.2, "vss": 1.2,
        "leg0": 0.8, "leg1": 0.8, "leg2": 0.8, "leg3": 0.8, "leg4": 0.8}
SPINE = {"o1p": 1.4, "o1n": 1.4, "leg4": 0.8, "leg3": 0.8}

draw.start("quoterm_trim_dac")
top, layout = draw.top, draw.layout
rect, vias, stack, label = draw.rect, draw.vias, draw.stack, draw.label

# every routed shape by net, for the short check at the end
routed = []


def wire(layer, net, x0, y0, x1, y1):
    box = rect(layer, x0, y0, x1, y1)
    routed.append((layer, net, box))
    return box


class Device:
    def __init__(self, name, kind, w, l, ng, d=None, g=None, s=None, dummy=False):
        self.name, self.kind, self.w, self.l, self.ng = name, kind, w, l, ng
        self.d, self.g, self.s, self.dummy = d, g, s, dummy
        self.width = draw.device_width(l, ng)
        self.finger = w / ng


def nmos(name, w, l, ng, d, g, s):
    return Device(name, "nmos", w, l, ng, d, g, s)


def pmos(name, w, l, ng, d, g, s="vdd"):
    return Device(name, "pmos", w, l, ng, d, g, s)


def dummy(kind, w, l, ng):
    return Device("dummy", kind, w, l, ng, dummy=True)


class Row:
    """Devices in a line, with Metal3 tracks for gates and sources below and drains above."""

    def __init__(self, name, kind, devices, tracks=None, widths=None):
        self.name, self.kind, self.devices = name, kind, devices
        self.widths = dict(WIDE, **(widths or {}))
        power = "vdd" if kind == "pmos" else "vss"
        below, above = [], []
        for device in devices:
            if device.dummy:
                continue
            for net in (device.s, device.g):
                if net not in below:
                    below.append(net)
            if device.d not in above:
                above.append(device.d)
        if tracks:
            below = [net for net in tracks[0] if net in below] + [net for net in below if net not in tracks[0]]
            above = list(tracks[1]) + [net for net in above if net not in tracks[1]]
        # The power track lies lowest, so the well tap joins it at the row's left end.
        if power in below:
            below.remove(power)
            below.insert(0, power)
        elif kind == "pmos" and devices and not all(device.dummy for device in devices):
            below.insert(0, power)
        self.below, self.above, self.power = below, above, power
        self.width = sum(device.width for device in devices) + DEVICE_GAP * (len(devices) - 1)

    def place(self, x0, base):
        self.x0, self.x1 = x0, x0 + self.width
        self.tracks = {}
        y = base
        for net in self.below:
            width = self.widths.get(net, TRACK)
            self.tracks.setdefault(net, []).append((y, y + width, "below"))
            y += width + TRACK_SPACE
        self.tap_y = y + 0.1
        self.device_y = self.tap_y + 2.3
        finger = max(device.finger for device in self.devices)
        y = self.device_y + finger + 1.45
        for net in self.above:
            if not isinstance(net, str):
                y += net
                continue
            width = self.widths.get(net, TRACK)
            self.tracks.setdefault(net, []).append((y, y + width, "above"))
            y += width + TRACK_SPACE
        self.top = y - TRACK_SPACE
        self.base = base
        x = x0
        self.positions = []
        for device in self.devices:
            self.positions.append(x)
            x += device.width + DEVICE_GAP

    def track(self, net, side):
        for y0, y1, where in self.tracks[net]:
            if where == side:
                return y0, y1
        raise KeyError((self.name, net, side))


def gate_strap(x, device, base, bar_x):
    pitch = device.l + draw.FINGER_SPACE
    for k in range(device.ng):
        centre = x + draw.GATE_INSET + k * pitch + device.l / 2
        rect(GATPOLY, centre - device.l / 2, base - 0.55, centre + device.l / 2, base - 0.1)
        rect(CONT, centre - 0.08, base - 0.73, centre + 0.08, base - 0.57)
    rect(GATPOLY, bar_x[0], base - 0.8, bar_x[1], base - 0.5)
    rect(METAL1, bar_x[0], base - 0.8, bar_x[1], base - 0.5)


def draw_device(row, device, x):
    cell = draw.pcell(device.kind, w=draw.um(device.w), l=draw.um(device.l), ng=str(device.ng))
    if abs(cell.dbbox().width() - device.width) > 1e-6 and device.kind == "nmos":
        raise RuntimeError(f"{device.kind} w={device.w} l={device.l} ng={device.ng} is not drawn at the expected finger pitch")
    base = row.device_y
    draw.place(cell, x, base)
    pitch = device.l + draw.FINGER_SPACE
    strips = [x + draw.STRIP_INSET + k * pitch for k in range(device.ng + 1)]
    centres = [x + draw.GATE_INSET + k * pitch + device.l / 2 for k in range(device.ng)]
    drains = strips[1::2]
    top_of_fingers = base + device.finger
    bar = (top_of_fingers + 0.55, top_of_fingers + 0.95)

    if device.dummy:
        # LVS drops a device whose drain, gate and source share one net, so the
        # dummies tie all three to the well or substrate tap below them.
        gate_strap(x, device, base, (strips[0], strips[-1] + draw.STRIP_W))
        rect(METAL1, strips[0], bar[0], strips[-1] + draw.STRIP_W, bar[1])
        for strip in strips:
            rect(METAL1, strip, base - 0.6, strip + draw.STRIP_W, bar[0] + 0.05)
        middle = (strips[0] + strips[-1] + draw.STRIP_W) / 2
        rect(METAL1, middle - 0.2, row.tap_y + 0.3, middle + 0.2, base - 0.7)
        return

    bar_x = (centres[0] - 0.15, max(centres[-1], drains[-1] + draw.STRIP_W / 2) + 0.15)
    gate_strap(x, device, base, bar_x)

    # drain bar
    bar_left, bar_right = drains[0] - 0.06, drains[-1] + draw.STRIP_W + 0.06
    rect(METAL1, bar_left, bar[0], bar_right, bar[1])
    for strip in drains:
        rect(METAL1, strip, top_of_fingers - 0.1, strip + draw.STRIP_W, bar[0] + 0.05)
    vias(VIA1, bar_left, bar[0], bar_right, bar[1], margin_x=0.01)
    wire(METAL2, device.d, bar_left, bar[0], bar_right, bar[1])
    drain_track = row.track(device.d, "above")
    gate_track = row.track(device.g, "below")
    source_track = row.track(device.s, "below")

    # sources down to their track from the foot of each strip
    # Metal2 stops below the fingers: along them it would add drain capacitance,
    # most of all on o1, and the currents need no second layer.
    margin = min(0.24, (device.finger - 0.19) / 2)
    foot = min(top_of_fingers - margin, base + margin + 0.68)
    for strip in strips[0::2]:
        left, right = strip + draw.STRIP_W / 2 - 0.105, strip + draw.STRIP_W / 2 + 0.105
        rect(METAL1, left, base, right, foot + margin)
        vias(VIA1, left, base + margin, right, foot, margin_x=0.01, margin_y=0.0)
        wire(METAL2, device.s, left, source_track[0], right, foot + 0.05)
        vias(VIA2, left, source_track[0], right, source_track[1], margin_x=0.01)

    # gate and drain stubs over the drain columns
    for strip in drains:
        centre = strip + draw.STRIP_W / 2
        vias(VIA1, centre - 0.15, base - 0.8, centre + 0.15, base - 0.5, margin_x=0.055, margin_y=0.055)
        wire(METAL2, device.g, centre - 0.15, gate_track[0], centre + 0.15, base - 0.5)
        vias(VIA2, centre - 0.15, gate_track[0], centre + 0.15, gate_track[1], margin_x=0.055)
        wire(METAL2, device.d, centre - 0.15, bar[0], centre + 0.15, drain_track[1])
        vias(VIA2, centre - 0.15, drain_track[0], centre + 0.15, drain_track[1], margin_x=0.055)


def interleave(pattern, names):
    counters = {key: 0 for key in names}
    order = []
    for key in pattern:
        counters[key] += 1
        order.append(names[key][counters[key] - 1])
    return order


# inverters and power-down
logic_p, logic_n = [], []
for bit in range(5):
    logic_p += [pmos(f"XINV{bit}P", 1, 0.13, 1, f"bit{bit}_n", f"trim{bit}"), pmos(f"XBUF{bit}P", 1, 0.13, 1, f"bit{bit}", f"bit{bit}_n")]
    logic_n += [nmos(f"XINV{bit}N", 0.5, 0.13, 1, f"bit{bit}_n", f"trim{bit}", "vss"), nmos(f"XBUF{bit}N", 0.5, 0.13, 1, f"bit{bit}", f"bit{bit}_n", "vss")]
logic_p += [pmos("XPDP", 0.5, 2, 1, "pd_n", "pd"), pmos("XPBP", 1, 0.13, 1, "pd_on", "pd_n"),
            pmos("XOFFP", 1, 0.13, 1, "pgate", "pd_n"), pmos("XOFFB", 1, 0.13, 1, "drive_bias", "pd_n"),
            pmos("XOFFL", 1, 0.13, 1, "drain_left", "pd_n"), pmos("XOFFR", 1, 0.13, 1, "drain_right", "pd_n"),
            pmos("XRCSP", 10, 0.13, 2, "drive_bias", "pd_on", "return4")]
logic_n += [nmos("XPDN", 0.5, 2, 1, "pd_n", "pd", "vss"), nmos("XPBN", 0.5, 0.13, 1, "pd_on", "pd_n", "vss"),
            nmos("XOFFU", 1, 0.13, 1, "unit", "pd_on", "vss"), nmos("XRCS", 10, 0.13, 2, "drive_bias", "pd_n", "return4")]

# drive mirrors; the common-mode return in a row of its own, o1p's and o1n's units alternating about its diode
drive = interleave("ABABABABA", {"A": [pmos(f"XPA{k}", 20, 2, 4, "gate_high", "drive_bias") for k in range(1, 6)],
                                 "B": [pmos(f"XPB{k}", 40, 2, 8, "drive_bias", "drive_bias") for k in range(1, 5)]})
ret = interleave("PNPNPNPNDNPNPNPNP", {"P": [pmos(f"XPSP{k}", 21, 0.5, 3, "o1p", "pgate") for k in range(1, 9)],
                                       "N": [pmos(f"XPSN{k}", 21, 0.5, 3, "o1n", "pgate") for k in range(1, 9)],
                                       "D": [pmos("XPSD", 21, 0.5, 3, "pgate", "pgate")]})
return_dummy = dummy("pmos", 21, 0.5, 3)

# each diode and its copy in common centroid over two rows, ABBA over BAAB
mirror_dummy = dummy("pmos", 10, 2, 2)
left = interleave("DOODODDO", {"D": [pmos(f"XPL{k}", 80, 2, 16, "drain_left", "drain_left") for k in range(1, 5)],
                               "O": [pmos(f"XPLO{k}", 80, 2, 16, "unit", "drain_left") for k in range(1, 5)]})
right = interleave("DOODODDO", {"D": [pmos(f"XPR{k}", 80, 2, 16, "drain_right", "drain_right") for k in range(1, 5)],
                                "O": [pmos(f"XPRO{k}", 80, 2, 16, "mirror_right", "drain_right") for k in range(1, 5)]})

# reference pair, cross-coupled
pair_dummy = dummy("nmos", 10, 1, 2)
pair = interleave("LRRLRLLR", {"L": [nmos(f"XMRL{k}", 80, 1, 16, "drain_left", "gate_high", "ref_tail") for k in range(1, 5)],
                               "R": [nmos(f"XMRR{k}", 80, 1, 16, "drain_right", "gate_low", "ref_tail") for k in range(1, 5)]})
bias = [nmos("XMRT1", 10, 0.5, 2, "ref_tail", "vbn", "vss"), nmos("XNB1", 10, 0.5, 2, "drive_bias", "vbn", "vss"),
        nmos("XNB2", 5, 0.5, 1, "drive_bias", "vbn", "vss"), nmos("XNB3", 5, 0.5, 1, "drive_bias", "vbc", "vss"),
        nmos("XMRT2", 10, 0.5, 2, "ref_tail", "vbn", "vss"), nmos("XMG1", 12, 1, 2, "gate_high", "gate_high", "drive_source")]
bias += interleave("DOOD", {"D": [nmos(f"XNR{k}", 20, 4, 4, "mirror_right", "mirror_right", "vss") for k in (1, 2)],
                            "O": [nmos(f"XNRO{k}", 20, 4, 4, "unit", "mirror_right", "vss") for k in (1, 2)]})

# steering switches, each bit's pair side by side
switches = []
for bit in (4, 3, 2, 1, 0):
    units = 2 ** bit
    switches += [nmos(f"XSP{bit}", 0.7 * units, 0.13, units, "o1p", f"bit{bit}", f"leg{bit}"),
                 nmos(f"XSN{bit}", 0.7 * units, 0.13, units, "o1n", f"bit{bit}_n", f"leg{bit}")]

# unit array with its dummy ring
unit_dummy = dummy("nmos", UNIT["w"], UNIT["l"], UNIT["ng"])
unit_names = {"D": iter(["XUD1", "XUD2"]), "N": iter(["XNSD1", "XNSD2"])}
bit_count = {bit: 0 for bit in range(5)}
unit_rows = []
unit_tracks = (["vss", "unit"], ["leg4", "leg3", "leg2", "leg1", "leg0", "unit", "pgate"])
for pattern in ARRAY:
    devices = [unit_dummy]
    for key in pattern:
        if key in "DN":
            name = next(unit_names[key])
            drain = "unit" if key == "D" else "pgate"
        else:
            bit = int(key)
            bit_count[bit] += 1
            name = f"XU{bit}_{bit_count[bit]:02d}"
            drain = f"leg{bit}"
        devices.append(nmos(name, UNIT["w"], UNIT["l"], UNIT["ng"], drain, "unit", "vss"))
    unit_rows.append(devices + [unit_dummy])
assert all(bit_count[bit] == 2 ** bit for bit in range(5))

# rows, top to bottom
# o1p and o1n run 3 um apart, which keeps their coupling and their load small.
rows = [Row("logic_p", "pmos", logic_p),
        Row("drive", "pmos", drive),
        Row("mirror_left", "pmos", [mirror_dummy] + left[:4] + [mirror_dummy]),
        Row("mirror_left_lower", "pmos", [mirror_dummy] + left[4:] + [mirror_dummy]),
        Row("mirror_right", "pmos", [mirror_dummy] + right[:4] + [mirror_dummy]),
        Row("mirror_right_lower", "pmos", [mirror_dummy] + right[4:] + [mirror_dummy]),
        Row("return", "pmos", [return_dummy] + ret + [return_dummy], tracks=(["vdd", "pgate"], ["o1p", 2.5, "o1n", 2.5, "pgate"])),
        Row("switches", "nmos", switches, tracks=([], ["o1p", 2.5, "o1n"]), widths={"o1p": 1.4, "o1n": 1.4}),
        Row("pair", "nmos", [pair_dummy] + pair + [pair_dummy]),
        Row("bias", "nmos", bias),
        Row("logic_n", "nmos", logic_n),
        Row("dummies_top", "nmos", [unit_dummy] * 9)]
rows += [Row(f"units{index}", "nmos", devices, tracks=unit_tracks) for index, devices in enumerate(unit_rows)]
rows += [Row("dummies_bottom", "nmos", [unit_dummy] * 9)]

# drive resistors, all rppd, left to right: (name, w, l, bottom net, top net), a dummy at each end
RESISTORS = [("dummy", 2.0, 9.85, "vss", "vss"),
             ("XRS", 2.0, 2.6, "drive_source", "drive_tap"),
             ("XRST", 2.0, 9.73, "vss", "drive_tap"),
             ("XRA", 2.0, 9.85, "gate_low", "gate_high"),
             ("XRB", 1.0, 63.7, "gate_low", "drive_tap"),
             ("XRC1", 1.0, 98.2, "gate_low", "return1"),
             ("XRC2", 1.0, 98.2, "return2", "return1"),
             ("XRC3", 1.0, 98.2, "return2", "return3"),
             ("XRC4", 1.0, 98.2, "return4", "return3"),
             ("dummy", 1.0, 98.2, "vss", "vss")]
RESISTOR_GAP = 1.0
pin_nets = ["vbn", "vbc", "pd", "o1p", "o1n"]
trim_nets = [f"trim{bit}" for bit in range(5)]

# spines: one Metal4 column a net. The pins' nets run left of the rows, o1p
# and o1n nearest the rows with the substrate's between them, so the o1 pins
# stay short. Every other net runs right of the rows, the resistors' and
# capacitors' nets last, beside them.
track_nets = []
for row in rows:
    for net in row.below + row.above:
        if isinstance(net, str) and net != row.power and net not in track_nets:
            track_nets.append(net)
left_order = trim_nets + ["vbn", "vbc", "pd", "o1p", "sub", "o1n"]
last = ["unit", "pgate", "gate_high", "drive_source", "gate_low", "return4"]
right_order = sorted(net for net in track_nets if net not in left_order + last) + last
missing = [net for net in left_order + right_order if net not in track_nets and net != "sub"]
assert not missing, missing

spine_x = {}
x = 1.0
for net in left_order:
    width = SPINE.get(net, TRACK)
    spine_x[net] = (x, x + width)
    x += width + SPINE_SPACE
rows_x0 = x + 2.4
x = rows_x0 + max(row.width for row in rows) + 3.0
for net in right_order:
    width = SPINE.get(net, TRACK)
    spine_x[net] = (x, x + width)
    x += width + SPINE_SPACE
column_left = x + 2.4
resistor_width = sum(w for _, w, *_ in RESISTORS) + RESISTOR_GAP * (len(RESISTORS) - 1)
column_right = column_left + max(resistor_width, 21.2)
block_right = column_right + 1.0

# rows from the bottom up
y = EDGE + 1.0
for row in reversed(rows):
    row.place(rows_x0, y)
    gap = WELL_GAP if row.name == "switches" else ROW_GAP
    y = row.top + gap
rows_x1 = max(row.x1 for row in rows)
block_top = rows[0].top + EDGE + 1.0

# Metal5 wider than 30 um needs slits, so the power plates are teeth off the edge strips.
TOOTH, TOOTH_GAP = 25.0, 2.0
teeth = []
x = rows_x0 - 2.0
while x < rows_x1 + 1.0:
    teeth.append((x, min(x + TOOTH, rows_x1 + 1.0)))
    x += TOOTH + TOOTH_GAP

# The vdd teeth leave the return row's o1 tracks uncovered. Its vdd track runs
# on under the first whole tooth, which feeds the cut teeth from below.
return_row = next(row for row in rows if row.name == "return")
notch = (return_row.tracks["o1p"][0][0] - 1.0, return_row.top + 1.0)
whole = next(x0 for x0, _ in teeth if x0 > return_row.x1 + 1.0)

spine_span = {}
for row in rows:
    for x, device in zip(row.positions, row.devices):
        draw_device(row, device, x)

    # tap strip under the gate bars; the wells join vdd, the substrate joins sub
    tap_left, tap_right = row.x0 - 2.0, row.x1 + 0.4
    if row.kind == "pmos":
        tap = draw.pcell("ntap1", w=draw.um(draw.snap(tap_right - tap_left)), l="1u")
        top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(tap_left, row.tap_y))))
        finger = max(device.finger for device in row.devices)
        rect(NWELL, tap_left - 0.5, row.tap_y - 0.5, tap_right + 0.5, row.device_y + finger + 0.5)
        vdd_track = row.track("vdd", "below")
        vias(VIA1, tap_left + 0.3, row.tap_y + 0.1, tap_left + 1.1, row.tap_y + 0.9)
        wire(METAL2, "vdd", tap_left + 0.3, vdd_track[0], tap_left + 1.1, row.tap_y + 0.9)
        vias(VIA2, tap_left + 0.3, vdd_track[0], tap_left + 1.1, vdd_track[1])
    else:
        tap = draw.pcell("ptap1", w=draw.um(draw.snap(tap_right - tap_left)), l="1u")
        top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(tap_left, row.tap_y))))
        x0, x1 = spine_x["sub"]
        wire(METAL1, "sub", x0, row.tap_y + 0.1, tap_left + 1.0, row.tap_y + 0.9)
        stack(METAL1, METAL4, x0, row.tap_y + 0.1, x1, row.tap_y + 0.9)
        routed.append((METAL3, "sub", db.DBox(x0, row.tap_y + 0.1, x1, row.tap_y + 0.9)))
        spine_span.setdefault("sub", []).append((row.tap_y + 0.1, row.tap_y + 0.9))

    # tracks: power ones up to Metal5, the others to their spines
    for net, entries in row.tracks.items():
        for y0, y1, _ in entries:
            if net == row.power:
                left = row.x0 - 2.0 if row.kind == "pmos" else row.x0
                right = whole + 5.0 if row is return_row else row.x1
                wire(METAL3, net, left, y0, right, y1)
                stack(METAL3, METAL5, row.x0, y0, right, y1)
                continue
            x0, x1 = spine_x[net]
            wire(METAL3, net, min(x0, row.x0), y0, max(x1, row.x1), y1)
            vias(VIA3, x0, y0, x1, y1)
            spine_span.setdefault(net, []).append((y0, y1))

# resistor group, bottom right
resistor_y = EDGE + 6.5
channel = {"return4": EDGE + 2.0, "gate_low": EDGE + 3.2, "drive_source": EDGE + 4.4}
x = column_left
heads = {}
for index, (name, w, length, bottom_net, top_net) in enumerate(RESISTORS):
    cell = draw.pcell("rppd", w=draw.um(w), l=draw.um(length), b="0")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, resistor_y))))
    near = (x + 0.02, resistor_y - 0.43, x + w - 0.02, resistor_y - 0.13)
    far = (x + 0.02, resistor_y + length + 0.13, x + w - 0.02, resistor_y + length + 0.43)
    heads[name if name != "dummy" else f"dummy{index}"] = (near, far)
    x += w + RESISTOR_GAP
dummies = [name for name in heads if name.startswith("dummy")]


def head_via(head, net):
    vias(VIA1, *head, margin_x=0.06, margin_y=0.055)
    return wire(METAL2, net, *head)


def bridge(first, last, end):
    a, b = heads[first][end], heads[last][end]
    rect(METAL1, a[0], a[1], b[2], b[3])


def centre_of(head):
    return (head[0] + head[2]) / 2


# joined heads: return1 and return3 at the top, gate_low and return2 at the bottom
bridge("XRC1", "XRC2", 1)
bridge("XRC3", "XRC4", 1)
bridge("XRA", "XRC1", 0)
bridge("XRC2", "XRC3", 0)

# vss ends and the dummies straight up to the vss plate
for name in ["XRST"] + dummies:
    near = heads[name][0]
    stack(METAL1, METAL5, near[0], near[1] - 0.6, near[2], near[3] + 0.3)
for name in dummies:
    near, far = heads[name]
    head_via(far, "vss")
    wire(METAL2, "vss", near[0] + 0.2, near[1] - 0.6, near[2] - 0.2, far[3])

# drive_tap: the tops of XRS, XRST and XRB on Metal3
tap_y = resistor_y + 63.7 + 1.2
for name in ("XRS", "XRST", "XRB"):
    far = heads[name][1]
    head_via(far, "drive_tap")
    centre = centre_of(far)
    wire(METAL2, "drive_tap", centre - 0.3, far[1], centre + 0.3, tap_y + 0.6)
    vias(VIA2, centre - 0.3, tap_y, centre + 0.3, tap_y + 0.6, margin_x=0.055)
wire(METAL3, "drive_tap", centre_of(heads["XRS"][1]) - 0.3, tap_y, centre_of(heads["XRB"][1]) + 0.3, tap_y + 0.6)


def to_spine(net, x_from, y0, y1):
    x0, x1 = spine_x[net]
    wire(METAL2, net, x0, y0, x_from, y1)
    vias(VIA2, x0, y0, x1, y1)
    wire(METAL3, net, x0, y0, x1, y1)
    vias(VIA3, x0, y0, x1, y1)
    spine_span.setdefault(net, []).append((y0, y1))


# bottom ends to their spines, each on its own Metal2 level
for name, net in (("XRC4", "return4"), ("XRA", "gate_low"), ("XRS", "drive_source")):
    near = heads[name][0]
    head_via(near, net)
    centre = centre_of(near)
    level = channel[net]
    wire(METAL2, net, centre - 0.3, level, centre + 0.3, near[3])
    to_spine(net, centre + 0.3, level, level + 0.6)

# gate_high from XRA's top over the group
far = heads["XRA"][1]
head_via(far, "gate_high")
centre = centre_of(far)
gate_high_y = resistor_y + 98.2 + 1.5
wire(METAL2, "gate_high", centre - 0.3, far[1], centre + 0.3, gate_high_y + 0.6)
to_spine("gate_high", centre + 0.3, gate_high_y, gate_high_y + 0.6)

# decoupling above the resistors: XCU on vss, XCP on vdd
cap_w = 20.0
caps = {"XCU": ("unit", resistor_y + 98.2 + 4.0), "XCP": ("pgate", block_top - EDGE - cap_w - 1.5)}
cap_x = column_left + 0.6
for name, (plate, y0) in caps.items():
    cell = draw.pcell("cmim", w=draw.um(cap_w), l=draw.um(cap_w))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(cap_x, y0))))
    # top plate: TopMetal1 out to an island on the net's spine
    spans = spine_span[plate]
    island_y = min(max(y0 + cap_w / 2, min(a for a, _ in spans) + 3.0), max(b for _, b in spans) - 3.0)
    sx0, sx1 = spine_x[plate]
    centre = (sx0 + sx1) / 2
    island = (centre - 1.5, island_y - 1.5, centre + 1.5, island_y + 1.5)
    wire(METAL5, plate, *island)
    vias(VIA4, sx0, island[1], sx1, island[3])
    for column in range(2):
        for step in range(2):
            vx, vy = centre - 0.63 + column * 0.84, island_y - 0.63 + step * 0.84
            rect(TOPVIA1, vx, vy, vx + 0.42, vy + 0.42)
    plate_left, plate_right = cap_x + 0.55, cap_x + cap_w - 0.55
    rect(TOPMETAL1, island[0] - 0.5, island_y - 1.5, plate_right, island_y + 1.5)
    if island_y - 1.5 < y0 + 0.55 or island_y + 1.5 > y0 + cap_w - 0.55:
        rect(TOPMETAL1, plate_left, min(island_y - 1.5, y0 + 0.55), plate_left + 3.0, max(island_y + 1.5, y0 + cap_w - 0.55))

# spines
for net, spans in spine_span.items():
    x0, x1 = spine_x[net]
    y0, y1 = min(a for a, _ in spans), max(b for _, b in spans)
    if net in trim_nets:
        y1 = block_top
    if net == "sub":
        # The taps join vss at this one point under the pin, so no device current flows in them.
        y0 = 0.0
        vias(VIA4, x0, 0.3, x1, EDGE - 0.3)
    wire(METAL4, net, x0, y0, x1, y1)

# vss: the bottom edge, teeth over the NMOS rows and a plate under the
# resistors and XCU; vdd: the top edge, teeth over the PMOS rows and XCP's plate
nmos_rows = [row for row in rows if row.kind == "nmos"]
pmos_rows = [row for row in rows if row.kind == "pmos"]
wire(METAL5, "vss", 0.0, 0.0, block_right, EDGE)
wire(METAL5, "vdd", 0.0, block_top - EDGE, block_right, block_top)
# The switch row has no vss track, so the vss teeth stop below it and leave o1 uncovered.
vss_top = max(row.top for row in nmos_rows if row.name != "switches")
vdd_bottom = min(row.base for row in pmos_rows)
for x0, x1 in teeth:
    wire(METAL5, "vss", x0, 0.0, x1, vss_top)
    if x0 < whole:
        wire(METAL5, "vdd", x0, vdd_bottom, x1, notch[0])
        wire(METAL5, "vdd", x0, notch[1], x1, block_top)
    else:
        wire(METAL5, "vdd", x0, vdd_bottom, x1, block_top)
wire(METAL5, "vss", column_left - 0.5, 0.0, column_right + 0.5, caps["XCU"][1] + cap_w + 0.6)
wire(METAL5, "vdd", column_left - 0.5, caps["XCP"][1] - 0.6, column_right + 0.5, block_top)

# pins: vbn, vbc, pd, o1p and o1n on the left edge, the trim code on the top edge
for net in pin_nets:
    y0, y1 = sorted(spine_span[net])[-1]
    wire(METAL3, net, 0.0, y0, spine_x[net][1], y1)
    label(METAL3, net, 0.5, (y0 + y1) / 2)
for net in trim_nets:
    x0, x1 = spine_x[net]
    label(METAL4, net, (x0 + x1) / 2, block_top - 0.5)
label(METAL5, "vdd", block_right / 2, block_top - 0.5)
label(METAL5, "vss", block_right / 2, 0.5)


# short check: routed shapes of two nets on one layer closer than 0.21 um
def shorts():
    found = []
    for layer in {layer for layer, _, _ in routed}:
        regions = {}
        for shape_layer, net, box in routed:
            if shape_layer == layer:
                grown = db.DBox(box.left - 0.1, box.bottom - 0.1, box.right + 0.1, box.top + 0.1)
                regions.setdefault(net, db.Region()).insert(db.Box.from_dbox(grown * (1 / layout.dbu)))
        nets = sorted(regions)
        for index, first in enumerate(nets):
            for second in nets[index + 1:]:
                overlap = regions[first] & regions[second]
                if not overlap.is_empty():
                    box = overlap.bbox()
                    found.append(f"{layer}: {first} and {second} near ({box.left / 1000:.2f}, {box.bottom / 1000:.2f})")
    return found


problems = shorts()
if problems:
    for problem in problems[:30]:
        print("short:", problem)
    raise RuntimeError(f"{len(problems)} shorts between routed nets")

draw.write(OUTPUT)
