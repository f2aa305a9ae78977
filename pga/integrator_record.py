import argparse
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from pga.configuration import ConfigurationError, documents
from pga.revision import RevisionError, revision, write_stamped

TARGET = "make integrator"
CONFIG = "sim/integrator.toml"
COLUMNS = ["figure", "corner", "range_db", "condition", "samples", "statistic", "value", "unit", "run"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
RANGES = (("0db", "0"), ("12db", "12"))
REJECTION_FREQUENCIES = (("1khz", "1 kHz"), ("1mhz", "1 MHz"), ("10mhz", "10 MHz"))
IMPEDANCE_FREQUENCIES = (("1khz", "1 kHz"), ("10khz", "10 kHz"), ("100khz", "100 kHz"), ("1mhz", "1 MHz"),
                         ("10mhz", "10 MHz"))
NOMINAL_COMMON = 0.5
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+))([munp]?)$")


class RecordError(ValueError):
    pass


@dataclass
class Run:
    command: str
    figures: dict


def read_figures(path):
    """The figures that a post printed into one run's post.log, every line of which must be 'name = number'."""
    if not path.is_file():
        raise RecordError(f"{path}: no post log (the run failed or did not run)")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise RecordError(f"{path}:{number}: unparsed line {line.strip()!r}")
        figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise RecordError(f"{path}: the post log holds no figure")
    return figures


def read_command(folder):
    path = folder / "command.txt"
    if not path.is_file():
        raise RecordError(f"{path}: no command (make integrator writes it beside each run)")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1 or not lines[0].startswith(f"signoff sim {CONFIG} "):
        raise RecordError(f"{path}: not one signoff sim command line of {CONFIG}")
    return lines[0]


def read_run(folder, bench, where):
    """One simulation of a signoff sim output folder, at a corner, a sample or a swept setting."""
    if not folder.is_dir():
        raise RecordError(f"{folder}: no run folder")
    return Run(read_command(folder), read_figures(folder / "spec" / bench / where / "post.log"))


def setting_run(folder, bench, corner, name, text):
    """The run of one swept setting, whose folder signoff names with the value in its own spelling (0 as 0.0)."""
    if not folder.is_dir():
        raise RecordError(f"{folder}: no run folder")
    wanted = spice_value(text)
    found = []
    for path in (folder / "spec" / bench).glob(f"{corner}_{name}_*"):
        suffix = path.name[len(f"{corner}_{name}_"):]
        if NUMBER.match(suffix) and abs(spice_value(suffix) - wanted) <= 1e-9 * max(1.0, abs(wanted)):
            found.append(path.name)
    if len(found) != 1:
        raise RecordError(f"{folder}: {len(found)} runs at {name}={text}, where one was expected")
    return read_run(folder, bench, found[0])


def figure(run, name, where):
    if name not in run.figures:
        raise RecordError(f"{where}: no figure {name} in the post log")
    return run.figures[name]


def row(name, corner, range_db, condition, value, unit, run, samples=0, statistic="nominal"):
    return {"figure": name, "corner": corner, "range_db": range_db, "condition": condition, "samples": samples,
            "statistic": statistic, "value": f"{value:.6g}", "unit": unit, "run": run}


def corner_rows(runs, corner):
    """Figures of the benches that run once at each corner."""
    rows = []
    run = read_run(runs / "supply" / corner, "supply", corner)
    for label, range_db in RANGES:
        rows.append(row("supply_current", corner, range_db, "ena high", figure(run, f"vdd_{label}_ua", corner), "uA", run.command))

    run = read_run(runs / "rejection" / corner, "rejection", corner)
    for label, range_db in RANGES:
        for key, condition in REJECTION_FREQUENCIES:
            rows.append(row("vdd_to_common", corner, range_db, condition,
                            figure(run, f"vdd_cm_{label}_{key}_db", corner), "dB", run.command))
            rows.append(row("input_to_common", corner, range_db, condition,
                            figure(run, f"input_cm_{label}_{key}_db", corner), "dB", run.command))

    run = read_run(runs / "output_impedance" / corner, "output_impedance", corner)
    for label, range_db in RANGES:
        for key, condition in IMPEDANCE_FREQUENCIES:
            rows.append(row("output_impedance", corner, range_db, condition,
                            figure(run, f"zout_{label}_{key}_ohm", corner), "ohm", run.command))

    run = read_run(runs / "step" / corner, "step", corner)
    rows.append(row("slew_rate", corner, "0", "rising", figure(run, "slew_rise_vus", corner), "V/us", run.command))
    rows.append(row("slew_rate", corner, "0", "falling", figure(run, "slew_fall_vus", corner), "V/us", run.command))
    rows.append(row("overload_recovery", corner, "12", "1 V differential input released",
                    figure(run, "recovery_ns", corner), "ns", run.command))

    run = read_run(runs / "load_margin" / corner, "load_margin", corner)
    rows.append(row("max_load", corner, "both", "pm_dm 45 deg", figure(run, "load_pf", corner), "pF", run.command))
    for label, range_db in RANGES:
        # a range whose margin stays above 45 degrees over the whole sweep prints no load
        if f"load_{label}_pf" in run.figures:
            rows.append(row("max_load", corner, range_db, "pm_dm 45 deg", run.figures[f"load_{label}_pf"], "pF", run.command))
    return rows


def sample_runs(folder, bench, corner, count):
    runs = [read_run(folder, bench, f"{corner}_sample_{sample}") for sample in range(1, count + 1)]
    extra = sorted(path.name for path in (folder / "spec" / bench).glob(f"{corner}_sample_*")
                   if path.name not in {f"{corner}_sample_{sample}" for sample in range(1, count + 1)})
    if extra:
        raise RecordError(f"{folder}: more samples than the {count} expected ({', '.join(extra)})")
    return runs


def worst_of(runs, name, where):
    return max(figure(run, name, where) for run in runs)


def sample_rows(runs, corner, count):
    """Worst of the mismatch samples, the largest value being the worst of each of these figures."""
    rows = []
    folder = runs / "rejection" / "samples"
    found = sample_runs(folder, "rejection", corner, count)
    command = found[0].command
    for label, range_db in RANGES:
        for key, condition in REJECTION_FREQUENCIES:
            for name, printed in (("vdd_to_differential", "vdd_dm"), ("input_to_differential", "input_dm")):
                value = worst_of(found, f"{printed}_{label}_{key}_db", folder)
                rows.append(row(name, corner, range_db, condition, value, "dB", command, count, "worst"))

    folder = runs / "hd2" / "samples"
    found = sample_runs(folder, "hd2", corner, count)
    for name in ("hd2", "hd3"):
        values = [figure(run, f"{name}_dbc", folder) for run in found]
        rows.append(row(name, corner, "12", "500 kHz, 1 Vppd out", max(values), "dBc", found[0].command, count, "worst"))
        rows.append(row(name, corner, "12", "500 kHz, 1 Vppd out", statistics.fmean(values), "dBc", found[0].command, count, "mean"))
    return rows


def spec_limit(config, root, name):
    """The bound of one row of the sign-off configuration or its includes."""
    try:
        parts = documents(config, root)
    except ConfigurationError as error:
        raise RecordError(str(error)) from None
    for _, data in parts:
        for spec in data.get("spec", []):
            if spec.get("name") == name:
                if "max" not in spec:
                    raise RecordError(f"{config}: row {name} has no maximum")
                return float(spec["max"])
    raise RecordError(f"{config}: no row {name}")


def common_span(points, gain_limit, hd3_limit, nominal):
    """The lowest and highest input common mode of the unbroken run of passing points around nominal, and for
    each end whether the sweep ended there with the point still passing."""
    points = sorted(points)
    passing = [gain_error <= gain_limit and hd3 <= hd3_limit for _, gain_error, hd3 in points]
    levels = [level for level, _, _ in points]
    near = [index for index, level in enumerate(levels) if abs(level - nominal) < 1e-9]
    if not near:
        raise RecordError(f"the sweep has no point at the nominal input common mode of {nominal:g} V")
    if not passing[near[0]]:
        raise RecordError(f"the point at the nominal input common mode of {nominal:g} V misses the limits")
    low = high = near[0]
    while low > 0 and passing[low - 1]:
        low -= 1
    while high < len(points) - 1 and passing[high + 1]:
        high += 1
    return levels[low], low == 0, levels[high], high == len(points) - 1


def common_rows(runs, corner, commons, gain_limit, hd3_limit):
    rows, points = [], []
    folder = runs / "common_range" / corner
    for common in commons:
        run = setting_run(folder, "common_range", corner, "common", common)
        where = f"{folder} common={common}"
        level = figure(run, "input_common_v", where)
        if abs(level - float(common)) > 1e-3:
            raise RecordError(f"{where}: the input sits at {level:.4g} V, so the setting did not reach the deck")
        gain_error, hd3 = figure(run, "gain_error_db", where), figure(run, "hd3_dbc", where)
        condition = f"input common mode {float(common):g} V"
        rows.append(row("common_range_gain_error", corner, "both", condition, gain_error, "dB", run.command))
        rows.append(row("common_range_hd3", corner, "12", condition, hd3, "dBc", run.command))
        points.append((float(common), gain_error, hd3))
    low, low_end, high, high_end = common_span(points, gain_limit, hd3_limit, NOMINAL_COMMON)
    test = f"gain error at most {gain_limit:g} dB and HD3 at most {hd3_limit:g} dBc"
    rows.append(row("common_range_low", corner, "both", test + (", end of the sweep" if low_end else ""), low, "V", run.command))
    rows.append(row("common_range_high", corner, "both", test + (", end of the sweep" if high_end else ""), high, "V", run.command))
    return rows


def tolerance_rows(runs, corner, name, values, printed, scale, unit, label):
    """Gain, bandwidth and HD3 at each setting of one parameter, checked against the setting that the run printed."""
    rows = []
    folder = runs / "tolerance" / name
    for text in values:
        run = setting_run(folder, "tolerance", corner, name, text)
        where = f"{folder} {name}={text}"
        setting = figure(run, printed, where)
        wanted = spice_value(text) * scale
        if abs(setting - wanted) > 1e-3 * abs(wanted):
            raise RecordError(f"{where}: the run printed {printed} = {setting:g}, not {wanted:g}")
        condition = f"{label} {setting:g} {unit}"
        for range_label, range_db in RANGES:
            rows.append(row("gain", corner, range_db, condition, figure(run, f"gain_{range_label}_db", where), "dB", run.command))
            rows.append(row("bandwidth", corner, range_db, condition, figure(run, f"bw_{range_label}_mhz", where), "MHz", run.command))
        rows.append(row("hd3", corner, "12", condition, figure(run, "hd3_dbc", where), "dBc", run.command))
    return rows


def spice_value(text):
    match = NUMBER.match(text)
    if not match:
        raise RecordError(f"setting {text!r} is not a number")
    return float(match.group(1)) * {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[match.group(2)]


def collect(args):
    runs, root = Path(args.runs), Path(args.root)
    gain_limit = spec_limit(args.config, root, args.gain_row)
    hd3_limit = spec_limit(args.config, root, args.hd3_row)
    rows = []
    for corner in args.corners:
        rows += corner_rows(runs, corner)
    rows += sample_rows(runs, args.sample_corner, args.samples)
    for corner in args.common_corners:
        rows += common_rows(runs, corner, args.commons, gain_limit, hd3_limit)
    rows += tolerance_rows(runs, args.sample_corner, "reference", args.references, "reference_ua", 1e6, "uA", "iref")
    rows += tolerance_rows(runs, args.sample_corner, "common_level", args.vcm_levels, "vcm_v", 1.0, "V", "vcm")
    write_stamped(args.csv, COLUMNS, rows, f"generated by {TARGET} at commit {revision(root)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the integrator's record from the runs of make integrator")
    parser.add_argument("--root", default=".")
    parser.add_argument("--runs", required=True, help="folder of the signoff sim output folders, one a bench and run")
    parser.add_argument("--config", required=True, help="sign-off configuration that holds the limits of the common-mode test")
    parser.add_argument("--gain-row", required=True, help="row that bounds the gain error")
    parser.add_argument("--hd3-row", required=True, help="row that bounds HD3")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--sample-corner", required=True, help="corner of the mismatch samples and the tolerance sweeps")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--common-corners", nargs="+", required=True)
    parser.add_argument("--commons", nargs="+", required=True, help="input common modes as make integrator passes them")
    parser.add_argument("--references", nargs="+", required=True)
    parser.add_argument("--vcm-levels", nargs="+", required=True)
    parser.add_argument("--csv", required=True)
    args = parser.parse_args(argv)
    try:
        collect(args)
    except (RecordError, RevisionError) as error:
        print(f"integrator: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
