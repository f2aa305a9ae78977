import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from pga import measure
from pga.measure import MeasurementError
from pga.waveform import WaveformError, read_table, require_span


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder)


def report(name, value):
    print(f"{name} = {value:.6g}")


def differential(table, plus, minus):
    return table[plus] - table[minus]


def closed_loop_gain_db(time, source, output, frequency, periods, end):
    gain = -measure.tone(time, output, frequency, periods, 1, end) / measure.tone(time, source, frequency, periods, 1, end)
    if gain.real <= 0:
        raise MeasurementError(f"the output is not inverted (gain {gain:.4g})")
    return 20 * np.log10(abs(gain))


def function(args):
    path = run_folder() / "function.txt"
    table = read_table(path, ["time", "v(sp)", "v(sn)", "v(voutp)", "v(voutn)"])
    time = table["time"]
    require_span(path, time, 0, args.ends[-1])
    source = differential(table, "v(sp)", "v(sn)")
    output = differential(table, "v(voutp)", "v(voutn)")
    measured = []
    for name, end in zip(["gain_0db_db", "gain_12db_db"], args.ends):
        gain = closed_loop_gain_db(time, source, output, args.frequency, args.periods, end)
        report(name, gain)
        measured.append(gain)
    report("gain_error_db", measure.gain_error_db(measured, [0.0, 12.0]))


def ol_gain(args):
    path = run_folder() / "ol_gain.txt"
    table = read_table(path, ["frequency", "input", "output"])
    gain = table["output"] / table["input"]
    report("dc_gain_db", 20 * np.log10(abs(gain[0])))
    report("unity_gain_mhz", measure.unity_frequency(table["frequency"], gain) / 1e6)


def probe_margin(folder, prefix, level, driver, load, current, injected_unit):
    voltage = read_table(folder / f"{prefix}_voltage_{level}.txt", ["frequency", driver, load])
    injected = read_table(folder / f"{prefix}_current_{level}.txt", ["frequency", current])
    if not np.allclose(voltage["frequency"], injected["frequency"]):
        raise MeasurementError(f"{prefix}: the two injections were swept at different frequencies")
    tv = -voltage[driver] / voltage[load]
    into_driver = injected[current] / injected_unit
    ti = into_driver / (1 - into_driver)
    frequency, gain = voltage["frequency"], measure.loop_gain(tv, ti)
    margin, crossing = measure.phase_margin(frequency, gain)
    return margin, crossing, measure.gain_margin(frequency, gain)[0]


def loop(args):
    folder = run_folder()
    # the differential probe injects +1 and -1, so its network current counts two units
    names = {"dm_loop": ("vnetwork", "vota", "inetwork", 2.0), "cm_loop": ("vdrive", "vload", "idrive", 1.0)}[args.bench]
    margins, gain_margins = [], []
    for level, label in [(0, "0db"), (1, "12db")]:
        margin, crossing, gain_margin = probe_margin(folder, args.bench, level, *names)
        report(f"pm_{label}_deg", margin)
        report(f"crossing_{label}_mhz", crossing / 1e6)
        report(f"gm_{label}_db", gain_margin)
        margins.append(margin)
        gain_margins.append(gain_margin)
    report("pm_deg", measure.worst(margins, "min"))
    report("gm_db", measure.worst(gain_margins, "min"))


def closed_ac(args):
    folder = run_folder()
    for level, name in [(0, "bw_0db_mhz"), (1, "bw_12db_mhz")]:
        table = read_table(folder / f"closed_ac_{level}.txt", ["frequency", "gain"])
        report(name, measure.bandwidth_3db(table["frequency"], table["gain"]) / 1e6)


def third_harmonic(path, frequency, periods, stop):
    """Differential output swing in Vppd and its third harmonic in dBc, over the last periods of the run."""
    table = read_table(path, ["time", "v(voutp)", "v(voutn)"])
    require_span(path, table["time"], 0, stop)
    output = differential(table, "v(voutp)", "v(voutn)")
    amplitude = abs(measure.tone(table["time"], output, frequency, periods))
    return 2 * amplitude, measure.harmonic_dbc(table["time"], output, frequency, periods, 3)


def hd3(args):
    swing, harmonic = third_harmonic(run_folder() / "hd3.txt", args.frequency, args.periods, args.stop)
    report("output_vppd", swing)
    report("hd3_dbc", harmonic)


def noise(args):
    folder = run_folder()
    table = read_table(folder / "noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    frequency = table["frequency"]
    report("input_uvrms", 1e6 * measure.integrated_rms(frequency, table["inoise_spectrum"], args.low, args.high))
    parts_path = folder / "noise_parts.txt"
    names = poly_contributions(parts_path)
    parts = read_table(parts_path, ["frequency"] + names)
    poly = np.sqrt(sum(parts[name] ** 2 for name in names))
    poly_rms = measure.integrated_rms(frequency, poly, args.low, args.high)
    if poly_rms <= 0:
        raise MeasurementError("the poly resistors make no noise in this run")
    report("poly_output_uvrms", 1e6 * poly_rms)


def poly_contributions(path):
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: the waveform file is empty")
    # the kit models each res_high_po as a body and its heads
    names = [name for name in lines[0].split() if name.startswith("onoise_r.") and name.endswith(("rbody", "rhead"))]
    if not names:
        raise MeasurementError(f"{path}: no poly resistor appears among the noise contributions")
    return names


def vocm(args):
    path = run_folder() / "vocm.txt"
    table = read_table(path, ["time", "common", "differential", "sense_vds", "reference_vds"])
    time = table["time"]
    require_span(path, time, 0, args.ends[-1])
    errors = []
    for end, label, gain in zip(args.ends, ["0db", "12db"], args.gains):
        window = (time > end - args.average) & (time <= end)
        if np.count_nonzero(window) < 2:
            raise MeasurementError(f"too few samples in the window ending at {end:.4g} s")

        # time-weighted, because the transient steps are not uniform
        def settled(name):
            return float(np.trapezoid(table[name][window], time[window]) / np.ptp(time[window]))

        differential = settled("differential")
        report(f"output_offset_{label}_mv", 1e3 * differential)
        report(f"input_offset_{label}_uv", 1e6 * differential / gain)
        offset = 1e3 * settled("common")
        report(f"offset_{label}_mv", offset)
        error = abs(offset)
        report(f"error_{label}_mv", error)
        report(f"pair_vds_{label}_v", min(float(table["sense_vds"][window][-1]), float(table["reference_vds"][window][-1])))
        errors.append(error)
    report("error_mv", measure.worst(errors, "max"))


def startup(args):
    folder = run_folder()
    times = []
    for name, released in [("ramp_0db", 0.0), ("ramp_12db", 0.0), ("vdd_0db", args.release), ("vss_0db", args.release)]:
        path = folder / f"startup_{name}.txt"
        table = read_table(path, ["time", "v(voutp)", "v(voutn)", "v(vcm)"])
        time = table["time"]
        require_span(path, time, 0, args.stop)
        outside = np.zeros(time.size, dtype=bool)
        for output in ["v(voutp)", "v(voutn)"]:
            outside |= np.abs(table[output] - table["v(vcm)"]) > args.band
        if outside[-1]:
            raise MeasurementError(f"{name}: the outputs are not within {args.band * 1e3:.0f} mV of vcm at the end of the run")
        last = np.nonzero(outside)[0]
        settled = time[last[-1] + 1] if last.size else time[0]
        report(f"settle_{name}_us", 1e6 * (settled - released))
        times.append(1e6 * (settled - released))
    report("settle_us", measure.worst(times, "max"))


def window_mean(time, values, start, stop):
    """Time-weighted mean of values from start to stop."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError(f"too few samples from {start:.4g} s to {stop:.4g} s")
    return float(np.trapezoid(values[window], time[window]) / np.ptp(time[window]))


def off_current(args):
    folder = run_folder()
    currents = []
    start = args.fall + args.delay
    stop = start + args.average
    for level, label in [(0, "0db"), (1, "12db")]:
        path = folder / f"off_current_{level}.txt"
        table = read_table(path, ["time", "supply", "inputp", "inputn", "reference", "v(voutp)", "v(voutn)"])
        time = table["time"]
        require_span(path, time, 0, stop)
        running = window_mean(time, table["supply"], args.fall - args.average, args.fall)
        current = window_mean(time, table["supply"], start, stop)
        # a supply current that does not drop shows an enable edge of the wrong sense or a current of the wrong sign
        if not current < running:
            raise MeasurementError(f"{label} range: the supply current does not fall after the enable edge "
                                   f"({running:.4g} A before it, {current:.4g} A after)")
        report(f"vdd_{label}_na", 1e9 * current)
        inputs = [abs(window_mean(time, table[name], start, stop)) for name in ("inputp", "inputn")]
        report(f"input_{label}_na", 1e9 * max(inputs))
        report(f"vcm_{label}_na", 1e9 * abs(window_mean(time, table["reference"], start, stop)))
        common = (table["v(voutp)"] + table["v(voutn)"]) / 2
        report(f"output_common_{label}_v", window_mean(time, common, start, stop))
        currents.append(current)
    report("vdd_na", 1e9 * measure.worst(currents, "max"))


def wake_time(time, differential, common, reference, edge, settled, relative, band, expected):
    """Time from the edge until the differential output stays within relative of its settled value and the
    common mode within band of its own, both taken as the mean over the last settled seconds of the run.

    The settled differential output must lie within 10 % of expected, and the outputs must lie outside the bands
    just before the edge, so a run in which the amplifier never stopped or never woke is refused."""
    if not time[0] < edge < time[-1] - settled:
        raise MeasurementError(f"the edge at {edge:.4g} s does not lie inside the run with {settled:.4g} s to spare")
    final_differential = window_mean(time, differential, time[-1] - settled, time[-1])
    final_common = window_mean(time, common - reference, time[-1] - settled, time[-1])
    if abs(final_differential - expected) > 0.1 * abs(expected):
        raise MeasurementError(f"the differential output settles at {final_differential:.4g} V, not near {expected:.4g} V")
    if abs(final_common) > band:
        raise MeasurementError(f"the output common mode settles {1e3 * final_common:.3g} mV from vcm")
    outside = (np.abs(differential - final_differential) > relative * abs(final_differential)) | \
              (np.abs(common - reference - final_common) > band)
    before = np.nonzero(time < edge)[0]
    if not outside[before[-1]]:
        raise MeasurementError("the outputs already sit at their settled values before the edge")
    if outside[-1]:
        raise MeasurementError("the outputs are not settled at the end of the run")
    last = np.nonzero(outside)[0][-1]
    return max(time[last + 1] - edge, 0.0)


def wake_up(args):
    folder = run_folder()
    times, peaks = [], []
    for name in args.runs:
        path = folder / f"wake_up_{name}.txt"
        table = read_table(path, ["time", "v(voutp)", "v(voutn)", "v(vcm)", "supply"])
        time = table["time"]
        require_span(path, time, 0, args.stop)
        differential = table["v(voutp)"] - table["v(voutn)"]
        common = (table["v(voutp)"] + table["v(voutn)"]) / 2
        settle = wake_time(time, differential, common, table["v(vcm)"], args.edge, args.settled, args.relative,
                           args.band, args.output)
        peak = float(np.max(table["supply"][time >= args.edge]))
        if peak <= 0:
            raise MeasurementError(f"{name}: the supply current after the edge is never positive (a current of the wrong sign?)")
        report(f"settle_{name}_us", 1e6 * settle)
        report(f"peak_{name}_ma", 1e3 * peak)
        times.append(settle)
        peaks.append(peak)
    report("settle_us", 1e6 * measure.worst(times, "max"))
    report("peak_ma", 1e3 * measure.worst(peaks, "max"))


def operating(args):
    folder = run_folder()
    margins = []
    for level, label in [(0, "0db"), (1, "12db")]:
        points = operating_points(folder / f"operating_{level}.txt")
        print(f"{label} range")
        print(f"{'device':<64} {'margin mV':>9} {'id uA':>8} {'gm/ID':>6}")
        for name, (margin, current, efficiency) in sorted(points.items(), key=lambda item: item[1][0]):
            print(f"{name:<64} {1e3 * margin:9.0f} {1e6 * current:8.2f} {efficiency:6.1f}")
        least = min(point[0] for point in points.values())
        report(f"vdsat_margin_{label}_mv", 1e3 * least)
        margins.append(least)
        for side, current in control_loads(points).items():
            report(f"cmfb_current_{label}_{side}_ua", 1e6 * current)
    report("vdsat_margin_mv", 1e3 * measure.worst(margins, "min"))


def control_loads(points):
    sides = {"p": [], "n": []}
    for name, (_, current, _) in points.items():
        found = re.search(r"\.xstage1\.xctrl_([pn])\d+\.", name)
        if found:
            sides[found.group(1)].append(current)
    if not sides["p"] or len(sides["p"]) != len(sides["n"]):
        raise MeasurementError(f"{len(sides['p'])} and {len(sides['n'])} controlled loads were saved on the two sides")
    return {side: sum(currents) for side, currents in sides.items()}


def interface(args):
    folder = run_folder()
    for source in args.sources:
        label = f"{source:g}ohm"
        for level, name in [(0, "0db"), (1, "12db")]:
            bias = read_table(folder / f"interface_op_{source:g}_{level}.txt", ["bias_p", "bias_n"])
            response = read_table(folder / f"interface_ac_{source:g}_{level}.txt", ["frequency", "gain", "input"])
            gain = complex(response["gain"][0])
            if gain.real >= 0:
                raise MeasurementError(f"{label}, {name} range: the output is not inverted (gain {gain:.4g})")
            report(f"gain_{name}_{label}_db", 20 * np.log10(abs(gain)))
            report(f"input_{name}_{label}_kohm", abs(complex(response["input"][0])) / 1e3)
            report(f"bias_{name}_{label}_ua", 1e6 * max(abs(float(bias["bias_p"][-1])), abs(float(bias["bias_n"][-1]))))


def operating_points(path):
    """Margin |vds| - |vdsat|, current and gm/ID of every saved MOS at the last time point of a transient."""
    if not path.is_file():
        raise WaveformError(f"{path}: no device listing")
    header = path.read_text().split("\n", 1)[0].split()
    devices = sorted({name[:-len("[vds]")] for name in header if name.endswith("[vds]")})
    if not devices:
        raise WaveformError(f"{path}: no device operating point was saved")
    items = ("vds", "vdsat", "id", "gm")
    table = read_table(path, [f"{device}[{item}]" for device in devices for item in items])
    points = {}
    for device in devices:
        vds, vdsat, current, gm = (float(table[f"{device}[{item}]"][-1]) for item in items)
        points[device] = (abs(vds) - abs(vdsat), abs(current), gm / abs(current) if current else float("nan"))
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from the waveforms of one bench run")
    commands = parser.add_subparsers(dest="bench", required=True)

    command = commands.add_parser("function")
    command.add_argument("--frequency", type=float, required=True)
    command.add_argument("--periods", type=int, required=True)
    command.add_argument("--ends", type=float, nargs=2, required=True, help="window ends in the 0 dB and 12 dB ranges")
    command.set_defaults(handler=function)

    commands.add_parser("ol_gain").set_defaults(handler=ol_gain)
    commands.add_parser("dm_loop").set_defaults(handler=loop)
    commands.add_parser("cm_loop").set_defaults(handler=loop)
    commands.add_parser("closed_ac").set_defaults(handler=closed_ac)

    command = commands.add_parser("hd3")
    command.add_argument("--frequency", type=float, required=True)
    command.add_argument("--periods", type=int, required=True)
    command.add_argument("--stop", type=float, required=True)
    command.set_defaults(handler=hd3)

    command = commands.add_parser("noise")
    command.add_argument("--low", type=float, required=True)
    command.add_argument("--high", type=float, required=True)
    command.set_defaults(handler=noise)

    command = commands.add_parser("vocm")
    command.add_argument("--ends", type=float, nargs=2, required=True, help="window ends in the 0 dB and 12 dB ranges")
    command.add_argument("--average", type=float, required=True)
    command.add_argument("--gains", type=float, nargs=2, required=True,
                         help="ideal gains of the 0 dB and 12 dB ranges, which refer the differential offset to the input")
    command.set_defaults(handler=vocm)

    commands.add_parser("operating").set_defaults(handler=operating)

    command = commands.add_parser("interface")
    command.add_argument("--sources", type=float, nargs="+", required=True, help="source resistances that the deck steps through")
    command.set_defaults(handler=interface)

    command = commands.add_parser("startup")
    command.add_argument("--stop", type=float, required=True)
    command.add_argument("--release", type=float, required=True)
    command.add_argument("--band", type=float, required=True)
    command.set_defaults(handler=startup)

    command = commands.add_parser("off_current")
    command.add_argument("--fall", type=float, required=True, help="time of the falling enable edge")
    command.add_argument("--delay", type=float, required=True, help="wait after the edge before the current is read")
    command.add_argument("--average", type=float, required=True)
    command.set_defaults(handler=off_current)

    command = commands.add_parser("wake_up")
    command.add_argument("--runs", nargs="+", required=True)
    command.add_argument("--edge", type=float, required=True, help="time of the rising enable edge")
    command.add_argument("--stop", type=float, required=True)
    command.add_argument("--settled", type=float, required=True, help="span at the end of each run that gives the settled outputs")
    command.add_argument("--relative", type=float, required=True, help="band of the differential output, a share of its settled value")
    command.add_argument("--band", type=float, required=True, help="band of the output common mode, in V")
    command.add_argument("--output", type=float, required=True, help="the settled differential output that the input gives, in V")
    command.set_defaults(handler=wake_up)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (MeasurementError, WaveformError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
