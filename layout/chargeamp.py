# ------------------------------------------------------------------------------
# chargeamp.py : charge amplifier layout, kit PCells placed by gdstk
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import gdstk

# ==============================================================================
# Devices of blocks/chargeamp.spice
# ==============================================================================
# A device is drawn as m * split units of width w / split, each a one-finger
# PCell. Units of one group share w and l, are interleaved about the group's
# centre and get one dummy at each end. Rows are stacked from the bottom, and
# a group named with /2 is folded into two rows of alternate units. The pair
# is split in four for an ABAB BABA centroid, the bottom mirror into 4 um
# units, and the reset switch into units no taller than the folding sources.
# The output NMOS stays one 16 um finger, because narrower fingers raise its
# VT and take the margin of XMG1 at 85 C with slow NMOS and fast PMOS.

DEVICES = [
    # name    type    drain   gate    source  w      l      m   split  row  group
    ("XMI2",  "nmos", "enb",  "en",   "VSS",  0.5,   0.13,  1,  1,     0,   "logic"),
    ("XME1",  "nmos", "ibn",  "enb",  "VSS",  0.5,   0.13,  1,  1,     0,   "logic"),
    ("XME4",  "nmos", "vbnc", "enb",  "VSS",  0.5,   0.13,  1,  1,     0,   "logic"),
    ("XMB7",  "nmos", "vbnc", "vbnc", "q2",   0.3,   8,     1,  1,     0,   "replica"),
    ("XMB8",  "nmos", "q2",   "vbnc", "VSS",  0.25,  31.1,  1,  1,     0,   "triode"),

    ("XMNB",  "nmos", "ibn",  "ibn",  "VSS",  1.5,   3,     4,  1,     1,   "mirror/2"),
    ("XMN0",  "nmos", "tail", "ibn",  "VSS",  1.5,   3,     35, 1,     1,   "mirror/2"),
    ("XMB1",  "nmos", "t1",   "ibn",  "VSS",  1.5,   3,     4,  1,     1,   "mirror/2"),
    ("XMB3",  "nmos", "vbpc", "ibn",  "VSS",  1.5,   3,     1,  1,     1,   "bias"),

    ("XMG3",  "nmos", "gd8",  "gd8",  "VSS",  0.3,   6,     1,  1,     2,   "boost"),
    ("XMG4",  "nmos", "g8",   "gd8",  "VSS",  0.3,   6,     1,  1,     2,   "boost"),
    ("XME5",  "nmos", "g8",   "enb",  "VSS",  0.5,   0.13,  1,  1,     2,   "off"),
    ("XM8",   "nmos", "out",  "g8",   "b2",   16,    0.5,   1,  1,     2,   "output"),
    ("XM9",   "nmos", "a",    "a",    "VSS",  8,     1,     1,  2,     2,   "sink"),
    ("XM10",  "nmos", "b2",   "a",    "VSS",  8,     1,     1,  2,     2,   "sink"),

    ("XMG1",  "pmos", "g8",   "b2",   "gs",   0.3,   3.5,   1,  1,     3,   "boost"),
    ("XMG2",  "pmos", "gd8",  "q2",   "gs",   0.3,   3.5,   1,  1,     3,   "boost"),
    ("XMG0",  "pmos", "gs",   "vbp",  "VDD",  2,     1,     1,  1,     3,   "tail"),
    ("XMB6",  "pmos", "vbnc", "vbp",  "VDD",  1,     1,     1,  1,     3,   "replica"),
    ("XM3",   "pmos", "f1",   "vbp",  "VDD",  6,     1,     21, 1,     3,   "source"),
    ("XM4",   "pmos", "f2",   "vbp",  "VDD",  6,     1,     21, 1,     3,   "source"),
    ("XMB2",  "pmos", "vbp",  "vbp",  "VDD",  6,     1,     2,  1,     3,   "source"),

    ("XMR2",  "pmos", "sum",  "rstb", "out",  10,    0.13,  1,  4,     4,   "reset"),
    ("XME6",  "pmos", "g6",   "en",   "VDD",  0.5,   0.13,  1,  1,     4,   "off"),
    ("XMH1",  "pmos", "g6",   "lf2",  "hs",   3,     1,     1,  1,     4,   "shifted"),
    ("XMH2",  "pmos", "gd6",  "lf1",  "hs",   3,     1,     1,  1,     4,   "shifted"),
    ("XM6",   "pmos", "out",  "g6",   "f2",   3,     0.25,  14, 1,     4,   "output"),
    ("XMH0",  "pmos", "hs",   "vbp",  "VDD",  2,     1,     1,  1,     4,   "tail"),
    ("XMI1",  "pmos", "enb",  "en",   "VDD",  0.5,   0.13,  1,  1,     4,   "logic"),
    ("XME2",  "pmos", "vbp",  "en",   "VDD",  0.5,   0.13,  1,  1,     4,   "logic"),
    ("XME3",  "pmos", "vbpc", "en",   "VDD",  0.5,   0.13,  1,  1,     4,   "logic"),
    ("XM5",   "pmos", "a",    "vbpc", "f1",   3,     0.5,   12, 1,     4,   "cascode"),
    ("XMB4",  "pmos", "vbpc", "vbpc", "q1",   1.5,   0.5,   1,  1,     4,   "replica"),
    ("XMB5",  "pmos", "q1",   "vbpc", "VDD",  0.74,  4.1,   1,  1,     4,   "triode"),

    ("XMR1",  "nmos", "sum",  "rst",  "out",  4,     0.13,  1,  2,     5,   "reset"),
    ("XMH3",  "nmos", "gd6",  "gd6",  "VSS",  0.3,   6,     1,  1,     5,   "boost"),
    ("XMH4",  "nmos", "g6",   "gd6",  "VSS",  0.3,   6,     1,  1,     5,   "boost"),
    ("XMF3",  "nmos", "lf2",  "ibn",  "VSS",  1,     2,     1,  1,     5,   "sink"),
    ("XMF4",  "nmos", "lf1",  "ibn",  "VSS",  1,     2,     1,  1,     5,   "sink"),
    ("XMF1",  "nmos", "VDD",  "f2",   "lf2",  0.3,   3,     1,  1,     5,   "follower"),
    ("XMF2",  "nmos", "VDD",  "f1",   "lf1",  0.3,   3,     1,  1,     5,   "follower"),
    ("XMBC",  "nmos", "vbp",  "inp",  "t1",   2.8,   0.8,   1,  1,     5,   "cascode"),
    ("XM1",   "nmos", "f1",   "inp",  "tail", 14,    0.8,   1,  4,     5,   "pair"),
    ("XM2",   "nmos", "f2",   "sum",  "tail", 14,    0.8,   1,  4,     5,   "pair"),
]

# Other capacitors, drawn above the rows
CAPS = [
    # name    top     bottom  w      l
    ("XCG8",  "g8",   "VSS",  5,     5),
]

# Feedback capacitor: 16 units between sum (top plate) and out
CF_UNITS = 16
CF_SIDE  = 18.24

PORTS = ["inp", "sum", "out", "rst", "rstb", "ibn", "en", "VDD", "VSS"]

# Boost loop and folding nodes, last first: their tracks lie next to the row
# and their spines next to the rows, because wiring on the boost nodes sets
# most of the light-load overshoot at slow_cold. The f1 and f2 sides are kept
# apart.
SENSITIVE = ["f1", "a", "gd8", "lf1", "gd6", "hs", "f2", "b2", "gs", "g8", "lf2", "g6"]

# ==============================================================================
# Layers and rules
# ==============================================================================

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
NWELL     = (31, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
TEXT_TYPE = 25
PIN_TYPE  = 2

VIA       = 0.19      # Via1 to Via4
TRACK     = 0.3       # Metal3 track and Metal4 spine width
PITCH     = 1.2       # track and spine pitch, wide to cut coupling between tracks
UNIT_GAP  = 0.3       # Activ gap inside a group, so that pSD and NWell merge
GROUP_GAP = 1.2       # Activ gap between groups
CAP_PITCH = 22.92     # 17.64 um TopMetal1 plates with 5.28 um gaps, room for a 1.8 um strap
STRAP     = 1.8       # TopMetal1 and Metal5 straps of the array
TOPVIA    = 0.42

# ==============================================================================
# Kit PCells
# ==============================================================================


def kit_library():
    kit = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
    sys.path.append(os.path.join(kit, "python"))
    sys.path.append(os.path.join(kit, "python/pycell4klayout-api/source/python"))
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return pya


class Kit:
    def __init__(self, library):
        self.pya = kit_library()
        self.layout = self.pya.Layout()
        self.library = library
        self.cells = {}
        self.outlines = {}

    def cell(self, name, pcell, params):
        # Pin shapes and texts of the PCells are dropped, the top cell carries its own labels
        if name in self.cells:
            return self.cells[name]
        made = self.layout.create_cell(pcell, "SG13_dev", params)
        dbu = self.layout.dbu
        cell = gdstk.Cell(name)
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype == PIN_TYPE:
                continue
            shapes = made.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_box() or shape.is_polygon() or shape.is_path():
                    polygon = shape.polygon.transformed(shapes.trans())
                    points = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
                    cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                shapes.next()
        self.library.add(cell)
        self.cells[name] = cell
        return cell


def micron(value):
    return f"{value:.3f}u".replace(".000u", "u")

# ==============================================================================
# Drawing primitives
# ==============================================================================


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via(self, layer, x, y):
        self.square(layer, x, y, VIA)

    def stack(self, x, y, low, high):
        # Pads of 0.4 um meet the least metal area of Metal2 and above
        metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
        vias = [VIA1, VIA2, VIA3, VIA4]
        for level in range(low, high):
            self.via(vias[level - 1], x, y)
            self.square(metals[level], x, y, 0.4)
        self.square(metals[low - 1], x, y, 0.4)

    def label(self, layer, text, x, y, width=0.3, height=0.3):
        self.rect((layer[0], PIN_TYPE), x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=TEXT_TYPE))

# ==============================================================================
# Unit placement
# ==============================================================================


def interleave(counts):
    """Units spread evenly over a half, odd units in the middle, the half mirrored."""
    keyed = []
    for order, (name, count) in enumerate(counts):
        half = count // 2
        keyed += [((k + 0.5) / half, order, name) for k in range(half)]
    half = [name for _, _, name in sorted(keyed)]
    odd = [name for name, count in counts if count % 2]
    middle = odd[0::2] + odd[1::2][::-1]
    if len(odd) == 3:
        middle = [odd[0], odd[2], odd[1]]
    return half + middle + half[::-1]


def grouped_rows(devices):
    rows = {}
    for name, kind, drain, gate, source, width, length, m, split, row, group in devices:
        unit = dict(name=name, kind=kind, drain=drain, gate=gate, source=source,
                    width=round(width / split, 3), length=length, units=m * split)
        # the PCell leaves a finger off the 10 nm grid without contacts
        if abs(unit["width"] * 100 - round(unit["width"] * 100)) > 1e-6 or unit["width"] < 0.15:
            raise SystemExit(f"{name}: a unit of {unit['width']} um cannot be drawn, change its split")
        rows.setdefault(row, {}).setdefault(group, []).append(unit)
    placed = []
    for row in sorted(rows):
        groups, folded = [], []
        for group, members in rows[row].items():
            sizes = {(member["kind"], member["width"], member["length"]) for member in members}
            if len(sizes) != 1:
                raise SystemExit(f"group {group} of row {row} mixes unit sizes {sorted(sizes)}")
            by_name = {member["name"]: member for member in members}
            rail = "VSS" if members[0]["kind"] == "nmos" else "VDD"
            dummy = dict(members[0], name=None, drain=rail, gate=rail, source=rail)
            order = interleave([(member["name"], member["units"]) for member in members])
            if group.endswith("/2"):
                groups.append([dummy] + [by_name[name] for name in order[0::2]] + [dummy])
                folded.append([dummy] + [by_name[name] for name in order[1::2]] + [dummy])
            else:
                groups.append([dummy] + [by_name[name] for name in order] + [dummy])
        kinds = {unit["kind"] for group in groups for unit in group}
        if len(kinds) != 1:
            raise SystemExit(f"row {row} mixes NMOS and PMOS")
        kind = kinds.pop()
        placed.append((kind, groups))
        if folded:
            placed.append((kind, folded))
    return placed


def channel_order(nets):
    # Boost and folding nodes next to the row, then out, then sum between two
    # VSS tracks. The reset switch's verticals then run side by side past the
    # few sensitive tracks only.
    nets = set(nets)
    order = [net for net in SENSITIVE[::-1] if net in nets]
    order += ["out"] if "out" in nets else []
    if "sum" in nets:
        order += ["VSS", "sum", "VSS"]
    elif "VSS" in nets:
        order += ["VSS"]
    return order + sorted(nets - {"sum", "out", "VSS"} - set(SENSITIVE))

# ==============================================================================
# Transistor rows
# ==============================================================================


class Channel:
    def __init__(self, nets, y_first, step):
        self.nets = channel_order(nets)
        self.y = [y_first + step * k for k in range(len(self.nets))]
        self.reach = {k: [] for k in range(len(self.nets))}

    def track(self, net):
        return self.nets.index(net)

    def connect(self, net, x):
        k = self.track(net)
        self.reach[k].append(x)
        return self.y[k]


def unit_cell(kit, unit):
    """The PCell of a unit and its outline: Activ, gate and the two diffusion strips."""
    width, length = unit["width"], unit["length"]
    name = f"{unit['kind']}_w{micron(width)}_l{micron(length)}".replace(".", "p")
    cell = kit.cell(name, unit["kind"], {"w": micron(width), "l": micron(length), "ng": "1"})
    if name not in kit.outlines:
        boxes = {}
        for polygon in cell.polygons:
            boxes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.bounding_box())
        activ = [min(box[0][0] for box in boxes[ACTIV]), max(box[1][0] for box in boxes[ACTIV])]
        gate = boxes[GATPOLY][0]
        middle = (gate[0][0] + gate[1][0]) / 2
        strips = []
        for side in (-1, 1):
            found = [box for box in boxes[METAL1] if side * ((box[0][0] + box[1][0]) / 2 - middle) > 0]
            strips.append(((found[0][0][0] + found[0][1][0]) / 2, max(box[1][1] for box in found)))
        kit.outlines[name] = dict(activ=activ, gate=gate, strips=strips)
    return cell, kit.outlines[name]


def draw_unit(canvas, kit, x, y, unit):
    """One finger with its gate contact below and Via1 pads above both diffusions.
    The PCell is placed with its Activ from x and its gate ending 0.18 um below y."""
    cell, outline = unit_cell(kit, unit)
    origin = (x - outline["activ"][0], y - 0.18 - outline["gate"][0][1])
    canvas.cell.add(gdstk.Reference(cell, origin))

    gate_x0, gate_x1 = origin[0] + outline["gate"][0][0], origin[0] + outline["gate"][1][0]
    gate_x = (gate_x0 + gate_x1) / 2
    pad = max(gate_x1 - gate_x0, 0.3)
    canvas.rect(GATPOLY, gate_x0, y - 0.25, gate_x1, y - 0.17)
    canvas.rect(GATPOLY, gate_x - pad / 2, y - 0.55, gate_x + pad / 2, y - 0.25)
    canvas.square(CONT, gate_x, y - 0.40, 0.16)
    canvas.rect(METAL1, gate_x - 0.15, y - 0.95, gate_x + 0.15, y - 0.27)
    canvas.via(VIA1, gate_x, y - 0.75)

    ends = []
    for strip_x, strip_top in outline["strips"]:
        side_x, top = origin[0] + strip_x, origin[1] + strip_top
        canvas.rect(METAL1, side_x - 0.08, top - 0.1, side_x + 0.08, top + 0.4)
        canvas.rect(METAL1, side_x - 0.145, top + 0.06, side_x + 0.145, top + 0.35)
        canvas.via(VIA1, side_x, top + 0.205)
        ends.append((side_x, top + 0.205))
    return (gate_x, y - 0.75), ends[0], ends[1]


def unit_extent(kit, unit):
    """Width of the unit's Activ and the height of its Via1 pads above y."""
    outline = unit_cell(kit, unit)[1]
    top = max(strip_top for _, strip_top in outline["strips"]) - 0.18 - outline["gate"][0][1]
    return outline["activ"][1] - outline["activ"][0], top + 0.35


def draw_rows(canvas, kit, rows, x0):
    """Rows from y = 0 up. Returns the channels, the tap rails and the top edge."""
    channels, rails = [], []
    cursor = 0.0
    for kind, groups in rows:
        units, x = [], x0
        # a unit is turned round where that puts the same net or a supply
        # next to its left neighbour's drain or source
        for group in groups:
            facing = None
            for unit in group:
                swapped = facing not in (None, "VDD", "VSS") and unit["source"] != facing \
                    and unit["drain"] in (facing, "VDD", "VSS")
                units.append((x, swapped, unit))
                facing = unit["source"] if swapped else unit["drain"]
                x += unit_extent(kit, unit)[0] + UNIT_GAP
            x += GROUP_GAP - UNIT_GAP
        x1 = x - GROUP_GAP
        height = max(unit_extent(kit, unit)[1] for _, _, unit in units)
        gate_nets = {unit["gate"] for _, _, unit in units}
        side_nets = {net for _, _, unit in units for net in (unit["drain"], unit["source"])}

        # a tap strip on each side keeps every device within 20 um of a tie
        base = cursor + 0.5 + 0.15 + PITCH * (len(channel_order(gate_nets)) - 1) + 3.35
        below = Channel(gate_nets, base - 3.35, -PITCH)
        above = Channel(side_nets, base + height + 0.4, PITCH)

        for x, swapped, unit in units:
            gate, source, drain = draw_unit(canvas, kit, x, base, unit)
            if swapped:
                source, drain = drain, source
            for (px, py), net, channel in ((gate, unit["gate"], below), (source, unit["source"], above),
                                           (drain, unit["drain"], above)):
                ty = channel.connect(net, px)
                end = ty - 0.145 if ty < py else ty + 0.145
                start = py + 0.145 if ty < py else py - 0.145
                canvas.rect(METAL2, px - 0.1, start, px + 0.1, end)
                canvas.via(VIA2, px, ty)
        channels += [below, above]

        top = above.y[-1] + TRACK / 2
        length = x1 - x0 + 1.0
        tap = "ntap1" if kind == "pmos" else "ptap1"
        tap_cell = kit.cell(f"{tap}_l{micron(length)}".replace(".", "p"), tap, {"w": "1u", "l": micron(length)})
        for tap_y in (base - 2.3, top + 0.6):
            canvas.cell.add(gdstk.Reference(tap_cell, (x0 - 0.5 + length, tap_y), rotation=1.5707963267948966))
            rails.append(("VDD" if kind == "pmos" else "VSS", x0 - 0.5, tap_y + 0.5))
        cursor = top + 1.6
        if kind == "pmos":
            canvas.rect(NWELL, x0 - 1.0, base - 2.6, x1 + 1.0, cursor + 0.3)
            cursor += 0.3
    return channels, rails, cursor

# ==============================================================================
# Spines
# ==============================================================================


def spine_order(channels):
    count = {}
    for channel in channels:
        for net in set(channel.nets):
            count[net] = count.get(net, 0) + 1
    nets = {net for net, seen in count.items() if seen > 1} | set(PORTS)
    nets |= {net for _, top, bottom, _, _ in CAPS for net in (top, bottom)}
    sensitive = [net for net in SENSITIVE if net in nets]
    return ["sum", "VSS"] + sorted(nets - {"sum", "VSS", "out"} - set(sensitive)) + ["out"] + sensitive


def draw_tracks(canvas, channels, spines):
    reach = {}
    for channel in channels:
        # the VSS tracks beside sum run as far as sum does
        shield = channel.reach[channel.track("sum")] if "sum" in channel.nets else []
        for k, net in enumerate(channel.nets):
            xs = channel.reach[k] + (shield if net == "VSS" else [])
            y = channel.y[k]
            if net in spines:
                x = spines[net]
                canvas.rect(METAL3, x - 0.2, y - TRACK / 2, max(xs + [x]) + 0.3, y + TRACK / 2)
                canvas.via(VIA3, x, y)
                reach.setdefault(net, []).append(y)
            elif xs:
                canvas.rect(METAL3, min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
    return reach


def draw_spines(canvas, spines, reach):
    for net, x in spines.items():
        ys = reach.get(net)
        if not ys:
            raise SystemExit(f"port {net} reaches no device")
        bottom, top = min(ys) - 0.2, max(max(ys) + 0.2, min(ys) + 1.0)
        canvas.rect(METAL4, x - TRACK / 2, bottom, x + TRACK / 2, top)
        if net in PORTS:
            canvas.label(METAL4, net, x, top - 0.3)

# ==============================================================================
# Other capacitors
# ==============================================================================


def draw_caps(canvas, kit, x0, y0, spines, reach):
    """Each capacitor in a band of its own: the top plate reaches its spine on
    TopMetal1 and Metal5 above the middle, the bottom plate on Metal5 below."""
    for name, top, bottom, width, length in CAPS:
        cell = kit.cell(f"cap_cmim_{micron(width)}_{micron(length)}".replace(".", "p"), "cmim",
                        {"w": micron(width), "l": micron(length)})
        canvas.cell.add(gdstk.Reference(cell, (x0 + 0.6, y0 + 0.6)))
        middle = y0 + 0.6 + length / 2
        via_x = spines[top] + 0.5
        canvas.rect(TOPMETAL1, via_x - 0.63, middle - STRAP / 2, x0 + 1.5, middle + STRAP / 2)
        canvas.square(TOPVIA1, via_x, middle, TOPVIA)
        canvas.rect(METAL5, spines[top] - 0.5, middle - STRAP / 2, via_x + 0.5, middle + STRAP / 2)
        canvas.via(VIA4, spines[top], middle)
        reach[top].append(middle)

        low = y0 + 0.5
        canvas.rect(METAL5, spines[bottom] - 0.5, low - 0.5, x0 + 1.0, low + 0.5)
        canvas.via(VIA4, spines[bottom], low)
        reach[bottom].append(low)
        y0 += length + 3.2
    return y0

# ==============================================================================
# Feedback capacitor array
# ==============================================================================


def draw_array(canvas, kit, ax, ay, levels, spines):
    """6 x 6 cap_cmim units: the 16 of Cf inside a ring of dummies tied to VSS."""
    unit = kit.cell("cap_cmim_18p24", "cmim", {"w": micron(CF_SIDE), "l": micron(CF_SIDE)})
    plate = CF_SIDE + 1.2
    gap = CAP_PITCH - plate
    side = 6

    def cx(column):
        return ax + column * CAP_PITCH + plate / 2

    def cy(row):
        return ay + row * CAP_PITCH + plate / 2

    ring = [(row, column) for row in range(side) for column in range(side)
            if row in (0, side - 1) or column in (0, side - 1)]
    core = [(row, column) for row in range(1, side - 1) for column in range(1, side - 1)]
    if len(core) != CF_UNITS:
        raise SystemExit("the array does not hold the Cf units")
    for row in range(side):
        for column in range(side):
            canvas.cell.add(gdstk.Reference(unit, (ax + column * CAP_PITCH + 0.6, ay + row * CAP_PITCH + 0.6)))

    # top plates on sum
    y_sum, y_vss, y_out = levels
    trunk_sum = ax + CAP_PITCH - gap / 2
    canvas.rect(TOPMETAL1, trunk_sum - STRAP / 2, y_sum - 1.1, trunk_sum + STRAP / 2, cy(side - 2) + STRAP / 2)
    for row in range(1, side - 1):
        canvas.rect(TOPMETAL1, trunk_sum - STRAP / 2, cy(row) - STRAP / 2, cx(side - 2), cy(row) + STRAP / 2)
    for dy in (-0.42, 0.42):
        canvas.square(TOPVIA1, trunk_sum, y_sum + dy, TOPVIA)
    canvas.rect(METAL5, spines["sum"] - 0.5, y_sum - 0.9, trunk_sum + STRAP / 2, y_sum + 0.9)
    canvas.via(VIA4, spines["sum"], y_sum)

    # bottom plates on out, joined away from the sum straps
    trunk_out = ax + (side - 1) * CAP_PITCH - gap / 2
    collector = cy(1) - 6.0
    for column in range(1, side - 1):
        canvas.rect(METAL5, cx(column) - 1.0, cy(1), cx(column) + 1.0, cy(side - 2))
    canvas.rect(METAL5, cx(1) - 1.0, collector - 1.0, trunk_out + 1.0, collector + 1.0)
    canvas.rect(METAL5, trunk_out - 1.0, y_out - 0.5, trunk_out + 1.0, collector + 1.0)
    canvas.rect(METAL5, spines["out"] - 0.5, y_out - 0.5, trunk_out + 1.0, y_out + 0.5)
    canvas.via(VIA4, spines["out"], y_out)

    # dummy ring, open where out leaves the array
    for row, column in ring:
        for other in ((row, column + 1), (row + 1, column)):
            if other not in ring or {(row, column), other} == {(0, side - 2), (0, side - 1)}:
                continue
            if other[0] == row:
                canvas.rect(METAL5, cx(column), cy(row) - 1.0, cx(column + 1), cy(row) + 1.0)
            else:
                canvas.rect(METAL5, cx(column) - 1.0, cy(row), cx(column) + 1.0, cy(row + 1))

    # each dummy shorted by a tab outside its MIM
    for row, column in ring:
        if row == 0:
            direction = (0, -1)
        elif row == side - 1:
            direction = (0, 1)
        else:
            direction = (-1 if column == 0 else 1, 0)
        x, y = cx(column), cy(row)
        reach = plate / 2 + 3.0
        x_far, y_far = x + direction[0] * reach, y + direction[1] * reach
        x_in, y_in = x + direction[0] * (CF_SIDE / 2 - 1.0), y + direction[1] * (CF_SIDE / 2 - 1.0)
        if direction[0]:
            canvas.rect(TOPMETAL1, x_in, y - STRAP / 2, x_far, y + STRAP / 2)
            canvas.rect(METAL5, x_in, y - STRAP / 2, x_far, y + STRAP / 2)
        else:
            canvas.rect(TOPMETAL1, x - STRAP / 2, y_in, x + STRAP / 2, y_far)
            canvas.rect(METAL5, x - STRAP / 2, y_in, x + STRAP / 2, y_far)
        canvas.square(TOPVIA1, x + direction[0] * (reach - 1.0), y + direction[1] * (reach - 1.0), TOPVIA)

    # VSS from the bottom dummy row
    canvas.rect(METAL5, cx(2) - 1.0, y_vss - 0.5, cx(2) + 1.0, ay)
    canvas.rect(METAL5, spines["VSS"] - 0.5, y_vss - 0.5, cx(2) + 1.0, y_vss + 0.5)
    canvas.via(VIA4, spines["VSS"], y_vss)
    return ax + side * CAP_PITCH, ay + side * CAP_PITCH

# ==============================================================================
# Top cell
# ==============================================================================


def build():
    library = gdstk.Library("laksense", unit=1e-6, precision=1e-9)
    kit = Kit(library)
    top = gdstk.Cell("chargeamp")
    library.add(top)
    canvas = Canvas(top)

    # A first pass on a scratch cell gives the channels, and so the spines
    rows = grouped_rows(DEVICES)
    probe_channels, _, _ = draw_rows(Canvas(gdstk.Cell("probe")), kit, rows, 0.0)
    order = spine_order(probe_channels)
    spines = {net: PITCH * index for index, net in enumerate(order)}
    rows_x0 = PITCH * len(order) + 1.5

    channels, rails, cursor = draw_rows(canvas, kit, rows, rows_x0)
    reach = draw_tracks(canvas, channels, spines)
    for net, x_start, y in rails:
        canvas.rect(METAL1, spines[net] - 0.2, y - 0.3, x_start + 0.5, y + 0.3)
        canvas.stack(spines[net], y, 1, 4)
        reach.setdefault(net, []).append(y)

    cursor = draw_caps(canvas, kit, rows_x0, cursor + 1.0, spines, reach)
    y_out = cursor + 1.5
    y_vss = y_out + 2.0
    y_sum = y_vss + 2.5
    reach["out"].append(y_out)
    reach["VSS"].append(y_vss)
    reach["sum"].append(y_sum)
    draw_spines(canvas, spines, reach)
    draw_array(canvas, kit, rows_x0, y_sum + 5.0, (y_sum, y_vss, y_out), spines)
    return library


def main():
    parser = argparse.ArgumentParser(description="Draw the charge amplifier.")
    parser.add_argument("--out", default="build/layout/chargeamp.gds")
    args = parser.parse_args()
    library = build()
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    library.write_gds(args.out)
    top = [cell for cell in library.top_level() if cell.name == "chargeamp"][0]
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"chargeamp {x1 - x0:.2f} um x {y1 - y0:.2f} um, {len(DEVICES)} devices, {CF_UNITS} Cf units")


if __name__ == "__main__":
    main()
