# quoterm_cmfb layout from the kit's SG13_dev PCells
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, VIA1, VIA2, VIA3, VIA4  # noqa: E402

import klayout.db as db  # noqa: E402

OUTPUT = globals().get("output") or "build/gds/quoterm_cmfb.gds"

TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)

# rows, channels and spines (um)
# pSD reaches 0.18 um past a PMOS or a resistor, and its spacing is 0.31 um
DEVICE_GAP = {"n": 0.6, "p": 0.7, "r": 1.0}
TAP_DROP = 2.2
CHANNEL_MARGIN = 0.8
TRACK_SPACE = 0.3
SIGNAL_TRACK = 0.4
POWER_TRACK = 1.0
SIGNAL_SPINE = 0.8
POWER_SPINE = 2.0
SPINE_SPACE = 0.4
SIDE_MARGIN = 1.5
STRAP = 3.0
PLATE_LEAD = 2.0


def mos(name, kind, w, l, ng, d, g, s):
    return dict(type="mos", name=name, cell=kind, w=w, l=l, ng=ng, nets=dict(d=d, g=g, s=s))


def dummy(kind, w, l, ng):
    net = "vss" if kind == "nmos" else "vdd"
    return mos("dummy", kind, w, l, ng, net, net, net)


def res(name, kind, w, l, bottom, top, rotate=False):
    return dict(type="res", name=name, cell=kind, w=w, l=l, nets=(bottom, top), rotate=rotate)


class Block:
    """Rows of devices with a routing channel above and below each row.

    Source and drain strips rise on Metal2 to Metal3 tracks in the channel
    above their row; gate bars and lower resistor heads drop to the channel
    below. A Metal4 jumper among a net's stubs joins its tracks in different
    channels; vdd, vss and the MIMs' top plates have spines at the left.
    """

    def __init__(self, name, rows, pins, links=(), caps=(), probes=()):
        self.name, self.rows, self.pins, self.links, self.caps = name, rows, pins, set(links), caps
        self.probes = probes
        draw.start(name)
        self.shapes, self.track_ends, self.spine_reach, self.cap_plan = {}, {}, {}, []

    def own(self, net, layer, box):
        self.shapes.setdefault(layer, {}).setdefault(net, []).append(draw.rect(layer, *box))

    # device geometry, relative to the item's left edge and its row's base

    def item_width(self, item):
        if item["type"] == "mos":
            return draw.device_width(item["l"], item["ng"])
        return item["l"] + 1.22 if item["rotate"] else item["w"] + 0.4

    def item_height(self, item):
        if item["type"] == "mos":
            return item["w"] / item["ng"]
        return item["w"] + 0.4 if item["rotate"] else item["l"] + 0.61

    def resistor(self, item, x, base):
        cell = draw.pcell(item["cell"], w=draw.um(item["w"]), l=draw.um(item["l"]), b="0")
        if item["rotate"]:
            trans = db.DTrans(db.DTrans.R90, db.DVector(draw.snap(x + item["l"] + 0.61), draw.snap(base + 0.2)))
        else:
            trans = db.DTrans(db.DVector(draw.snap(x + 0.2), draw.snap(base)))
        heads = []
        for polygon in db.Region(cell.begin_shapes_rec(draw.layout.layer(*METAL1))).merged().each():
            heads.append(polygon.bbox().to_dtype(draw.layout.dbu).transformed(trans))
        heads.sort(key=lambda box: (box.bottom, box.left))
        if item["rotate"]:
            heads.sort(key=lambda box: box.left)
        return cell, trans, heads

    def terminals(self, item, x):
        """Every stub of one item: net, x range, up or down, and the y where it leaves the item."""
        found = []
        if item["name"] == "dummy":
            return found
        if item["type"] == "mos":
            pitch = item["l"] + draw.FINGER_SPACE
            for k in range(item["ng"] + 1):
                left = x + draw.STRIP_INSET + k * pitch - 0.025
                found.append((item["nets"]["s" if k % 2 == 0 else "d"], left, left + 0.21, "up", 0.0))
            middle = x + draw.GATE_INSET + (item["ng"] - 1) * pitch / 2 + item["l"] / 2
            found.append((item["nets"]["g"], middle - 0.15, middle + 0.15, "down", -0.5))
            return found
        _, _, heads = self.resistor(item, x, 0.0)
        for head, net in zip(heads, item["nets"]):
            if net in self.links:
                continue
            up = item["rotate"] or head.bottom > 0
            found.append((net, head.left, head.right, "up" if up else "down", head.bottom if up else head.top))
        return found

    # floorplan

    def plan(self):
        widths = [sum(self.item_width(item) for item in row["items"]) + DEVICE_GAP[row["kind"]] * (len(row["items"]) - 1)
                  for row in self.rows]
        self.rows_width = max(widths)
        local = []
        for row, width in zip(self.rows, widths):
            x, placed = (self.rows_width - width) / 2, []
            for item in row["items"]:
                placed.append((item, x))
                x += self.item_width(item) + DEVICE_GAP[row["kind"]]
            local.append(placed)

        # tracks in each channel (channel i lies below row i): rising stubs
        # land on the lower tracks, falling ones on the upper, so no two cross
        channel_nets = [dict() for _ in range(len(self.rows) + 1)]
        centres = {}
        for index, placed in enumerate(local):
            for item, x in placed:
                for net, x0, x1, way, _ in self.terminals(item, x):
                    channel = index + 1 if way == "up" else index
                    channel_nets[channel].setdefault(net, set()).add(way)
                    centres.setdefault(net, []).append((x0 + x1) / 2)
        channels_of = {}
        for channel, nets in enumerate(channel_nets):
            for net, ways in nets.items():
                for way in ways:
                    channels_of.setdefault(net, []).append((channel, way))

        # spines at the left for the supplies and the MIMs' top plates, vss
        # outermost and vdd next to the rows
        spined = [net for net in channels_of if net in ("vdd", "vss") or net in [cap[0] for cap in self.caps]]
        spined.sort(key=lambda net: (net != "vss", net == "vdd", net))
        self.spine_x, x = {}, 1.0 + SIDE_MARGIN
        for net in spined:
            width = POWER_SPINE if net in ("vdd", "vss") else SIGNAL_SPINE
            self.spine_x[net] = (x, x + width)
            x += width + SPINE_SPACE
        self.rows_left = x - SPINE_SPACE + SIDE_MARGIN + 1.0

        # Any other net in several channels gets a short Metal4 jumper among
        # its own stubs, which keeps its tracks and its capacitance short.
        taken = []
        for net in sorted(channels_of, key=lambda net: -len(channels_of[net])):
            if net in self.spine_x or len(channels_of[net]) < 2:
                continue
            spread = sorted(centres[net])
            middle = spread[len(spread) // 2]
            candidates = sorted((middle + 0.1 * step for step in range(-400, 401)), key=lambda c: abs(c - middle))
            for centre in candidates:
                box = (centre - SIGNAL_SPINE / 2, centre + SIGNAL_SPINE / 2)
                if box[0] > 0 and box[1] < self.rows_width and all(
                        box[1] + SPINE_SPACE <= other[0] or box[0] >= other[1] + SPINE_SPACE for other in taken):
                    taken.append(box)
                    self.spine_x[net] = (box[0] + self.rows_left, box[1] + self.rows_left)
                    break
            else:
                raise RuntimeError(f"no room for a jumper on {net}")
        self.right = self.rows_left + self.rows_width + SIDE_MARGIN + 1.0

        # vertical stack: channel, row, channel, ...
        y = 1.0 + CHANNEL_MARGIN + 0.5
        self.track_y, self.bases = {}, []
        for channel, nets in enumerate(channel_nets):
            order = sorted(((way, net) for net, ways in nets.items() for way in ways),
                           key=lambda pair: (pair[0] == "down", pair[1]))
            for way, net in order:
                width = POWER_TRACK if net in ("vdd", "vss") else SIGNAL_TRACK
                self.track_y[net, (channel, way)] = (y, y + width)
                y += width + TRACK_SPACE
            if channel == len(self.rows):
                break
            base = y + CHANNEL_MARGIN + TAP_DROP
            self.bases.append(base)
            height = max(self.item_height(item) for item in self.rows[channel]["items"])
            y = base + height + CHANNEL_MARGIN + 0.5
        self.top_y = y + CHANNEL_MARGIN
        self.local = local
        self.channels_of = channels_of

    # drawing

    def draw_mos(self, item, x, base):
        w, l, ng = item["w"], item["l"], item["ng"]
        finger = w / ng
        device = draw.pcell(item["cell"], w=draw.um(w), l=draw.um(l), ng=str(ng))
        expected = draw.device_width(l, ng) + (0.62 if item["cell"] == "pmos" else 0.0)
        if abs(device.dbbox().width() - expected) > 1e-6:
            raise RuntimeError(f"{item['name']} is not drawn at the expected finger pitch")
        draw.place(device, x, base)
        pitch = l + draw.FINGER_SPACE
        is_dummy = item["name"] == "dummy"
        for k in range(ng + 1):
            left = x + draw.STRIP_INSET + k * pitch - 0.025
            net = item["nets"]["s" if k % 2 == 0 else "d"]
            self.own(net, METAL1, (left, base - (0.55 if is_dummy else 0.0), left + 0.21, base + finger))
            if not is_dummy:
                draw.vias(VIA1, left, base, left + 0.21, base + finger, margin_x=0.01, margin_y=0.05)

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
            # A dummy's strips and gate join its row's tap, so LVS drops it.
            strips = (x + draw.STRIP_INSET - 0.025, x + draw.STRIP_INSET + ng * pitch + 0.185)
            self.own(item["nets"]["g"], METAL1, (strips[0], bar[0], strips[1], bar[1]))
            self.own(item["nets"]["g"], METAL1, (middle - 0.2, base - TAP_DROP + 0.5, middle + 0.2, bar[0] + 0.05))
            return
        self.own(item["nets"]["g"], METAL1, (span[0], bar[0], span[1], bar[1]))
        draw.vias(VIA1, middle - 0.15, bar[0], middle + 0.15, bar[1], margin_x=0.055, margin_y=0.055)

    def draw_res(self, item, x, base):
        cell, trans, heads = self.resistor(item, x, base)
        draw.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        if item["name"] == "dummy":
            # both heads and the body tied to the row's tap
            low, high = heads[0], heads[-1]
            self.own("vss", METAL1, (low.left, base - TAP_DROP + 0.5, low.right, high.top))
            return heads
        for head, net in zip(heads, item["nets"]):
            self.own(net, METAL1, (head.left, head.bottom, head.right, head.top))
            if net not in self.links:
                margin_x, margin_y = (min(0.055, (head.width() - 0.19) / 2), min(0.055, (head.height() - 0.19) / 2))
                draw.vias(VIA1, head.left, head.bottom, head.right, head.top, margin_x=margin_x, margin_y=margin_y)
                self.own(net, METAL2, (head.left, head.bottom - 0.05, head.right, head.top + 0.05))
        return heads

    def draw(self):
        x_shift = self.rows_left
        link_heads = {}
        for index, (row, placed) in enumerate(zip(self.rows, self.local)):
            base = self.bases[index]
            for item, x in placed:
                if item["type"] == "mos":
                    self.draw_mos(item, x + x_shift, base)
                else:
                    heads = self.draw_res(item, x + x_shift, base)
                    for head, net in zip(heads, item["nets"]):
                        if net in self.links:
                            link_heads.setdefault(net, []).append(head)
                for net, x0, x1, way, start in self.terminals(item, x + x_shift):
                    channel = (index + 1, way) if way == "up" else (index, way)
                    low, high = self.track_y[net, channel]
                    if way == "up":
                        self.own(net, METAL2, (x0, base + start, x1, high))
                    else:
                        self.own(net, METAL2, (x0, low, x1, base + start))
                    draw.vias(VIA2, x0, low, x1, high, margin_x=0.01)
                    self.track_ends.setdefault((net, channel), []).extend([x0, x1])
            self.draw_tap(row, placed, base)

        # heads joined on Metal1 where a net has no other terminal
        for net, heads in link_heads.items():
            first, last = min(heads, key=lambda box: box.left), max(heads, key=lambda box: box.right)
            self.own(net, METAL1, (first.left, first.bottom, last.right, first.top))

        self.draw_tracks()
        self.draw_ring_and_power()
        self.draw_caps()
        self.draw_pins()
        self.check_spacing()

    def draw_tap(self, row, placed, base):
        left = self.rows_left + placed[0][1]
        last_item, last_x = placed[-1]
        right = self.rows_left + last_x + self.item_width(last_item)
        tap_y = base - TAP_DROP
        if row["kind"] == "p":
            tap = draw.pcell("ntap1", w=draw.um(draw.snap(right - left)), l="1u")
            draw.place(tap, left, tap_y)
            height = max(self.item_height(item) for item in row["items"])
            draw.rect(NWELL, left - 0.31, tap_y - 0.24, right + 0.31, base + height + 0.31)
            spine = self.spine_x["vdd"]
            self.own("vdd", METAL1, (spine[0], tap_y + 0.08, left + 1.0, tap_y + 0.92))
            draw.stack(METAL1, METAL4, spine[0], tap_y + 0.08, spine[1], tap_y + 0.92)
            self.spine_reach.setdefault("vdd", []).append(tap_y + 0.5)
        else:
            tap = draw.pcell("ptap1", w=draw.um(draw.snap(right - left)), l="1u")
            draw.place(tap, left, tap_y)
            self.own("vss", METAL1, (0.5, tap_y + 0.08, self.right - 0.5, tap_y + 0.92))

    def draw_tracks(self):
        for (net, channel), (low, high) in self.track_y.items():
            ends = self.track_ends.get((net, channel), [])
            x0, x1 = min(ends), max(ends)
            if net in self.spine_x:
                # past the spine, for Via3's end cap
                x0, x1 = min(x0, self.spine_x[net][0] - 0.1), max(x1, self.spine_x[net][1] + 0.1)
                self.spine_reach.setdefault(net, []).extend([low, high])
            self.own(net, METAL3, (x0, low, x1, high))
        for net, (x0, x1) in self.spine_x.items():
            reach = self.spine_reach.get(net, [])
            if net == "vss":
                reach = reach + [0.3]
            if net == "vdd":
                reach = reach + [self.top_y + 0.7]
            reach += [cap["island"][1] + sign * 0.75 for cap in self.cap_plan if cap["net"] == net for sign in (-1, 1)]
            self.own(net, METAL4, (x0, min(reach), x1, max(reach)))
            for (track_net, channel), (low, high) in self.track_y.items():
                if track_net == net:
                    draw.vias(VIA3, x0, low, x1, high)

    def draw_ring_and_power(self):
        width, top = self.right, self.top_y
        # substrate ring, joined to vss at one point under the vss pin
        for y in (0.0, top):
            draw.place(draw.pcell("ptap1", w=draw.um(draw.snap(width)), l="1u"), 0.0, y)
        for x in (0.0, width - 1.0):
            draw.place(draw.pcell("ptap1", w="1u", l=draw.um(draw.snap(top - 2.0))), x, 1.5)
            draw.rect(METAL1, x + 0.08, 0.8, x + 0.92, 1.9)
            draw.rect(METAL1, x + 0.08, top - 0.9, x + 0.92, top + 0.2)
        self.own("vss", METAL1, (0.5, 0.08, width - 0.5, 0.92))
        middle = self.rows_left + self.rows_width / 2
        draw.stack(METAL1, METAL5, middle - 1.5, 0.08, middle + 1.5, 0.92)

        # supply straps on Metal5 along the edges
        self.vss_strap = (0.0, 0.0, width, STRAP)
        self.vdd_strap = (0.0, top + 1.0 - STRAP, width, top + 1.0)
        draw.rect(METAL5, *self.vss_strap)
        draw.rect(METAL5, *self.vdd_strap)
        x0, x1 = self.spine_x["vss"]
        draw.vias(VIA4, x0, 0.3, x1, STRAP)
        x0, x1 = self.spine_x["vdd"]
        draw.vias(VIA4, x0, self.vdd_strap[1], x1, top + 0.7)

    def plan_caps(self):
        """Each MIM sits on its bottom net's strap; its top plate leads to an island over its spine."""
        for net, bottom_net, size, x in self.caps:
            left = self.rows_left + x
            if bottom_net == "vss":
                mim_y = 0.6
                island_y = STRAP + 2.0
            else:
                mim_y = self.top_y + 1.0 - 0.6 - size
                island_y = self.top_y + 1.0 - STRAP - 2.0
            self.cap_plan.append(dict(net=net, bottom=bottom_net, size=size, mim=(left, mim_y),
                                      island=(sum(self.spine_x[net]) / 2, island_y)))

    def draw_caps(self):
        for cap in self.cap_plan:
            left, mim_y = cap["mim"]
            size = cap["size"]
            draw.place(draw.pcell("cmim", w=draw.um(size), l=draw.um(size)), left, mim_y)
            draw.rect(METAL5, left - 0.6, mim_y - 0.6, left + size + 0.6, mim_y + size + 0.6)
            if cap["bottom"] == "vss":
                draw.rect(METAL5, left - 0.6, 0.0, left + size + 0.6, mim_y)
            else:
                draw.rect(METAL5, left - 0.6, mim_y + size, left + size + 0.6, self.top_y + 1.0)
            centre_x, island_y = cap["island"]
            x0, x1 = self.spine_x[cap["net"]]
            draw.rect(METAL5, x0 - 0.45, island_y - 0.75, x1 + 0.45, island_y + 0.75)
            draw.vias(VIA4, x0, island_y - 0.75, x1, island_y + 0.75)
            draw.rect(TOPVIA1, centre_x - 0.21, island_y - 0.21, centre_x + 0.21, island_y + 0.21)
            lead = PLATE_LEAD / 2
            plate_x = left + size / 2
            draw.rect(TOPMETAL1, centre_x - lead, island_y - lead, plate_x + lead, island_y + lead)
            draw.rect(TOPMETAL1, plate_x - lead, min(island_y, mim_y + 1), plate_x + lead, max(island_y, mim_y + size - 1))

    def draw_pins(self):
        for net, side in self.pins.items():
            channel = min(self.channels_of[net])
            low, high = self.track_y[net, channel]
            edge = 0.0 if side == "left" else self.right
            ends = self.track_ends[net, channel]
            reach = min(ends + [self.spine_x.get(net, (1e9,))[0]]) if side == "left" else max(ends)
            self.own(net, METAL3, (edge, low, reach, high))
            draw.label(METAL3, net, edge + (0.5 if side == "left" else -0.5), (low + high) / 2)
        for net in self.probes:
            key = min(self.channels_of[net])
            low, high = self.track_y[net, key]
            ends = self.track_ends[net, key]
            draw.label(METAL3, net, (min(ends) + max(ends)) / 2, (low + high) / 2)
        draw.label(METAL5, "vss", self.right / 2, 1.0)
        draw.label(METAL5, "vdd", self.right / 2, self.top_y)

    def check_spacing(self):
        """Shapes of different nets on one metal must keep the metal's spacing."""
        space = {METAL1: 0.18, METAL2: 0.21, METAL3: 0.21, METAL4: 0.21}
        dbu = draw.layout.dbu
        for layer, nets in self.shapes.items():
            regions = {net: db.Region([db.Box(box.left / dbu, box.bottom / dbu, box.right / dbu, box.top / dbu)
                                       for box in boxes]).merged() for net, boxes in nets.items()}
            grow = int(space[layer] / dbu) - 1
            for net, region in regions.items():
                for other, other_region in regions.items():
                    if other <= net:
                        continue
                    if not (region.sized(grow) & other_region).is_empty():
                        raise RuntimeError(f"{net} and {other} too close on layer {layer}")


def build(block):
    block.plan_caps()
    block.draw()
    return draw.write(OUTPUT)


# sizes from spice/quoterm_cmfb.spice (um)
rows = [
    dict(kind="n", items=[
        mos("XPDN", "nmos", 0.5, 2.0, 1, "pd_n", "pd", "vss"),
        mos("XPBN", "nmos", 0.5, 0.13, 1, "pd_on", "pd_n", "vss"),
        mos("XMOFF", "nmos", 2.0, 0.13, 1, "vctl", "pd_on", "vss"),
        mos("XMN6", "nmos", 5.0, 1.0, 1, "vctl", "ret", "vss"),
        mos("XMN5", "nmos", 5.0, 1.0, 1, "ret", "ret", "vss"),
        # input pair: each device split into its two fingers, ABBA about one centre
        dummy("nmos", 5.0, 0.25, 1),
        mos("XM1", "nmos", 5.0, 0.25, 1, "d1", "sense", "tail"),
        mos("XM2", "nmos", 5.0, 0.25, 1, "d2", "ref", "tail"),
        mos("XM2", "nmos", 5.0, 0.25, 1, "d2", "ref", "tail"),
        mos("XM1", "nmos", 5.0, 0.25, 1, "d1", "sense", "tail"),
        dummy("nmos", 5.0, 0.25, 1),
        mos("XMT", "nmos", 5.0, 0.5, 1, "tail", "vbn", "vss"),
        mos("XMR", "nmos", 5.0, 0.5, 1, "refs", "vbn", "vss"),
        mos("XMRC", "nmos", 5.0, 0.5, 1, "ref", "ref", "refs"),
    ]),
    dict(kind="p", items=[
        mos("XPDP", "pmos", 0.5, 2.0, 1, "pd_n", "pd", "vdd"),
        mos("XPBP", "pmos", 1.0, 0.13, 1, "pd_on", "pd_n", "vdd"),
        mos("XMRH", "pmos", 12.0, 0.13, 1, "ref_top", "pd_on", "vdd"),
        mos("XMP3", "pmos", 45.0, 0.18, 9, "vctl", "d1", "vdd"),
        mos("XMP1", "pmos", 15.0, 0.18, 3, "d1", "d1", "vdd"),
        mos("XMP2", "pmos", 15.0, 0.18, 3, "d2", "d2", "vdd"),
        mos("XMP4", "pmos", 45.0, 0.18, 9, "ret", "d2", "vdd"),
    ]),
    dict(kind="r", items=[
        # sense pair between dummies of its own length
        res("dummy", "rhigh", 1.0, 7.0, "vss", "vss"),
        res("XRSA", "rhigh", 1.0, 7.0, "o1p", "sense"),
        res("XRSB", "rhigh", 1.0, 7.0, "o1n", "sense"),
        res("dummy", "rhigh", 1.0, 7.0, "vss", "vss"),
        # reference string, segments joined head to head
        res("dummy", "rppd", 1.0, 2.615, "vss", "vss"),
        res("XRR1", "rppd", 1.0, 2.615, "ref_top", "ref1"),
        res("XRR2", "rppd", 1.0, 2.615, "ref2", "ref1"),
        res("XRR3", "rppd", 1.0, 2.615, "ref2", "ref3"),
        res("XRR4", "rppd", 1.0, 2.615, "ref4", "ref3"),
        res("XRR5", "rppd", 1.0, 2.615, "ref4", "ref5"),
        res("XRR6", "rppd", 1.0, 2.615, "ref6", "ref5"),
        res("XRR7", "rppd", 1.0, 2.615, "ref6", "ref7"),
        res("XRR8", "rppd", 1.0, 2.615, "ref", "ref7"),
        res("dummy", "rppd", 1.0, 2.615, "vss", "vss"),
    ]),
]
pins = {"o1p": "left", "o1n": "left", "vctl": "left", "vbn": "left", "pd": "left"}
links = [f"ref{k}" for k in range(1, 8)]
# ref is labelled for the benches' probe, which a layout fault keeps only where labelled
cmfb = Block("quoterm_cmfb", rows, pins, links, probes=["ref"])
cmfb.plan()
# XCC: 12 um a side on the vss strap, at the right of the rows
cmfb.caps = [("vctl", "vss", 12.0, cmfb.rows_width - 12.0)]
cmfb.plan()
build(cmfb)
