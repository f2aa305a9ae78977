import argparse
import csv
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pga import model
from pga.measure import MeasurementError
from pga.model import FitError
from pga.revision import RevisionError, revision
from pga.spice import SimulationError, run_deck
from pga.waveform import WaveformError, read_table, require_span

ROOT = Path(__file__).resolve().parent.parent
BENCH = "benches/settling.sp"
WAVEFORM = "settling.txt"
RECORD = "settling.csv"
COLUMNS = ["corner", "netlist", "from_db", "to_db", "edge_us", "settle_us", "cm_glitch_mv", "status"]
DIRECTIONS = {"up": (0, 12), "down": (12, 0)}
NETLISTS = {"model": "model fitted to the extracted core", "transistors": "extracted core"}
TARGET = "make settling"
# the switched run and its reference run side by side, and no more, because the machine is shared
WORKERS = 2


class SettlingError(ValueError):
    pass


@dataclass
class Run:
    corner: str
    netlist: str
    direction: str
    edge_us: float | None = None
    settle_us: float | None = None
    glitch_mv: float | None = None
    status: str = "ok"

    @property
    def name(self):
        return f"{self.netlist}_{self.direction}"

    def fail(self, reason):
        self.edge_us = self.settle_us = self.glitch_mv = None
        self.status = "failed: " + " ".join(str(reason).split())

    def row(self):
        start, stop = DIRECTIONS[self.direction]
        figures = ["" if value is None else f"{value:.4g}" for value in (self.edge_us, self.settle_us, self.glitch_mv)]
        return [self.corner, self.netlist, start, stop, *figures, self.status]


# measurements

def settling_time(time, switched, reference, edge, band, quiet):
    """Time from edge to the last time switched leaves reference by more than band times the reference's peak.

    The error must then stay inside the band for at least quiet before the end of the run."""
    time, switched, reference = (np.asarray(vector, dtype=float) for vector in (time, switched, reference))
    if not time.size == switched.size == reference.size or time.size < 16:
        raise MeasurementError("the runs are too short or do not share one time base")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the time axis is not increasing")
    if not time[0] < edge < time[-1] - quiet:
        raise MeasurementError(f"the edge at {edge:.4g} s leaves less than {quiet:.4g} s of the run after it")
    after = time >= edge
    moments = time[after]
    peak = float(np.max(np.abs(reference[after])))
    if peak == 0:
        raise MeasurementError("the reference run has no signal after the edge")
    limit = band * peak
    error = np.abs(switched[after] - reference[after])
    outside = np.nonzero(error > limit)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == error.size - 1 or moments[last] > time[-1] - quiet:
        raise MeasurementError(f"the error is still {error[last] / peak * 100:.3g} % of the peak "
                               f"at {moments[last] * 1e6:.4g} us, outside the {band * 100:g} % band near the end of the run")
    # the band is crossed between the last sample outside it and the next one
    share = (error[last] - limit) / (error[last] - error[last + 1])
    return float(moments[last] + share * (moments[last + 1] - moments[last]) - edge)


def common_glitch(time, common, edge):
    """Largest excursion of the output common mode after edge from its value at the edge."""
    time, common = np.asarray(time, dtype=float), np.asarray(common, dtype=float)
    if time.size != common.size or not time[0] < edge < time[-1]:
        raise MeasurementError("the common-mode trace does not span the edge")
    start = float(np.interp(edge, time, common))
    return float(np.max(np.abs(common[time >= edge] - start)))


def read_run(folder, stop):
    path = Path(folder) / WAVEFORM
    table = read_table(path, ["time", "differential", "common"])
    require_span(path, table["time"], 0, stop)
    return table


def measure_run(switched_folder, reference_folder, edge, stop, band, quiet):
    """Settling time and common-mode glitch of a switched run against its reference, in us and mV."""
    switched = read_run(switched_folder, stop)
    reference = read_run(reference_folder, stop)
    time = switched["time"]
    step = float(np.min(np.diff(time)))
    if time.size != reference["time"].size or np.max(np.abs(time - reference["time"])) > 1e-3 * step:
        raise MeasurementError("the switched and reference runs are not on one time base")
    settle = settling_time(time, switched["differential"], reference["differential"], edge, band, quiet)
    return settle * 1e6, common_glitch(time, switched["common"], edge) * 1e3


# one corner

def settling_deck(header, core, osdi, up, held, edge):
    lines = model.deck(BENCH, header, core, osdi).splitlines()
    at = next((index for index, line in enumerate(lines) if line.split()[:1] == ["tran"]), None)
    if at is None:
        raise SettlingError(f"{BENCH}: no tran line in the deck")
    lines[at:at] = [f"alterparam up = {up}", f"alterparam held = {held}", f"alterparam edge = {edge:.9g}", "reset"]
    return "\n".join(lines) + "\n"


def simulate(folder, header, core, osdi, up, held, edge):
    run_deck(settling_deck(header, core, osdi, up, held, edge), folder, "settling")


def fit_model(folder, header, netlist):
    osdi = model.compiled_model()
    _, core = model.fitted_core(folder, header, netlist)
    return core, osdi


def submit(pool, jobs, folder, header, core, osdi, runs, netlist, edge):
    """Queues the switched and reference simulations of every run on netlist."""
    for run in runs:
        if run.netlist != netlist:
            continue
        up = 1 if run.direction == "up" else 0
        for held, suffix in ((0, ""), (1, "_reference")):
            jobs[run.name + suffix] = pool.submit(simulate, folder / (run.name + suffix), header, core, osdi, up, held, edge)


def short(error, folder):
    return str(error).replace(f"{folder}/", "")


def write_record(path, runs, stamp=None):
    with open(path, "w", newline="") as stream:
        if stamp:
            stream.write(f"# {stamp}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(run.row() for run in runs)


def run_corner(args):
    folder, header, netlist = model.sign_off_files()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SettlingError("SIGNOFF_CORNER is not set, so this must run as a sign-off command bench")
    runs = [Run(corner, name, direction, edge_us=args.edge * 1e6) for name in args.netlists for direction in DIRECTIONS]

    # the fit is one simulation at a time, so the transistor runs take the other worker meanwhile
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        fitting = pool.submit(fit_model, folder, header, netlist) if "model" in args.netlists else None
        if "transistors" in args.netlists:
            submit(pool, jobs, folder, header, [f".include {netlist}"], None, runs, "transistors", args.edge)
        if fitting is not None:
            try:
                core, osdi = fitting.result()
                submit(pool, jobs, folder, header, core, osdi, runs, "model", args.edge)
            except (FitError, MeasurementError, WaveformError, SimulationError) as error:
                for run in runs:
                    if run.netlist == "model":
                        run.fail(f"model fit: {short(error, folder)}")

    for run in runs:
        if run.status != "ok":
            continue
        try:
            for suffix in ("", "_reference"):
                jobs[run.name + suffix].result()
            run.settle_us, run.glitch_mv = measure_run(folder / run.name, folder / f"{run.name}_reference",
                                                       args.edge, args.stop, args.band, args.quiet)
        except (SimulationError, SettlingError, MeasurementError, WaveformError) as error:
            run.fail(short(error, folder))

    write_record(folder / RECORD, runs)
    for run in runs:
        if run.status == "ok":
            print(f"settle_{run.name}_us = {run.settle_us:.6g}")
            print(f"cm_glitch_{run.name}_mv = {run.glitch_mv:.6g}")
        else:
            print(f"settling: {corner} {run.name}: {run.status}", file=sys.stderr)
    return 0 if all(run.status == "ok" for run in runs) else 1


# tables

def corner_folder(records, corner):
    """The run folder that signoff sim left for the corner under records/corner."""
    folders = sorted(path for path in (Path(records) / corner / "spec" / "settling").glob("*") if path.is_dir())
    if len(folders) > 1:
        raise SettlingError(f"{records}/{corner}: {len(folders)} run folders where one was expected")
    return folders[0] if folders else None


def last_line(path):
    if not path.is_file():
        return ""
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else ""


def number(path, text, name):
    if text == "":
        return None
    try:
        return float(text)
    except ValueError:
        raise SettlingError(f"{path}: {name} is not a number: {text}") from None


def read_record(folder, corner):
    path = folder / RECORD
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != COLUMNS:
        raise SettlingError(f"{path}: the header is not {','.join(COLUMNS)}")
    runs = {}
    for row in rows[1:]:
        if len(row) != len(COLUMNS):
            raise SettlingError(f"{path}: a row has {len(row)} fields where {len(COLUMNS)} were expected")
        entry = dict(zip(COLUMNS, row))
        if entry["corner"] != corner:
            raise SettlingError(f"{path}: a row of corner {entry['corner']} in the folder of {corner}")
        direction = {(str(start), str(stop)): name for name, (start, stop) in DIRECTIONS.items()}.get((entry["from_db"], entry["to_db"]))
        if entry["netlist"] not in NETLISTS or direction is None:
            raise SettlingError(f"{path}: a row of an unknown netlist or range step: {','.join(row)}")
        run = Run(corner, entry["netlist"], direction, *(number(path, entry[name], name) for name in ("edge_us", "settle_us", "cm_glitch_mv")),
                  entry["status"])
        complete = run.edge_us is not None and run.settle_us is not None and run.glitch_mv is not None
        empty = run.edge_us is None and run.settle_us is None and run.glitch_mv is None
        if not (run.status == "ok" and complete or run.status.startswith("failed: ") and empty):
            raise SettlingError(f"{path}: the status of {run.name} does not fit its figures: {','.join(row)}")
        runs[run.name] = run
    return runs


def gather(records, corners, transistors, waveforms):
    records, waveforms = Path(records), Path(waveforms)
    if waveforms.exists():
        shutil.rmtree(waveforms)
    waveforms.mkdir(parents=True)
    runs = []
    for corner in corners:
        folder = corner_folder(records, corner)
        found = read_record(folder, corner) if folder is not None and (folder / RECORD).is_file() else {}
        for netlist in ["model"] + (["transistors"] if corner in transistors else []):
            for direction in DIRECTIONS:
                run = found.get(f"{netlist}_{direction}")
                if run is None:
                    run = Run(corner, netlist, direction)
                    reason = last_line(folder / "command.log") if folder is not None else ""
                    run.fail(f"no record of the run under {records / corner}" + (f" ({reason})" if reason else ""))
                    runs.append(run)
                    continue
                # the reference run goes beside the switched one, because the settling error is their difference
                for suffix in ("", "_reference"):
                    waveform = folder / f"{run.name}{suffix}" / WAVEFORM
                    if waveform.is_file():
                        shutil.copyfile(waveform, waveforms / f"{corner}_{run.name}{suffix}.txt")
                    elif run.status == "ok":
                        raise SettlingError(f"{waveform}: a run that settled left no waveform")
                runs.append(run)
    return runs


def write_csv(path, runs):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_record(path, runs, f"generated by {TARGET}")


def agreement(runs):
    """Sentences on how far the model's settling differs from the extracted core's, where both settled."""
    settled = {(run.corner, run.netlist, run.direction): run for run in runs if run.status == "ok"}
    sentences = []
    for (corner, netlist, direction), core in settled.items():
        fitted = settled.get((corner, "model", direction))
        if netlist != "transistors" or fitted is None:
            continue
        start, stop = DIRECTIONS[direction]
        sentences.append(f"At {corner}, from {start} dB to {stop} dB, the model settles in {fitted.settle_us * 1e3:.0f} ns "
                         f"against {core.settle_us * 1e3:.0f} ns on the extracted core, and its common-mode glitch is "
                         f"{fitted.glitch_mv:.3g} mV against {core.glitch_mv:.3g} mV.")
    return " ".join(sentences)


def cell(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def render(runs, commit, band):
    corners = list(dict.fromkeys(run.corner for run in runs))
    lines = [
        f".. generated by {TARGET}, do not edit",
        "",
        "Range-switch settling",
        "=====================",
        "",
        "The range pin is switched with a signal present, from 0 dB to 12 dB and back, by an edge of 2 ns "
        "on rangedrive, which reaches the pin through the 1 kohm resistor of the fixture. The tone is 200 kHz "
        "at 0.5 Vppd at the output in the 12 dB range, so that neither range clips, and the edge starts at a peak "
        f"of the tone. Each direction is simulated at each sign-off corner ({', '.join(corners)}) with the macromodel in "
        "place of pga_ota, fitted to the extracted core at that corner, and at tt on the extracted core itself.",
        "",
        "Every switched run is repeated with the range held at its final value, and the error is the switched run's "
        "differential output less that of the reference run, on a common time base with one time step for both. "
        f"The settling time runs from the start of the edge to the last time the error exceeds {band * 100:g} % of "
        "the reference's differential peak amplitude, and a run whose error has not stayed inside that band by its "
        "end has failed. The common-mode glitch is the largest excursion of (v(voutp) + v(voutn)) / 2 - v(vcm) "
        "after the edge from its value at the edge.",
        "",
        f"The table is generated by ``{TARGET}`` at commit {commit}.",
        "",
        ".. list-table:: Range-switch settling",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Netlist",
        "     - Range step",
        "     - Edge (us)",
        "     - Settling (ns)",
        "     - CM glitch (mV)",
        "     - Status",
    ]
    for run in runs:
        start, stop = DIRECTIONS[run.direction]
        lines += [
            f"   * - {run.corner}",
            f"     - {NETLISTS[run.netlist]}",
            f"     - {start} dB to {stop} dB",
            f"     - {cell(run.edge_us, 2)}",
            f"     - {cell(None if run.settle_us is None else run.settle_us * 1e3, 0)}",
            f"     - {cell(run.glitch_mv, 2)}",
            f"     - {run.status}",
        ]
    lines.append("")
    compared = agreement(runs)
    if compared:
        lines += [compared, ""]
    failed = [run for run in runs if run.status != "ok"]
    if failed:
        lines += ["These runs failed and gave no figure:", ""]
        lines += [f"* {run.corner}, {NETLISTS[run.netlist]}, {DIRECTIONS[run.direction][0]} dB to "
                  f"{DIRECTIONS[run.direction][1]} dB: {run.status.removeprefix('failed: ')}" for run in failed]
        lines.append("")
    else:
        lines += ["Every run settled.", ""]
    return "\n".join(lines)


def collect(args):
    runs = gather(args.records, args.corners, args.transistors, args.waveforms)
    write_csv(args.csv, runs)
    Path(args.rst).parent.mkdir(parents=True, exist_ok=True)
    Path(args.rst).write_text(render(runs, revision(ROOT), args.band))
    for run in runs:
        print(",".join(str(field) for field in run.row()))
    failed = sum(run.status != "ok" for run in runs)
    if failed:
        print(f"settling: {failed} of {len(runs)} runs failed", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="range-switch settling with a tone present, on the macromodel and the extracted core")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("run", help="one corner, as a sign-off command bench")
    command.add_argument("--netlists", nargs="+", choices=sorted(NETLISTS), required=True)
    command.add_argument("--edge", type=float, required=True, help="start of the range edge in s")
    command.add_argument("--stop", type=float, required=True, help="end of the transient in s")
    command.add_argument("--band", type=float, required=True, help="settling band as a share of the peak")
    command.add_argument("--quiet", type=float, required=True, help="least time inside the band before the end in s")
    command.set_defaults(handler=run_corner)

    command = commands.add_parser("collect", help="the tables from the run folders of every corner")
    command.add_argument("records", help="folder that holds one signoff sim output folder a corner")
    command.add_argument("--corners", nargs="+", required=True)
    command.add_argument("--transistors", nargs="*", default=[], help="corners that also ran on the extracted core")
    command.add_argument("--band", type=float, required=True, help="settling band as a share of the peak")
    command.add_argument("--waveforms", required=True)
    command.add_argument("--csv", required=True)
    command.add_argument("--rst", required=True)
    command.set_defaults(handler=collect)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (SettlingError, FitError, MeasurementError, WaveformError, SimulationError, RevisionError, OSError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
