import argparse
import os
import re
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from pga import measure
from pga.measure import MeasurementError
from pga.spice import SimulationError, run_deck
from pga.post import report, third_harmonic
from pga.waveform import WaveformError, read_table, require_span

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "pga_ota.osdi"
MODULE = "pga_ota_macromodel"
PORTS = "xp xn voutp voutn sensep sensen vcm iref ena vdd vss"

# added loads and currents of benches/model_dc.sp, each traced by a ramp up, down and back to zero
DC_RUNS = [(load, inject) for load in ("1e12", "4e3") for inject in ("-40e-6", "0", "40e-6")]
AC_RUNS = ("differential", "common", "output")
SUPPLY_RUN = "supply"

# the stage 2 law: its coefficients and the powers of the stage 1 swing u and output swing v that they multiply
STAGE2_TERMS = [("stage2_current", 0, 0), ("gm_stage2", 1, 0), ("output_conductance", 0, 1),
                ("stage2_uu", 2, 0), ("stage2_uv", 1, 1), ("stage2_vv", 0, 2),
                ("stage2_uuu", 3, 0), ("stage2_uuv", 2, 1), ("stage2_uvv", 1, 2), ("stage2_vvv", 0, 3)]
# The law is fitted over the swing of the hd3 row alone (0.25 V a side at 1 Vppd), because the cubic that sets hd3
# there moves when the fit reaches further out; the output limits take over beyond it.
FIT_SWING = 0.30
# the ac fit stops below the poles that the macromodel leaves out
FIT_ABOVE_UNITY = 2.0
# the limit fit weighs each point by its own residual, down to ten times the noise of the law inside the window
# and never below a nanoampere, where the weights would follow rounding
LIMIT_FLOOR = 10.0
LEAST_FLOOR = 1e-9
# the floor of the sinking current has a knee of a tenth of the pull-up current, as in models/pga_ota.va
FLOOR_KNEE = 0.1

# the input edge of benches/model_tran.sp, and the band about the final output that ends the recovery
STEP_EDGE = 50e-9
STEP_STOP = 400e-9
RECOVERY_BAND = 0.1
IDLE_STOP = 1e-6
# The tail current is refined on the model until its slew is within SLEW_TOLERANCE of the core's, in at most
# SLEW_RUNS runs. Slew is not proportional to the tail current, because the tanh of stage 1 leaves the
# small-signal part of the step unchanged.
SLEW_TOLERANCE = 0.01
SLEW_RUNS = 5
# supply lag time constants tried before the refinement
SUPPLY_TIMES = np.geomspace(1e-9, 1e-6, 61)
# the stage 1 outputs count for less than the outputs in the supply fit
SUPPLY_STAGE1_WEIGHT = 0.3

# Ranges of the fitted and read values, outside which the fit is refused. The Miller capacitor and the nulling
# resistor are effective values of the two-pole model: c_miller_effective takes in the stage 2 gate-drain and wiring
# capacitance beside the drawn 1.6 pF MIM capacitor, and r_zero_effective falls well below the drawn 1.2 kohm.
RANGES = {
    "input_capacitance": (0.05e-12, 5e-12),
    "gm_stage1": (0.2e-3, 5e-3),
    "r_stage1": (0.1e6, 20e6),
    "c_stage1": (0.02e-12, 3e-12),
    "gm_stage2": (0.5e-3, 15e-3),
    "stage2_pullup_current": (0.1e-3, 2e-3),
    "r_stage2": (2e3, 500e3),
    "c_stage2": (0.0, 2e-12),
    "c_miller_effective": (1.2e-12, 3.2e-12),
    "r_zero_effective": (30.0, 2400.0),
    "gm_cmfb": (20e-6, 5e-3),
    "sense_resistance": (20e3, 500e3),
    "r_reference": (10e3, 500e3),
    "reference_current": (1e-6, 100e-6),
    "supply_current": (0.3e-3, 3e-3),
    "tail_current": (20e-6, 1e-3),
    "off_resistance": (5.0, 20e3),
    "supply_level": (1.0, 2.5),
    "supply_time": (1e-10, 1e-5),
    "stage1_low_headroom": (0.0, 0.5),
    "stage1_high_headroom": (0.0, 0.5),
    "limit_low_headroom": (0.2, 1.0),
    "limit_high_headroom": (0.2, 1.0),
    "limit_low_scale": (1e-9, 0.1),
    "limit_high_scale": (1e-9, 0.1),
    "limit_low_knee": (0.01, 0.3),
    "limit_high_knee": (0.01, 0.3),
}


class FitError(ValueError):
    pass


@dataclass
class Parameters:
    r_reference: float
    reference_current: float
    input_capacitance: float
    gm_stage1: float
    r_stage1: float
    c_stage1: float
    stage1_level: float
    stage1_low_headroom: float
    stage1_high_headroom: float
    tail_current: float
    stage2_current: float
    gm_stage2: float
    r_stage2: float
    stage2_uu: float
    stage2_uv: float
    stage2_vv: float
    stage2_uuu: float
    stage2_uuv: float
    stage2_uvv: float
    stage2_vvv: float
    stage2_pullup_current: float
    c_stage2: float
    output_level: float
    swing_low: float
    swing_high: float
    output_low: float
    output_high: float
    limit_low_headroom: float
    limit_low_scale: float
    limit_low_knee: float
    limit_high_headroom: float
    limit_high_scale: float
    limit_high_knee: float
    c_miller_effective: float
    r_zero_effective: float
    gm_cmfb: float
    sense_resistance: float
    supply_current: float
    off_resistance: float
    supply_level: float
    supply_time: float
    supply_stage1: float
    supply_stage1_fast: float
    supply_stage1_band: float
    supply_output: float
    supply_output_fast: float

    def card(self, name):
        values = " ".join(f"{field.name}={getattr(self, field.name):.9g}" for field in fields(self))
        return f".model {name} {MODULE} {values}"

    def poles_hz(self, load=0.0):
        """Dominant and non-dominant pole of the differential half circuit with a capacitive load."""
        return two_poles(self, load)


def check_ranges(values):
    """Refuses a fit with any of its values outside their ranges in RANGES, naming every one of them."""
    outside = []
    for name, (low, high) in RANGES.items():
        if name not in values:
            continue
        value = values[name]
        if not (np.isfinite(value) and low <= value <= high):
            outside.append(f"{name} = {value:.4g} (range {low:.4g} to {high:.4g})")
    if outside:
        raise FitError("fitted values outside their ranges: " + ", ".join(outside))


# stage 2 law

def fit_stage2(swing, output, current):
    """Least squares on the stage 2 law, the current sunk from the output node as a cubic in u and v,
    with u the stage 1 output and v the core output, both from their quiescent levels,
    and current what the core drives into its loads (so the law equals -current)."""
    swing = np.asarray(swing, dtype=float)
    output = np.asarray(output, dtype=float)
    current = np.asarray(current, dtype=float)
    if not swing.size == output.size == current.size or swing.size < 10 * len(STAGE2_TERMS):
        raise FitError(f"{swing.size} points are too few for the stage 2 law")
    columns = np.column_stack([swing ** u * output ** v for _, u, v in STAGE2_TERMS])
    scale = np.linalg.norm(columns, axis=0)
    if np.any(scale == 0):
        raise FitError("a term of the stage 2 law is zero over the whole trace")
    solution, _, rank, values = np.linalg.lstsq(columns / scale, -current, rcond=None)
    if rank < columns.shape[1] or values[0] / values[-1] > 1e4:
        raise FitError("the traces do not separate the terms of the stage 2 law (too few loads?)")
    law = {name: value for (name, _, _), value in zip(STAGE2_TERMS, solution / scale)}
    if law["gm_stage2"] <= 0:
        raise FitError(f"the fitted stage 2 transconductance is {law['gm_stage2']:.3g} S, not positive")
    conductance = law.pop("output_conductance")
    if conductance <= 0:
        raise FitError(f"the fitted stage 2 output conductance is {conductance:.3g} S, not positive")
    law["r_stage2"] = 1.0 / conductance
    return law


def stage2_law(parameters, swing, output):
    """The stage 2 law with its tangent-plane continuation outside the fitted range, as models/pga_ota.va has it."""
    p = parameters
    u, v = np.asarray(swing, dtype=float), np.asarray(output, dtype=float)
    uc, vc = np.clip(u, p.swing_low, p.swing_high), np.clip(v, p.output_low, p.output_high)
    law = (p.stage2_current + p.gm_stage2 * uc + vc / p.r_stage2
           + p.stage2_uu * uc * uc + p.stage2_uv * uc * vc + p.stage2_vv * vc * vc
           + p.stage2_uuu * uc ** 3 + p.stage2_uuv * uc * uc * vc + p.stage2_uvv * uc * vc * vc + p.stage2_vvv * vc ** 3)
    slope_u = (p.gm_stage2 + 2 * p.stage2_uu * uc + p.stage2_uv * vc
               + 3 * p.stage2_uuu * uc * uc + 2 * p.stage2_uuv * uc * vc + p.stage2_uvv * vc * vc)
    slope_v = (1 / p.r_stage2 + p.stage2_uv * uc + 2 * p.stage2_vv * vc
               + p.stage2_uuv * uc * uc + 2 * p.stage2_uvv * uc * vc + 3 * p.stage2_vvv * vc * vc)
    return law + slope_u * (u - uc) + slope_v * (v - vc)


# output limits

def sinking(law, pullup):
    """The sinking device's current, law plus pull-up, floored softly at zero over a tenth of the pull-up current
    and exact above that, as models/pga_ota.va has it."""
    sink = np.asarray(law, dtype=float) + pullup
    knee = FLOOR_KNEE * pullup
    return np.where(sink >= knee, sink, np.where(sink <= -knee, 0.0, (sink + knee) ** 2 / (4 * knee)))


def loss(excess, scale, knee):
    """Share of a device's current lost past its limit, with excess the distance past the limit's start:
    zero with zero slope up to the start, then rising to one."""
    x = np.asarray(excess, dtype=float) / knee
    inner = scale * (np.exp(np.clip(x, 0.0, 40.0)) - 1 - np.clip(x, 0.0, 40.0))
    return np.where(x <= 0, 0.0, 1 - np.exp(-np.minimum(inner, 100.0)))


def output_limit(parameters, swing, output, vdd, vss=0.0):
    """What the limits add to the law: the pull-up current that the upper one takes away, the sinking current that
    the lower one takes away, and what the floor holds back. models/pga_ota.va has the same sum as
    sink (1 - low loss) - pull-up (1 - high loss)."""
    p = parameters
    output_voltage = p.output_level + np.asarray(output, dtype=float)
    high = loss(output_voltage - vdd + p.limit_high_headroom, p.limit_high_scale, p.limit_high_knee)
    low = loss(vss - output_voltage + p.limit_low_headroom, p.limit_low_scale, p.limit_low_knee)
    law = stage2_law(p, swing, output)
    sink = sinking(law, p.stage2_pullup_current)
    return p.stage2_pullup_current * high - sink * low + (sink - (law + p.stage2_pullup_current))


def stage2_sunk(parameters, swing, output, vdd, vss=0.0):
    """Current that stage 2 sinks from the output, the law with both limits."""
    return stage2_law(parameters, swing, output) + output_limit(parameters, swing, output, vdd, vss)


def fit_loss(excess, lost, current, floor):
    """Scale, knee and error of one limit, from the current lost past the window out of the device's current.

    Each point is weighed by its own lost current, so that the small currents near the window count as much as
    the wall at the rail, and floor keeps the noise of the law from weighing more."""
    excess, lost, current = (np.asarray(vector, dtype=float) for vector in (excess, lost, current))
    if excess.size < 20 or np.any(excess <= 0):
        raise FitError(f"{excess.size} points past the window are too few for an output limit (do the ramps reach the rails?)")
    if excess.max() < 0.2:
        raise FitError(f"the ramps reach only {excess.max():.3g} V past the window, too little for an output limit")
    weight = 1 / (np.abs(lost) + floor)
    share = lost / current
    usable = (share > 0) & (share < 0.9)
    if np.count_nonzero(usable) < 10:
        raise FitError("too few points past the window lose a share of the device's current")

    def error(logs):
        scale, knee = np.exp(logs)
        return (current * loss(excess, scale, knee) - lost) * weight

    tries = []
    for knee in (0.02, 0.04, 0.08, 0.16):
        # the scale that meets the median share lost at that knee starts each try
        x = np.minimum(excess[usable] / knee, 40.0)
        scale = np.median(-np.log(1 - share[usable]) / np.maximum(np.exp(x) - 1 - x, 1e-30))
        tries.append(least_squares(error, np.log([scale, knee]), method="lm", xtol=1e-12, ftol=1e-12, max_nfev=2000))
    best = min(tries, key=lambda result: result.cost)
    scale, knee = np.exp(best.x)
    return float(scale), float(knee), float(np.sqrt(np.mean(best.fun ** 2)))


def fit_high_limit(excess, sunk, law, floor):
    """Pull-up current, and scale, knee and error of the upper limit, from the current sunk past the window.

    Near the upper rail the sinking device turns off, so stage 2 sources at most its pull-up current, and that
    current falls as the pull-up device loses its headroom. The pull-up current is the one that leaves the share
    lost by every trace on one curve of the output alone, found on a grid and then fitted with the limit."""

    def lost(pullup):
        return sunk - sinking(law, pullup) + pullup

    grid = np.geomspace(*RANGES["stage2_pullup_current"], 41)
    found = []
    for index, pullup in enumerate(grid):
        try:
            found.append((index, *fit_loss(excess, lost(pullup), np.full(excess.size, pullup), floor)))
        except FitError:
            continue
    if not found:
        raise FitError("no pull-up current on the grid gives the upper limit a curve to fit")
    index, scale, knee, _ = min(found, key=lambda entry: entry[3])

    def error(logs):
        pullup, scale, knee = np.exp(logs)
        missing = lost(pullup)
        return (pullup * loss(excess, scale, knee) - missing) / (np.abs(missing) + floor)

    # the refinement stays between the neighbours of the best point on the grid
    near = np.log([grid[max(index - 1, 0)], grid[min(index + 1, grid.size - 1)]])
    start = np.log([grid[index], scale, knee])
    bounds = ([near[0], start[1] - 10, start[2] - 3], [near[1], start[1] + 10, start[2] + 3])
    result = least_squares(error, start, bounds=bounds, method="trf", xtol=1e-12, ftol=1e-12, max_nfev=4000)
    pullup, scale, knee = np.exp(result.x)
    return float(pullup), float(scale), float(knee), float(np.sqrt(np.mean(result.fun ** 2)))


# small-signal responses of the macromodel, one side

def _admittances(parameters, frequency, load):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    stage1 = 1 / parameters.r_stage1 + s * parameters.c_stage1
    miller = 1 / (parameters.r_zero_effective + 1 / (s * parameters.c_miller_effective))
    stage2 = 1 / parameters.r_stage2 + s * parameters.c_stage2 + load
    return stage1, miller, stage2


def differential_response(parameters, frequency, load):
    """Stage 1 output and core output per volt of differential input, with load the admittance on each output.
    The sense resistors between the outputs count twice in the differential half circuit."""
    stage1, miller, stage2 = _admittances(parameters, frequency, load + 2 / parameters.sense_resistance)
    gm2 = parameters.gm_stage2
    determinant = (stage1 + miller) * (stage2 + miller) + miller * (gm2 - miller)
    inner = parameters.gm_stage1 * (stage2 + miller) / determinant
    outer = -parameters.gm_stage1 * (gm2 - miller) / determinant
    return inner, outer


def output_response(parameters, frequency):
    """Core output impedance, and stage 1 output per volt at the core output, under a current pushed into the output."""
    stage1, miller, stage2 = _admittances(parameters, frequency, 2 / parameters.sense_resistance)
    gm2 = parameters.gm_stage2
    determinant = (stage1 + miller) * (stage2 + miller) + miller * (gm2 - miller)
    return (stage1 + miller) / determinant, miller / (stage1 + miller)


def common_response(parameters, frequency, load):
    """Output common mode per volt on vcm, with load the common-mode admittance on each output."""
    stage1, miller, stage2 = _admittances(parameters, frequency, load)
    gm2 = parameters.gm_stage2
    gcm = parameters.gm_cmfb
    return gcm * (gm2 - miller) / ((stage2 + miller) * (stage1 + miller) + (miller + gcm) * (gm2 - miller))


def _common_matrix(parameters, frequency, load):
    """Node matrix of the common-mode half circuit, stage 1 output first, with load on each output."""
    stage1, miller, stage2 = _admittances(parameters, frequency, load)
    return (stage1 + miller, -(miller + parameters.gm_cmfb), parameters.gm_stage2 - miller, stage2 + miller)


def injected(parameters, frequency, load, into_stage1, into_output):
    """Common mode of the stage 1 output and of the core output under currents injected into both nodes."""
    a, b, c, d = _common_matrix(parameters, frequency, load)
    determinant = a * d - b * c
    return (into_stage1 * d - b * into_output) / determinant, (a * into_output - c * into_stage1) / determinant


def supply_shapes(frequency, time):
    """vdd less one lag, and the difference of the first lag and the second, per volt on vdd."""
    lag = 1 / (1 + 2j * np.pi * np.asarray(frequency, dtype=float) * time)
    return 1 - lag, lag * (1 - lag)


def supply_response(parameters, frequency, load):
    """Common mode of the stage 1 output and of the core output per volt on vdd, with load on each output."""
    p = parameters
    fast, band = supply_shapes(frequency, p.supply_time)
    into_stage1 = p.supply_stage1 + p.supply_stage1_fast * fast + p.supply_stage1_band * band
    into_output = p.supply_output + p.supply_output_fast * fast
    return injected(p, frequency, load, into_stage1, into_output)


SUPPLY_GAINS = ["supply_stage1", "supply_stage1_fast", "supply_stage1_band", "supply_output", "supply_output_fast"]


def _supply_gains(parameters, frequency, load, stage1, output, time):
    """The five supply gains at one lag time, by linear least squares on the relative error of both responses."""
    fast, band = supply_shapes(frequency, time)
    one = np.ones(frequency.size)
    columns_stage1, columns_output = [], []
    for shape in (one, fast, band):
        response = injected(parameters, frequency, load, shape, 0.0)
        columns_stage1.append(response[0])
        columns_output.append(response[1])
    for shape in (one, fast):
        response = injected(parameters, frequency, load, 0.0, shape)
        columns_stage1.append(response[0])
        columns_output.append(response[1])
    weight = SUPPLY_STAGE1_WEIGHT
    matrix = np.vstack([np.column_stack(columns_output) / np.abs(output)[:, None],
                        weight * np.column_stack(columns_stage1) / np.abs(stage1)[:, None]])
    target = np.concatenate([output / np.abs(output), weight * stage1 / np.abs(stage1)])
    matrix, target = np.vstack([matrix.real, matrix.imag]), np.concatenate([target.real, target.imag])
    scale = np.linalg.norm(matrix, axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    gains = solution / scale
    return gains, float(np.sqrt(np.mean((matrix @ gains - target) ** 2)))


def fit_supply(frequency, stage1, output, load, known):
    """supply_time and the five supply gains from the common mode of the stage 1 output and of the core output
    per volt on vdd, with load the common-mode admittance on each output and known the common-mode loop.

    The gains are linear once the lag time is set, so the time is searched on a grid and then refined."""
    frequency, stage1, output = (np.asarray(vector) for vector in (frequency, stage1, output))
    if not frequency.size == stage1.size == output.size == np.size(load) or frequency.size < 20:
        raise FitError(f"{frequency.size} points are too few for the supply fit, or the responses differ in length")
    if np.any(stage1 == 0) or np.any(output == 0):
        raise FitError("the supply run shows no response at some frequencies (was vdd driven?)")
    parameters = _Namespace(known)
    errors = [_supply_gains(parameters, frequency, load, stage1, output, time)[1] for time in SUPPLY_TIMES]
    best = int(np.argmin(errors))
    low, high = np.log(SUPPLY_TIMES[max(best - 1, 0)]), np.log(SUPPLY_TIMES[min(best + 1, SUPPLY_TIMES.size - 1)])
    found = minimize_scalar(lambda log_time: _supply_gains(parameters, frequency, load, stage1, output, np.exp(log_time))[1],
                            bounds=(low, high), method="bounded", options={"xatol": 1e-4})
    time = float(np.exp(found.x))
    gains, error = _supply_gains(parameters, frequency, load, stage1, output, time)
    return {"supply_time": time, **dict(zip(SUPPLY_GAINS, map(float, gains)))}, error


def two_poles(parameters, load_capacitance):
    """The dominant and non-dominant pole of the differential half circuit with a capacitive load, in Hz.

    The poles are the roots of the node determinant multiplied out by (1 + s r_zero_effective c_miller_effective)."""
    polynomial = np.polynomial.Polynomial
    s = polynomial([0, 1])
    zero = 1 + s * parameters.r_zero_effective * parameters.c_miller_effective
    miller = s * parameters.c_miller_effective
    stage1 = (1 / parameters.r_stage1 + s * parameters.c_stage1) * zero + miller
    stage2 = (1 / parameters.r_stage2 + 2 / parameters.sense_resistance + s * (parameters.c_stage2 + load_capacitance)) * zero + miller
    roots = (stage1 * stage2 + miller * (parameters.gm_stage2 * zero - miller)).roots()
    dominant, second = sorted(np.abs(roots))[:2]
    return dominant / (2 * np.pi), second / (2 * np.pi)


def _log_ratio(model, data):
    ratio = np.log(model / data)
    return np.concatenate([ratio.real, ratio.imag])


def fit_differential(frequency, responses, load, known, start):
    """Fits gm_stage1, r_stage1, c_stage1, c_miller_effective and r_zero_effective to the measured responses:
    stage 1 and core output per volt of differential input, with load the admittance on each output,
    and the core's output impedance and stage 1 output per volt of output under a current drive.

    known holds the stage 2 transconductance and output resistance from the dc fit and c_stage2 from the netlist,
    start the first guess. c_stage2 is not fitted: beside the load and the Miller path it moves the responses too
    little to be told apart, and a free fit ran it down to 1e-24 F."""
    names = ["gm_stage1", "r_stage1", "c_stage1", "c_miller_effective", "r_zero_effective"]

    def residual(logs):
        trial = _Namespace(known | dict(zip(names, np.exp(logs))))
        model = [*differential_response(trial, frequency, load), *output_response(trial, frequency)]
        return np.concatenate([_log_ratio(value, data) for value, data in zip(model, responses)])

    first = np.log([start[name] for name in names])
    result = least_squares(residual, first, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=20000)
    if not result.success:
        raise FitError(f"the differential ac fit did not converge: {result.message}")
    fitted = dict(zip(names, np.exp(result.x)))
    return fitted, float(np.sqrt(np.mean(result.fun ** 2)))


def fit_common(frequency, response, load, known, start):
    def residual(logs):
        trial = known | {"gm_cmfb": np.exp(logs[0])}
        return _log_ratio(common_response(_Namespace(trial), frequency, load), response)

    result = least_squares(residual, [np.log(start)], method="lm", xtol=1e-12, ftol=1e-12, max_nfev=2000)
    if not result.success:
        raise FitError(f"the common-mode ac fit did not converge: {result.message}")
    return float(np.exp(result.x[0])), float(np.sqrt(np.mean(result.fun ** 2)))


class _Namespace:
    def __init__(self, values):
        self.__dict__.update(values)


# measurements of the core

def held(table, name):
    """A vector at the end of the hold at zero drive that starts each trace."""
    drive = table["drive"]
    moving = np.nonzero(drive != 0)[0]
    if drive[0] != 0 or moving.size == 0 or moving[0] < 2:
        raise FitError("the trace does not start with a hold at zero drive")
    return float(table[name][moving[0] - 1])


def quiescent(table):
    return ((held(table, "o1p") + held(table, "o1n")) / 2,
            (held(table, "outp") + held(table, "outn")) / 2)


def read_dc(folder):
    names = ["time", "drive", "o1p", "o1n", "outp", "outn", "ip", "in", "supply", "reference", "reference_current",
             "high_rail", "low_rail"]
    return [read_table(Path(folder) / f"model_dc_{load}_{inject}.txt", names) for load, inject in DC_RUNS]


def read_ac(folder):
    names = ["frequency", "xp", "xn", "o1p", "o1n", "outp", "outn", "reference", "ip", "in", "inputp", "inputn"]
    tables = [read_table(Path(folder) / f"model_ac_{run}.txt", names) for run in AC_RUNS]
    if not all(np.allclose(tables[0]["frequency"], table["frequency"]) for table in tables[1:]):
        raise FitError("the ac runs were swept at different frequencies")
    return tables


def read_supply(folder):
    names = ["frequency", "xp", "xn", "o1p", "o1n", "outp", "outn", "reference", "ip", "in", "inputp", "inputn"]
    return read_table(Path(folder) / f"model_ac_{SUPPLY_RUN}.txt", names)


def read_step(folder):
    path = Path(folder) / "model_tran_step.txt"
    table = read_table(path, ["time", "differential", "common"])
    require_span(path, table["time"], 0, STEP_STOP)
    return table


def read_idle(folder):
    path = Path(folder) / "model_tran_idle.txt"
    table = read_table(path, ["time", "outp", "outn", "ip", "in", "supply"])
    require_span(path, table["time"], 0, IDLE_STOP)
    return table


def step_response(time, differential, edge=STEP_EDGE, band=RECOVERY_BAND):
    """Slew rate in V/s, the steepest slope of the differential output after the edge, and the recovery time in s,
    from the edge to the last time the output lies farther than band from its final value."""
    time, differential = np.asarray(time, dtype=float), np.asarray(differential, dtype=float)
    if time.size != differential.size or time.size < 16 or np.any(np.diff(time) <= 0):
        raise MeasurementError("the step waveform is too short, its vectors differ in length or its time axis is not increasing")
    after = time >= edge
    if np.count_nonzero(after) < 16 or np.count_nonzero(~after) < 2:
        raise MeasurementError(f"the step waveform does not span the edge at {edge:.4g} s")
    final = differential[-1]
    if abs(final - differential[0]) < 2 * band:
        raise MeasurementError(f"the output moves by {abs(final - differential[0]):.3g} V, too little for a step "
                               f"measured to {band:g} V")
    # the final value must already hold over the last tenth of the run
    tail = time >= time[0] + 0.9 * (time[-1] - time[0])
    if np.ptp(differential[tail]) > 0.01 * band:
        raise MeasurementError("the output has not settled by the end of the step run")
    slope = np.abs(np.gradient(differential, time))[after]
    outside = np.nonzero(np.abs(differential - final) > band)[0]
    last = outside[-1]
    error = np.abs(differential - final)
    share = (error[last] - band) / (error[last] - error[last + 1])
    recovered = time[last] + share * (time[last + 1] - time[last])
    return float(slope.max()), float(recovered - edge)


def read_off(folder):
    path = Path(folder) / "model_tran_off.txt"
    table = read_table(path, ["time", "outp", "outn", "ip", "in", "supply"])
    require_span(path, table["time"], 0, IDLE_STOP)
    return table


def sense_resistance(table):
    """Resistance between the outputs with ena low, where only the sense resistors of the core join them,
    from the settled end of the run with the step applied."""
    apart = table["outp"][-1] - table["outn"][-1]
    # the current into the sense resistors leaves each output, so it comes out of the loads
    current = (table["in"][-1] - table["ip"][-1]) / 2
    if abs(apart) < 0.01:
        raise FitError(f"with ena low the outputs lie only {apart * 1e3:.3g} mV apart, too little for the sense resistance")
    if not apart * current > 0:
        raise FitError(f"with ena low the outputs lie {apart:.4g} V apart and carry {current:.4g} A between them, "
                       "where the sense resistors were expected")
    return float(apart / current)


def idle_resistance(table):
    """Resistance from each output to vss with no reference current, from the settled end of the idle run."""
    resistances = []
    for side in "pn":
        level, current = table[f"out{side}"][-1], -table[f"i{side}"][-1]
        if not (level > 0 and current > 0):
            raise FitError(f"with no reference current, out{side} sits at {level:.4g} V and the core sinks "
                           f"{current:.4g} A from it, where a pull-down to vss was expected")
        resistances.append(level / current)
    return float(np.mean(resistances))


def side_points(tables, stage1_level, output_level, sense_resistance):
    """Stage 1 swing, output swing and current that stage 2 drives of both sides of every trace, one array each.
    That current is the one into the loads with the one into the sense resistors added."""
    swing, output, current = [], [], []
    for table in tables:
        for side, other in (("p", "n"), ("n", "p")):
            swing.append(table[f"o1{side}"] - stage1_level)
            output.append(table[f"out{side}"] - output_level)
            current.append(table[f"i{side}"] + (table[f"out{side}"] - table[f"out{other}"]) / sense_resistance)
    return np.concatenate(swing), np.concatenate(output), np.concatenate(current)


def fit_dc(tables, sense_resistance):
    """The quiescent levels, the stage 2 law inside the window, the output limits beyond it and the stage 1 bounds."""
    bare = tables[DC_RUNS.index(("1e12", "0"))]
    stage1_level, output_level = quiescent(bare)
    supply_current, reference_level, reference_current, high_rail, low_rail = (
        held(bare, name) for name in ("supply", "reference", "reference_current", "high_rail", "low_rail"))
    if not (supply_current > 0 and reference_level > 0 and reference_current > 0):
        raise FitError("the supply or reference current of the core is not positive at zero drive")
    if not low_rail < output_level < high_rail:
        raise FitError(f"the quiescent output {output_level:.4g} V lies outside the rails")

    swing, output, current = side_points(tables, stage1_level, output_level, sense_resistance)
    window = np.abs(output) <= FIT_SWING
    law = fit_stage2(swing[window], output[window], current[window])
    if not (swing[window].min() < 0 < swing[window].max() and output[window].min() < 0 < output[window].max()):
        raise FitError("the traces do not reach both sides of the quiescent point")
    values = dict(law, swing_low=swing[window].min(), swing_high=swing[window].max(),
                  output_low=output[window].min(), output_high=output[window].max())

    # the limits take what the law, continued past the window, leaves over
    law_current = stage2_law(_Namespace(values), swing, output)
    law_error = float(np.sqrt(np.mean((current + law_current)[window] ** 2)))
    floor = max(LIMIT_FLOOR * law_error, LEAST_FLOOR)
    high = output > values["output_high"]
    low = output < values["output_low"]
    pullup, high_scale, high_knee, high_error = fit_high_limit(output[high] - values["output_high"], -current[high],
                                                               law_current[high], floor)
    if np.min(law_current[window]) + pullup <= FLOOR_KNEE * pullup:
        raise FitError(f"a pull-up current of {pullup:.3g} A would floor the stage 2 law inside the window")
    sink = sinking(law_current[low], pullup)
    low_scale, low_knee, low_error = fit_loss(values["output_low"] - output[low], sink - pullup + current[low], sink, floor)

    stage1 = np.concatenate([table[f"o1{side}"] for table in tables for side in "pn"])
    values |= {
        "r_reference": reference_level / reference_current, "reference_current": reference_current,
        "supply_current": supply_current, "supply_level": high_rail - low_rail,
        "stage1_level": stage1_level, "output_level": output_level,
        "stage1_low_headroom": stage1.min() - low_rail, "stage1_high_headroom": high_rail - stage1.max(),
        "limit_high_headroom": high_rail - output_level - values["output_high"],
        "limit_low_headroom": output_level + values["output_low"] - low_rail,
        "stage2_pullup_current": pullup, "limit_high_scale": high_scale, "limit_high_knee": high_knee,
        "limit_low_scale": low_scale, "limit_low_knee": low_knee,
    }
    check_ranges(values)
    quality = {"law_error": law_error, "limit_high_error": high_error, "limit_low_error": low_error}
    return values, quality


def fit_ac(tables, values, c_stage2):
    """The linear part of the model from the three ac runs, with the stage 2 law of the dc fit in values
    and c_stage2 read from the netlist."""
    differential, common, output_drive = tables
    frequency = differential["frequency"]
    drive = differential["xp"] - differential["xn"]
    inner = (differential["o1p"] - differential["o1n"]) / drive
    outer = (differential["outp"] - differential["outn"]) / drive
    load = (differential["ip"] - differential["in"]) / (differential["outp"] - differential["outn"])
    unity = measure.unity_frequency(frequency, outer)
    band = frequency <= FIT_ABOVE_UNITY * unity

    # the input capacitance is read a decade below the unity-gain frequency
    at = np.argmin(np.abs(frequency - unity / 10))
    input_capacitance = float((differential["inputp"][at] / differential["xp"][at]).imag / (2 * np.pi * frequency[at]))

    known = {"gm_stage2": values["gm_stage2"], "r_stage2": values["r_stage2"], "c_stage2": c_stage2,
             "sense_resistance": values["sense_resistance"]}
    start = {"gm_stage1": 1e-3, "r_stage1": abs(inner[0]) / 1e-3, "c_stage1": 1e-13,
             "c_miller_effective": 1e-3 / (2 * np.pi * unity), "r_zero_effective": 1 / values["gm_stage2"]}
    impedance = (output_drive["outp"] - output_drive["outn"]) / (output_drive["in"] - output_drive["ip"])
    coupling = (output_drive["o1p"] - output_drive["o1n"]) / (output_drive["outp"] - output_drive["outn"])
    responses = [response[band] for response in (inner, outer, impedance, coupling)]
    linear, differential_error = fit_differential(frequency[band], responses, load[band], known, start)

    common_mode = (common["outp"] + common["outn"]) / 2 / common["reference"]
    common_load = (common["ip"] + common["in"]) / (common["outp"] + common["outn"])
    common_unity = frequency[np.argmax(np.abs(common_mode) < 10 ** (-3.0103 / 20))]
    band = frequency <= FIT_ABOVE_UNITY * common_unity
    gm_cmfb, common_error = fit_common(frequency[band], common_mode[band], common_load[band],
                                       known | linear, 2 * np.pi * common_unity * linear["c_miller_effective"])
    linear |= {"input_capacitance": input_capacitance, "c_stage2": c_stage2, "gm_cmfb": gm_cmfb}
    check_ranges(linear)
    return (linear, {"differential_fit_error": differential_error, "common_fit_error": common_error, "unity_gain_hz": unity})


def fit_supply_run(common, supply, known, unity):
    """The supply coupling from the supply run, with the loads of the common-mode run and known the rest of the model."""
    frequency = supply["frequency"]
    if frequency.size != common["frequency"].size or not np.allclose(frequency, common["frequency"]):
        raise FitError("the supply and common-mode runs were swept at different frequencies")
    load = (common["ip"] + common["in"]) / (common["outp"] + common["outn"])
    stage1 = (supply["o1p"] + supply["o1n"]) / 2 / supply["reference"]
    output = (supply["outp"] + supply["outn"]) / 2 / supply["reference"]
    band = frequency <= FIT_ABOVE_UNITY * unity
    coupling, error = fit_supply(frequency[band], stage1[band], output[band], load[band], known)
    check_ranges(coupling)
    return coupling, {"supply_fit_error": error}


def fit_large_signal(step, idle, c_miller_effective):
    """First tail current, from the core's slew across the Miller capacitor, and the resistance of the outputs
    with no reference current."""
    slew, recovery = step_response(step["time"], step["differential"])
    values = {"tail_current": slew * c_miller_effective, "off_resistance": idle_resistance(idle)}
    check_ranges(values)
    return values, {"slew_transistors": slew, "recovery_transistors": recovery}


def fit(folder, c_stage2):
    """Macromodel parameters from the dc, ac and transient runs of the core in folder, with c_stage2 read from its
    netlist. The tail current is only a first value here, which refine_tail_current sets on the model."""
    sense = sense_resistance(read_off(folder))
    values, quality = fit_dc(read_dc(folder), sense)
    check_ranges({"sense_resistance": sense})
    values["sense_resistance"] = sense
    ac = read_ac(folder)
    linear, linear_quality = fit_ac(ac, values, c_stage2)
    coupling, coupling_quality = fit_supply_run(ac[1], read_supply(folder), values | linear, linear_quality["unity_gain_hz"])
    large, large_quality = fit_large_signal(read_step(folder), read_idle(folder), linear["c_miller_effective"])
    parameters = Parameters(**values, **linear, **coupling, **large)
    return parameters, quality | linear_quality | coupling_quality | large_quality


def refine_tail_current(parameters, target, simulate):
    """The parameters with the tail current that gives the model the core's slew, target in V/s.

    simulate runs the step on the model and gives its slew. Each new value comes from the last two runs by a
    secant in the logarithms, the first from a square-law guess."""
    tried = []
    tail = parameters.tail_current
    for _ in range(SLEW_RUNS):
        slew = simulate(replace(parameters, tail_current=tail))
        if not slew > 0:
            raise FitError(f"the model's step gave a slew of {slew:.4g} V/s")
        tried.append((np.log(tail), np.log(slew)))
        if abs(slew / target - 1) <= SLEW_TOLERANCE:
            refined = replace(parameters, tail_current=tail)
            check_ranges({"tail_current": tail})
            return refined, slew
        if len(tried) == 1:
            tail *= (target / slew) ** 2
            continue
        (tail_a, slew_a), (tail_b, slew_b) = tried[-2:]
        if slew_b == slew_a:
            break
        tail = float(np.exp(tail_b + (np.log(target) - slew_b) * (tail_b - tail_a) / (slew_b - slew_a)))
        if not RANGES["tail_current"][0] <= tail <= RANGES["tail_current"][1]:
            break
    raise FitError(f"the model's slew did not come within {SLEW_TOLERANCE * 100:g} % of the core's "
                   f"{target / 1e6:.4g} V/us in {len(tried)} runs (the last, {np.exp(tried[-1][1]) / 1e6:.4g} V/us "
                   f"at a tail current of {np.exp(tried[-1][0]) * 1e6:.4g} uA)")


# the output node's capacitance in the netlist

UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:(meg|[tgkmunpf])[a-z]*)?$")


def spice_number(text):
    found = NUMBER.match(text.lower())
    if not found:
        raise FitError(f"{text} is not a SPICE number")
    return float(found.group(1)) * UNITS.get(found.group(2), 1.0)


def subcircuit_lines(text, name):
    """The element lines of one subcircuit, continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    body, inside, found = [], False, 0
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, found = True, found + 1
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(words)
    if found != 1 or inside:
        raise FitError(f"the netlist holds {found} whole subcircuits {name}, where one was expected")
    return body


def output_capacitance(text):
    """Capacitance of the core's output node in the netlist, the mean of both sides, for c_stage2.

    Every capacitor on an output counts except those to its own stage 1 output and to the far plate of its Miller
    capacitor, which belong to the Miller path, and the one between the outputs counts twice, as the differential
    half circuit sees it. The device capacitances are left to the fitted values."""
    body = subcircuit_lines(text, "pga_ota")
    miller = {"voutp": {"o1p"}, "voutn": {"o1n"}}
    capacitors = []
    for words in body:
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0] in "xX" and "cap_mim" in nodes[-1].lower():
            for plate, other in ((nodes[0], nodes[1]), (nodes[1], nodes[0])):
                if plate in miller:
                    miller[plate].add(other)
        elif words[0][0] in "cC":
            if len(nodes) < 3:
                raise FitError(f"the capacitor line {' '.join(words)} has no value")
            capacitors.append((nodes[0], nodes[1], spice_number(nodes[2])))
    sides = []
    for output, other_output in (("voutp", "voutn"), ("voutn", "voutp")):
        total = 0.0
        for first, second, value in capacitors:
            if output not in (first, second) or first == second:
                continue
            other = second if first == output else first
            if other == other_output:
                total += 2 * value
            elif other not in miller[output]:
                total += value
        sides.append(total)
    return sum(sides) / 2


# decks

def model_lines(parameters, name="pga_ota_fitted"):
    return [f".subckt pga_ota {PORTS}", f"nmacro {PORTS} {name}", ".ends pga_ota", parameters.card(name)]


CELL_INCLUDE = re.compile(r"\.include\s+\$ROOT/circuits/(pga_ota|pga_feedback)\.spice\s*$")


def deck(bench, header, cells, osdi=None):
    """A bench of benches/ with its cells given as lines, the sign-off netlist or the macromodel with the network.

    The bench's own includes of the core and the network are dropped and $ROOT is filled in, as the sign-off does."""
    path = ROOT / bench
    if not path.is_file():
        raise FitError(f"{bench}: no such bench")
    lines = path.read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise FitError(f"{bench}: the deck has no title line")
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:] if not CELL_INCLUDE.match(line)]
    if not any(line.strip().lower() == ".control" for line in body):
        raise FitError(f"{bench}: the deck has no .control section")
    text = [lines[0], f".include {header}", *cells] + body
    if osdi is not None:
        # the compiled model must be loaded before the circuit is read
        at = next(index for index, line in enumerate(text) if line.strip().lower() == ".control")
        text.insert(at + 1, f"pre_osdi {osdi}")
    return "\n".join(text) + "\n"


def without_core(text):
    """The sign-off netlist with the core's subcircuit taken out, so that the network stays as the sign-off gives it."""
    kept, inside, found, network = [], False, 0, False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1].lower() == "pga_ota"
            found += inside
            network = network or words[1].lower() == "pga_feedback"
        if not inside:
            kept.append(line)
        elif keyword == ".ends":
            inside = False
    if found != 1 or inside:
        raise FitError(f"the sign-off netlist holds {found} whole subcircuits pga_ota, where one was expected")
    if not network:
        raise FitError("the sign-off netlist has no subcircuit pga_feedback (list both cells in the bench)")
    return "\n".join(kept) + "\n"


def macromodel_cells(folder, netlist, parameters):
    """Lines that put the macromodel in place of the core, with the network taken from the sign-off netlist."""
    network = Path(folder) / "network.spice"
    network.write_text(without_core(Path(netlist).read_text()))
    return [f".include {network}", *model_lines(parameters)]


def characterise(folder, header, netlist):
    """Runs the dc, ac and transient decks on the sign-off netlist in folder and fits the macromodel to them."""
    cells = [f".include {netlist}"]
    for bench in ("benches/model_dc.sp", "benches/model_ac.sp", "benches/model_tran.sp"):
        run_deck(deck(bench, header, cells), folder, Path(bench).stem)
    return fit(folder, output_capacitance(Path(netlist).read_text()))


def run_checked(text, folder, name="run"):
    """run_deck, failing also where ngspice ignored a parameter of the card, as it does with a stale model."""
    log = run_deck(text, folder, name)
    if "unrecognized parameter" in log:
        raise SimulationError(f"ngspice ignored a parameter of the model card, see {Path(folder) / name}.log "
                              "(is build/model/pga_ota.osdi older than models/pga_ota.va?)")
    return log


def hd3_dbc(folder, header, cells, osdi, frequency, periods, stop):
    run_checked(deck("benches/hd3.sp", header, cells, osdi), folder)
    return third_harmonic(Path(folder) / "hd3.txt", frequency, periods, stop)[1]


def sign_off_files():
    names = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise FitError(f"{name} is not set, so this must run as a sign-off command bench")
        names[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not names[name].is_file():
            raise FitError(f"{name}: {names[name]} does not exist")
    return names["SIGNOFF_DIR"], names["SIGNOFF_HEADER"], names["SIGNOFF_NETLIST"]


def compiled_model():
    if not OSDI.is_file():
        raise FitError(f"{OSDI} does not exist (make model compiles it)")
    return OSDI


def model_slew(folder, header, network, osdi):
    """A function that runs the step on the model with given parameters, each run in a folder of its own,
    and gives its slew."""
    runs = []

    def simulate(parameters):
        run = Path(folder) / f"run{len(runs) + 1}"
        runs.append(run)
        cells = [f".include {network}", *model_lines(parameters)]
        run_checked(deck("benches/model_tran.sp", header, cells, osdi), run, "model_tran")
        table = read_step(run)
        return step_response(table["time"], table["differential"])[0]

    return simulate


def fitted_core(folder, header, netlist):
    """Fits the macromodel to the core in folder/fit, keeps its card in folder, prints the fit and gives its lines."""
    osdi = compiled_model()
    parameters, quality = characterise(folder / "fit", header, netlist)
    core = macromodel_cells(folder, netlist, parameters)
    network = folder / "network.spice"
    parameters, slew = refine_tail_current(parameters, quality["slew_transistors"],
                                           model_slew(folder / "slew", header, network, osdi))
    core = macromodel_cells(folder, netlist, parameters)
    (folder / "pga_ota_model.spice").write_text("\n".join(model_lines(parameters)) + "\n")
    print(f"fit: {parameters.card('pga_ota_fitted')}")
    report("fit_error_law", quality["law_error"])
    report("fit_error_limit_high", quality["limit_high_error"])
    report("fit_error_limit_low", quality["limit_low_error"])
    report("fit_error_differential", quality["differential_fit_error"])
    report("fit_error_common", quality["common_fit_error"])
    report("fit_error_supply", quality["supply_fit_error"])
    report("slew_transistors_v_per_us", quality["slew_transistors"] / 1e6)
    report("slew_model_v_per_us", slew / 1e6)
    report("recovery_transistors_ns", quality["recovery_transistors"] * 1e9)
    sys.stdout.flush()
    return parameters, core


def bench(args):
    folder, header, netlist = sign_off_files()
    osdi = compiled_model()
    parameters, core = fitted_core(folder, header, netlist)
    dominant, second = parameters.poles_hz(args.load)
    report("dominant_pole_khz", dominant / 1e3)
    report("second_pole_mhz", second / 1e6)

    timing = (args.frequency, args.periods, args.stop)
    transistors = hd3_dbc(folder / "transistors", header, [f".include {netlist}"], None, *timing)
    model = hd3_dbc(folder / "model", header, core, osdi, *timing)
    report("hd3_transistors_dbc", transistors)
    report("hd3_model_dbc", model)
    report("hd3_delta_db", abs(model - transistors))


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the pga_ota macromodel at one corner and compare its hd3 with the transistors")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("bench")
    command.add_argument("--frequency", type=float, required=True)
    command.add_argument("--periods", type=int, required=True)
    command.add_argument("--stop", type=float, required=True)
    command.add_argument("--load", type=float, required=True, help="capacitance on each output for the pole report")
    command.set_defaults(handler=bench)
    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (FitError, MeasurementError, WaveformError, SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
