import numpy as np


class MeasurementError(ValueError):
    pass


def _uniform_window(time, signal, frequency, periods, end=None):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 16 or time.size != signal.size:
        raise MeasurementError("the waveform is too short or its vectors differ in length")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasurementError(f"the waveform spans {time[-1] - time[0]:.4g} s, short of {periods} periods")
    step = np.diff(time)
    if np.any(step <= 0):
        raise MeasurementError("the time axis is not increasing")
    stop = time[-1] if end is None else end
    if stop > time[-1] * (1 + 1e-9) or stop - span < time[0] - 0.5 * step.min():
        raise MeasurementError(f"the window ending at {stop:.4g} s lies outside the waveform")
    start = stop - span
    keep = (time > start + 0.5 * step.min()) & (time < stop + 0.5 * step.min())
    window = time[keep]
    spacing = np.diff(window)
    # wrdata keeps eleven digits, so the time stamps of a linearized run jitter by parts per million
    if spacing.size == 0 or np.ptp(spacing) > 1e-4 * spacing.mean():
        raise MeasurementError("the analysis window is not sampled uniformly (linearize the transient first)")
    samples = window.size
    if abs(samples * spacing.mean() - span) > 1e-3 * spacing.mean():
        raise MeasurementError(f"{samples} samples do not cover exactly {periods} periods")
    return window, signal[keep]


def tone(time, signal, frequency, periods, harmonic=1, end=None):
    """Complex amplitude of one harmonic over a whole number of periods ending at end (default: the last sample)."""
    window, values = _uniform_window(time, signal, frequency, periods, end)
    phase = np.exp(-2j * np.pi * harmonic * frequency * window)
    return 2.0 * np.mean((values - values.mean()) * phase)


def harmonic_dbc(time, signal, frequency, periods, harmonic=3, end=None):
    fundamental = abs(tone(time, signal, frequency, periods, 1, end))
    if fundamental == 0:
        raise MeasurementError("the fundamental is zero")
    product = abs(tone(time, signal, frequency, periods, harmonic, end))
    return 20.0 * np.log10(max(product, 1e-30 * fundamental) / fundamental)


def _response(frequency, values, what):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.size < 3 or frequency.size != values.size:
        raise MeasurementError(f"the {what} is too short or its vectors differ in length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("the frequency axis is not positive and increasing")
    return frequency, values


def bandwidth_3db(frequency, gain):
    """The -3 dB frequency against the gain at the lowest frequency, interpolated in log f and dB."""
    frequency, gain = _response(frequency, gain, "response")
    magnitude = np.abs(gain)
    if magnitude[0] <= 0:
        raise MeasurementError("the gain at the lowest frequency is zero")
    return _falling_crossing(frequency, magnitude / magnitude[0], 10.0 ** (-3.0103 / 20.0))[2]


def integrated_rms(frequency, density, low, high):
    """RMS of a noise density in V/sqrt(Hz) integrated from low to high, trapezoidal in power."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size:
        raise MeasurementError("the noise density is too short or its vectors differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequency axis is not increasing")
    if not low < high:
        raise MeasurementError("the band is empty")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"the density covers {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, "
                               f"not {low:.4g} Hz to {high:.4g} Hz")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    power = density ** 2
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(points, frequency, power)
    return float(np.sqrt(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))))


def worst(values, bound):
    """The value nearest to failing: the largest under a maximum, the smallest under a minimum."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no values to pick the worst of")
    if any(not np.isfinite(value) for value in values):
        raise MeasurementError("a value is not finite")
    if bound == "max":
        return max(values)
    if bound == "min":
        return min(values)
    raise MeasurementError(f"bound must be max or min, not {bound}")


def gain_error_db(measured_db, target_db):
    """The larger absolute gain error over the ranges, so an error of either sign counts."""
    if len(measured_db) != len(target_db) or not measured_db:
        raise MeasurementError("each range needs one measured and one target gain")
    return worst([abs(m - t) for m, t in zip(measured_db, target_db)], "max")


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the two injections of a Middlebrook probe, Tv and Ti."""
    tv = np.asarray(voltage_ratio)
    ti = np.asarray(current_ratio)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def _falling_crossing(frequency, magnitude, threshold):
    """Index and share of the first interval in which magnitude falls through threshold, in log f and log |x|."""
    below = np.nonzero(magnitude <= threshold)[0]
    if below.size == 0:
        raise MeasurementError(f"the response never falls to {threshold:.4g} in the swept range")
    index = below[0]
    if index == 0:
        raise MeasurementError(f"the response starts at or below {threshold:.4g}")
    # a zero sample would make the log infinite, so it is floored far below any threshold
    y0, y1 = np.log10(np.maximum(magnitude[[index - 1, index]], 1e-300))
    share = (np.log10(threshold) - y0) / (y1 - y0)
    x0, x1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    return index, share, float(10.0 ** (x0 + share * (x1 - x0)))


def unity_frequency(frequency, gain):
    frequency, gain = _response(frequency, gain, "response")
    return _falling_crossing(frequency, np.abs(gain), 1.0)[2]


def _loop_gain(frequency, gain):
    frequency, gain = _response(frequency, np.asarray(gain, dtype=complex), "loop gain")
    if abs(gain[0]) <= 1:
        raise MeasurementError("the loop gain is below unity at the lowest frequency")
    if abs(np.angle(gain[0])) > np.pi / 2:
        raise MeasurementError("the loop gain at the lowest frequency is not positive, so the feedback sign is wrong")
    return frequency, gain


def phase_margin(frequency, gain):
    """Phase margin at the unity crossing of a negative-feedback loop gain, and that crossing.

    A loop gain that rises through unity again above its first crossing has no single margin, so it fails."""
    frequency, gain = _loop_gain(frequency, gain)
    index, share, crossing = _falling_crossing(frequency, np.abs(gain), 1.0)
    again = np.nonzero(np.abs(gain[index:]) > 1.0)[0]
    if again.size:
        raise MeasurementError(f"the loop gain crosses unity again near {frequency[index + again[0]]:.4g} Hz, "
                               f"above its first crossing at {crossing:.4g} Hz")
    phase = np.unwrap(np.angle(gain))
    at_crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180.0 + np.degrees(at_crossing)), crossing


def gain_margin(frequency, gain):
    """Gain margin in dB where the loop's phase first reaches -180 degrees, and that frequency."""
    frequency, gain = _loop_gain(frequency, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    beyond = np.nonzero(phase <= -180.0)[0]
    if beyond.size == 0:
        raise MeasurementError(f"the loop's phase never reaches -180 degrees up to {frequency[-1]:.4g} Hz")
    index = beyond[0]
    share = (-180.0 - phase[index - 1]) / (phase[index] - phase[index - 1])
    x0, x1 = np.log10(frequency[[index - 1, index]])
    y0, y1 = np.log10(np.maximum(np.abs(gain[[index - 1, index]]), 1e-300))
    magnitude = 10.0 ** (y0 + share * (y1 - y0))
    return float(-20.0 * np.log10(magnitude)), float(10.0 ** (x0 + share * (x1 - x0)))
