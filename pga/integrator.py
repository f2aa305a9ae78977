import argparse
import sys

import numpy as np

from pga import measure
from pga.measure import MeasurementError
from pga.post import probe_margin, report, run_folder, window_mean
from pga.waveform import WaveformError, read_table, require_span

RANGES = [(0, "0db"), (1, "12db")]


def frequency_label(frequency):
    for scale, unit in ((1e9, "ghz"), (1e6, "mhz"), (1e3, "khz")):
        if frequency >= scale:
            return f"{frequency / scale:g}{unit}"
    return f"{frequency:g}hz"


def at_frequency(table, name, frequency, path):
    """The complex response of a swept vector at one frequency, which the sweep must hold exactly."""
    index = np.nonzero(np.isclose(table["frequency"], frequency, rtol=1e-6))[0]
    if index.size != 1:
        raise MeasurementError(f"{path}: the sweep has no point at {frequency:g} Hz")
    return complex(table[name][index[0]])


def decibels(value, what):
    if abs(value) == 0:
        raise MeasurementError(f"the {what} is exactly zero")
    return 20 * np.log10(abs(value))


def supply(args):
    folder = run_folder()
    currents = []
    for level, label in RANGES:
        path = folder / f"supply_{level}.txt"
        table = read_table(path, ["time", "supply", "reference"])
        require_span(path, table["time"], 0, args.stop)
        current = window_mean(table["time"], table["supply"], args.start, args.stop)
        if current <= 0:
            raise MeasurementError(f"{label} range: the vdd current is not positive ({current:.4g} A)")
        report(f"vdd_{label}_ua", 1e6 * current)
        report(f"reference_{label}_ua", 1e6 * window_mean(table["time"], table["reference"], args.start, args.stop))
        currents.append(current)
    report("vdd_ua", 1e6 * measure.worst(currents, "max"))


def rejection(args):
    folder = run_folder()
    for level, label in RANGES:
        for source in ("supply", "input"):
            path = folder / f"rejection_{source}_{level}.txt"
            table = read_table(path, ["frequency", "differential", "common"])
            prefix = "vdd" if source == "supply" else "input"
            for frequency in args.frequencies:
                for output, name in (("differential", "dm"), ("common", "cm")):
                    value = at_frequency(table, output, frequency, path)
                    report(f"{prefix}_{name}_{label}_{frequency_label(frequency)}_db",
                           decibels(value, f"{output} response to the {source} at {frequency:g} Hz"))


def output_impedance(args):
    folder = run_folder()
    for level, label in RANGES:
        path = folder / f"output_impedance_{level}.txt"
        table = read_table(path, ["frequency", "differential"])
        for frequency in args.frequencies:
            # the test current is 1 A, so the voltage is the impedance
            report(f"zout_{label}_{frequency_label(frequency)}_ohm", abs(at_frequency(table, "differential", frequency, path)))


def crossing_time(time, values, level, rising):
    """First time after time[0] at which values passes level in the given direction, interpolated."""
    past = values >= level if rising else values <= level
    index = np.nonzero(past)[0]
    if index.size == 0:
        raise MeasurementError(f"the output never passes {level:.4g} V")
    index = index[0]
    if index == 0:
        raise MeasurementError(f"the output is already past {level:.4g} V at the edge")
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def slew_rate(time, output, edge, end, settled, low, high):
    """Slope of the output between the low and high shares of its step, from the level settled before the edge
    to the level settled before end."""
    before = window_mean(time, output, edge - settled, edge)
    after = window_mean(time, output, end - settled, end)
    step = after - before
    if abs(step) < 0.1:
        raise MeasurementError(f"the output steps by {step:.4g} V at {edge:.4g} s, too little to slew")
    window = (time >= edge) & (time <= end)
    rising = step > 0
    start = crossing_time(time[window], output[window], before + low * step, rising)
    stop = crossing_time(time[window], output[window], before + high * step, rising)
    return (high - low) * abs(step) / (stop - start), rising


def settle_time(time, output, edge, settled, relative):
    """Time from the edge until the output stays within relative of its step from the level before the edge to the
    level at the end of the run."""
    before = window_mean(time, output, edge - settled, edge)
    final = window_mean(time, output, time[-1] - settled, time[-1])
    band = relative * abs(final - before)
    if band == 0:
        raise MeasurementError("the output does not move at the edge")
    outside = np.abs(output - final) > band
    after = time >= edge
    if not outside[after][0]:
        raise MeasurementError("the output is already within the band at the edge")
    if np.any(outside[time >= time[-1] - settled]):
        raise MeasurementError("the output is not settled over the end of the run")
    last = np.nonzero(outside & after)[0][-1]
    return time[last + 1] - edge, final - before


def step(args):
    folder = run_folder()
    path = folder / "step_slew.txt"
    table = read_table(path, ["time", "v(voutp)", "v(voutn)"])
    time = table["time"]
    require_span(path, time, 0, args.stop)
    output = table["v(voutp)"] - table["v(voutn)"]
    rates = {}
    ends = list(args.edges[1:]) + [args.stop]
    for edge, end in zip(args.edges, ends):
        rate, rising = slew_rate(time, output, edge, end, args.settled, 0.2, 0.8)
        rates["rise" if rising else "fall"] = rate
    if sorted(rates) != ["fall", "rise"]:
        raise MeasurementError(f"the edges give {', '.join(sorted(rates))} steps, not one each way")
    report("slew_rise_vus", rates["rise"] / 1e6)
    report("slew_fall_vus", rates["fall"] / 1e6)
    report("slew_vus", measure.worst(list(rates.values()), "min") / 1e6)

    path = folder / "step_overload.txt"
    table = read_table(path, ["time", "v(voutp)", "v(voutn)"])
    require_span(path, table["time"], 0, args.overload_stop)
    output = table["v(voutp)"] - table["v(voutn)"]
    recovery, size = settle_time(table["time"], output, args.release, args.settled, args.relative)
    report("overload_step_v", abs(size))
    report("recovery_ns", 1e9 * recovery)


def harmonics(args):
    path = run_folder() / "hd3.txt"
    table = read_table(path, ["time", "v(voutp)", "v(voutn)"])
    require_span(path, table["time"], 0, args.stop)
    output = table["v(voutp)"] - table["v(voutn)"]
    report("output_vppd", 2 * abs(measure.tone(table["time"], output, args.frequency, args.periods)))
    report("hd2_dbc", measure.harmonic_dbc(table["time"], output, args.frequency, args.periods, 2))
    report("hd3_dbc", measure.harmonic_dbc(table["time"], output, args.frequency, args.periods, 3))


def tone_figures(path, frequency, periods, stop, extra):
    table = read_table(path, ["time", "v(voutp)", "v(voutn)"] + extra)
    require_span(path, table["time"], 0, stop)
    output = table["v(voutp)"] - table["v(voutn)"]
    report("output_vppd", 2 * abs(measure.tone(table["time"], output, frequency, periods)))
    report("hd3_dbc", measure.harmonic_dbc(table["time"], output, frequency, periods, 3))
    return table


def inverted_gain_db(gain, label):
    if gain.real >= 0:
        raise MeasurementError(f"{label} range: the output is not inverted (gain {gain:.4g})")
    return decibels(gain, f"{label} range gain")


def common_range(args):
    folder = run_folder()
    gains = []
    for level, label in RANGES:
        table = read_table(folder / f"common_range_ac_{level}.txt", ["frequency", "gain"])
        gain = inverted_gain_db(complex(table["gain"][0]), label)
        report(f"gain_{label}_db", gain)
        gains.append(gain)
    report("gain_error_db", measure.gain_error_db(gains, [0.0, 12.0]))
    table = tone_figures(folder / "common_range_tran.txt", args.frequency, args.periods, args.stop, ["common"])
    report("input_common_v", float(np.mean(table["common"])))


def tolerance(args):
    folder = run_folder()
    for level, label in RANGES:
        table = read_table(folder / f"tolerance_ac_{level}.txt", ["frequency", "gain"])
        report(f"gain_{label}_db", inverted_gain_db(complex(table["gain"][0]), label))
        report(f"bw_{label}_mhz", measure.bandwidth_3db(table["frequency"], table["gain"]) / 1e6)
    table = tone_figures(folder / "tolerance_tran.txt", args.frequency, args.periods, args.stop,
                         ["v(commondrive)", "reference"])
    report("vcm_v", float(np.mean(table["v(commondrive)"])))
    report("reference_ua", 1e6 * float(np.mean(table["reference"])))


def margin_crossing(loads, margins, bound):
    """The load at which the margin first falls to bound, linear in log load, or None where it never does."""
    margins = np.asarray(margins)
    if margins[0] < bound:
        raise MeasurementError(f"the margin is {margins[0]:.3g} degrees at the lightest load, below {bound:g}")
    below = np.nonzero(margins < bound)[0]
    if below.size == 0:
        return None
    index = below[0]
    share = (bound - margins[index - 1]) / (margins[index] - margins[index - 1])
    low, high = np.log(loads[index - 1]), np.log(loads[index])
    return float(np.exp(low + share * (high - low)))


def load_margin(args):
    folder = run_folder()
    loads = sorted(args.loads)
    by_range = []
    for level, label in RANGES:
        margins = []
        for load in loads:
            name = f"{level}_{load:g}"
            margin, _, _ = probe_margin(folder, "load_margin", name, "vnetwork", "vota", "inetwork", 2.0)
            report(f"pm_{label}_{load:g}pf_deg", margin)
            margins.append(margin)
        found = margin_crossing(loads, margins, args.margin)
        if found is not None:
            report(f"load_{label}_pf", found)
        by_range.append(margins)
    worst = margin_crossing(loads, np.min(by_range, axis=0), args.margin)
    if worst is None:
        raise MeasurementError(f"the margin stays above {args.margin:g} degrees up to {loads[-1]:g} pF in both ranges")
    report("load_pf", worst)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the integrator's testbenches from the waveforms of one run")
    commands = parser.add_subparsers(dest="bench", required=True)

    command = commands.add_parser("supply")
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--stop", type=float, required=True)
    command.set_defaults(handler=supply)

    for name, handler in (("rejection", rejection), ("output_impedance", output_impedance)):
        command = commands.add_parser(name)
        command.add_argument("--frequencies", type=float, nargs="+", required=True)
        command.set_defaults(handler=handler)

    command = commands.add_parser("step")
    command.add_argument("--edges", type=float, nargs=2, required=True, help="input edges of the slew run")
    command.add_argument("--stop", type=float, required=True, help="end of the slew run")
    command.add_argument("--release", type=float, required=True, help="input edge of the overload run")
    command.add_argument("--overload-stop", type=float, required=True)
    command.add_argument("--settled", type=float, required=True, help="span before each edge and at the end that gives the settled levels")
    command.add_argument("--relative", type=float, required=True, help="settling band, a share of the output step")
    command.set_defaults(handler=step)

    for name, handler in (("harmonics", harmonics), ("common_range", common_range), ("tolerance", tolerance)):
        command = commands.add_parser(name)
        command.add_argument("--frequency", type=float, required=True)
        command.add_argument("--periods", type=int, required=True)
        command.add_argument("--stop", type=float, required=True)
        command.set_defaults(handler=handler)

    command = commands.add_parser("load_margin")
    command.add_argument("--loads", type=float, nargs="+", required=True, help="loads of the deck's sweep, in pF")
    command.add_argument("--margin", type=float, required=True, help="phase margin that bounds the load, in degrees")
    command.set_defaults(handler=load_margin)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (MeasurementError, WaveformError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
