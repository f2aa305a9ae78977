import argparse
import sys
from pathlib import Path

import klayout.db as db

# metal coverage is counted as the kit's density deck counts it: every datatype but text (5), 10 and cuts (44)
COVERED = {"li": 67, "m1": 68, "m2": 69, "m3": 70, "m4": 71}
SKIPPED = (5, 10, 44)

# the kit's window limits, 700 um square (check_density.py of its Magic scripts; the KLayout deck holds the maximum)
WINDOW = (35.0, 60.0)
WINDOW_SIDE = 700.0

SHEET = 0.047                                            # metal 3 and 4, ohm a square
CUTS = {"via2": ((69, 44), 0.48e-3), "via3": ((70, 44), 0.48e-3)}

# junctions of the top level that carry current: name, cut, point, DC current in A; the outputs carry the network's
# DC current from the output to the input common mode (at most 32 uA a side), the network's supplies only leakage
JUNCTIONS = [
    ("voutp landing on the core", "via2", (-26.0, 7.6), 32e-6),
    ("voutn landing on the core", "via2", (26.0, 12.0), 32e-6),
    ("network vdd, left end", "via3", (-15.55, -1.0), 0.0),
    ("network vdd, right end", "via3", (15.55, -1.0), 0.0),
    ("network vdd, jumper under the left vss column", "via3", (-62.5, 7.5), 0.0),
    ("network vdd, jumper under the right vss column", "via3", (62.5, 7.5), 0.0),
    ("network vss, left end", "via3", (-17.62, -19.735), 0.0),
    ("network vss, right end", "via3", (17.62, -19.735), 0.0),
]
# each junction holds twice the cuts that its current needs
CUT_MARGIN = 2.0


class MetricsError(ValueError):
    pass


def load(path):
    if not Path(path).is_file():
        raise MetricsError(f"{path}: no such file")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MetricsError(f"{path} holds {len(tops)} top cells, where one was expected")
    return layout, tops[0]


def coverage(layout, top):
    """Share of the macro's outline that each metal covers, in percent."""
    outline = top.bbox()
    area = outline.width() * outline.height()
    found = {}
    for name, number in COVERED.items():
        region = db.Region()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.layer == number and info.datatype not in SKIPPED:
                region += db.Region(top.begin_shapes_rec(index))
        found[name] = 100.0 * (region.merged() & db.Region(outline)).area() / area
    return found


def own_boxes(layout, top, number):
    return [shape.dbbox() for shape in top.shapes(layout.layer(*number)).each() if shape.is_box()]


def pins(layout, top, net):
    texts = [shape.dtext for shape in top.shapes(layout.layer(71, 16)).each() if shape.is_text()]
    return [db.DPoint(text.x, text.y) for text in texts if text.string == net]


def supply_paths(layout, top, net, outline):
    """Each metal 4 stub that leaves a supply column, with the squares from the pin at the column's edge to the
    stub's far end."""
    metal = own_boxes(layout, top, (71, 20))
    found = []
    for point in pins(layout, top, net):
        columns = [box for box in metal if box.contains(point)]
        if not columns:
            raise MetricsError(f"the {net} pin at ({point.x}, {point.y}) lies on no metal 4 of the top cell")
        column = max(columns, key=lambda box: box.area())
        edge = outline.top if abs(point.y - outline.top) < abs(point.y - outline.bottom) else outline.bottom
        stubs = [box for box in metal if box != column and box.touches(column) and min(box.width(), box.height()) >= 0.9]
        if not stubs:
            raise MetricsError(f"the {net} column at x = {column.center().x:.2f} feeds nothing")
        for stub in stubs:
            down = abs(edge - stub.center().y) / column.width()
            across = stub.width() / stub.height()
            found.append((column.center().x, stub, down, across))
    return found


def cuts_at(layout, top, kind, point):
    number, _ = CUTS[kind]
    window = db.DBox(point[0] - 0.6, point[1] - 0.6, point[0] + 0.6, point[1] + 0.6)
    return sum(1 for box in own_boxes(layout, top, number) if window.contains(box.center()))


def report(path, current):
    layout, top = load(path)
    outline = top.dbbox()
    lines, misses = [f"pga outline {outline.width():.2f} x {outline.height():.2f} um"], []

    # no fill enters the outline, so the rest of a window that holds the macro makes up its shortfall
    share = outline.width() * outline.height() / WINDOW_SIDE ** 2
    lines.append(f"coverage of the outline, percent (the kit's window asks {WINDOW[0]:g} to {WINDOW[1]:g}), and what "
                 f"the rest of a {WINDOW_SIDE:g} um window must average with the macro in it:")
    for name, value in coverage(layout, top).items():
        rest = (WINDOW[0] - share * value) / (1.0 - share)
        lines.append(f"  {name} = {value:.1f}, rest {rest:.1f}")

    for net in ("vdd", "vss"):
        paths = supply_paths(layout, top, net, outline)
        lines.append(f"{net} straps, metal 4 at {SHEET} ohm a square:")
        conductance = {}
        for x, stub, down, across in paths:
            ohms = SHEET * (down + across)
            block = "core" if stub.top > 0.0 else "network"
            conductance[block] = conductance.get(block, 0.0) + 1.0 / ohms
            lines.append(f"  column at x = {x:.2f} to the {block} at y = {stub.center().y:.2f}: "
                         f"{down:.1f} + {across:.1f} squares, {ohms:.3f} ohm")
        if "core" not in conductance:
            raise MetricsError(f"no {net} strap reaches the core")
        ohms = 1.0 / conductance["core"]
        lines.append(f"  core path, both ends: {ohms:.3f} ohm, drop {1e3 * ohms * current:.3f} mV at {1e3 * current:.2f} mA")

    lines.append(f"cuts of the top level, current a cut against the kit's limit (at most 1/{CUT_MARGIN:g} of it):")
    for name, kind, point, amperes in JUNCTIONS:
        count = cuts_at(layout, top, kind, point)
        if count == 0:
            raise MetricsError(f"no {kind} at ({point[0]}, {point[1]}) for the {name}")
        share = amperes / count / CUTS[kind][1]
        lines.append(f"  {name}: {count} {kind}, {1e6 * amperes / count:.1f} uA a cut, {100 * share:.1f} % of the limit")
        if share > 1.0 / CUT_MARGIN:
            misses.append(f"the {name} carries {100 * share:.1f} % of the {kind} limit a cut")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="metal coverage, supply strap drops and cut currents of the macro")
    parser.add_argument("gds")
    parser.add_argument("--current", type=float, required=True, help="supply current of the core, A")
    args = parser.parse_args(argv)
    try:
        lines, misses = report(args.gds, args.current)
    except MetricsError as error:
        print(f"metrics: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for miss in misses:
        print(f"metrics: missed: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
