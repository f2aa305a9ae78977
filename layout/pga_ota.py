import argparse
import math
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from pga.devices import NetlistError, subcircuits
from pga.spice import SimulationError, kit_file

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "m3_label": (70, 5),
}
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


class LayoutError(ValueError):
    pass


def um(value):
    return int(round(value * 1000))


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


# drawing

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.layers = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.cell.shapes(self.layers["m3_label"]).insert(db.Text(text, um(x), um(y)))

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.box("m1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.box("m2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.box("m2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        self.box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def contact_column(self, x, y1, y2, stripe_to):
        """licon, li, mcon and an m1 stripe over one source or drain, the stripe running to stripe_to."""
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
        self.box("m1", x - STRIPE / 2, min(start - 0.145, stripe_to), x + STRIPE / 2, max(start + 0.36 * (mcons - 1) + 0.145, stripe_to))


@dataclass
class Unit:
    """One or two fingers on one diffusion, source, gate, drain[, gate, source]."""
    group: Group
    fingers: int
    dummy: str = ""

    def width(self):
        return 2 * END + self.fingers * self.group.length + (self.fingers - 1) * MIDDLE

    def nets(self):
        drain, gate, source = self.group.nets[:3]
        if self.dummy:
            return self.dummy, self.dummy, self.dummy
        return drain, gate, source


def n_type(model):
    return MOS.match(model).group(1) == "n"


def draw_unit(canvas, unit, x0, y0, reach):
    """Draws one unit with its diffusion bottom at y0; reach(net, kind, x) gives the y of the net's track."""
    group, width = unit.group, unit.width()
    height, length = group.finger, group.length
    drain, gate, source = unit.nets()
    canvas.box("diff", x0, y0, x0 + width, y0 + height)

    # gates and their bar
    gates = [x0 + END + index * (length + MIDDLE) for index in range(unit.fingers)]
    bar_bottom = y0 + height + 0.22
    for left in gates:
        canvas.box("poly", left, y0 - 0.13, left + length, bar_bottom)
    centre = x0 + width / 2
    canvas.box("poly", min(gates[0], centre - 0.135), bar_bottom, max(gates[-1] + length, centre + 0.135), bar_bottom + 0.33)
    contact_y = bar_bottom + 0.165
    canvas.square("licon", centre, contact_y, CONTACT)
    canvas.box("npc", centre - 0.185, bar_bottom - 0.02, centre + 0.185, bar_bottom + 0.35)
    canvas.box("li", centre - 0.085, bar_bottom, centre + 0.085, bar_bottom + 0.33)
    canvas.square("mcon", centre, contact_y, CONTACT)
    target = reach(gate, "gate", centre)
    canvas.box("m1", centre - STRIPE / 2, contact_y - 0.145, centre + STRIPE / 2, max(contact_y + 0.145, target + 0.16))
    canvas.via1(centre, target)

    # sources and drains
    columns = [x0 + 0.125] + [left + length + GATE_GAP + CONTACT / 2 for left in gates]
    columns[-1] = x0 + width - 0.125
    for x, net in zip(columns, [source, drain, source]):
        target = reach(net, "sd", x)
        canvas.contact_column(x, y0, y0 + height, target - 0.16)
        canvas.via1(x, target)


# floorplan, bottom to top; each row holds matched pairs and shared devices, with a dummy at each end
ROWS = [
    ("stage2_n", "vss", [("xstage2.xmnp", "xstage2.xmnn")], []),
    ("sinks", "vss", [("xstage1.xsink_p", "xstage1.xsink_n")], ["xbias.xsink_ref"]),
    ("cascodes_n", "vss", [("xstage1.xncas_p", "xstage1.xncas_n")], ["xbias.xsink_cas"]),
    ("bias_n", "vss", [], ["xbias.xpull_load", "xbias.xpull_tail", "xbias.xmaster", "xbias.xpull_pcas"]),
    ("pair", "xstage1.tail", [("xstage1.xpair_p", "xstage1.xpair_n")], []),
    ("cmfb_tail", "vss", [], ["xcmfb.xmtail", "xbias.xcm_ref", "xbias.xncas_diode"]),
    ("cmfb_pair", "vss", [], ["xcmfb.xmref", "xcmfb.xmsense"]),
    ("tail", "vdd", [], ["xstage1.xtail", "xbias.xtail_ref", "xbias.xsrc_sink", "xbias.xsrc_ncas", "xbias.xsrc_cm"]),
    ("cmfb_p", "vdd", [("xstage1.xctrl_p", "xstage1.xctrl_n")], ["xcmfb.xmload", "xcmfb.xmcmfb", "xbias.xpcas_diode"]),
    ("loads_p", "vdd", [("xstage2.xmpp", "xstage2.xmpn"), ("xstage1.xload_p", "xstage1.xload_n")], ["xbias.xload_ref"]),
    ("cascodes_p", "vdd", [("xstage1.xpcas_p", "xstage1.xpcas_n")], ["xbias.xload_cas"]),
]
GUARDED = {"pair"}
RIGHT_SIDE = {"xn", "voutn", "sensen", "xstage1.o1n", "xstage1.fold_n", "xstage1.load_n", "xstage2.zn", "o1n"}
WIDE = {"vdd": 1.0, "vss": 1.0}
# the CMFB output runs up the axis of the core, because its tracks out to a side trunk put about 80 fF on the
# pole that sets the common-mode phase margin
CENTRE = {"vcmfb"}
# the model fit probes the stage 1 outputs, so they are labelled like the ports to keep their names in the extraction
PROBED = {"o1p", "o1n"}


def interleave(lists):
    merged = []
    while any(lists):
        for items in lists:
            if items:
                merged.append(items.pop(0))
    return merged


def sequence(found, pairs, shared):
    """Units of one row, mirror symmetric: matched pairs in ABBA order, shared devices split about the centre."""
    left, centre, edges = [], [], []
    for first, second in pairs:
        a, b = found[first], found[second]
        if (a.fingers, a.finger, a.length) != (b.fingers, b.finger, b.length):
            raise LayoutError(f"{first} and {second} are not drawn alike")
        twos, single = divmod(a.fingers, 2)
        pattern = []
        for index in range(twos // 2):
            pattern += [Unit(a, 2), Unit(b, 2)] if index % 2 == 0 else [Unit(b, 2), Unit(a, 2)]
        left.append(pattern)
        edges += [(a, b, 2)] * (twos % 2) + [(a, b, 1)] * single
    for name in shared:
        group = found[name]
        twos, single = divmod(group.fingers, 2)
        left.append([Unit(group, 2) for _ in range(twos // 2)])
        centre += [Unit(group, 2)] * (twos % 2) + [Unit(group, 1)] * single
    left = interleave(left)
    return ([Unit(a, fingers) for a, _, fingers in edges] + left + centre + left[::-1]
            + [Unit(b, fingers) for _, b, fingers in reversed(edges)])


# rows and their channels

def row_units(found, pairs, shared, body):
    units = sequence(found, pairs, shared)
    return [Unit(units[0].group, 2, dummy=body)] + units + [Unit(units[-1].group, 2, dummy=body)]


def row_width(units):
    return sum(unit.width() for unit in units) + 0.27 * (len(units) - 1)


def channel_nets(units, body, guarded):
    gates = {unit.nets()[1] for unit in units}
    drains = {net for unit in units for net in (unit.nets()[0], unit.nets()[2])} | {body} | ({"vss"} if guarded else set())
    return gates, drains


def stack(nets, start):
    """Track centres of one channel, stacked upward from start, with the channel's top edge."""
    places, edge = {}, start
    for net in sorted(nets, key=lambda net: (net not in WIDE, net)):
        width = WIDE.get(net, 0.3)
        places[net] = edge + width / 2
        edge += width + 0.25
    return places, edge


class Core:
    def __init__(self, canvas, devices, ports, cells):
        self.canvas, self.ports, self.cells = canvas, ports, cells
        self.found, self.passives = groups(devices), passives(devices)
        self.users = {}
        for name, _, nets, _ in devices:
            for net in nets:
                self.users.setdefault(net, set()).add(name)
        self.rows = [(name, body, row_units(self.found, pairs, shared, body)) for name, body, pairs, shared in ROWS]
        self.strip = 2 * sum(cells[stem][0].dbbox().width() + PASSIVE_GAP for stem in HALF)
        self.width = max([row_width(units) for _, _, units in self.rows] + [self.strip])
        self.centre = self.width / 2
        self.wells = []       # (body, box)
        self.drops = {}       # net: [y] of the tracks that its trunk must reach

    def local(self, net, names):
        return net not in self.ports and self.users.get(net, set()) <= names

    def leads(self):
        """Nets that leave the passive strip through its channel."""
        nets = set()
        for side in "pn":
            for resistor, capacitor in STRAPS.items():
                res, cap = self.passives[resistor + side], self.passives[capacitor + side]
                names = {res.name, cap.name}
                nets |= {net for net in res.nets + cap.nets[1:] if not self.local(net, names)}
        return nets

    def draw(self):
        channels = {}
        for name, body, units in self.rows:
            for kind, nets in zip(("gate", "sd"), channel_nets(units, body, name in GUARDED)):
                for net in nets:
                    channels.setdefault(net, set()).add((name, kind))
        for net in self.leads():
            channels.setdefault(net, set()).add(("passives", "sd"))
        self.trunked = {net for net, where in channels.items() if len(where) > 1} | set(self.ports)
        y = 0.0
        for name, body, units in self.rows:
            y = self.draw_row(name, body, units, y) + 1.5
        y = self.draw_passives(y)
        self.draw_wells()
        self.top_edge = y
        self.draw_trunks()

    def draw_row(self, name, body, units, y):
        canvas = self.canvas
        model = units[1].group.model
        nmos, guarded = n_type(model), name in GUARDED
        gates, drains = channel_nets(units, body, guarded)
        below, edge = stack(drains, y)
        total = row_width(units)
        left, right = self.centre - total / 2, self.centre + total / 2
        tallest = max(unit.group.finger for unit in units)
        tap_bottom = edge + (1.8 if guarded else 0.6)
        baseline = tap_bottom + 0.86
        strip = baseline + tallest + 0.95 if tallest > 10 else None
        well_top = strip + 0.59 if strip else baseline + tallest + 0.85
        ceiling = well_top + (1.0 if guarded else 0.15)
        above, top = stack(gates, ceiling + 0.3)
        ends = {}

        def reach(net, kind, x):
            place = (above if kind == "gate" else below)[net]
            ends.setdefault((net, place), []).append(x)
            return place

        x = left
        for unit in units:
            draw_unit(canvas, unit, x, baseline, reach)
            x += unit.width() + 0.27

        # body taps
        tap_left, tap_right = left - 1.2, right + 1.2
        self.tap_strip(tap_left, tap_right, tap_bottom)
        for x_tie in (tap_left + 0.5, tap_right - 0.5):
            self.tie(x_tie, tap_bottom + 0.205, reach(body, "sd", x_tie))

        # implants, well and threshold adjust
        diff_implant, tap_implant = ("nsdm", "psdm") if nmos else ("psdm", "nsdm")
        canvas.box(diff_implant, left - 0.125, baseline - 0.2, right + 0.125, baseline + tallest + 0.125)
        canvas.box(tap_implant, tap_left - 0.125, tap_bottom - 0.125, tap_right + 0.125, baseline - 0.2)
        if model.endswith("lvt"):
            canvas.box("lvtn", left - 0.18, baseline - 0.18, right + 0.18, baseline + tallest + 0.75)
        if strip:
            # a second tap strip keeps the far end of tall fingers within the latch-up distance of a tap
            self.tap_strip(tap_left, tap_right, strip)
            for x_tie in (tap_left + 0.5, tap_right - 0.5):
                canvas.square("mcon", x_tie, strip + 0.205, CONTACT)
                canvas.box("m1", x_tie - STRIPE / 2, tap_bottom + 0.06, x_tie + STRIPE / 2, strip + 0.35)
            canvas.box(tap_implant, tap_left - 0.125, strip - 0.125, tap_right + 0.125, strip + 0.535)
        if not nmos:
            well = (tap_left - 0.18, tap_bottom - 0.18, tap_right + 0.18, well_top)
            self.wells.append((body, well))
            if guarded:
                ring = (well[0] - 0.6, well[1] - 0.6, well[2] + 0.6, well[3] + 0.6)
                draw_ring(canvas, *ring)
                self.tie(ring[0] + 0.3, ring[1] + 0.205, reach("vss", "sd", ring[0] + 0.3))

        self.draw_tracks(ends)
        return top

    def draw_tracks(self, ends):
        """Metal 2 tracks over their pins, run out to the trunk on their side."""
        for (net, place), xs in ends.items():
            x1, x2 = min(xs) - 0.2, max(xs) + 0.2
            if net in self.trunked:
                self.drops.setdefault(net, []).append(place)
                if net in CENTRE:
                    x1, x2 = min(x1, self.centre - 0.2), max(x2, self.centre + 0.2)
                elif self.side(net) < 0:
                    x1 = self.trunk_x(net)
                else:
                    x2 = self.trunk_x(net)
            width = WIDE.get(net, 0.3)
            self.canvas.box("m2", x1 - 0.2, place - width / 2, x2 + 0.2, place + width / 2)

    # passive strip

    def draw_passives(self, y):
        places, edge = stack(self.leads(), y)
        base = edge + 1.0
        ends = {}

        def down(net, x):
            ends.setdefault((net, places[net]), []).append(x)
            return places[net]

        height = 0.0
        for side, sign in (("n", 1), ("p", -1)):
            placed, offset = {}, PASSIVE_GAP / 2
            for stem in HALF:
                passive, (cell, terminals) = self.passives[stem + side], self.cells[stem]
                box = cell.dbbox()
                partner = next((res for res, cap in STRAPS.items() if cap == stem), None)
                # a capacitor's bottom-plate contact strip faces away from the resistor that reaches its top plate
                flip = partner is not None and HALF.index(partner) > HALF.index(stem)
                dx = self.centre + offset + (box.right if flip else -box.left)
                if sign < 0:
                    flip, dx = not flip, 2 * self.centre - dx
                trans = db.DTrans(db.DVector(dx, base - box.bottom)) * db.DTrans(db.DTrans.M90 if flip else db.DTrans.R0)
                self.canvas.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
                placed[stem] = (passive, {key: [trans * part for part in value] if isinstance(value, list) else trans * value
                                          for key, value in terminals.items()})
                offset += box.width() + PASSIVE_GAP
                height = max(height, box.height())
            for resistor, capacitor in STRAPS.items():
                self.wire_pair(placed[resistor], placed[capacitor], down)
        self.draw_tracks(ends)
        return base + height

    def wire_pair(self, resistor, capacitor, down):
        """The resistor's end that meets the top plate is strapped to it in metal 4; leads go down to the channel."""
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

        names = {res.name, cap.name}
        for end, net in ((strap, top), (lead, other)):
            if self.local(net, names):
                continue
            if straight and end is strap:
                raise LayoutError(f"the upper end of {res.name} has no way down to the channel")
            x = snap(end.center().x)
            place = down(net, x)
            canvas.box("m1", x - STRIPE / 2, place, x + STRIPE / 2, end.bottom + 0.2)
            canvas.via1(x, place)
        if not self.local(bottom, names):
            x = snap(cap_terminals["bottom"].center().x)
            place = down(bottom, x)
            canvas.box("m3", x - 0.2, place, x + 0.2, cap_terminals["bottom"].bottom + 0.5)
            canvas.via2(x, place)

    def tap_strip(self, x1, x2, y):
        self.canvas.box("tap", x1, y, x2, y + 0.41)
        self.canvas.box("li", x1 + 0.04, y + 0.12, x2 - 0.04, y + 0.29)
        for index in range(int((x2 - x1 - 0.4) / 0.34)):
            self.canvas.square("licon", x1 + 0.285 + 0.34 * index, y + 0.205, CONTACT)

    def tie(self, x, y, target):
        self.canvas.square("mcon", x, y, CONTACT)
        self.canvas.box("m1", x - STRIPE / 2, target - 0.16, x + STRIPE / 2, y + 0.145)
        self.canvas.via1(x, target)

    def draw_wells(self):
        for body in sorted({body for body, _ in self.wells}):
            boxes = [box for owner, box in self.wells if owner == body]
            self.canvas.box("nwell", min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    # trunks in the side channels, n-side nets on the right

    def side(self, net):
        return 1 if net in RIGHT_SIDE else -1

    def trunk_order(self):
        if not hasattr(self, "_order"):
            order, offsets = {}, {-1: 2.0, 1: 2.0}
            for net in sorted(self.trunked - CENTRE, key=lambda net: (net not in WIDE, net)):
                side = self.side(net)
                width = 2.0 if net in WIDE else 0.4
                order[net] = (side, offsets[side] + width / 2, width)
                offsets[side] += width + 0.5
            self._order = order
        return self._order

    def trunk_x(self, net):
        if net in CENTRE:
            return self.centre
        side, offset, _ = self.trunk_order()[net]
        return self.centre + side * (self.width / 2 + 1.5 + offset)

    def draw_trunks(self):
        for net in sorted(self.trunked):
            places = self.drops.get(net, [])
            if not places:
                raise LayoutError(f"the net {net} reaches no track")
            x = self.trunk_x(net)
            width = 0.4 if net in CENTRE else self.trunk_order()[net][2]
            self.canvas.box("m3", x - width / 2, min(places) - 0.3, x + width / 2, max(places) + 0.3)
            for place in places:
                self.canvas.via2(x, place)
            if net in self.ports or net in PROBED:
                self.canvas.label(net, x, max(places))


def draw_ring(canvas, x1, y1, x2, y2):
    width = 0.41
    for side in [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]:
        canvas.box("tap", *side)
        canvas.box("psdm", side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    canvas.box("li", x1 + 0.12, y1 + 0.12, x2 - 0.12, y1 + 0.29)
    for index in range(int((x2 - x1 - 0.4) / 0.34)):
        canvas.square("licon", x1 + 0.285 + 0.34 * index, y1 + 0.205, CONTACT)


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


def generate(wanted, folder):
    """Runs Magic once in folder over every distinct passive; wanted maps a cell name to its model and settings."""
    try:
        rcfile = kit_file("libs.tech", "magic", "sky130A.magicrc")
    except SimulationError as error:
        raise LayoutError(f"the kit's Magic generators cannot be found: {error}") from None
    lines = []
    for cell, (model, values) in wanted.items():
        pairs = " ".join(f"{key} {value}" for key, value in values.items())
        lines += [
            f"load {cell} -quiet",
            f"set parameters [sky130::{model}_defaults]",
            f"foreach {{key value}} {{{pairs}}} {{dict set parameters $key $value}}",
            f"sky130::{model}_draw $parameters",
            f"gds write {cell}.gds",
        ]
    script = "if {[catch {\n" + "\n".join(lines) + "\n} message]} {puts stderr $message; exit 1}\nquit -noprompt\n"
    (folder / "generate.tcl").write_text(script)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "generate.tcl"],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise LayoutError(f"magic failed: {done.stderr.strip() or done.stdout.strip()}")
    for cell in wanted:
        if not (folder / f"{cell}.gds").is_file():
            raise LayoutError(f"magic wrote no {cell}.gds")


def snap(value):
    return round(value / 0.01) * 0.01


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def boxes(layout, cell, layer):
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region(layout, cell, layer).each()]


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
STRAPS = {"xcmfb.xrs": "xcmfb.xcs", "xstage2.xrz": "xstage2.xcc"}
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
