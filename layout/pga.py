import sys
from pathlib import Path

import klayout.db as db

from layout.kit import LayoutError, run, um
from pga.devices import subcircuits

# the core at the origin and the network under it, mirrored so that its switch band faces the core; the network's
# own y = 0 (its vdd track) lands on NETWORK_Y
NETWORK_Y = -1.0

# the macro's outline; the supply columns lie between the core's edge and the side edges
LEFT, RIGHT, BOTTOM, TOP = -64.0, 64.0, -58.0, 167.0
COLUMN = (61.5, 63.5)

# a point of a leaf, in the leaf's own frame, and the layer that holds it there; a run or pin starts or ends on it
POINTS = {
    ("core", "xp"): ("m2", -11.0, 76.96), ("core", "xn"): ("m2", 11.0, 77.51),
    ("core", "voutp"): ("m2", -26.0, 7.6), ("core", "voutn"): ("m2", 26.0, 12.0),
    ("core", "sensep"): ("m3", -48.565, 134.0), ("core", "sensen"): ("m3", 48.565, 135.1),
    ("core", "voutp top"): ("m3", -47.565, 132.9), ("core", "voutn top"): ("m3", 47.565, 136.2),
    ("core", "vcm"): ("m3", -48.565, 57.095), ("core", "iref"): ("m3", -53.565, 43.325), ("core", "ena"): ("m3", -59.565, 66.0),
    ("core", "vdd"): ("m4", -41.5, 129.25), ("core", "vdd right"): ("m4", 41.5, 129.25),
    ("core", "vss"): ("m4", -41.5, 2.5), ("core", "vss right"): ("m4", 41.5, 2.5),
    ("network", "xp"): ("m2", -11.0, 7.445), ("network", "xn"): ("m2", 11.0, 7.445),
    ("network", "voutp"): ("m3", -26.0, 1.1), ("network", "voutn"): ("m3", 26.0, 1.1),
    ("network", "voutp side"): ("m3", -34.0, 12.0), ("network", "voutn side"): ("m3", 34.0, 12.0),
    ("network", "vinp"): ("m1", 26.64, 55.44), ("network", "vinn"): ("m1", -26.64, 55.44),
    ("network", "range"): ("m3", 0.0, 17.8),
    ("network", "vdd"): ("m2", -15.55, 0.0), ("network", "vdd right"): ("m2", 15.55, 0.0),
    ("network", "vss"): ("m2", -17.62, 18.735), ("network", "vss right"): ("m2", 17.62, 18.735),
}

# runs between the blocks, each a vertical track at x from a point of the network up to a point of the core, with
# its metal from the network upward and the y of each change; a p run has its n run at -x. xp and xn pass under
# the core's vss bus on metal 3 and cross the core's rows on metal 4, where they couple less to its tracks
RUNS = [
    ("xp", -11.0, "m4 -0.75 m3 5.75 m4"),
    ("xn", 11.0, "m4 -0.75 m3 5.75 m4"),
    ("voutp", -26.0, "m3"),
    ("voutn", 26.0, "m3"),
]
RUN_WIDTH = 0.4

# edge pins: net, metal, edge, the leaf point that its stripe leaves from, and the metal on which it crosses the
# core's trunk columns, if it must; such a pin comes down to its own metal at x = DROP, between the outermost trunk
# and the supply column
PINS = [
    ("vinp", "m3", "bottom", ("network", "vinp"), None),
    ("vinn", "m3", "bottom", ("network", "vinn"), None),
    ("voutp", "m3", "left", ("network", "voutp side"), None),
    ("voutn", "m3", "right", ("network", "voutn side"), None),
    ("vcm", "m3", "left", ("core", "vcm"), "m4"),
    ("iref", "m3", "left", ("core", "iref"), "m4"),
    ("range", "m3", "bottom", ("network", "range"), None),
    ("ena", "m3", "left", ("core", "ena"), None),
]
DROP = -60.45
PIN_WIDTH = 0.6
PIN_DEPTH = 1.0

# supplies on metal 4: one column a side, vdd from the top edge down to VDD_FOOT and vss from the bottom edge up to
# VSS_HEAD, with stubs to both ends of each block's bus or track
VDD_FOOT, VSS_HEAD = 7.0, 5.0
CORE_BUSES = {"vdd": (126.75, 131.75), "vss": (0.0, 5.0)}
CORE_BUS_END = 41.9
NETWORK_VSS_Y = -25.5
SUPPLY_PIN = 1.0

METALS = ["m1", "m2", "m3", "m4"]
PIN_LAYERS = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}


def mirror(name):
    return {"p": name[:-1] + "n", "n": name[:-1] + "p"}.get(name[-1:], name)


class Macro:
    def __init__(self, canvas, core, network, ports):
        self.canvas, self.layout, self.ports = canvas, canvas.layout, ports
        self.leaves = {"core": core, "network": network}
        self.frames = {"core": db.DTrans(), "network": db.DTrans(db.DTrans.M0, db.DVector(0.0, NETWORK_Y))}
        self.pins = []

    def point(self, leaf, name):
        """A leaf point in the macro's frame, checked to lie on metal of its layer in the leaf."""
        layer, x, y = POINTS[(leaf, name)]
        region = db.Region(self.leaves[leaf].begin_shapes_rec(self.canvas.layers[layer]))
        probe = db.Region(db.Box(um(x) - 5, um(y) - 5, um(x) + 5, um(y) + 5))
        if (probe & region).is_empty():
            raise LayoutError(f"the {leaf} has no {layer} at ({x}, {y}) for {name}")
        moved = self.frames[leaf] * db.DPoint(x, y)
        return layer, moved.x, moved.y

    def draw(self):
        for leaf, cell in self.leaves.items():
            self.canvas.cell.insert(db.DCellInstArray(cell.cell_index(), self.frames[leaf]))
        self.draw_runs()
        self.draw_outputs()
        self.draw_pins()
        self.draw_supplies()
        self.check_outline()

    # runs between the blocks

    def draw_runs(self):
        placed = {net: x for net, x, _ in RUNS}
        for net, x, metals in RUNS:
            if placed.get(mirror(net)) != -x:
                raise LayoutError(f"the run of {net} has no mirror image at x = {-x}")
            low, high = self.point("network", net), self.point("core", net)
            if abs(low[1] - x) > 1e-6 or abs(high[1] - x) > 1e-6:
                raise LayoutError(f"the ends of the run of {net} are not on its track at x = {x}")
            words = metals.split()
            layers, changes = words[::2], [float(word) for word in words[1::2]]
            ends = [low[2]] + changes + [high[2]]
            if ends != sorted(ends):
                raise LayoutError(f"the metal changes of the run of {net} are not in order from {low[2]} to {high[2]}")
            self.stack(x, low[2], low[0], layers[0])
            for index, layer in enumerate(layers):
                self.canvas.box(layer, x - RUN_WIDTH / 2, ends[index], x + RUN_WIDTH / 2, ends[index + 1])
                if index + 1 < len(layers):
                    self.stack(x, ends[index + 1], layer, layers[index + 1])
            self.stack(x, high[2], high[0], layers[-1])

    def stack(self, x, y, first, second):
        """The vias between two metals at one point."""
        low, high = sorted((METALS.index(first), METALS.index(second)))
        for index in range(low, high):
            self.canvas.via(f"via{index + 1}", x, y)

    def draw_outputs(self):
        """The core's sense inputs join its outputs over their trunk tops on metal 4."""
        for side in "pn":
            _, x1, y1 = self.point("core", f"sense{side}")
            _, x2, y2 = self.point("core", f"vout{side} top")
            for x, y in ((x1, y1), (x2, y2)):
                self.canvas.via("via3", x, y)
            self.canvas.box("m4", min(x1, x2) - 0.2, min(y1, y2) - 0.2, max(x1, x2) + 0.2, max(y1, y2) + 0.2)

    # edge pins

    def draw_pins(self):
        for net, metal, edge, start, across in PINS:
            layer, x, y = self.point(*start)
            self.stack(x, y, layer, across or metal)
            if across:
                drop = DROP if edge == "left" else -DROP
                self.canvas.box(across, min(x, drop) - 0.2, y - 0.2, max(x, drop) + 0.2, y + 0.2)
                self.stack(drop, y, across, metal)
                x = drop
            self.stripe(net, metal, edge, x, y)

    def stripe(self, net, metal, edge, x, y):
        """A stripe from (x, y) to the edge, whose last PIN_DEPTH is the pin."""
        half = PIN_WIDTH / 2
        if edge == "bottom":
            self.canvas.box(metal, x - half, BOTTOM, x + half, y + 0.2)
            self.pin(net, metal, (x - half, BOTTOM, x + half, BOTTOM + PIN_DEPTH))
        elif edge == "left":
            self.canvas.box(metal, LEFT, y - half, x + 0.2, y + half)
            self.pin(net, metal, (LEFT, y - half, LEFT + PIN_DEPTH, y + half))
        elif edge == "right":
            self.canvas.box(metal, x - 0.2, y - half, RIGHT, y + half)
            self.pin(net, metal, (RIGHT - PIN_DEPTH, y - half, RIGHT, y + half))
        else:
            raise LayoutError(f"no edge {edge} for the pin of {net}")

    def pin(self, net, metal, box):
        layer = self.layout.layer(*PIN_LAYERS[metal])
        x1, y1, x2, y2 = box
        self.canvas.cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
        self.canvas.cell.shapes(layer).insert(db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))
        self.pins.append(net)

    # supplies

    def draw_supplies(self):
        canvas = self.canvas
        inner, outer = COLUMN
        for sign, suffix in ((-1, ""), (1, " right")):
            x1, x2 = sorted((sign * inner, sign * outer))
            centre = (x1 + x2) / 2

            # columns and the pins at their edges
            canvas.box("m4", x1, VDD_FOOT, x2, TOP)
            canvas.box("m4", x1, BOTTOM, x2, VSS_HEAD)
            self.pin("vdd", "m4", (x1, TOP - SUPPLY_PIN, x2, TOP))
            self.pin("vss", "m4", (x1, BOTTOM, x2, BOTTOM + SUPPLY_PIN))

            # the core's buses, extended out to the columns
            for net, (y1, y2) in CORE_BUSES.items():
                self.point("core", net + suffix)
                canvas.box("m4", min(sign * CORE_BUS_END, sign * inner), y1, max(sign * CORE_BUS_END, sign * inner), y2)

            # the network's vdd passes under the vss column on metal 3, then runs on metal 4 to its track
            _, x, y = self.point("network", "vdd" + suffix)
            turn = sign * (inner - 0.9)
            canvas.box("m3", centre - 0.5, y - 0.5, centre + 0.5, VDD_FOOT + 1.0)
            canvas.box("m3", min(centre, turn) - 0.5, y - 0.5, max(centre, turn) + 0.5, y + 0.5)
            canvas.via("via3", centre, VDD_FOOT + 0.5, cuts=2)
            canvas.via("via3", turn, y, cuts=2)
            canvas.box("m4", min(turn, x) - 0.2, y - 0.5, max(turn, x) + 0.2, y + 0.5)
            canvas.via("via3", x, y)
            canvas.via("via2", x, y)

            # the network's vss track, from both ends out under the array to the vss column
            _, x, y = self.point("network", "vss" + suffix)
            canvas.via("via2", x, y)
            canvas.via("via3", x, y)
            canvas.box("m4", x - 0.3, NETWORK_VSS_Y - 0.5, x + 0.3, y + 0.2)
            canvas.box("m4", min(x, sign * inner), NETWORK_VSS_Y - 0.5, max(x, sign * inner), NETWORK_VSS_Y + 0.5)

    def check_outline(self):
        box = self.canvas.cell.dbbox()
        found = (round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))
        if found != (LEFT, BOTTOM, RIGHT, TOP):
            raise LayoutError(f"the macro spans {found}, where ({LEFT}, {BOTTOM}, {RIGHT}, {TOP}) was planned")
        if sorted(set(self.pins)) != sorted(self.ports):
            raise LayoutError(f"the pins {', '.join(sorted(set(self.pins)))} differ from the ports of pga, "
                              f"{', '.join(self.ports)}")


def read_leaf(layout, path, name):
    """Reads a leaf's GDS into the macro; two leaves may not share a cell name, because reading would merge them."""
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such file")
    alone = db.Layout()
    alone.read(str(path))
    if alone.cell(name) is None:
        raise LayoutError(f"{path} holds no cell {name}")
    shared = {cell.name for cell in alone.each_cell()} & {cell.name for cell in layout.each_cell()}
    if shared:
        raise LayoutError(f"{path} has cells named as in the macro already: {', '.join(sorted(shared))}")
    layout.read(str(path))
    return layout.cell(name)


def draw(canvas, circuits, core, network):
    cells = subcircuits(circuits)
    if "pga" not in cells:
        raise LayoutError(f"no .subckt pga in {circuits}")
    core = read_leaf(canvas.layout, core, "pga_ota")
    network = read_leaf(canvas.layout, network, "pga_feedback")
    Macro(canvas, core, network, cells["pga"].ports).draw()


def main(argv=None):
    return run(argv, "pga", "draw the pga macro from the GDS of its core and its network", draw,
               {"core": "build/layout/pga_ota.gds", "network": "build/layout/pga_feedback.gds"})


if __name__ == "__main__":
    sys.exit(main())
