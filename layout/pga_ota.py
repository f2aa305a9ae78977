import argparse
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from layout.kit import LAYERS, LayoutError, boxes, generate, region, um
from pga.devices import NetlistError, subcircuits

MOS = re.compile(r"sky130_fd_pr__([np])fet_01v8(_lvt)?$")
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po_\dp\d+$")
MIM = "sky130_fd_pr__cap_mim_m3_1"
LONGEST_FINGER = 15.0

# contact rules, um
CONTACT = 0.17
GATE_GAP = 0.055
END = 0.265
MIDDLE = 0.28
STRIPE = 0.29
UNIT_GAP = 0.27

# tracks, rails and trunks, um
TRACK = 0.3
PITCH = 0.55
RAIL = 1.2
TRUNK = 0.4
TRUNK_PITCH = 1.0
TRUNK_GAP = 1.5
BUS = 5.0
STRAP = 3.0





def grid(value):
    """The nearest point of the kit's 5 nm grid."""
    return round(value * 200) / 200


# matched nets, p side first
PAIRS = [("xp", "xn"), ("o1p", "o1n"), ("voutp", "voutn"), ("sensep", "sensen"), ("xstage2.zp", "xstage2.zn"),
         ("xstage1.fold_p", "xstage1.fold_n"), ("xstage1.load_p", "xstage1.load_n")]
MIRROR = {p: n for p, n in PAIRS} | {n: p for p, n in PAIRS}
P_SIDE = {p for p, _ in PAIRS}

MATCHED = [("xstage2.xmnp", "xstage2.xmnn"), ("xstage2.xmpp", "xstage2.xmpn"), ("xstage1.xpair_p", "xstage1.xpair_n"),
           ("xstage1.xsink_p", "xstage1.xsink_n"), ("xstage1.xncas_p", "xstage1.xncas_n"),
           ("xstage1.xpcas_p", "xstage1.xpcas_n"), ("xstage1.xload_p", "xstage1.xload_n"),
           ("xstage1.xctrl_p", "xstage1.xctrl_n")]


@dataclass
class Row:
    name: str
    body: str
    units: str      # one letter a unit, left to right; D is a dummy
    legend: dict    # letter: (device, fingers in each unit)
    tracks: list    # source and drain tracks upward, the first being the body rail on the tap strip
    gates: list     # gate tracks upward


# floorplan, bottom to top
ROWS = [
    Row("stage2_n", "vss", "D K L N M M N M N N M R M N N M N M M N L K D",
        {"M": ("xstage2.xmnp", 1), "N": ("xstage2.xmnn", 1), "K": ("xstage1.xncas_p", 4), "L": ("xstage1.xncas_n", 4),
         "R": ("xbias.xsink_cas", 3)},
        ["vss", "voutp", "o1p", "xstage1.fold_p", "vbn", "xbias.sink_ref", "vbn", "xstage1.fold_n", "o1n", "voutn", "vss"],
        ["vbnc", "o1p", "o1n", "vbnc"]),
    Row("sinks_a", "vss", "D P A B r B A P D",
        {"A": ("xstage1.xsink_p", 3), "B": ("xstage1.xsink_n", 3), "r": ("xbias.xsink_ref", 1), "P": ("xbias.xpull_pcas", 1)},
        ["vss", "xstage1.fold_p", "vbpc", "xbias.sink_ref", "vbpc", "xstage1.fold_n", "vss"],
        ["vbn", "iref"]),
    Row("sinks_b", "vss", "D T B A r A B T D",
        {"A": ("xstage1.xsink_p", 3), "B": ("xstage1.xsink_n", 3), "r": ("xbias.xsink_ref", 1), "T": ("xbias.xpull_tail", 2)},
        ["vss", "xstage1.fold_p", "vbtail", "xbias.sink_ref", "vbtail", "xstage1.fold_n", "vss"],
        ["vbn", "iref"]),
    Row("bias_n", "vss", "D L L M M L L D",
        {"L": ("xbias.xpull_load", 3), "M": ("xbias.xmaster", 2)},
        ["vss", "vbp", "iref", "vss"],
        ["iref"]),
    Row("cmfb_n", "vss", "D T T T T C G T T T T D",
        {"T": ("xcmfb.xmtail", 1), "C": ("xbias.xcm_ref", 1), "G": ("xbias.xncas_diode", 1)},
        ["vss", "vbnc", "vbcm", "xcmfb.tail", "vss"],
        ["vbcm", "vbnc"]),
    Row("cmfb_pair", "vss", "D R R R R R S R R S R R R R R D",
        {"R": ("xcmfb.xmref", 2), "S": ("xcmfb.xmsense", 2)},
        ["vss", "xcmfb.tail", "xcmfb.load", "vcmfb"],
        ["vcm", "xcmfb.sense"]),
    Row("pair", "xstage1.tail", "D A B B A A B B A A B B A A B B A A B B A D",
        {"A": ("xstage1.xpair_p", 4), "B": ("xstage1.xpair_n", 4)},
        ["xstage1.tail", "xstage1.fold_p", "xstage1.fold_n", "xstage1.tail"],
        ["xstage1.tail", "xp", "xn", "xstage1.tail"]),
    Row("tail", "vdd", "D K T T T T T R T T T T T N C D",
        {"K": ("xbias.xsrc_sink", 3), "T": ("xstage1.xtail", 2), "R": ("xbias.xtail_ref", 2), "N": ("xbias.xsrc_ncas", 1),
         "C": ("xbias.xsrc_cm", 1)},
        ["vdd", "vbn", "vbnc", "vbcm", "vbtail", "xstage1.tail", "vdd"],
        ["vbtail"]),
    Row("cmfb_p_b", "vdd", "D G G G G G G A B B M A B A G G G G G G D",
        {"A": ("xstage1.xctrl_p", 1), "B": ("xstage1.xctrl_n", 1), "M": ("xcmfb.xmcmfb", 1), "G": ("xcmfb.xmload", 1)},
        ["vdd", "xcmfb.load", "xstage1.load_p", "vcmfb", "xstage1.load_n", "xcmfb.load", "vdd"],
        ["vcmfb", "xcmfb.load"]),
    Row("cmfb_p_a", "vdd", "D A B M A B D",
        {"A": ("xstage1.xctrl_p", 1), "B": ("xstage1.xctrl_n", 1), "M": ("xcmfb.xmcmfb", 1)},
        ["vdd", "vcmfb", "xstage1.load_p", "xstage1.load_n", "vcmfb", "vdd"],
        ["vcmfb"]),
    Row("cascodes_p", "vdd", "D K L C P C L K D",
        {"K": ("xstage1.xpcas_p", 4), "L": ("xstage1.xpcas_n", 4), "C": ("xbias.xload_cas", 3), "P": ("xbias.xpcas_diode", 1)},
        ["vdd", "vbpc", "o1p", "xstage1.load_p", "vbp", "xbias.load_ref", "vbp", "xstage1.load_n", "o1n", "vbpc", "vdd"],
        ["vbpc"]),
    Row("stage2_p_b", "vdd", "D P N N P P N N P P N N P P N N P P N N P D",
        {"P": ("xstage2.xmpp", 2), "N": ("xstage2.xmpn", 2)},
        ["vdd", "voutp", "voutn", "vdd"],
        ["vbp"]),
    Row("stage2_p_a", "vdd", "D P N N P P N N P P N A B R R R B A N P P N N P P N N P D",
        {"P": ("xstage2.xmpp", 2), "N": ("xstage2.xmpn", 2), "A": ("xstage1.xload_p", 1), "B": ("xstage1.xload_n", 1),
         "R": ("xbias.xload_ref", 1)},
        ["vdd", "voutp", "xstage1.load_p", "xbias.load_ref", "xstage1.load_n", "voutn", "vdd"],
        ["vbp"]),
]
GUARDED = {"pair"}

# tracks below the passive strip, upward
PASSIVE_TRACKS = ["voutp", "o1p", "sensep", "xcmfb.sense", "sensen", "o1n", "voutn"]

# trunk columns on metal 3, outward from the rows; each column holds the p and shared nets on the left and their
# mirrors on the right, and the nets of one column lie in rows that do not overlap
TRUNKS = [
    ("xstage1.fold_p", "xstage1.load_p"),
    ("o1p",),
    ("voutp",),
    ("xp", "vcm", "sensep"),
    ("vbn", "xbias.load_ref"),
    ("xbias.sink_ref", "xcmfb.tail", "xstage1.tail"),
    ("vbnc",),
    ("vbtail",),
    ("iref", "xcmfb.load"),
    ("vbp",),
    ("vbpc",),
    ("vbcm",),
    ("xcmfb.sense",),
]

# the CMFB output runs up the axis on a track of its own, because each 10 fF on it costs about a degree of the
# common-mode phase margin at ff_cold
AXIS = "vcmfb"
SUPPLIES = ("vdd", "vss")

# supply straps on metal 4, centres as fractions of the half width of the rows
STRAPS = (0.15, 0.5, 0.92)

# labelled beside the ports: the stage 1 outputs, which the model fit probes, and the nets that the wiring table
# names, so that they keep their names in the extraction and in the table
PROBED = ["o1p", "o1n", "vbn", "vbnc", "vbp", "vbpc", "vbtail", "vbcm", "vcmfb", "xstage1.fold_p", "xstage1.fold_n",
          "xstage1.load_p", "xstage1.load_n", "xcmfb.load", "xstage1.tail", "xcmfb.tail", "xcmfb.sense"]


# netlist

def flatten(cells, top):
    """Ports of top, and every element of its blocks with its nets named as in the top cell."""
    if top not in cells:
        raise LayoutError(f"no .subckt {top} in the circuits")
    devices = []
    for instance, cell, nodes, _ in cells[top].instances:
        if cell not in cells:
            raise LayoutError(f"{top}: {instance} uses {cell}, which is not in the circuits")
        inside = cells[cell]
        for owner, elements in ((top, cells[top].elements), (cell, inside.elements)):
            if elements:
                raise LayoutError(f"{owner}: no way to draw {', '.join(elements)}")
        inner = dict(zip(inside.ports, nodes))
        for name, model, terminals, parameters in inside.instances:
            try:
                values = {key: float(value) for key, value in parameters.items()}
            except ValueError:
                raise LayoutError(f"{cell}: {name} has a parameter that is not a number") from None
            nets = [inner.get(net, f"{instance}.{net}") for net in terminals]
            devices.append((f"{instance}.{name}", model, nets, values))
    return cells[top].ports, devices


@dataclass
class Group:
    """Parallel instances of one device, drawn as fingers of one width."""
    name: str
    model: str
    nets: tuple
    length: float
    finger: float
    fingers: int


def groups(devices):
    found = {}
    for name, model, nets, parameters in devices:
        if not MOS.match(model):
            continue
        key = re.sub(r"\d+$", "", name)
        fingers = int(parameters.get("nf", 1))
        group = Group(key, model, tuple(nets), parameters["l"], round(parameters["w"] / fingers, 4), fingers)
        if key in found:
            known = found[key]
            if (known.model, known.nets, known.length, known.finger) != (group.model, group.nets, group.length, group.finger):
                raise LayoutError(f"{name} is not a parallel copy of {key}")
            known.fingers += fingers
        else:
            found[key] = group
    return found


def mirrored(nets):
    return [MIRROR.get(net, net) for net in reversed(nets)]


def check_order(owner, nets):
    """A channel that holds a matched net reads the same from either edge with p and n exchanged."""
    if any(net in MIRROR for net in nets) and mirrored(nets) != list(nets):
        raise LayoutError(f"{owner}: tracks {nets} are not in mirror order")


# drawing

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.layers = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (um(grid(value)) for value in (x1, y1, x2, y2))
        self.cell.shapes(self.layers[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        x, y = grid(x), grid(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y, layer="m3_label"):
        self.cell.shapes(self.layers[layer]).insert(db.Text(text.replace(".", "_"), um(x), um(y)))

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.box("m1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.box("m2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.box("m2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        self.box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via2_pair(self, x, y):
        """Two via2 side by side along a track, so that every trunk junction carries twice its current's cuts."""
        for cut in (x - 0.2, x + 0.2):
            self.square("via2", cut, y, 0.2)
        self.box("m2", x - 0.385, y - 0.15, x + 0.385, y + 0.15)
        self.box("m3", x - 0.365, y - 0.165, x + 0.365, y + 0.165)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def contact_column(self, x, y1, y2, low, high):
        """licon, li and mcon over one source or drain, under an m1 stripe from low to high."""
        count = max(1, int((y2 - y1 - 0.12 + CONTACT) / (2 * CONTACT)))
        first = (y1 + y2) / 2 - (count - 1) * CONTACT
        for index in range(count):
            self.square("licon", x, first + 2 * CONTACT * index, CONTACT)
        top, bottom = first + 2 * CONTACT * (count - 1) + 0.165, first - 0.165
        self.box("li", x - 0.085, bottom, x + 0.085, top)
        mcons = max(1, int((top - bottom - 0.17 + 0.19) / 0.36))
        start = (top + bottom) / 2 - (mcons - 1) * 0.18
        for index in range(mcons):
            self.square("mcon", x, start + 0.36 * index, CONTACT)
        self.box("m1", x - STRIPE / 2, min(start - 0.145, low), x + STRIPE / 2, max(start + 0.36 * (mcons - 1) + 0.145, high))

    def strapped_tap(self, x1, x2, y):
        """A tap strip from x1 to x2 with its bottom at y, contacted and strapped in metal 1 along its length."""
        self.box("tap", x1, y, x2, y + 0.41)
        self.box("li", x1 + 0.04, y + 0.12, x2 - 0.04, y + 0.29)
        for index in range(int((x2 - x1 - 0.4) / 0.34)):
            self.square("licon", x1 + 0.285 + 0.34 * index, y + 0.205, CONTACT)
        self.metal_strap(x1 + 0.2, x2 - 0.2, y + 0.205, horizontal=True)

    def metal_strap(self, a, b, c, horizontal):
        """mcons at 0.36 um along li from a to b at c, under a metal 1 strap."""
        count = int((b - a - 0.17) / 0.36) + 1
        start = grid((a + b) / 2 - (count - 1) * 0.18)
        for index in range(count):
            along = start + 0.36 * index
            self.square("mcon", *((along, c) if horizontal else (c, along)), CONTACT)
        ends = (start - 0.145, start + 0.36 * (count - 1) + 0.145)
        if horizontal:
            self.box("m1", ends[0], c - 0.16, ends[1], c + 0.16)
        else:
            self.box("m1", c - 0.16, ends[0], c + 0.16, ends[1])

    def via_stack(self, x, y, width, height):
        """via2 and via3 arrays from a metal 2 rail up to a metal 4 strap, on a metal 3 pad."""
        columns = int((width - 0.4) / 0.4)
        rows = max(1, int((height - 0.17 + 0.2) / 0.4))
        x, y = grid(x), grid(y)
        for column in range(columns):
            for row in range(rows):
                cx, cy = x + (column - (columns - 1) / 2) * 0.4, y + (row - (rows - 1) / 2) * 0.4
                self.square("via2", cx, cy, 0.2)
                self.square("via3", cx, cy, 0.2)
        half = (columns - 1) * 0.2 + 0.2
        tall = (rows - 1) * 0.2 + 0.2
        self.box("m3", x - half - 0.1, y - tall - 0.1, x + half + 0.1, y + tall + 0.1)
        return columns * rows


def draw_ring(canvas, x1, y1, x2, y2):
    """A p tap ring, contacted and strapped in metal 1 on all four sides."""
    width = 0.41
    for side in [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]:
        canvas.box("tap", *side)
        canvas.box("psdm", side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    canvas.box("li", x1 + 0.12, y1 + 0.12, x2 - 0.12, y1 + 0.29)
    canvas.box("li", x1 + 0.12, y2 - 0.29, x2 - 0.12, y2 - 0.12)
    canvas.box("li", x1 + 0.12, y1 + 0.12, x1 + 0.29, y2 - 0.12)
    canvas.box("li", x2 - 0.29, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    for index in range(int((x2 - x1 - 0.4) / 0.34)):
        for y in (y1 + 0.205, y2 - 0.205):
            canvas.square("licon", x1 + 0.285 + 0.34 * index, y, CONTACT)
    for index in range(int((y2 - y1 - 1.24) / 0.34)):
        for x in (x1 + 0.205, x2 - 0.205):
            canvas.square("licon", x, y1 + 0.625 + 0.34 * index, CONTACT)
    canvas.metal_strap(x1 + 0.2, x2 - 0.2, y1 + 0.205, horizontal=True)
    canvas.metal_strap(x1 + 0.2, x2 - 0.2, y2 - 0.205, horizontal=True)
    canvas.metal_strap(y1 + 0.6, y2 - 0.6, x1 + 0.205, horizontal=False)
    canvas.metal_strap(y1 + 0.6, y2 - 0.6, x2 - 0.205, horizontal=False)


@dataclass
class Unit:
    """One diffusion of one device: source, gate, drain and so on; a dummy is one finger tied to the body."""
    group: Group
    fingers: int
    dummy: str = ""
    x: float = 0.0

    def width(self):
        return 2 * END + self.fingers * self.group.length + (self.fingers - 1) * MIDDLE

    def height(self):
        return self.group.finger

    def live(self):
        return not self.dummy

    def columns(self):
        """Source and drain nets of the columns from left to right; a unit right of the axis is drawn mirrored."""
        if not self.live():
            return [self.dummy] * (self.fingers + 1)
        drain, _, source = self.group.nets[:3]
        nets = [source if index % 2 == 0 else drain for index in range(self.fingers + 1)]
        return nets[::-1] if self.x + self.width() / 2 > 0.001 else nets

    def gate(self):
        return self.group.nets[1] if self.live() else self.dummy


def n_type(model):
    return MOS.match(model).group(1) == "n"


def place(row, found):
    """Units of one row, centred on the axis at x = 0."""
    letters = row.units.split()
    if len(letters) < 3 or letters[0] != "D" or letters[-1] != "D" or "D" in letters[1:-1]:
        raise LayoutError(f"{row.name}: a row has one dummy D at each end and none between")
    units = []
    for letter in letters[1:-1]:
        if letter not in row.legend:
            raise LayoutError(f"{row.name}: the letter {letter} is not in the legend")
        name, fingers = row.legend[letter]
        if name not in found:
            raise LayoutError(f"{row.name}: {name} is not a transistor of the circuits")
        units.append(Unit(found[name], fingers))
    unused = set(row.legend) - set(letters)
    if unused:
        raise LayoutError(f"{row.name}: the legend names {', '.join(sorted(unused))}, which the row does not use")
    units = [Unit(units[0].group, 1, dummy=row.body)] + units + [Unit(units[-1].group, 1, dummy=row.body)]
    kinds = {(n_type(unit.group.model), unit.group.model.endswith("lvt")) for unit in units}
    if len(kinds) != 1:
        raise LayoutError(f"{row.name}: a row holds one device type and one threshold")
    x = -(sum(unit.width() for unit in units) + UNIT_GAP * (len(units) - 1)) / 2
    for unit in units:
        unit.x = x
        x += unit.width() + UNIT_GAP
    return units


def check_fingers(found, rows):
    drawn = {}
    for row in ROWS:
        for unit in rows[row.name]:
            if not unit.dummy:
                drawn[unit.group.name] = drawn.get(unit.group.name, 0) + unit.fingers
    for name, group in sorted(found.items()):
        if drawn.get(name, 0) != group.fingers:
            raise LayoutError(f"{name} has {group.fingers} fingers in the circuits and {drawn.get(name, 0)} in the floorplan")


def check_centroids(rows, baselines):
    """Each matched pair shares one centroid on the axis, to within the 5 nm grid."""
    for pair in MATCHED:
        centres = []
        for name in pair:
            weight = x = y = 0.0
            for row in ROWS:
                for unit in rows[row.name]:
                    if unit.group.name == name and not unit.dummy:
                        weight += unit.fingers
                        x += unit.fingers * (unit.x + unit.width() / 2)
                        y += unit.fingers * baselines[row.name]
            centres.append((x / weight, y / weight))
        (xp, yp), (xn, yn) = centres
        if max(abs(xp), abs(xn), abs(yp - yn)) > 0.005:
            raise LayoutError(f"{pair[0]} and {pair[1]} are not common-centroid about the axis: "
                              f"({xp:.2f}, {yp:.2f}) and ({xn:.2f}, {yn:.2f})")


class Core:
    def __init__(self, canvas, devices, ports, cells):
        self.canvas, self.ports, self.cells = canvas, ports, cells
        self.found, self.passives = groups(devices), passives(devices)
        self.rows = {row.name: place(row, self.found) for row in ROWS}
        check_fingers(self.found, self.rows)
        widest = max(unit.x + unit.width() for units in self.rows.values() for unit in units)
        self.half = grid(widest + 1.0)
        self.places = {}      # net: [(y, x1, x2)] of its tracks
        self.wells = []       # (body, box)
        self.ring_ties = []   # (x, y1, y2) of the via stacks up the sides of the guard ring
        self.rails = []       # (net, y, height) of the supply rails and tracks
        self.channels = {}    # net: set of channels that hold it
        for row in ROWS:
            for kind, nets in (("sd", row.tracks), ("gate", row.gates)):
                check_order(f"{row.name} {kind}", nets)
                for net in nets:
                    self.channels.setdefault(net, set()).add((row.name, kind))
        check_order("passives", PASSIVE_TRACKS)
        for net in PASSIVE_TRACKS:
            self.channels.setdefault(net, set()).add(("passives", "sd"))
        self.trunked = {net for net, where in self.channels.items() if len(where) > 1} | set(self.ports)
        self.trunked -= set(SUPPLIES) | {AXIS}
        self.columns = self.trunk_columns()

    # trunks

    def trunk_columns(self):
        columns = {}
        for index, nets in enumerate(TRUNKS):
            for net in nets:
                if net in MIRROR and net not in P_SIDE:
                    raise LayoutError(f"the trunk column of {net} names the n side; the left column holds p nets")
                for side, name in ((-1, net), (1, MIRROR.get(net, net))):
                    if name in columns.get(side, {}):
                        raise LayoutError(f"{name} is in two trunk columns")
                    columns.setdefault(side, {})[name] = index
        listed = set(columns.get(-1, {})) | set(columns.get(1, {}))
        missing, extra = self.trunked - listed, listed - self.trunked
        if missing:
            raise LayoutError(f"no trunk column for {', '.join(sorted(missing))}")
        if extra:
            raise LayoutError(f"trunk columns for {', '.join(sorted(extra))}, which stay in one channel")
        return columns

    def sides(self, net):
        """Sides whose trunk the net reaches: p nets the left, n nets the right, shared nets both."""
        if net not in self.trunked:
            return []
        if net in MIRROR:
            return [-1] if net in P_SIDE else [1]
        return [-1, 1]

    def trunk_x(self, net, side):
        return side * (self.half + TRUNK_GAP + TRUNK / 2 + self.columns[side][net] * TRUNK_PITCH)

    def span(self, net, left, right):
        """Ends of a track whose pins lie from left to right."""
        if net in SUPPLIES:
            return -self.half, self.half
        if net == AXIS:
            return min(left, -0.2), max(right, 0.2)
        x1, x2 = left, right
        for side in self.sides(net):
            if side < 0:
                x1 = self.trunk_x(net, side) - 0.2
            else:
                x2 = self.trunk_x(net, side) + 0.2
        return x1, x2

    def track(self, net, y, left, right, height=TRACK):
        x1, x2 = self.span(net, left, right)
        self.canvas.box("m2", x1 - 0.2, y - height / 2, x2 + 0.2, y + height / 2)
        self.places.setdefault(net, []).append((y, x1, x2))
        if net in SUPPLIES:
            self.rails.append((net, y, height))

    # rows

    def draw(self):
        self.bottom_bus = (0.0, BUS)
        y = BUS + 1.0
        self.baselines = {}
        for row in ROWS:
            y = self.draw_row(row, y) + 0.45
        check_centroids(self.rows, self.baselines)
        self.draw_wells()
        top_bus = y + 0.5
        self.top_bus = (top_bus, top_bus + BUS)
        self.draw_passives(top_bus + BUS + 1.0)
        self.draw_trunks()
        self.draw_axis()
        self.draw_supplies()

    def draw_row(self, row, y):
        canvas, units = self.canvas, self.rows[row.name]
        if row.tracks[0] != row.body:
            raise LayoutError(f"{row.name}: the first track is the body rail, {row.body}")
        guarded = row.name in GUARDED
        nmos = n_type(units[1].group.model)

        # the guard ring's bottom side carries a vss rail, below the row's own rail
        ring_bottom = y
        if guarded:
            y += 1.4 - 0.6
        strap = y + RAIL / 2
        tap_bottom = strap - 0.205
        canvas.strapped_tap(-self.half, self.half, tap_bottom)
        self.track(row.body, strap, -self.half, self.half, height=RAIL)
        for index in range(int((2 * self.half - 0.6) / 0.6)):
            canvas.via1(-self.half + 0.6 + 0.6 * index, strap)

        # source and drain tracks, and the lowest baseline from which every pin still reaches its track
        sd = {}
        first = strap + RAIL / 2 + 0.25 + TRACK / 2
        for index, net in enumerate(row.tracks[1:]):
            sd.setdefault(net, []).append(first + PITCH * index)
        baseline = tap_bottom + 0.86
        for unit in units:
            for net in unit.columns():
                if net != row.body:
                    if net not in sd:
                        raise LayoutError(f"{row.name}: no source or drain track for {net}")
                    baseline = max(baseline, min(sd[net]) - unit.height() + 0.16)
        baseline = math.ceil(baseline * 200) / 200
        self.baselines[row.name] = baseline
        low = min(baseline, first - 0.16)
        tallest = max(unit.height() for unit in units)

        # gate tracks over the tallest gate bar and the highest source or drain track
        gate_first = max(baseline + tallest + 0.55 + 0.25 + TRACK / 2, first + PITCH * (len(row.tracks) - 1))
        gates = {}
        for index, net in enumerate(row.gates):
            gates.setdefault(net, []).append(gate_first + PITCH * index)
        gate_top = gate_first + PITCH * (len(row.gates) - 1) + 0.16
        pins = {}

        for unit in units:
            self.draw_unit(row, unit, baseline, strap, low, sd, gates, gate_top, pins)
        # every track spans its row, so that neighbouring tracks run alongside each other over the same length
        ends = (units[0].x, units[-1].x + units[-1].width())
        for channel, key in ((sd, lambda net: net), (gates, lambda net: (net, "gate"))):
            for net, ys in channel.items():
                if key(net) not in pins and net != row.body:
                    raise LayoutError(f"{row.name}: no pin on the track of {net}")
                left, right = pins.get(key(net), ends)
                if net != AXIS:
                    left, right = min(left, ends[0]), max(right, ends[1])
                for place in ys:
                    self.track(net, place, left, right)

        # implants, threshold adjust and well
        left, right = units[0].x, units[-1].x + units[-1].width()
        diff_implant, tap_implant = ("nsdm", "psdm") if nmos else ("psdm", "nsdm")
        canvas.box(diff_implant, left - 0.125, baseline - 0.2, right + 0.125, baseline + tallest + 0.125)
        canvas.box(tap_implant, -self.half - 0.125, tap_bottom - 0.125, self.half + 0.125, tap_bottom + 0.535)
        if units[1].group.model.endswith("lvt"):
            canvas.box("lvtn", left - 0.18, baseline - 0.18, right + 0.18, baseline + tallest + 0.75)
        row_top = gate_top + 0.15
        well_top = baseline + tallest + 0.85
        if tallest > 10:
            # a second strip above the gate tracks keeps the far end of tall fingers within the latch-up distance of a tap
            upper = gate_top + 0.9
            canvas.strapped_tap(-self.half, self.half, upper - 0.205)
            canvas.box(tap_implant, -self.half - 0.125, upper - 0.33, self.half + 0.125, upper + 0.33)
            self.track(row.body, upper, -self.half, self.half, height=RAIL)
            for index in range(int((2 * self.half - 0.6) / 0.6)):
                canvas.via1(-self.half + 0.6 + 0.6 * index, upper)
            row_top = upper + RAIL / 2 + 0.15
            well_top = max(well_top, upper + 0.205 + 0.18)
        if not nmos:
            well = (-self.half - 0.18, tap_bottom - 0.18, self.half + 0.18, well_top)
            self.wells.append((row.body, well))
            if guarded:
                ring = (well[0] - 0.6, ring_bottom, well[2] + 0.6, max(well[3], row_top + 0.3) + 0.6)
                draw_ring(canvas, *ring)

                # every side of the ring is tied to vss: rails along the bottom and top, via stacks up both sides
                # between the source and drain tracks and the gate tracks, which reach the vss straps in metal 4
                for y in (ring_bottom + 0.205, ring[3] - 0.205):
                    self.track("vss", y, -self.half, self.half, height=0.6)
                    for index in range(int((2 * self.half - 0.6) / 0.6)):
                        canvas.via1(-self.half + 0.6 + 0.6 * index, y)
                # only the outer straps reach the top rail, so that no vss strap crosses the pair itself
                self.ring_top = self.rails.pop()
                low = max(y for ys in sd.values() for y in ys) + 0.5
                high = gate_first - 0.5
                for x in (ring[0] + 0.205, ring[2] - 0.205):
                    canvas.box("m2", x - 0.16, low, x + 0.16, high)
                    for index in range(int((high - low - 0.3) / 0.6) + 1):
                        canvas.via1(x, low + 0.15 + 0.6 * index)
                    canvas.via_stack(x, (low + high) / 2, 0.8, high - low)
                    self.ring_ties.append((x, low, high))
                row_top = ring[3] + 0.6
        return row_top

    def draw_unit(self, row, unit, baseline, strap, low, sd, gates, gate_top, pins):
        canvas, group = self.canvas, unit.group
        x0, width, height, length = unit.x, unit.width(), unit.height(), group.length
        canvas.box("diff", x0, baseline, x0 + width, baseline + height)

        # gates and their bar
        starts = [x0 + END + index * (length + MIDDLE) for index in range(unit.fingers)]
        bar_bottom = baseline + height + 0.22
        for left in starts:
            canvas.box("poly", left, baseline - 0.13, left + length, bar_bottom)
        centre = x0 + width / 2
        canvas.box("poly", min(starts[0], centre - 0.135), bar_bottom, max(starts[-1] + length, centre + 0.135), bar_bottom + 0.33)
        contact_y = bar_bottom + 0.165
        canvas.square("licon", centre, contact_y, CONTACT)
        canvas.box("npc", centre - 0.185, bar_bottom - 0.02, centre + 0.185, bar_bottom + 0.35)
        canvas.box("li", centre - 0.085, bar_bottom, centre + 0.085, bar_bottom + 0.33)
        canvas.square("mcon", centre, contact_y, CONTACT)

        # sources and drains
        columns = [x0 + 0.125] + [left + length + GATE_GAP + CONTACT / 2 for left in starts]
        columns[-1] = x0 + width - 0.125
        top = baseline + height
        for x, net in zip(columns, unit.columns()):
            if net == row.body:
                canvas.contact_column(x, baseline, top, strap, top)
            else:
                canvas.contact_column(x, baseline, top, low, top)
            reached = [y for y in sd.get(net, []) if (strap if net == row.body else low) + 0.16 - 1e-6 <= y <= top - 0.16 + 1e-6]
            if net != row.body and not reached:
                raise LayoutError(f"{row.name}: the track of {net} is out of reach of {group.name}")
            for y in reached:
                canvas.via1(x, y)
            if net != row.body or reached:
                left, right = pins.get(net, (x, x))
                pins[net] = (min(left, x), max(right, x))

        if not unit.live():
            # a dummy's gate is tied to its contacts over the top of the diffusion
            canvas.box("m1", x0 + 0.125 - STRIPE / 2, top - 0.3, x0 + width - 0.125 + STRIPE / 2, contact_y + 0.145)
            return
        net = unit.gate()
        if net not in gates:
            raise LayoutError(f"{row.name}: no gate track for {net}")
        canvas.box("m1", centre - STRIPE / 2, contact_y - 0.145, centre + STRIPE / 2, gate_top)
        for y in gates[net]:
            canvas.via1(centre, y)
        left, right = pins.get((net, "gate"), (centre, centre))
        pins[(net, "gate")] = (min(left, centre), max(right, centre))

    def draw_wells(self):
        for body in sorted({body for body, _ in self.wells}):
            boxes = [box for owner, box in self.wells if owner == body]
            self.canvas.box("nwell", min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    # trunks, axis and supplies

    def draw_trunks(self):
        unlabelled = (set(self.ports) | set(PROBED)) - self.trunked - set(SUPPLIES) - {AXIS}
        if unlabelled:
            raise LayoutError(f"no trunk to label {', '.join(sorted(unlabelled))} on")
        for net in sorted(self.trunked):
            places = self.places.get(net, [])
            if not places:
                raise LayoutError(f"the net {net} reaches no track")
            for side in self.sides(net):
                x = self.trunk_x(net, side)
                ys = [y for y, _, _ in places]
                self.canvas.box("m3", x - TRUNK / 2, min(ys) - 0.3, x + TRUNK / 2, max(ys) + 0.3)
                for y in ys:
                    self.canvas.via2_pair(x, y)
                first_side = self.sides(net)[0]
                if side == first_side and (net in self.ports or net in PROBED):
                    self.canvas.label(net, x, max(ys))
        for side in (-1, 1):
            spans = {}
            for net, column in self.columns[side].items():
                ys = [y for y, _, _ in self.places.get(net, [])]
                spans.setdefault(column, []).append((min(ys) - 0.3, max(ys) + 0.3, net))
            for column, found in spans.items():
                found.sort()
                for (_, top, first), (bottom, _, second) in zip(found, found[1:]):
                    if bottom < top + 0.5:
                        raise LayoutError(f"{first} and {second} overlap in one trunk column")

    def draw_axis(self):
        ys = [y for y, _, _ in self.places.get(AXIS, [])]
        if not ys:
            raise LayoutError(f"{AXIS} reaches no track")
        self.canvas.box("m3", -TRUNK / 2, min(ys) - 0.3, TRUNK / 2, max(ys) + 0.3)
        for y in ys:
            self.canvas.via2(0.0, y)
        self.canvas.label(AXIS, 0.0, max(ys))

    def draw_supplies(self):
        """Metal 4 buses at the bottom (vss) and top (vdd), each with straps down to every rail of its net."""
        canvas = self.canvas
        centres = sorted(side * round(fraction * self.half, 1) for fraction in STRAPS for side in (-1, 1))
        for net, (y1, y2) in (("vss", self.bottom_bus), ("vdd", self.top_bus)):
            rails = [(y, height) for name, y, height in self.rails if name == net]
            canvas.box("m4", centres[0] - STRAP / 2, y1, centres[-1] + STRAP / 2, y2)
            canvas.label(net, 0.0, (y1 + y2) / 2, layer="m4_label")
            far = min(y for y, _ in rails) if net == "vdd" else max(y for y, _ in rails)
            for x in centres:
                canvas.box("m4", x - STRAP / 2, min(far - 0.6, y1), x + STRAP / 2, max(far + 0.6, y2))
                for y, height in rails:
                    canvas.via_stack(x, y, STRAP, height)
            if net == "vss":
                _, top, height = self.ring_top
                for x, low, high in self.ring_ties:
                    strap = centres[0] if x < 0 else centres[-1]
                    canvas.box("m4", strap - STRAP / 2, far, strap + STRAP / 2, top + 0.6)
                    canvas.via_stack(strap, top, STRAP, height)
                    canvas.box("m4", min(strap, x - 0.3), low, max(strap, x + 0.3), high)

    # passive strip

    def local(self, net, names):
        return net not in self.ports and self.users.get(net, set()) <= names

    def draw_passives(self, y):
        self.users = {}
        for name, passive in self.passives.items():
            for net in passive.nets:
                self.users.setdefault(net, set()).add(name)
        for group in self.found.values():
            for net in group.nets:
                self.users.setdefault(net, set()).add(group.name)
        places = {}
        for index, net in enumerate(PASSIVE_TRACKS):
            places.setdefault(net, []).append(y + TRACK / 2 + PITCH * index)
        bottom = y
        base = y + PITCH * len(PASSIVE_TRACKS) + 2.0
        leads = {}

        def down(net, x):
            if net not in places:
                raise LayoutError(f"passives: no track for {net}")
            leads.setdefault(net, []).append(x)
            return places[net], bottom

        height = 0.0
        for side, sign in (("n", 1), ("p", -1)):
            placed, offset = {}, PASSIVE_GAP / 2
            for stem in HALF:
                passive, (cell, terminals) = self.passives[stem + side], self.cells[stem]
                box = cell.dbbox()
                partner = next((res for res, cap in PASSIVE_STRAPS.items() if cap == stem), None)
                # a capacitor's bottom-plate contact strip faces away from the resistor that reaches its top plate
                flip = partner is not None and HALF.index(partner) > HALF.index(stem)
                dx = offset + (box.right if flip else -box.left)
                if sign < 0:
                    flip, dx = not flip, -dx
                trans = db.DTrans(db.DVector(dx, base - box.bottom)) * db.DTrans(db.DTrans.M90 if flip else db.DTrans.R0)
                self.canvas.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
                placed[stem] = (passive, {key: [trans * part for part in value] if isinstance(value, list) else trans * value
                                          for key, value in terminals.items()})
                offset += box.width() + PASSIVE_GAP
                height = max(height, box.height())
            for resistor, capacitor in PASSIVE_STRAPS.items():
                self.wire_pair(placed[resistor], placed[capacitor], down)
        for net, ys in places.items():
            if net not in leads:
                raise LayoutError(f"passives: no lead on the track of {net}")
            for place in ys:
                self.track(net, place, min(leads[net]), max(leads[net]))
        return base + height

    def wire_pair(self, resistor, capacitor, down):
        """The resistor's end that meets the top plate is strapped to it in metal 4; leads run down through the channel."""
        canvas = self.canvas
        (res, res_terminals), (cap, cap_terminals) = resistor, capacitor
        top, bottom = cap.nets
        if top not in res.nets:
            raise LayoutError(f"{res.name} does not meet the top plate of {cap.name}")
        other = res.nets[1] if res.nets[0] == top else res.nets[0]
        plate = cap_terminals["top"]
        straight = abs(res_terminals["ends"][0].center().x - res_terminals["ends"][1].center().x) < 0.01
        if straight:
            lead, strap = sorted(res_terminals["ends"], key=lambda end: end.center().y)
        else:
            strap, lead = sorted(res_terminals["ends"], key=lambda end: abs(end.center().x - plate.center().x))

        x, y = snap(strap.center().x), snap(strap.center().y)  # a generated end may be centred off the 5 nm grid
        if not plate.bottom + 0.5 < y < plate.top - 0.5:
            raise LayoutError(f"the end of {res.name} lies beside no part of the top plate of {cap.name}")
        canvas.via1(x, y)
        canvas.via2(x, y)
        canvas.via3(x, y)
        canvas.box("m3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)  # a lone via stack pad is under the metal 3 minimum area
        far = plate.left + 1.0 if plate.center().x > x else plate.right - 1.0
        canvas.box("m4", x, y - 0.25, far, y + 0.25)

        # every lead runs to the bottom of the channel, so the p and n leads are alike in length
        names = {res.name, cap.name}
        for end, net in ((strap, top), (lead, other)):
            if self.local(net, names):
                continue
            if straight and end is strap:
                raise LayoutError(f"the upper end of {res.name} has no way down to the channel")
            x = snap(end.center().x)
            places, floor = down(net, x)
            canvas.box("m1", x - STRIPE / 2, floor, x + STRIPE / 2, end.bottom + 0.2)
            for place in places:
                canvas.via1(x, place)
        if not self.local(bottom, names):
            x = snap(cap_terminals["bottom"].center().x)
            places, floor = down(bottom, x)
            canvas.box("m3", x - 0.2, floor, x + 0.2, cap_terminals["bottom"].bottom + 0.5)
            for place in places:
                canvas.via2(x, place)


# passives, drawn by the kit's Magic generators and placed here

@dataclass
class Passive:
    name: str
    model: str
    nets: tuple       # resistor ends, or top and bottom plate
    parameters: dict


def passives(devices):
    found = {}
    for name, model, nets, parameters in devices:
        if RESISTOR.match(model):
            found[name] = Passive(name, model, tuple(nets[:2]), parameters)
        elif model == MIM:
            found[name] = Passive(name, model, tuple(nets), parameters)
        elif not MOS.match(model):
            raise LayoutError(f"{name}: no way to draw {model}")
    return found


def settings(passive):
    parameters = passive.parameters
    if passive.model == MIM:
        return {"w": parameters["w"], "l": parameters["l"]}

    # a long resistor is folded into an even number of fingers, so that both of its ends lie at the bottom
    length = parameters["l"]
    fingers = 1 if length <= LONGEST_FINGER else 2 * math.ceil(length / LONGEST_FINGER / 2)
    found = {"l": round(length / fingers, 3), "guard": 0}
    if fingers > 1:
        found.update(nx=fingers, snake=1)
    return found



def snap(value):
    return round(value / 0.01) * 0.01




def load_passive(layout, folder, name, model):
    """Copies one generated device into the layout, with metal 1 on the ends that Magic leaves in li."""
    source = db.Layout()
    source.read(str(folder / f"{name}.gds"))
    if source.cell(name) is None:
        raise LayoutError(f"{name}.gds holds no cell {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))

    if model == MIM:
        tops = sorted(boxes(layout, cell, "m4"), key=lambda box: box.area())
        bottoms = boxes(layout, cell, "m3")
        if not tops or len(bottoms) != 1:
            raise LayoutError(f"{name}: no single top plate in metal 4 and bottom plate in metal 3")
        return cell, {"top": tops[-1], "bottom": bottoms[0]}

    cuts = region(layout, cell, "mcon")
    metal = boxes(layout, cell, "m1")
    ends = []
    for end in boxes(layout, cell, "li"):
        if not (cuts & db.Region(db.Box(end.to_itype(layout.dbu)))).is_empty():
            # Magic contacted this end itself; its metal 1 over the end is the terminal
            over = [box for box in metal if box.overlaps(end)]
            if not over:
                raise LayoutError(f"{name}: a contacted resistor end has no metal 1 over it")
            ends.append(over[0])
            continue
        columns = max(1, int((end.width() - 0.17 + 0.19) / 0.36))
        rows = max(1, int((end.height() - 0.17 + 0.19) / 0.36))
        for column in range(columns):
            for row in range(rows):
                x = end.center().x + (column - (columns - 1) / 2) * 0.36
                y = end.center().y + (row - (rows - 1) / 2) * 0.36
                cell.shapes(layout.layer(*LAYERS["mcon"])).insert(db.DBox(x - 0.085, y - 0.085, x + 0.085, y + 0.085))
        cell.shapes(layout.layer(*LAYERS["m1"])).insert(end)
        ends.append(end)
    if len(ends) != 2:
        raise LayoutError(f"{name}: {len(ends)} resistor ends found, where two were expected")
    return cell, {"ends": ends}


def passive_cells(layout, found):
    """One generated cell for each device of HALF, checked to be alike on both sides."""
    wanted = {}
    for stem in HALF:
        sides = [found.get(stem + side) for side in "pn"]
        if None in sides:
            raise LayoutError(f"no {stem}p and {stem}n in the circuits")
        if (sides[0].model, settings(sides[0])) != (sides[1].model, settings(sides[1])):
            raise LayoutError(f"{stem}p and {stem}n are not drawn alike")
        wanted["pga_ota_" + stem.rsplit(".x", 1)[1]] = (sides[0].model, settings(sides[0]))
    drawn = set(found) - {stem + side for stem in HALF for side in "pn"}
    if drawn:
        raise LayoutError(f"no place in the floorplan for {', '.join(sorted(drawn))}")
    with tempfile.TemporaryDirectory(prefix="pga_ota_passives_") as folder:
        generate(wanted, Path(folder))
        return {stem: load_passive(layout, Path(folder), name, model)
                for stem, (name, (model, _)) in zip(HALF, wanted.items())}


# the passive strip above the rows; from the centre outward, each side holds the CMFB sense capacitor and
# resistor, then the nulling resistor and the Miller capacitor, and the p side is the mirror image of the n side
HALF = ["xcmfb.xcs", "xcmfb.xrs", "xstage2.xrz", "xstage2.xcc"]
PASSIVE_STRAPS = {"xcmfb.xrs": "xcmfb.xcs", "xstage2.xrz": "xstage2.xcc"}
PASSIVE_GAP = 2.0


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the pga_ota core from the sizes in the circuit files")
    parser.add_argument("--circuits", default="circuits")
    parser.add_argument("--out", default="build/layout/pga_ota.gds")
    args = parser.parse_args(argv)
    try:
        try:
            cells = subcircuits(args.circuits)
        except NetlistError as error:
            raise LayoutError(str(error)) from None
        ports, devices = flatten(cells, "pga_ota")
        layout = db.Layout()
        layout.dbu = 0.001
        drawn = passive_cells(layout, passives(devices))
        canvas = Canvas(layout, layout.create_cell("pga_ota"))
        Core(canvas, devices, ports, drawn).draw()
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
