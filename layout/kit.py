import argparse
import subprocess
import sys
import tempfile
from collections import namedtuple
from pathlib import Path

import klayout.db as db

from pga.devices import NetlistError
from pga.spice import SimulationError, kit_file

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "lvtn": (125, 44),
    "m1_label": (68, 5), "m2_label": (69, 5), "m3_label": (70, 5), "m4_label": (71, 5),
}

# cut size, then each metal with the half width and height that encloses one cut; the metal 3 under a via3 is
# 0.4 by 0.6 um so that a lone via3 meets the minimum area of metal 3
VIAS = {"via1": (0.15, "m1", (0.145, 0.16), "m2", (0.16, 0.15)), "via2": (0.2, "m2", (0.185, 0.15), "m3", (0.2, 0.2)),
        "via3": (0.2, "m3", (0.2, 0.3), "m4", (0.2, 0.2))}

Device = namedtuple("Device", "name model nets parameters")
Part = namedtuple("Part", "cell terminals box")


class LayoutError(ValueError):
    pass


def um(value):
    return int(round(value * 1000))


def grid(value):
    return round(value * 200) / 200


def devices_of(cells, name):
    """Ports of the subcircuit name and its instances by name, with numeric parameters."""
    if name not in cells:
        raise LayoutError(f"no .subckt {name} in the circuits")
    if cells[name].elements:
        raise LayoutError(f"{name}: no way to draw {', '.join(cells[name].elements)}")
    found = {}
    for instance, model, nets, parameters in cells[name].instances:
        try:
            found[instance] = Device(instance, model, nets, {key: float(value) for key, value in parameters.items()})
        except ValueError:
            raise LayoutError(f"{name}: {instance} has a parameter that is not a number") from None
    return cells[name].ports, found


def check_mirror(owner, lines, mirror):
    """A track "a | b" is its own mirror image, and a track of one net that has a mirror lies next to it."""
    for index, line in enumerate(lines):
        parts = [part.strip() for part in line.split("|")]
        if parts != [mirror(part) for part in reversed(parts)] and len(parts) > 1:
            raise LayoutError(f"{owner}: track {line!r} is not its own mirror image")
        near = [lines[other].strip() for other in (index - 1, index + 1) if 0 <= other < len(lines)]
        if len(parts) == 1 and mirror(parts[0]) != parts[0] and mirror(parts[0]) not in near:
            raise LayoutError(f"{owner}: {parts[0]} has no mirror on the next track")


# drawing

class Canvas:
    """Boxes of one cell, snapped to the 5 nm grid."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.layers = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (um(grid(value)) for value in (x1, y1, x2, y2))
        self.cell.shapes(self.layers[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        x, y = grid(x), grid(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cover(self, layer, found):
        """One box over the bounding box of every box in found."""
        self.box(layer, min(box.left for box in found), min(box.bottom for box in found),
                 max(box.right for box in found), max(box.top for box in found))

    def label(self, text, x, y, layer):
        self.cell.shapes(self.layers[layer]).insert(db.Text(text.replace(".", "_"), um(x), um(y)))

    def via(self, kind, x, y, cuts=1):
        """Cuts 0.4 um apart along x, enclosed in the metals below and above."""
        size, below, (bx, by), above, (ax, ay) = VIAS[kind]
        spread = 0.2 * (cuts - 1)
        for index in range(cuts):
            self.square(kind, x - spread + 0.4 * index, y, size)
        ax, ay = (0.165, 0.165) if cuts > 1 else (ax, ay)
        self.box(below, x - spread - bx, y - by, x + spread + bx, y + by)
        self.box(above, x - spread - ax, y - ay, x + spread + ax, y + ay)

    def riser(self, x, ys):
        """A metal 3 riser at x with a via2 down to metal 2 at each y."""
        self.box("m3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        for y in ys:
            self.via("via2", x, y)

    def place(self, cell, x, y, mirrored=False):
        trans = db.DTrans(db.DVector(x, y)) * db.DTrans(db.DTrans.M90 if mirrored else db.DTrans.R0)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def tap_strip(self, x1, x2, y, implant):
        """A tap strip centred at y under its implant, contacted along its length up to metal 1."""
        self.box("tap", x1, y - 0.205, x2, y + 0.205)
        self.box(implant, x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
        self.box("li", x1, y - 0.085, x2, y + 0.085)
        self.box("m1", x1, y - 0.145, x2, y + 0.145)
        for layer, pitch in (("licon", 0.34), ("mcon", 0.36)):
            count = int((x2 - x1 - 0.4) / pitch)
            for index in range(count):
                self.square(layer, (x1 + x2) / 2 + (index - (count - 1) / 2) * pitch, y, 0.17)


class Tracks:
    """Metal 2 tracks in named channels, pitch apart, each drawn from its first via to its last."""

    def __init__(self, pitch, mirror):
        self.pitch, self.mirror = pitch, mirror
        self.where, self.vias = {}, {}

    def channel(self, name, lines, bottom):
        """Tracks upward from bottom, a track holding one net or "a | b"; returns the y of the last."""
        check_mirror(f"channel {name}", lines, self.mirror)
        for index, line in enumerate(lines):
            for net in (part.strip() for part in line.split("|")):
                if (name, net) in self.where:
                    raise LayoutError(f"{net} has two tracks in channel {name}")
                self.where[(name, net)] = (bottom + index * self.pitch, index)
        return bottom + (len(lines) - 1) * self.pitch

    def holds(self, name, net):
        return (name, net) in self.where

    def reach(self, name, net, x):
        """Books a via at x on the track of net and returns the track's y."""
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


# devices drawn by the kit's Magic generators

def generate(wanted, folder):
    """Runs the kit's Magic generators once in folder; wanted maps a cell name to its model and settings."""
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


def load_parts(layout, wanted, prefix):
    """Generates every cell of wanted, copies it into layout and reads its terminals."""
    parts = {}
    with tempfile.TemporaryDirectory(prefix=prefix) as folder:
        generate(wanted, Path(folder))
        for name, (model, _) in wanted.items():
            source = db.Layout()
            source.read(str(Path(folder) / f"{name}.gds"))
            if source.cell(name) is None:
                raise LayoutError(f"{name}.gds holds no cell {name}")
            cell = layout.create_cell(name)
            cell.copy_tree(source.cell(name))
            parts[name] = Part(cell, terminals(layout, cell, model), cell.dbbox())
    return parts


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def boxes(layout, cell, layer):
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region(layout, cell, layer).each()]


def terminals(layout, cell, model):
    """Plates of a MIM capacitor, ends of a resistor from bottom to top, or metal 1 stripes of a transistor."""
    if "__cap_mim" in model:
        return plates(layout, cell)
    if "__res_" in model:
        return dict(zip(("bottom", "top"), sorted(resistor_ends(layout, cell), key=lambda box: box.center().y)))
    return stripes(layout, cell)


def plates(layout, cell):
    tops, bottoms = sorted(boxes(layout, cell, "m4"), key=lambda box: box.area()), boxes(layout, cell, "m3")
    if not tops or len(bottoms) != 1:
        raise LayoutError(f"{cell.name}: no single top plate in metal 4 and bottom plate in metal 3")
    return {"top": tops[-1], "bottom": bottoms[0]}


def stripes(layout, cell):
    """Source, gate pad and drain of a one-finger transistor, as metal 1 stripes from left to right."""
    found = sorted(boxes(layout, cell, "m1"), key=lambda box: box.center().x)
    if len(found) != 3 or abs(found[1].center().x) >= 0.05:
        raise LayoutError(f"{cell.name}: the metal of a transistor is not as the kit's generator draws it")
    return dict(zip(("left", "gate", "right"), found))


def resistor_ends(layout, cell):
    """The metal 1 over both ends of a resistor. Magic leaves the ends of a folded resistor in li, and those
    are given mcons and metal 1 here."""
    cuts, metal, ends = region(layout, cell, "mcon"), boxes(layout, cell, "m1"), []
    for end in boxes(layout, cell, "li"):
        if not (cuts & db.Region(db.Box(end.to_itype(layout.dbu)))).is_empty():
            over = [box for box in metal if box.overlaps(end)]
            if not over:
                raise LayoutError(f"{cell.name}: a contacted resistor end has no metal 1 over it")
            ends.append(over[0])
            continue
        columns, rows = (max(1, int((side - 0.17 + 0.19) / 0.36)) for side in (end.width(), end.height()))
        for column in range(columns):
            for row in range(rows):
                x = end.center().x + (column - (columns - 1) / 2) * 0.36
                y = end.center().y + (row - (rows - 1) / 2) * 0.36
                cell.shapes(layout.layer(*LAYERS["mcon"])).insert(db.DBox(x - 0.085, y - 0.085, x + 0.085, y + 0.085))
        cell.shapes(layout.layer(*LAYERS["m1"])).insert(end)
        ends.append(end)
    if len(ends) != 2:
        raise LayoutError(f"{cell.name}: {len(ends)} resistor ends found, where two were expected")
    return ends


def run(argv, name, description, draw, inputs=None):
    """Command line of a layout script: draw(canvas, circuits, **inputs) fills the top cell name, where inputs maps
    each further option, such as a GDS that the cell places, to its default."""
    inputs = inputs or {}
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--circuits", default="circuits")
    for option, default in inputs.items():
        parser.add_argument(f"--{option}", default=default)
    parser.add_argument("--out", default=f"build/layout/{name}.gds")
    args = parser.parse_args(argv)
    layout = db.Layout()
    layout.dbu = 0.001
    try:
        draw(Canvas(layout, layout.create_cell(name)), args.circuits, **{option: getattr(args, option) for option in inputs})
    except (LayoutError, NetlistError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    return 0
