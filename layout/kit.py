import subprocess

import klayout.db as db

from pga.spice import SimulationError, kit_file

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "lvtn": (125, 44),
    "m1_label": (68, 5), "m2_label": (69, 5), "m3_label": (70, 5), "m4_label": (71, 5),
}


class LayoutError(ValueError):
    pass


def um(value):
    return int(round(value * 1000))


def generate(wanted, folder):
    """Runs the kit's Magic generators once in folder; wanted maps a cell name to its model and settings."""
    try:
        rcfile = kit_file("libs.tech", "magic", "sky130A.magicrc")
    except SimulationError as error:
        raise LayoutError(f"the kit's Magic generators cannot be found: {error}") from None
    lines = []
    for cell, (model, values) in wanted.items():
        pairs = " ".join(f"{key} {value}" for key, value in values.items())
        lines += [
            f"load {cell} -quiet",
            f"set parameters [sky130::{model}_defaults]",
            f"foreach {{key value}} {{{pairs}}} {{dict set parameters $key $value}}",
            f"sky130::{model}_draw $parameters",
            f"gds write {cell}.gds",
        ]
    script = "if {[catch {\n" + "\n".join(lines) + "\n} message]} {puts stderr $message; exit 1}\nquit -noprompt\n"
    (folder / "generate.tcl").write_text(script)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "generate.tcl"],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise LayoutError(f"magic failed: {done.stderr.strip() or done.stdout.strip()}")
    for cell in wanted:
        if not (folder / f"{cell}.gds").is_file():
            raise LayoutError(f"magic wrote no {cell}.gds")


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def boxes(layout, cell, layer):
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region(layout, cell, layer).each()]
