import argparse
import json
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from pga.devices import NetlistError, subcircuits

DIRECTIONS = {"input": "input", "output": "output", "inout": "inout", "in": "input", "out": "output"}
SYMBOL_PIN = re.compile(r"^B 5 (\S+ ){4}\{(?P<attributes>[^}]*)\}\s*$")


class ViewError(ValueError):
    pass


def require_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no {what}")
    if not path.read_text().strip():
        raise ViewError(f"{path}: the {what} is empty")
    return path


def direction(word, where):
    try:
        return DIRECTIONS[word.lower()]
    except KeyError:
        raise ViewError(f"{where}: unknown direction {word}") from None


def subcircuit_pins(folder, cell):
    try:
        found = subcircuits(folder)
    except NetlistError as error:
        raise ViewError(str(error)) from None
    if cell not in found:
        raise ViewError(f"{folder}: no .subckt {cell}")
    return [(port, None) for port in found[cell].ports]


@dataclass
class LefPin:
    name: str
    direction: str = None
    use: str = None
    antenna_gate: float = None
    shapes: list = field(default_factory=list)   # (layer, x0, y0, x1, y1) in the macro's frame


@dataclass
class LefMacro:
    name: str
    origin: tuple = None
    size: tuple = None
    pins: list = field(default_factory=list)


def lef_macro(path, cell):
    path = require_file(path, "LEF")
    macro, pin, layer, inside = None, None, None, False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        try:
            if words[0] == "MACRO":
                inside = words[1] == cell
                if inside:
                    macro = LefMacro(cell)
            elif not inside:
                continue
            elif words[0] == "ORIGIN":
                macro.origin = (float(words[1]), float(words[2]))
            elif words[0] == "SIZE":
                macro.size = (float(words[1]), float(words[3]))
            elif words[0] == "PIN":
                pin = LefPin(words[1])
            elif pin is not None and words[0] == "DIRECTION":
                pin.direction = direction(words[1], where)
            elif pin is not None and words[0] == "USE":
                pin.use = words[1].lower()
            elif pin is not None and words[0] == "ANTENNAGATEAREA":
                pin.antenna_gate = float(words[1])
            elif pin is not None and words[0] == "LAYER":
                layer = words[1]
            elif pin is not None and words[0] == "RECT":
                if layer is None:
                    raise ViewError(f"{where}: a RECT before any LAYER")
                pin.shapes.append((layer, *map(float, words[1:5])))
            elif pin is not None and words == ["END", pin.name]:
                if pin.direction is None:
                    raise ViewError(f"{where}: pin {pin.name} has no DIRECTION")
                if not pin.shapes:
                    raise ViewError(f"{where}: pin {pin.name} has no shape")
                macro.pins.append(pin)
                pin, layer = None, None
            elif words == ["END", cell]:
                if pin is not None:
                    raise ViewError(f"{where}: pin {pin.name} has no END")
                if macro.size is None or macro.origin is None:
                    raise ViewError(f"{where}: MACRO {cell} has no SIZE or ORIGIN")
                return macro
        except (IndexError, ValueError):
            raise ViewError(f"{where}: unparsed line: {line.strip()}") from None
    raise ViewError(f"{path}: no complete MACRO {cell}")


def lef_pins(path, cell):
    return [(pin.name, pin.direction) for pin in lef_macro(path, cell).pins]


def symbol_pins(path):
    path = require_file(path, "symbol")
    pins = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith("B 5 "):
            continue
        match = SYMBOL_PIN.match(line)
        if match is None:
            raise ViewError(f"{path}:{number}: unparsed pin line: {line}")
        attributes = dict(re.findall(r"(\w+)=(\S+)", match["attributes"]))
        if "name" not in attributes or "dir" not in attributes:
            raise ViewError(f"{path}:{number}: a pin needs name and dir")
        pins.append((attributes["name"], direction(attributes["dir"], f"{path}:{number}")))
    if not pins:
        raise ViewError(f"{path}: no pins")
    return pins


def netlisted_symbol_pins(path, cell):
    """The pin order that xschem itself writes for the symbol."""
    path = require_file(path, "symbol").resolve()
    if path.stem != cell:
        raise ViewError(f"{path}: xschem names a symbol by its file, so it must be {cell}.sym")
    with tempfile.TemporaryDirectory() as folder:
        schematic = Path(folder) / "top.sch"
        schematic.write_text("v {xschem version=3.4.4 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                             f"C {{{path}}} 0 0 0 0 {{name=x1}}\n")
        result = run(["xschem", "--no_x", "-q", "-n", "-s", "-o", folder, str(schematic)])
        netlist = Path(folder) / "top.spice"
        if not netlist.is_file():
            raise ViewError(f"xschem wrote no netlist for {path}: {result.stderr.strip()}")
        for line in netlist.read_text().splitlines():
            words = line.split()
            if words[:2] == [".subckt", cell]:
                return words[2:]
    raise ViewError(f"xschem's netlist of {path} has no .subckt {cell}")


def stub_pins(path, cell, power=True):
    path = require_file(path, "Verilog stub")
    define = ["-DUSE_POWER_PINS"] if power else []
    with tempfile.TemporaryDirectory() as folder:
        written = Path(folder) / "stub.json"
        script = f"read_verilog {' '.join(define)} {path}; hierarchy -top {cell}; write_json {written}"
        result = run(["yosys", "-q", "-p", script])
        if result.returncode != 0:
            raise ViewError(f"yosys could not read {path}: {result.stderr.strip() or result.stdout.strip()}")
        module = json.loads(written.read_text())["modules"].get(cell)
    if module is None:
        raise ViewError(f"{path}: no module {cell}")
    if "blackbox" not in module["attributes"]:
        raise ViewError(f"{path}: module {cell} is not a black box")
    return [(name, direction(port["direction"], str(path))) for name, port in module["ports"].items()]


def run(command):
    try:
        return subprocess.run(command, capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise ViewError(f"{command[0]} is not installed") from None


def disagreements(reference, views):
    """Every pin of a view that differs from the subcircuit in name, order or direction."""
    misses = []
    names = [name for name, _ in reference]
    directions = {}
    for view, pins in views.items():
        if [name for name, _ in pins] != names:
            misses.append(f"{view}: pins {' '.join(name for name, _ in pins)} against the subcircuit's {' '.join(names)}")
        for name, pin_direction in pins:
            if pin_direction is not None:
                directions.setdefault(name, {})[view] = pin_direction
    for name, seen in directions.items():
        if len(set(seen.values())) > 1:
            misses.append(f"{name}: directions differ ({', '.join(f'{view} {value}' for view, value in seen.items())})")
    return misses


def views_of(arguments):
    stub = stub_pins(arguments.stub, arguments.cell)
    signals = stub_pins(arguments.stub, arguments.cell, power=False)
    return {
        "LEF": lef_pins(arguments.lef, arguments.cell),
        "symbol": symbol_pins(arguments.symbol),
        "xschem netlist": [(name, None) for name in netlisted_symbol_pins(arguments.symbol, arguments.cell)],
        "stub": stub,
        "stub without USE_POWER_PINS": signals + [pin for pin in stub if pin not in signals],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the pins of the subcircuit, LEF, symbol and Verilog stub")
    parser.add_argument("--circuits", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lef", required=True)
    parser.add_argument("--symbol", required=True)
    parser.add_argument("--stub", required=True)
    arguments = parser.parse_args(argv)
    try:
        reference = subcircuit_pins(arguments.circuits, arguments.cell)
        misses = disagreements(reference, views_of(arguments))
    except ViewError as error:
        print(f"views: {error}", file=sys.stderr)
        return 2
    for miss in misses:
        print(f"views: {miss}")
    if misses:
        return 1
    print(f"views: the subcircuit, LEF, symbol and stub of {arguments.cell} have the same {len(reference)} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
