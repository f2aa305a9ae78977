import math
import re
import sys
from collections import Counter
from dataclasses import dataclass, field

from layout.kit import LayoutError, devices_of, grid, load_parts, run
from pga.devices import subcircuits

MOS = re.compile(r"sky130_fd_pr__([np])fet_01v8(_lvt)?$")
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po_\dp\d+$")
MIM = "sky130_fd_pr__cap_mim_m3_1"
LONGEST_FINGER = 15.0

# contacts and units, um; an end device stands further off, clear of the lvtn of the row it ends
CONTACT, GATE_GAP, END, MIDDLE, STRIPE, UNIT_GAP, END_GAP = 0.17, 0.055, 0.265, 0.28, 0.29, 0.27, 0.5

# tracks, trunks and supplies, um; strap centres are fractions of the half width of the rows
TRACK, PITCH, RAIL = 0.3, 0.55, 1.2
TRUNK, TRUNK_PITCH, TRUNK_GAP = 0.4, 1.0, 1.5
BUS, STRAP, STRAPS = 5.0, 3.0, (0.15, 0.5, 0.92)
PASSIVE_GAP = 2.0

# matched nets and devices, p side first
PAIRS = [("xp", "xn"), ("o1p", "o1n"), ("voutp", "voutn"), ("sensep", "sensen"), ("xstage2.zp", "xstage2.zn"),
         ("xstage1.fold_p", "xstage1.fold_n"), ("xstage1.load_p", "xstage1.load_n")]
MIRROR = {p: n for p, n in PAIRS} | {n: p for p, n in PAIRS}
MATCHED = [("xstage2.xmnp", "xstage2.xmnn"), ("xstage2.xmpp", "xstage2.xmpn"), ("xstage1.xpair_p", "xstage1.xpair_n"),
           ("xstage1.xsink_p", "xstage1.xsink_n"), ("xstage1.xncas_p", "xstage1.xncas_n"),
           ("xstage1.xpcas_p", "xstage1.xpcas_n"), ("xstage1.xload_p", "xstage1.xload_n"),
           ("xstage1.xctrl_p", "xstage1.xctrl_n")]


@dataclass
class Row:
    name: str
    body: str
    units: str      # one letter a unit, left to right, between two dummies D, with end devices outside them
    legend: dict    # letter: (device, fingers in each unit)
    tracks: list    # source and drain tracks upward, the first being the body rail
    gates: list     # gate tracks upward
    outer: list = field(default_factory=list)  # tracks of the end devices, above the source and drain tracks


# floorplan, bottom to top; the enable devices stand outside the dummies at the ends of four rows
ROWS = [
    Row("stage2_n", "vss", "P D K L N M M N M N N M R M N N M N M M N L K D Q",
        {"M": ("xstage2.xmnp", 1), "N": ("xstage2.xmnn", 1), "K": ("xstage1.xncas_p", 4), "L": ("xstage1.xncas_n", 4),
         "R": ("xbias.xsink_cas", 3), "P": ("xstage2.xoff_p", 1), "Q": ("xstage2.xoff_n", 1)},
        ["vss", "voutp", "o1p", "xstage1.fold_p", "vbn", "xbias.sink_ref", "vbn", "xstage1.fold_n", "o1n", "voutn", "vss"],
        ["vbnc", "o1p", "o1n", "vbnc"], ["enb"]),
    Row("sinks_a", "vss", "D P A B r B A P D",
        {"A": ("xstage1.xsink_p", 3), "B": ("xstage1.xsink_n", 3), "r": ("xbias.xsink_ref", 1), "P": ("xbias.xpull_pcas", 1)},
        ["vss", "xstage1.fold_p", "vbpc", "xbias.sink_ref", "vbpc", "xstage1.fold_n", "vss"], ["vbn", "iref"]),
    Row("sinks_b", "vss", "D T B A r A B T D",
        {"A": ("xstage1.xsink_p", 3), "B": ("xstage1.xsink_n", 3), "r": ("xbias.xsink_ref", 1), "T": ("xbias.xpull_tail", 2)},
        ["vss", "xstage1.fold_p", "vbtail", "xbias.sink_ref", "vbtail", "xstage1.fold_n", "vss"], ["vbn", "iref"]),
    Row("bias_n", "vss", "D L L M M L L D", {"L": ("xbias.xpull_load", 3), "M": ("xbias.xmaster", 2)},
        ["vss", "vbp", "iref", "vss"], ["iref"]),
    Row("cmfb_n", "vss", "I S K D T T T T C G T T T T D M V",
        {"T": ("xcmfb.xmtail", 1), "C": ("xbias.xcm_ref", 1), "G": ("xbias.xncas_diode", 1), "I": ("xbias.xshunt_iref", 1),
         "S": ("xbias.xoff_sink", 1), "K": ("xbias.xoff_ncas", 1), "M": ("xbias.xoff_cm", 1), "V": ("xbias.xinv_n", 1)},
        ["vss", "vbnc", "vbcm", "xcmfb.tail", "vss", "vbn", "iref", "enb", "ena"], ["vbcm", "vbnc"]),
    Row("cmfb_pair", "vss", "D R R R R R S R R S R R R R R D", {"R": ("xcmfb.xmref", 2), "S": ("xcmfb.xmsense", 2)},
        ["vss", "xcmfb.tail", "xcmfb.load", "vcmfb"], ["vcm", "xcmfb.sense"]),
    Row("pair", "xstage1.tail", "D A B B A A B B A A B B A A B B A A B B A D",
        {"A": ("xstage1.xpair_p", 4), "B": ("xstage1.xpair_n", 4)},
        ["xstage1.tail", "xstage1.fold_p", "xstage1.fold_n", "xstage1.tail"], ["xstage1.tail", "xp", "xn", "xstage1.tail"]),
    Row("tail", "vdd", "U L D K T T T T T R T T T T T N C D P V",
        {"K": ("xbias.xsrc_sink", 3), "T": ("xstage1.xtail", 2), "R": ("xbias.xtail_ref", 2), "N": ("xbias.xsrc_ncas", 1),
         "C": ("xbias.xsrc_cm", 1), "U": ("xbias.xoff_tail", 1), "L": ("xbias.xoff_load", 1), "P": ("xbias.xoff_pcas", 1),
         "V": ("xbias.xinv_p", 1)},
        ["vdd", "vbn", "vbnc", "vbcm", "vbtail", "xstage1.tail", "vdd"], ["vbtail"], ["vbp", "vbpc", "enb", "ena"]),
    # the controlled loads sit three and two a side in two rows, whose offsets from the axis cancel exactly
    Row("cmfb_p_b", "vdd", "D G G G G G G A B B M A B A G G G G G G D",
        {"A": ("xstage1.xctrl_p", 1), "B": ("xstage1.xctrl_n", 1), "M": ("xcmfb.xmcmfb", 1), "G": ("xcmfb.xmload", 1)},
        ["vdd", "xcmfb.load", "xstage1.load_p", "vcmfb", "xstage1.load_n", "xcmfb.load", "vdd"], ["vcmfb", "xcmfb.load"]),
    Row("cmfb_p_a", "vdd", "D A B M A B D X",
        {"A": ("xstage1.xctrl_p", 1), "B": ("xstage1.xctrl_n", 1), "M": ("xcmfb.xmcmfb", 1), "X": ("xcmfb.xoff_cmfb", 1)},
        ["vdd", "xstage1.load_p", "vcmfb", "xstage1.load_n", "vdd"], ["vcmfb"], ["ena"]),
    Row("cascodes_p", "vdd", "D K L C P C L K D",
        {"K": ("xstage1.xpcas_p", 4), "L": ("xstage1.xpcas_n", 4), "C": ("xbias.xload_cas", 3), "P": ("xbias.xpcas_diode", 1)},
        ["vdd", "vbpc", "o1p", "xstage1.load_p", "vbp", "xbias.load_ref", "vbp", "xstage1.load_n", "o1n", "vbpc", "vdd"],
        ["vbpc"]),
    Row("stage2_p_b", "vdd", "D P N N P P N N P P N N P P N N P P N N P D",
        {"P": ("xstage2.xmpp", 2), "N": ("xstage2.xmpn", 2)}, ["vdd", "voutp", "voutn", "vdd"], ["vbp"]),
    Row("stage2_p_a", "vdd", "D P N N P P N N P P N A B R R R B A N P P N N P P N N P D",
        {"P": ("xstage2.xmpp", 2), "N": ("xstage2.xmpn", 2), "A": ("xstage1.xload_p", 1), "B": ("xstage1.xload_n", 1),
         "R": ("xbias.xload_ref", 1)},
        ["vdd", "voutp", "xstage1.load_p", "xbias.load_ref", "xstage1.load_n", "voutn", "vdd"], ["vbp"]),
]
GUARDED = "pair"

# tracks that reach the row below through a metal 3 riser at x, in place of a trunk
RISERS = {("cmfb_p_a", "xstage1.load_p"): -4.5, ("cmfb_p_a", "xstage1.load_n"): 4.5}

# the passive strip, from the axis outward on each side, with the devices drawn mirrored on the n side; each
# resistor is strapped to the top plate of its capacitor, and leads run down to the tracks below the strip
HALF = [("xcmfb.xcs", True), ("xcmfb.xrs", False), ("xstage2.xrz", False), ("xstage2.xcc", False)]
STRAPPED = {"xcmfb.xrs": "xcmfb.xcs", "xstage2.xrz": "xstage2.xcc"}
PASSIVE_TRACKS = ["voutp", "o1p", "sensep", "xcmfb.sense", "sensen", "o1n", "voutn"]

# metal 3 trunks, outward from the rows: p and shared nets on the left, their mirrors on the right; the nets of
# one column lie in rows that do not overlap
TRUNKS = [("xstage1.fold_p", "xstage1.load_p"), ("o1p",), ("voutp",), ("xp", "vcm", "sensep"), ("vbn", "xbias.load_ref"),
          ("xbias.sink_ref", "xcmfb.tail", "xstage1.tail"), ("vbnc",), ("vbtail",), ("iref", "xcmfb.load"), ("vbp",),
          ("vbpc",), ("vbcm",), ("xcmfb.sense",), ("enb",), ("ena",)]

# vcmfb runs up the axis on a track of its own, because each 10 fF on it costs about a degree of the
# common-mode phase margin at ff_cold
AXIS = "vcmfb"
SUPPLIES = ("vdd", "vss")

# labelled beside the ports: the stage 1 outputs, which the model fit probes, and the nets that the wiring
# table names, so that they keep their names in the extraction and in the table
PROBED = ["o1p", "o1n", "vbn", "vbnc", "vbp", "vbpc", "vbtail", "vbcm", "vcmfb", "xstage1.fold_p", "xstage1.fold_n",
          "xstage1.load_p", "xstage1.load_n", "xcmfb.load", "xstage1.tail", "xcmfb.tail", "xcmfb.sense", "enb"]


# netlist

@dataclass
class Group:
    """Parallel instances of one transistor, drawn as fingers of one width."""
    name: str
    model: str
    nets: tuple
    length: float
    finger: float
    fingers: int


def read_circuits(folder):
    """Ports of pga_ota, its transistors grouped by device and its passives, with nets named as in pga_ota."""
    cells = subcircuits(folder)
    ports, blocks = devices_of(cells, "pga_ota")
    groups, passives = {}, {}
    for instance, block in blocks.items():
        block_ports, devices = devices_of(cells, block.model)
        inner = dict(zip(block_ports, block.nets))
        for device in devices.values():
            name, nets = f"{instance}.{device.name}", tuple(inner.get(net, f"{instance}.{net}") for net in device.nets)
            if RESISTOR.match(device.model) or device.model == MIM:
                passives[name] = device._replace(name=name, nets=nets[:2])
                continue
            if not MOS.match(device.model):
                raise LayoutError(f"{name}: no way to draw {device.model}")
            key, fingers = re.sub(r"\d+$", "", name), int(device.parameters.get("nf", 1))
            group = Group(key, device.model, nets, device.parameters["l"],
                          round(device.parameters["w"] / fingers, 4), fingers)
            known = groups.setdefault(key, group)
            if known is not group:
                if (known.model, known.nets, known.length, known.finger) != (group.model, nets, group.length, group.finger):
                    raise LayoutError(f"{name} is not a parallel copy of {key}")
                known.fingers += fingers
    return ports, groups, passives


# floorplan

def check_order(owner, nets):
    """A channel that holds a matched net reads the same from either edge with p and n exchanged."""
    if any(net in MIRROR for net in nets) and [MIRROR.get(net, net) for net in reversed(nets)] != list(nets):
        raise LayoutError(f"{owner}: tracks {nets} are not in mirror order")


@dataclass
class Unit:
    """One diffusion of one device; a dummy is one finger tied to the body."""
    group: Group
    fingers: int
    dummy: str = ""
    x: float = 0.0
    end: bool = False
    bottom: float = 0.0

    def width(self):
        return 2 * END + self.fingers * self.group.length + (self.fingers - 1) * MIDDLE

    def live(self):
        return not self.dummy

    def columns(self):
        """Source and drain nets from left to right; a unit right of the axis is drawn mirrored."""
        if not self.live():
            return [self.dummy] * (self.fingers + 1)
        drain, _, source = self.group.nets[:3]
        nets = [source if index % 2 == 0 else drain for index in range(self.fingers + 1)]
        return nets[::-1] if self.x + self.width() / 2 > 0.001 else nets


def place(row, found):
    """Units of one row, the part between the dummies centred on the axis at x = 0, and the end devices outside."""
    letters = row.units.split()
    dummies = [index for index, letter in enumerate(letters) if letter == "D"]
    if len(dummies) != 2 or dummies[1] - dummies[0] < 2:
        raise LayoutError(f"{row.name}: a row has two dummies D with its units between them")
    unused = set(row.legend) - set(letters)
    if unused:
        raise LayoutError(f"{row.name}: the legend names {', '.join(sorted(unused))}, which the row does not use")
    units = []
    for index, letter in enumerate(letters):
        if letter == "D":
            continue
        name, fingers = row.legend.get(letter, (None, 0))
        if name not in found:
            raise LayoutError(f"{row.name}: the letter {letter} names no transistor of the circuits")
        units.append(Unit(found[name], fingers, end=not dummies[0] < index < dummies[1]))
    left, inner, right = units[:dummies[0]], units[dummies[0]:dummies[1] - 1], units[dummies[1] - 1:]
    inner = [Unit(inner[0].group, 1, dummy=row.body)] + inner + [Unit(inner[-1].group, 1, dummy=row.body)]
    kinds = {MOS.match(unit.group.model).groups() for unit in inner}
    if len(kinds) != 1:
        raise LayoutError(f"{row.name}: the units between the dummies hold one device type and one threshold")
    kind = kinds.pop()[0]
    for unit in left + right:
        if MOS.match(unit.group.model).groups() != (kind, None):
            raise LayoutError(f"{row.name}: the end device {unit.group.name} is not a {kind}fet_01v8")
    x = -(sum(unit.width() for unit in inner) + UNIT_GAP * (len(inner) - 1)) / 2
    for unit in inner:
        unit.x = x
        x += unit.width() + UNIT_GAP
    x = inner[0].x
    for unit in reversed(left):
        x -= END_GAP + unit.width()
        unit.x = x
    x = inner[-1].x + inner[-1].width()
    for unit in right:
        unit.x = x + END_GAP
        x = unit.x + unit.width()
    return left + inner + right


def check_fingers(found, rows):
    drawn = Counter()
    for unit in (unit for units in rows.values() for unit in units if not unit.dummy):
        drawn[unit.group.name] += unit.fingers
    for name, group in sorted(found.items()):
        if drawn[name] != group.fingers:
            raise LayoutError(f"{name} has {group.fingers} fingers in the circuits and {drawn[name]} in the floorplan")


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
                              f"({xp:.3f}, {yp:.3f}) and ({xn:.3f}, {yn:.3f})")


# drawing

class Core:
    def __init__(self, canvas, ports, found, passives, cells):
        self.canvas, self.ports, self.found, self.passives, self.cells = canvas, ports, found, passives, cells
        self.rows = {row.name: place(row, found) for row in ROWS}
        check_fingers(found, self.rows)
        self.half = grid(max(unit.x + unit.width() for units in self.rows.values() for unit in units) + 1.0)
        self.places, self.rails, self.wells, self.ties = {}, [], [], []
        owners, channels = {}, [(f"{row.name} {kind}", getattr(row, kind)) for row in ROWS for kind in ("tracks", "gates")]
        for owner, nets in channels + [("passives", PASSIVE_TRACKS)]:
            check_order(owner, nets)
            for net in nets:
                owners.setdefault(net, set()).add(owner)
        for row in ROWS:
            for net in row.outer:
                owners.setdefault(net, set()).add(f"{row.name} outer")
        trunked = ({net for net, found in owners.items() if len(found) > 1} | set(ports)) - set(SUPPLIES) - {AXIS}
        self.columns = {-1: {}, 1: {}}
        for index, nets in enumerate(TRUNKS):
            for net in nets:
                self.columns[-1][net], self.columns[1][MIRROR.get(net, net)] = index, index
        listed = set(self.columns[-1]) | set(self.columns[1])
        if listed != trunked:
            differ = ", ".join(sorted(listed ^ trunked))
            raise LayoutError(f"the trunk columns and the nets that leave their channel differ in {differ}")
        unlabelled = set(PROBED) - trunked - {AXIS}
        if unlabelled:
            raise LayoutError(f"no trunk to label {', '.join(sorted(unlabelled))} on")

    def sides(self, net):
        """p nets reach the left trunk, n nets the right one, shared nets both."""
        return [side for side in (-1, 1) if net in self.columns[side]]

    def trunk_x(self, net, side):
        return side * (self.half + TRUNK_GAP + TRUNK / 2 + self.columns[side][net] * TRUNK_PITCH)

    def track(self, net, y, left, right, height=TRACK, vias=False, sides=None):
        if net in SUPPLIES:
            left, right = -self.half, self.half
            self.rails.append((net, y, height))
        elif net == AXIS:
            left, right = min(left, -0.2), max(right, 0.2)
        sides = self.sides(net) if sides is None else sides
        for side in sides:
            left, right = (self.trunk_x(net, side) - 0.2, right) if side < 0 else (left, self.trunk_x(net, side) + 0.2)
        self.canvas.box("m2", left - 0.2, y - height / 2, right + 0.2, y + height / 2)
        self.places.setdefault(net, []).append((y, sides))
        for index in range(int((2 * self.half - 0.6) / 0.6)) if vias else ():
            self.canvas.via("via1", -self.half + 0.6 + 0.6 * index, y)

    def riser(self, net, y, x, left, right):
        """A track over its pins only, joined by a metal 3 riser at x to the track of its net in the row below."""
        if net not in self.below:
            raise LayoutError(f"the row below the riser of {net} has no track of {net}")
        self.canvas.box("m2", min(left, x) - 0.2, y - TRACK / 2, max(right, x) + 0.2, y + TRACK / 2)
        self.canvas.riser(x, [self.below[net][-1], y])

    def draw(self):
        self.baselines, self.below, y = {}, {}, BUS + 1.0
        for row in ROWS:
            y = self.draw_row(row, y) + 0.45
        check_centroids(self.rows, self.baselines)
        for body in sorted({body for body, _ in self.wells}):
            wells = [well for owner, well in self.wells if owner == body]
            lower, upper = [min(well[i] for well in wells) for i in (0, 1)], [max(well[i] for well in wells) for i in (2, 3)]
            self.canvas.box("nwell", *lower, *upper)
        self.top_bus = (y + 0.5, y + 0.5 + BUS)
        self.draw_passives(y + 0.5 + BUS + 1.0)
        self.draw_trunks()
        self.draw_supplies()

    # contacts, straps and via stacks

    def via_stack(self, x, y, width, height):
        """via2 and via3 arrays from a metal 2 rail up to metal 4, on a metal 3 pad."""
        columns, rows = int((width - 0.4) / 0.4), max(1, int((height - 0.17 + 0.2) / 0.4))
        x, y = grid(x), grid(y)
        for column in range(columns):
            for row in range(rows):
                for kind in ("via2", "via3"):
                    self.canvas.square(kind, x + (column - (columns - 1) / 2) * 0.4, y + (row - (rows - 1) / 2) * 0.4, 0.2)
        self.canvas.box("m3", x - (columns - 1) * 0.2 - 0.3, y - (rows - 1) * 0.2 - 0.3,
                        x + (columns - 1) * 0.2 + 0.3, y + (rows - 1) * 0.2 + 0.3)

    def contact_column(self, x, y1, y2, low, high):
        """licon, li and mcon over one source or drain, under a metal 1 stripe from low to high."""
        count = max(1, int((y2 - y1 - 0.12 + CONTACT) / (2 * CONTACT)))
        first = (y1 + y2) / 2 - (count - 1) * CONTACT
        for index in range(count):
            self.canvas.square("licon", x, first + 2 * CONTACT * index, CONTACT)
        top, bottom = first + 2 * CONTACT * (count - 1) + 0.165, first - 0.165
        self.canvas.box("li", x - 0.085, bottom, x + 0.085, top)
        mcons = max(1, int((top - bottom - 0.17 + 0.19) / 0.36))
        start = (top + bottom) / 2 - (mcons - 1) * 0.18
        for index in range(mcons):
            self.canvas.square("mcon", x, start + 0.36 * index, CONTACT)
        self.canvas.box("m1", x - STRIPE / 2, min(start - 0.145, low),
                        x + STRIPE / 2, max(start + 0.36 * (mcons - 1) + 0.145, high))

    def strap(self, a, b, c, horizontal):
        """mcons at 0.36 um along li from a to b at c, under a metal 1 strap."""
        count = int((b - a - 0.17) / 0.36) + 1
        start = grid((a + b) / 2 - (count - 1) * 0.18)
        for index in range(count):
            self.canvas.square("mcon", *((start + 0.36 * index, c) if horizontal else (c, start + 0.36 * index)), CONTACT)
        ends = (start - 0.145, start + 0.36 * (count - 1) + 0.145)
        self.canvas.box("m1", *((ends[0], c - 0.16, ends[1], c + 0.16) if horizontal
                                else (c - 0.16, ends[0], c + 0.16, ends[1])))

    # rows

    def body_strip(self, net, y, implant):
        """A tap strip centred at y, contacted from its left end and strapped in metal 1 over its mcons, then
        joined to a rail of the body net through a row of via1."""
        canvas, half = self.canvas, self.half
        canvas.box("tap", -half, y - 0.205, half, y + 0.205)
        canvas.box(implant, -half - 0.125, y - 0.33, half + 0.125, y + 0.33)
        canvas.box("li", -half + 0.04, y - 0.085, half - 0.04, y + 0.085)
        for index in range(int((2 * half - 0.4) / 0.34)):
            canvas.square("licon", -half + 0.285 + 0.34 * index, y, CONTACT)
        self.strap(-half + 0.2, half - 0.2, y, horizontal=True)
        self.track(net, y, -self.half, self.half, height=RAIL, vias=True)

    def draw_row(self, row, y):
        canvas, units, half = self.canvas, self.rows[row.name], self.half
        if row.tracks[0] != row.body:
            raise LayoutError(f"{row.name}: the first track is the body rail, {row.body}")
        inner = [unit for unit in units if not unit.end]
        guarded, nmos = row.name == GUARDED, MOS.match(inner[0].group.model).group(1) == "n"
        diff_implant, tap_implant = ("nsdm", "psdm") if nmos else ("psdm", "nsdm")
        ring_bottom = y
        y += 0.8 if guarded else 0.0
        strap = y + RAIL / 2
        self.body_strip(row.body, strap, tap_implant)

        # source and drain tracks, and the lowest baseline from which every pin still reaches its track
        first = strap + RAIL / 2 + 0.25 + TRACK / 2
        sd, outer = {}, {}
        for index, net in enumerate(row.tracks[1:] + row.outer):
            (sd if index < len(row.tracks) - 1 else outer).setdefault(net, []).append(first + PITCH * index)
        def lowest(unit):
            bottom = 0.0
            for net in set(unit.columns()) - {row.body}:
                ys = sd.get(net, []) + (outer.get(net, []) if unit.end else [])
                if not ys:
                    raise LayoutError(f"{row.name}: no source or drain track for {net}")
                bottom = max(bottom, min(ys) - unit.group.finger + 0.16)
            return bottom

        baseline = math.ceil(max([strap - 0.205 + 0.86] + [lowest(unit) for unit in inner]) * 200) / 200
        self.baselines[row.name] = baseline
        low, tallest = min(baseline, first - 0.16), max(unit.group.finger for unit in inner)

        # an end device is raised until it reaches its tracks, and stays under the gate bars of the row
        for unit in units:
            unit.bottom = max(baseline, math.ceil(lowest(unit) * 200) / 200) if unit.end else baseline
            if unit.bottom + unit.group.finger > baseline + tallest + 1e-6:
                raise LayoutError(f"{row.name}: {unit.group.name} reaches its tracks only above the tallest unit")

        # gate tracks over the tallest gate bar and the highest source or drain track
        gate_first = max(baseline + tallest + 0.55 + 0.25 + TRACK / 2, first + PITCH * (len(row.tracks) - 1 + len(row.outer)))
        gates = {}
        for index, net in enumerate(row.gates):
            gates.setdefault(net, []).append(gate_first + PITCH * index)
        gate_top = gate_first + PITCH * (len(row.gates) - 1) + 0.16
        pins = {}
        for unit in units:
            self.draw_unit(row, unit, strap, low, sd, outer if unit.end else {}, gates, gate_top, pins)

        # every track spans the row between its dummies, so that neighbouring tracks run alongside each other over
        # the same length, and further where an end device has a pin on it; the axis net spans only its pins
        ends = (inner[0].x, inner[-1].x + inner[-1].width())
        for kind, channel in (("sd", sd), ("gate", gates)):
            for net, ys in channel.items():
                if (net, kind) not in pins and net != row.body:
                    raise LayoutError(f"{row.name}: no pin on the track of {net}")
                left, right = pins.get((net, kind), ends)
                for place in ys:
                    if (row.name, net) in RISERS:
                        self.riser(net, place, RISERS[(row.name, net)], left, right)
                    elif net == AXIS:
                        self.track(net, place, left, right)
                    else:
                        self.track(net, place, min(left, ends[0]), max(right, ends[1]))

        # an outer track runs from the end devices of each side out to the trunk on that side only, and is left
        # out where no end device reaches it
        for net, ys in outer.items():
            for side in [side for side in (-1, 1) if (net, side) in pins]:
                if side not in self.sides(net):
                    raise LayoutError(f"{row.name}: {net} has no trunk on the side of its end devices")
                for place in ys:
                    self.track(net, place, *pins[(net, side)], sides=[side])
        self.below = sd

        canvas.box(diff_implant, units[0].x - 0.125, baseline - 0.2, units[-1].x + units[-1].width() + 0.125,
                   baseline + tallest + 0.125)
        if inner[0].group.model.endswith("lvt"):
            canvas.box("lvtn", ends[0] - 0.18, baseline - 0.18, ends[1] + 0.18, baseline + tallest + 0.75)
        row_top, well_top = gate_top + 0.15, baseline + tallest + 0.85
        if tallest > 10:
            # a second strip above the gate tracks keeps the far end of tall fingers within the latch-up distance of a tap
            upper = gate_top + 0.9
            self.body_strip(row.body, upper, tap_implant)
            row_top, well_top = upper + RAIL / 2 + 0.15, max(well_top, upper + 0.385)
        if nmos:
            return row_top
        well = (-half - 0.18, strap - 0.385, half + 0.18, well_top)
        self.wells.append((row.body, well))
        if not guarded:
            return row_top

        x1, x2, top = well[0] - 0.6, well[2] + 0.6, max(well[3], row_top + 0.3) + 0.6
        self.draw_ring(x1, ring_bottom, x2, top, max(max(ys) for ys in sd.values()) + 0.5, gate_first - 0.5)
        return top + 0.6

    def draw_ring(self, x1, y1, x2, y2, low, high):
        """A p tap ring tied to vss on every side: rails along the bottom and top, and via stacks up both sides
        between the source and drain tracks and the gate tracks (low to high), which reach the outer vss straps."""
        canvas, half = self.canvas, self.half
        for side in ((x1, y1, x2, y1 + 0.41), (x1, y2 - 0.41, x2, y2), (x1, y1, x1 + 0.41, y2), (x2 - 0.41, y1, x2, y2)):
            canvas.box("tap", *side)
            canvas.box("psdm", side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
            canvas.box("li", side[0] + 0.12, side[1] + 0.12, side[2] - 0.12, side[3] - 0.12)
        rows, columns = (y1 + 0.205, y2 - 0.205), (x1 + 0.205, x2 - 0.205)
        for index in range(int((x2 - x1 - 0.4) / 0.34)):
            for y in rows:
                canvas.square("licon", x1 + 0.285 + 0.34 * index, y, CONTACT)
        for index in range(int((y2 - y1 - 1.24) / 0.34)):
            for x in columns:
                canvas.square("licon", x, y1 + 0.625 + 0.34 * index, CONTACT)
        for y in rows:
            self.strap(x1 + 0.2, x2 - 0.2, y, horizontal=True)
        for x in columns:
            self.strap(y1 + 0.6, y2 - 0.6, x, horizontal=False)
        for x in columns:
            canvas.box("m2", x - 0.16, low, x + 0.16, high)
            for index in range(int((high - low - 0.3) / 0.6) + 1):
                canvas.via("via1", x, low + 0.15 + 0.6 * index)
            self.via_stack(x, (low + high) / 2, 0.8, high - low)
            self.ties.append((x, low, high))
        self.ring_bottom = y1 + 0.205
        self.track("vss", y1 + 0.205, -half, half, height=0.6, vias=True)
        self.track("vss", y2 - 0.205, -half, half, height=0.6, vias=True)
        # the top rail is kept out of the rails that every vss strap reaches, so that no strap crosses the pair
        self.ring_top = self.rails.pop()

    def draw_unit(self, row, unit, strap, low, sd, outer, gates, gate_top, pins):
        canvas, length, baseline = self.canvas, unit.group.length, unit.bottom
        x0, width, top = unit.x, unit.width(), baseline + unit.group.finger
        canvas.box("diff", x0, baseline, x0 + width, top)

        # gates and their bar
        starts = [x0 + END + index * (length + MIDDLE) for index in range(unit.fingers)]
        bar, centre = top + 0.22, x0 + width / 2
        for left in starts:
            canvas.box("poly", left, baseline - 0.13, left + length, bar)
        canvas.box("poly", min(starts[0], centre - 0.135), bar, max(starts[-1] + length, centre + 0.135), bar + 0.33)
        canvas.square("licon", centre, bar + 0.165, CONTACT)
        canvas.box("npc", centre - 0.185, bar - 0.02, centre + 0.185, bar + 0.35)
        canvas.box("li", centre - 0.085, bar, centre + 0.085, bar + 0.33)
        canvas.square("mcon", centre, bar + 0.165, CONTACT)

        # sources and drains
        columns = [x0 + 0.125] + [left + length + GATE_GAP + CONTACT / 2 for left in starts[:-1]] + [x0 + width - 0.125]
        for x, net in zip(columns, unit.columns()):
            floor = strap if net == row.body else low
            if unit.end and net != row.body:
                # an end device's drain reaches no further down than its track
                floor = min(baseline, min(sd.get(net, []) + outer.get(net, [])) - 0.16)
            self.contact_column(x, baseline, top, floor, top)
            reached = [y for y in sd.get(net, []) + outer.get(net, []) if floor + 0.16 - 1e-6 <= y <= top - 0.16 + 1e-6]
            if net != row.body and not reached:
                raise LayoutError(f"{row.name}: the track of {net} is out of reach of {unit.group.name}")
            for y in reached:
                canvas.via("via1", x, y)
            if reached:
                pin(pins, (net, "sd") if net in sd else (net, -1 if x < 0 else 1), x)
        if not unit.live():
            # a dummy's gate is tied to its contacts over the top of the diffusion
            canvas.box("m1", x0 + 0.125 - STRIPE / 2, top - 0.3, x0 + width - 0.125 + STRIPE / 2, bar + 0.165 + 0.145)
            return

        # an end device without a gate track of its net takes its gate from a track above its gate bar
        net = unit.group.nets[1]
        if net in gates:
            reached, key = gates[net], (net, "gate")
        elif unit.end and (net in sd or net in outer):
            reached = [y for y in sd.get(net, []) + outer.get(net, []) if y >= bar + 0.165 - 1e-6]
            if not reached:
                raise LayoutError(f"{row.name}: the track of {net} lies below the gate of {unit.group.name}")
            key = (net, "sd") if net in sd else (net, -1 if centre < 0 else 1)
        else:
            raise LayoutError(f"{row.name}: no gate track for {net}")
        stripe_top = gate_top if key[1] == "gate" else max(reached) + 0.16
        canvas.box("m1", centre - STRIPE / 2, bar + 0.02, centre + STRIPE / 2, stripe_top)
        for y in reached:
            canvas.via("via1", centre, y)
        pin(pins, key, centre)

    # trunks and supplies

    def draw_trunks(self):
        """Metal 3 trunks that join every track of a net, two via2 a junction, and vcmfb up the axis."""
        spans = {}
        for side in (-1, 1):
            for net, column in self.columns[side].items():
                ys = [y for y, sides in self.places.get(net, []) if side in sides]
                if not ys:
                    raise LayoutError(f"the net {net} reaches no track on its trunk at {'left' if side < 0 else 'right'}")
                x = self.trunk_x(net, side)
                self.canvas.box("m3", x - TRUNK / 2, min(ys) - 0.3, x + TRUNK / 2, max(ys) + 0.3)
                for y in ys:
                    self.canvas.via("via2", x, y, cuts=2)
                if side == self.sides(net)[0] and (net in self.ports or net in PROBED):
                    self.canvas.label(net, x, max(ys), "m3_label")
                spans.setdefault((side, column), []).append((min(ys) - 0.3, max(ys) + 0.3, net))
        for found in spans.values():
            found.sort()
            for (_, top, first), (bottom, _, second) in zip(found, found[1:]):
                if bottom < top + 0.5:
                    raise LayoutError(f"{first} and {second} overlap in one trunk column")
        ys = [y for y, _ in self.places.get(AXIS, [])]
        if not ys:
            raise LayoutError(f"{AXIS} reaches no track")
        self.canvas.box("m3", -TRUNK / 2, min(ys) - 0.3, TRUNK / 2, max(ys) + 0.3)
        for y in ys:
            self.canvas.via("via2", 0.0, y)
        self.canvas.label(AXIS, 0.0, max(ys), "m3_label")

    def draw_supplies(self):
        """Metal 4 buses, vss below the rows and vdd above them, with straps down to every rail of their net."""
        canvas = self.canvas
        centres = sorted(side * round(fraction * self.half, 1) for fraction in STRAPS for side in (-1, 1))
        for net, (y1, y2) in (("vss", (0.0, BUS)), ("vdd", self.top_bus)):
            rails = [(y, height) for name, y, height in self.rails if name == net]
            canvas.box("m4", centres[0] - STRAP / 2, y1, centres[-1] + STRAP / 2, y2)
            canvas.label(net, 0.0, (y1 + y2) / 2, layer="m4_label")
            far = min(y for y, _ in rails) if net == "vdd" else max(y for y, _ in rails)
            for x in centres:
                canvas.box("m4", x - STRAP / 2, min(far - 0.6, y1), x + STRAP / 2, max(far + 0.6, y2))
                for y, height in rails:
                    self.via_stack(x, y, STRAP, height)

        # only the outer vss straps reach the top of the guard ring
        _, top, height = self.ring_top
        for x, low, high in self.ties:
            strap = centres[0] if x < 0 else centres[-1]
            canvas.box("m4", strap - STRAP / 2, self.ring_bottom, strap + STRAP / 2, top + 0.6)
            self.via_stack(strap, top, STRAP, height)
            canvas.box("m4", min(strap, x - 0.3), low, max(strap, x + 0.3), high)

    # passive strip

    def draw_passives(self, y):
        places = {net: y + TRACK / 2 + PITCH * index for index, net in enumerate(PASSIVE_TRACKS)}
        base, leads = y + PITCH * len(PASSIVE_TRACKS) + 2.0, {}

        def lead(net, x, layer, to):
            """A lead from a passive down to the track of its net, unless the net stays within its pair."""
            if net not in places:
                return
            leads.setdefault(net, []).append(x)
            self.canvas.box(layer, x - (STRIPE / 2 if layer == "m1" else 0.2), y, x + (STRIPE / 2 if layer == "m1" else 0.2), to)
            self.canvas.via("via1" if layer == "m1" else "via2", x, places[net])

        for side, sign in (("n", 1), ("p", -1)):
            placed, offset = {}, PASSIVE_GAP / 2
            for stem, flip in HALF:
                part = self.cells[stem]
                box = part.box
                dx = offset + (box.right if flip else -box.left)
                flip, dx = (not flip, -dx) if sign < 0 else (flip, dx)
                trans = self.canvas.place(part.cell, dx, base - box.bottom, flip)
                placed[stem] = {key: trans * value for key, value in part.terminals.items()}
                offset += box.width() + PASSIVE_GAP
            for resistor, capacitor in STRAPPED.items():
                (top, bottom), nets = self.passives[capacitor + side].nets, self.passives[resistor + side].nets
                if top not in nets:
                    raise LayoutError(f"{resistor + side} does not meet the top plate of {capacitor + side}")
                ends, plate = [placed[resistor]["bottom"], placed[resistor]["top"]], placed[capacitor]["top"]

                # a straight resistor is strapped at its upper end, a folded one at the end nearer the plate
                straight = abs(ends[0].center().x - ends[1].center().x) < 0.01
                if straight:
                    far, near = sorted(ends, key=lambda end: end.center().y)
                else:
                    near, far = sorted(ends, key=lambda end: abs(end.center().x - plate.center().x))
                x, y_strap = snap(near.center().x), snap(near.center().y)
                if not plate.bottom + 0.5 < y_strap < plate.top - 0.5:
                    raise LayoutError(f"the end of {resistor + side} lies beside no part of the top plate of {capacitor + side}")
                for kind in ("via1", "via2", "via3"):
                    self.canvas.via(kind, x, y_strap)
                reach = plate.left + 1.0 if plate.center().x > x else plate.right - 1.0
                self.canvas.box("m4", x, y_strap - 0.25, reach, y_strap + 0.25)
                if straight and top in places:
                    raise LayoutError(f"the upper end of {resistor + side} has no way down to the channel")
                lead(top, snap(near.center().x), "m1", near.bottom + 0.2)
                other = nets[1] if nets[0] == top else nets[0]
                lead(other, snap(far.center().x), "m1", far.bottom + 0.2)
                lead(bottom, snap(placed[capacitor]["bottom"].center().x), "m3", placed[capacitor]["bottom"].bottom + 0.5)
        for net, place in places.items():
            if net not in leads:
                raise LayoutError(f"passives: no lead on the track of {net}")
            self.track(net, place, min(leads[net]), max(leads[net]))


def pin(pins, key, x):
    """Widens the span of the pins on one track, or on one side of an outer track."""
    left, right = pins.get(key, (x, x))
    pins[key] = (min(left, x), max(right, x))


def snap(value):
    """The nearest point of a 10 nm grid, because a generated resistor end may be centred off the 5 nm grid."""
    return round(value / 0.01) * 0.01


# passives, drawn by the kit's Magic generators

def settings(passive):
    if passive.model == MIM:
        return {"w": passive.parameters["w"], "l": passive.parameters["l"]}

    # a long resistor is folded into an even number of fingers, so that both of its ends lie at the bottom
    length = passive.parameters["l"]
    fingers = 1 if length <= LONGEST_FINGER else 2 * math.ceil(length / LONGEST_FINGER / 2)
    return {"l": round(length / fingers, 3), "guard": 0} | ({"nx": fingers, "snake": 1} if fingers > 1 else {})


def passive_cells(layout, found):
    """One generated part for each device of the half strip, checked to be alike on both sides."""
    wanted = {}
    for stem, _ in HALF:
        sides = [found.get(stem + side) for side in "pn"]
        if None in sides:
            raise LayoutError(f"no {stem}p and {stem}n in the circuits")
        if (sides[0].model, settings(sides[0])) != (sides[1].model, settings(sides[1])):
            raise LayoutError(f"{stem}p and {stem}n are not drawn alike")
        wanted["pga_ota_" + stem.rsplit(".x", 1)[1]] = (sides[0].model, settings(sides[0]))
    extra = set(found) - {stem + side for stem, _ in HALF for side in "pn"}
    if extra:
        raise LayoutError(f"no place in the floorplan for {', '.join(sorted(extra))}")
    parts = load_parts(layout, wanted, "pga_ota_passives_")
    return {stem: parts[name] for (stem, _), name in zip(HALF, wanted)}


def draw(canvas, circuits):
    ports, found, passives = read_circuits(circuits)
    Core(canvas, ports, found, passives, passive_cells(canvas.layout, passives)).draw()


def main(argv=None):
    return run(argv, "pga_ota", "draw the pga_ota core from the sizes in the circuit files", draw)


if __name__ == "__main__":
    sys.exit(main())
