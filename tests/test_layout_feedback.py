from pathlib import Path

import klayout.db as db
import pytest

from layout import kit, pga_feedback
from pga.devices import subcircuits

ROOT = Path(__file__).resolve().parents[1]


def network():
    return kit.devices_of(subcircuits(ROOT / "circuits"), "pga_feedback")


def circuits_with(tmp_path, change):
    folder = tmp_path / "circuits"
    folder.mkdir()
    text = (ROOT / "circuits" / "pga_feedback.spice").read_text()
    (folder / "pga_feedback.spice").write_text(change(text))
    return folder


def test_drawn_network_has_its_ports_and_fits_under_the_core(tmp_path):
    out = tmp_path / "pga_feedback.gds"
    assert pga_feedback.main(["--circuits", str(ROOT / "circuits"), "--out", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("pga_feedback")
    labels = {shape.text.string for layer in layout.layer_indexes() for shape in top.shapes(layer).each()
              if shape.is_text()}
    assert labels == {"vinp", "vinn", "xp", "xn", "voutp", "voutn", "range", "vdd", "vss"}
    box = top.dbbox()
    assert box.width() <= 119.6
    assert box.width() * box.height() <= 4600


def test_every_string_is_centred_on_the_array_and_visits_each_unit_once():
    _, devices = network()
    slots = pga_feedback.floorplan(devices)
    runs = pga_feedback.strings(slots)
    assert runs["Rp"][0] == "tapp" and runs["Rn"][0] == "tapn"
    assert [slot for _, run in runs["Hp"][1] for slot in run] == [(2, 8), (0, -8)]
    assert [slot for _, run in runs["Hn"][1] for slot in run] == [(2, -8), (0, 8)]
    for side in ("Rp", "Rn", "Fp", "Fn"):
        taken = [slot for _, run in runs[side][1] for slot in run]
        assert len(taken) == len(set(taken)) == sum(1 for name in slots.values() if name == side)


def test_string_off_the_middle_of_the_array_fails(monkeypatch):
    _, devices = network()
    rows = list(pga_feedback.ROWS)
    rows[1] = "D D  Fn Fp Fp Fn Rp Rn Rp D Rn Rp Rn Fp Fn Fn Fp D  D"
    monkeypatch.setattr(pga_feedback, "ROWS", rows)
    with pytest.raises(pga_feedback.LayoutError, match="centroid of Rp"):
        pga_feedback.floorplan(devices)


def test_row_that_is_not_its_own_mirror_image_fails(monkeypatch):
    _, devices = network()
    rows = list(pga_feedback.ROWS)
    rows[0] = rows[0].replace("Fn Fp Fp Fn Rn", "Fp Fn Fp Fn Rn", 1)
    monkeypatch.setattr(pga_feedback, "ROWS", rows)
    with pytest.raises(pga_feedback.LayoutError, match="row 0 is not its own mirror image"):
        pga_feedback.floorplan(devices)


def test_path_that_leaves_a_column_out_fails(monkeypatch):
    _, devices = network()
    slots = pga_feedback.floorplan(devices)
    monkeypatch.setitem(pga_feedback.STRINGS, "Fp", ("voutp", "-5^ 4v 7^"))
    with pytest.raises(pga_feedback.LayoutError, match="columns of Fp do not visit each of its units once"):
        pga_feedback.strings(slots)


@pytest.mark.parametrize("lines, message", [
    (["tapp | endn"], "is not its own mirror image"),
    (["Fp.1", "tapp | tapn", "Fn.1"], "Fp.1 has no mirror on the next track"),
])
def test_track_list_out_of_mirror_order_fails(lines, message):
    tracks = kit.Tracks(pga_feedback.TRACK, pga_feedback.mirror)
    with pytest.raises(kit.LayoutError, match=message):
        tracks.channel(3, lines, 0.0)


def test_nets_that_meet_on_a_track_fail():
    tracks = kit.Tracks(pga_feedback.TRACK, pga_feedback.mirror)
    tracks.channel(0, ["tapp | tapn"], 0.0)
    tracks.reach(0, "tapp", -3.0)
    tracks.reach(0, "tapp", 0.5)
    tracks.reach(0, "tapn", 0.4)
    with pytest.raises(pga_feedback.LayoutError, match="tapp and tapn meet on track 0 of channel 0"):
        tracks.draw(None)


def test_unit_count_that_differs_from_the_rows_fails(tmp_path, capsys):
    folder = circuits_with(tmp_path, lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith("xrfp12 ")) + "\n")
    assert pga_feedback.main(["--circuits", str(folder), "--out", str(tmp_path / "x.gds")]) == 1
    assert "Fp has 12 units in the rows and 11 in the circuit" in capsys.readouterr().err


def test_switch_count_that_differs_from_the_band_fails(tmp_path, capsys):
    folder = circuits_with(tmp_path, lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith(("xs12n4n ", "xs12n4p "))) + "\n")
    assert pga_feedback.main(["--circuits", str(folder), "--out", str(tmp_path / "x.gds")]) == 1
    assert "S12n has 4 columns in the band and 3 in the circuit" in capsys.readouterr().err


def test_wire_loads_are_not_drawn(tmp_path, capsys):
    folder = circuits_with(tmp_path, lambda text: text.replace(".ends", "cwirexp xp vss 10f\n.ends"))
    assert pga_feedback.main(["--circuits", str(folder), "--out", str(tmp_path / "x.gds")]) == 1
    assert "no way to draw cwirexp" in capsys.readouterr().err


def test_missing_circuits_fail(tmp_path, capsys):
    (tmp_path / "circuits").mkdir()
    assert pga_feedback.main(["--circuits", str(tmp_path / "circuits"), "--out", str(tmp_path / "x.gds")]) == 1
    assert "no .subckt pga_feedback" in capsys.readouterr().err
