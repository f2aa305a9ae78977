import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from pga import model
from pga.measure import MeasurementError
from pga.model import FitError
from pga.post import report, third_harmonic
from pga.revision import RevisionError, revision, write_stamped
from pga.spice import SimulationError
from pga.waveform import WaveformError

BENCH = "benches/hd3.sp"
RECORD = "hd3_model.csv"
MODEL_COLUMNS = ["scale", "output_vppd", "hd3_dbc", "status"]
COLUMNS = ["scale", "transistors_vppd", "transistors_dbc", "model_vppd", "model_dbc", "difference_db", "status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TARGET = "make hd3-sweep"
PARTING_DB = 3.0
TRANSISTOR_RUN = "signoff sim signoff/pga.toml hd3 --corner tt --at scale=S"
MODEL_RUN = "signoff sim sim/hd3_sweep.toml hd3_model --corner tt"
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$")


class SweepError(ValueError):
    pass


@dataclass
class Point:
    scale: float
    output_vppd: float | None = None
    hd3_dbc: float | None = None
    status: str = "ok"

    def fail(self, reason):
        self.output_vppd = self.hd3_dbc = None
        self.status = "failed: " + " ".join(str(reason).split())


def name(scale):
    return f"{round(scale * 1000)}mvppd"


def check_scales(scales):
    if not scales:
        raise SweepError("no scale given")
    if any(not 0 < scale <= 4 for scale in scales):
        raise SweepError("a scale lies outside 0 to 4")
    if len({name(scale) for scale in scales}) != len(scales) or list(scales) != sorted(scales):
        raise SweepError("the scales must rise and differ")


# model runs at one corner

def scaled_deck(header, cells, osdi, scale):
    """The hd3 bench with the macromodel and its scale parameter set, which must be set on exactly one line."""
    lines = model.deck(BENCH, header, cells, osdi).splitlines()
    pattern = re.compile(r"(?<=\s)scale=\S+")
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".param") and pattern.search(line)]
    if len(found) != 1:
        raise SweepError(f"{BENCH}: scale is set on {len(found)} .param lines, where one was expected")
    lines[found[0]] = pattern.sub(f"scale={scale:.9g}", lines[found[0]])
    return "\n".join(lines) + "\n"


def write_model_record(path, points):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(MODEL_COLUMNS)
        for point in points:
            writer.writerow([f"{point.scale:g}", "" if point.output_vppd is None else f"{point.output_vppd:.6g}",
                             "" if point.hd3_dbc is None else f"{point.hd3_dbc:.6g}", point.status])


def run(args):
    check_scales(args.scales)
    folder, header, netlist = model.sign_off_files()
    points = [Point(scale) for scale in args.scales]
    try:
        osdi = model.compiled_model()
        _, cells = model.fitted_core(folder, header, netlist)
    except (FitError, SimulationError, WaveformError, MeasurementError) as error:
        for point in points:
            point.fail(f"fit: {error}")
        write_model_record(folder / RECORD, points)
        raise SweepError(f"the fit failed, so no point was run: {error}") from None

    for point in points:
        where = folder / name(point.scale)
        try:
            model.run_checked(scaled_deck(header, cells, osdi, point.scale), where)
            point.output_vppd, point.hd3_dbc = third_harmonic(where / "hd3.txt", args.frequency, args.periods, args.stop)
        except (SweepError, FitError, SimulationError, WaveformError, MeasurementError) as error:
            point.fail(str(error).replace(f"{folder}/", ""))
            print(f"hd3_sweep: scale {point.scale:g} {point.status}", file=sys.stderr)
            continue
        report(f"output_{name(point.scale)}", point.output_vppd)
        report(f"hd3_model_{name(point.scale)}_dbc", point.hd3_dbc)
    write_model_record(folder / RECORD, points)
    failed = sum(point.hd3_dbc is None for point in points)
    if failed:
        raise SweepError(f"{failed} of {len(points)} model points failed")


# the record of both

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{where}: {text} is not finite")
    return value


def printed(path, figure):
    found = [match.group(2) for match in map(PRINTED.match, path.read_text().splitlines()) if match and match.group(1) == figure]
    if len(found) != 1:
        raise SweepError(f"{path}: {len(found)} values of {figure}, where one was expected")
    return number(found[0], path)


def transistor_point(folder, scale):
    """The hd3 row and its output swing from the signoff sim run of one scale."""
    point = Point(scale)
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        point.fail(f"the run left no values table (see {folder})")
        return point
    with open(values, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != VALUE_COLUMNS:
            raise SweepError(f"{values}: the header is not {','.join(VALUE_COLUMNS)}")
        rows = [row for row in reader if row["row"] == "hd3"]
    if len(rows) != 1 or not re.fullmatch(r"tt scale=\S+", rows[0]["where"]):
        raise SweepError(f"{values}: {len(rows)} hd3 rows, where one at tt and one scale was expected")
    if abs(number(rows[0]["where"].split("=")[1], values) - scale) > 1e-9:
        raise SweepError(f"{values}: the run is at {rows[0]['where']}, not at scale {scale:g}")
    logs = sorted((folder / "spec" / "hd3").glob("tt_scale_*/post.log"))
    if len(logs) != 1:
        raise SweepError(f"{folder}: {len(logs)} post logs, where one was expected")
    if rows[0]["value"] == "":
        point.fail(f"the hd3 row gave no value (see {logs[0].parent})")
        return point
    point.hd3_dbc = number(rows[0]["value"], values)
    if abs(printed(logs[0], "hd3_dbc") - point.hd3_dbc) > 1e-3:
        raise SweepError(f"{logs[0]}: its hd3_dbc differs from {values}, so the log is of another run")
    point.output_vppd = printed(logs[0], "output_vppd")
    return point


def model_points(path, scales):
    if not path.is_file():
        return [Point(scale, status=f"failed: the model run left no record (see {path.parent})") for scale in scales]
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != MODEL_COLUMNS:
            raise SweepError(f"{path}: the header is not {','.join(MODEL_COLUMNS)}")
        rows = list(reader)
    if [round(number(row["scale"], path), 9) for row in rows] != [round(scale, 9) for scale in scales]:
        raise SweepError(f"{path}: the scales of the model record are not those of the sweep")
    points = []
    for scale, row in zip(scales, rows):
        if row["status"] == "ok":
            points.append(Point(scale, number(row["output_vppd"], path), number(row["hd3_dbc"], path)))
        elif row["status"].startswith("failed: ") and row["hd3_dbc"] == "":
            points.append(Point(scale, status=row["status"]))
        else:
            raise SweepError(f"{path}: the point at scale {scale:g} is neither ok nor failed with an empty hd3_dbc")
    return points


def parting(rows, limit=PARTING_DB):
    """The output amplitude at which the model and the transistors first differ by limit dB, read on a straight line
    between the two measured points about it, as (amplitude, text)."""
    measured = [row for row in rows if row["difference_db"] is not None]
    if not measured:
        return None, "no point gave both figures, so the amplitude where they part is not known"
    first = next((index for index, row in enumerate(measured) if abs(row["difference_db"]) >= limit), None)
    if first is None:
        return None, (f"The model and the transistors stay within {limit:g} dB of each other up to "
                      f"{measured[-1]['transistors_vppd']:.2f} Vppd, the largest output of the sweep.")
    if first == 0:
        return None, (f"The model and the transistors differ by {limit:g} dB or more already at "
                      f"{measured[0]['transistors_vppd']:.2f} Vppd, the smallest output of the sweep.")
    below, above = measured[first - 1], measured[first]
    share = (limit - abs(below["difference_db"])) / (abs(above["difference_db"]) - abs(below["difference_db"]))
    amplitude = below["transistors_vppd"] + share * (above["transistors_vppd"] - below["transistors_vppd"])
    return amplitude, (f"The model and the transistors part by {limit:g} dB at {amplitude:.2f} Vppd, read on a straight "
                       f"line between {below['transistors_vppd']:.2f} Vppd and {above['transistors_vppd']:.2f} Vppd.")


def combine(transistors, models):
    rows = []
    for measured, fitted in zip(transistors, models):
        reasons = [f"transistors {point.status}" for point in (measured,) if point.hd3_dbc is None]
        reasons += [f"model {point.status}" for point in (fitted,) if point.hd3_dbc is None]
        difference = None if reasons else fitted.hd3_dbc - measured.hd3_dbc
        rows.append({"scale": measured.scale, "transistors_vppd": measured.output_vppd,
                     "transistors_dbc": measured.hd3_dbc, "model_vppd": fitted.output_vppd, "model_dbc": fitted.hd3_dbc,
                     "difference_db": difference, "status": "; ".join(reasons) if reasons else "ok"})
    return rows


def cell(value, digits=2):
    return "" if value is None else f"{value:.{digits}f}"


def write_csv(path, rows, stamp):
    texts = [dict(zip(COLUMNS, [f"{row['scale']:g}", cell(row["transistors_vppd"], 4), cell(row["transistors_dbc"]),
                               cell(row["model_vppd"], 4), cell(row["model_dbc"]), cell(row["difference_db"]), row["status"]]))
             for row in rows]
    write_stamped(path, COLUMNS, texts, stamp)


def render(rows, version, verdict):
    lines = [
        f".. generated by {TARGET}",
        "",
        "HD3 of the model against the transistors",
        "========================================",
        "",
        "The third harmonic of the amplifier at 500 kHz in the 12 dB range is measured at tt over output amplitudes "
        "from the hd3 bench, whose scale parameter sets the output in Vppd, over the last four periods of a 12 us "
        "transient. The transistor figures come from the hd3 row's own bench, on the extracted core with the "
        f"network from the sign-off netlist (``{TRANSISTOR_RUN}`` for each scale S). The model figures come from "
        "the same bench with the Verilog-A macromodel in place of pga_ota, fitted in its own run to the extracted "
        f"core as the model bench fits it (``{MODEL_RUN}``). Both were made by ``{TARGET}`` at commit {version}.",
        "",
        verdict,
        "",
        ".. list-table:: HD3 in dBc",
        "   :header-rows: 1",
        "",
        "   * - Scale",
        "     - Transistors, Vppd",
        "     - Transistors, dBc",
        "     - Model, Vppd",
        "     - Model, dBc",
        "     - Model less transistors, dB",
    ]
    for row in rows:
        lines += [f"   * - {row['scale']:g}", f"     - {cell(row['transistors_vppd'])}",
                  f"     - {cell(row['transistors_dbc']) or 'failed'}", f"     - {cell(row['model_vppd'])}",
                  f"     - {cell(row['model_dbc']) or 'failed'}", f"     - {cell(row['difference_db'])}"]
    lines += ["", "Failed points", "-------------", ""]
    failed = [row for row in rows if row["status"] != "ok"]
    if not failed:
        lines.append("Every point gave both figures.")
    lines += [f"- scale {row['scale']:g}: {row['status']}" for row in failed]
    return "\n".join(lines) + "\n"


def collect(args):
    check_scales(args.scales)
    transistors = []
    for scale in args.scales:
        transistors.append(transistor_point(Path(args.transistors) / f"{scale:g}", scale))
    models = model_points(Path(args.model) / "spec" / "hd3_model" / "tt" / RECORD, args.scales)
    rows = combine(transistors, models)
    _, verdict = parting(rows)
    version = revision(model.ROOT)

    Path(args.csv).parent.mkdir(parents=True, exist_ok=True)
    write_csv(args.csv, rows, f"generated by {TARGET} at commit {version}")
    Path(args.rst).write_text(render(rows, version, verdict))
    print(verdict)
    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"hd3_sweep: scale {row['scale']:g}: {row['status']}", file=sys.stderr)
    if failed:
        raise SweepError(f"{len(failed)} of {len(rows)} points failed")


def main(argv=None):
    parser = argparse.ArgumentParser(description="hd3 of the macromodel against the transistors over output amplitude")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("run", help="fit the macromodel and run the hd3 bench on it at every scale")
    command.add_argument("--scales", type=float, nargs="+", required=True, help="output amplitudes in Vppd")
    command.add_argument("--frequency", type=float, required=True)
    command.add_argument("--periods", type=int, required=True)
    command.add_argument("--stop", type=float, required=True)
    command.set_defaults(handler=run)

    command = commands.add_parser("collect", help="the record of the transistor and model runs")
    command.add_argument("--scales", type=float, nargs="+", required=True)
    command.add_argument("--transistors", required=True, help="a signoff sim output folder for each scale")
    command.add_argument("--model", required=True, help="the signoff sim output folder of the model run")
    command.add_argument("--csv", required=True)
    command.add_argument("--rst", required=True)
    command.set_defaults(handler=collect)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (SweepError, FitError, MeasurementError, WaveformError, SimulationError, RevisionError, OSError) as error:
        print(f"hd3_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
