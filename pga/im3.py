import argparse
import csv
import math
import os
import re
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pga import measure, model
from pga.configuration import documents
from pga.crossings import passives, short
from pga.measure import MeasurementError
from pga.model import FitError
from pga.post import report
from pga.revision import RevisionError, revision
from pga.spice import SimulationError, run_deck
from pga.waveform import WaveformError, read_table, require_span

BENCH = "benches/im3.sp"
RECORD = "im3.csv"
COLUMNS = ["corner", "range_db", "spacing_khz", "output_vppd", "im3_dbc", "status"]
TARGET = "make im3-sweep"
MOST_WORKERS = 2


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    range_db: int
    spacing: float
    output_vppd: float

    @property
    def name(self):
        return f"{self.range_db}db_{self.spacing / 1e3:g}khz_{round(self.output_vppd * 1e3)}mvppd"

    def key(self):
        return (self.range_db, round(self.spacing / 1e3, 6), round(self.output_vppd, 6))


@dataclass
class Row:
    corner: str
    point: Point
    im3_dbc: float | None
    status: str

    def fields(self):
        return {"corner": self.corner, "range_db": str(self.point.range_db),
                "spacing_khz": f"{self.point.spacing / 1e3:g}", "output_vppd": f"{self.point.output_vppd:g}",
                "im3_dbc": "" if self.im3_dbc is None else f"{self.im3_dbc:.2f}", "status": self.status}


@dataclass
class Intermodulation:
    lower_tone: float
    upper_tone: float
    lower_product: float
    upper_product: float

    @property
    def lower_dbc(self):
        return _dbc(self.lower_product, self.lower_tone)

    @property
    def upper_dbc(self):
        return _dbc(self.upper_product, self.upper_tone)

    @property
    def im3_dbc(self):
        return max(self.lower_dbc, self.upper_dbc)

    @property
    def output_vppd(self):
        return 2 * (self.lower_tone + self.upper_tone)


def _dbc(product, tone):
    if tone == 0:
        raise MeasurementError("a tone is zero")
    return 20 * math.log10(max(product, 1e-30 * tone) / tone)


# tones and measurement

def common_frequency(lower, upper):
    """The common frequency of two whole-hertz tones, of which both tones and both products are harmonics."""
    if not 0 < lower < upper or lower != round(lower) or upper != round(upper):
        raise MeasurementError(f"the tones {lower:g} Hz and {upper:g} Hz are not two whole-hertz frequencies in order")
    return float(math.gcd(round(lower), round(upper)))


def tones(centre, spacing):
    """The two tone frequencies about centre and their common frequency."""
    lower, upper = centre - spacing / 2, centre + spacing / 2
    return lower, upper, common_frequency(lower, upper)


def intermodulation(time, signal, lower, upper, periods, end=None):
    """Both tones and both third-order products over periods of the common period of the tones, ending at end."""
    common = common_frequency(lower, upper)
    frequencies = [lower, upper, 2 * lower - upper, 2 * upper - lower]
    if frequencies[2] <= 0:
        raise MeasurementError(f"the lower product of {lower:g} Hz and {upper:g} Hz is not a positive frequency")
    amplitudes = [abs(measure.tone(time, signal, common, periods, round(frequency / common), end))
                  for frequency in frequencies]
    return Intermodulation(*amplitudes)


def stop_time(centre, spacing, settle, periods):
    """Settling over a count of centre-tone periods, then the window of whole common periods."""
    _, _, common = tones(centre, spacing)
    return settle / centre + periods / common


def measure_point(folder, centre, spacing, periods, stop):
    path = Path(folder) / "im3.txt"
    table = read_table(path, ["time", "v(voutp)", "v(voutn)"])
    require_span(path, table["time"], 0, stop)
    lower, upper, _ = tones(centre, spacing)
    output = table["v(voutp)"] - table["v(voutn)"]
    return intermodulation(table["time"], output, lower, upper, periods, stop)


# decks

def with_parameters(text, values):
    """The deck with the given .param values replaced, each of which must be set exactly once."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(?<=\s){re.escape(name)}=\S+")
        found = [index for index, line in enumerate(lines)
                 if line.lower().startswith(".param") and pattern.search(line)]
        if len(found) != 1:
            raise SweepError(f"{BENCH}: parameter {name} is set on {len(found)} .param lines, where one was expected")
        lines[found[0]] = pattern.sub(f"{name}={value:.9g}", lines[found[0]])
    return "\n".join(lines) + "\n"


def run_point(corner, point, folder, header, core, osdi, args):
    try:
        stop = stop_time(args.centre, point.spacing, args.settle, args.periods)
        text = with_parameters(model.deck(BENCH, header, core, osdi),
                               {"output_vppd": point.output_vppd, "spacing": point.spacing,
                                "range_db": point.range_db, "centre": args.centre, "stop": stop})
        run_deck(text, folder, "im3")
        result = measure_point(folder, args.centre, point.spacing, args.periods, stop)
    except (SweepError, FitError, SimulationError, WaveformError, MeasurementError) as error:
        return Row(corner, point, None, f"failed: {short(str(error))}"), None
    return Row(corner, point, result.im3_dbc, "ok"), result


# records

def write_record(path, rows, stamp=None):
    with open(path, "w", newline="") as stream:
        if stamp:
            stream.write(f"# {stamp}\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow(row.fields())


def read_record(path, corner, points):
    """Rows of one corner's record, one for each point of the sweep, in sweep order."""
    by_key = {point.key(): point for point in points}
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != COLUMNS:
            raise SweepError(f"{path}: the header is not {','.join(COLUMNS)}")
        for number, entry in enumerate(reader, start=2):
            try:
                key = (int(entry["range_db"]), round(float(entry["spacing_khz"]), 6), round(float(entry["output_vppd"]), 6))
            except (TypeError, ValueError):
                raise SweepError(f"{path}:{number}: the point is not given in numbers") from None
            if entry["corner"] != corner:
                raise SweepError(f"{path}:{number}: a row of corner {entry['corner']} in the record of {corner}")
            if key not in by_key:
                raise SweepError(f"{path}:{number}: the point {key} is not part of the sweep")
            if key in found:
                raise SweepError(f"{path}:{number}: the point {key} appears twice")
            status = entry["status"]
            if status == "ok":
                try:
                    value = float(entry["im3_dbc"])
                except (TypeError, ValueError):
                    raise SweepError(f"{path}:{number}: an ok point without a number in im3_dbc") from None
                if not math.isfinite(value):
                    raise SweepError(f"{path}:{number}: im3_dbc is not finite")
            elif status.startswith("failed: ") and not entry["im3_dbc"]:
                value = None
            else:
                raise SweepError(f"{path}:{number}: the status is neither ok nor failed with an empty im3_dbc")
            found[key] = Row(corner, by_key[key], value, status)
    return [found.get(point.key()) or Row(corner, point, None, "failed: the corner record has no row for this point")
            for point in points]


# sweep at one corner

def sweep_points(args):
    return [Point(range_db, spacing, amplitude)
            for range_db in args.ranges for spacing in args.spacings for amplitude in args.amplitudes]


def check_sweep(args):
    if not 1 <= args.workers <= MOST_WORKERS:
        raise SweepError(f"{args.workers} workers asked for, where 1 to {MOST_WORKERS} may simulate at once")
    if args.settle < 1 or args.periods < 1:
        raise SweepError("the settling and the window must each be at least one period")
    for range_db in args.ranges:
        if range_db not in (0, 12):
            raise SweepError(f"range {range_db} dB is neither 0 nor 12")
    for amplitude in args.amplitudes:
        if not 0 < amplitude <= 1:
            raise SweepError(f"an output of {amplitude:g} Vppd lies outside 0 to 1 Vppd")
    for spacing in args.spacings:
        tones(args.centre, spacing)
    points = sweep_points(args)
    if len({point.key() for point in points}) != len(points):
        raise SweepError("the sweep names a point twice")
    return points


def run(args):
    points = check_sweep(args)
    folder, header, netlist = model.sign_off_files()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SweepError("SIGNOFF_CORNER is not set, so this must run as a sign-off command bench")

    try:
        osdi = model.compiled_model()
        _, core = model.fitted_core(folder, header, netlist)
    except (FitError, SimulationError, WaveformError, MeasurementError) as error:
        reason = f"failed: fit: {short(str(error))}"
        write_record(folder / RECORD, [Row(corner, point, None, reason) for point in points])
        raise SweepError(f"the fit at {corner} failed, so no point was run: {error}") from None

    def one(point):
        return run_point(corner, point, folder / "points" / point.name, header, core, osdi, args)

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(one, points))
    rows = [row for row, _ in results]
    write_record(folder / RECORD, rows)

    for row, result in results:
        if result is None:
            print(f"im3: {row.point.name} at {corner} {row.status}", file=sys.stderr)
            continue
        report(f"im3_{row.point.name}_dbc", result.im3_dbc)
        report(f"output_{row.point.name}_vppd", result.output_vppd)
    failed = sum(row.im3_dbc is None for row in rows)
    if failed:
        raise SweepError(f"{failed} of {len(rows)} points failed at {corner}")


# tables of every corner

def load_config(path):
    """The im3 bench's command and every corner of the configuration and the files that it includes."""
    corners, command = {}, None
    for _, data in documents(path, model.ROOT, SweepError):
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for bench in data.get("bench", []):
            if bench.get("name") == "im3":
                command = bench.get("command")
    if command is None:
        raise SweepError(f"{path}: no im3 bench with a command")
    words = shlex.split(command)
    if words[:4] != ["python3", "-m", "pga.im3", "run"]:
        raise SweepError(f"{path}: the im3 bench does not run python3 -m pga.im3 run")
    return corners, parser().parse_args(words[3:])


def cell(row):
    return "failed" if row.im3_dbc is None else f"{row.im3_dbc:.1f}"


def render(rows, corners, names, sweep, version):
    amplitudes = sweep.amplitudes
    lines = [
        f".. generated by {TARGET}",
        "",
        "Two-tone intermodulation",
        "========================",
        "",
        "The third-order intermodulation of the amplifier is measured with two tones of equal amplitude placed "
        f"symmetrically about {sweep.centre / 1e3:g} kHz, at the output amplitudes and tone spacings below and in "
        "both ranges. The output amplitude is the peak-to-peak differential of the two-tone output, so each tone "
        "is at half of it. IM3 is the larger of the products at 2f1 - f2 and 2f2 - f1, each relative to the tone "
        "next to it, in dBc. It is read from a linearized transient over "
        f"{sweep.periods} common period{'s' if sweep.periods > 1 else ''} of both tones, after "
        f"{sweep.settle} periods of the centre frequency have been left for the start-up transient to decay.",
        "",
        "The figures come from the Verilog-A macromodel fitted to the extracted core at each corner, with the "
        "macromodel in place of pga_ota and the feedback network on transistors. They were made by "
        f"``{TARGET}`` at commit {version}.",
        "",
        ".. list-table:: Corners",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Process",
        "     - Supply",
        "     - Temperature",
        "     - Passives",
    ]
    for name in names:
        corner = corners[name]
        lines += [f"   * - {name}", f"     - {corner['process']}", f"     - {corner['vdd']:g} V",
                  f"     - {corner['temp']:g} C", f"     - {passives(corner)}"]
    lines += [
        "",
        ".. list-table:: IM3 in dBc",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Range",
        "     - Spacing",
    ] + [f"     - {amplitude:g} Vppd" for amplitude in amplitudes]
    table = {(row.corner, row.point.range_db, row.point.spacing, row.point.output_vppd): row for row in rows}
    for name in names:
        for range_db in sweep.ranges:
            for spacing in sweep.spacings:
                lines += [f"   * - {name}", f"     - {range_db} dB", f"     - {spacing / 1e3:g} kHz"]
                lines += [f"     - {cell(table[(name, range_db, spacing, amplitude)])}" for amplitude in amplitudes]
    lines += ["", "Failed points", "-------------", ""]
    failed = [row for row in rows if row.im3_dbc is None]
    if not failed:
        lines.append("Every point gave a figure.")
    for row in failed:
        lines.append(f"- {row.corner}, {row.point.range_db} dB range, {row.point.spacing / 1e3:g} kHz spacing, "
                     f"{row.point.output_vppd:g} Vppd: {row.status.removeprefix('failed: ')}")
    return "\n".join(lines) + "\n"


def collect(args):
    corners, sweep = load_config(args.config)
    points = check_sweep(sweep)
    for name in args.corners:
        if name not in corners:
            raise SweepError(f"{args.config}: no corner named {name}")

    rows = []
    for name in args.corners:
        record = Path(args.runs) / name / "spec" / "im3" / name / RECORD
        if record.is_file():
            rows += read_record(record, name, points)
        else:
            reason = f"failed: the corner run left no record (see {Path(args.runs) / name})"
            rows += [Row(name, point, None, reason) for point in points]

    csv_path, rst_path = Path(args.csv), Path(args.rst)
    csv_path.parent.mkdir(parents=True, exist_ok=True)
    write_record(csv_path, rows, f"generated by {TARGET}")
    rst_path.parent.mkdir(parents=True, exist_ok=True)
    rst_path.write_text(render(rows, corners, args.corners, sweep, revision(model.ROOT)))

    failed = [row for row in rows if row.im3_dbc is None]
    summary = csv.DictWriter(sys.stdout, fieldnames=COLUMNS, lineterminator="\n")
    summary.writeheader()
    summary.writerows(row.fields() for row in rows)
    print(f"im3: {len(rows)} points written to {csv_path} and {rst_path}, {len(failed)} failed")
    if failed:
        raise SweepError(f"{len(failed)} of {len(rows)} points failed")


def parser():
    parser = argparse.ArgumentParser(description="two-tone IM3 of the amplifier with the macromodel fitted at each corner")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("run", help="fit the macromodel at this corner and run every point of the sweep")
    command.add_argument("--centre", type=float, required=True, help="the tones lie symmetrically about it, in Hz")
    command.add_argument("--spacings", type=float, nargs="+", required=True, help="tone spacings in Hz")
    command.add_argument("--amplitudes", type=float, nargs="+", required=True, help="two-tone outputs in Vppd")
    command.add_argument("--ranges", type=int, nargs="+", required=True, help="0 or 12 dB")
    command.add_argument("--settle", type=int, required=True, help="periods of the centre frequency before the window")
    command.add_argument("--periods", type=int, required=True, help="common periods of both tones in the window")
    command.add_argument("--workers", type=int, required=True, help="points simulated at once")
    command.set_defaults(handler=run)

    command = commands.add_parser("collect", help="the tables of the runs of every corner")
    command.add_argument("config", help="the configuration whose im3 bench made the runs")
    command.add_argument("--runs", required=True, help="the folder with a signoff sim output folder for each corner")
    command.add_argument("--corners", nargs="+", required=True)
    command.add_argument("--csv", required=True)
    command.add_argument("--rst", required=True)
    command.set_defaults(handler=collect)
    return parser


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.handler(args)
    except (SweepError, FitError, MeasurementError, WaveformError, SimulationError, RevisionError, OSError) as error:
        print(f"im3: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
