import argparse
import sys
from pathlib import Path

from pga.capacitance import CapacitanceError, capacitances, mismatch, within

GROUND = "vss"


class WiringError(ValueError):
    pass


def header(path):
    """Name and ports of the first .subckt of a netlist."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 3:
                raise WiringError(f"{path}: a .subckt line with no ports")
            return words[1], words[2:]
    raise WiringError(f"{path}: no .subckt line")


def instances(path, top):
    """Each instance of top in a circuit file: its cell and the nets on its ports."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such circuit file")
    found, inside, ended = {}, False, False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1:2] == [top]
        elif keyword == ".ends" and inside:
            inside, ended = False, True
        elif inside and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise WiringError(f"{path}:{number}: an instance with no cell: {line.strip()}")
            found[words[0]] = (nodes[-1], nodes[:-1])
    if not ended:
        raise WiringError(f"{path}: no whole .subckt {top}")
    return found


def leaf_maps(circuit, leaves):
    """For each leaf netlist, a function from its net names to the macro's."""
    placed = {cell: (instance, nets) for instance, (cell, nets) in instances(circuit, "pga").items()}
    maps = {}
    for cell, path in leaves.items():
        name, ports = header(path)
        if name != cell:
            raise WiringError(f"{path}: the netlist is of {name}, where {cell} was expected")
        if cell not in placed:
            raise WiringError(f"{circuit}: pga has no instance of {cell}")
        instance, nets = placed[cell]
        if len(nets) != len(ports):
            raise WiringError(f"{circuit}: {instance} has {len(nets)} nets and {path} {len(ports)} ports")
        outer = dict(zip(ports, nets))
        maps[cell] = lambda net, outer=outer, instance=instance: outer.get(net, f"{instance}_{net}")
    return maps


def differences(args):
    """Capacitance of each pair of the macro's nets less what the leaves hold between the same nets, fF,
    and the macro's totals."""
    macro, circuit = args.macro, args.circuit
    leaves = {"pga_ota": args.core, "pga_feedback": args.network}
    totals, couplings = capacitances(macro)
    within_leaves = {}
    for cell, rename in leaf_maps(circuit, leaves).items():
        _, found = capacitances(leaves[cell])
        for (first, second), value in found.items():
            pair = tuple(sorted((rename(first), rename(second))))
            if pair[0] != pair[1]:
                within_leaves[pair] = within_leaves.get(pair, 0.0) + value
    pairs = set(couplings) | set(within_leaves)
    return {pair: couplings.get(pair, 0.0) - within_leaves.get(pair, 0.0) for pair in pairs}, totals


def wiring_of(net, difference):
    return sum(value for pair, value in difference.items() if net in pair)


def lumped(difference, ports, floor, tolerance):
    """Capacitors to write: a ground term for each port net and the couplings between port nets at or above floor.
    Smaller couplings and those to other nets are added to the ground term of each port net that they touch, so a
    small negative difference there is summed, not dropped. A coupling between port nets or a ground term below
    -tolerance is an error."""
    grounds, kept, errors = {net: 0.0 for net in ports if net != GROUND}, {}, []
    for (first, second), value in sorted(difference.items()):
        inner = [net for net in (first, second) if net in grounds]
        if not inner:
            continue
        if len(inner) == 2 and value < -tolerance:
            errors.append(f"{first} to {second} is {value:.3f} fF, below -{tolerance:g} fF")
            continue
        if len(inner) == 2 and value >= floor:
            kept[(first, second)] = value
            continue
        for net in inner:
            grounds[net] += value
    for net, value in grounds.items():
        if value < -tolerance:
            errors.append(f"{net} to {GROUND} is {value:.3f} fF, below -{tolerance:g} fF")
    if errors:
        raise WiringError("negative wiring: " + "; ".join(errors))
    return grounds, kept


def write(args):
    difference, totals = differences(args)
    _, ports = header(args.network)
    missing = sorted(net for net in ports if net not in totals)
    if missing:
        raise WiringError(f"{args.macro}: no net {', '.join(missing)}")
    grounds, kept = lumped(difference, ports, args.floor, args.tolerance)
    _, macro_ports = header(args.macro)
    core_only = [net for net in macro_ports if net not in ports]

    lines = [
        "* generated by make macro-wiring (python3 -m pga.wiring write); do not edit",
        "* wiring between the blocks of the drawn macro pga: its extraction less those of pga_ota and pga_feedback,",
        "* for lines inside the extracted subcircuit pga_feedback, on its port nets",
        f"* couplings under {args.floor:g} fF and those to nets that pga_feedback does not have are lumped to {GROUND}",
        f"* {', '.join(core_only)} are nets of the core alone and are left out: "
        + ", ".join(f"{net} {wiring_of(net, difference):.2f} fF" for net in core_only),
    ]
    omitted = [net for net, value in grounds.items() if value < 0]
    if omitted:
        lines.append(f"* left out as negative within {args.tolerance:g} fF: "
                     + ", ".join(f"{net} {grounds[net]:.3f} fF" for net in omitted))
    for net in ports:
        if net in grounds and grounds[net] > 0:
            lines.append(f"Ctop_{net} {net} {GROUND} {grounds[net]:.4f}f")
    for (first, second), value in sorted(kept.items()):
        lines.append(f"Ctop_{first}_{second} {first} {second} {value:.4f}f")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    for net in ports:
        print(f"{net} = {wiring_of(net, difference):.3f} fF between the blocks")
    return 0


def check(args):
    difference, totals = differences(args)
    named = sorted({net for pair in args.pair for net in pair} | set(args.budget_nets))
    missing = [net for net in named if net not in totals]
    if missing:
        raise WiringError(f"{args.macro}: no net {', '.join(missing)}")
    misses = []
    for net in args.budget_nets:
        value = wiring_of(net, difference)
        print(f"{net} = {value:.3f} fF between the blocks")
        if value > args.budget:
            misses.append(f"{net} has {value:.3f} fF between the blocks, more than {args.budget:g} fF")
    for first, second in args.pair:
        gap, relative = mismatch(totals[first], totals[second])
        print(f"{first} = {totals[first]:.3f} fF, {second} = {totals[second]:.3f} fF, "
              f"difference {gap:.3f} fF ({relative:.2f} %)")
        if not within(totals[first], totals[second], args.percent, args.femtofarads):
            misses.append(f"{first} and {second} differ by {gap:.3f} fF ({relative:.2f} %), "
                          f"more than {args.percent:g} % and {args.femtofarads:g} fF")
    for miss in misses:
        print(f"wiring: missed: {miss}", file=sys.stderr)
    return 1 if misses else 0


def attach(args):
    """The network's extraction with the wiring between the blocks inside it, for signoff/pga.toml."""
    name, ports = header(args.network)
    wiring = Path(args.wiring)
    if not wiring.is_file():
        raise WiringError(f"{wiring}: no such wiring file")
    added = []
    for number, line in enumerate(wiring.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) != 4 or not words[0].lower().startswith("c") or not words[3].endswith("f"):
            raise WiringError(f"{wiring}:{number}: not a capacitor in fF: {line.strip()}")
        unknown = [net for net in words[1:3] if net not in ports]
        if unknown:
            raise WiringError(f"{wiring}:{number}: {', '.join(unknown)} is not a port of {name}")
        added.append(line)
    if not added:
        raise WiringError(f"{wiring}: no capacitors")

    lines = Path(args.network).read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.split()[:1] == [".ends"]]
    if len(ends) != 1:
        raise WiringError(f"{args.network}: {len(ends)} .ends lines, one expected")
    lines[ends[0]:ends[0]] = [f"* wiring between the blocks of the macro, from {wiring}"] + added
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wiring: {len(added)} capacitors of {wiring} added to {name} in {args.out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring between the blocks of the drawn macro, from its extraction "
                                                 "less the extractions of its two leaves")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("write", "check"):
        command = commands.add_parser(name)
        command.add_argument("--macro", required=True)
        command.add_argument("--core", required=True)
        command.add_argument("--network", required=True)
        command.add_argument("--circuit", required=True, help="the circuit file of pga")
    commands.choices["write"].add_argument("--out", required=True)
    commands.choices["write"].add_argument("--floor", type=float, default=0.05)
    commands.choices["write"].add_argument("--tolerance", type=float, default=0.2,
                                           help="largest negative difference, fF, that is taken as extraction noise")
    attached = commands.add_parser("attach")
    attached.add_argument("--network", required=True, help="the network's extraction")
    attached.add_argument("--wiring", required=True)
    attached.add_argument("--out", required=True)
    checked = commands.choices["check"]
    checked.add_argument("--budget", type=float, default=15.0)
    checked.add_argument("--budget-nets", nargs="+", default=["xp", "xn"])
    checked.add_argument("--pair", nargs=2, action="append", default=[], metavar="NET")
    checked.add_argument("--percent", type=float, default=2.0)
    checked.add_argument("--femtofarads", type=float, default=1.0)
    args = parser.parse_args(argv)
    try:
        return {"write": write, "check": check, "attach": attach}[args.command](args)
    except (WiringError, CapacitanceError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
