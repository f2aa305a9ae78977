import csv

import pytest

from pga import hd3_sweep
from pga.hd3_sweep import Point, SweepError


def rows(differences, amplitudes=(0.5, 1.0, 1.5, 2.0)):
    return [{"scale": amplitude, "transistors_vppd": amplitude, "difference_db": difference}
            for amplitude, difference in zip(amplitudes, differences)]


def test_parting_is_read_between_the_points_about_it():
    amplitude, text = hd3_sweep.parting(rows([0.5, 1.0, 2.0, 4.0]))
    assert amplitude == pytest.approx(1.75)
    assert "1.75 Vppd" in text


def test_parting_counts_either_sign():
    assert hd3_sweep.parting(rows([-0.5, -1.0, -2.0, -4.0]))[0] == pytest.approx(1.75)
    assert hd3_sweep.parting(rows([0.5, -1.0, 2.0, -5.0]))[0] == pytest.approx(1.5 + 0.5 / 3)


def test_parting_outside_the_sweep_is_said():
    amplitude, text = hd3_sweep.parting(rows([0.5, 1.0, 2.0, 2.9]))
    assert amplitude is None and "stay within 3 dB" in text and "2.00 Vppd" in text
    amplitude, text = hd3_sweep.parting(rows([3.5, 1.0, 2.0, 2.9]))
    assert amplitude is None and "already at 0.50 Vppd" in text


def test_parting_steps_over_a_failed_point():
    measured = rows([0.5, None, 2.0, 4.0])
    assert hd3_sweep.parting(measured)[0] == pytest.approx(1.75)


def test_failed_points_stay_in_the_record():
    transistors = [Point(0.5, 0.5, -110.0), Point(1.0, status="failed: no values"), Point(2.0, 2.0, -80.0)]
    models = [Point(0.5, 0.5, -108.0), Point(1.0, 1.0, -95.0), Point(2.0, status="failed: timestep too small")]
    combined = hd3_sweep.combine(transistors, models)
    assert [row["difference_db"] for row in combined] == [pytest.approx(2.0), None, None]
    assert combined[0]["status"] == "ok"
    assert combined[1]["status"] == "transistors failed: no values"
    assert combined[2]["status"] == "model failed: timestep too small"
    text = hd3_sweep.render(combined, "abc1234", "verdict")
    assert "- scale 1: transistors failed: no values" in text and "at commit abc1234" in text


def write_run(folder, scale, value, logged=None, where=None):
    spec = folder / "spec"
    log = spec / "hd3" / f"tt_scale_{scale}"
    log.mkdir(parents=True)
    (log / "post.log").write_text(f"output_vppd = {scale}\nhd3_dbc = {value if logged is None else logged}\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     f"hd3,{where or f'tt scale={scale}'},{value},dBc,schematic\n"
                                     f"hd3_stretch,tt scale={scale},{value},dBc,schematic\n")


def test_transistor_point_reads_its_run(tmp_path):
    write_run(tmp_path, 1.0, -96.9557)
    point = hd3_sweep.transistor_point(tmp_path, 1.0)
    assert (point.output_vppd, point.hd3_dbc, point.status) == (1.0, -96.9557, "ok")


def test_transistor_point_of_a_missing_run_fails_as_a_row(tmp_path):
    point = hd3_sweep.transistor_point(tmp_path / "missing", 0.5)
    assert point.hd3_dbc is None and point.status.startswith("failed: the run left no values table")


def test_transistor_point_of_another_run_raises(tmp_path):
    write_run(tmp_path / "log", 1.0, -96.9557, logged=-90.0)
    with pytest.raises(SweepError, match="another run"):
        hd3_sweep.transistor_point(tmp_path / "log", 1.0)
    write_run(tmp_path / "scale", 1.0, -96.9557, where="tt scale=2.0")
    with pytest.raises(SweepError, match="not at scale 1"):
        hd3_sweep.transistor_point(tmp_path / "scale", 1.0)


def test_model_record_reads_back_and_refuses_garble(tmp_path):
    path = tmp_path / hd3_sweep.RECORD
    hd3_sweep.write_model_record(path, [Point(0.5, 0.501, -108.2), Point(1.0, status="failed: fit")])
    points = hd3_sweep.model_points(path, [0.5, 1.0])
    assert points[0].hd3_dbc == pytest.approx(-108.2) and points[1].status == "failed: fit"
    with pytest.raises(SweepError, match="scales"):
        hd3_sweep.model_points(path, [0.5, 2.0])
    with open(path, "a", newline="") as stream:
        csv.writer(stream, lineterminator="\n").writerow(["2", "", "-80", "ok"])
    with pytest.raises(SweepError):
        hd3_sweep.model_points(path, [0.5, 1.0, 2.0])
    missing = hd3_sweep.model_points(tmp_path / "none.csv", [0.5])
    assert missing[0].status.startswith("failed: the model run left no record")


def test_scaled_deck_sets_the_scale():
    text = hd3_sweep.scaled_deck("/kit/header.spice", [], None, 0.35)
    assert ".param frequency=500k scale=0.35" in text


def test_scales_must_rise():
    with pytest.raises(SweepError):
        hd3_sweep.check_scales([1.0, 0.5])
    with pytest.raises(SweepError):
        hd3_sweep.check_scales([0.5, 0.5])
    with pytest.raises(SweepError):
        hd3_sweep.check_scales([])
    hd3_sweep.check_scales([0.25, 2.0])
