import argparse
import csv
import sys
from pathlib import Path


class HalvingError(ValueError):
    pass


def figure(path, row, corner):
    path = Path(path)
    if not path.is_file():
        raise HalvingError(f"{path}: no values table")
    with open(path, newline="") as stream:
        values = [entry for entry in csv.DictReader(stream) if entry.get("row") == row and entry.get("where") == corner]
    if len(values) != 1:
        raise HalvingError(f"{path}: {len(values)} values of row {row} at {corner}, where one was expected")
    try:
        return float(values[0]["value"])
    except (TypeError, ValueError):
        raise HalvingError(f"{path}: the {row} value at {corner} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="hd3 drop when the output amplitude is halved")
    parser.add_argument("full", help="values.csv of the run at full amplitude")
    parser.add_argument("half", help="values.csv of the run at half amplitude")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--low", type=float, default=10.0, help="least drop in dB")
    parser.add_argument("--high", type=float, default=14.0, help="greatest drop in dB")
    args = parser.parse_args(argv)
    try:
        full = figure(args.full, "hd3", args.corner)
        half = figure(args.half, "hd3", f"{args.corner} scale=0.5")
    except HalvingError as error:
        print(f"halving: {error}", file=sys.stderr)
        return 1
    drop = full - half
    print(f"hd3 at 1 Vppd {full:.2f} dBc, at 0.5 Vppd {half:.2f} dBc, drop {drop:.2f} dB")
    if not args.low <= drop <= args.high:
        print(f"halving: the drop lies outside {args.low} to {args.high} dB, so the figure is not third-order distortion",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
