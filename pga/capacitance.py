import argparse
import re
import sys
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnum])?f?$", re.IGNORECASE)


class CapacitanceError(ValueError):
    pass


def value(word):
    match = NUMBER.match(word)
    if match is None:
        raise CapacitanceError(f"{word} is not a capacitance")
    number, suffix = match.groups()
    scale = 1e6 if suffix and suffix.lower() == "meg" else SUFFIXES.get((suffix or "").lower(), 1.0)
    return float(number) * scale


def capacitances(path):
    """Wiring capacitance of every net and of every pair of nets, fF, from the capacitors of an extraction.

    A net takes the whole of every capacitor that touches it."""
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"{path}: no such netlist")
    totals, couplings, ended = {}, {}, False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            ended = True
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise CapacitanceError(f"{path}:{number}: a capacitor needs two nodes and a value: {line.strip()}")
        try:
            femtofarads = value(words[3]) * 1e15
        except CapacitanceError as error:
            raise CapacitanceError(f"{path}:{number}: {error}") from None
        if femtofarads < 0:
            raise CapacitanceError(f"{path}:{number}: negative capacitance")
        first, second = words[1], words[2]
        for node in (first, second):
            totals[node] = totals.get(node, 0.0) + femtofarads
        key = tuple(sorted((first, second)))
        couplings[key] = couplings.get(key, 0.0) + femtofarads
    if not totals:
        raise CapacitanceError(f"{path}: no capacitor in the netlist")
    if not ended:
        raise CapacitanceError(f"{path}: the netlist ends before its .ends")
    return totals, couplings


def coupling(couplings, first, second):
    return couplings.get(tuple(sorted((first, second))), 0.0)


def mismatch(first, second):
    """Difference of two wiring loads in fF and in percent of the larger, both given in fF."""
    difference = abs(first - second)
    larger = max(first, second)
    return difference, 100.0 * abs(first - second) / larger if larger > 0 else 0.0


def within(first, second, percent, femtofarads):
    difference, relative = mismatch(first, second)
    return difference <= femtofarads or relative <= percent


def wiring(path, pairs, couplings_of, percent, femtofarads, coupling_femtofarads):
    """Lines of the wiring report and the misses: each pair of nets within percent or femtofarads of each other,
    and the coupling of each pair to a third net within coupling_femtofarads."""
    totals, couplings = capacitances(path)
    named = {net for pair in pairs for net in pair} | {net for entry in couplings_of for net in entry}
    missing = sorted(net for net in named if net not in totals)
    if missing:
        raise CapacitanceError(f"{path}: no wiring on {', '.join(missing)}")
    lines, misses = [], []
    for first, second in pairs:
        difference, relative = mismatch(totals[first], totals[second])
        lines += [f"{first} = {totals[first]:.3f} fF", f"{second} = {totals[second]:.3f} fF",
                  f"difference = {difference:.3f} fF ({relative:.2f} %)"]
        if not within(totals[first], totals[second], percent, femtofarads):
            misses.append(f"{first} and {second} differ by {difference:.3f} fF ({relative:.2f} %), "
                          f"more than {percent:g} % and {femtofarads:g} fF")
    for first, second, other in couplings_of:
        loads = [coupling(couplings, net, other) for net in (first, second)]
        difference = abs(loads[0] - loads[1])
        lines += [f"{first} to {other} = {loads[0]:.3f} fF", f"{second} to {other} = {loads[1]:.3f} fF",
                  f"difference = {difference:.3f} fF"]
        if difference > coupling_femtofarads:
            misses.append(f"the couplings of {first} and {second} to {other} differ by {difference:.3f} fF, "
                          f"more than {coupling_femtofarads:g} fF")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance of matched pairs of nets in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--pair", nargs=2, action="append", required=True, metavar="NET")
    parser.add_argument("--percent", type=float, default=2.0)
    parser.add_argument("--femtofarads", type=float, default=1.0)
    parser.add_argument("--coupling", nargs=3, action="append", default=[], metavar=("NET", "MIRROR", "OTHER"),
                        help="the couplings of a pair to a third net, held to --coupling-femtofarads of each other")
    parser.add_argument("--coupling-femtofarads", type=float, default=0.2)
    args = parser.parse_args(argv)
    try:
        lines, misses = wiring(args.netlist, args.pair, args.coupling, args.percent, args.femtofarads,
                               args.coupling_femtofarads)
    except CapacitanceError as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for miss in misses:
        print(f"capacitance: missed: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
