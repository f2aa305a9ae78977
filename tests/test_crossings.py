from pathlib import Path

import pytest

from pga import crossings

CASES = Path(__file__).parent / "cases" / "crossings"
PM_CM = crossings.Row("pm_cm", "cm_loop", 50.0, None, "deg", False)


def test_met_row_is_read_with_its_figure_and_netlists():
    [result] = crossings.read_run(CASES / "met", "ss_cold_low", [PM_CM])
    assert result.value == pytest.approx(54.6)
    assert result.verdict == "met"
    assert result.netlist == "Schematic of pga_feedback"
    assert result.text() == "met, within 10 % of the limit"


def test_crashed_run_gives_no_figure_and_says_why():
    [result] = crossings.read_run(CASES / "crashed", "ss_cold_low", [PM_CM])
    assert result.value is None
    assert "exit status 1" in result.text()


@pytest.mark.parametrize("case", ["garbled", "no_value", "text_value", "absent"])
def test_bad_run_records_fail(case):
    with pytest.raises(crossings.CrossingsError):
        crossings.read_run(CASES / case, "ss_cold_low", [PM_CM])


def test_value_from_another_crossing_fails():
    with pytest.raises(crossings.CrossingsError):
        crossings.read_run(CASES / "met", "ff_hot_low", [PM_CM])


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError):
        crossings.read_config("sim/none.toml", tmp_path)


def test_configuration_without_crossings_fails():
    with pytest.raises(crossings.CrossingsError):
        crossings.read_config("signoff/pga.toml", Path(__file__).parent.parent)


def test_crossings_config_reads_its_own_corners_and_the_drawn_cells():
    found, benches, rows, drawn = crossings.read_config("sim/crossings.toml", Path(__file__).parent.parent)
    assert len(found) == 8
    names = [corner["name"] for corner in found]
    # the sign-off corners are not run again as crossings
    assert not {"ss_cold_high", "ss_hot_low", "ff_hot_low"} & set(names)
    assert "ff_cold" in names
    assert "cm_loop" in benches
    assert drawn == ["pga_feedback", "pga_ota"]
    assert all(row.name != "power" for row in rows)


def test_too_many_workers_fail():
    assert crossings.main(["sim/crossings.toml", "--benches", "ol_gain", "--out", "x.rst", "--workers", "4"]) == 1
