import argparse
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from layout.kit import LAYERS, LayoutError, boxes, generate, um
from pga.devices import NetlistError, subcircuits

RESISTOR = "sky130_fd_pr__res_high_po_2p85"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# resistor array, bottom row first; every row is checked against the unit counts of the circuit
LEGEND = {"Rp": "xr2p", "Rn": "xr2n", "Fp": "xrfp", "Fn": "xrfn", "D": "dummy"}
ROWS = [
    "D Fn Rn Fp Fn Rn Fp Fn Rn Rp Fn Rp Fn Rp Rn Fn Fp Rn Fn Fp Rn Fn D",
    "D Fp Rp Fn Fp Rp Fn Fp Rp Rn Fp Rn Fp Rn Rp Fp Fn Rp Fp Fn Rp Fp D",
]
# order in which each string visits its units: row, direction, and how many units (all when omitted)
WALKS = {"Rp": "1> 0<", "Rn": "1< 0>", "Fp": "0>1 1> 0<", "Fn": "0<1 1< 0>"}
PAIRS = {"p": ("Rp", "Fp"), "n": ("Rn", "Fn")}

# channels under, between and over the rows, lowest track first; "Fp.1" is a link of the Fp string between
# two units of row 1 and "Fp.x" one between the rows; a track holds several nets only where they never meet
CHANNELS = [
    ["vss", "voutp | Rp.0 | voutn", "feedbackp | feedbackn", "endp | endn", "tapp | tapn", "Fn.0 | Fp.0", "Rn.0"],
    ["tapp | Rn.0 | Rp.0 | endn", "Fn.0 | Fn.x", "Fp.1 | Fp.x", "Fn.1", "Fp.0", "Rp.1 | Rn.1", "Rn.x | Rp.x"],
    ["tapn", "Fp.1", "Fn.1 | Rn.1", "Rp.1"],
]

# switch band under the array: each device token is a column with its nfet above its pfet, ^net a strap in
# metal 3 that joins the tracks of net; S0 and SF of a side sit together, and the band is mirrored about its axis
BAND = ("^tapp ^endp ^feedbackp S12p S12p S12p S12p S0p SFp ^gain0 ^vss I0 ^range I12 ^vdd ^gain12 "
        "SFn S0n S12n S12n S12n S12n ^feedbackn ^endn ^tapn")
DEVICES = {"S12p": r"xs12p\d+", "S0p": "xs0p", "SFp": "xsfp", "S12n": r"xs12n\d+", "S0n": "xs0n", "SFn": "xsfn",
           "I0": "xdecode0", "I12": "xdecode12"}
MIRRORED = {"S12n", "S0n", "SFn"}
BAND_CHANNELS = {
    "pgate": ["gain12", "gain0", "vss", "range"],
    "drain": ["xp | vdd | xn", "feedbackp | gain12 | feedbackn", "endp | gain0 | endn", "tapp | vss | tapn"],
    "ngate": ["range", "vdd", "gain0", "gain12"],
}

# pitches, um
UNIT_PITCH = 3.33
TRACK = 0.6
COLUMN = 1.5
STRAP = 0.9
STUB = 0.7          # offset of a unit end's stub from the unit axis, bottom ends right and top ends left
RISER = 0.9





@dataclass
class Device:
    name: str
    model: str
    nets: list
    parameters: dict


def devices_of(cells):
    if "pga_feedback" not in cells:
        raise LayoutError("no .subckt pga_feedback in the circuits")
    network = cells["pga_feedback"]
    if network.elements:
        raise LayoutError(f"pga_feedback: no way to draw {', '.join(network.elements)}")
    found = {}
    for name, model, nets, parameters in network.instances:
        try:
            values = {key: float(value) for key, value in parameters.items()}
        except ValueError:
            raise LayoutError(f"pga_feedback: {name} has a parameter that is not a number") from None
        found[name] = Device(name, model, nets, values)
    return network.ports, found


# drawing

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.layers = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layers[layer + "_label"]).insert(db.Text(text, um(x), um(y)))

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
        self.box("m3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
        self.box("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def place(self, cell, x, y, mirror=False):
        trans = db.DTrans(db.DVector(x, y)) * db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def tap_strip(self, x1, x2, y, implant):
        """Tap diffusion with li, metal 1 and its implant, centred on y."""
        self.box("tap", x1, y - 0.205, x2, y + 0.205)
        self.box(implant, x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
        self.box("li", x1, y - 0.085, x2, y + 0.085)
        self.box("m1", x1, y - 0.145, x2, y + 0.145)
        for layer, pitch in (("licon", 0.34), ("mcon", 0.36)):
            count = int((x2 - x1 - 0.4) / pitch)
            for index in range(count):
                self.square(layer, (x1 + x2) / 2 + (index - (count - 1) / 2) * pitch, y, 0.17)


class Tracks:
    """Metal 2 tracks of every channel: the x of each via on a net, then one segment a net."""

    def __init__(self):
        self.lines = {}     # (channel, index): (y, [names])
        self.points = {}    # (channel, index, net): [x]

    def channel(self, name, names, bottom):
        for index, line in enumerate(names):
            self.lines[(name, index)] = (bottom + index * TRACK, [part.strip() for part in line.split("|")])
        return bottom + (len(names) - 1) * TRACK

    def find(self, channel, name):
        found = [key for key, (_, names) in self.lines.items() if key[0] == channel and name in names]
        if len(found) != 1:
            raise LayoutError(f"{name} has {len(found)} tracks in channel {channel}, where one was expected")
        return found[0]

    def reach(self, channel, name, net, x):
        """The y of the track of name (a net or a link role) in channel, after noting a via of net at x."""
        key = self.find(channel, name)
        self.points.setdefault(key + (net,), []).append(x)
        return self.lines[key][0]

    def holding(self, net):
        return [(channel, index) for (channel, index), (_, names) in self.lines.items() if net in names]

    def draw(self, canvas):
        for key, (y, _) in self.lines.items():
            spans = sorted((min(xs) - 0.2, max(xs) + 0.2, net) for (*line, net), xs in self.points.items()
                           if tuple(line) == key)
            for (_, right, net), (left, _, other) in zip(spans, spans[1:]):
                if left - right < 0.3:
                    raise LayoutError(f"{net} and {other} meet on track {key[1]} of channel {key[0]}")
            for left, right, _ in spans:
                canvas.box("m2", left, y - 0.15, right, y + 0.15)

    def point(self, net):
        """The first via of net on a track, for its label."""
        for (channel, index, name), xs in self.points.items():
            if name == net:
                return xs[0], self.lines[(channel, index)][0]
        raise LayoutError(f"the port {net} reaches no track")


# generated devices



def load(layout, folder, name):
    path = folder / f"{name}.gds"
    if not path.is_file():
        raise LayoutError(f"magic wrote no {name}.gds")
    source = db.Layout()
    source.read(str(path))
    if source.cell(name) is None:
        raise LayoutError(f"{name}.gds holds no cell {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


@dataclass
class Part:
    cell: object
    terminals: dict
    box: object


def resistor_part(layout, cell):
    ends = sorted(boxes(layout, cell, "m1"), key=lambda box: box.center().y)
    if len(ends) != 2:
        raise LayoutError(f"{cell.name}: {len(ends)} metal 1 ends, where two were expected")
    return Part(cell, {"bottom": ends[0], "top": ends[1]}, cell.dbbox())


def mos_part(layout, cell):
    """The source and drain stripes and the gate pad of a single generated finger."""
    metal = boxes(layout, cell, "m1")
    left = [box for box in metal if box.center().x < -0.05]
    right = [box for box in metal if box.center().x > 0.05]
    gate = [box for box in metal if abs(box.center().x) <= 0.05]
    if (len(left), len(right), len(gate)) != (1, 1, 1):
        raise LayoutError(f"{cell.name}: no single gate pad between two stripes in metal 1")
    return Part(cell, {"left": left[0], "right": right[0], "gate": gate[0]}, cell.dbbox())


def capacitor_part(layout, cell):
    tops = sorted(boxes(layout, cell, "m4"), key=lambda box: box.area())
    bottoms = boxes(layout, cell, "m3")
    if not tops or len(bottoms) != 1:
        raise LayoutError(f"{cell.name}: no single top plate in metal 4 and bottom plate in metal 3")
    return Part(cell, {"top": tops[-1], "bottom": bottoms[0]}, cell.dbbox())


def mos_settings(device, gate):
    parameters = device.parameters
    if parameters.get("nf", 1) != 1:
        raise LayoutError(f"{device.name}: one finger a device is drawn")
    found = {"w": parameters["w"], "l": parameters["l"], "guard": 0}
    found.update({"topc": 1, "botc": 0} if gate == "top" else {"topc": 0, "botc": 1})
    return found


# netlist to floorplan

def unit_counts(devices):
    counts = {}
    for token, stem in LEGEND.items():
        if token != "D":
            counts[token] = sum(1 for name in devices if re.fullmatch(stem + r"\d+", name))
    return counts


def floorplan(devices):
    """Slots of every token, checked against the circuit, with the centroids of each side's strings."""
    rows = [row.split() for row in ROWS]
    if len({len(row) for row in rows}) != 1:
        raise LayoutError("the rows of the array differ in length")
    for number, row in enumerate(rows):
        unknown = set(row) - set(LEGEND)
        if unknown:
            raise LayoutError(f"row {number}: unknown tokens {', '.join(sorted(unknown))}")
        if row[0] != "D" or row[-1] != "D" or "D" in row[1:-1]:
            raise LayoutError(f"row {number}: a dummy belongs at each end and nowhere else")
    slots = {}
    for number, row in enumerate(rows):
        for column, token in enumerate(row):
            slots.setdefault(token, []).append((number, column))
    counts = unit_counts(devices)
    for token, count in counts.items():
        placed = len(slots.get(token, []))
        if placed != count:
            raise LayoutError(f"{token} has {placed} units in the rows and {count} in the circuit")

    def centroid(token):
        places = slots[token]
        return (sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places))

    for side, (input_string, feedback) in PAIRS.items():
        if max(abs(a - b) for a, b in zip(centroid(input_string), centroid(feedback))) > 1e-9:
            raise LayoutError(f"the centroids of {input_string} and {feedback} do not coincide")
    return rows, slots


def chain(devices, token, start):
    """Units of one string in order from its start net, and its end net."""
    stem = LEGEND[token]
    units = {name: device for name, device in devices.items() if re.fullmatch(stem + r"\d+", name)}
    lengths = {device.parameters.get("l") for device in units.values()}
    models = {device.model for device in units.values()}
    if models != {RESISTOR} or len(lengths) != 1:
        raise LayoutError(f"{token}: the units are not alike {RESISTOR} segments")
    order, net = [], start
    while units:
        step = [name for name, device in units.items() if net in device.nets[:2]]
        if len(step) != 1:
            raise LayoutError(f"{token}: the string branches or breaks at {net}")
        device = units.pop(step[0])
        order.append(device)
        net = device.nets[1] if device.nets[0] == net else device.nets[0]
    return order, net


def walk(slots, token):
    """Slots of a string in the order of WALKS."""
    remaining = {row: sorted(column for number, column in slots[token] if number == row) for row in (0, 1)}
    order = []
    for step in WALKS[token].split():
        row, direction, count = int(step[0]), step[1], step[2:]
        columns = remaining[row] if direction == ">" else remaining[row][::-1]
        taken = columns[:int(count)] if count else columns
        order += [(row, column) for column in taken]
        remaining[row] = [column for column in remaining[row] if column not in taken]
    if any(remaining.values()):
        raise LayoutError(f"the walk of {token} leaves units out")
    return order


def channels_of(order):
    """The channel of each node of a walk; each unit joins the channel under its row to the one over it."""
    for start in range(3):
        channel, nodes = start, [start]
        for row, _ in order:
            if channel not in (row, row + 1):
                break
            channel = row + 1 if channel == row else row
            nodes.append(channel)
        else:
            return nodes
    raise LayoutError("no channel order joins the units of a walk")


@dataclass
class Link:
    net: str
    channel: int
    role: str
    ends: list = field(default_factory=list)   # (slot, "top" or "bottom")


def links(devices, slots, ports):
    """Every net of the strings with its channel and the unit ends that it joins."""
    found = {}
    for side, (input_string, feedback) in PAIRS.items():
        first = devices.get(f"xr1{side}")
        if first is None:
            raise LayoutError(f"no xr1{side} in the circuit")
        for token in (input_string, feedback):
            if token == input_string:
                start = first.nets[1] if first.nets[0] in ports else first.nets[0]
            else:
                start = f"vout{side}"
                if start not in ports:
                    raise LayoutError(f"no port {start}")
            units, end = chain(devices, token, start)
            order = walk(slots, token)
            nodes = channels_of(order)
            nets = [start] + [None] * (len(units) - 1) + [end]
            for index in range(1, len(units)):
                shared = set(units[index - 1].nets[:2]) & set(units[index].nets[:2])
                nets[index] = shared.pop()
            for index, net in enumerate(nets):
                channel = nodes[index]
                rows = {order[k][0] for k in (index - 1, index) if 0 <= k < len(order)}
                role = net if index in (0, len(units)) else f"{token}.{'x' if len(rows) > 1 else rows.pop()}"
                link = found.setdefault(net, Link(net, channel, role))
                for k in (index - 1, index):
                    if 0 <= k < len(order):
                        link.ends.append((order[k], "top" if channel == order[k][0] + 1 else "bottom"))
    return found


class Network:
    def __init__(self, ports, devices):
        self.ports, self.devices = ports, devices
        self.tracks = Tracks()
        self.rows, self.slots = floorplan(devices)
        self.links = links(devices, self.slots, ports)

    def draw(self, canvas, parts):
        self.canvas, self.parts = canvas, parts
        unit, first = parts["unit"], parts["first"]
        self.array_width = (len(self.rows[0]) - 1) * UNIT_PITCH + unit.box.width()
        self.gap = max(len(self.riser_nets(side)) for side in "pn") * RISER + 1.0
        self.first_x = {side: sign * (self.array_width / 2 + self.gap + first.box.width() / 2)
                        for side, sign in (("p", -1), ("n", 1))}
        self.left = self.first_x["p"] - first.box.width() / 2
        self.right = self.first_x["n"] + first.box.width() / 2

        bottom = self.draw_band()
        self.draw_array(bottom)
        self.connect_band()
        self.tracks.draw(self.canvas)
        for net in self.ports:
            if net in self.vin:
                end = self.vin[net]
                self.canvas.label("m1", net, end.center().x, end.center().y)
            else:
                self.canvas.label("m2", net, *self.tracks.point(net))

    # array

    def draw_array(self, bottom):
        canvas, tracks = self.canvas, self.tracks
        unit, first = self.parts["unit"], self.parts["first"]
        half = unit.box.height() / 2
        xs = [-self.array_width / 2 + unit.box.width() / 2 + index * UNIT_PITCH for index in range(len(self.rows[0]))]

        # channels and rows, with the p tap under the lowest channel
        top = tracks.channel(0, CHANNELS[0], bottom)
        canvas.tap_strip(self.left, self.right, bottom, "psdm")
        for index in range(int((self.right - self.left) / 2.0)):
            x = self.left + 1.0 + 2.0 * index
            canvas.via1(x, tracks.reach(0, "vss", "vss", x))
        rows_y = [top + 0.6 + half]
        top = tracks.channel(1, CHANNELS[1], rows_y[0] + half + 0.6)
        rows_y.append(top + 0.6 + half)
        tracks.channel(2, CHANNELS[2], rows_y[1] + half + 0.6)

        ends = {}
        for number, row in enumerate(self.rows):
            for column, _ in enumerate(row):
                trans = canvas.place(unit.cell, xs[column], rows_y[number])
                ends[(number, column)] = {key: trans * box for key, box in unit.terminals.items()}
        for net, link in self.links.items():
            for slot, end in link.ends:
                self.stub(ends[slot][end], end, link.channel, link.role, net)

        # dummies, shorted and tied to vss down their own column
        for column in (0, len(xs) - 1):
            y = tracks.reach(0, "vss", "vss", xs[column])
            canvas.box("m1", xs[column] - 0.145, y - 0.145, xs[column] + 0.145, ends[(1, column)]["top"].top)

        # input resistors beside the array; the tap end faces the channel of the tap, or channel 0 by a riser
        middle = (rows_y[0] + rows_y[1]) / 2
        if first.box.height() > rows_y[1] - rows_y[0] + unit.box.height():
            raise LayoutError("xr1p and xr1n are taller than the array, which has no place for them")
        self.vin = {}
        for side in "pn":
            device = self.devices[f"xr1{side}"]
            vin, tap = device.nets[:2] if device.nets[0] in self.ports else device.nets[1::-1]
            trans = canvas.place(first.cell, self.first_x[side], middle)
            terminals = {key: trans * box for key, box in first.terminals.items()}
            tap_end = "top" if self.links[tap].channel == 2 else "bottom"
            self.stub(terminals[tap_end], tap_end, 2 if tap_end == "top" else 0, tap, tap)
            self.vin[vin] = terminals["bottom" if tap_end == "top" else "top"]
        for side, sign in (("p", -1), ("n", 1)):
            for index, net in enumerate(self.riser_nets(side)):
                x = sign * (self.array_width / 2 + 0.5 + RISER * (index + 0.5))
                self.strap(x, [tracks.reach(0, net, net, x), tracks.reach(self.links[net].channel, net, net, x)])

        # one implant over the whole resistor block, so that no gap falls under the rpm spacing
        y1 = min(rows_y[0] - half, middle - first.box.height() / 2)
        y2 = max(rows_y[1] + half, middle + first.box.height() / 2)
        canvas.box("rpm", self.left, y1, self.right, y2)
        canvas.box("psdm", self.left + 0.09, y1 + 0.09, self.right - 0.09, y2 - 0.09)

    def stub(self, end, kind, channel, role, net):
        """A metal 1 stub from a resistor end to its track; bottom ends take the right of the axis, top ends the left."""
        x = end.center().x + (STUB if kind == "bottom" else -STUB)
        y = self.tracks.reach(channel, role, net, x)
        if kind == "bottom":
            self.canvas.box("m1", x - 0.145, y - 0.16, x + 0.145, end.bottom + 0.3)
        else:
            self.canvas.box("m1", x - 0.145, end.top - 0.3, x + 0.145, y + 0.16)
        self.canvas.via1(x, y)

    def riser_nets(self, side):
        return sorted(net for net, link in self.links.items()
                      if link.role == net and link.channel != 0 and net.endswith(side))

    def strap(self, x, ys):
        self.canvas.box("m3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        for y in ys:
            self.canvas.via2(x, y)

    # switch band

    def columns(self):
        """Each band token with its x, and for a device token its nfet and pfet."""
        tokens = BAND.split()
        width = sum(COLUMN if token in DEVICES else STRAP for token in tokens)
        x = -width / 2
        found, used = [], {}
        for token in tokens:
            step = COLUMN if token in DEVICES else STRAP
            if token.startswith("^"):
                found.append((token, x + step / 2, None))
            elif token in DEVICES:
                stems = sorted({name[:-1] for name in self.devices if re.fullmatch(DEVICES[token] + "[np]", name)})
                index = used.get(token, 0)
                if index >= len(stems):
                    raise LayoutError(f"the band has more {token} columns than the circuit has devices")
                used[token] = index + 1
                nfet, pfet = self.devices.get(stems[index] + "n"), self.devices.get(stems[index] + "p")
                if nfet is None or pfet is None or "__nfet" not in nfet.model or "__pfet" not in pfet.model:
                    raise LayoutError(f"{stems[index]}: no nfet and pfet pair")
                found.append((token, x + step / 2, (nfet, pfet)))
            else:
                raise LayoutError(f"unknown band token {token}")
            x += step
        for token, pattern in DEVICES.items():
            count = len({name[:-1] for name in self.devices if re.fullmatch(pattern + "[np]", name)})
            if used.get(token, 0) != count:
                raise LayoutError(f"{token} has {used.get(token, 0)} columns in the band and {count} in the circuit")
        self.band_width = width
        return found

    def cover(self, layer, placed):
        """One box of layer over the same layer of every placed device."""
        found = [trans * box for part, trans in placed for box in boxes(self.canvas.layout, part.cell, layer)]
        if found:
            self.canvas.box(layer, min(b.left for b in found), min(b.bottom for b in found),
                            max(b.right for b in found), max(b.top for b in found))

    def draw_band(self):
        canvas, tracks = self.canvas, self.tracks
        columns = self.columns()
        devices = [(token, x, pair) for token, x, pair in columns if pair]

        # n tap and vdd, the pfet gates, the pfets with their pads on one line
        tracks.channel("vdd", ["vdd"], 0.0)
        canvas.tap_strip(-self.band_width / 2, self.band_width / 2, 0.0, "nsdm")
        for index in range(int(self.band_width / 2.0)):
            x = -self.band_width / 2 + 1.0 + 2.0 * index
            canvas.via1(x, tracks.reach("vdd", "vdd", "vdd", x))
        pad = tracks.channel("pgate", BAND_CHANNELS["pgate"], 0.8) + 0.5
        placed = {}
        for _, x, (_, pfet) in devices:
            part = self.parts[pfet.name]
            placed[pfet.name] = (part, canvas.place(part.cell, x, pad - part.terminals["gate"].bottom))
        pfet_top = max((trans * part.box).top for part, trans in placed.values())

        # drain channel, then the nfets with their pads on one line
        bottom = tracks.channel("drain", BAND_CHANNELS["drain"], pfet_top + 0.4) + 0.5
        tallest = max(self.parts[nfet.name].terminals["gate"].top - self.parts[nfet.name].terminals["left"].bottom
                      for _, _, (nfet, _) in devices)
        pad = bottom + tallest
        for _, x, (nfet, _) in devices:
            part = self.parts[nfet.name]
            placed[nfet.name] = (part, canvas.place(part.cell, x, pad - part.terminals["gate"].top))
        self.nfet_pad = pad
        gate_top = tracks.channel("ngate", BAND_CHANNELS["ngate"], pad + 0.5)

        # well and implants over each device row, threshold adjust over each side's switches
        pfets = [placed[pfet.name] for _, _, (_, pfet) in devices]
        nfets = [placed[nfet.name] for _, _, (nfet, _) in devices]
        canvas.box("nwell", -self.band_width / 2 - 0.4, -0.6, self.band_width / 2 + 0.4, pfet_top)
        self.cover("psdm", pfets)
        self.cover("nsdm", nfets)
        for side in "pn":
            for row in (0, 1):
                self.cover("lvtn", [placed[pair[row].name] for token, _, pair in devices
                                    if token.endswith(side) and pair[row].model.endswith("_lvt")])

        # columns: one stripe where nfet and pfet share a net, two where they do not
        for token, x, (nfet, pfet) in devices:
            (npart, ntrans), (ppart, ptrans) = placed[nfet.name], placed[pfet.name]
            upper = {key: ntrans * box for key, box in npart.terminals.items()}
            lower = {key: ptrans * box for key, box in ppart.terminals.items()}
            stripes = ("right", "left") if token in MIRRORED else ("left", "right")
            for stripe, n_net, p_net in zip(stripes, (nfet.nets[2], nfet.nets[0]), (pfet.nets[2], pfet.nets[0])):
                above, below = upper[stripe], lower[stripe]
                if n_net == p_net:
                    x1, x2 = min(above.left, below.left), max(above.right, below.right)
                    canvas.box("m1", x1, below.top - 0.2, x2, above.bottom + 0.2)
                    canvas.via1((x1 + x2) / 2, tracks.reach("drain", n_net, n_net, (x1 + x2) / 2))
                    continue
                y = tracks.reach("drain", n_net, n_net, above.center().x)
                canvas.box("m1", above.left, y - 0.16, above.right, above.bottom + 0.2)
                canvas.via1(above.center().x, y)
                y = tracks.reach("drain", p_net, p_net, below.center().x)
                canvas.box("m1", below.left, below.top - 0.2, below.right, y + 0.16)
                canvas.via1(below.center().x, y)
            gate = upper["gate"]
            y = tracks.reach("ngate", nfet.nets[1], nfet.nets[1], gate.center().x)
            canvas.box("m1", gate.left, gate.top - 0.1, gate.right, y + 0.16)
            canvas.via1(gate.center().x, y)
            gate = lower["gate"]
            y = tracks.reach("pgate", pfet.nets[1], pfet.nets[1], gate.center().x)
            canvas.box("m1", gate.left, y - 0.16, gate.right, gate.bottom + 0.1)
            canvas.via1(gate.center().x, y)

        self.straps = [(token[1:], x) for token, x, pair in columns if pair is None]
        self.draw_capacitors()
        return gate_top + 0.9

    def draw_capacitors(self):
        cap = self.parts["cf"]
        self.caps = {}
        for side, sign in (("p", -1), ("n", 1)):
            x = sign * (self.band_width / 2 + 1.0 + cap.box.width() / 2)
            trans = self.canvas.place(cap.cell, x, self.nfet_pad - cap.box.top, mirror=side == "n")
            self.caps[side] = (self.devices[f"xcf{side}"], {key: trans * box for key, box in cap.terminals.items()})

    def connect_band(self):
        """Straps from the band channels to the lowest channel of the array, and the capacitor plates."""
        tracks = self.tracks
        for net, x in self.straps:
            places = [channel for channel, _ in tracks.holding(net) if channel in ("vdd", "pgate", "drain", "ngate", 0)]
            if len(places) < 2:
                raise LayoutError(f"the strap of {net} joins fewer than two tracks")
            self.strap(x, [tracks.reach(channel, net, net, x) for channel in places])
        for side, sign in (("p", -1), ("n", 1)):
            device, plates = self.caps[side]
            top_net, bottom_net = device.nets[:2]
            plate = plates["top"]
            x = plate.center().x - sign * 3.0
            y = tracks.reach(0, top_net, top_net, x)
            self.canvas.box("m4", x - 0.3, plate.top - 1.0, x + 0.3, y + 0.2)
            self.canvas.via3(x, y)
            self.canvas.via2(x, y)
            plate = plates["bottom"]
            x = plate.center().x + sign * 3.0
            y = tracks.reach(0, bottom_net, bottom_net, x)
            self.canvas.box("m3", x - 0.2, plate.top - 0.5, x + 0.2, y + 0.2)
            self.canvas.via2(x, y)


def parts_of(layout, devices):
    """Generates every distinct device with Magic and reads its terminals."""
    units = [device for name, device in devices.items() if re.fullmatch(r"x(r2|rf)[pn]\d+", name)]
    firsts = [devices.get(f"xr1{side}") for side in "pn"]
    caps = [devices.get(f"xcf{side}") for side in "pn"]
    if not units or None in firsts or None in caps:
        raise LayoutError("the circuit lacks the strings, xr1p and xr1n, or xcfp and xcfn")
    lengths = {device.parameters["l"] for device in units}
    if len(lengths) != 1 or {device.model for device in units + firsts} != {RESISTOR}:
        raise LayoutError(f"the units, xr1p and xr1n are not all {RESISTOR} of one unit length")
    if firsts[0].parameters["l"] != firsts[1].parameters["l"]:
        raise LayoutError("xr1p and xr1n differ")
    if {device.model for device in caps} != {MIM} or caps[0].parameters != caps[1].parameters:
        raise LayoutError(f"xcfp and xcfn are not one {MIM}")
    wanted = {
        "pga_feedback_unit": (RESISTOR, {"l": lengths.pop(), "guard": 0}),
        "pga_feedback_r1": (RESISTOR, {"l": firsts[0].parameters["l"], "guard": 0}),
        "pga_feedback_cf": (MIM, {"w": caps[0].parameters["w"], "l": caps[0].parameters["l"]}),
    }
    names = {"unit": "pga_feedback_unit", "first": "pga_feedback_r1", "cf": "pga_feedback_cf"}
    for name, device in devices.items():
        match = re.fullmatch(r"sky130_fd_pr__([np]fet_01v8(_lvt)?)", device.model)
        if match is None:
            continue
        gate = "top" if match.group(1).startswith("n") else "bottom"
        settings = mos_settings(device, gate)
        cell = f"pga_feedback_{match.group(1)}_{settings['w']:g}_{settings['l']:g}".replace(".", "p")
        wanted[cell] = (device.model, settings)
        names[name] = cell
    for name, device in devices.items():
        if name not in names and device not in units + firsts + caps:
            raise LayoutError(f"{name}: no way to draw {device.model}")
    with tempfile.TemporaryDirectory(prefix="pga_feedback_devices_") as folder:
        generate(wanted, Path(folder))
        cells = {cell: load(layout, Path(folder), cell) for cell in wanted}
    readers = {"unit": resistor_part, "first": resistor_part, "cf": capacitor_part}
    return {key: readers.get(key, mos_part)(layout, cells[cell]) for key, cell in names.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the pga_feedback network from the sizes in its circuit file")
    parser.add_argument("--circuits", default="circuits")
    parser.add_argument("--out", default="build/layout/pga_feedback.gds")
    args = parser.parse_args(argv)
    try:
        try:
            cells = subcircuits(args.circuits)
        except NetlistError as error:
            raise LayoutError(str(error)) from None
        network = Network(*devices_of(cells))
        layout = db.Layout()
        layout.dbu = 0.001
        canvas = Canvas(layout, layout.create_cell("pga_feedback"))
        network.draw(canvas, parts_of(layout, network.devices))
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
