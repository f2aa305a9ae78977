from pathlib import Path

from pga import halving

CASES = Path(__file__).parent / "cases"


def test_third_order_drop_passes(capsys):
    assert halving.main([str(CASES / "hd3_full.csv"), str(CASES / "hd3_half.csv")]) == 0
    assert "drop 12.90 dB" in capsys.readouterr().out


def test_floor_is_refused():
    assert halving.main([str(CASES / "hd3_full.csv"), str(CASES / "hd3_floor.csv")]) == 1


def test_swapped_runs_are_refused():
    assert halving.main([str(CASES / "hd3_half.csv"), str(CASES / "hd3_full.csv")]) == 1


def test_blank_value_is_refused():
    assert halving.main([str(CASES / "hd3_full.csv"), str(CASES / "hd3_blank.csv")]) == 1


def test_missing_table_is_refused(tmp_path):
    assert halving.main([str(tmp_path / "none.csv"), str(CASES / "hd3_half.csv")]) == 1
