import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

from pga import model
from pga.measure import MeasurementError
from pga.model import FitError
from pga.revision import RevisionError, revision, write_stamped
from pga.spice import SimulationError
from pga.waveform import WaveformError, read_table, require_span

ROOT = model.ROOT
TARGET = "make model-check"
RECORD = "model_check.csv"
COLUMNS = ["corner", "figure", "unit", "transistors", "model"]
NETLISTS = ("transistors", "model")
SUPPLY_POINTS = {"1khz": 1e3, "1mhz": 1e6, "10mhz": 1e7}
OFF_STATES = {"ena_low": "enable", "no_reference": "reference"}
OFF_STOP = 2e-6
# the card that the other corners' hd3 is also run with, to show that a card holds at its own corner only
FOREIGN_CARD = "tt"

# figures of one corner, in the order of the record, with their units and descriptions
FIGURES = {
    "slew": ("V/us", "Slew rate of a 1.2 V differential output step"),
    "recovery": ("ns", "Recovery of that step to 0.1 V"),
    **{f"supply_common_{name}": ("dB", f"vdd to the output common mode at {label}")
       for name, label in (("1khz", "1 kHz"), ("1mhz", "1 MHz"), ("10mhz", "10 MHz"))},
    **{f"supply_differential_{name}": ("dB", f"vdd to the differential output at {label}")
       for name, label in (("1khz", "1 kHz"), ("1mhz", "1 MHz"), ("10mhz", "10 MHz"))},
    **{f"{state}_{name}": (unit, f"{label}, {what}")
       for state, label in (("ena_low", "With ena low"), ("no_reference", "With no current into iref"))
       for name, unit, what in (("output", "V", "output level"), ("gain", "dB", "gain at 1 kHz"),
                                ("supply", "nA", "supply current"))},
    "hd3_own_card": ("dBc", "HD3 at 1 Vppd with the corner's own card"),
    "hd3_tt_card": ("dBc", "HD3 at 1 Vppd with the tt card"),
}


# a response below -240 dB is taken as none, as the symmetric model gives from vdd to the differential output
NONE_BELOW = 1e-12


class CheckError(ValueError):
    pass


def decibels(value):
    return float(20 * np.log10(abs(value))) if abs(value) >= NONE_BELOW else float("-inf")


# measurements

def step_figures(folder):
    table = model.read_step(folder)
    slew, recovery = model.step_response(table["time"], table["differential"])
    return {"slew": slew / 1e6, "recovery": recovery * 1e9}


def at_frequency(path, frequency, values, target):
    found = np.nonzero(np.abs(frequency / target - 1) < 1e-6)[0]
    if found.size != 1:
        raise CheckError(f"{path}: no point at {target:g} Hz")
    return values[found[0]]


def supply_figures(folder):
    path = Path(folder) / "model_supply.txt"
    table = read_table(path, ["frequency", "common", "differential"])
    figures = {}
    for kind in ("common", "differential"):
        for name, frequency in SUPPLY_POINTS.items():
            figures[f"supply_{kind}_{name}"] = decibels(at_frequency(path, table["frequency"], table[kind], frequency))
    return figures


def off_figures(folder):
    figures = {}
    for state, run in OFF_STATES.items():
        path = Path(folder) / f"model_off_{run}.txt"
        table = read_table(path, ["time", "outp", "outn", "ip", "in", "supply"])
        require_span(path, table["time"], 0, OFF_STOP)
        gain_path = Path(folder) / f"model_off_{run}_gain.txt"
        gain = read_table(gain_path, ["frequency", "gain"])
        figures[f"{state}_output"] = float((table["outp"][-1] + table["outn"][-1]) / 2)
        figures[f"{state}_gain"] = decibels(at_frequency(gain_path, gain["frequency"], gain["gain"], 1e3))
        figures[f"{state}_supply"] = float(table["supply"][-1] * 1e9)
    return figures


def simulate(folder, header, cells, osdi):
    for bench in ("benches/model_tran.sp", "benches/model_supply.sp", "benches/model_off.sp"):
        model.run_checked(model.deck(bench, header, cells, osdi), folder, Path(bench).stem)
    return step_figures(folder) | supply_figures(folder) | off_figures(folder)


def card_path(corner):
    path = ROOT / "models" / f"pga_ota_{corner}.spice"
    if not path.is_file():
        raise CheckError(f"{path}: no card for {corner} (make model-cards writes it)")
    return path


# one corner

def run_corner(args):
    folder, header, netlist = model.sign_off_files()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise CheckError("SIGNOFF_CORNER is not set, so this must run as a sign-off command bench")
    osdi = model.compiled_model()
    network = folder / "network.spice"
    network.write_text(model.without_core(Path(netlist).read_text()))

    def card_cells(name):
        return [f".include {network}", f".include {card_path(name)}"]

    results = {"transistors": simulate(folder / "transistors", header, [f".include {netlist}"], None),
               "model": simulate(folder / "model", header, card_cells(corner), osdi)}
    timing = (args.frequency, args.periods, args.stop)
    results["model"]["hd3_own_card"] = model.hd3_dbc(folder / "hd3_own_card", header, card_cells(corner), osdi, *timing)
    results["model"]["hd3_tt_card"] = model.hd3_dbc(folder / "hd3_tt_card", header, card_cells(FOREIGN_CARD), osdi, *timing)

    rows = []
    for figure, (unit, _) in FIGURES.items():
        values = [results[netlist].get(figure) for netlist in NETLISTS]
        rows.append({"corner": corner, "figure": figure, "unit": unit,
                     **{netlist: "" if value is None else f"{value:.6g}" for netlist, value in zip(NETLISTS, values)}})
        for netlist, value in zip(NETLISTS, values):
            if value is not None and np.isfinite(value):
                print(f"{figure}_{netlist} = {value:.6g}")
    with open(folder / RECORD, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    return 0


# record

def number(path, text):
    if text == "":
        return None
    try:
        return float(text)
    except ValueError:
        raise CheckError(f"{path}: {text} is not a number") from None


def read_corner(path, corner):
    """Figures of one corner's run, as {figure: (transistors, model)}, every figure present exactly once."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no record of the run at {corner} (did signoff sim run?)")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != COLUMNS:
        raise CheckError(f"{path}: the header is not {','.join(COLUMNS)}")
    figures = {}
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise CheckError(f"{path}:{line}: {len(row)} fields where {len(COLUMNS)} were expected")
        entry = dict(zip(COLUMNS, row))
        if entry["corner"] != corner:
            raise CheckError(f"{path}:{line}: a row of corner {entry['corner']} in the run of {corner}")
        if entry["figure"] not in FIGURES or entry["unit"] != FIGURES[entry["figure"]][0]:
            raise CheckError(f"{path}:{line}: unknown figure or unit: {','.join(row)}")
        if entry["figure"] in figures:
            raise CheckError(f"{path}:{line}: {entry['figure']} appears twice")
        figures[entry["figure"]] = tuple(number(path, entry[netlist]) for netlist in NETLISTS)
    missing = [figure for figure in FIGURES if figure not in figures]
    if missing:
        raise CheckError(f"{path}: no {', '.join(missing)} (truncated record?)")
    return figures


def corner_folder(runs, corner):
    folder = Path(runs) / corner / "spec" / "model_check" / corner
    if not folder.is_dir():
        raise CheckError(f"{folder}: no run folder for {corner}")
    return folder


def gather(runs, corners):
    return {corner: read_corner(corner_folder(runs, corner) / RECORD, corner) for corner in corners}


def cell(value, digits=1):
    if value is None:
        return ""
    if value == float("-inf"):
        return "none"
    return f"{value:.{digits}f}"


def digits_of(unit):
    return 3 if unit == "V" else 1


def csv_rows(record):
    rows = []
    for corner, figures in record.items():
        for figure, (transistors, fitted) in figures.items():
            rows.append({"corner": corner, "figure": figure, "unit": FIGURES[figure][0],
                         "transistors": "" if transistors is None else f"{transistors:.6g}",
                         "model": "" if fitted is None else f"{fitted:.6g}"})
    return rows


def render(record, commit):
    corners = list(record)
    lines = [
        f".. generated by {TARGET}, do not edit",
        "",
        "Model cards against the extracted core",
        "======================================",
        "",
        "Each card of models/ is run in place of pga_ota at its own corner and compared with the extracted core at "
        "that corner, with the extracted network closing the loop in the 12 dB range and the 2 pF loads of the "
        "fixture. The step is 0.3 V differential at the input in 1 ns, which gives 1.2 V at the output. The slew rate "
        "is the steepest slope of the differential output, and the recovery runs from the edge to the last time the "
        "output lies 0.1 V or more from its final value. Supply rejection is the closed-loop response to a source "
        "on vdd alone. The off states are held for 2 us from the operating point and read at its end, and their gain "
        "is the differential output per volt of differential source at 1 kHz.",
        "",
        "The macromodel is symmetric, so what reaches the differential output from vdd with the card in place comes "
        "through the extracted network alone, and the table shows any response below -240 dB as none. Its HD3 is also given with the tt card in each corner's deck, beside the corner's own card.",
        "",
        f"The table is generated by ``{TARGET}`` at commit {commit}.",
        "",
        ".. list-table:: Model cards against the extracted core",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Unit",
        *[f"     - {corner} core / card" for corner in corners],
    ]
    for figure, (unit, description) in FIGURES.items():
        lines += [f"   * - {description}", f"     - {unit}"]
        for corner in corners:
            transistors, fitted = record[corner][figure]
            digits = digits_of(unit)
            if transistors is None:
                lines.append(f"     - {cell(fitted, digits)}")
            else:
                lines.append(f"     - {cell(transistors, digits)} / {cell(fitted, digits)}")
    lines.append("")
    spread = [record[corner]["hd3_tt_card"][1] - record[corner]["hd3_own_card"][1] for corner in corners
              if corner != FOREIGN_CARD]
    if spread:
        worst = max(spread, key=abs)
        lines += [f"The tt card moves HD3 by up to {abs(worst):.1f} dB from the corner's own card, so a card holds "
                  "at its own corner only.", ""]
    return "\n".join(lines)


def collect(args):
    record = gather(args.runs, args.corners)
    commit = revision(ROOT)
    Path(args.csv).parent.mkdir(parents=True, exist_ok=True)
    write_stamped(args.csv, COLUMNS, csv_rows(record), f"generated by {TARGET} at commit {commit}")
    Path(args.rst).write_text(render(record, commit))
    print(f"model-check: wrote {args.csv} and {args.rst}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model cards against the extracted core at their corners")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("run", help="one corner, as a sign-off command bench")
    command.add_argument("--frequency", type=float, required=True)
    command.add_argument("--periods", type=int, required=True)
    command.add_argument("--stop", type=float, required=True)
    command.set_defaults(handler=run_corner)

    command = commands.add_parser("collect", help="the record from the run folders of every corner")
    command.add_argument("runs", help="folder that holds one signoff sim output folder a corner")
    command.add_argument("--corners", nargs="+", required=True)
    command.add_argument("--csv", required=True)
    command.add_argument("--rst", required=True)
    command.set_defaults(handler=collect)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (CheckError, FitError, MeasurementError, WaveformError, SimulationError, RevisionError, OSError) as error:
        print(f"model-check: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
