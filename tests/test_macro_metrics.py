import klayout.db as db

from layout import pga_metrics


def strap_cell(path, pin=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pga")
    metal = layout.layer(71, 20)
    top.shapes(metal).insert(db.DBox(0, 0, 2, 100))
    top.shapes(metal).insert(db.DBox(2, 90, 22, 95))
    if pin:
        top.shapes(layout.layer(71, 16)).insert(db.DText("vdd", db.DTrans(db.DVector(1, 99.5))))
    layout.write(str(path))
    return path


def test_strap_counts_squares_from_the_pin_edge(tmp_path):
    layout, top = pga_metrics.load(strap_cell(tmp_path / "strap.gds"))
    (x, stub, down, across), = pga_metrics.supply_paths(layout, top, "vdd", top.dbbox())
    assert down == 3.75
    assert across == 4.0


def test_coverage_is_a_share_of_the_outline(tmp_path):
    layout, top = pga_metrics.load(strap_cell(tmp_path / "strap.gds"))
    assert round(pga_metrics.coverage(layout, top)["m4"], 3) == round(100 * 300 / (22 * 100), 3)


def test_missing_gds_fails(tmp_path, capsys):
    assert pga_metrics.main([str(tmp_path / "none.gds"), "--current", "1e-3"]) == 1
    assert "none.gds: no such file" in capsys.readouterr().err


def test_supply_without_a_strap_fails(tmp_path, capsys):
    assert pga_metrics.main([str(strap_cell(tmp_path / "bare.gds", pin=False)), "--current", "1e-3"]) == 1
    assert "no vdd strap reaches the core" in capsys.readouterr().err
