import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from pga.measure import MeasurementError

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def cells_without(text, cell, nets):
    """The extracted netlist with every wiring capacitor of cell that touches one of nets taken out."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if line.startswith(f".subckt {cell} ")), None)
    if start is None:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")
    end = next((i for i in range(start, len(lines)) if lines[i].startswith(".ends")), None)
    if end is None:
        raise MeasurementError(f"the subcircuit {cell} has no .ends")
    kept, removed = [], 0
    for index, line in enumerate(lines):
        fields = line.split()
        if start < index < end and fields and fields[0][0] in "Cc" and (fields[1] in nets or fields[2] in nets):
            if len(fields) != 4:
                raise MeasurementError(f"unexpected wiring capacitor: {line}")
            removed += 1
            continue
        kept.append(line)
    if removed == 0:
        raise MeasurementError(f"no wiring capacitor of {cell} touches {' '.join(sorted(nets))}")
    return "\n".join(kept) + "\n", removed


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise MeasurementError(f"unparsed line of the post: {line}")
        values[match.group(1)] = float(match.group(2))
    return values


def simulate(folder, bench):
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0:
        raise MeasurementError(f"ngspice failed in {folder}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    post = subprocess.run([sys.executable, "-m", "pga.post", bench], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    if post.returncode != 0:
        raise MeasurementError(f"the post of {bench} failed in {folder}:\n{post.stderr}")
    return figures(post.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin with one group of nets at a time freed of its wiring")
    parser.add_argument("run", type=Path, help="a signoff sim run folder of dm_loop or cm_loop (run.sp, cells.spice)")
    parser.add_argument("--bench", required=True, choices=["dm_loop", "cm_loop"])
    parser.add_argument("--cell", default="pga_ota")
    parser.add_argument("--groups", nargs="+", required=True, help="nets of one group joined by commas")
    parser.add_argument("--scratch", type=Path, required=True)
    args = parser.parse_args(argv)

    for name in ("run.sp", "cells.spice"):
        if not (args.run / name).is_file():
            parser.error(f"{args.run / name} is missing")
    original = (args.run / "cells.spice").read_text()

    try:
        rows = []
        for group in ["none"] + args.groups:
            folder = args.scratch / group.replace(",", "_")
            shutil.rmtree(folder, ignore_errors=True)
            shutil.copytree(args.run, folder, ignore=shutil.ignore_patterns("*.txt", "*.log"))
            removed = 0
            if group != "none":
                text, removed = cells_without(original, args.cell, set(group.split(",")))
                (folder / "cells.spice").write_text(text)
            values = simulate(folder, args.bench)
            rows.append((group, removed, values["pm_0db_deg"], values["pm_12db_deg"]))
    except MeasurementError as error:
        sys.exit(f"wiring_cost: {error}")

    base = rows[0]
    print(f"{'nets freed':32} {'capacitors':>10} {'pm 0 dB':>8} {'pm 12 dB':>9} {'won 0 dB':>9}")
    for group, removed, pm0, pm12 in rows:
        print(f"{group:32} {removed:10d} {pm0:8.2f} {pm12:9.2f} {pm0 - base[2]:9.2f}")


if __name__ == "__main__":
    main()
