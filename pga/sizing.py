import argparse
import csv
import sys
from pathlib import Path

import numpy as np


class SizingError(ValueError):
    pass


def load_table(folder, device):
    path = Path(folder) / f"{device}.csv"
    if not path.is_file():
        raise SizingError(f"{path}: no gm/ID table (run make gmid)")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SizingError(f"{path}: the table is empty")
    try:
        return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}
    except (TypeError, ValueError) as error:
        raise SizingError(f"{path}: a row is not numeric ({error})") from None


def density(table, length, gm_id):
    """Id/W at the target gm/ID on the strong-inversion side of the curve, for one swept length."""
    rows = np.isclose(table["l"], length)
    if not np.any(rows):
        lengths = sorted(set(table["l"]))
        raise SizingError(f"length {length} um was not swept (lengths {lengths})")
    order = np.argsort(table["id_w"][rows])
    id_w = table["id_w"][rows][order]
    efficiency = table["gm_id"][rows][order]
    # above the current of peak gm/ID the curve falls monotonically
    strong = np.arange(id_w.size) >= np.argmax(efficiency)
    id_w, efficiency = id_w[strong], efficiency[strong]
    if not efficiency.min() <= gm_id <= efficiency.max():
        raise SizingError(f"gm/ID {gm_id} is outside {efficiency.min():.1f} to {efficiency.max():.1f} at L {length} um")
    return float(np.interp(gm_id, efficiency[::-1], id_w[::-1]))


# device, kit device, L (um), gm/ID (1/V), drain current (A), role
DESIGN = []


def size(folder, design=DESIGN):
    tables = {}
    rows = []
    for name, device, length, gm_id, current, role in design:
        if device not in tables:
            tables[device] = load_table(folder, device)
        width = current / density(tables[device], length, gm_id)
        rows.append((name, device, width, length, gm_id, current, role))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="device widths from the gm/ID tables")
    parser.add_argument("--tables", default="build/gmid")
    args = parser.parse_args(argv)
    try:
        rows = size(args.tables)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"{'device':<12} {'type':<14} {'W um':>8} {'L um':>6} {'gm/ID':>6} {'Id uA':>7}  role")
    for name, device, width, length, gm_id, current, role in rows:
        print(f"{name:<12} {device:<14} {width:8.2f} {length:6.2f} {gm_id:6.1f} {current * 1e6:7.1f}  {role}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
