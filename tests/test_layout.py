import dataclasses

import pytest

from layout import pga_ota
from layout.pga_ota import Group, LayoutError, Row


def found():
    _, groups, _ = pga_ota.read_circuits("circuits")
    return groups


def test_mirror_order_holds_for_the_floorplan():
    for row in pga_ota.ROWS:
        pga_ota.check_order(row.name, row.tracks)
        pga_ota.check_order(row.name, row.gates)
    pga_ota.check_order("passives", pga_ota.PASSIVE_TRACKS)


@pytest.mark.parametrize("nets", [["vss", "o1p", "vbn", "vss", "o1n"], ["vss", "o1p", "o1n", "vbn", "vss"],
                                  ["vss", "o1p", "vbn", "vbp", "o1n", "vss"]])
def test_tracks_out_of_mirror_order_fail(nets):
    with pytest.raises(LayoutError, match="mirror order"):
        pga_ota.check_order("row", nets)


def test_tracks_without_matched_nets_take_any_order():
    pga_ota.check_order("row", ["vdd", "vbn", "vbnc", "vbcm"])


def test_placement_counts_every_finger():
    groups = found()
    rows = {row.name: pga_ota.place(row, groups) for row in pga_ota.ROWS}
    pga_ota.check_fingers(groups, rows)


def test_a_missing_unit_names_its_device(monkeypatch):
    groups = found()
    short = [dataclasses.replace(row, units=row.units.replace("D T B A r A B T D", "D T B A r A B D"))
             for row in pga_ota.ROWS]
    monkeypatch.setattr(pga_ota, "ROWS", short)
    rows = {row.name: pga_ota.place(row, groups) for row in short}
    with pytest.raises(LayoutError, match="xbias.xpull_tail has 4 fingers in the circuits and 2 in the floorplan"):
        pga_ota.check_fingers(groups, rows)


@pytest.mark.parametrize("units", ["A B B A", "D A B B A", "D A X A D", "D A D B D"])
def test_malformed_rows_fail(units):
    group = Group("a", "sky130_fd_pr__nfet_01v8", ("d", "g", "vss"), 1.0, 4.0, 4)
    row = Row("row", "vss", units, {"A": ("a", 1), "B": ("a", 1)}, ["vss"], ["g"])
    with pytest.raises(LayoutError):
        pga_ota.place(row, {"a": group})


@pytest.mark.parametrize("units", ["D A A B B D", "D B B A A D"])
def test_pairs_off_the_axis_fail(monkeypatch, units):
    groups = {name: Group(name, "sky130_fd_pr__nfet_01v8", ("d", "g", "vss"), 1.0, 4.0, 2) for name in ("a", "b")}
    row = Row("row", "vss", units, {"A": ("a", 1), "B": ("b", 1)}, ["vss"], ["g"])
    monkeypatch.setattr(pga_ota, "ROWS", [row])
    monkeypatch.setattr(pga_ota, "MATCHED", [("a", "b")])
    rows = {"row": pga_ota.place(row, groups)}
    with pytest.raises(LayoutError, match="common-centroid"):
        pga_ota.check_centroids(rows, {"row": 0.0})
    good = Row("row", "vss", "D A B B A D", row.legend, ["vss"], ["g"])
    pga_ota.check_centroids({"row": pga_ota.place(good, groups)}, {"row": 0.0})


def test_a_tenth_of_a_slot_off_the_axis_fails(monkeypatch):
    groups = {name: Group(name, "sky130_fd_pr__pfet_01v8_lvt", ("d", "g", "vdd"), 0.5, 2.0, count)
              for name, count in (("a", 5), ("b", 5), ("m", 2))}
    legend = {"A": ("a", 1), "B": ("b", 1), "M": ("m", 1)}
    monkeypatch.setattr(pga_ota, "MATCHED", [("a", "b")])

    # five units a side in one row of twelve slots sit 0.13 um apart
    row = Row("row", "vdd", "D A B B A M A B M A B B A D", legend, ["vdd"], ["g"])
    monkeypatch.setattr(pga_ota, "ROWS", [row])
    with pytest.raises(LayoutError, match="common-centroid"):
        pga_ota.check_centroids({"row": pga_ota.place(row, groups)}, {"row": 0.0})

    # two rows cross-coupled, three and two units a side, share one centroid
    rows = [Row("low", "vdd", "D A B B M A B A D", legend, ["vdd"], ["g"]), Row("high", "vdd", "D A B M A B D", legend, ["vdd"], ["g"])]
    monkeypatch.setattr(pga_ota, "ROWS", rows)
    pga_ota.check_centroids({row.name: pga_ota.place(row, groups) for row in rows}, {"low": 0.0, "high": 6.0})


def test_circuits_without_the_core_fail(tmp_path):
    (tmp_path / "other.spice").write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(LayoutError, match="no .subckt pga_ota"):
        pga_ota.read_circuits(tmp_path)


def test_a_device_that_cannot_be_drawn_fails(tmp_path):
    (tmp_path / "core.spice").write_text(".subckt pga_ota a vss\nxblock a vss block\n.ends pga_ota\n"
                                         ".subckt block a vss\nxd a vss sky130_fd_pr__diode_pw2nd_05v5 area=1\n.ends block\n")
    with pytest.raises(LayoutError, match="no way to draw"):
        pga_ota.read_circuits(tmp_path)


def test_end_devices_leave_the_units_between_the_dummies_in_place():
    groups = {"a": Group("a", "sky130_fd_pr__pfet_01v8_lvt", ("d", "g", "vdd"), 0.5, 2.0, 2),
              "e": Group("e", "sky130_fd_pr__pfet_01v8", ("d", "g", "vdd"), 0.5, 1.0, 1)}
    plain = pga_ota.place(Row("row", "vdd", "D A A D", {"A": ("a", 1)}, ["vdd"], ["g"]), groups)
    ended = pga_ota.place(Row("row", "vdd", "D A A D E", {"A": ("a", 1), "E": ("e", 1)}, ["vdd"], ["g"]), groups)
    assert [unit.x for unit in ended[:-1]] == [unit.x for unit in plain]
    dummy, end = ended[-2], ended[-1]
    assert end.end and end.x == pytest.approx(dummy.x + dummy.width() + pga_ota.END_GAP)


@pytest.mark.parametrize("model", ["sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"])
def test_an_end_device_of_another_kind_fails(model):
    groups = {"a": Group("a", "sky130_fd_pr__pfet_01v8_lvt", ("d", "g", "vdd"), 0.5, 2.0, 2),
              "e": Group("e", model, ("d", "g", "vdd"), 0.5, 1.0, 1)}
    row = Row("row", "vdd", "E D A A D", {"A": ("a", 1), "E": ("e", 1)}, ["vdd"], ["g"])
    with pytest.raises(LayoutError, match="end device e"):
        pga_ota.place(row, groups)


def test_a_row_needs_units_between_its_dummies():
    group = Group("a", "sky130_fd_pr__nfet_01v8", ("d", "g", "vss"), 1.0, 4.0, 2)
    with pytest.raises(LayoutError, match="two dummies"):
        pga_ota.place(Row("row", "vss", "A D D A", {"A": ("a", 1)}, ["vss"], ["g"]), {"a": group})
