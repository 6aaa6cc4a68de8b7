# Drawing helpers shared by the block scripts: PCell cache, rectangles, via arrays, labels
import os

import klayout.db as db

ACTIV, GATPOLY, CONT, METAL1, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (31, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
VIA4, METAL5 = (66, 0), (67, 0)
LABEL = 25
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
CUTS = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4}

# kit MOS PCells: finger pitch l + 0.38, strips 0.07 in from the active edge
FINGER_SPACE = 0.38
STRIP_INSET = 0.07
STRIP_W = 0.16
GATE_INSET = 0.34

layout = None
top = None
pcells = {}


def start(name):
    """A new layout with one top cell; every helper below draws into it."""
    global layout, top
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    pcells.clear()
    return layout, top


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


def device_width(l, ng):
    return ng * (l + FINGER_SPACE) + 2 * STRIP_INSET + STRIP_W


def place(cell, x, y, mirror=False):
    trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def rect(layer, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layout.layer(*layer)).insert(box)
    return box


def vias(layer, x0, y0, x1, y1, margin_x=0.06, margin_y=0.06):
    """A centred via array filling a box; returns the number of cuts."""
    # Spacing 0.30 keeps arrays clear of the wider rule for large via arrays.
    size, space = (0.16, 0.18) if layer == CONT else (0.19, 0.30)
    x0, x1, y0, y1 = min(x0, x1) + margin_x, max(x0, x1) - margin_x, min(y0, y1) + margin_y, max(y0, y1) - margin_y
    if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        raise RuntimeError(f"no room for a via on {layer} at ({x0:.3f}, {y0:.3f})")
    columns = int((x1 - x0 - size) / (size + space) + 1e-6) + 1
    rows = int((y1 - y0 - size) / (size + space) + 1e-6) + 1
    left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * (size + space), bottom + row * (size + space)
            rect(layer, x, y, x + size, y + size)
    return columns * rows


def stack(lower, upper, x0, y0, x1, y1):
    """Via arrays and metal pads from one metal up to another over the same box; returns the fewest cuts a level."""
    fewest = None
    for metal in METALS[METALS.index(lower):METALS.index(upper)]:
        rect(metal, x0, y0, x1, y1)
        cuts = vias(CUTS[metal], x0, y0, x1, y1)
        fewest = cuts if fewest is None else min(fewest, cuts)
    rect(upper, x0, y0, x1, y1)
    return fewest


def label(layer, text, x, y):
    top.shapes(layout.layer(layer[0], LABEL)).insert(db.DText(text, snap(x), snap(y)))


def pin(layer, text, x0, y0, x1, y1):
    """A port: its metal and its label at the box's centre."""
    box = rect(layer, x0, y0, x1, y1)
    label(layer, text, (x0 + x1) / 2, (y0 + y1) / 2)
    return box


class Half:
    """One row of a mirrored pair of rows; local y grows from the shared middle line towards the row."""

    def __init__(self, middle_y, sign):
        self.middle_y, self.sign = middle_y, sign

    def y(self, local):
        return self.middle_y + self.sign * local

    def rect(self, layer, x0, y0, x1, y1):
        return rect(layer, x0, self.y(y0), x1, self.y(y1))

    def vias(self, layer, x0, y0, x1, y1, **margins):
        return vias(layer, x0, self.y(y0), x1, self.y(y1), **margins)

    def place(self, cell, x, y, flip=False):
        """A PCell with its origin at local (x, y); flip turns it end for end."""
        if flip:
            rotation = db.DTrans.M90 if self.sign > 0 else db.DTrans.R180
            trans = db.DTrans(rotation, db.DVector(snap(x + cell.dbbox().width()), snap(self.y(y))))
        else:
            trans = db.DTrans(db.DTrans.R0 if self.sign > 0 else db.DTrans.M0, db.DVector(snap(x), snap(self.y(y))))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))


def gate_strap(half, x, l, ng, bar_x, base):
    """Poly from each finger down to a contacted bar 0.5 to 0.8 um below the row (local y)."""
    gate_bar = (base - 0.8, base - 0.5)
    for k in range(ng):
        centre = x + GATE_INSET + k * (l + FINGER_SPACE) + l / 2
        half.rect(GATPOLY, centre - l / 2, gate_bar[1] - 0.05, centre + l / 2, base - 0.1)
        half.rect(CONT, centre - 0.08, gate_bar[0] + 0.07, centre + 0.08, gate_bar[0] + 0.23)
    half.rect(GATPOLY, bar_x[0], gate_bar[0], bar_x[1], gate_bar[1])
    half.rect(METAL1, bar_x[0], gate_bar[0], bar_x[1], gate_bar[1])


def mos(half, x, w, l, ng, drain_bus, gate_bus, row_y, middle_top, drain_strip=STRIP_W, drain_steps=None,
        drain_metal2=False, source_strip=0.21, drain_stub=0.3, dummy=False):
    """One nmos PCell with its gate strap, drain bar and stubs to the buses (local y).

    The fingers start at row_y, and the sources drop to a middle bus that
    reaches middle_top either side of the half's middle line.
    """
    device = pcell("nmos", w=um(w), l=um(l), ng=str(ng))
    pitch = l + FINGER_SPACE
    if abs(device.dbbox().width() - device_width(l, ng)) > 1e-6:
        raise RuntimeError(f"nmos w={w} l={l} ng={ng} is not drawn at the expected finger pitch")
    half.place(device, x, row_y)
    base = row_y
    gate_bar = (base - 0.8, base - 0.5)
    strips = [x + STRIP_INSET + k * pitch for k in range(ng + 1)]
    centres = [x + GATE_INSET + k * pitch + l / 2 for k in range(ng)]
    drains = strips[1::2]
    top_of_fingers = base + w / ng
    bar_x = (strips[0], strips[-1] + STRIP_W) if dummy else (centres[0] - 0.15, centres[-1] + 0.15)
    gate_strap(half, x, l, ng, bar_x, base)

    # drain bar
    bar = (top_of_fingers + 0.55, top_of_fingers + 0.95)
    steps = drain_steps or ((drain_strip, w / ng),)
    widen = (max(width for width, _ in steps) - STRIP_W) / 2
    first, last = (strips[0], strips[-1]) if dummy else (drains[0] - widen, drains[-1] + widen)
    half.rect(METAL1, first, bar[0], last + STRIP_W, bar[1])

    if dummy:
        # LVS drops a device whose drain, gate and source share one net, so the
        # dummies tie all three to the substrate strip and stay out of the schematic.
        for strip in strips:
            half.rect(METAL1, strip, gate_bar[1] - 0.1, strip + STRIP_W, bar[0] + 0.05)
        middle = (bar_x[0] + bar_x[1]) / 2
        half.rect(METAL1, middle - 0.2, 0.2, middle + 0.2, gate_bar[0] + 0.05)
        return

    # A drain strip gathers its fingers' current towards the bar, so it widens in
    # steps towards the top, which keeps the extra drain-to-source capacitance small.
    for strip in drains:
        for width, length in steps:
            grow = (width - STRIP_W) / 2
            half.rect(METAL1, strip - grow, top_of_fingers - length, strip + STRIP_W + grow, bar[0] + 0.05)
        if drain_metal2:
            half.vias(VIA1, strip - widen, base + 0.24, strip + STRIP_W + widen, top_of_fingers - 0.24, margin_x=0.01)
            half.rect(METAL2, strip - 0.07, base + 0.2, strip + STRIP_W + 0.07, bar[1])
    half.vias(VIA1, first, bar[0], last + STRIP_W, bar[1])
    half.rect(METAL2, first, bar[0], last + STRIP_W, bar[1])

    # sources down to the middle bus, widened for Via1
    for strip in strips[0::2]:
        left, right = strip + STRIP_W / 2 - source_strip / 2, strip + STRIP_W / 2 + source_strip / 2
        half.rect(METAL1, left, base, right, top_of_fingers)
        half.vias(VIA1, left, base + 0.24, right, top_of_fingers - 0.24, margin_x=0.01)
        half.rect(METAL2, left, -middle_top, right, top_of_fingers - 0.2)
        half.vias(VIA2, left, -middle_top, right, middle_top, margin_x=0.01)

    # gate and drain stubs over the drain columns
    for strip in drains:
        centre = strip + STRIP_W / 2
        half.vias(VIA1, centre - 0.15, gate_bar[0], centre + 0.15, gate_bar[1], margin_x=0.055, margin_y=0.055)
        half.rect(METAL2, centre - 0.15, gate_bus[0], centre + 0.15, gate_bar[1])
        half.vias(VIA2, centre - 0.15, gate_bus[0], centre + 0.15, gate_bus[1], margin_x=0.055)
        half.rect(METAL2, centre - drain_stub / 2, bar[0], centre + drain_stub / 2, drain_bus[1])
        half.vias(VIA2, centre - drain_stub / 2, drain_bus[0], centre + drain_stub / 2, drain_bus[1], margin_x=0.055)


def write(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"{path}: {box.width():.2f} x {box.height():.2f} um")
    return box
