import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from pga.spice import kit_library, run_deck
from pga.waveform import read_columns

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8": ("p", [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0, 4.0]),
}
WIDTH = 10.0
VDS = 0.9
STEP = 0.01
COLUMNS = ["l", "vgs", "id", "gm", "gds", "vdsat", "gm_id", "id_w", "gm_gds"]


def sweep_deck(device, polarity, length, corner, temp, output):
    model = f"sky130_fd_pr__{device}"
    sign = 1 if polarity == "n" else -1
    diffusion = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    instance = f"m.xm.m{model}"
    return f"""* gm/id sweep {device} l={length}
.lib {kit_library()} {corner}
.temp {temp}
xm d g 0 0 {model} w={WIDTH} l={length} ad={diffusion} as={diffusion} pd={perimeter} ps={perimeter}
vd d 0 {sign * VDS}
vg g 0 0
.control
set num_threads=1
save @{instance}[id] @{instance}[gm] @{instance}[gds] @{instance}[vdsat]
dc vg 0 {sign * 1.8} {sign * STEP}
wrdata {output} @{instance}[id] @{instance}[gm] @{instance}[gds] @{instance}[vdsat]
.endc
.end
"""


def sweep(device, corner, temp, folder):
    polarity, lengths = DEVICES[device]
    rows = []
    for length in lengths:
        run = folder / f"{device}_{length}"
        output = run / "sweep.txt"
        run_deck(sweep_deck(device, polarity, length, corner, temp, output.name), run)
        columns = read_columns(output, 8)
        vgs = np.abs(columns[0])
        current = np.abs(columns[1])
        gm = np.abs(columns[3])
        gds = np.abs(columns[5])
        vdsat = np.abs(columns[7])
        keep = current > 1e-12
        for v, i, g, o, s in zip(vgs[keep], current[keep], gm[keep], gds[keep], vdsat[keep]):
            rows.append([length, v, i, g, o, s, g / i, i / WIDTH, g / o])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID, gds and Id/W tables from the kit")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("devices", nargs="*", default=list(DEVICES))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for device in args.devices:
        if device not in DEVICES:
            parser.error(f"unknown device {device}")
        rows = sweep(device, args.corner, args.temp, out / "runs")
        with open(out / f"{device}.csv", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(COLUMNS)
            writer.writerows(rows)
        print(f"{device}: {len(rows)} points in {out / (device + '.csv')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
