import argparse
import re
import sys
import tempfile
from collections import namedtuple
from pathlib import Path

import klayout.db as db

from layout.kit import LAYERS, LayoutError, boxes, generate, um
from pga.devices import NetlistError, subcircuits

RESISTOR = "sky130_fd_pr__res_high_po_2p85"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# resistor array, bottom row first, one column a letter counted from the axis at the centre; H is a half of R1,
# D a dummy unit and d a dummy of the half's length, and every string has its centroid at the middle of the array
LEGEND = {"Hp": "xr1p", "Hn": "xr1n", "Rp": "xr2p", "Rn": "xr2n", "Fp": "xrfp", "Fn": "xrfn"}
ROWS = [
    "d Hp Fn Fp Fp Fn Rn Rp Rp D Rn Rn Rp Fp Fn Fn Fp Hn d",
    "D D  Fn Fp Fp Fn Rn Rp Rp D Rn Rn Rp Fp Fn Fn Fp D  D",
    "d Hn Fn Fp Fp Fn Rn Rp Rp D Rn Rn Rp Fp Fn Fn Fp Hp d",
]

# each p string from its first net: its columns in order, ^ upward and v downward; the n strings are mirror images
STRINGS = {"Hp": ("vinp", "8v -8v"), "Rp": ("tapp", "-2^ 3^ -1v"), "Fp": ("voutp", "-5^ 4v 7^ -6v")}

# metal 2 tracks under, between and over the rows, lowest first from a height over the centre of a row; "a | b"
# holds a left of the axis and its mirror b right of it, a link across the axis has its mirror on the next track,
# and Fp.1 is the link after the first column of Fp. A track may pass over unit ends, and meets its own by a via.
CHANNELS = [
    (0, -6.5, ["tapp | tapn", "endp | endn", "voutp | voutn", "feedbackp | feedbackn", "Fn.2 | Fp.2"]),
    (0, 0.0, []),
    (2, -4.4, ["Hp.1", "Hn.1"]),
    (2, 3.3, ["Rp.1", "Rn.1", "Rp.2", "Rn.2", "Fp.1", "Fn.1", "Fp.3", "Fn.3"]),
]

# switch band under the array, mirrored about the axis but for the two inverters: a device letter is a column with
# its nfet above its pfet and its drain towards the axis, and ^net a metal 3 strap joining every track of net
BAND = ("^tapp ^endp ^feedbackp S12p S12p S12p S12p S0p SFp ^vss ^vdd ^gain12 ^gain0 I0 ^range I12 "
        "^gain0 ^gain12 ^vdd ^vss SFn S0n S12n S12n S12n S12n ^feedbackn ^endn ^tapn")
DEVICES = {"S12p": r"xs12p\d", "S0p": "xs0p", "SFp": "xsfp", "S12n": r"xs12n\d", "S0n": "xs0n", "SFn": "xsfn",
           "I0": "xdecode0", "I12": "xdecode12"}
BAND_CHANNELS = {
    "pgate": ["gain0", "gain12", "vss", "range"],
    "drain": ["tapp | vdd | tapn", "endp | gain0 | endn", "xp | xn", "feedbackp | gain12 | feedbackn", "vss"],
    "ngate": ["gain12", "gain0", "vdd", "range"],
}

# ports labelled on a track; vinp and vinn are labelled on their end of R1
LABELS = {"xp": "drain", "xn": "drain", "voutp": 0, "voutn": 0, "range": "pgate", "vdd": "vdd", "vss": "vss"}

# pitches, um; 0.48 um of poly lies between units and between rows
UNIT_PITCH = 3.33
ROW_PITCH = 10.55
TRACK = 0.6
COLUMN = 1.5
STRAP = 0.9

Device = namedtuple("Device", "name model nets parameters")
Part = namedtuple("Part", "cell terminals box")
VIAS = {"via1": (0.15, "m1", 0.145, 0.16, "m2", 0.16, 0.15), "via2": (0.2, "m2", 0.185, 0.15, "m3", 0.2, 0.2),
        "via3": (0.2, "m3", 0.2, 0.3, "m4", 0.2, 0.2)}


def mirror(name):
    stem, dot, rest = name.partition(".")
    if stem[-1:] in ("p", "n"):
        stem = stem[:-1] + {"p": "n", "n": "p"}[stem[-1]]
    return stem + dot + rest


def check_mirror(owner, lines):
    for index, line in enumerate(lines):
        parts = [part.strip() for part in line.split("|")]
        if parts != [mirror(part) for part in reversed(parts)] and len(parts) > 1:
            raise LayoutError(f"{owner}: track {line!r} is not its own mirror image")
        near = [lines[other].strip() for other in (index - 1, index + 1) if 0 <= other < len(lines)]
        if len(parts) == 1 and mirror(parts[0]) != parts[0] and mirror(parts[0]) not in near:
            raise LayoutError(f"{owner}: {parts[0]} has no mirror on the next track")


# netlist to floorplan

def devices_of(cells):
    if "pga_feedback" not in cells:
        raise LayoutError("no .subckt pga_feedback in the circuits")
    network = cells["pga_feedback"]
    if network.elements:
        raise LayoutError(f"pga_feedback: no way to draw {', '.join(network.elements)}")
    found = {}
    for name, model, nets, parameters in network.instances:
        try:
            found[name] = Device(name, model, nets, {key: float(value) for key, value in parameters.items()})
        except ValueError:
            raise LayoutError(f"pga_feedback: {name} has a parameter that is not a number") from None
    return network.ports, found


def chain(devices, token, start):
    """Units of one string in order from its start net, and its end net."""
    units = {name: device for name, device in devices.items() if re.fullmatch(LEGEND[token] + r"\d+", name)}
    if {device.model for device in units.values()} != {RESISTOR}:
        raise LayoutError(f"{token}: the units are not all {RESISTOR}")
    order, net = [], start
    while units:
        step = [name for name, device in units.items() if net in device.nets[:2]]
        if len(step) != 1:
            raise LayoutError(f"{token}: the string branches or breaks at {net}")
        order.append(units.pop(step[0]))
        net = order[-1].nets[1] if order[-1].nets[0] == net else order[-1].nets[0]
    return order, net


def floorplan(devices):
    """Letter of every slot (row, column), checked against the circuit, the mirror and the centroids."""
    rows = [row.split() for row in ROWS]
    width = len(rows[0])
    if width % 2 == 0 or any(len(row) != width for row in rows):
        raise LayoutError("the rows of the array differ in length or have no centre column")
    slots = {}
    for number, row in enumerate(rows):
        if row != [mirror(token) for token in reversed(row)]:
            raise LayoutError(f"row {number} is not its own mirror image")
        unknown = set(row) - set(LEGEND) - {"D", "d"}
        if unknown:
            raise LayoutError(f"row {number}: unknown letters {', '.join(sorted(unknown))}")
        slots.update(((number, index - width // 2), token) for index, token in enumerate(row))
    for token, stem in LEGEND.items():
        placed = [slot for slot, name in slots.items() if name == token]
        count = sum(1 for name in devices if re.fullmatch(stem + r"\d+", name))
        if len(placed) != count:
            raise LayoutError(f"{token} has {len(placed)} units in the rows and {count} in the circuit")
        centre = (sum(row for row, _ in placed) / count, sum(column for _, column in placed) / count)
        if centre != ((len(rows) - 1) / 2, 0):
            raise LayoutError(f"the centroid of {token} is off the middle of the array")
    return slots


def strings(slots):
    """Start net and runs of every string, each run a direction and its slots in that order."""
    found = {}
    for token, (start, path) in STRINGS.items():
        for side, sign in ((token, 1), (mirror(token), -1)):
            runs = []
            for step in path.split():
                column, direction = sign * int(step[:-1]), step[-1]
                rows = sorted(row for (row, place), name in slots.items() if place == column and name == side)
                if direction not in "^v" or not rows or rows != list(range(rows[0], rows[-1] + 1)):
                    raise LayoutError(f"{side}: column {column} holds no unbroken run of the string")
                runs.append((direction, [(row, column) for row in (rows if direction == "^" else rows[::-1])]))
            taken = sorted(slot for _, run in runs for slot in run)
            if taken != sorted(slot for slot, name in slots.items() if name == side):
                raise LayoutError(f"the columns of {side} do not visit each of its units once")
            found[side] = (start if sign > 0 else mirror(start), runs)
    return found


# drawing

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.layers = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (um(round(value * 200) / 200) for value in (x1, y1, x2, y2))
        self.cell.shapes(self.layers[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        x, y = round(x * 200) / 200, round(y * 200) / 200
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, name, x, y):
        size, lower, lower_x, lower_y, upper, upper_x, upper_y = VIAS[name]
        self.square(name, x, y, size)
        self.box(lower, x - lower_x, y - lower_y, x + lower_x, y + lower_y)
        self.box(upper, x - upper_x, y - upper_y, x + upper_x, y + upper_y)

    def strap(self, x, ys):
        self.box("m3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        for y in ys:
            self.via("via2", x, y)

    def place(self, cell, x, y, mirrored=False):
        trans = db.DTrans(db.DVector(x, y)) * db.DTrans(db.DTrans.M90 if mirrored else db.DTrans.R0)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def tap_strip(self, x1, x2, y, implant):
        self.box("tap", x1, y - 0.205, x2, y + 0.205)
        self.box(implant, x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
        self.box("li", x1, y - 0.085, x2, y + 0.085)
        self.box("m1", x1, y - 0.145, x2, y + 0.145)
        for layer, pitch in (("licon", 0.34), ("mcon", 0.36)):
            count = int((x2 - x1 - 0.4) / pitch)
            for index in range(count):
                self.square(layer, (x1 + x2) / 2 + (index - (count - 1) / 2) * pitch, y, 0.17)


class Tracks:
    """The y of each net's track in each channel, and the x of every via on it."""

    def __init__(self):
        self.where, self.vias = {}, {}

    def channel(self, name, lines, bottom):
        check_mirror(f"channel {name}", lines)
        for index, line in enumerate(lines):
            for net in (part.strip() for part in line.split("|")):
                if (name, net) in self.where:
                    raise LayoutError(f"{net} has two tracks in channel {name}")
                self.where[(name, net)] = (bottom + index * TRACK, index)
        return bottom + (len(lines) - 1) * TRACK

    def holds(self, name, net):
        return (name, net) in self.where

    def reach(self, name, net, x):
        if (name, net) not in self.where:
            raise LayoutError(f"{net} has no track in channel {name}")
        self.vias.setdefault((name, net), []).append(x)
        return self.where[(name, net)][0]

    def point(self, name, net):
        return self.vias[(name, net)][0], self.where[(name, net)][0]

    def draw(self, canvas):
        lines = {}
        for (name, net), (y, index) in self.where.items():
            if (name, net) not in self.vias:
                raise LayoutError(f"the track of {net} in channel {name} joins nothing")
            xs = self.vias[(name, net)]
            lines.setdefault((name, index), []).append((min(xs) - 0.2, max(xs) + 0.2, net, y))
        for (name, index), spans in lines.items():
            spans.sort()
            for (_, right, net, _), (left, _, other, _) in zip(spans, spans[1:]):
                if left - right < 0.3:
                    raise LayoutError(f"{net} and {other} meet on track {index} of channel {name}")
            for left, right, _, y in spans:
                canvas.box("m2", left, y - 0.15, right, y + 0.15)


# generated devices

def terminals(layout, cell, kind):
    """Resistor ends, MOS stripes about the gate pad, or MIM plates, read from metal."""
    found = sorted(boxes(layout, cell, {"mim": "m4"}.get(kind, "m1")), key=lambda box: box.area())
    if kind == "mim" and found and len(boxes(layout, cell, "m3")) == 1:
        return {"top": found[-1], "bottom": boxes(layout, cell, "m3")[0]}
    if kind == "resistor" and len(found) == 2:
        return dict(zip(("bottom", "top"), sorted(found, key=lambda box: box.center().y)))
    found = sorted(found, key=lambda box: box.center().x)
    if kind == "mos" and len(found) == 3 and abs(found[1].center().x) < 0.05:
        return dict(zip(("left", "gate", "right"), found))
    raise LayoutError(f"{cell.name}: the metal of a {kind} is not as the kit's generator draws it")


def parts_of(layout, devices):
    """Generates each distinct device once with Magic; the units and the halves must each be of one length."""
    wanted, names = {}, {}
    for name, device in devices.items():
        mos = re.fullmatch(r"sky130_fd_pr__([np]fet_01v8(_lvt)?)", device.model)
        if mos and device.parameters.get("nf", 1) == 1:
            top = int(mos.group(1).startswith("n"))
            kind, settings = "mos", {"w": device.parameters["w"], "l": device.parameters["l"], "guard": 0,
                                     "topc": top, "botc": 1 - top}
        elif device.model in (RESISTOR, MIM) and not mos:
            kind = "resistor" if device.model == RESISTOR else "mim"
            settings = dict(device.parameters, **({"guard": 0} if kind == "resistor" else {}))
        else:
            raise LayoutError(f"{name}: no way to draw {device.model}, one finger a transistor")
        sizes = [f"{settings[key]:g}" for key in ("w", "l") if key in settings]
        cell = "_".join(["pga_feedback", device.model.split("__")[-1]] + sizes).replace(".", "p")
        wanted[cell], names[name] = (device.model, settings), (cell, kind)
    for pattern in (r"x(r2|rf)[pn]\d+", r"xr1[pn]\d+"):
        if len({names[name][0] for name in devices if re.fullmatch(pattern, name)}) != 1:
            raise LayoutError(f"the resistors {pattern} are missing or differ in length")
    with tempfile.TemporaryDirectory(prefix="pga_feedback_devices_") as folder:
        generate(wanted, Path(folder))
        cells = {}
        for cell in wanted:
            source = db.Layout()
            source.read(str(Path(folder) / f"{cell}.gds"))
            if source.cell(cell) is None:
                raise LayoutError(f"{cell}.gds holds no cell {cell}")
            cells[cell] = layout.create_cell(cell)
            cells[cell].copy_tree(source.cell(cell))
    return {name: Part(cells[cell], terminals(layout, cells[cell], kind), cells[cell].dbbox())
            for name, (cell, kind) in names.items()}


class Network:
    def __init__(self, ports, devices):
        self.ports, self.devices = ports, devices
        self.slots = floorplan(devices)
        self.strings = strings(self.slots)
        self.tracks = Tracks()
        self.labels = {}

    def draw(self, canvas, parts):
        self.canvas, self.parts = canvas, parts
        self.draw_array(self.draw_band() + 0.9)
        self.draw_straps()
        self.draw_capacitors()
        self.tracks.draw(canvas)
        for net in self.ports:
            if net not in self.labels and net not in LABELS:
                raise LayoutError(f"the port {net} has no label")
            layer, (x, y) = ("m1", self.labels[net]) if net in self.labels else \
                ("m2", self.tracks.point(LABELS[net], net))
            canvas.cell.shapes(canvas.layers[layer + "_label"]).insert(db.Text(net, um(x), um(y)))

    # array

    def draw_array(self, bottom):
        canvas, tracks = self.canvas, self.tracks
        unit, half = self.parts["xr2p1"], self.parts["xr1p1"]
        reach = (half.box.height() - unit.box.height()) / 2
        rows = [bottom + 1.0 + 2 * reach + unit.box.height() / 2 + row * ROW_PITCH for row in range(3)]
        edge = UNIT_PITCH * max(column for _, column in self.slots) + unit.box.width() / 2 + 0.5

        # vss tap with its track, then the channels
        tracks.channel("vss", ["vss"], bottom)
        canvas.tap_strip(-edge, edge, bottom, "psdm")
        for x in (-edge + 1.0 + 2.0 * index for index in range(int(edge))):
            canvas.via("via1", x, tracks.reach("vss", "vss", x))
        for number, (row, offset, lines) in enumerate(CHANNELS):
            tracks.channel(number, lines, rows[row] + offset)

        # units, the halves reaching away from the middle row, under one implant
        heads = {}
        for (row, column), token in self.slots.items():
            long = token in ("d", "Hp", "Hn")
            if long and row == 1:
                raise LayoutError("the halves of R1 belong in the outer rows")
            trans = canvas.place((half if long else unit).cell, UNIT_PITCH * column,
                                 rows[row] + (reach * (row - 1) if long else 0.0))
            heads[(row, column)] = {end: trans * box for end, box in (half if long else unit).terminals.items()}
        low, high = rows[0] - unit.box.height() / 2 - 2 * reach, rows[2] + unit.box.height() / 2 + 2 * reach
        canvas.box("rpm", -edge + 0.5, low, edge - 0.5, high)
        canvas.box("psdm", -edge + 0.59, low + 0.09, edge - 0.59, high - 0.09)

        for side, (start, runs) in self.strings.items():
            self.draw_string(side, start, runs, heads)
        self.draw_dummies(heads, bottom)

    def draw_string(self, side, start, runs, heads):
        """Units in chain order along the runs. A link within a column is a metal 1 strap, one between columns a
        track of the channel that both ends face, and one between ends that face two channels a jumper."""
        units, end = chain(self.devices, side, start)
        ends = [(run, (row, column), ("bottom", row) if direction == "^" else ("top", row + 1),
                 ("top", row + 1) if direction == "^" else ("bottom", row))
                for run, (direction, slots) in enumerate(runs, start=1) for row, column in slots]
        if len(ends) != len(units):
            raise LayoutError(f"{side} has {len(units)} units in the circuit and {len(ends)} in its columns")
        self.attach(heads[ends[0][1]][ends[0][2][0]], ends[0][2][1], start)
        self.attach(heads[ends[-1][1]][ends[-1][3][0]], ends[-1][3][1], end)
        for (run, slot, _, (leave, out)), (_, following, (entry, into), _) in zip(ends, ends[1:]):
            first, second = heads[slot][leave], heads[following][entry]
            if slot[1] == following[1]:
                self.link(first, second)
                continue
            self.connect(first, out, f"{side}.{run}")
            if out == into:
                self.connect(second, into, f"{side}.{run}")
            else:
                self.land(second, entry, out, f"{side}.{run}")

    def attach(self, head, channel, net):
        if self.tracks.holds(channel, net):
            self.connect(head, channel, net)
        elif net in self.ports:
            self.labels[net] = (head.center().x, head.center().y)
        else:
            raise LayoutError(f"{net} has no track in channel {channel}")

    def link(self, first, second):
        x = first.center().x
        self.canvas.box("m1", x - 0.5, min(first.top, second.top) - 0.1,
                        x + 0.5, max(first.bottom, second.bottom) + 0.1)

    def connect(self, head, channel, net):
        """A via from a unit end to its track, on a metal 1 stub where the track misses the end."""
        x = head.center().x
        y = self.tracks.reach(channel, net, x)
        if y < head.bottom + 0.2:
            self.canvas.box("m1", x - 0.145, y - 0.16, x + 0.145, head.bottom + 0.3)
        elif y > head.top - 0.2:
            self.canvas.box("m1", x - 0.145, head.top - 0.3, x + 0.145, y + 0.16)
        self.canvas.via("via1", x, y)

    def land(self, head, end, channel, net):
        """A metal 3 jumper from a track down to a unit end, landing on the half of the end nearer the body."""
        outward = 1 if head.center().x > 0 else -1
        x, y = head.center().x, head.center().y + (0.6 if end == "bottom" else -0.6)
        self.canvas.via("via1", x, y)
        self.canvas.box("m2", x, y - 0.15, x + outward * 0.45, y + 0.15)
        self.canvas.strap(x + outward * 0.45, [y, self.tracks.reach(channel, net, x + outward * 0.45)])

    def draw_dummies(self, heads, bottom):
        """Every dummy shorted in metal 1; a column of dummies reaches the vss tap, a lone dummy the column beside."""
        full = {column for _, column in self.slots if all(self.slots[(row, column)] in "Dd" for row in range(3))}
        for (row, column), token in self.slots.items():
            if token not in ("D", "d"):
                continue
            x, head = UNIT_PITCH * column, heads[(row, column)]
            self.canvas.box("m1", x - 0.5, head["bottom"].bottom, x + 0.5, head["top"].top)
            if column in full and row < 2:
                self.link(head["top"], heads[(row + 1, column)]["bottom"])
            if column in full and row == 0:
                self.canvas.box("m1", x - 0.5, bottom, x + 0.5, head["bottom"].top)
            if column not in full:
                outer = column + (1 if column > 0 else -1)
                if outer not in full:
                    raise LayoutError(f"the dummy at row {row}, column {column} has no column of dummies beside it")
                self.canvas.box("m1", x, head["bottom"].top + 0.5, UNIT_PITCH * outer, head["bottom"].top + 1.5)

    # switch band

    def columns(self):
        """Each band token with its x, and for a device letter its nfet and pfet in the circuit's order."""
        tokens = BAND.split()
        for token, other in zip(tokens, reversed(tokens)):
            if mirror(token) != other and {token, other} != {"I0", "I12"}:
                raise LayoutError(f"the band is not its own mirror image at {token} and {other}")
        stems = {token: sorted({name[:-1] for name in self.devices if re.fullmatch(pattern + "[np]", name)})
                 for token, pattern in DEVICES.items()}
        for token, found in stems.items():
            if tokens.count(token) != len(found):
                raise LayoutError(f"{token} has {tokens.count(token)} columns in the band "
                                  f"and {len(found)} in the circuit")
        self.band_width = sum(COLUMN if token in DEVICES else STRAP for token in tokens)
        x, found = -self.band_width / 2, []
        for token in tokens:
            step = COLUMN if token in DEVICES else STRAP
            if token in DEVICES:
                pair = tuple(self.devices.get(stems[token][0] + kind) for kind in "np")
                if None in pair or "__nfet" not in pair[0].model or "__pfet" not in pair[1].model:
                    raise LayoutError(f"{stems[token][0]}: no nfet and pfet pair")
                stems[token].pop(0)
                found.append((token, x + step / 2, pair))
            elif token.startswith("^"):
                found.append((token, x + step / 2, None))
            else:
                raise LayoutError(f"unknown band token {token}")
            x += step
        return found

    def draw_band(self):
        canvas, tracks = self.canvas, self.tracks
        self.band = self.columns()
        devices = [(token, x, pair) for token, x, pair in self.band if pair]
        width = self.band_width

        # vdd tap, the pfet gates, the pfets with their gate pads on one line, the drain channel, the nfets with
        # their gate pads on one line, the nfet gates
        tracks.channel("vdd", ["vdd"], 0.0)
        canvas.tap_strip(-width / 2, width / 2, 0.0, "nsdm")
        for x in (-width / 2 + 1.0 + 2.0 * index for index in range(int(width / 2.0))):
            canvas.via("via1", x, tracks.reach("vdd", "vdd", x))
        pad = tracks.channel("pgate", BAND_CHANNELS["pgate"], 0.8) + 0.5
        placed = {pfet.name: canvas.place(self.parts[pfet.name].cell, x,
                                          pad - self.parts[pfet.name].terminals["gate"].bottom, x > 0)
                  for _, x, (_, pfet) in devices}
        pfet_top = max((placed[name] * self.parts[name].box).top for name in placed)
        bottom = tracks.channel("drain", BAND_CHANNELS["drain"], pfet_top + 0.4) + 0.5
        self.nfet_pad = bottom + max(self.parts[nfet.name].terminals["gate"].top -
                                     self.parts[nfet.name].terminals["left"].bottom for _, _, (nfet, _) in devices)
        placed.update({nfet.name: canvas.place(self.parts[nfet.name].cell, x,
                                               self.nfet_pad - self.parts[nfet.name].terminals["gate"].top, x > 0)
                       for _, x, (nfet, _) in devices})
        top = tracks.channel("ngate", BAND_CHANNELS["ngate"], self.nfet_pad + 0.5)

        # well and implants over each row, threshold adjust over each side's switches
        canvas.box("nwell", -width / 2 - 0.4, -0.6, width / 2 + 0.4, pfet_top)
        groups = [("psdm", [pair[1] for _, _, pair in devices]), ("nsdm", [pair[0] for _, _, pair in devices])]
        groups += [("lvtn", [pair[row] for token, _, pair in devices
                             if token.endswith(side) and pair[row].model.endswith("_lvt")])
                   for side in "pn" for row in (0, 1)]
        for layer, group in groups:
            found = [placed[fet.name] * box for fet in group
                     for box in boxes(canvas.layout, self.parts[fet.name].cell, layer)]
            if found:
                canvas.box(layer, min(b.left for b in found), min(b.bottom for b in found),
                           max(b.right for b in found), max(b.top for b in found))

        # the right stripe of a cell is its drain, towards the axis once the right half is mirrored; one stripe
        # where nfet and pfet share a net, two where they do not
        for _, x, (nfet, pfet) in devices:
            upper, lower = ({key: placed[fet.name] * box for key, box in self.parts[fet.name].terminals.items()}
                            for fet in (nfet, pfet))
            for stripe, index in (("right", 0), ("left", 2)):
                above, below = upper[stripe], lower[stripe]
                if nfet.nets[index] == pfet.nets[index]:
                    x1, x2 = min(above.left, below.left), max(above.right, below.right)
                    canvas.box("m1", x1, below.top - 0.2, x2, above.bottom + 0.2)
                    canvas.via("via1", (x1 + x2) / 2, tracks.reach("drain", nfet.nets[index], (x1 + x2) / 2))
                    continue
                y = tracks.reach("drain", nfet.nets[index], above.center().x)
                canvas.box("m1", above.left, y - 0.16, above.right, above.bottom + 0.2)
                canvas.via("via1", above.center().x, y)
                y = tracks.reach("drain", pfet.nets[index], below.center().x)
                canvas.box("m1", below.left, below.top - 0.2, below.right, y + 0.16)
                canvas.via("via1", below.center().x, y)
            for gate, channel, net in ((upper["gate"], "ngate", nfet.nets[1]), (lower["gate"], "pgate", pfet.nets[1])):
                y = tracks.reach(channel, net, gate.center().x)
                canvas.box("m1", gate.left, min(y - 0.16, gate.top - 0.1), gate.right, max(y + 0.16, gate.bottom + 0.1))
                canvas.via("via1", gate.center().x, y)
        return top

    def draw_straps(self):
        for token, x, pair in self.band:
            channels = [name for name in ("vdd", "pgate", "drain", "ngate", "vss", 0)
                        if self.tracks.holds(name, token[1:])]
            if pair is None and len(channels) < 2:
                raise LayoutError(f"the strap of {token[1:]} joins fewer than two tracks")
            if pair is None:
                self.canvas.strap(x, [self.tracks.reach(name, token[1:], x) for name in channels])

    def draw_capacitors(self):
        """CF of each side beside the band, its plates reaching up to their tracks under the array."""
        cap = self.parts["xcfp"]
        for side, sign in (("p", -1), ("n", 1)):
            top_net, bottom_net = self.devices[f"xcf{side}"].nets[:2]
            trans = self.canvas.place(cap.cell, sign * (self.band_width / 2 + 1.0 + cap.box.width() / 2),
                                      self.nfet_pad - cap.box.top, side == "n")
            plates = {key: trans * box for key, box in cap.terminals.items()}
            x = plates["top"].center().x - sign * 3.0
            y = self.tracks.reach(0, top_net, x)
            self.canvas.box("m4", x - 0.3, plates["top"].top - 1.0, x + 0.3, y + 0.2)
            self.canvas.via("via3", x, y)
            self.canvas.via("via2", x, y)
            x = plates["bottom"].center().x + sign * 3.0
            y = self.tracks.reach(0, bottom_net, x)
            self.canvas.box("m3", x - 0.2, plates["bottom"].top - 0.5, x + 0.2, y + 0.2)
            self.canvas.via("via2", x, y)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the pga_feedback network from the sizes in its circuit file")
    parser.add_argument("--circuits", default="circuits")
    parser.add_argument("--out", default="build/layout/pga_feedback.gds")
    args = parser.parse_args(argv)
    try:
        network = Network(*devices_of(subcircuits(args.circuits)))
        layout = db.Layout()
        layout.dbu = 0.001
        network.draw(Canvas(layout, layout.create_cell("pga_feedback")), parts_of(layout, network.devices))
    except (LayoutError, NetlistError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
