import subprocess
import sys
from pathlib import Path

from pga import devices

ROOT = Path(__file__).resolve().parents[1]


def test_feedback_netlist_is_its_generator_output(tmp_path):
    output = tmp_path / "pga_feedback.spice"
    subprocess.run([sys.executable, str(ROOT / "circuits" / "pga_feedback.py"), str(output)], check=True)
    assert output.read_text() == (ROOT / "circuits" / "pga_feedback.spice").read_text()


def test_operating_save_list_is_current(capsys):
    assert devices.main(["--circuits", str(ROOT / "circuits")]) == 0
    assert capsys.readouterr().out == (ROOT / "benches" / "operating_devices.spice").read_text()


def test_every_mos_has_junction_geometry():
    for path in sorted((ROOT / "circuits").glob("*.spice")):
        for line in path.read_text().splitlines():
            words = line.split(";")[0].split()
            if words and words[0].startswith("x") and any(word.startswith(devices.MOS) for word in words):
                keys = {word.split("=")[0] for word in words if "=" in word}
                assert {"ad", "as", "pd", "ps"} <= keys, f"{path.name}: {words[0]}"


def test_no_multiplier_on_any_instance():
    for path in sorted((ROOT / "circuits").glob("*.spice")):
        for line in path.read_text().splitlines():
            words = line.split(";")[0].split()
            assert not any(word.lower().startswith("m=") for word in words), f"{path.name}: {line}"


def test_unknown_cell_is_refused(tmp_path):
    (tmp_path / "top.spice").write_text(".subckt top a\nx1 a nokit_fet\n.ends top\n")
    assert devices.main(["--circuits", str(tmp_path), "--top", "top"]) == 1


def test_enable_devices_are_left_out_of_the_operating_point():
    saved = "\n".join(devices.transistors(devices.subcircuits(ROOT / "circuits"), "pga", "xdut"))
    assert "xstage2.xmnp" in saved
    assert not any(name in saved for name in ("xinv_", "xoff_", "xshunt_"))
