import argparse
import csv
import math
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from pga.configuration import documents
from pga.devices import NetlistError, subcircuits


class DatasheetError(ValueError):
    pass


VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
RECORD_COLUMNS = ["config", "bench", "where", "name", "value", "unit", "netlist"]
RUN_COLUMNS = ["config", "verdict", "figure", "value"]
INTERFACE_COLUMNS = ["corner", "range_db", "source_ohm", "gain_db", "input_kohm", "bias_ua"]
HD3_SWEEP_COLUMNS = ["scale", "transistors_vppd", "transistors_dbc", "model_vppd", "model_dbc", "difference_db", "status"]
IM3_COLUMNS = ["corner", "range_db", "spacing_khz", "output_vppd", "im3_dbc", "status"]
SETTLING_COLUMNS = ["corner", "netlist", "from_db", "to_db", "edge_us", "settle_us", "cm_glitch_mv", "status"]
SETTLING_NETLISTS = {"model": "macromodel", "transistors": "extracted core"}
WHERE = re.compile(r"^(\S+)(?: sample (\d+)| (\S+=\S+))?$")
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
TYPICAL = "tt"
MODEL_BENCH = "model"
TOP = "pga"
DRAWN = [("pga_ota", "OTA core"), ("pga_feedback", "feedback network")]
STAMP = re.compile(r" at commit ([0-9a-f]{7,40}(?: with uncommitted changes)?)$")

# the benches measure both ranges and report the worse, which the locked wording of these rows leaves out
ABOUT = {
    "pm_dm": "phase margin of the differential loop, worse of the 0 dB and 12 dB ranges",
    "pm_cm": "phase margin of the output common-mode loop, worse of the 0 dB and 12 dB ranges",
}

# the long sweeps run on the macromodel, as the specification plans them
IM3_SOURCE = "macromodel"

PINS = [
    ("vinp, vinn", "input", "differential input, driven through the source resistance"),
    ("voutp, voutn", "output", "differential output at the vcm common mode, inverting"),
    ("vcm", "input", "output common-mode reference, drives gates only"),
    ("iref", "input", "reference current into a diode-connected nfet_01v8"),
    ("range", "input", "static CMOS level, 1 selects the 12 dB range and 0 the 0 dB range"),
    ("vdd, vss", "supply", "supply and ground"),
]


# provenance

def record_commit(page):
    """The commit that a record page says its table was made at."""
    found = re.search(r"at commit ([0-9a-f]{7,40}(?: with uncommitted changes)?)\.", require_file(page, "record page").read_text())
    if not found:
        raise DatasheetError(f"{page}: the page does not say at which commit its table was made")
    return f"made at commit {found.group(1)}"


# input files

def require_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no {what}")
    return path


def number(text, path, line, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{path}:{line}: the {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}:{line}: the {name} is not finite")
    return value


def csv_rows(path, columns, lines, start):
    """Rows of a csv text as dicts, with every column present and no field too many or too few."""
    reader = csv.DictReader(lines)
    if reader.fieldnames is None:
        raise DatasheetError(f"{path}: the table has no header")
    missing = [name for name in columns if name not in reader.fieldnames]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)} (the header is {','.join(reader.fieldnames)})")
    rows = []
    for line, entry in enumerate(reader, start=start + 1):
        if None in entry or any(value is None for value in entry.values()):
            raise DatasheetError(f"{path}:{line}: the line does not have the {len(reader.fieldnames)} fields of the header")
        rows.append((line, {name: entry[name].strip() for name in entry}))
    if not rows:
        raise DatasheetError(f"{path}: the table has a header and no rows")
    return rows


@dataclass
class Value:
    row: str
    corner: str
    sample: int | None
    value: float | None
    unit: str
    netlist: str
    setting: str | None = None

    @property
    def point(self):
        return self.corner, self.sample


def read_values(path):
    """A values.csv of signoff, where a blank value is a figure that the run did not give."""
    path = require_file(path, "values table")
    lines = path.read_text().splitlines()
    if not lines:
        raise DatasheetError(f"{path}: the values table is empty")
    values = []
    for line, entry in csv_rows(path, VALUE_COLUMNS, lines, 1):
        match = WHERE.match(entry["where"])
        if not entry["row"] or not match:
            raise DatasheetError(f"{path}:{line}: the row or place is not understood: {entry['row']!r} at {entry['where']!r}")
        value = None if entry["value"] == "" else number(entry["value"], path, line, f"{entry['row']} value")
        sample = int(match.group(2)) if match.group(2) else None
        values.append(Value(entry["row"], match.group(1), sample, value, entry["unit"], entry["netlist"], match.group(3)))
    return values


def read_record(path, target, columns):
    """A table that a make target writes into doc/records, whose first line names that target."""
    path = require_file(path, f"record (make {target} writes it)")
    lines = path.read_text().splitlines()
    stamp = f"# generated by make {target}"
    if not lines or not (lines[0] == stamp or lines[0].startswith(stamp + " ")):
        raise DatasheetError(f"{path}: the first line is not {stamp!r}")
    return [entry for _, entry in csv_rows(path, columns, lines[1:], 2)]


def stamped_commit(path):
    """The commit that the first line of a stamped record names."""
    first = require_file(path, "record").read_text().split("\n", 1)[0]
    found = STAMP.search(first)
    if not found:
        raise DatasheetError(f"{path}: the first line does not name the commit of its run")
    return found.group(1)


# the stamped record of the whole sign-off runs

@dataclass
class Run:
    verdict: str
    figures: dict


def read_runs(path):
    """Verdict and figures of each configuration's whole run."""
    runs = {}
    for line, entry in enumerate(read_record(path, "signoff-record", RUN_COLUMNS), start=3):
        run = runs.setdefault(entry["config"], Run(entry["verdict"], {}))
        if run.verdict != entry["verdict"]:
            raise DatasheetError(f"{path}:{line}: {entry['config']} has two verdicts")
        if entry["figure"]:
            run.figures[entry["figure"]] = number(entry["value"], path, line, entry["figure"])
    return runs


def read_signoff_values(path, config):
    """Row values and printed figures of one configuration's whole run, from the stamped record."""
    rows, printed = [], {}
    for line, entry in enumerate(read_record(path, "signoff-record", RECORD_COLUMNS), start=3):
        if entry["config"] != config:
            continue
        match = WHERE.match(entry["where"])
        if not entry["name"] or not match or match.group(3):
            raise DatasheetError(f"{path}:{line}: the figure or place is not understood: {entry['name']!r} at {entry['where']!r}")
        sample = int(match.group(2)) if match.group(2) else None
        value = None if entry["value"] == "" else number(entry["value"], path, line, entry["name"])
        if entry["bench"] == "row":
            rows.append(Value(entry["name"], match.group(1), sample, value, entry["unit"], entry["netlist"]))
        elif value is None:
            raise DatasheetError(f"{path}:{line}: the printed figure {entry['name']} has no value")
        else:
            printed.setdefault((entry["bench"], entry["name"]), {})[(match.group(1), sample)] = value
    if not rows:
        raise DatasheetError(f"{path}: no row value of the configuration {config}")
    return rows, printed


def page_title(path):
    path = require_file(path, "page")
    lines = [line.rstrip() for line in path.read_text().splitlines()]
    for index in range(len(lines) - 1):
        title, rule = lines[index].strip(), lines[index + 1]
        if title and not title.startswith("..") and len(rule) >= len(title) and set(rule) == {rule[0]} and rule[0] in "=-~#*^":
            return title
    raise DatasheetError(f"{path}: the page has no title")


def spice_number(text):
    match = SPICE_NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parameter_text(path, name):
    """The value of a .param of a deck, as written."""
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() == ".param":
            for word in words[1:]:
                key, _, value = word.partition("=")
                if key == name and value:
                    return value
    raise DatasheetError(f"{path}: no .param {name}")


def element_value(path, name):
    """The value of a source or passive in a deck, after its two nodes and an optional dc."""
    path = require_file(path, "deck")
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() == name:
            rest = [word for word in words[3:] if word.lower() != "dc"]
            if rest and re.fullmatch(r"\{\w+\}", rest[0]):
                rest[0] = parameter_text(path, rest[0][1:-1])
            value = spice_number(rest[0]) if rest else None
            if value is None:
                raise DatasheetError(f"{path}: the value of {name} is not a number: {line.strip()}")
            return value
    raise DatasheetError(f"{path}: no element {name}")


def matched_value(path, names):
    values = {element_value(path, name) for name in names}
    if len(values) != 1:
        raise DatasheetError(f"{path}: {' and '.join(names)} differ")
    return values.pop()


def subcircuit_ports(folder, name):
    try:
        found = subcircuits(folder)
    except NetlistError as error:
        raise DatasheetError(str(error)) from None
    if name not in found:
        raise DatasheetError(f"{folder}: no .subckt {name}")
    return found[name].ports


def readme_diagram(path):
    """The block diagram of the README, the first fenced block under its heading."""
    path = require_file(path, "README")
    lines = path.read_text().splitlines()
    try:
        start = lines.index("## Block diagram")
        opening = next(index for index in range(start + 1, len(lines)) if lines[index].startswith("```"))
        closing = next(index for index in range(opening + 1, len(lines)) if lines[index].startswith("```"))
    except (ValueError, StopIteration):
        raise DatasheetError(f"{path}: no fenced block diagram under '## Block diagram'") from None
    return lines[opening + 1:closing]


# specification

@dataclass
class Limit:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    stretch: bool
    corners: list
    samples: int | None

    def holds(self, value):
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))

    def worst(self, values):
        return min(values) if self.maximum is None else max(values)

    def points(self):
        if self.samples is None:
            return [(corner, None) for corner in self.corners]
        return [(corner, sample) for corner in self.corners for sample in range(1, self.samples + 1)]

    def phrase(self, every_corner):
        bounds = []
        if self.minimum is not None:
            bounds.append(f"at least {self.minimum:g} {self.unit}")
        if self.maximum is not None:
            bounds.append(f"at most {self.maximum:g} {self.unit}")
        text = " and ".join(bounds)
        if self.corners != every_corner:
            text += " at " + ", ".join(self.corners)
        if self.samples is not None:
            text += f", every one of {self.samples} mismatch samples"
        if self.stretch:
            text += " (stretch)"
        return text


@dataclass
class Configuration:
    corners: list
    limits: list
    drawn: list
    schematic: list


def read_configuration(path, root):
    """Corners and rows of a sign-off configuration and the files it includes, and which cells are drawn."""
    data = [part for _, part in documents(path, root, DatasheetError)]
    top = data[0]
    corners = [corner for part in data for corner in part.get("corner", [])]
    specs = [spec for part in data for spec in part.get("spec", [])]
    if not corners or not specs:
        raise DatasheetError(f"{path}: the configuration and its includes hold no corners or no rows")
    names = [corner.get("name") for corner in corners]
    if TYPICAL not in names:
        raise DatasheetError(f"{path}: no corner named {TYPICAL}")
    limits = []
    for spec in specs:
        if "name" not in spec or "figure" not in spec or ("min" not in spec and "max" not in spec):
            raise DatasheetError(f"{path}: a row has no name, figure or bound: {spec}")
        if "statistic" in spec:
            raise DatasheetError(f"{path}: row {spec['name']} is judged by a statistic, which the datasheet does not read")
        unknown = set(spec.get("corners", [])) - set(names)
        if unknown:
            raise DatasheetError(f"{path}: row {spec['name']} names unknown corners {', '.join(sorted(unknown))}")
        limits.append(Limit(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                            spec.get("about", spec["name"]), bool(spec.get("stretch", False)),
                            list(spec.get("corners", names)), spec.get("samples")))
    library = top.get("library", {})
    cells = list(library.get("cells", []))
    drawn = [cell["name"] for cell in top.get("cell", []) if cell.get("layout")]
    if library.get("layout"):
        drawn = cells
    return Configuration(corners, limits, drawn, [cell for cell in cells if cell not in drawn])


# electrical characteristics

@dataclass
class Characteristic:
    figure: str
    limits: list
    values: dict = field(default_factory=dict)
    by_row: dict = field(default_factory=dict)

    @property
    def main(self):
        return self.limits[0]

    def points(self):
        seen = []
        for limit in self.limits:
            seen += [point for point in limit.points() if point not in seen]
        return seen


def characteristics(configuration, values):
    """The rows grouped by figure, the rows that bind at every corner first, with the run's values."""
    known = {limit.name: limit for limit in configuration.limits}
    for value in values:
        if value.setting is not None:
            raise DatasheetError(f"row {value.row} has a value at {value.corner} {value.setting}, which a whole run does not give")
        if value.row not in known:
            raise DatasheetError(f"the run reports row {value.row}, which the specification does not have")
        if value.corner not in [corner["name"] for corner in configuration.corners]:
            raise DatasheetError(f"row {value.row} has a value at {value.corner}, which is not a corner of the run")
    groups = {}
    for limit in configuration.limits:
        groups.setdefault(limit.figure, []).append(limit)
    every = [corner["name"] for corner in configuration.corners]
    result = []
    for figure, limits in groups.items():
        limits.sort(key=lambda limit: (limit.stretch, limit.corners != every))
        item = Characteristic(figure, limits)
        for limit in limits:
            own = {}
            for value in values:
                if value.row != limit.name:
                    continue
                if value.point in own:
                    raise DatasheetError(f"row {limit.name} has two values at {place(value.point)}")
                own[value.point] = value.value
                earlier = item.values.get(value.point)
                if earlier is not None and value.value is not None and not math.isclose(earlier, value.value, rel_tol=1e-9):
                    raise DatasheetError(f"rows of {figure} differ at {place(value.point)}: {earlier} and {value.value}")
                if earlier is None:
                    item.values[value.point] = value.value
            item.by_row[limit.name] = own
        result.append(item)
    return result


def place(point):
    corner, sample = point
    return corner if sample is None else f"{corner} sample {sample}"


def places(points):
    """Points written shortly, with the samples of a corner counted where there are many."""
    corners = {}
    for corner, sample in points:
        corners.setdefault(corner, []).append(sample)
    words = []
    for corner, samples in corners.items():
        if samples == [None]:
            words.append(corner)
        elif len(samples) <= 3:
            words.append(f"{corner} sample{'s' if len(samples) > 1 else ''} {', '.join(map(str, samples))}")
        else:
            words.append(f"{corner} ({len(samples)} samples)")
    return ", ".join(words)


def verdict(limit, values):
    """met, or every point that missed, gave no figure or is absent from the run."""
    points = limit.points()
    absent = [point for point in points if point not in values]
    blank = [point for point in points if point in values and values[point] is None]
    missed = [point for point in points if values.get(point) is not None and not limit.holds(values[point])]
    parts = []
    if missed:
        worst = limit.worst([values[point] for point in missed])
        parts.append(f"missed at {places(missed)} (worst {figure_text(worst)} {limit.unit})")
    if blank:
        parts.append(f"not measured at {places(blank)}")
    if absent:
        parts.append(f"missing from the run at {places(absent)}")
    return ", ".join(parts) if parts else "met"


def figure_text(value):
    if value is None:
        return "not measured"
    if abs(value) >= 1e4:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def spread(item):
    """Min, typical and max of a figure, each with the place that gave it."""
    present = {point: value for point, value in item.values.items() if value is not None}
    typical_points = [point for point in item.points() if point[0] == TYPICAL]
    sampled = any(point[1] is not None for point in typical_points)
    if sampled:
        # a row with mismatch samples is typical at the worst sample of tt, as the row states it
        found = [item.values.get(point) for point in typical_points]
        if all(value is None for value in found):
            typical = "missing" if all(point not in item.values for point in typical_points) else "not measured"
        else:
            typical = (f"{figure_text(item.main.worst([value for value in found if value is not None]))} "
                       f"(worst of {len(typical_points)} samples at {TYPICAL})")
            if any(value is None for value in found):
                typical += " (some samples missing)"
    elif typical_points:
        point = typical_points[0]
        typical = figure_text(item.values[point]) if point in item.values else "missing"
    else:
        typical = "not stated at tt"
    if all(point[0] == TYPICAL for point in item.points()):
        return "", typical, ""
    if not present:
        return "missing", typical, "missing"
    low = min(present, key=present.get)
    high = max(present, key=present.get)
    if sampled:
        # the best sample of a worst-case row says nothing, so only the worst is given
        if item.main.maximum is None:
            return f"{figure_text(present[low])} ({place(low)})", typical, ""
        return "", typical, f"{figure_text(present[high])} ({place(high)})"
    return (f"{figure_text(present[low])} ({place(low)})", typical, f"{figure_text(present[high])} ({place(high)})")


# text

def table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lead = "   * - " if index == 0 else "     - "
            cell_lines = cell if isinstance(cell, list) else [cell]
            if len(cell_lines) == 1:
                lines.append(lead + str(cell_lines[0]))
            else:
                # several limits of one figure go in a bullet list inside the cell
                lines.append(lead + "- " + cell_lines[0])
                lines += ["       - " + text for text in cell_lines[1:]]
    return lines + [""]


def heading(text, rule):
    return [text, rule * len(text), ""]


def sentence(text):
    return text[:1].upper() + text[1:]




def run_verdict(runs, config, config_path):
    if config not in runs:
        raise DatasheetError(f"the sign-off record holds no whole run of {config_path}")
    verdict = runs[config].verdict
    text = f"The whole run of {config_path} ended with SIGNOFF {verdict}."
    if verdict != "PASS":
        text += " What it left open is listed in signoff/pending."
    return [text, ""]


def characteristic_rows(items, every, source, run):
    rows = []
    for item in items:
        low, typical, high = spread(item)
        rows.append([sentence(ABOUT.get(item.main.name, item.main.about)), low, typical, high, item.main.unit,
                     [limit.phrase(every) for limit in item.limits],
                     [verdict(limit, item.by_row[limit.name]) + (" (stretch)" if limit.stretch else "") for limit in item.limits],
                     f"{source}, {run}"])
    return rows


def netlist_text(configuration):
    if configuration.schematic:
        raise DatasheetError(f"{', '.join(configuration.schematic)} is not drawn, so the amplifier is not wholly extracted")
    return "the extracted OTA core and feedback network"


def conditions_section(configuration, fixture, deck, config_path):
    corners = configuration.corners
    typical = next(corner for corner in corners if corner["name"] == TYPICAL)
    supply = [corner["vdd"] for corner in corners]
    temperature = [corner["temp"] for corner in corners]
    source = matched_value(fixture, ["rsourcep", "rsourcen"])
    load = matched_value(fixture, ["cloadp", "cloadn"])
    rows = [
        ["Supply voltage (vdd)", f"{min(supply):g}", f"{typical['vdd']:g}", f"{max(supply):g}", "V", "sign-off corners"],
        ["Temperature", f"{min(temperature):g}", f"{typical['temp']:g}", f"{max(temperature):g}", "C", "sign-off corners"],
        ["Output common-mode reference (vcm)", "", f"{element_value(fixture, 'vcm'):g}", "", "V", "testbench fixture"],
        ["Reference current (iref)", "", f"{element_value(fixture, 'iref') * 1e6:g}", "", "uA", "testbench fixture"],
        ["Input common mode", "", f"{element_value(deck, 'vsourcep'):g}", "", "V", "HD3 testbench"],
        ["Source resistance, each side", "", f"{source:g}", "", "ohm", "testbench fixture"],
        ["Load capacitance, each side", "", f"{load * 1e12:g}", "", "pF", "testbench fixture"],
        ["Source resistance of the range pin", "", f"{element_value(fixture, 'rrange'):g}", "", "ohm", "testbench fixture"],
    ]
    corner_rows = []
    for corner in corners:
        passives = "typical" if "res" not in corner and "cap" not in corner else \
            f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        corner_rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives])
    return (heading("Operating conditions", "-") + [
        f"The amplifier is specified over the sign-off corners of {config_path} and driven and loaded as in the "
        f"testbench fixture ({fixture.name}), with the input common mode of the HD3 testbench ({deck.name}). "
        "Every figure of this datasheet was simulated under these conditions unless its section names others.",
        ""] + table("Operating conditions", ["Parameter", "Min", "Typical", "Max", "Unit", "Source"], rows)
        + table("Sign-off corners", ["Corner", "Process", "Supply", "Temperature", "Passives"], corner_rows))


def interface_section(records, path, source):
    """Gain against the source resistance, input resistance and input bias current, tt with the spread of the corners."""
    found = {}
    for line, entry in enumerate(records, start=3):
        key = (number(entry["range_db"], path, line, "range_db"), number(entry["source_ohm"], path, line, "source_ohm"))
        for name in ("gain_db", "input_kohm", "bias_ua"):
            found.setdefault(key + (name,), {})[entry["corner"]] = number(entry[name], path, line, name)
    corners = {corner for values in found.values() for corner in values}
    if TYPICAL not in corners:
        raise DatasheetError(f"{path}: no figure at {TYPICAL}")

    def cell(key, digits):
        values = found.get(key)
        if values is None or TYPICAL not in values:
            raise DatasheetError(f"{path}: no {key[2]} at {key[0]:g} dB and {key[1]:g} ohm at {TYPICAL}")
        return f"{values[TYPICAL]:.{digits}f} ({min(values.values()):.{digits}f} to {max(values.values()):.{digits}f})"

    ranges = sorted({key[0] for key in found})
    sources = sorted({key[1] for key in found})
    if source not in sources:
        raise DatasheetError(f"{path}: no run with the fixture's source resistance of {source:g} ohm")
    gain_rows = [[f"{range_db:g} dB"] + [cell((range_db, resistance, "gain_db"), 2) for resistance in sources]
                 for range_db in ranges]
    input_rows = [[f"{range_db:g} dB", cell((range_db, source, "input_kohm"), 2), cell((range_db, source, "bias_ua"), 1)]
                  for range_db in ranges]
    typical = {range_db: found[(range_db, source, "bias_ua")][TYPICAL] for range_db in ranges}
    return (heading("Gain definition and input", "-") + [
        f"Each gain is defined from the source voltage to the differential output, through a source resistance of "
        f"{source:g} ohm on each side. R1 is sized with that resistance, because R1 plus the source is the input arm of "
        "the gain ratio, so another source moves the gain of the 12 dB range most. The input of each side is a "
        "resistor to the virtual ground, which sits above the 0.5 V input common mode, so a DC current of "
        + " and ".join(f"{typical[range_db]:.1f} uA in the {range_db:g} dB range" for range_db in ranges)
        + f" flows out of each input at {TYPICAL}, which the source must sink.",
        "",
        f"Figures are at {TYPICAL} with the range over the corners {', '.join(sorted(corners))} in parentheses, "
        f"from ``make interface`` at commit {stamped_commit(path)}, with both blocks extracted.",
        ""] + table("Closed-loop gain against source resistance (dB)",
                    ["Range"] + [f"{resistance:g} ohm" for resistance in sources], gain_rows)
        + table(f"Input with the {source:g} ohm source", ["Range", "Input resistance, each side (kohm)",
                                                        "DC current out of each input (uA)"], input_rows))


def printed_table(printed, bench, name, where):
    values = printed.get((bench, name))
    if not values:
        raise DatasheetError(f"the sign-off record holds no {bench}.{name}, which the {where} section needs")
    return values


def offset_section(printed, every, run):
    rows = []
    for label, name in (("0 dB", "input_offset_0db_uv"), ("12 dB", "input_offset_12db_uv")):
        values = printed_table(printed, "vocm", name, "input offset")
        for corner in every:
            found = [value for (where, sample), value in values.items() if where == corner and sample is not None]
            if len(found) < 2:
                raise DatasheetError(f"vocm.{name}: {len(found)} mismatch samples at {corner}")
            worst = max(found, key=abs)
            rows.append([label, corner, str(len(found)), f"{statistics.fmean(found) / 1e3:.3f}",
                         f"{statistics.stdev(found) / 1e3:.3f}", f"{worst / 1e3:.3f}"])
    return (heading("Input offset", "-") + [
        "The differential output offset of each mismatch sample of the vocm testbench is referred to the input by "
        "the ideal gain of its range (1 and 4). The amplifier has no trim. The offset of the OTA itself is multiplied by "
        "the noise gain (2 and 5), so the 12 dB range refers less of it to the input.",
        "",
        f"Figures from the mismatch samples of the vocm testbench, {run}.",
        ""] + table("Differential input offset", ["Range", "Corner", "Samples", "Mean (mV)", "Sigma (mV)", "Worst (mV)"], rows))


def startup_section(printed, every, run):
    cases = [("settle_ramp_0db_us", "supply ramp, 0 dB range"), ("settle_ramp_12db_us", "supply ramp, 12 dB range"),
             ("settle_vdd_0db_us", "outputs released from vdd"), ("settle_vss_0db_us", "outputs released from vss")]
    tables = {name: printed_table(printed, "startup", name, "start-up") for name, _ in cases}
    rows = []
    for name, label in cases:
        row = [label]
        for corner in every:
            value = tables[name].get((corner, None))
            if value is None:
                raise DatasheetError(f"startup.{name}: no figure at {corner}")
            row.append(f"{value:.3f}")
        rows.append(row)
    return (heading("Start-up", "-") + [
        "The start-up row starts the supply from zero with a linear ramp of 1 us and both ranges' outputs free, and "
        "counts from the start of the ramp until both outputs stay within 25 mV of vcm, so its figure includes the "
        "ramp, which ends at 1 us. In two more runs the supply is already up and both outputs are held at one rail "
        "until 100 ns and then released. Those times are counted from the release.",
        "",
        f"Figures from the startup testbench, {run}.",
        ""] + table("Settling to within 25 mV of vcm (us)", ["Case"] + every, rows))


def crossing(points, level):
    """Amplitude where a rising distortion curve first passes level, read on a log amplitude axis, or None."""
    for (low, below), (high, above) in zip(points, points[1:]):
        if below <= level < above:
            share = (level - below) / (above - below)
            return math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
    return None


def swing_section(records, path, limit, parting_db):
    rows, transistors, parted = [], [], None
    for line, entry in enumerate(records, start=3):
        amplitude = number(entry["transistors_vppd"] or entry["scale"], path, line, "amplitude")
        figures = [entry[name] for name in ("transistors_dbc", "model_dbc", "difference_db")]
        if entry["status"] == "ok":
            transistor, model, difference = (number(text, path, line, "figure") for text in figures)
            transistors.append((amplitude, transistor))
            if parted is None and abs(difference) > parting_db:
                parted = amplitude
        rows.append([f"{amplitude:.3g}"] + [text or "no figure" for text in figures] + [entry["status"]])
    if len(transistors) < 2:
        raise DatasheetError(f"{path}: fewer than two points of the sweep gave a figure")
    transistors.sort()
    reach = crossing(transistors, limit.maximum)
    if transistors[0][1] > limit.maximum:
        swing = (f"HD3 on the transistors is above the specification's {limit.maximum:g} dBc already at "
                 f"{transistors[0][0]:.3g} Vppd, the smallest output of the sweep.")
    elif reach is not None:
        swing = (f"HD3 on the transistors reaches the specification's {limit.maximum:g} dBc at about {reach:.2g} Vppd, "
                 "read between the two sweep points about it, which is the largest output swing with that distortion.")
    else:
        swing = (f"HD3 on the transistors stays below the specification's {limit.maximum:g} dBc over the whole sweep, "
                 f"up to {transistors[-1][0]:.3g} Vppd.")
    agreement = (f"The model and the transistors part by more than {parting_db:g} dB first at {parted:.3g} Vppd."
                 if parted is not None else
                 f"The model and the transistors stay within {parting_db:g} dB of each other over the whole sweep.")
    return (heading("Output swing", "-") + [
        "HD3 at 500 kHz in the 12 dB range is swept over the output amplitude at tt with the hd3 testbench, on the "
        f"extracted amplifier and on the macromodel fitted to it, by ``make hd3-sweep`` at commit {stamped_commit(path)}. "
        f"{swing} {agreement}",
        ""] + table("HD3 against output amplitude at tt", ["Output (Vppd)", "Transistors (dBc)", "Model (dBc)",
                                                          "Model less transistors (dB)", "Status"], rows))


def subcircuit_section(ports):
    return heading("Subcircuit", "-") + [
        f"The amplifier is the subcircuit {TOP} of circuits/{TOP}.spice, whose pins come in this order:",
        "",
        "::",
        "",
        f"   .subckt {TOP} {' '.join(ports)}",
        ""]


def area_section(runs, configs):
    lines = heading("Area", "-")
    rows, total = [], 0.0
    for (cell, label), config_path in zip(DRAWN, configs):
        config = Path(config_path).stem
        area = runs.get(config, Run("", {})).figures.get(f"{cell}.area_um2")
        if area is None:
            raise DatasheetError(f"the sign-off record holds no {cell}.area_um2 from {config_path}")
        rows.append([f"{label} ({cell})", f"{area:,.0f}", config_path])
        total += area
    rows.append(["both blocks", f"{total:,.0f}", ""])
    return lines + table("Area", ["Block", "Area (um2)", "Configuration"], rows)


def deliverables_section(root, deliverables):
    rows = []
    for files, contents in deliverables:
        for name in files.split(", "):
            if not name.startswith("build/") and not any(Path(root).glob(name)):
                raise DatasheetError(f"the deliverable {name} is not in the checkout")
        rows.append([files, contents])
    return heading("Deliverables", "-") + [
        "The GDS of each drawn block is not kept in the repository. ``make layout`` builds it from the circuit files.",
        ""] + table("Deliverables", ["Files", "Contents"], rows)


DELIVERABLES = [
    ("circuits/pga.spice, circuits/pga_ota.spice, circuits/pga_bias.spice, circuits/pga_stage1.spice, "
     "circuits/pga_stage2.spice, circuits/pga_cmfb.spice, circuits/pga_feedback.spice",
     "schematic netlists of the amplifier, the OTA core and its four blocks, and the feedback network"),
    ("build/layout/pga_ota.gds, build/layout/pga_feedback.gds", "GDS of the drawn core and network, built by make layout"),
    ("models/pga_ota.va", "Verilog-A macromodel of the OTA core, compiled by make model"),
    ("models/pga_ota_*.spice", "fitted model cards, one a corner, with a pga_ota subcircuit that wraps the model"),
    ("doc/datasheet.rst, doc/curves/*.png", "this datasheet and its curves"),
]


def status_counts(entries):
    """Counts of each status word, such as ok or failed, whose reasons stay on the record's own page."""
    counts = {}
    for entry in entries:
        word = entry["status"].split(":")[0].strip() or "no status"
        counts[word] = counts.get(word, 0) + 1
    return ", ".join(f"{count} {word}" for word, count in counts.items())


def im3_section(records, title, run):
    groups = {}
    for entry in records:
        groups.setdefault((entry["corner"], entry["range_db"], entry["spacing_khz"]), []).append(entry)
    rows = []
    for (corner, range_db, spacing), entries in groups.items():
        amplitudes = [float(entry["output_vppd"]) for entry in entries]
        figures = [(float(entry["im3_dbc"]), float(entry["output_vppd"])) for entry in entries if entry["im3_dbc"] != ""]
        if figures:
            worst, at = max(figures)
            worst_text = f"{worst:.4g} dBc at {at:.3g} Vppd"
        else:
            worst_text = "no figure"
        rows.append([corner, f"{float(range_db):g} dB", f"{float(spacing):g} kHz", str(len(entries)),
                     f"{min(amplitudes):.3g} to {max(amplitudes):.3g}", worst_text, status_counts(entries)])
    return (heading("Two-tone intermodulation", "-") + [
        f"IM3 is swept over the output amplitude on the {IM3_SOURCE} by {run}. The table gives the worst figure of "
        f"each sweep, and every point with its status and the reason for any failure is listed in the record *{title}*.",
        ""] + table("IM3 sweeps", ["Corner", "Range", "Tone spacing", "Points", "Output (Vppd)", "Worst IM3", "Points by status"], rows))


def settling_section(records, title, run):
    groups = {}
    for entry in records:
        if entry["netlist"] not in SETTLING_NETLISTS:
            raise DatasheetError(f"settling record: netlist {entry['netlist']!r} is neither model nor transistors")
        groups.setdefault((entry["netlist"], entry["from_db"], entry["to_db"]), []).append(entry)
    rows = []
    for (netlist, start, stop), entries in groups.items():
        def worst(column):
            found = [(float(entry[column]), entry["corner"]) for entry in entries if entry[column] != ""]
            if not found:
                return "no figure"
            value, corner = max(found)
            return f"{value:.3g} ({corner})"
        typical = [entry for entry in entries if entry["corner"] == TYPICAL and entry["settle_us"] != ""]
        rows.append([SETTLING_NETLISTS[netlist], f"{float(start):g} dB to {float(stop):g} dB",
                     ", ".join(dict.fromkeys(entry["corner"] for entry in entries)),
                     f"{float(typical[0]['settle_us']):.3g}" if typical else "no figure",
                     worst("settle_us"), worst("cm_glitch_mv"), status_counts(entries)])
    return (heading("Range-switch settling", "-") + [
        f"The output is recorded across a switch of the range pin on the macromodel and on the extracted amplifier by "
        f"{run}. The table gives the typical and worst figures of each step, and every run with its status and the "
        f"reason for any failure is listed in the record *{title}*.",
        ""] + table("Range-switch settling", ["Netlist", "Step", "Corners", "Settling at tt (us)", "Worst settling (us)",
                                              "Worst common-mode glitch (mV)", "Runs by status"], rows))


@dataclass
class Curve:
    file: str
    caption: str


def render(*, root, configuration, values, printed, runs, fixture, deck, diagram, ports, interface, interface_path,
           hd3_sweep, hd3_sweep_path, im3, im3_title, settling, settling_title, curves, commit, im3_commit, settling_commit, config_path, cell_configs):
    if sorted(ports) != sorted(pin.strip() for pins, _, _ in PINS for pin in pins.split(",")):
        raise DatasheetError(f"the pins of {TOP} ({' '.join(ports)}) differ from the pin table of the datasheet")
    every = [corner["name"] for corner in configuration.corners]
    items = characteristics(configuration, values)
    transistors = [item for item in items if not item.figure.startswith(MODEL_BENCH + ".")]
    model = [item for item in items if item.figure.startswith(MODEL_BENCH + ".")]
    netlists = netlist_text(configuration)
    run = f"make signoff at commit {commit}"
    samples = sorted({limit.samples for limit in configuration.limits if limit.samples})

    lines = [".. generated by make datasheet (pga/datasheet.py), do not edit", ""]
    lines += heading("wanrx-baseband-pga datasheet", "=")
    lines += heading("Function", "-") + [
        "wanrx-baseband-pga is a fully differential baseband programmable-gain amplifier on SKY130 1.8 V devices, "
        "placed between the passive mixer and the SAR ADC driver of a sub-GHz receiver. A two-stage Miller OTA "
        "(pga_ota) is closed by a res_high_po feedback network (pga_feedback), and the static pin range selects one of "
        "two closed-loop gains, 0 dB or 12 dB. The amplifier is inverting, and a continuous-time CMFB holds the output "
        "common mode at vcm.",
        "",
        "The IP contains no synthesised logic. The range pin is decoded by two transistor-level inverters inside the "
        "feedback network, which drive the transmission-gate range switches at the virtual ground.",
        ""]
    lines += heading("Block diagram", "-") + ["::", ""] + ["   " + line if line else "" for line in diagram] + [""]
    lines += heading("Pins", "-") + table("Pins", ["Pin", "Direction", "Description"], [list(pin) for pin in PINS])
    lines += subcircuit_section(ports)
    lines += conditions_section(configuration, fixture, deck, config_path)
    lines += interface_section(interface, interface_path, matched_value(fixture, ["rsourcep", "rsourcen"]))

    lines += heading("Electrical characteristics", "-") + [
        f"Every figure below comes from the whole sign-off run of the amplifier, ``signoff run {config_path}`` as "
        f"``make signoff`` runs it, in the checkout at commit {commit}, with {netlists} (Magic's extraction of "
        "each GDS with its wiring capacitance). The figures of that run are kept in doc/records/signoff_values.csv.",
        "",
        f"Min and max run over the corners {', '.join(every)}"
        + (f" and over the {', '.join(map(str, samples))} fixed-seed mismatch samples of the rows that have them" if samples else "")
        + f", and typical is the {TYPICAL} corner. For a row with mismatch samples, typical is the worst sample at "
        f"{TYPICAL}, as the row is stated, and only the worst sample over every corner is given beside it. Each limit "
        "is the specification's, and a stretch limit gates nothing. A row that the run left without a figure is "
        "listed as not measured or missing.",
        ""]
    lines += run_verdict(runs, Path(config_path).stem, config_path)
    header = ["Parameter", "Min", "Typical", "Max", "Unit", "Limit", "Result", "Source and run"]
    lines += table("Electrical characteristics", header,
                   characteristic_rows(transistors, every, "extracted core and network", run), [22, 10, 8, 10, 5, 16, 14, 15])
    hd3_limit = next(limit for limit in configuration.limits if limit.name == "hd3")
    lines += swing_section(hd3_sweep, hd3_sweep_path, hd3_limit, parting_db=3.0)
    lines += offset_section(printed, every, run)
    lines += startup_section(printed, every, run)

    lines += heading("Macromodel", "-") + [
        "The macromodel of the core (models/pga_ota.va) is fitted to the extracted core at each corner from its "
        "open-loop DC-transfer and AC runs, with the extracted network closing the loop, and its HD3 at the condition "
        "of the HD3 row is compared with the transistors' in the same run.",
        ""]
    lines += table("Macromodel", header, characteristic_rows(model, every, "macromodel against the extracted amplifier", run),
                   [22, 10, 8, 10, 5, 16, 14, 15])

    lines += im3_section(im3, im3_title, f"make im3-sweep (records {im3_commit})")
    lines += settling_section(settling, settling_title, f"make settling (records {settling_commit})")
    lines += area_section(runs, cell_configs)
    for config_path in cell_configs:
        lines += run_verdict(runs, Path(config_path).stem, config_path)
    lines += deliverables_section(root, DELIVERABLES)

    lines += heading("Curves", "-")
    for curve in curves:
        lines += [f".. figure:: {curve.file}", "", f"   {curve.caption}", ""]
    return "\n".join(lines).rstrip() + "\n"


def relative(path, folder):
    path = Path(path).resolve()
    return path.relative_to(folder).as_posix() if path.is_relative_to(folder) else str(path)


def curve_list(folder, out, pictures, commit, im3_commit, settling_commit, im3_title, settling_title):
    """Captions of the curves, which make curves draws into folder, and of the pictures of the drawn blocks."""
    base = Path(out).parent.resolve()
    listed = [
        ("closed_loop.png", "Closed-loop gain in both ranges at tt, extracted core and network, from the closed_ac "
                            f"testbench of make signoff at commit {commit}."),
        ("hd3.png", "HD3 at 500 kHz against output amplitude at tt in the 12 dB range, extracted core and network and "
                    f"the macromodel, from make hd3-sweep at commit {commit}."),
        ("noise.png", "Input-referred noise density at tt in the 12 dB range, extracted core and network, from the "
                      f"noise testbench of make signoff at commit {commit}."),
        ("im3.png", f"Two-tone IM3 against output amplitude, {IM3_SOURCE}, from make im3-sweep, records {im3_commit} "
                    f"(record *{im3_title}*)."),
        ("settling.png", "Differential error and common mode about each switch of the range pin at tt, macromodel and "
                         f"extracted amplifier, from make settling, records {settling_commit} (record *{settling_title}*)."),
    ]
    curves = [Curve(relative(require_file(Path(folder) / name, "curve (make curves draws it)"), base), caption)
              for name, caption in listed]
    for (cell, label), picture in zip(DRAWN, pictures):
        path = require_file(picture, f"picture of the drawn {label} (make layout-picture draws it)")
        curves.append(Curve(relative(path, base), f"The drawn {label} ({cell}), from make layout-picture at commit {commit}."))
    return curves


def check_records(im3, settling, im3_path, settling_path):
    for line, entry in enumerate(im3, start=3):
        for name in ("range_db", "spacing_khz", "output_vppd"):
            number(entry[name], im3_path, line, name)
        if entry["im3_dbc"] != "":
            number(entry["im3_dbc"], im3_path, line, "im3_dbc")
    for line, entry in enumerate(settling, start=3):
        for name in ("from_db", "to_db", "edge_us"):
            number(entry[name], settling_path, line, name)
        for name in ("settle_us", "cm_glitch_mv"):
            if entry[name] != "":
                number(entry[name], settling_path, line, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet from the stamped figures of the sign-off runs and the records")
    parser.add_argument("--root", default=".")
    parser.add_argument("--config", required=True, help="sign-off configuration of the amplifier, relative to the root")
    parser.add_argument("--cell-configs", nargs=len(DRAWN), required=True,
                        help="sign-off configurations of the drawn core and network, with their areas")
    parser.add_argument("--values", required=True, help="stamped record of the figures of the whole runs")
    parser.add_argument("--verdicts", required=True, help="stamped record of the verdicts of the whole runs")
    parser.add_argument("--fixture", required=True)
    parser.add_argument("--deck", required=True, help="testbench that sets the input common mode")
    parser.add_argument("--readme", required=True)
    parser.add_argument("--circuits", required=True, help="folder of the circuit files, among them the pga subcircuit")
    parser.add_argument("--interface", required=True, help="record of make interface")
    parser.add_argument("--hd3-sweep", required=True, help="record of make hd3-sweep")
    parser.add_argument("--im3", required=True)
    parser.add_argument("--im3-page", required=True)
    parser.add_argument("--settling", required=True)
    parser.add_argument("--settling-page", required=True)
    parser.add_argument("--curves", required=True, help="folder of the curves")
    parser.add_argument("--layout-pictures", nargs=len(DRAWN), required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    root = Path(args.root)
    try:
        configuration = read_configuration(args.config, root)
        top = Path(args.config).stem
        values, printed = read_signoff_values(root / args.values, top)
        runs = read_runs(root / args.verdicts)
        commit = stamped_commit(root / args.values)
        if stamped_commit(root / args.verdicts) != commit:
            raise DatasheetError(f"{args.values} and {args.verdicts} come from runs at different commits")
        interface = read_record(root / args.interface, "interface", INTERFACE_COLUMNS)
        hd3_sweep = read_record(root / args.hd3_sweep, "hd3-sweep", HD3_SWEEP_COLUMNS)
        im3 = read_record(root / args.im3, "im3-sweep", IM3_COLUMNS)
        settling = read_record(root / args.settling, "settling", SETTLING_COLUMNS)
        check_records(im3, settling, args.im3, args.settling)
        im3_title, settling_title = page_title(root / args.im3_page), page_title(root / args.settling_page)
        im3_commit, settling_commit = record_commit(root / args.im3_page), record_commit(root / args.settling_page)
        curves = curve_list(root / args.curves, root / args.out, [root / picture for picture in args.layout_pictures],
                            commit, im3_commit, settling_commit, im3_title, settling_title)
        text = render(
            root=root, configuration=configuration, values=values, printed=printed, runs=runs,
            fixture=root / args.fixture, deck=root / args.deck,
            diagram=readme_diagram(root / args.readme), ports=subcircuit_ports(root / args.circuits, TOP),
            interface=interface, interface_path=root / args.interface,
            hd3_sweep=hd3_sweep, hd3_sweep_path=root / args.hd3_sweep,
            im3=im3, im3_title=im3_title, settling=settling, settling_title=settling_title, curves=curves,
            commit=commit, im3_commit=im3_commit, settling_commit=settling_commit,
            config_path=args.config, cell_configs=args.cell_configs)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (root / args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
