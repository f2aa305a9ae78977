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


def test_couplings_are_read_in_either_node_order():
    lines, misses = capacitance.wiring(CASES / "coupling.spice", [("xp", "xn")], [("xp", "xn", "gain0")], 2.0, 1.0, 0.2)
    assert "xp to gain0 = 0.300 fF" in lines and "xn to gain0 = 0.250 fF" in lines
    assert "xp = 10.500 fF" in lines and "xn = 11.000 fF" in lines
    assert misses == []


def test_coupling_apart_by_more_than_its_budget_is_named(capsys):
    arguments = [str(CASES / "coupling.spice"), "--pair", "xp", "xn", "--coupling", "xp", "xn", "gain0",
                 "--coupling", "xp", "xn", "gain12"]
    assert capacitance.main(arguments) == 1
    error = capsys.readouterr().err
    assert "couplings of xp and xn to gain12 differ by 0.350 fF" in error
    assert "gain0" not in error
    assert capacitance.main(arguments + ["--coupling-femtofarads", "0.3"]) == 1
    assert capacitance.main(arguments + ["--coupling-femtofarads", "0.4"]) == 0


def test_every_miss_is_named(capsys):
    arguments = [str(CASES / "coupling.spice"), "--pair", "xp", "xn", "--pair", "gain0", "gain12",
                 "--femtofarads", "0.1", "--coupling", "xp", "xn", "gain12"]
    assert capacitance.main(arguments) == 1
    misses = [line for line in capsys.readouterr().err.splitlines() if line.startswith("capacitance: missed:")]
    assert len(misses) == 3


def test_coupling_to_a_net_without_wiring_fails(capsys):
    arguments = [str(CASES / "coupling.spice"), "--pair", "xp", "xn", "--coupling", "xp", "xn", "range"]
    assert capacitance.main(arguments) == 1
    assert "no wiring on range" in capsys.readouterr().err


def test_garbled_netlist_fails_the_wiring_check(capsys):
    assert capacitance.main([str(CASES / "garbled.spice"), "--pair", "xp", "xn", "--coupling", "xp", "xn", "vss"]) == 1
    assert "garbled.spice:3" in capsys.readouterr().err
