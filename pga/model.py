import argparse
import os
import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from pga import measure
from pga.measure import MeasurementError
from pga.spice import SimulationError, run_deck
from pga.post import report, third_harmonic
from pga.waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "pga_ota.osdi"
MODULE = "pga_ota_macromodel"
PORTS = "xp xn voutp voutn sensep sensen vcm iref vdd vss"

# added loads and currents of benches/model_dc.sp, each traced by a ramp up and back down
DC_RUNS = [(load, inject) for load in ("1e12", "4e3") for inject in ("-40e-6", "0", "40e-6")]
AC_RUNS = ("differential", "common", "output")

# the stage 2 law: its coefficients and the powers of the stage 1 swing u and output swing v that they multiply
STAGE2_TERMS = [("stage2_current", 0, 0), ("gm_stage2", 1, 0), ("output_conductance", 0, 1),
                ("stage2_uu", 2, 0), ("stage2_uv", 1, 1), ("stage2_vv", 0, 2),
                ("stage2_uuu", 3, 0), ("stage2_uuv", 2, 1), ("stage2_uvv", 1, 2), ("stage2_vvv", 0, 3)]
# the fit spans the 1 Vppd swing of the hd3 row with room to spare
FIT_SWING = 0.35
# the ac fit stops below the poles that the macromodel leaves out
FIT_ABOVE_UNITY = 2.0


class FitError(ValueError):
    pass


@dataclass
class Parameters:
    input_capacitance: float
    gm_stage1: float
    r_stage1: float
    c_stage1: float
    stage1_level: float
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
    c_stage2: float
    output_level: float
    swing_low: float
    swing_high: float
    output_low: float
    output_high: float
    c_miller: float
    r_zero: float
    gm_cmfb: float
    r_reference: float
    supply_current: float

    def card(self, name):
        values = " ".join(f"{field.name}={getattr(self, field.name):.9g}" for field in fields(self))
        return f".model {name} {MODULE} {values}"

    def poles_hz(self, load=0.0):
        """Dominant and non-dominant pole of the differential half circuit with a capacitive load."""
        return two_poles(self, load)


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


# small-signal responses of the macromodel, one side

def _admittances(parameters, frequency, load):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    stage1 = 1 / parameters.r_stage1 + s * parameters.c_stage1
    miller = 1 / (parameters.r_zero + 1 / (s * parameters.c_miller))
    stage2 = 1 / parameters.r_stage2 + s * parameters.c_stage2 + load
    return stage1, miller, stage2


def differential_response(parameters, frequency, load):
    """Stage 1 output and core output per volt of differential input, with load the admittance on each output."""
    stage1, miller, stage2 = _admittances(parameters, frequency, load)
    gm2 = parameters.gm_stage2
    determinant = (stage1 + miller) * (stage2 + miller) + miller * (gm2 - miller)
    inner = parameters.gm_stage1 * (stage2 + miller) / determinant
    outer = -parameters.gm_stage1 * (gm2 - miller) / determinant
    return inner, outer


def output_response(parameters, frequency):
    """Core output impedance, and stage 1 output per volt at the core output, under a current pushed into the output."""
    stage1, miller, stage2 = _admittances(parameters, frequency, 0.0)
    gm2 = parameters.gm_stage2
    determinant = (stage1 + miller) * (stage2 + miller) + miller * (gm2 - miller)
    return (stage1 + miller) / determinant, miller / (stage1 + miller)


def common_response(parameters, frequency, load):
    """Output common mode per volt on vcm, with load the common-mode admittance on each output."""
    stage1, miller, stage2 = _admittances(parameters, frequency, load)
    gm2 = parameters.gm_stage2
    gcm = parameters.gm_cmfb
    return gcm * (gm2 - miller) / ((stage2 + miller) * (stage1 + miller) + (miller + gcm) * (gm2 - miller))


def two_poles(parameters, load_capacitance):
    """The dominant and non-dominant pole of the differential half circuit with a capacitive load, in Hz.

    The poles are the roots of the node determinant multiplied out by (1 + s r_zero c_miller)."""
    polynomial = np.polynomial.Polynomial
    s = polynomial([0, 1])
    zero = 1 + s * parameters.r_zero * parameters.c_miller
    miller = s * parameters.c_miller
    stage1 = (1 / parameters.r_stage1 + s * parameters.c_stage1) * zero + miller
    stage2 = (1 / parameters.r_stage2 + s * (parameters.c_stage2 + load_capacitance)) * zero + miller
    roots = (stage1 * stage2 + miller * (parameters.gm_stage2 * zero - miller)).roots()
    dominant, second = sorted(np.abs(roots))[:2]
    return dominant / (2 * np.pi), second / (2 * np.pi)


def _log_ratio(model, data):
    ratio = np.log(model / data)
    return np.concatenate([ratio.real, ratio.imag])


def fit_differential(frequency, responses, load, known, start):
    """Fits gm_stage1, r_stage1, c_stage1, c_miller, r_zero and c_stage2 to the measured responses:
    stage 1 and core output per volt of differential input, with load the admittance on each output,
    and the core's output impedance and stage 1 output per volt of output under a current drive.

    known holds the stage 2 transconductance and output resistance from the dc fit, start the first guess."""
    names = ["gm_stage1", "r_stage1", "c_stage1", "c_miller", "r_zero", "c_stage2"]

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

def rising(table):
    """The part of a trace where the drive ramps up."""
    drive = table["drive"]
    start, stop = int(np.argmin(drive)), int(np.argmax(drive))
    if stop - start < 10:
        raise FitError("the trace has no rising ramp")
    return slice(start, stop + 1)


def at_zero(table, name):
    """A vector where the rising ramp passes zero drive."""
    part = rising(table)
    drive = table["drive"][part]
    if not (drive[0] < 0 < drive[-1]):
        raise FitError("the ramp does not pass through zero drive")
    return float(np.interp(0.0, drive, table[name][part]))


def quiescent(table):
    return ((at_zero(table, "o1p") + at_zero(table, "o1n")) / 2,
            (at_zero(table, "outp") + at_zero(table, "outn")) / 2)


def read_dc(folder):
    names = ["time", "drive", "o1p", "o1n", "outp", "outn", "ip", "in", "supply", "reference", "reference_current"]
    return [read_table(Path(folder) / f"model_dc_{load}_{inject}.txt", names) for load, inject in DC_RUNS]


def read_ac(folder):
    names = ["frequency", "xp", "xn", "o1p", "o1n", "outp", "outn", "reference", "ip", "in", "inputp", "inputn"]
    tables = [read_table(Path(folder) / f"model_ac_{run}.txt", names) for run in AC_RUNS]
    if not all(np.allclose(tables[0]["frequency"], table["frequency"]) for table in tables[1:]):
        raise FitError("the ac runs were swept at different frequencies")
    return tables


def stage2_points(tables, stage1_level, output_level):
    swing, output, current = [], [], []
    for table in tables:
        for side in "pn":
            keep = np.abs(table[f"out{side}"] - output_level) <= FIT_SWING
            swing.append(table[f"o1{side}"][keep] - stage1_level)
            output.append(table[f"out{side}"][keep] - output_level)
            current.append(table[f"i{side}"][keep])
    return np.concatenate(swing), np.concatenate(output), np.concatenate(current)


def fit(folder):
    """Macromodel parameters from the dc and ac runs of the core in folder."""
    dc = read_dc(folder)
    bare = dc[DC_RUNS.index(("1e12", "0"))]
    stage1_level, output_level = quiescent(bare)
    supply_current, reference_level, reference_current = (at_zero(bare, name) for name in ("supply", "reference", "reference_current"))
    if not (supply_current > 0 and reference_level > 0 and reference_current > 0):
        raise FitError("the supply or reference current of the core is not positive at zero drive")
    swing, output, current = stage2_points(dc, stage1_level, output_level)
    law = fit_stage2(swing, output, current)
    if not (swing.min() < 0 < swing.max() and output.min() < 0 < output.max()):
        raise FitError("the traces do not reach both sides of the quiescent point")
    fitted_range = {"swing_low": swing.min(), "swing_high": swing.max(), "output_low": output.min(), "output_high": output.max()}

    differential, common, output_drive = read_ac(folder)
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
    if input_capacitance <= 0:
        raise FitError(f"the input capacitance reads {input_capacitance:.3g} F")

    known = {"gm_stage2": law["gm_stage2"], "r_stage2": law["r_stage2"]}
    low = abs(inner[0])
    start = {"gm_stage1": 1e-3, "r_stage1": low / 1e-3, "c_stage1": 1e-13,
             "c_miller": 1e-3 / (2 * np.pi * unity), "r_zero": 1 / law["gm_stage2"], "c_stage2": 1e-13}
    impedance = (output_drive["outp"] - output_drive["outn"]) / (output_drive["in"] - output_drive["ip"])
    coupling = (output_drive["o1p"] - output_drive["o1n"]) / (output_drive["outp"] - output_drive["outn"])
    responses = [response[band] for response in (inner, outer, impedance, coupling)]
    linear, differential_error = fit_differential(frequency[band], responses, load[band], known, start)

    common_mode = (common["outp"] + common["outn"]) / 2 / common["reference"]
    common_load = (common["ip"] + common["in"]) / (common["outp"] + common["outn"])
    common_unity = frequency[np.argmax(np.abs(common_mode) < 10 ** (-3.0103 / 20))]
    band = frequency <= FIT_ABOVE_UNITY * common_unity
    gm_cmfb, common_error = fit_common(frequency[band], common_mode[band], common_load[band],
                                       known | linear, 2 * np.pi * common_unity * linear["c_miller"])

    parameters = Parameters(
        input_capacitance=input_capacitance,
        gm_stage1=linear["gm_stage1"], r_stage1=linear["r_stage1"], c_stage1=linear["c_stage1"],
        stage1_level=stage1_level, **law, c_stage2=linear["c_stage2"], output_level=output_level, **fitted_range,
        c_miller=linear["c_miller"], r_zero=linear["r_zero"], gm_cmfb=gm_cmfb,
        r_reference=reference_level / reference_current, supply_current=supply_current)
    return parameters, {"differential_fit_error": differential_error, "common_fit_error": common_error,
                        "unity_gain_hz": unity}


# decks

def model_lines(parameters, name="pga_ota_fitted"):
    return [f".subckt pga_ota {PORTS}", f"nmacro {PORTS} {name}", ".ends pga_ota", parameters.card(name)]


CELL_INCLUDE = re.compile(r"\.include\s+\$ROOT/circuits/(pga_ota|pga_feedback)\.spice\s*$")


def deck(bench, header, core, osdi=None):
    """A bench of benches/ with the core given as lines (its netlist include or the macromodel) and the network schematic.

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
    network = f".include {ROOT / 'circuits' / 'pga_feedback.spice'}"
    text = [lines[0], f".include {header}", *core, network] + body
    if osdi is not None:
        # the compiled model must be loaded before the circuit is read
        at = next(index for index, line in enumerate(text) if line.strip().lower() == ".control")
        text.insert(at + 1, f"pre_osdi {osdi}")
    return "\n".join(text) + "\n"


def characterise(folder, header, netlist):
    """Runs the dc and ac decks on the core's netlist in folder and fits the macromodel to them."""
    core = [f".include {netlist}"]
    for bench in ("benches/model_dc.sp", "benches/model_ac.sp"):
        run_deck(deck(bench, header, core), folder, Path(bench).stem)
    return fit(folder)


def hd3_dbc(folder, header, core, osdi, frequency, periods, stop):
    run_deck(deck("benches/hd3.sp", header, core, osdi), folder)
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


def fitted_core(folder, header, netlist):
    """Fits the macromodel to the core in folder/fit, keeps its card in folder, prints the fit and gives its lines."""
    parameters, quality = characterise(folder / "fit", header, netlist)
    core = model_lines(parameters)
    (folder / "pga_ota_model.spice").write_text("\n".join(core) + "\n")
    print(f"fit: {parameters.card('pga_ota_fitted')}")
    report("fit_error_differential", quality["differential_fit_error"])
    report("fit_error_common", quality["common_fit_error"])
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
