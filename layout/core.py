import math
import os
import pathlib
import subprocess
import sys

import gdstk

# DEVICE SIZES
# Each row follows a device line of ip/kb_sc.sp or ip/kb_buf.sp: kind, w, l (um) and fingers.
SIZES = {
    "swi_n": ("nmos", 1.0, 0.5, 1),
    "swi_dummy": ("nmos", 0.5, 0.5, 1),
    "tgt_n": ("nmos", 1.5, 0.3, 1),
    "tgt_p": ("pmos", 3.0, 0.3, 1),
    "tgo_n": ("nmos", 2.0, 0.5, 1),
    "tgo_p": ("pmos", 4.0, 0.5, 1),
    "bottom_vss": ("nmos", 1.0, 0.13, 1),
    "follower": ("pmos", 18.0, 1.0, 3),
    "source": ("pmos", 12.5, 2.0, 5),
    "amp_in": ("nmos", 2.0, 1.0, 1),
    "amp_load": ("pmos", 1.0, 2.0, 1),
    "amp_tail": ("nmos", 4.0, 4.0, 1),
}
CAP_UNIT = 8.11
CAP_COMPENSATION = 11.5
SENSE_RESISTOR = (0.5, 368.0)
SENSE_SEGMENTS = 20
SENSE_PITCH = 0.9

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"
PCELLS = OUT / "pcells"

# GDS LAYERS
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# ROUTING PITCHES
# Tracks sit 1 um apart, more than the rules need, because the long ones couple about 0.08 fF/um at 0.6 um.
TRACK = 1.0
WIRE = 0.3
PAD = 0.38
CUT = 0.19
TOP_CUT = 0.42
TOP_WIRE = 1.64


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, level, name, x, y):
    layer = TEXT[level]
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def via_stack(cell, x, y, low, high):
    """Vias from metal low up to metal high at one point, with landing pads between."""
    for level in range(low, high):
        if level == 5:
            square(cell, METAL[5], x, y, TOP_CUT + 0.2)
            square(cell, VIA[5], x, y, TOP_CUT)
            square(cell, METAL[6], x, y, TOP_WIRE)
        else:
            square(cell, VIA[level], x, y, CUT)
            if level + 1 < high:
                square(cell, METAL[level + 1], x, y, PAD)
    if low > 1:
        square(cell, METAL[low], x, y, PAD)
    if high < 6:
        square(cell, METAL[high], x, y, PAD)


# DEVICE CELLS
PCELL_SCRIPT = """
import pya
lib = pya.Library.library_by_name("SG13_dev")
declaration = lib.layout().pcell_declaration(KIND)
values = {p.name: PARAMS.get(p.name, p.default) for p in declaration.get_parameters()}
layout = pya.Layout()
layout.dbu = 0.001
variant = layout.cell(layout.add_pcell_variant(lib, declaration.id(), values))
top = layout.create_cell(NAME)
top.copy_tree(variant)
top.write(PATH)
"""


def um(value):
    return f"{value:g}u"


def pcell(name, kind, **params):
    """One device cell from the kit's KLayout PCell, made in its own KLayout run."""
    path = PCELLS / f"{name}.gds"
    if not path.exists():
        PCELLS.mkdir(parents=True, exist_ok=True)
        script = PCELLS / f"{name}.py"
        header = f"KIND = {kind!r}\nPARAMS = {params!r}\nNAME = {name!r}\nPATH = {str(path)!r}\n"
        script.write_text(header + PCELL_SCRIPT)
        environment = dict(os.environ)
        environment["KLAYOUT_PATH"] = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"
        subprocess.run(["klayout", "-zz", "-r", str(script)], check=True, env=environment,
                       stdout=subprocess.DEVNULL)
        if not path.exists():
            sys.exit(f"klayout made no {path}")
    return gdstk.read_gds(str(path)).top_level()[0]


class Library:
    def __init__(self):
        self.cells = {}

    def get(self, name, kind, **params):
        if name not in self.cells:
            self.cells[name] = pcell(name, kind, **params)
        return self.cells[name]

    def mos(self, key, fingers=None):
        kind, width, length, count = SIZES[key]
        if fingers is not None:
            width, count = width / count * fingers, fingers
        name = f"{kind}_w{width:g}_l{length:g}_ng{count}".replace(".", "p")
        return self.get(name, kind, w=um(width), l=um(length), ng=str(count))


def boxes(cell, layer):
    found = set()
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


# ROW OF DEVICES
class Row:
    """Devices on one line; drains and sources go up to tracks, gates down to tracks."""

    def __init__(self, cell, library):
        self.cell = cell
        self.library = library
        self.up = []
        self.down = []

    def span(self, key, fingers=None):
        return max(b[2] for b in boxes(self.library.mos(key, fingers), ACTIV))

    def mos(self, key, x, nets, mirror=False, fingers=None):
        """Strip nets from left to right, then gate nets; x is the left edge of the active area."""
        device = self.library.mos(key, fingers)
        _, width, length, count = SIZES[key]
        if fingers is not None:
            width, count = width / count * fingers, fingers
        span = self.span(key, fingers)
        strips = [b for b in boxes(device, METAL[1]) if b[3] - b[1] > width - 0.01]
        gates = [b for b in boxes(device, GATPOLY) if b[3] > width]
        if len(strips) != count + 1 or len(gates) != count or len(nets) != 2 * count + 1:
            sys.exit(f"unexpected PCell geometry for {key}")
        if mirror:
            self.cell.add(gdstk.Reference(device, (x + span, 0), rotation=3.141592653589793,
                                          x_reflection=True))
            strips = [(x + span - b[2], b[1], x + span - b[0], b[3]) for b in strips]
            gates = [(x + span - b[2], b[1], x + span - b[0], b[3]) for b in gates]
            strips, gates = strips[::-1], gates[::-1]
        else:
            self.cell.add(gdstk.Reference(device, (x, 0)))
            strips = [(x + b[0], b[1], x + b[2], b[3]) for b in strips]
            gates = [(x + b[0], b[1], x + b[2], b[3]) for b in gates]
        for box, net in zip(strips, nets[:count + 1]):
            center = (box[0] + box[2]) / 2
            rect(self.cell, METAL[1], center - 0.145, width - 0.4, center + 0.145, width)
            square(self.cell, VIA[1], center, width - 0.2, CUT)
            self.up.append((snap(center), width - 0.2, net))
        for box, net in zip(gates, nets[count + 1:]):
            center = (box[0] + box[2]) / 2
            half = max(length, 0.3) / 2
            rect(self.cell, GATPOLY, center - length / 2, -0.25, center + length / 2, 0)
            rect(self.cell, GATPOLY, center - half, -0.55, center + half, -0.25)
            square(self.cell, CONT, center, -0.4, 0.16)
            rect(self.cell, METAL[1], center - 0.15, -1.0, center + 0.15, -0.25)
            square(self.cell, VIA[1], center, -0.85, CUT)
            self.down.append((snap(center), -0.85, net))
        return span

    def tap(self, kind, x, net, y=0.0):
        cell = self.library.get(kind, kind + "1", w="1u", l="1u")
        self.cell.add(gdstk.Reference(cell, (x, y)))
        square(self.cell, VIA[1], x + 0.5, y + 0.5, CUT)
        self.up.append((snap(x + 0.5), y + 0.5, net))

    def route(self, heights_up, heights_down, spans):
        for pins, heights in ((self.up, heights_up), (self.down, heights_down)):
            for x, y, net in pins:
                track = heights[net]
                rect(self.cell, METAL[2], x - 0.145, min(y, track) - 0.145, x + 0.145, max(y, track) + 0.145)
                square(self.cell, VIA[2], x, track, CUT)
                spans.setdefault((net, track), []).append(x)


def draw_tracks(cell, spans, labels):
    for (net, track), xs in spans.items():
        low, high = min(xs), max(xs)
        if high - low < 1.0:
            high = low + 1.0
        rect(cell, METAL[3], low - 0.19, track - WIRE / 2, high + 0.19, track + WIRE / 2)
        if net in labels:
            label(cell, 3, net, (low + high) / 2, track)
            labels.discard(net)


# CAPACITOR ARRAY
# Each side holds its own 3 x 7 common-centroid block, the n side the mirror of the p side, so that
# no top-plate wire crosses the axis and every wire has its mirror twin. Columns count from the
# outer edge, where the switches stand, and rows from the bottom; dots are dummies.
SIDE_MAP = [
    "FFF",
    "FH.",
    "SHH",
    "SSS",
    "..S",
    "HHF",
    "FFF",
]
PLATES = {
    "H": ("i", "vss"),
    "S": ("cst", "csb"),
    "F": ("cft", "cfb"),
    ".": ("vss", "vss"),
}
UNITS = {"H": 5, "S": 5, "F": 8}
PITCH = 9.91
MIM_HALF = CAP_UNIT / 2
PLATE_MARGIN = 0.6
TOP_INSET = 0.275
TOPMETAL2, TOPVIA2 = (134, 0), (133, 0)
TOP2_WIRE = 2.0
TOP2_CUT = 0.9


def side_map():
    """Slots of one side as {(column, row): group}, column 0 outermost and row 0 lowest."""
    grid = {}
    for line, text in enumerate(SIDE_MAP):
        for column, group in enumerate(text):
            grid[(column, len(SIDE_MAP) - 1 - line)] = group
    for group, count in UNITS.items():
        cells = [key for key, value in grid.items() if value == group]
        if len(cells) != count:
            sys.exit(f"{group} has {len(cells)} units")
        if sum(c for c, _ in cells) != count or sum(r for _, r in cells) != 3 * count:
            sys.exit(f"{group} is off centre")
    return grid


def array_slots():
    """Every slot of the 9 x 9 array as {(X, Y): (top net, bottom net, group, side)}."""
    slots = {}
    for (column, row), group in side_map().items():
        top, bottom = PLATES[group]
        for side, sign in (("p", -1), ("n", 1)):
            names = side_nets(side)
            slots[(sign * (3 - column), row - 3)] = (names.get(top, top), names.get(bottom, bottom), group, side)
    for x in range(-4, 5):
        for y in range(-4, 5):
            slots.setdefault((x, y), ("vss", "vss", ".", ""))
    return slots


def slot_centre(x, y):
    return x * PITCH, y * PITCH


def components(slots, net):
    """Groups of slots whose top plates join on TopMetal1."""
    left = {key for key, value in slots.items() if value[0] == net}
    found = []
    while left:
        start = min(left)
        left.discard(start)
        part, stack = [start], [start]
        while stack:
            x, y = stack.pop()
            for step in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                near = (x + step[0], y + step[1])
                if near in left:
                    left.discard(near)
                    part.append(near)
                    stack.append(near)
        found.append(sorted(part))
    return found


def draw_array(cell, library):
    slots = array_slots()
    name = f"cmim_w{CAP_UNIT:g}".replace(".", "p")
    unit = library.get(name, "cmim", w=um(CAP_UNIT), l=um(CAP_UNIT))
    plate = MIM_HALF + PLATE_MARGIN
    top = MIM_HALF - TOP_INSET
    for (x, y), (top_net, bottom_net, _, _) in slots.items():
        cx, cy = slot_centre(x, y)
        cell.add(gdstk.Reference(unit, (cx - MIM_HALF, cy - MIM_HALF)))
        # plates that continue into the next unit of the same net
        for dx, dy in ((1, 0), (0, 1)):
            near = slots.get((x + dx, y + dy))
            if near is None:
                continue
            nx, ny = slot_centre(x + dx, y + dy)
            if near[1] == bottom_net:
                if dx:
                    rect(cell, METAL[5], cx + plate - 0.01, cy - plate, nx - plate + 0.01, cy + plate)
                else:
                    rect(cell, METAL[5], cx - plate, cy + plate - 0.01, cx + plate, ny - plate + 0.01)
            if near[0] == top_net:
                if dx:
                    rect(cell, METAL[6], cx + top - 0.01, cy - top, nx - top + 0.01, cy + top)
                else:
                    rect(cell, METAL[6], cx - top, cy + top - 0.01, cx + top, ny - top + 0.01)

    # dummy tops and bottoms meet through TopVia1 beside the lower corners
    for sign in (-1, 1):
        cx, cy = slot_centre(sign * 4, -4)
        corner_x = cx + sign * (MIM_HALF + 2.2)
        corner_y = cy - MIM_HALF - 2.2
        rect(cell, METAL[5], cx - plate if sign > 0 else corner_x - 1.2, corner_y - 1.2,
             corner_x + 1.2 if sign > 0 else cx + plate, cy + plate)
        rect(cell, METAL[6], cx if sign > 0 else corner_x - TOP_WIRE / 2, corner_y - TOP_WIRE / 2,
             corner_x + TOP_WIRE / 2 if sign > 0 else cx, corner_y + TOP_WIRE / 2)
        rect(cell, METAL[6], cx - TOP_WIRE / 2, corner_y - TOP_WIRE / 2, cx + TOP_WIRE / 2, cy)
        square(cell, VIA[5], corner_x, corner_y, TOP_CUT)
    return slots


def exits(slots, side):
    """Where each top and bottom plate group of one side leaves for the switches: (net, layer, X, Y)."""
    found = []
    names = side_nets(side)
    for net in (names["i"], names["cst"], names["cft"]):
        for part in components(slots, net):
            # leave from the unit nearest the outer edge, in a row that no other exit uses
            part = sorted(part, key=lambda s: (-abs(s[0]), s[1]))
            used = {e[3] for e in found if e[1] == "top"}
            choice = next(s for s in part if s[1] not in used)
            found.append((net, "top", choice[0], choice[1]))
    for net in (names["csb"], names["cfb"]):
        bottoms = {key for key, value in slots.items() if value[1] == net}
        # bottom plates join on Metal5 wherever they touch, so one exit serves each joined group
        seen = set()
        for slot in sorted(bottoms, key=lambda s: (-abs(s[0]), s[1])):
            if slot in seen:
                continue
            stack = [slot]
            seen.add(slot)
            while stack:
                x, y = stack.pop()
                for step in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                    near = (x + step[0], y + step[1])
                    if near in bottoms and near not in seen:
                        seen.add(near)
                        stack.append(near)
            found.append((net, "bottom", slot[0], slot[1]))
    return found


# KB_SC
def side_nets(side):
    names = {"o": f"o{side}", "i": f"i{side}", "vin": f"vin{side}", "vm": f"vm{side}"}
    for plate in ("cs", "cf"):
        for end in "tb":
            names[plate + end] = f"{plate}{side}{end}"
    return names


def sc_devices(side):
    n = side_nets(side)
    pmos = [
        ("tgo_p", ["vb1", n["csb"], "p1_lb"]),
        ("tgt_p", [n["o"], n["cst"], "p1_eb"]),
        ("tgt_p", [n["o"], n["cft"], "p1_eb"]),
        ("tgo_p", [n["vm"], n["cfb"], "p1_lb"]),
        ("tgo_p", [n["cfb"], n["o"], "s2_lb"]),
    ]
    nmos = [
        ("tgt_n", [n["o"], n["cst"], "p1_e"]),
        ("tgt_n", [n["o"], n["cft"], "p1_e"]),
        ("tgo_n", [n["vm"], n["cfb"], "p1_l"]),
        ("tgo_n", [n["cfb"], n["o"], "s2_l"]),
        ("tgo_n", ["vb1", n["csb"], "p1_l"]),
        ("bottom_vss", [n["csb"], "vss", "s2_l"]),
        "ptap",
        ("swi_n", [n["cst"], n["i"], "s2_e"]),
        ("swi_dummy", [n["i"], n["i"], "s2_eb"]),
        ("swi_n", [n["cft"], n["i"], "s2_e"]),
        ("swi_dummy", [n["i"], n["i"], "s2_eb"]),
        ("swi_n", [n["vin"], n["i"], "s_l"]),
        ("swi_dummy", [n["i"], n["i"], "s_lb"]),
        "ptap",
    ]
    return pmos, nmos


SC_GATES = ["s_l", "s_lb", "s2_e", "s2_eb", "s2_l", "s2_lb", "p1_e", "p1_eb", "p1_l", "p1_lb"]
SC_SHARED = ["vdd", "vss", "vb1"] + SC_GATES
SC_PORTS = ["vdd", "vss", "vinp", "vinn", "ip", "in", "op", "on", "vb1", "vmp", "vmn"] + SC_GATES
# Signal tracks from the devices towards the array, with their spacing before them. The plate nets
# sit next to the array, and node i and the top plates keep 2 um from any other track.
SIDE_TRACKS = [("vdd", 0.0), ("vss", 1.0), ("vb1", 1.0), ("vm", 1.0), ("vin", 1.0), ("o", 1.0),
               ("csb", 1.0), ("cfb", 1.0), ("i", 2.0), ("cst", 2.0), ("cft", 2.0)]
GATE_TRACK = 0.6
BAND_TRACK = 0.8


class Placement:
    """The frame of one side's switch column: local x runs down the array, local y towards it."""

    def __init__(self, origin_x, origin_y, mirror):
        self.origin_x, self.origin_y, self.mirror = origin_x, origin_y, mirror

    def to_global(self, x, y):
        gx = self.origin_x + y
        return (-gx if self.mirror else gx), self.origin_y - x

    def to_local(self, gx, gy):
        if self.mirror:
            gx = -gx
        return self.origin_y - gy, gx - self.origin_x


def transform_into(target, source, placement):
    """Copies source into target through the side's frame, keeping device cells as references."""
    angle = -math.pi / 2
    for polygon in source.polygons:
        copy = polygon.copy()
        if placement.mirror:
            copy.mirror((0, 0), (1, 0))
        copy.rotate(angle)
        sx = -1 if placement.mirror else 1
        copy.translate(sx * placement.origin_x, placement.origin_y)
        target.add(copy)
    for reference in source.references:
        ox, oy = placement.to_global(*reference.origin)
        rotation = angle + (-reference.rotation if placement.mirror else reference.rotation)
        target.add(gdstk.Reference(reference.cell, (ox, oy), rotation=rotation,
                                   x_reflection=reference.x_reflection != placement.mirror))
    for text in source.labels:
        x, y = placement.to_global(*text.origin)
        target.add(gdstk.Label(text.text, (snap(x), snap(y)), layer=text.layer, texttype=text.texttype))


def build_side(library, side, placement, slots):
    """One side's switches in a row along local x, its tracks, and its wires to the array."""
    cell = gdstk.Cell(f"side_{side}")
    row = Row(cell, library)
    pmos, nmos = sc_devices(side)
    gap = 0.7
    # The well reaches 1.3 um past its tap for the same reason as in kb_buf (NBL.a).
    well_start = 0.0
    position = 1.3
    row.tap("ntap", position, "vdd")
    position += 1.0 + gap
    for group in (pmos, nmos):
        for item in group:
            if item == "ptap":
                row.tap("ptap", position, "vss")
                width = 1.0
            else:
                key, nets = item
                width = row.span(key)
                row.mos(key, position, nets)
            position += width + gap
        if group is pmos:
            well_end = position - gap + 0.31
            position += 1.0
    length = position - gap
    tallest = 4.0
    rect(cell, NWELL, well_start, -0.31, well_end, tallest + 0.31)

    names = side_nets(side)
    heights_up = {}
    height = tallest + 1.0
    for key, space in SIDE_TRACKS:
        height += space
        heights_up[names.get(key, key)] = height
    heights_down = {net: -1.8 - i * GATE_TRACK for i, net in enumerate(SC_GATES)}
    spans = {}
    row.route(heights_up, heights_down, spans)

    # plate groups from the array: TopMetal2 for top plates, Metal4 for bottom plates
    for net, kind, x, y in exits(slots, side):
        cx, cy = slot_centre(x, y)
        if kind == "top":
            lx, ly = placement.to_local(cx, cy)
            track = heights_up[net]
            # the wire runs half its width past each TopVia2, 0.55 um round the cut (TV2.d asks 0.5)
            end = ly + math.copysign(TOP2_WIRE / 2, ly - track)
            rect(cell, TOPMETAL2, lx - TOP2_WIRE / 2, track - TOP2_WIRE / 2, lx + TOP2_WIRE / 2, end)
            square(cell, TOPVIA2, lx, ly, TOP2_CUT)
            square(cell, METAL[6], lx, track, TOP2_CUT + 1.0)
            square(cell, TOPVIA2, lx, track, TOP2_CUT)
            via_stack(cell, lx, track, 3, 6)
            square(cell, VIA[3], lx, track, CUT)
        else:
            edge = cx + (MIM_HALF + PLATE_MARGIN / 2) * (1 if x > 0 else -1)
            lx, ly = placement.to_local(edge, cy - 2.5)
            track = heights_up[net]
            rect(cell, METAL[4], lx - WIRE / 2, track - 0.19, lx + WIRE / 2, ly + 0.19)
            square(cell, VIA[3], lx, track, CUT)
            square(cell, VIA[4], lx, ly, CUT)
        spans.setdefault((net, track), []).append(lx)

    # shared nets run on to the band below the array
    band = {}
    for i, net in enumerate(SC_SHARED):
        bx = BAND_START - i * BAND_TRACK
        lx, _ = placement.to_local(0, bx)
        track = heights_up.get(net, heights_down.get(net))
        square(cell, VIA[3], lx, track, CUT)
        square(cell, METAL[4], lx, track, PAD)
        spans.setdefault((net, track), []).append(lx)
        band[net] = placement.to_global(lx, track)
    for (net, track), xs in spans.items():
        low, high = min(xs), max(xs)
        if high - low < 1.0:
            high = low + 1.0
        rect(cell, METAL[3], low - 0.19, track - WIRE / 2, high + 0.19, track + WIRE / 2)
    ports = {}
    for key in ("vin", "i", "o", "vm"):
        net = names[key]
        xs = spans[(net, heights_up[net])]
        ports[net] = placement.to_global((min(xs) + max(xs)) / 2, heights_up[net])
    return cell, band, ports, length


BAND_START = -4 * PITCH - MIM_HALF - 4.5


def build_sc(library):
    cell = gdstk.Cell("kb_sc")
    slots = draw_array(cell, library)
    column_x = -4 * PITCH - MIM_HALF - PLATE_MARGIN - 2.0 - (4.0 + 1.0 + sum(space for _, space in SIDE_TRACKS))
    bands = {}
    for side, mirror in (("p", False), ("n", True)):
        probe = Placement(column_x, 0.0, mirror)
        _, _, _, length = build_side(library, side, probe, slots)
        placement = Placement(column_x, length / 2 + 6.0, mirror)
        side_cell, band, ports, _ = build_side(library, side, placement, slots)
        transform_into(cell, side_cell, placement)
        bands[side] = band
        for net, (x, y) in ports.items():
            label(cell, 3, net, x, y)

    # band of shared nets under the array
    for net in SC_SHARED:
        (x0, y0), (x1, _) = bands["p"][net], bands["n"][net]
        rect(cell, METAL[4], x0 - 0.19, y0 - WIRE / 2, x1 + 0.19, y0 + WIRE / 2)
        label(cell, 4, net, 0.0, y0)

    # the array's dummies join vss on the band
    cx, cy = slot_centre(0, -4)
    y = bands["p"]["vss"][1]
    rect(cell, METAL[5], cx - 0.31, y - 0.31, cx + 0.31, cy - MIM_HALF)
    square(cell, VIA[4], cx, y, CUT)
    return cell


# KB_BUF
BUF_PORTS = ["vdd", "vss", "ip", "in", "op", "on", "vt", "vcs", "vcg", "vcmn"]
WELL_SPACE = 1.8


def build_buf(library):
    cell = gdstk.Cell("kb_buf")
    row = Row(cell, library)
    gap = 0.7
    x = 0.0

    # common-mode amplifier: NMOS on the substrate
    row.tap("ptap", x, "vss")
    x += 1.0 + gap
    for key, nets in (("amp_tail", ["tail", "vss", "vcmn"]),
                      ("amp_in", ["xa", "tail", "vsense"]),
                      ("amp_in", ["tail", "vcs", "vt"])):
        x += row.mos(key, x, nets) + gap
    row.tap("ptap", x, "vss")
    x += 1.0 + 1.5

    # mirror load and current sources in one n-well on vdd
    # The well reaches 1.3 um past its taps, so that the buried layer that the rules generate
    # under a wide well covers the taps' own and leaves no sliver (NBL.a).
    x += 1.3
    well_start = x - 1.3
    row.tap("ntap", x, "vdd")
    x += 1.0 + gap
    for nets in (["xa", "vdd", "xa"], ["vdd", "vcs", "xa"]):
        x += row.mos("amp_load", x, nets) + gap
    # a tap between the two halves keeps every source within 20 um of one (LU.a)
    fingers = 2 * SIZES["source"][3]
    for finger in range(fingers):
        if finger == fingers // 2:
            row.tap("ntap", x, "vdd")
            x += 1.0 + gap
        drain = "op" if finger % 2 == 0 else "on"
        nets = [drain, "vdd", "vcg"] if finger % 2 == 0 else ["vdd", drain, "vcg"]
        x += row.mos("source", x, nets, fingers=1) + gap
    row.tap("ntap", x, "vdd")
    x += 1.0 + 1.3
    tallest = SIZES["source"][1] / SIZES["source"][3]
    rect(cell, NWELL, well_start, -1.3, x, tallest + 0.31)
    x += WELL_SPACE + 0.31

    # followers, a finger per well with its bulk on its source, between dummies
    # Each well is kept under 3 um wide, with its tap above the finger, so that no buried layer is generated.
    fingers = ["dummy"] + ["p", "n"] * 3 + ["dummy"]
    follower_height = SIZES["follower"][1] / SIZES["follower"][3]
    for finger in fingers:
        source = {"p": "op", "n": "on", "dummy": "vdd"}[finger]
        gate = {"p": "ip", "n": "in", "dummy": "vdd_gate"}[finger]
        span = row.mos("follower", x, ["vss" if finger != "dummy" else "vdd", source, gate], fingers=1)
        row.tap("ntap", x + span / 2 - 0.5, source, y=follower_height + 0.7)
        rect(cell, NWELL, x - 0.31, -0.31, x + span + 0.31, follower_height + 1.94)
        x += span + 0.31 + WELL_SPACE + 0.31
    tallest = max(tallest, follower_height + 1.94)

    # sense resistors and the loop capacitor
    x += 1.0
    # Straight stripes joined in Metal1: a bent stripe extracts 2 w + ps a bend, longer than the
    # kit's model counts it. The stripes sit 0.9 um apart, so their implant and salicide blocks are
    # drawn as one piece over the whole resistor.
    width, length = SENSE_RESISTOR
    stripe = snap(length / SENSE_SEGMENTS)
    name = f"rhigh_w{width:g}_l{stripe:g}".replace(".", "p")
    resistor = library.get(name, "rhigh", w=um(width), l=um(stripe))
    (rx0, ry0), (rx1, ry1) = resistor.bounding_box()
    heads = sorted(boxes(resistor, METAL[1]), key=lambda b: b[1])
    start = x - rx0
    lift = -ry0
    count = 2 * SENSE_SEGMENTS
    for k in range(count):
        cell.add(gdstk.Reference(resistor, (start + k * SENSE_PITCH, lift)))
    block = (start + rx0, start + (count - 1) * SENSE_PITCH + rx1)
    for layer in ((7, 0), (14, 0), (111, 0)):
        rect(cell, layer, block[0], 0.0, block[1], ry1 - ry0)
    rect(cell, (28, 0), block[0], lift, block[1], lift + stripe)
    for k in range(count - 1):
        # stripes join at the top and the bottom by turns; the two resistors meet at vsense
        if k == SENSE_SEGMENTS - 1:
            head = heads[0]
        else:
            head = heads[1] if (k % SENSE_SEGMENTS) % 2 == 0 else heads[0]
        rect(cell, METAL[1], start + k * SENSE_PITCH + head[0], lift + head[1],
             start + (k + 1) * SENSE_PITCH + head[2], lift + head[3])
    bottom = heads[0]
    pin_y = lift + (bottom[1] + bottom[3]) / 2
    for k, net in ((0, "op"), (SENSE_SEGMENTS - 1, "vsense"), (count - 1, "on")):
        cx = start + k * SENSE_PITCH + (bottom[0] + bottom[2]) / 2
        square(cell, VIA[1], cx, pin_y, CUT)
        row.up.append((snap(cx), pin_y, net))
    x = block[1] + 1.5
    tallest = max(tallest, ry1 - ry0)
    name = f"cmim_w{CAP_COMPENSATION:g}".replace(".", "p")
    capacitor = library.get(name, "cmim", w=um(CAP_COMPENSATION), l=um(CAP_COMPENSATION))
    x += 0.6
    cell.add(gdstk.Reference(capacitor, (x, 0)))
    top_x = x + 1.5
    cap_top = CAP_COMPENSATION + 1.9
    rect(cell, METAL[6], top_x - TOP_WIRE / 2, CAP_COMPENSATION - 1.0, top_x + TOP_WIRE / 2, cap_top + 0.82)
    via_stack(cell, top_x, cap_top, 2, 6)
    row.up.append((snap(top_x), cap_top, "vcs"))
    bottom_x = x + CAP_COMPENSATION - 1.0
    rect(cell, METAL[5], bottom_x - 0.3, CAP_COMPENSATION, bottom_x + 0.3, cap_top + 0.3)
    via_stack(cell, bottom_x, cap_top, 2, 5)
    row.up.append((snap(bottom_x), cap_top, "vdd"))
    tallest = max(tallest, cap_top + 1.0)
    right = x + CAP_COMPENSATION + 0.6

    # tracks; vdd and xa also have gate tracks, joined at the left end
    order_up = ["vdd", "vss", "op", "on", "vsense", "vcs", "xa", "tail"]
    order_down = ["vdd_gate", "xa", "ip", "in", "vcg", "vt", "vcmn", "vsense", "vcs"]
    heights_up = {net: tallest + 1.0 + i * TRACK for i, net in enumerate(order_up)}
    heights_down = {net: -1.8 - i * TRACK for i, net in enumerate(order_down)}
    spans = {}
    row.route(heights_up, heights_down, spans)
    for i, net in enumerate(("vdd", "xa", "vsense", "vcs")):
        link = -1.0 - i * TRACK
        low = heights_down["vdd_gate" if net == "vdd" else net]
        rect(cell, METAL[2], link - 0.145, low - 0.145, link + 0.145, heights_up[net] + 0.145)
        square(cell, VIA[2], link, low, CUT)
        square(cell, VIA[2], link, heights_up[net], CUT)
        spans.setdefault((net, heights_up[net]), []).append(link)
        spans.setdefault(("vdd_gate" if net == "vdd" else net, low), []).append(link)
    draw_tracks(cell, spans, set(BUF_PORTS) | {"vsense", "xa", "tail"})
    return cell


# OUTPUT
def write(cell, name):
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(OUT / f"{name}.gds"))


def picture(path, png):
    script = OUT / "picture.py"
    script.write_text(
        "import pya\n"
        "view = pya.LayoutView()\n"
        f"view.load_layout({str(path)!r}, 0)\n"
        f"view.load_layer_props({os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'!r})\n"
        "view.max_hier()\n"
        "view.zoom_fit()\n"
        f"view.save_image({str(png)!r}, 1200, 1000)\n")
    subprocess.run(["klayout", "-zz", "-r", str(script)], check=True)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    library = Library()
    sc = build_sc(library)
    buf = build_buf(library)
    write(sc, "kb_sc")
    write(buf, "kb_buf")

    core = gdstk.Cell("kb_core")
    (sx0, sy0), (sx1, sy1) = sc.bounding_box()
    (bx0, by0), (bx1, by1) = buf.bounding_box()
    core.add(gdstk.Reference(sc, (-sx0, -sy0)))
    core.add(gdstk.Reference(buf, (-bx0, sy1 - sy0 + 4.0 - by0)))
    write(core, "core")
    for cell in (sc, buf, core):
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{cell.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    if "--picture" in sys.argv:
        picture(OUT / "core.gds", OUT / "core.png")


if __name__ == "__main__":
    main()
