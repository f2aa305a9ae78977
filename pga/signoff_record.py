import argparse
import csv
import hashlib
import json
import math
import re
import sys
from pathlib import Path

from pga.revision import RevisionError, revision, write_stamped

TARGET = "make signoff-record"
VALUE_COLUMNS = ["config", "bench", "where", "name", "value", "unit", "netlist"]
RUN_COLUMNS = ["config", "verdict", "figure", "value"]
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# the logs that hold what a bench printed: its post script, its command, or the deck itself
LOGS = ("post.log", "command.log", "run.log")


class RecordError(ValueError):
    pass


def load_report(path, root):
    """The verdict and figures of a whole run, which must have read the checkout's files as they are now."""
    if not path.is_file():
        raise RecordError(f"{path}: no report (a whole signoff run writes it)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    if not isinstance(data, dict) or not {"verdict", "figures", "inputs"} <= data.keys():
        raise RecordError(f"{path}: no verdict, figures or inputs in the report")
    changed = [name for name, digest in data["inputs"].items()
               if not (root / name).is_file() or hashlib.sha256((root / name).read_bytes()).hexdigest() != digest]
    if changed:
        raise RecordError(f"{path}: the run is older than the checkout, whose {', '.join(changed)} changed since")
    return data


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text!r} is not finite")
    return value


def row_values(path, config):
    """The rows of values.csv, where a blank value is a point that the run gave no figure for."""
    if not path.is_file():
        raise RecordError(f"{path}: no values table")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        wanted = ["row", "where", "value", "unit", "netlist"]
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in wanted):
            raise RecordError(f"{path}: the header is not {','.join(wanted)}")
        rows = []
        for line, entry in enumerate(reader, start=2):
            if None in entry.values() or not entry["row"] or not entry["where"]:
                raise RecordError(f"{path}:{line}: a field is missing")
            if entry["value"] != "":
                finite(entry["value"], f"{path}:{line}")
            rows.append({"config": config, "bench": "row", "where": entry["where"], "name": entry["row"],
                         "value": entry["value"], "unit": entry["unit"], "netlist": entry["netlist"]})
    if not rows:
        raise RecordError(f"{path}: the values table has no rows")
    return rows


def printed_values(folder, config):
    """Every figure that a bench printed as name = number, from each run folder of the whole run."""
    rows = []
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            for log in LOGS:
                path = run / log
                if not path.is_file():
                    continue
                for line in path.read_text(errors="replace").splitlines():
                    match = PRINTED.match(line)
                    if match:
                        finite(match.group(2), f"{path}")
                        rows.append({"config": config, "bench": bench.name, "where": run.name.replace("_sample_", " sample "),
                                     "name": match.group(1), "value": match.group(2), "unit": "", "netlist": ""})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="a stamped record of the figures of whole sign-off runs")
    parser.add_argument("--root", default=".")
    parser.add_argument("--runs", default="build/signoff", help="folder of the whole runs, one folder a configuration")
    parser.add_argument("--configs", nargs="+", required=True, help="names of the configurations, as their run folders")
    parser.add_argument("--values", required=True, help="record of every row value and printed figure")
    parser.add_argument("--verdicts", required=True, help="record of the verdict and figures of each run")
    args = parser.parse_args(argv)
    root = Path(args.root)
    try:
        values, verdicts = [], []
        for config in args.configs:
            folder = root / args.runs / config
            report = load_report(folder / "report.json", root)
            spec = folder / "spec"
            values += row_values(spec / "values.csv", config)
            values += printed_values(spec, config)
            verdicts.append({"config": config, "verdict": report["verdict"], "figure": "", "value": ""})
            for name, value in sorted(report["figures"].items()):
                if isinstance(value, (int, float)) and not isinstance(value, bool):
                    verdicts.append({"config": config, "verdict": report["verdict"], "figure": name, "value": f"{value:.6g}"})
        stamp = f"generated by {TARGET} from whole sign-off runs at commit {revision(root)}"
    except (RecordError, RevisionError, OSError) as error:
        print(f"signoff-record: {error}", file=sys.stderr)
        return 1
    write_stamped(root / args.values, VALUE_COLUMNS, values, stamp)
    write_stamped(root / args.verdicts, RUN_COLUMNS, verdicts, stamp)
    return 0


if __name__ == "__main__":
    sys.exit(main())
