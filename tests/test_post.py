import pytest

from pga import post
from pga.measure import MeasurementError

LOAD = "@m.xdut.xota.xstage1.xctrl_{}{}.msky130_fd_pr__pfet_01v8_lvt"


def loads(counts):
    return {LOAD.format(side, unit): (0.2, 4e-6, 8.6) for side, count in counts.items() for unit in range(1, count + 1)}


def test_control_loads_add_up_per_side():
    points = loads({"p": 5, "n": 5})
    points["@m.xdut.xota.xstage1.xload_p.msky130_fd_pr__pfet_01v8"] = (0.2, 20e-6, 7.1)
    assert post.control_loads(points) == pytest.approx({"p": 20e-6, "n": 20e-6})


@pytest.mark.parametrize("counts", [{"p": 5, "n": 4}, {"p": 0, "n": 0}])
def test_uneven_or_missing_control_loads_fail(counts):
    with pytest.raises(MeasurementError):
        post.control_loads(loads(counts))


def test_operating_without_listing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["operating"]) == 1


def write_vocm(folder, differential):
    lines = ["time common differential sense_vds reference_vds"]
    for step in range(201):
        time = step * 1e-7
        level = differential[0] if time <= 10e-6 else differential[1]
        lines.append(f"{time:.6e} 2e-3 {level:.6e} 0.8 0.8")
    (folder / "vocm.txt").write_text("\n".join(lines) + "\n")


def test_vocm_refers_the_differential_offset_to_the_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_vocm(tmp_path, (-3e-3, 8e-3))
    assert post.main(["vocm", "--ends", "10e-6", "20e-6", "--average", "2e-6", "--gains", "1", "4"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["input_offset_0db_uv"]) == pytest.approx(-3000, rel=1e-3)
    assert float(printed["input_offset_12db_uv"]) == pytest.approx(2000, rel=1e-3)
    assert float(printed["output_offset_12db_mv"]) == pytest.approx(8, rel=1e-3)


def test_vocm_without_the_differential_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "vocm.txt").write_text("time common sense_vds reference_vds\n0 0 0.8 0.8\n1e-5 0 0.8 0.8\n")
    assert post.main(["vocm", "--ends", "10e-6", "20e-6", "--average", "2e-6", "--gains", "1", "4"]) == 1


def write_interface(folder, source, level, gain, bias):
    (folder / f"interface_op_{source}_{level}.txt").write_text(f"bias_p bias_n\n{bias:.6e} {bias:.6e}\n")
    (folder / f"interface_ac_{source}_{level}.txt").write_text(
        f"frequency gain gain input input\n1e4 {gain:.6e} 0 {2300 + 7500 * (1 - level):.6e} 0\n")


def test_interface_reads_gain_input_resistance_and_bias(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_interface(tmp_path, 200, 0, -1.0, 19.9e-6)
    write_interface(tmp_path, 200, 1, -4.0, -32e-6)
    assert post.main(["interface", "--sources", "200"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_12db_200ohm_db"]) == pytest.approx(12.041, abs=1e-3)
    assert float(printed["input_0db_200ohm_kohm"]) == pytest.approx(9.8)
    assert float(printed["bias_12db_200ohm_ua"]) == pytest.approx(32)


def test_interface_refuses_a_gain_that_is_not_inverted(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_interface(tmp_path, 200, 0, 1.0, 19.9e-6)
    write_interface(tmp_path, 200, 1, -4.0, 32e-6)
    assert post.main(["interface", "--sources", "200"]) == 1
