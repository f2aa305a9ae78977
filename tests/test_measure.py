from pathlib import Path

import numpy as np
import pytest

from pga import measure
from pga.measure import MeasurementError
from pga.waveform import WaveformError, read_table, require_span

CASES = Path(__file__).parent / "cases"
FREQUENCY = 500e3
PERIODS = 8


def sampled(amplitudes, points_per_period=400, phases=None):
    time = np.arange(PERIODS * points_per_period + 1) / (points_per_period * FREQUENCY)
    signal = 0.9 + np.zeros_like(time)
    for order, amplitude in amplitudes.items():
        phase = 0.0 if phases is None else phases[order]
        signal += amplitude * np.sin(2 * np.pi * order * FREQUENCY * time + phase)
    return time, signal


def test_harmonics_read_back():
    amplitude = 0.5
    time, signal = sampled({1: amplitude, 2: amplitude * 10 ** (-40 / 20), 3: amplitude * 10 ** (-60 / 20)},
                           phases={1: 0.3, 2: 1.1, 3: -0.7})
    assert measure.harmonic_dbc(time, signal, FREQUENCY, PERIODS, 2) == pytest.approx(-40, abs=0.5)
    assert measure.harmonic_dbc(time, signal, FREQUENCY, PERIODS, 3) == pytest.approx(-60, abs=0.5)


def test_third_harmonic_at_minus_40_is_not_read_as_minus_60():
    time, signal = sampled({1: 0.25, 3: 0.25 * 10 ** (-40 / 20), 5: 0.25 * 10 ** (-60 / 20)})
    assert measure.harmonic_dbc(time, signal, FREQUENCY, PERIODS, 3) == pytest.approx(-40, abs=0.5)
    assert measure.harmonic_dbc(time, signal, FREQUENCY, PERIODS, 5) == pytest.approx(-60, abs=0.5)


def test_pure_sine_reads_below_minus_100():
    time, signal = sampled({1: 0.5})
    assert measure.harmonic_dbc(time, signal, FREQUENCY, PERIODS, 3) < -100


def test_window_must_be_uniform():
    time, signal = sampled({1: 0.5})
    time = time.copy()
    time[-5] += 0.3 * (time[1] - time[0])
    with pytest.raises(MeasurementError):
        measure.harmonic_dbc(time, signal, FREQUENCY, PERIODS, 3)


def test_waveform_shorter_than_the_window_fails():
    time, signal = sampled({1: 0.5})
    with pytest.raises(MeasurementError):
        measure.harmonic_dbc(time[: len(time) // 2], signal[: len(time) // 2], FREQUENCY, PERIODS, 3)


def test_first_order_corner():
    corner = 7.3e6
    frequency = np.logspace(3, 9, 241)
    gain = 4.0 / (1 + 1j * frequency / corner)
    assert measure.bandwidth_3db(frequency, gain) == pytest.approx(corner, rel=0.02)


def test_corner_above_the_sweep_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasurementError):
        measure.bandwidth_3db(frequency, 1.0 / (1 + 1j * frequency / 1e8))


def test_flat_density_integrates():
    density = 20e-9
    frequency = np.logspace(3, 8, 101)
    expected = density * np.sqrt(5e6 - 10e3)
    value = measure.integrated_rms(frequency, np.full_like(frequency, density), 10e3, 5e6)
    assert value == pytest.approx(expected, rel=0.02)


def test_band_outside_the_density_fails():
    frequency = np.logspace(5, 8, 31)
    with pytest.raises(MeasurementError):
        measure.integrated_rms(frequency, np.full_like(frequency, 1e-8), 10e3, 5e6)


@pytest.mark.parametrize("values", [[61.2, 57.9], [57.9, 61.2]])
def test_worst_under_a_minimum(values):
    assert measure.worst(values, "min") == 57.9


@pytest.mark.parametrize("values", [[-61.0, -58.5], [-58.5, -61.0]])
def test_worst_under_a_maximum(values):
    assert measure.worst(values, "max") == -58.5


def test_worst_needs_values():
    with pytest.raises(MeasurementError):
        measure.worst([], "max")


@pytest.mark.parametrize("measured, expected", [
    ([0.05, 11.9], 0.1),
    ([-0.25, 12.0], 0.25),
    ([0.0, -20.0], 32.0),
    ([0.1, 12.4], 0.4),
])
def test_gain_error_counts_either_sign(measured, expected):
    assert measure.gain_error_db(measured, [0.0, 12.0]) == pytest.approx(expected)


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(0, 10, 2001)
    loop = two_pole(frequency, 1e4, 1e3, 20e6)
    margin, crossing = measure.phase_margin(frequency, loop)
    # unity crossing of a two-pole loop, from |T| = 1
    x = np.sqrt((-(1e3 ** 2 + 20e6 ** 2) + np.sqrt((1e3 ** 2 + 20e6 ** 2) ** 2
                 + 4 * ((1e4 * 1e3 * 20e6) ** 2 - (1e3 * 20e6) ** 2))) / 2)
    expected = 180 - np.degrees(np.arctan(x / 1e3) + np.arctan(x / 20e6))
    assert crossing == pytest.approx(x, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)


def three_equal_poles(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole) ** 3


def test_gain_margin_of_three_equal_poles():
    # each pole gives 60 degrees at sqrt(3) times its frequency, where |T| is gain / 8
    frequency = np.logspace(0, 10, 4001)
    margin, where = measure.gain_margin(frequency, three_equal_poles(frequency, 4.0, 1e6))
    assert where == pytest.approx(np.sqrt(3) * 1e6, rel=0.005)
    assert margin == pytest.approx(20 * np.log10(2.0), abs=0.05)


def test_gain_margin_needs_the_phase_to_reach_180_degrees():
    frequency = np.logspace(0, 10, 201)
    with pytest.raises(MeasurementError, match="never reaches"):
        measure.gain_margin(frequency, two_pole(frequency, 1e4, 1e3, 20e6))


def resonance(frequency, height, centre, quality):
    s = 1j * frequency / centre
    return height * (s / quality) / (1 + s / quality + s ** 2)


@pytest.mark.parametrize("height, fails", [(3.0, True), (0.3, False)])
def test_second_unity_crossing_fails_the_phase_margin(height, fails):
    # a resonance at 1 GHz, far above the first crossing near 3 MHz, lifts the loop back over unity
    frequency = np.logspace(0, 10, 4001)
    loop = two_pole(frequency, 1e4, 1e3, 20e6) + resonance(frequency, height, 1e9, 5.0)
    if fails:
        with pytest.raises(MeasurementError, match="crosses unity again"):
            measure.phase_margin(frequency, loop)
    else:
        margin, crossing = measure.phase_margin(frequency, loop)
        assert crossing < 1e8


def test_positive_feedback_is_refused():
    frequency = np.logspace(0, 10, 201)
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, -two_pole(frequency, 1e4, 1e3, 20e6))


def test_middlebrook_combination():
    # an inverting gain a behind a source impedance zs into a load zl, both injections solved by hand
    a, zs, zl = 100.0, 5e3, 20e3
    loop = a * zl / (zs + zl)
    tv = a + zs / zl
    ti = (1 + a) * zl / zs
    assert measure.loop_gain(tv, ti) == pytest.approx(loop, rel=1e-9)


def test_empty_waveform_fails():
    with pytest.raises(WaveformError, match="empty"):
        read_table(CASES / "empty.txt", ["time"])


def test_truncated_waveform_fails():
    with pytest.raises(WaveformError, match="truncated"):
        read_table(CASES / "truncated.txt", ["time", "v(voutp)"])


def test_garbled_waveform_fails():
    with pytest.raises(WaveformError, match="not a number"):
        read_table(CASES / "garbled.txt", ["time", "v(voutp)"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_table(tmp_path / "absent.txt", ["time"])


def test_missing_vector_fails():
    with pytest.raises(WaveformError, match="no vector"):
        read_table(CASES / "complex.txt", ["v(inoise)"])


def test_complex_columns_pair_up():
    table = read_table(CASES / "complex.txt", ["frequency", "v(onoise)"])
    assert table["v(onoise)"].dtype.kind == "c"
    assert table["v(onoise)"][0].real == pytest.approx(1e-8)


def test_cut_off_run_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(WaveformError, match="truncated"):
        require_span("run", time, 0, 20e-6)
