import re
import sys

from layout.kit import LayoutError, Tracks, boxes, devices_of, load_parts, run
from pga.devices import subcircuits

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


def mirror(name):
    stem, dot, rest = name.partition(".")
    if stem[-1:] in ("p", "n"):
        stem = stem[:-1] + {"p": "n", "n": "p"}[stem[-1]]
    return stem + dot + rest


# netlist to floorplan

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



# generated devices

def parts_of(layout, devices):
    """Generates each distinct device once with Magic; the units and the halves must each be of one length."""
    wanted, names = {}, {}
    for name, device in devices.items():
        mos = re.fullmatch(r"sky130_fd_pr__([np]fet_01v8(_lvt)?)", device.model)
        if mos and device.parameters.get("nf", 1) == 1:
            top = int(mos.group(1).startswith("n"))
            settings = {"w": device.parameters["w"], "l": device.parameters["l"], "guard": 0,
                        "topc": top, "botc": 1 - top}
        elif device.model in (RESISTOR, MIM) and not mos:
            settings = dict(device.parameters, **({"guard": 0} if device.model == RESISTOR else {}))
        else:
            raise LayoutError(f"{name}: no way to draw {device.model}, one finger a transistor")
        sizes = [f"{settings[key]:g}" for key in ("w", "l") if key in settings]
        cell = "_".join(["pga_feedback", device.model.split("__")[-1]] + sizes).replace(".", "p")
        wanted[cell], names[name] = (device.model, settings), cell
    for pattern in (r"x(r2|rf)[pn]\d+", r"xr1[pn]\d+"):
        if len({names[name] for name in devices if re.fullmatch(pattern, name)}) != 1:
            raise LayoutError(f"the resistors {pattern} are missing or differ in length")
    parts = load_parts(layout, wanted, "pga_feedback_devices_")
    return {name: parts[cell] for name, cell in names.items()}


class Network:
    def __init__(self, ports, devices):
        self.ports, self.devices = ports, devices
        self.slots = floorplan(devices)
        self.strings = strings(self.slots)
        self.tracks = Tracks(TRACK, mirror)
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
            canvas.label(net, x, y, layer + "_label")

    def supply_tap(self, net, half, y, implant):
        """A tap strip across the block on a track of its own, with a via1 every 2 um."""
        self.tracks.channel(net, [net], y)
        self.canvas.tap_strip(-half, half, y, implant)
        for x in (-half + 1.0 + 2.0 * index for index in range(int(half))):
            self.canvas.via("via1", x, self.tracks.reach(net, net, x))

    # array

    def draw_array(self, bottom):
        canvas, tracks = self.canvas, self.tracks
        unit, half = self.parts["xr2p1"], self.parts["xr1p1"]
        reach = (half.box.height() - unit.box.height()) / 2
        rows = [bottom + 1.0 + 2 * reach + unit.box.height() / 2 + row * ROW_PITCH for row in range(3)]
        edge = UNIT_PITCH * max(column for _, column in self.slots) + unit.box.width() / 2 + 0.5

        # vss tap with its track, then the channels
        self.supply_tap("vss", edge, bottom, "psdm")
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
        self.canvas.riser(x + outward * 0.45, [y, self.tracks.reach(channel, net, x + outward * 0.45)])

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
        self.supply_tap("vdd", width / 2, 0.0, "nsdm")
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
                canvas.cover(layer, found)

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
                self.tie(above, "drain", nfet.nets[index], 0.2)
                self.tie(below, "drain", pfet.nets[index], 0.2)
            self.tie(upper["gate"], "ngate", nfet.nets[1], 0.1)
            self.tie(lower["gate"], "pgate", pfet.nets[1], 0.1)
        return top

    def tie(self, stripe, channel, net, overlap):
        """Metal 1 from a transistor's stripe to the track of its net, and a via1 on the track."""
        x = stripe.center().x
        y = self.tracks.reach(channel, net, x)
        self.canvas.box("m1", stripe.left, min(y - 0.16, stripe.top - overlap),
                        stripe.right, max(y + 0.16, stripe.bottom + overlap))
        self.canvas.via("via1", x, y)

    def draw_straps(self):
        for token, x, pair in self.band:
            channels = [name for name in ("vdd", "pgate", "drain", "ngate", "vss", 0)
                        if self.tracks.holds(name, token[1:])]
            if pair is None and len(channels) < 2:
                raise LayoutError(f"the strap of {token[1:]} joins fewer than two tracks")
            if pair is None:
                self.canvas.riser(x, [self.tracks.reach(name, token[1:], x) for name in channels])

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


def draw(canvas, circuits):
    network = Network(*devices_of(subcircuits(circuits), "pga_feedback"))
    network.draw(canvas, parts_of(canvas.layout, network.devices))


def main(argv=None):
    return run(argv, "pga_feedback", "draw the pga_feedback network from the sizes in its circuit file", draw)


if __name__ == "__main__":
    sys.exit(main())
