import pytest

from pga.measure import MeasurementError
from pga.wiring_cost import cells_without, figures

NETLIST = """* extracted
.subckt pga_feedback xp xn
C0 xp xn 1e-15
.ends pga_feedback
.subckt pga_ota xp xn o1p o1n vss
X0 o1p xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 o1p vss 2e-15
C1 o1n o1p 3e-15
C2 xp vss 4e-15
C3 xn o1n 5e-15
.ends pga_ota
"""


def test_only_the_named_nets_of_the_cell_lose_their_capacitors():
    text, removed = cells_without(NETLIST, "pga_ota", {"o1p", "o1n"})
    assert removed == 3
    assert "C2 xp vss 4e-15" in text
    assert "C0 xp xn 1e-15" in text
    assert "X0 o1p xp vss" in text
    assert "C1 o1n o1p" not in text


def test_a_net_without_wiring_is_refused():
    with pytest.raises(MeasurementError, match="no wiring capacitor"):
        cells_without(NETLIST, "pga_ota", {"vcmfb"})


def test_a_missing_cell_is_refused():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        cells_without(NETLIST, "pga_bias", {"o1p"})


def test_a_garbled_capacitor_is_refused():
    with pytest.raises(MeasurementError, match="unexpected"):
        cells_without(NETLIST.replace("C0 o1p vss 2e-15", "C0 o1p vss 2e-15 m=2"), "pga_ota", {"o1p"})


def test_post_figures_are_read_and_a_stray_line_fails():
    assert figures("pm_0db_deg = 60.2\npm_deg = 58.1\n") == {"pm_0db_deg": 60.2, "pm_deg": 58.1}
    with pytest.raises(MeasurementError, match="unparsed"):
        figures("pm_0db_deg = 60.2\nwarning: something\n")
