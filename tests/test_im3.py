import csv
from pathlib import Path

import numpy as np
import pytest

from pga import im3
from pga.measure import MeasurementError
from pga.spice import SimulationError
from pga.waveform import WaveformError

CASES = Path(__file__).parent / "cases"

CENTRE, SPACING = 500e3, 20e3
LOWER, UPPER = 490e3, 510e3
SETTLE, PERIODS = 4, 1
STOP = im3.stop_time(CENTRE, SPACING, SETTLE, PERIODS)

COMMAND = ("python3 -m pga.im3 run --centre 500e3 --spacings 20e3 100e3 --amplitudes 0.5 1.0 --ranges 12 "
           "--settle 4 --periods 1 --workers 2")


def two_tone(lower_tone=0.25, upper_tone=0.2, lower_dbc=-60.0, upper_dbc=-72.0):
    """A linearized two-tone output with known products, a start-up transient and a third harmonic beside them."""
    time = np.arange(round(STOP / 1e-9) + 1) * 1e-9
    signal = (lower_tone * np.sin(2 * np.pi * LOWER * time)
              + upper_tone * np.cos(2 * np.pi * UPPER * time + 0.3)
              + lower_tone * 10 ** (lower_dbc / 20) * np.sin(2 * np.pi * (2 * LOWER - UPPER) * time + 1.1)
              + upper_tone * 10 ** (upper_dbc / 20) * np.sin(2 * np.pi * (2 * UPPER - LOWER) * time - 0.7)
              + 1e-3 * np.sin(2 * np.pi * 3 * LOWER * time)
              + 0.1 * np.exp(-time / 0.2e-6))
    return time, signal


def write_waveform(path, time, signal):
    rows = "\n".join(f" {t:.10e} {0.9 + v / 2:.10e} {0.9 - v / 2:.10e}" for t, v in zip(time, signal))
    path.write_text(" time v(voutp) v(voutn)\n" + rows + "\n")


def test_products_read_back():
    result = im3.intermodulation(*two_tone(), LOWER, UPPER, PERIODS, STOP)
    assert result.lower_dbc == pytest.approx(-60.0, abs=0.05)
    assert result.upper_dbc == pytest.approx(-72.0, abs=0.05)
    assert result.im3_dbc == pytest.approx(-60.0, abs=0.05)
    assert result.output_vppd == pytest.approx(0.9, rel=1e-3)


def test_larger_product_is_taken_from_either_side():
    result = im3.intermodulation(*two_tone(lower_dbc=-80.0, upper_dbc=-65.0), LOWER, UPPER, PERIODS, STOP)
    assert result.lower_dbc == pytest.approx(-80.0, abs=0.05)
    assert result.im3_dbc == pytest.approx(-65.0, abs=0.05)


def test_window_must_hold_whole_periods_of_both_tones():
    time, signal = two_tone()
    with pytest.raises(MeasurementError):
        im3.intermodulation(time, signal, LOWER, UPPER, 2, STOP)
    with pytest.raises(MeasurementError):
        im3.intermodulation(time, signal, LOWER + 0.5, UPPER, PERIODS, STOP)


def test_point_reads_its_waveform(tmp_path):
    write_waveform(tmp_path / "im3.txt", *two_tone())
    result = im3.measure_point(tmp_path, CENTRE, SPACING, PERIODS, STOP)
    assert result.im3_dbc == pytest.approx(-60.0, abs=0.05)


@pytest.mark.parametrize("case", ["empty.txt", "truncated.txt", None])
def test_bad_waveform_fails(tmp_path, case):
    if case is not None:
        (tmp_path / "im3.txt").write_text((CASES / case).read_text())
    with pytest.raises(WaveformError):
        im3.measure_point(tmp_path, CENTRE, SPACING, PERIODS, STOP)


def test_short_run_fails(tmp_path):
    time, signal = two_tone()
    keep = time < STOP / 2
    write_waveform(tmp_path / "im3.txt", time[keep], signal[keep])
    with pytest.raises(WaveformError):
        im3.measure_point(tmp_path, CENTRE, SPACING, PERIODS, STOP)


def sweep():
    return im3.parser().parse_args(COMMAND.split()[3:])


def test_deck_parameters_are_set():
    text = im3.with_parameters(".param output_vppd=1 spacing=20k range_db=12 stop=120u\n.param lower={spacing / 2}\n",
                               {"spacing": 100e3, "stop": 3e-5})
    assert text.splitlines() == [".param output_vppd=1 spacing=100000 range_db=12 stop=3e-05", ".param lower={spacing / 2}"]
    with pytest.raises(im3.SweepError):
        im3.with_parameters(".param spacing=20k\n", {"amplitude": 1})


def test_failed_simulation_is_recorded(tmp_path, monkeypatch):
    def crash(text, folder, name):
        raise SimulationError(f"ngspice failed on {folder}/{name}.sp")

    monkeypatch.setattr(im3, "run_deck", crash)
    point = im3.Point(12, 20e3, 1.0)
    row, result = im3.run_point("tt", point, tmp_path, "header.spice", [], None, sweep())
    assert result is None
    assert row.im3_dbc is None
    assert row.status.startswith("failed: ngspice failed")
    assert row.fields()["im3_dbc"] == ""


def write_config(tmp_path):
    config = tmp_path / "im3.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n'
                      '[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.7\ntemp = 85\n\n'
                      f'[[bench]]\nname = "im3"\ncell = "pga_ota"\ncommand = "{COMMAND}"\n')
    return config


def test_collector_lists_failed_points_and_fails(tmp_path):
    points = im3.sweep_points(sweep())
    record = tmp_path / "runs" / "tt" / "spec" / "im3" / "tt" / "im3.csv"
    record.parent.mkdir(parents=True)
    rows = [im3.Row("tt", point, -100.0 + index, "ok") for index, point in enumerate(points[1:])]
    im3.write_record(record, [im3.Row("tt", points[0], None, "failed: ngspice failed")] + rows)
    out_csv, out_rst = tmp_path / "im3.csv", tmp_path / "im3.rst"
    status = im3.main(["collect", str(write_config(tmp_path)), "--runs", str(tmp_path / "runs"),
                       "--corners", "tt", "ss_hot", "--csv", str(out_csv), "--rst", str(out_rst)])
    assert status == 1

    lines = out_csv.read_text().splitlines()
    assert lines[0] == "# generated by make im3-sweep"
    table = list(csv.DictReader(lines[1:]))
    assert list(table[0]) == im3.COLUMNS
    assert len(table) == 2 * len(points)
    assert table[0]["status"] == "failed: ngspice failed" and table[0]["im3_dbc"] == ""
    assert table[1]["status"] == "ok" and float(table[1]["im3_dbc"]) == -100.0
    assert all(entry["status"].startswith("failed: the corner run left no record") for entry in table[len(points):])

    page = out_rst.read_text()
    assert page.startswith(".. generated by make im3-sweep")
    assert "tt, 12 dB range, 20 kHz spacing, 0.5 Vppd: ngspice failed" in page


def test_collector_refuses_a_garbled_record(tmp_path):
    record = tmp_path / "runs" / "tt" / "spec" / "im3" / "tt" / "im3.csv"
    record.parent.mkdir(parents=True)
    record.write_text("corner,range_db,spacing_khz,output_vppd,im3_dbc,status\ntt,12,20,0.5,,ok\n")
    status = im3.main(["collect", str(write_config(tmp_path)), "--runs", str(tmp_path / "runs"),
                       "--corners", "tt", "--csv", str(tmp_path / "im3.csv"), "--rst", str(tmp_path / "im3.rst")])
    assert status == 1
    assert not (tmp_path / "im3.csv").exists()
