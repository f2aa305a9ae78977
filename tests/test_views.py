import re
import subprocess
from pathlib import Path

import pytest

from pga import views

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "lef" / "pga.lef"
SYMBOL = ROOT / "xschem" / "pga.sym"
STUB = ROOT / "verilog" / "pga.v"


def compare(lef=LEF, symbol=SYMBOL, stub=STUB):
    return views.main(["--circuits", str(ROOT / "circuits"), "--cell", "pga",
                       "--lef", str(lef), "--symbol", str(symbol), "--stub", str(stub)])


def renamed(tmp_path, source, old, new):
    copy = tmp_path / source.name
    text = source.read_text()
    changed = re.sub(rf"\b{old}\b", new, text)
    assert changed != text
    copy.write_text(changed)
    return copy


def test_views_agree():
    assert compare() == 0


@pytest.mark.parametrize("view", ["lef", "symbol", "stub"])
def test_renamed_pin_fails(tmp_path, view, capsys):
    source = {"lef": LEF, "symbol": SYMBOL, "stub": STUB}[view]
    assert compare(**{view: renamed(tmp_path, source, "ena", "enable")}) == 1
    assert "enable" in capsys.readouterr().out


def test_turned_direction_fails(tmp_path, capsys):
    symbol = tmp_path / "pga.sym"
    symbol.write_text(SYMBOL.read_text().replace("name=voutn dir=out", "name=voutn dir=in"))
    assert compare(symbol=symbol) == 1
    assert "voutn: directions differ" in capsys.readouterr().out


def test_swapped_order_fails(tmp_path):
    lines = STUB.read_text().splitlines()
    first = lines.index("    input  wire vinp,")
    lines[first], lines[first + 1] = "    input  wire vinn,", "    input  wire vinp,"
    stub = tmp_path / "pga.v"
    stub.write_text("\n".join(lines) + "\n")
    assert compare(stub=stub) == 1


@pytest.mark.parametrize("damage", ["missing", "empty", "truncated"])
def test_bad_lef_is_an_error(tmp_path, damage, capsys):
    lef = tmp_path / "pga.lef"
    if damage == "empty":
        lef.write_text("")
    elif damage == "truncated":
        text = LEF.read_text()
        lef.write_text(text[: text.index("END ena")])
    assert compare(lef=lef) == 2
    assert "views:" in capsys.readouterr().err


def test_unparsed_symbol_pin_is_an_error(tmp_path):
    symbol = tmp_path / "pga.sym"
    symbol.write_text(SYMBOL.read_text().replace("{name=iref dir=in}", "name=iref dir=in"))
    with pytest.raises(views.ViewError, match="unparsed pin line"):
        views.symbol_pins(symbol)


@pytest.mark.parametrize("power", [[], ["-DUSE_POWER_PINS"]])
def test_icarus_reads_the_stub(tmp_path, power):
    result = subprocess.run(["iverilog", "-g2012", *power, "-o", str(tmp_path / "stub.vvp"), str(STUB)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
