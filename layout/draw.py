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


def write(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"{path}: {box.width():.2f} x {box.height():.2f} um")
    return box
