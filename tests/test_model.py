import dataclasses
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pga import model
from pga.measure import MeasurementError
from pga.model import FitError
from pga.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases" / "model"

LAW = {"stage2_current": -3e-5, "gm_stage2": 2.9e-3, "r_stage2": 19e3,
       "stage2_uu": 5e-3, "stage2_uv": 1.4e-4, "stage2_vv": 4e-7,
       "stage2_uuu": -3e-3, "stage2_uuv": 4.6e-4, "stage2_uvv": -7.6e-5, "stage2_vvv": 2e-5}

TYPICAL = model.Parameters(
    r_reference=68e3, reference_current=10e-6,
    input_capacitance=0.6e-12, gm_stage1=0.96e-3, r_stage1=1.3e6, c_stage1=0.48e-12, stage1_level=0.83,
    stage1_low_headroom=0.08, stage1_high_headroom=0.08, tail_current=0.13e-3,
    **LAW, stage2_pullup_current=0.38e-3, c_stage2=0.12e-12, output_level=0.9,
    swing_low=-0.065, swing_high=0.055, output_low=-0.3, output_high=0.3,
    limit_low_headroom=0.6, limit_low_scale=4.7e-4, limit_low_knee=0.067,
    limit_high_headroom=0.6, limit_high_scale=2.7e-4, limit_high_knee=0.066,
    c_miller_effective=2e-12, r_zero_effective=170, gm_cmfb=0.34e-3, sense_resistance=100e3, supply_current=1.1e-3,
    off_resistance=80,
    supply_level=1.8, supply_time=20e-9, supply_stage1=-2e-7, supply_stage1_fast=8e-5, supply_stage1_band=-8e-5,
    supply_output=3.2e-5, supply_output_fast=1.1e-4)
VDD = 1.8

# the law and the limits of stage 2 fitted at ss_cold to the extracted core
SS_COLD = {"gm_stage2": 0.0033555891, "r_stage2": 18646.4971, "sense_resistance": float("inf")}
# the traces of ramp_tables carry no current into sense resistors
NO_SENSE = float("inf")
SS_COLD_OUTPUT_CAPACITANCE = 1.2321643e-13


def law(u, v):
    terms = {name: u ** a * v ** b for name, a, b in model.STAGE2_TERMS}
    terms["output_conductance"] = v
    values = dict(LAW, output_conductance=1 / LAW["r_stage2"])
    return sum(values[name] * term for name, term in terms.items())


def traces(loads):
    """Stage 2 operating points along the lines that resistive loads and pushed currents give."""
    u, v = [], []
    for resistance in loads:
        for pushed in (-40e-6, 0.0, 40e-6):
            output = np.linspace(-0.3, 0.3, 200)
            u.append(-(output / resistance + pushed) / LAW["gm_stage2"])
            v.append(output)
    u, v = np.concatenate(u), np.concatenate(v)
    return u, v, -law(u, v)


def swing_for(parameters, output, current):
    """The stage 1 swing at which stage 2 of the model sinks -current at each output swing, by bisection
    over the stage 1 swing that the core reaches between its rails."""
    low, high = np.full(output.size, -0.7), np.full(output.size, 0.85)
    for _ in range(80):
        middle = (low + high) / 2
        above = model.stage2_sunk(parameters, middle, output, VDD) > -current
        high, low = np.where(above, middle, high), np.where(above, low, middle)
    found = (low + high) / 2
    reached = np.abs(model.stage2_sunk(parameters, found, output, VDD) + current) < 1e-9
    return found, reached


def output_for(parameters, swing, resistance, pushed, low, high):
    """The output swing on a load line at which stage 2 of the model balances its load, by bisection."""
    low, high = np.full(swing.size, low), np.full(swing.size, high)
    for _ in range(80):
        middle = (low + high) / 2
        above = model.stage2_sunk(parameters, swing, middle, VDD) + middle / resistance + pushed > 0
        high, low = np.where(above, middle, high), np.where(above, low, middle)
    found = (low + high) / 2
    return found, np.abs(model.stage2_sunk(parameters, swing, found, VDD) + found / resistance + pushed) < 1e-9


def ramp_tables(parameters, noise=0.0):
    """The six dc traces that benches/model_dc.sp gives, made from the model itself: the ramp out to the walls
    near the rails, then the stage 1 swing running on to where the core's own stops it."""
    random = np.random.default_rng(7)
    tables = []
    for load, inject in model.DC_RUNS:
        resistance, pushed = float(load), float(inject)
        output = np.linspace(-0.86, 0.86, 1500)
        current = output / resistance + pushed
        swing, reached = swing_for(parameters, output, current)
        output, swing = output[reached], swing[reached]
        top = np.linspace(swing[-1], -0.7, 100)[1:]
        bottom = np.linspace(0.85, swing[0], 100)[:-1]
        top_output, top_reached = output_for(parameters, top, resistance, pushed, 0.3, 0.9)
        bottom_output, bottom_reached = output_for(parameters, bottom, resistance, pushed, -0.9, -0.3)
        swing = np.concatenate([bottom[bottom_reached], swing, top[top_reached]])
        output = np.concatenate([bottom_output[bottom_reached], output, top_output[top_reached]])
        current = output / resistance + pushed
        count = output.size + 2
        table = {"time": np.arange(float(count)), "drive": np.concatenate([[0.0, 0.0], -output[:-1] / 2, [0.0]])}
        sides = {"p": (swing, output, current), "n": (swing[::-1], output[::-1], current[::-1])}
        for side, (u, v, i) in sides.items():
            table[f"o1{side}"] = parameters.stage1_level + np.concatenate([[0, 0], u])
            table[f"out{side}"] = parameters.output_level + np.concatenate([[0, 0], v])
            table[f"i{side}"] = np.concatenate([[-parameters.stage2_current] * 2, i + noise * random.standard_normal(i.size)])
        table.update(supply=np.full(count, 1.1e-3), reference=np.full(count, 0.68), reference_current=np.full(count, 1e-5),
                     high_rail=np.full(count, VDD), low_rail=np.zeros(count))
        tables.append(table)
    return tables


def with_window_of(parameters):
    """The parameters with the fitted range of the law set to what their own traces reach inside the window,
    as a fit would set it, so that the law is continued from the same edges."""
    for _ in range(3):
        tables = ramp_tables(parameters)
        u, v, _ = model.side_points(tables, parameters.stage1_level, parameters.output_level, NO_SENSE)
        inside = np.abs(v) <= model.FIT_SWING
        parameters = dataclasses.replace(parameters, swing_low=u[inside].min(), swing_high=u[inside].max(),
                                         output_low=v[inside].min(), output_high=v[inside].max())
    return parameters


# stage 2 law

def test_stage2_law_reads_back():
    fitted = model.fit_stage2(*traces([6e3, 2.5e3]))
    for name, value in LAW.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6), name


def test_stage2_law_catches_a_flipped_cubic():
    u, v, current = traces([6e3, 2.5e3])
    fitted = model.fit_stage2(u, v, current + 2 * LAW["stage2_uuu"] * u ** 3)
    assert fitted["stage2_uuu"] == pytest.approx(-LAW["stage2_uuu"], rel=1e-6)


def test_stage2_law_needs_more_than_one_line():
    output = np.linspace(-0.3, 0.3, 400)
    u = -output / (LAW["gm_stage2"] * 6e3)
    with pytest.raises(FitError):
        model.fit_stage2(u, output, -law(u, output))


# output limits

def test_limit_vanishes_inside_the_window():
    u, v = np.meshgrid(np.linspace(TYPICAL.swing_low, TYPICAL.swing_high, 41),
                       np.linspace(TYPICAL.output_low, TYPICAL.output_high, 41))
    assert np.all(model.output_limit(TYPICAL, u.ravel(), v.ravel(), VDD) == 0.0)
    assert np.all(model.stage2_sunk(TYPICAL, u.ravel(), v.ravel(), VDD) == model.stage2_law(TYPICAL, u.ravel(), v.ravel()))


def test_limits_act_past_the_window_and_follow_vdd():
    past = np.array([0.35, 0.5, 0.8])
    assert np.all(model.output_limit(TYPICAL, 0.0, past, VDD) > 0)
    assert np.all(model.output_limit(TYPICAL, 0.0, -past, VDD) < 0)
    # the upper limit starts at a fixed headroom from vdd, so 0.1 V less supply brings it 0.1 V lower
    edge = TYPICAL.output_high - 0.05
    assert model.output_limit(TYPICAL, 0.0, edge, VDD) == 0.0
    assert model.output_limit(TYPICAL, 0.0, edge, VDD - 0.1) > 0
    assert model.output_limit(TYPICAL, 0.0, edge - 0.1, VDD - 0.1) == 0.0


def test_limit_is_smooth_at_its_start():
    step = 1e-6
    edge = np.array([0.0, step, 2 * step])
    lost = model.loss(edge, TYPICAL.limit_high_scale, TYPICAL.limit_high_knee)
    assert lost[0] == 0.0 and lost[2] == pytest.approx(4 * lost[1], rel=1e-3)


def test_outputs_stay_inside_the_rails():
    output = np.array([-0.9, 0.9]) - TYPICAL.output_level + np.array([0.0, VDD])
    sunk = model.stage2_sunk(TYPICAL, np.array([5.0, -5.0]), output, VDD)
    # at vss stage 2 can no longer sink, and at vdd it can no longer source
    assert sunk[0] < 0.01 * model.stage2_law(TYPICAL, 5.0, output[0]) and sunk[1] > -1e-9


def test_loss_reads_back():
    excess = np.linspace(0.01, 0.55, 300)
    current = np.full(excess.size, 0.4e-3)
    lost = current * model.loss(excess, 3e-4, 0.06)
    scale, knee, error = model.fit_loss(excess, lost, current, 1e-7)
    assert scale == pytest.approx(3e-4, rel=1e-3) and knee == pytest.approx(0.06, rel=1e-3)
    assert error < 1e-6


def test_pullup_reads_back():
    tables = ramp_tables(TYPICAL)
    u, v, current = model.side_points(tables, TYPICAL.stage1_level, TYPICAL.output_level, NO_SENSE)
    high = v > TYPICAL.output_high
    pullup, scale, knee, error = model.fit_high_limit(v[high] - TYPICAL.output_high, -current[high],
                                                      model.stage2_law(TYPICAL, u[high], v[high]), 1e-8)
    assert pullup == pytest.approx(TYPICAL.stage2_pullup_current, rel=1e-3)
    assert scale == pytest.approx(TYPICAL.limit_high_scale, rel=1e-2)
    assert knee == pytest.approx(TYPICAL.limit_high_knee, rel=1e-2)
    assert error < 1e-3


def test_limit_fit_needs_ramps_to_the_rails():
    excess = np.linspace(0.01, 0.15, 100)
    with pytest.raises(FitError, match="too little"):
        model.fit_loss(excess, 1e-4 * model.loss(excess, 3e-4, 0.06), np.full(100, 1e-4), 1e-8)


def test_dc_fit_reads_back():
    typical = with_window_of(TYPICAL)
    values, quality = model.fit_dc(ramp_tables(typical, noise=2e-8), NO_SENSE)
    for name, value in LAW.items():
        assert values[name] == pytest.approx(value, rel=0.1, abs=2e-6), name
    for name in ("stage2_pullup_current", "limit_high_knee", "limit_low_knee"):
        assert values[name] == pytest.approx(getattr(typical, name), rel=0.02), name
    for name in ("limit_high_scale", "limit_low_scale"):
        assert values[name] == pytest.approx(getattr(typical, name), rel=0.2), name
    for name in ("limit_high_headroom", "limit_low_headroom"):
        assert values[name] == pytest.approx(getattr(typical, name), abs=0.005), name
    assert quality["law_error"] < 3e-8


def test_dc_fit_keeps_the_law_to_the_window():
    tables = ramp_tables(TYPICAL)
    clean, _ = model.fit_dc(tables, NO_SENSE)
    for table in tables:
        for side in "pn":
            beyond = np.abs(table[f"out{side}"] - TYPICAL.output_level) > 0.31
            table[f"i{side}"][beyond] *= 1.05
    distorted, _ = model.fit_dc(tables, NO_SENSE)
    for name in LAW:
        assert distorted[name] == pytest.approx(clean[name], rel=1e-9, abs=1e-12), name


# small-signal fit

def test_two_pole_response_reads_back():
    frequency = np.logspace(0, 8, 161)
    load = 1 / 9.8e3 + 2j * np.pi * frequency * 2e-12
    responses = [*model.differential_response(TYPICAL, frequency, load), *model.output_response(TYPICAL, frequency)]
    known = {"gm_stage2": TYPICAL.gm_stage2, "r_stage2": TYPICAL.r_stage2, "c_stage2": TYPICAL.c_stage2,
             "sense_resistance": TYPICAL.sense_resistance}
    start = {"gm_stage1": 2e-3, "r_stage1": 0.5e6, "c_stage1": 1e-13, "c_miller_effective": 4e-12, "r_zero_effective": 800}
    fitted, error = model.fit_differential(frequency, responses, load, known, start)
    assert error < 1e-6
    for name, value in fitted.items():
        assert value == pytest.approx(getattr(TYPICAL, name), rel=1e-3), name


def test_ss_cold_traces_fit():
    linear, quality = model.fit_ac(model.read_ac(CASES / "ss_cold"), SS_COLD, SS_COLD_OUTPUT_CAPACITANCE)
    assert linear["c_stage2"] == SS_COLD_OUTPUT_CAPACITANCE
    assert linear["c_miller_effective"] == pytest.approx(2.29e-12, rel=0.02)
    assert linear["r_zero_effective"] == pytest.approx(320, rel=0.05)
    assert linear["gm_stage1"] == pytest.approx(1.17e-3, rel=0.02)
    assert quality["differential_fit_error"] < 0.04


def test_garbled_ac_traces_raise():
    tables = model.read_ac(CASES / "ss_cold")
    # the p-side stage 1 and core outputs probed the wrong way round
    tables[0]["outp"], tables[0]["o1p"] = tables[0]["o1p"], tables[0]["outp"]
    with pytest.raises(FitError, match="outside their ranges.*c_miller_effective"):
        model.fit_ac(tables, SS_COLD, SS_COLD_OUTPUT_CAPACITANCE)


def test_ranges_name_every_value_outside():
    with pytest.raises(FitError) as raised:
        model.check_ranges({"c_stage2": 1.75e-37, "c_miller_effective": 2e-12, "r_zero_effective": 5000.0})
    assert "r_zero_effective" in str(raised.value) and "c_miller_effective" not in str(raised.value)
    with pytest.raises(FitError) as raised:
        model.check_ranges({"c_miller_effective": 0.5e-12, "r_zero_effective": 170.0})
    assert "c_miller_effective" in str(raised.value) and "r_zero_effective" not in str(raised.value)
    with pytest.raises(FitError):
        model.check_ranges({"gm_stage1": float("nan")})
    model.check_ranges(dataclasses.asdict(TYPICAL))


def test_two_poles_move_with_the_miller_capacitor():
    dominant, second = TYPICAL.poles_hz(2e-12)
    doubled = dataclasses.replace(TYPICAL, c_miller_effective=2 * TYPICAL.c_miller_effective)
    assert doubled.poles_hz(2e-12)[0] == pytest.approx(dominant / 2, rel=0.05)
    assert second > 10 * 2 * np.pi * dominant


def test_common_loop_reads_back():
    frequency = np.logspace(0, 8, 161)
    load = 2j * np.pi * frequency * 2e-12
    response = model.common_response(TYPICAL, frequency, load)
    known = {name: getattr(TYPICAL, name) for name in ("gm_stage1", "r_stage1", "c_stage1", "c_miller_effective",
                                                         "r_zero_effective", "c_stage2", "gm_stage2", "r_stage2")}
    gm_cmfb, error = model.fit_common(frequency, response, load, known, 1e-3)
    assert gm_cmfb == pytest.approx(TYPICAL.gm_cmfb, rel=1e-4)


# supply coupling

def test_supply_coupling_reads_back():
    frequency = np.logspace(0, 8, 161)
    load = 1 / 11.5e3 + 2j * np.pi * frequency * 2e-12
    stage1, output = model.supply_response(TYPICAL, frequency, load)
    known = dataclasses.asdict(TYPICAL)
    fitted, error = model.fit_supply(frequency, stage1, output, load, known)
    assert error < 1e-5
    for name in ["supply_time", *model.SUPPLY_GAINS]:
        assert fitted[name] == pytest.approx(getattr(TYPICAL, name), rel=1e-3), name


def test_supply_coupling_is_zero_at_dc_off_its_lags():
    fast, band = model.supply_shapes(np.array([0.0, 1e12]), 20e-9)
    assert fast[0] == 0 and band[0] == 0
    assert abs(fast[1] - 1) < 1e-3 and abs(band[1]) < 1e-3


def test_supply_fit_needs_a_response():
    frequency = np.logspace(0, 8, 161)
    load = np.full(frequency.size, 1 / 11.5e3)
    with pytest.raises(FitError, match="no response"):
        model.fit_supply(frequency, np.zeros(frequency.size), np.zeros(frequency.size), load, dataclasses.asdict(TYPICAL))
    with pytest.raises(FitError, match="too few"):
        model.fit_supply(frequency[:5], np.ones(5), np.ones(5), load[:5], dataclasses.asdict(TYPICAL))


def test_supply_run_of_another_sweep_fails():
    table = {"frequency": np.logspace(0, 8, 161)}
    with pytest.raises(FitError, match="different frequencies"):
        model.fit_supply_run({"frequency": np.logspace(0, 8, 81)}, table, dataclasses.asdict(TYPICAL), 70e6)


# slew and the unbiased outputs

def test_step_reads_back():
    table = model.read_step(CASES / "step")
    slew, recovery = model.step_response(table["time"], table["differential"])
    # the case slews at 50 V/us to 0.3 V from its final value, then settles with a 6 ns time constant
    assert slew == pytest.approx(50e6, rel=1e-6)
    assert recovery == pytest.approx(18e-9 + 6e-9 * np.log(3), abs=0.1e-9)


def test_step_cut_short_fails():
    with pytest.raises(WaveformError, match="truncated"):
        model.read_step(CASES / "step_short")


def test_step_that_has_not_settled_fails():
    table = model.read_step(CASES / "step")
    time, differential = table["time"], table["differential"].copy()
    differential[time > 380e-9] -= 0.01
    with pytest.raises(MeasurementError, match="not settled"):
        model.step_response(time, differential)
    with pytest.raises(MeasurementError, match="too little"):
        model.step_response(time, 0.1 * table["differential"])


def test_empty_or_garbled_step_fails(tmp_path):
    path = tmp_path / "model_tran_step.txt"
    path.write_text("")
    with pytest.raises(WaveformError, match="empty"):
        model.read_step(tmp_path)
    path.write_text(" time differential common\n 0 0 0.9\n 1e-9 slewing 0.9\n")
    with pytest.raises(WaveformError, match="not a number"):
        model.read_step(tmp_path)
    path.unlink()
    with pytest.raises(WaveformError, match="no such waveform"):
        model.read_step(tmp_path)


def test_sense_resistance_is_taken_out_of_the_law():
    tables = ramp_tables(TYPICAL)
    plain = model.side_points(tables, TYPICAL.stage1_level, TYPICAL.output_level, NO_SENSE)[2]
    # the loads see less current by what the sense resistors take between the outputs
    for table in tables:
        apart = table["outp"] - table["outn"]
        table["ip"] = table["ip"] - apart / 100e3
        table["in"] = table["in"] + apart / 100e3
    restored = model.side_points(tables, TYPICAL.stage1_level, TYPICAL.output_level, 100e3)[2]
    assert np.allclose(restored, plain, rtol=0, atol=1e-15)


def test_sense_resistance_reads_back():
    table = {"outp": np.array([0.9, 1.05]), "outn": np.array([0.9, 0.75]),
             "ip": np.array([0.0, -3e-6]), "in": np.array([0.0, 3e-6])}
    assert model.sense_resistance(table) == pytest.approx(100e3)
    table["ip"], table["in"] = -table["ip"], -table["in"]
    with pytest.raises(FitError, match="sense resistors were expected"):
        model.sense_resistance(table)
    with pytest.raises(FitError, match="too little"):
        model.sense_resistance({"outp": np.array([0.9]), "outn": np.array([0.9]), "ip": np.array([0.0]), "in": np.array([0.0])})


def test_idle_resistance_reads_back():
    assert model.idle_resistance(model.read_idle(CASES / "idle")) == pytest.approx((3.156e-3 + 3.160e-3) / 2 / 3.99e-5)


def test_idle_outputs_that_source_current_fail():
    with pytest.raises(FitError, match="pull-down to vss was expected"):
        model.idle_resistance(model.read_idle(CASES / "idle_sourcing"))


def test_tail_current_meets_the_slew():
    # a slew that follows the square root of the tail current, as a soft limit does
    runs = []

    def simulate(parameters):
        runs.append(parameters.tail_current)
        return 45e6 * np.sqrt(parameters.tail_current / 0.1e-3)

    refined, slew = model.refine_tail_current(TYPICAL, 50.9e6, simulate)
    assert slew == pytest.approx(50.9e6, rel=model.SLEW_TOLERANCE)
    assert refined.tail_current == pytest.approx(0.1e-3 * (50.9 / 45) ** 2, rel=2 * model.SLEW_TOLERANCE)
    assert len(runs) <= model.SLEW_RUNS and refined.gm_stage1 == TYPICAL.gm_stage1


def test_tail_current_that_cannot_meet_the_slew_fails():
    with pytest.raises(FitError, match="did not come within"):
        model.refine_tail_current(TYPICAL, 50.9e6, lambda parameters: 30e6)


# netlists and traces

def test_output_capacitance_reads_the_output_node():
    # voutp: 30 fF to vss, twice 5 fF to voutn; voutn: 40 fF to vss, 10 fF to vdd, twice 5 fF to voutp
    assert model.output_capacitance((CASES / "core.spice").read_text()) == pytest.approx(55e-15, rel=1e-9)


def test_output_capacitance_needs_the_core(tmp_path):
    with pytest.raises(FitError, match="0 whole subcircuits pga_ota"):
        model.output_capacitance((CASES / "network.spice").read_text())
    garbled = (CASES / "core.spice").read_text().replace("30f", "30q")
    with pytest.raises(FitError, match="not a SPICE number"):
        model.output_capacitance(garbled)


def test_network_is_kept_without_the_core():
    text = (CASES / "core.spice").read_text() + (CASES / "network.spice").read_text()
    kept = model.without_core(text)
    assert ".subckt pga_feedback" in kept and ".subckt pga_ota" not in kept and "cwirevoutp" in kept
    with pytest.raises(FitError, match="no subcircuit pga_feedback"):
        model.without_core((CASES / "core.spice").read_text())
    with pytest.raises(FitError, match="2 whole subcircuits"):
        model.without_core(text + (CASES / "core.spice").read_text())


def test_missing_traces_fail(tmp_path):
    with pytest.raises(WaveformError):
        model.read_dc(tmp_path)
    with pytest.raises(WaveformError):
        model.read_ac(tmp_path)


def test_garbled_trace_fails(tmp_path):
    names = "time drive o1p o1n outp outn ip in supply reference reference_current high_rail low_rail"
    for load, inject in model.DC_RUNS:
        (tmp_path / f"model_dc_{load}_{inject}.txt").write_text(f"{names}\n0 -0.2 0.8 0.8 1.3 0.5 1e-5\n")
    with pytest.raises(WaveformError):
        model.read_dc(tmp_path)


def test_trace_without_a_hold_fails():
    tables = ramp_tables(TYPICAL)
    tables[1]["drive"][:2] = 0.1
    with pytest.raises(FitError, match="hold at zero drive"):
        model.fit_dc(tables, NO_SENSE)


def test_card_names_every_parameter():
    card = TYPICAL.card("fitted")
    assert card.startswith(f".model fitted {model.MODULE} ")
    assert len(card.split()) == 3 + len(dataclasses.fields(model.Parameters))


def test_card_names_the_parameters_of_the_verilog_a():
    source = (model.ROOT / "models" / "pga_ota.va").read_text()
    declared = {line.split()[2] for line in source.splitlines() if line.strip().startswith("parameter real")}
    assert declared == {field.name for field in dataclasses.fields(model.Parameters)}


def test_deck_replaces_the_core():
    cells = [".include /run/network.spice", *model.model_lines(TYPICAL)]
    text = model.deck("benches/hd3.sp", "/kit/header.spice", cells, "/build/pga_ota.osdi")
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert "$ROOT" not in text
    assert not any("circuits/pga_ota.spice" in line or "circuits/pga_feedback.spice" in line for line in lines)
    assert lines[lines.index(".control") + 1] == "pre_osdi /build/pga_ota.osdi"
    assert sum(line.startswith(".subckt pga_ota ") for line in lines) == 1


def test_deck_without_title_or_control_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "untitled.sp").write_text(".include x\n.end\n")
    (tmp_path / "benches" / "batch.sp").write_text("* title\ntran 1n 1u\n.end\n")
    for bench in ("benches/untitled.sp", "benches/batch.sp", "benches/missing.sp"):
        with pytest.raises(FitError):
            model.deck(bench, "header.spice", [], None)


# the compiled model in ngspice

SUPPLY_DECK = """* macromodel in a resistive 12 dB loop
.include card.spice
.param supply=1.8 reference=10u drive=0
vdd vdd 0 {supply}
vss vss 0 0
iref 0 iref {reference}
vcm vcm 0 0.9
vena ena 0 {supply}
vinp inp 0 dc {0.9 + drive / 2} ac 0.5
vinn inn 0 dc {0.9 - drive / 2} ac -0.5
r1p inp xp 2.3k
r1n inn xn 2.3k
rfp voutp xp 9.2k
rfn voutn xn 9.2k
x1 xp xn voutp voutn voutp voutn vcm iref ena vdd vss pga_ota
.control
pre_osdi OSDI
RUNS
alterparam supply = 1.8
alterparam reference = 10u
alterparam drive = 2
reset
op
print v(voutp) v(voutn)
.endc
.end
"""


def test_model_needs_supply_and_reference(tmp_path):
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing (make model compiles it)")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    (tmp_path / "card.spice").write_text("\n".join(model.model_lines(TYPICAL)) + "\n")
    runs = "".join(f"alterparam supply = {supply}\nalterparam reference = {reference}\nreset\nac lin 1 1k 1k\n"
                   "print mag(v(voutp) - v(voutn))\n" for supply, reference in (("1.8", "10u"), ("0", "10u"), ("1.8", "0")))
    (tmp_path / "run.sp").write_text(SUPPLY_DECK.replace("OSDI", str(model.OSDI)).replace("RUNS\n", runs))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "rror" not in log and "unrecognized parameter" not in log, log
    gains = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("mag(")]
    assert len(gains) == 3, log
    # the loop gain of 4 with vdd and iref, and only the passive path of the network without either
    assert gains[0] == pytest.approx(4.0, rel=0.01)
    assert gains[1] < 1.01 and gains[2] < 1.01
    levels = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in log.splitlines()
              if line.startswith(("v(voutp)", "v(voutn)"))}
    # driven far past full scale, the outputs stop inside the rails
    assert -0.01 < levels["v(voutp)"] < 0.1 and 1.7 < levels["v(voutn)"] < 1.81


LINEAR_DECK = """* macromodel in a resistive 12 dB loop, its supply response and its outputs without a reference current
.include card.spice
.param reference=10u
vdd vdd 0 1.8 ac 1
vss vss 0 0
iref 0 iref {reference}
vcm vcm 0 0.9
vena ena 0 1.8
vinp inp 0 0.9
vinn inn 0 0.9
r1p inp xp 2.3k
r1n inn xn 2.3k
rfp voutp xp 9.2k
rfn voutn xn 9.2k
cloadp voutp 0 2p
cloadn voutn 0 2p
x1 xp xn voutp voutn voutp voutn vcm iref ena vdd vss pga_ota
.control
pre_osdi OSDI
set wr_singlescale
set wr_vecnames
ac dec 1 1k 10meg
let common = (v(voutp) + v(voutn)) / 2
wrdata supply.txt common
alterparam reference = 0
reset
op
print v(voutp) v(voutn) i(vdd)
.endc
.end
"""


def test_model_follows_its_supply_response_and_pulls_down_without_reference(tmp_path):
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing (make model compiles it)")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    # a linear stage 2 with no offset, so that the operating point lies at the origin of the law
    linear = dataclasses.replace(TYPICAL, stage2_current=0, **{name: 0 for name, a, b in model.STAGE2_TERMS if a + b > 1})
    (tmp_path / "card.spice").write_text("\n".join(model.model_lines(linear)) + "\n")
    (tmp_path / "run.sp").write_text(LINEAR_DECK.replace("OSDI", str(model.OSDI)))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "rror" not in log and "unrecognized parameter" not in log, log
    table = read_table(tmp_path / "supply.txt", ["frequency", "common"])
    frequency = table["frequency"]
    s = 2j * np.pi * frequency
    load = 1 / (9.2e3 + 1 / (1 / 2.3e3 + s * linear.input_capacitance)) + s * 2e-12
    expected = model.supply_response(linear, frequency, load)[1]
    assert np.allclose(table["common"], expected, rtol=1e-3, atol=0), (table["common"], expected)
    levels = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in log.splitlines()
              if line.startswith(("v(voutp)", "v(voutn)", "i(vdd)"))}
    pulled = 0.9 * linear.off_resistance / (linear.off_resistance + 11.5e3)
    assert levels["v(voutp)"] == pytest.approx(pulled, rel=1e-3) and levels["v(voutn)"] == pytest.approx(pulled, rel=1e-3)
    assert abs(levels["i(vdd)"]) < 1e-12
