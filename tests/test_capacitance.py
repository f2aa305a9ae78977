from pathlib import Path

import pytest

from pga import capacitance

CASES = Path(__file__).resolve().parent / "cases" / "capacitance"


def test_each_capacitor_loads_both_its_nodes():
    totals, couplings = capacitance.capacitances(CASES / "pair.spice")
    assert totals["xp"] == pytest.approx(3.5, rel=1e-9)
    assert totals["xn"] == pytest.approx(5.0, rel=1e-9)
    assert totals["a"] == pytest.approx(2, rel=1e-9)
    assert capacitance.coupling(couplings, "xn", "xp") == pytest.approx(1.5, rel=1e-9)


def test_suffixes():
    assert capacitance.value("1.5f") == pytest.approx(1.5e-15)
    assert capacitance.value("0.5p") == pytest.approx(5e-13)
    assert capacitance.value("2.46307e-15") == pytest.approx(2.46307e-15)
    assert capacitance.value("3fF") == pytest.approx(3e-15)


def test_mismatch_is_the_same_in_both_orders():
    assert capacitance.mismatch(10, 12) == pytest.approx((2.0, 100 * 2 / 12))
    assert capacitance.mismatch(12, 10) == pytest.approx((2.0, 100 * 2 / 12))


def test_budget_takes_the_larger_of_percent_and_femtofarads():
    assert capacitance.within(100, 101.5, 2.0, 1.0)
    assert capacitance.within(10, 10.9, 2.0, 1.0)
    assert not capacitance.within(10, 11.5, 2.0, 1.0)
    assert not capacitance.within(11.5, 10, 2.0, 1.0)


def test_pair_outside_the_budget_fails(capsys):
    assert capacitance.main([str(CASES / "pair.spice"), "--pair", "xp", "xn"]) == 1
    assert "xp = 3.500 fF" in capsys.readouterr().out


def test_pair_within_a_wider_budget_passes():
    assert capacitance.main([str(CASES / "pair.spice"), "--pair", "xn", "xp", "--femtofarads", "1.5"]) == 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(capacitance.CapacitanceError, match="no such netlist"):
        capacitance.capacitances(tmp_path / "none.spice")


def test_garbled_value_fails():
    with pytest.raises(capacitance.CapacitanceError, match="garbled.spice:3"):
        capacitance.capacitances(CASES / "garbled.spice")


def test_netlist_without_capacitors_fails():
    with pytest.raises(capacitance.CapacitanceError, match="no capacitor"):
        capacitance.capacitances(CASES / "bare.spice")


def test_net_without_wiring_fails():
    assert capacitance.main([str(CASES / "pair.spice"), "--pair", "xp", "tap"]) == 1
