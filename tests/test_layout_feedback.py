from pathlib import Path

import klayout.db as db
import pytest

from layout import pga_feedback
from pga.devices import subcircuits

ROOT = Path(__file__).resolve().parents[1]


def network():
    return pga_feedback.devices_of(subcircuits(ROOT / "circuits"))


def circuits_with(tmp_path, change):
    folder = tmp_path / "circuits"
    folder.mkdir()
    text = (ROOT / "circuits" / "pga_feedback.spice").read_text()
    (folder / "pga_feedback.spice").write_text(change(text))
    return folder


def test_drawn_network_has_its_ports_and_fits_its_area(tmp_path):
    out = tmp_path / "pga_feedback.gds"
    assert pga_feedback.main(["--circuits", str(ROOT / "circuits"), "--out", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("pga_feedback")
    labels = {shape.text.string for layer in layout.layer_indexes() for shape in top.shapes(layer).each()
              if shape.is_text()}
    assert labels == {"vinp", "vinn", "xp", "xn", "voutp", "voutn", "range", "vdd", "vss"}
    box = top.dbbox()
    assert box.width() * box.height() <= 6000


def test_strings_visit_every_unit_with_their_ends_where_the_channels_have_them():
    ports, devices = network()
    _, slots = pga_feedback.floorplan(devices)
    order = pga_feedback.walk(slots, "Rp")
    assert order[0] == (1, 2) and order[-1] == (0, 9) and len(order) == 9
    assert pga_feedback.channels_of(order)[0] == 1 and pga_feedback.channels_of(order)[-1] == 0
    links = pga_feedback.links(devices, slots, ports)
    assert (links["tapp"].channel, links["endp"].channel, links["tapn"].channel, links["endn"].channel) == (1, 0, 2, 1)
    assert links["voutp"].channel == links["feedbackp"].channel == 0


def test_each_side_keeps_its_centroids_together():
    _, devices = network()
    _, slots = pga_feedback.floorplan(devices)
    for first, second in pga_feedback.PAIRS.values():
        for axis in (0, 1):
            assert (sum(slot[axis] for slot in slots[first]) / len(slots[first])
                    == pytest.approx(sum(slot[axis] for slot in slots[second]) / len(slots[second])))


def test_rows_apart_from_their_centroids_fail(monkeypatch):
    _, devices = network()
    rows = list(pga_feedback.ROWS)
    rows[0] = rows[0].replace("D Fn Rn Fp", "D Fn Fp Rn")
    rows[1] = rows[1].replace("D Fp Rp Fn", "D Fn Rp Fp")
    monkeypatch.setattr(pga_feedback, "ROWS", rows)
    with pytest.raises(pga_feedback.LayoutError, match="centroids of Rp and Fp"):
        pga_feedback.floorplan(devices)


def test_unit_count_that_differs_from_the_rows_fails(tmp_path, capsys):
    folder = circuits_with(tmp_path, lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith("xrfp12 ")) + "\n")
    assert pga_feedback.main(["--circuits", str(folder), "--out", str(tmp_path / "x.gds")]) == 1
    assert "Fp has 12 units in the rows and 11 in the circuit" in capsys.readouterr().err


def test_wire_loads_are_not_drawn(tmp_path, capsys):
    folder = circuits_with(tmp_path, lambda text: text.replace(".ends", "cwirexp xp vss 10f\n.ends"))
    assert pga_feedback.main(["--circuits", str(folder), "--out", str(tmp_path / "x.gds")]) == 1
    assert "no way to draw cwirexp" in capsys.readouterr().err


def test_walk_that_leaves_units_out_fails(monkeypatch):
    _, devices = network()
    _, slots = pga_feedback.floorplan(devices)
    monkeypatch.setitem(pga_feedback.WALKS, "Fp", "0>1 1>")
    with pytest.raises(pga_feedback.LayoutError, match="leaves units out"):
        pga_feedback.walk(slots, "Fp")


def test_missing_circuits_fail(tmp_path, capsys):
    (tmp_path / "circuits").mkdir()
    assert pga_feedback.main(["--circuits", str(tmp_path / "circuits"), "--out", str(tmp_path / "x.gds")]) == 1
    assert "no .subckt pga_feedback" in capsys.readouterr().err
