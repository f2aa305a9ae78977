import klayout.db as db

from layout import pga


def empty_leaf(path, name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def test_missing_leaf_fails(tmp_path, capsys):
    network = empty_leaf(tmp_path / "network.gds", "pga_feedback")
    assert pga.main(["--core", str(tmp_path / "none.gds"), "--network", str(network),
                     "--out", str(tmp_path / "pga.gds")]) == 1
    assert "none.gds: no such file" in capsys.readouterr().err


def test_leaf_without_its_cell_fails(tmp_path, capsys):
    core = empty_leaf(tmp_path / "core.gds", "other")
    network = empty_leaf(tmp_path / "network.gds", "pga_feedback")
    assert pga.main(["--core", str(core), "--network", str(network), "--out", str(tmp_path / "pga.gds")]) == 1
    assert "holds no cell pga_ota" in capsys.readouterr().err


def test_point_off_the_metal_of_a_leaf_fails(tmp_path, capsys):
    core = empty_leaf(tmp_path / "core.gds", "pga_ota")
    network = empty_leaf(tmp_path / "network.gds", "pga_feedback")
    assert pga.main(["--core", str(core), "--network", str(network), "--out", str(tmp_path / "pga.gds")]) == 1
    assert "the network has no m2 at (-11.0, 7.445) for xp" in capsys.readouterr().err
    assert not (tmp_path / "pga.gds").exists()


def test_runs_are_mirror_images():
    runs = {net: x for net, x, _ in pga.RUNS}
    assert all(runs[pga.mirror(net)] == -x for net, x in runs.items())
