import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from pga.devices import NetlistError, subcircuits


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


# circuit file, instance, kit device, L (um), gm/ID (1/V), drain current (A), role
DESIGN = [
    ("pga_stage1", "xpair_p", "pfet_01v8_lvt", 0.35, 18.3, 50e-6, "input pair, high gm/ID for gm and noise; W set in simulation, where it runs at 0.5 V drain-source"),
    ("pga_stage1", "xtail", "pfet_01v8", 2.0, 7.9, 100e-6, "tail"),
    ("pga_stage1", "xsink_p", "nfet_01v8", 4.0, 7.8, 90e-6, "folding sink, low gm/ID and long L for noise"),
    ("pga_stage1", "xncas_p", "nfet_01v8", 1.0, 16.4, 40e-6, "nmos cascode"),
    ("pga_stage1", "xpcas_p", "pfet_01v8_lvt", 1.0, 10.9, 40e-6, "pmos cascode; W set in simulation with its source 0.46 V below vdd"),
    ("pga_stage1", "xload_p", "pfet_01v8", 1.0, 7.1, 20e-6, "fixed load"),
    ("pga_stage1", "xctrl_p1", "pfet_01v8_lvt", 0.5, 9.0, 4e-6, "controlled load unit"),
    ("pga_stage2", "xmnp", "nfet_01v8", 1.0, 7.5, 400e-6, "common-source device, gm2 near 3 mS"),
    ("pga_stage2", "xmpp", "pfet_01v8", 1.0, 7.2, 400e-6, "stage 2 load"),
    ("pga_cmfb", "xmsense1", "nfet_01v8_lvt", 0.5, 23.6, 4e-6, "error pair unit, weak inversion for gcm; W set in simulation with its source 0.37 V above vss"),
    ("pga_cmfb", "xmtail1", "nfet_01v8", 2.0, 11.6, 7.3e-6, "error pair tail unit; widened in simulation for its 0.37 V drain"),
    ("pga_cmfb", "xmcmfb1", "pfet_01v8_lvt", 0.5, 9.0, 4e-6, "error pair diode load, unit u"),
    ("pga_bias", "xmaster", "nfet_01v8", 4.0, 14.0, 10e-6, "iref master, in 4 um fingers shared with every pull"),
]


def circuit_width(cells, cell, instance):
    if cell not in cells:
        raise SizingError(f"no subcircuit {cell} in the circuits")
    for name, _, _, parameters in cells[cell].instances:
        if name == instance:
            if "w" not in parameters:
                raise SizingError(f"{cell}: {instance} has no w=")
            return float(parameters["w"])
    raise SizingError(f"{cell}: no instance {instance}")


def size(tables, circuits, design=DESIGN):
    try:
        cells = subcircuits(circuits)
    except NetlistError as error:
        raise SizingError(str(error)) from None
    loaded = {}
    rows = []
    for cell, instance, device, length, gm_id, current, role in design:
        if device not in loaded:
            loaded[device] = load_table(tables, device)
        width = current / density(loaded[device], length, gm_id)
        rows.append((f"{cell}.{instance}", device, width, circuit_width(cells, cell, instance),
                     length, gm_id, current, role))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="device widths from the gm/ID tables")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--circuits", default="circuits")
    args = parser.parse_args(argv)
    try:
        rows = size(args.tables, args.circuits)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"{'device':<22} {'type':<14} {'W table':>8} {'W drawn':>8} {'L':>5} {'gm/ID':>6} {'Id uA':>7}  role")
    for name, device, width, drawn, length, gm_id, current, role in rows:
        print(f"{name:<22} {device:<14} {width:8.2f} {drawn:8.2f} {length:5.2f} {gm_id:6.1f} {current * 1e6:7.1f}  {role}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
