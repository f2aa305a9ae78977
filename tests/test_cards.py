import dataclasses

import numpy as np
import pytest

from pga import cards, model
from test_model import TYPICAL

CORNER = {"name": "ss_cold", "process": "ss", "vdd": 1.7, "temp": -40, "res": "high", "cap": "high"}
FIGURES = ("hd3_transistors_dbc = -98.1381\nhd3_model_dbc = -96.4939\nhd3_delta_db = 1.64417\n"
           "slew_transistors_v_per_us = 45.2\nslew_model_v_per_us = 45.5\nfit_error_supply = 0.046\n")


def run_folder(tmp_path, figures=FIGURES, card=None):
    folder = tmp_path / "ss_cold" / "spec" / "model" / "ss_cold"
    (folder / "fit").mkdir(parents=True)
    (folder / "pga_ota_model.spice").write_text(card or "\n".join(model.model_lines(TYPICAL)) + "\n")
    (folder / "command.log").write_text("fit: ...\nfit_error_law = 2.5e-08\n" + figures)
    names = "time drive o1p o1n outp outn ip in supply reference reference_current high_rail low_rail"
    for index, (load, inject) in enumerate(model.DC_RUNS):
        rows = [f"{t} 0 0.83 0.83 {0.9 + swing} {0.9 - swing} 0 0 1e-3 0.68 1e-5 1.7 0"
                for t, swing in enumerate(np.linspace(-0.85, 0.86 - 0.01 * index, 20))]
        (folder / "fit" / f"model_dc_{load}_{inject}.txt").write_text(names + "\n" + "\n".join(rows) + "\n")
    return folder


def test_card_wraps_the_fitted_model(tmp_path):
    folder = run_folder(tmp_path)
    parameters = cards.fitted_parameters(folder / "pga_ota_model.spice")
    assert parameters == TYPICAL
    text = cards.card("ss_cold", CORNER, parameters, cards.printed(folder / "command.log", cards.FIGURES),
                      cards.ramp_reach(folder / "fit"), "abc1234")
    lines = text.splitlines()
    assert f".subckt pga_ota {model.PORTS}" in lines
    assert f"nmacro {model.PORTS} pga_ota_ss_cold" in lines
    assert lines[-1] == TYPICAL.card("pga_ota_ss_cold")
    assert "at commit abc1234" in lines[1] and "--corner ss_cold" in lines[1]
    assert "0.600 V to 1.200 V" in text and "0.040 V and 1.760 V" in text
    assert "-96.49 dBc against -98.14 dBc" in text and "1.64 dB apart" in text
    assert "130.0 uA" in text and "45.5 V/us against 45.2 V/us" in text and "within 5 % rms" in text
    assert "holds at ss_cold only" in text and "80 ohm" in text and "(100 kohm) between the outputs" in text


def test_unchecked_card_is_refused(tmp_path):
    folder = run_folder(tmp_path, figures="hd3_transistors_dbc = -98.1\n")
    with pytest.raises(cards.CardError, match="hd3_model_dbc, hd3_delta_db, slew_transistors_v_per_us"):
        cards.printed(folder / "command.log", cards.FIGURES)


def test_card_of_another_model_is_refused(tmp_path):
    stale = TYPICAL.card("fitted").replace(" c_miller_effective=", " c_miller=")
    folder = run_folder(tmp_path, card=stale + "\n")
    with pytest.raises(cards.CardError, match="c_miller"):
        cards.fitted_parameters(folder / "pga_ota_model.spice")


def test_failed_corner_writes_no_card(tmp_path, monkeypatch):
    monkeypatch.setattr(cards, "revision", lambda root: "abc1234")
    run_folder(tmp_path, figures="")
    out = tmp_path / "models"
    out.mkdir()
    status = cards.main(["--config", "signoff/pga.toml", "--runs", str(tmp_path), "--corners", "ss_cold", "--out", str(out)])
    assert status == 1 and not list(out.iterdir())


def test_unknown_corner_fails(tmp_path):
    assert cards.main(["--config", "signoff/pga.toml", "--runs", str(tmp_path), "--corners", "nocorner",
                       "--out", str(tmp_path)]) == 1
