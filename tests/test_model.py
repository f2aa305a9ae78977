import dataclasses

import numpy as np
import pytest

from pga import model
from pga.model import FitError
from pga.waveform import WaveformError

LAW = {"stage2_current": -3e-5, "gm_stage2": 2.9e-3, "r_stage2": 19e3,
       "stage2_uu": 5e-3, "stage2_uv": 1.4e-4, "stage2_vv": 4e-7,
       "stage2_uuu": -3e-3, "stage2_uuv": 4.6e-4, "stage2_uvv": -7.6e-5, "stage2_vvv": 2e-5}

TYPICAL = model.Parameters(
    input_capacitance=0.6e-12, gm_stage1=0.96e-3, r_stage1=1.3e6, c_stage1=0.48e-12, stage1_level=0.83,
    **LAW, c_stage2=0.14e-12, output_level=0.9, swing_low=-0.07, swing_high=0.06, output_low=-0.35,
    output_high=0.35, c_miller=2e-12, r_zero=170, gm_cmfb=0.34e-3, r_reference=68e3, supply_current=1.1e-3)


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
            output = np.linspace(-0.35, 0.35, 200)
            u.append(-(output / resistance + pushed) / LAW["gm_stage2"])
            v.append(output)
    u, v = np.concatenate(u), np.concatenate(v)
    return u, v, -law(u, v)


def test_stage2_law_reads_back():
    fitted = model.fit_stage2(*traces([6e3, 2.5e3]))
    for name, value in LAW.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6), name


def test_stage2_law_catches_a_flipped_cubic():
    u, v, current = traces([6e3, 2.5e3])
    fitted = model.fit_stage2(u, v, current + 2 * LAW["stage2_uuu"] * u ** 3)
    assert fitted["stage2_uuu"] == pytest.approx(-LAW["stage2_uuu"], rel=1e-6)


def test_stage2_law_needs_more_than_one_line():
    output = np.linspace(-0.35, 0.35, 400)
    u = -output / (LAW["gm_stage2"] * 6e3)
    with pytest.raises(FitError):
        model.fit_stage2(u, output, -law(u, output))


def test_two_pole_response_reads_back():
    frequency = np.logspace(0, 8, 161)
    load = 1 / 9.8e3 + 2j * np.pi * frequency * 2e-12
    responses = [*model.differential_response(TYPICAL, frequency, load), *model.output_response(TYPICAL, frequency)]
    known = {"gm_stage2": TYPICAL.gm_stage2, "r_stage2": TYPICAL.r_stage2}
    start = {"gm_stage1": 2e-3, "r_stage1": 0.5e6, "c_stage1": 1e-13, "c_miller": 4e-12, "r_zero": 800, "c_stage2": 1e-12}
    fitted, error = model.fit_differential(frequency, responses, load, known, start)
    assert error < 1e-6
    for name, value in fitted.items():
        assert value == pytest.approx(getattr(TYPICAL, name), rel=1e-3), name


def test_two_poles_move_with_the_miller_capacitor():
    dominant, second = TYPICAL.poles_hz(2e-12)
    doubled = dataclasses.replace(TYPICAL, c_miller=2 * TYPICAL.c_miller)
    assert doubled.poles_hz(2e-12)[0] == pytest.approx(dominant / 2, rel=0.05)
    assert second > 10 * 2 * np.pi * dominant


def test_common_loop_reads_back():
    frequency = np.logspace(0, 8, 161)
    load = 2j * np.pi * frequency * 2e-12
    response = model.common_response(TYPICAL, frequency, load)
    known = {name: getattr(TYPICAL, name) for name in ("gm_stage1", "r_stage1", "c_stage1", "c_miller", "r_zero",
                                                         "c_stage2", "gm_stage2", "r_stage2")}
    gm_cmfb, error = model.fit_common(frequency, response, load, known, 1e-3)
    assert gm_cmfb == pytest.approx(TYPICAL.gm_cmfb, rel=1e-4)


def test_missing_traces_fail(tmp_path):
    with pytest.raises(WaveformError):
        model.read_dc(tmp_path)
    with pytest.raises(WaveformError):
        model.read_ac(tmp_path)


def test_garbled_trace_fails(tmp_path):
    names = "time drive o1p o1n outp outn ip in supply reference reference_current"
    for load, inject in model.DC_RUNS:
        (tmp_path / f"model_dc_{load}_{inject}.txt").write_text(f"{names}\n0 -0.2 0.8 0.8 1.3 0.5 1e-5\n")
    with pytest.raises(WaveformError):
        model.read_dc(tmp_path)


def test_card_names_every_parameter():
    card = TYPICAL.card("fitted")
    assert card.startswith(f".model fitted {model.MODULE} ")
    assert len(card.split()) == 3 + len(dataclasses.fields(model.Parameters))


def test_deck_replaces_the_core(tmp_path, monkeypatch):
    text = model.deck("benches/hd3.sp", "/kit/header.spice", model.model_lines(TYPICAL), "/build/pga_ota.osdi")
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert "$ROOT" not in text
    assert not any("circuits/pga_ota.spice" in line for line in lines)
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
