import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pga import devices, model, post
from pga.measure import MeasurementError
from test_model import TYPICAL

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

FALL, DELAY, AVERAGE = 1e-6, 5e-6, 1e-6
OFF = ["off_current", "--fall", "1e-6", "--delay", "5e-6", "--average", "1e-6"]

EDGE, STOP = 2e-6, 6e-6
WAKE = ["wake_up", "--runs", "0db", "12db", "--edge", "2e-6", "--stop", "6e-6", "--settled", "0.5e-6",
        "--relative", "1e-3", "--band", "25e-3", "--output", "-0.5"]


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# supply current with ena low

def write_off(folder, level, running=1.1e-3, leakage=120e-9, edge=FALL):
    lines = ["time supply inputp inputn reference v(voutp) v(voutn)"]
    for time in np.arange(0, 7.001e-6, 10e-9):
        if time < edge:
            supply = running
        else:
            # the stopped bias decays within a microsecond to the leakage
            supply = leakage + (running - leakage) * np.exp(-(time - edge) / 0.2e-6)
        lines.append(f"{time:.6e} {supply:.6e} 2e-10 -3e-10 5e-10 0.5 0.5")
    (folder / f"off_current_{level}.txt").write_text("\n".join(lines) + "\n")


def test_off_current_reads_the_leakage_after_the_delay(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_off(tmp_path, 0, leakage=120e-9)
    write_off(tmp_path, 1, leakage=60e-9)
    assert post.main(OFF) == 0
    figures = printed(capsys)
    assert figures["vdd_0db_na"] == pytest.approx(120, rel=1e-3)
    assert figures["vdd_12db_na"] == pytest.approx(60, rel=1e-3)
    assert figures["vdd_na"] == pytest.approx(120, rel=1e-3)
    assert figures["input_0db_na"] == pytest.approx(0.3, rel=1e-3)
    assert figures["output_common_12db_v"] == pytest.approx(0.5)


def test_off_current_takes_the_worse_range_in_either_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_off(tmp_path, 0, leakage=60e-9)
    write_off(tmp_path, 1, leakage=120e-9)
    assert post.main(OFF) == 0
    assert printed(capsys)["vdd_na"] == pytest.approx(120, rel=1e-3)


@pytest.mark.parametrize("running, leakage", [(120e-9, 1.1e-3), (-1.1e-3, -120e-9)])
def test_off_current_refuses_a_rising_edge_or_a_current_of_the_wrong_sign(tmp_path, monkeypatch, running, leakage):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_off(tmp_path, 0, running=running, leakage=leakage)
    write_off(tmp_path, 1)
    assert post.main(OFF) == 1


def test_off_current_refuses_a_run_cut_short(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_off(tmp_path, 0)
    write_off(tmp_path, 1)
    path = tmp_path / "off_current_1.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:600]) + "\n")
    assert post.main(OFF) == 1


@pytest.mark.parametrize("case", ["empty.txt", "garbled.txt", "truncated.txt", None])
def test_off_current_refuses_a_missing_or_garbled_waveform(tmp_path, monkeypatch, case):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_off(tmp_path, 0)
    if case:
        shutil.copy(CASES / case, tmp_path / "off_current_1.txt")
    assert post.main(OFF) == 1


# wake-up

def write_wake(folder, name, tau=50e-9, peak=2.5e-3, rising=True):
    """Outputs at the input common mode before the edge, then settling to -0.5 V differential about 0.9 V.

    The differential output settles as a single pole, so it enters the 0.1 % band tau ln(1000) after the edge."""
    lines = ["time v(voutp) v(voutn) v(vcm) supply"]
    for time in np.arange(0, STOP + 0.5e-9, 1e-9):
        after = time - EDGE
        if (after >= 0) == rising:
            share = 1 - np.exp(-after / tau) if rising else 1.0
            differential = -0.5 * share
            common = 0.5 + 0.4 * (1 - np.exp(-after / 20e-9)) if rising else 0.9
            supply = 1.1e-3 + (peak - 1.1e-3) * np.exp(-((after - 100e-9) / 20e-9) ** 2) if rising else 1.1e-3
        else:
            differential, common, supply = 0.0, 0.5, 2e-9
        lines.append(f"{time:.9e} {common + differential / 2:.9e} {common - differential / 2:.9e} 0.9 {supply:.6e}")
    (folder / f"wake_up_{name}.txt").write_text("\n".join(lines) + "\n")


def test_wake_up_reads_a_single_pole_settling_and_the_peak(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wake(tmp_path, "0db", tau=50e-9, peak=2.5e-3)
    write_wake(tmp_path, "12db", tau=100e-9, peak=1.5e-3)
    assert post.main(WAKE) == 0
    figures = printed(capsys)
    assert figures["settle_0db_us"] == pytest.approx(50e-3 * np.log(1000), rel=0.01)
    assert figures["settle_12db_us"] == pytest.approx(100e-3 * np.log(1000), rel=0.01)
    assert figures["settle_us"] == pytest.approx(figures["settle_12db_us"])
    assert figures["peak_0db_ma"] == pytest.approx(2.5, rel=1e-3)
    assert figures["peak_ma"] == pytest.approx(2.5, rel=1e-3)


def test_wake_up_takes_the_worse_run_in_either_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wake(tmp_path, "0db", tau=100e-9, peak=1.5e-3)
    write_wake(tmp_path, "12db", tau=50e-9, peak=2.5e-3)
    assert post.main(WAKE) == 0
    figures = printed(capsys)
    assert figures["settle_us"] == pytest.approx(100e-3 * np.log(1000), rel=0.01)
    assert figures["peak_ma"] == pytest.approx(2.5, rel=1e-3)


def test_wake_up_refuses_a_falling_edge(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wake(tmp_path, "0db")
    write_wake(tmp_path, "12db", rising=False)
    assert post.main(WAKE) == 1


def rewrite_12db(folder, pattern, replacement):
    write_wake(folder, "0db")
    write_wake(folder, "12db")
    path = folder / "wake_up_12db.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + [re.sub(pattern, replacement, line) for line in lines[1:]]) + "\n")


def test_wake_up_refuses_outputs_that_never_stopped(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rewrite_12db(tmp_path, r"^(\S+) .*$", r"\1 6.5e-01 1.15e+00 0.9 1.1e-03")
    assert post.main(WAKE) == 1


def test_wake_up_refuses_a_supply_current_of_the_wrong_sign(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rewrite_12db(tmp_path, r" (\S+)$", r" -\1")
    assert post.main(WAKE) == 1


def test_wake_up_refuses_outputs_still_moving_at_the_end(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wake(tmp_path, "0db")
    write_wake(tmp_path, "12db", tau=1.5e-6)
    assert post.main(WAKE) == 1


@pytest.mark.parametrize("case", ["empty.txt", "garbled.txt", "truncated.txt", None])
def test_wake_up_refuses_a_missing_or_garbled_waveform(tmp_path, monkeypatch, case):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wake(tmp_path, "0db")
    if case:
        shutil.copy(CASES / case, tmp_path / "wake_up_12db.txt")
    assert post.main(WAKE) == 1


# ports

def test_every_deck_connects_ena():
    cells = devices.subcircuits(ROOT / "circuits")
    assert "ena" in cells["pga"].ports and "ena" in cells["pga_ota"].ports
    found = 0
    for path in sorted((ROOT / "benches").glob("*.sp")):
        for line in path.read_text().splitlines():
            words = line.split(";")[0].split()
            if words and words[0].lower().startswith("x") and words[-1] in ("pga", "pga_ota"):
                found += 1
                assert len(words) - 2 == len(cells[words[-1]].ports), f"{path.name}: {line}"
                assert words[1 + cells[words[-1]].ports.index("ena")] == "ena", f"{path.name}: {line}"
    assert found >= 16


def test_model_cards_keep_the_ports_of_the_core():
    assert model.PORTS.split() == devices.subcircuits(ROOT / "circuits")["pga_ota"].ports


# the compiled model with ena low

ENABLE_DECK = """* macromodel with its outputs held, ena high and low
.include card.spice
.param enable=1
vdd vdd 0 1.8
vss vss 0 0
iref 0 iref 10u
vcm vcm 0 0.9
vena ena 0 {1.8 * enable}
vxp xp 0 0.58
vxn xn 0 0.58
vholdp voutp 0 0.6
vholdn voutn 0 1.2
x1 xp xn voutp voutn voutp voutn vcm iref ena vdd vss pga_ota
.control
pre_osdi OSDI
foreach enable 1 0
  alterparam enable = $enable
  reset
  op
  print i(vdd) i(vholdp) i(vholdn) v(iref)
end
.endc
.end
"""


def test_model_with_ena_low_draws_nothing_and_leaves_only_its_sense_resistors(tmp_path):
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing (make model compiles it)")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    (tmp_path / "card.spice").write_text("\n".join(model.model_lines(TYPICAL)) + "\n")
    (tmp_path / "run.sp").write_text(ENABLE_DECK.replace("OSDI", str(model.OSDI)))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "rror" not in log and "unrecognized parameter" not in log, log
    values = [(line.split("=")[0].strip(), float(line.split("=")[1])) for line in log.splitlines()
              if re.match(r"^(i\(|v\()\w+\) = ", line)]
    assert len(values) == 8, log
    running, stopped = dict(values[:4]), dict(values[4:])
    # running, the model draws its supply current and drives the held outputs
    assert -running["i(vdd)"] == pytest.approx(TYPICAL.supply_current, rel=1e-3)
    assert abs(running["i(vholdp)"]) > 1e-5
    # stopped, nothing flows from vdd, only the sense resistors join the outputs, and the shunt holds iref near vss
    assert abs(stopped["i(vdd)"]) < 1e-12
    sensed = (1.2 - 0.6) / TYPICAL.sense_resistance
    assert stopped["i(vholdp)"] == pytest.approx(sensed, rel=1e-3) and stopped["i(vholdn)"] == pytest.approx(-sensed, rel=1e-3)
    assert 0 < stopped["v(iref)"] < 0.02
