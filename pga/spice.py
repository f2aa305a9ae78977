import os
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


def kit_file(*parts):
    """A file of the sky130A kit under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root, "sky130A", *parts)
    if not path.is_file():
        raise SimulationError(f"kit file not found: {path}")
    return path


def kit_library():
    return kit_file("libs.tech", "combined", "sky130.lib.spice")


def run_deck(deck, folder, name="run"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or "Error" in text or "error:" in text.lower():
        raise SimulationError(f"ngspice failed on {path}, see {log}")
    return text
