import klayout.db as db
import pytest

from layout import pga_ota_metrics as metrics
from layout.pga_ota_metrics import MetricsError

CASES = "tests/cases/layout"


def test_wiring_totals_and_couplings():
    totals, couplings = metrics.capacitances(f"{CASES}/wiring.spice")
    assert totals["xp"] == pytest.approx(11.0)
    assert totals["xn"] == pytest.approx(13.5)
    assert metrics.coupling(couplings, "vbn", "o1p") == pytest.approx(3.0)
    assert metrics.coupling(couplings, "o1n", "vbn") == pytest.approx(0.5)
    assert totals["vcmfb"] == pytest.approx(32.5)


@pytest.mark.parametrize("name", ["garbled.spice", "truncated.spice", "missing.spice"])
def test_bad_extraction_fails(name):
    with pytest.raises(MetricsError):
        metrics.capacitances(f"{CASES}/{name}")


def budgets(**changes):
    """A table that meets every budget, with some figures changed."""
    values = {("area", "core", "box"): 20000.0}
    for p, n in metrics.PAIRS:
        values[("wiring", f"{p}/{n}", "p")] = values[("wiring", f"{p}/{n}", "n")] = 100.0
    for bias in metrics.BIASES:
        values[("bias coupling", f"o1p/o1n to {bias}", "p")] = values[("bias coupling", f"o1p/o1n to {bias}", "n")] = 2.0
    values[("cmfb", "vcmfb", "total")] = 30.0
    values[("cmfb", "vcmfb", "to o1p")] = values[("cmfb", "vcmfb", "to o1n")] = 0.5
    values[("rail junction", "vdd via2 at (1.00, 2.00)", "current")] = 0.3
    values[("rail junction", "vdd via2 at (1.00, 2.00)", "vias")] = 2
    values[("signal junction", "voutp via2 at (-40.00, 7.60)", "current")] = 0.4
    values[("signal junction", "voutp via2 at (-40.00, 7.60)", "vias")] = 2
    for supply in metrics.SUPPLIES:
        values[("supply", supply, "via1 worst current")] = 0.01
        values[("supply", supply, "metal 2 worst current density")] = 0.1
    for signal in metrics.SIGNALS:
        values[("signal", signal, "via1 worst current")] = 0.05
        values[("signal", signal, "metal 2 worst current density")] = 1.3
    for pair in metrics.MATCHED:
        for name, _, _, _ in pair:
            values[("source drop", name, "worst")] = 0.5
            values[("source drop", name, "mean")] = 0.4
    values.update(changes)
    return values


def test_budgets_met():
    assert metrics.misses(budgets()) == []


@pytest.mark.parametrize("first, second", [(100.0, 103.0), (103.0, 100.0)])
def test_wiring_difference_over_two_percent_misses(first, second):
    found = metrics.misses(budgets() | {("wiring", "o1p/o1n", "p"): first, ("wiring", "o1p/o1n", "n"): second})
    assert len(found) == 1 and "o1p/o1n" in found[0]


def test_small_nets_get_one_femtofarad():
    values = budgets() | {("wiring", "xp/xn", "p"): 10.0, ("wiring", "xp/xn", "n"): 10.9}
    assert metrics.misses(values) == []
    values[("wiring", "xp/xn", "n")] = 11.2
    assert len(metrics.misses(values)) == 1


@pytest.mark.parametrize("first, second", [(0.40, 0.43), (0.43, 0.40)])
def test_unequal_source_drops_miss(first, second):
    values = budgets() | {("source drop", "xstage2.xmpp", "mean"): first, ("source drop", "xstage2.xmpn", "mean"): second}
    found = metrics.misses(values)
    assert len(found) == 1 and "xstage2.xmpp/xstage2.xmpn" in found[0]


def test_junction_needs_twice_its_vias():
    values = budgets() | {("rail junction", "vdd via2 at (1.00, 2.00)", "current"): 0.5}
    found = metrics.misses(values)
    assert len(found) == 1 and "twice the 2 " in found[0]


@pytest.mark.parametrize("current, vias, missed", [(0.4, 1, True), (0.4, 2, False), (0.5, 3, True), (0.5, 4, False)])
def test_signal_junction_needs_twice_its_vias(current, vias, missed):
    item = "voutp via2 at (-40.00, 7.60)"
    values = budgets() | {("signal junction", item, "current"): current, ("signal junction", item, "vias"): vias}
    found = metrics.misses(values)
    assert (found == [f"signal junction {item}: {vias} vias for {current:.3f} mA, under twice the "
                      f"{1 if current < 0.48 else 2} that it needs"]) if missed else found == []


def test_signal_via1_over_half_its_limit_misses():
    found = metrics.misses(budgets() | {("signal", "voutn", "via1 worst current"): 0.15})
    assert len(found) == 1 and "signal voutn" in found[0]


def test_missing_signal_figure_fails():
    values = budgets()
    del values[("signal", "xstage1_tail", "metal 2 worst current density")]
    with pytest.raises(MetricsError):
        metrics.misses(values)


def test_currents_of_a_signal_net_balance():
    scaled = metrics.balanced("tail", [(0, 100e-6), (1, -49.9e-6), (2, -49.9e-6)])
    assert [amps for _, amps in scaled] == pytest.approx([100e-6, -50e-6, -50e-6])
    with pytest.raises(MetricsError, match="do not balance"):
        metrics.balanced("tail", [(0, 100e-6), (1, -45e-6), (2, -45e-6)])
    with pytest.raises(MetricsError, match="do not balance"):
        metrics.balanced("tail", [(0, 100e-6), (1, 100e-6)])


def test_cmfb_and_area_budgets():
    values = budgets() | {("cmfb", "vcmfb", "total"): 41.0, ("cmfb", "vcmfb", "to o1n"): 2.1, ("area", "core", "box"): 25001.0}
    assert len(metrics.misses(values)) == 3


def test_missing_figure_fails():
    values = budgets()
    del values[("cmfb", "vcmfb", "total")]
    with pytest.raises(MetricsError):
        metrics.misses(values)


def test_table_reads_back(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("# generated by a test\nsection,item,quantity,value,unit\nwiring,xp/xn,p,1.50,fF\n")
    assert metrics.read_table(path) == {("wiring", "xp/xn", "p"): 1.5}


@pytest.mark.parametrize("text", ["", "section,item,quantity,value,unit\n",
                                  "# generated by a test\nsection,item,quantity,value,unit\nwiring,xp/xn,p,many,fF\n",
                                  "# generated by a test\nsection,item,quantity,value,unit\nwiring,xp/xn,p\n"])
def test_bad_table_fails(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(MetricsError):
        metrics.read_table(path)


def test_check_command_exits_on_a_miss(tmp_path, capsys):
    path = tmp_path / "table.csv"
    rows = [f"{key[0]},\"{key[1]}\",{key[2]},{value},x" for key, value in budgets().items()]
    path.write_text("# generated by a test\nsection,item,quantity,value,unit\n" + "\n".join(rows) + "\n")
    assert metrics.main(["check", str(path)]) == 0
    path.write_text(path.read_text().replace("cmfb,\"vcmfb\",total,30.0", "cmfb,\"vcmfb\",total,45.0"))
    assert metrics.main(["check", str(path)]) == 1
    assert "vcmfb carries 45.00 fF" in capsys.readouterr().out


def rail(path):
    """A metal 2 rail 100 um by 1 um, fed at its left end through two via2 from a labelled metal 3 pad and
    tapped at its right end through one via1."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rail")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    box((69, 20), 0, 0, 100, 1)
    box((70, 20), 0, 0, 1, 1)
    for y in (0.3, 0.7):
        box((69, 44), 0.4, y - 0.1, 0.6, y + 0.1)
    box((68, 44), 99.425, 0.425, 99.575, 0.575)
    box((68, 20), 99.2, 0.2, 99.8, 0.8)
    top.shapes(layout.layer(70, 5)).insert(db.DText("vss", 0.5, 0.5))
    layout.write(str(path))


def test_rail_drop_reads_back(tmp_path):
    rail(tmp_path / "rail.gds")
    layout, top = metrics.read_gds(tmp_path / "rail.gds")
    l2n, circuit, found = metrics.connectivity(layout, top)
    network, wires, grids, cuts = metrics.supply_network(layout, top, l2n, metrics.net_named(circuit, "vss"), found)
    assert sorted(cut[0] for cut in cuts) == ["via1", "via2", "via2"]
    pin = wires["m3"][0].attach(0.5, 0.5)
    tap = wires["m1"][0].attach(99.5, 0.5)
    for items in wires.values():
        for wire in items:
            wire.resistors()
    voltage = network.solve(pin, [(tap, 1e-3)])
    # two via2 in parallel, 99 squares of metal 2 at 0.125 ohm over 1 um, one via1
    assert voltage(tap) == pytest.approx(1e-3 * (3.41 / 2 + 99 * 0.125 + 4.5), rel=1e-3)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(MetricsError):
        metrics.read_gds(tmp_path / "none.gds")


def trunk(path):
    """A metal 2 track 20 um by 0.3 um whose left end meets a metal 3 trunk through two via2, and whose right end
    reaches a metal 1 pad through one via1."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("trunk")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    box((69, 20), -0.4, -0.15, 20, 0.15)
    box((70, 20), -0.4, -10, 0.4, 0.2)
    for x in (-0.2, 0.2):
        box((69, 44), x - 0.1, -0.1, x + 0.1, 0.1)
    box((68, 44), 19.7, -0.075, 19.85, 0.075)
    box((68, 20), 19.5, -0.3, 20, 0.3)
    top.shapes(layout.layer(70, 5)).insert(db.DText("voutp", 0, -9))
    layout.write(str(path))


def test_signal_junction_reads_back(tmp_path):
    trunk(tmp_path / "trunk.gds")
    layout, top = metrics.read_gds(tmp_path / "trunk.gds")
    l2n, circuit, found = metrics.connectivity(layout, top)
    network, wires, grids, cuts = metrics.supply_network(layout, top, l2n, metrics.net_named(circuit, "voutp"), found)
    drain = wires["m1"][0].attach(19.75, 0)
    sink = wires["m3"][0].attach(0, -9.5)
    for items in wires.values():
        for wire in items:
            wire.resistors()
    voltage = network.solve(drain, metrics.balanced("voutp", [(drain, 1e-3), (sink, -1e-3)]))
    rows = metrics.cut_rows("signal junction", "voutp", cuts, voltage, metrics.SIGNAL_FLOOR)
    values = {quantity: float(value) for _, _, quantity, value, _ in rows}
    assert [item for _, item, _, _, _ in rows][0] == "voutp via2 at (0.00, 0.00)"
    # 1 mA through two cuts of 0.48 mA needs three
    assert values == {"current": pytest.approx(1.0), "vias": 2, "needed": 3}
    quiet = metrics.cut_rows("signal junction", "voutp", cuts, voltage, 2e-3)
    assert quiet == []


def test_unequal_coupling_to_an_enable_line_misses():
    found = metrics.misses(budgets() | {("bias coupling", "o1p/o1n to enb", "p"): 3.5})
    assert len(found) == 1 and "o1p/o1n to enb" in found[0]
