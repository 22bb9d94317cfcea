"""Prints a bench's figures from the data files that its deck wrote in $SIGNOFF_DIR."""

import argparse
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise measure.MeasureError("SIGNOFF_DIR does not name the run folder")
    return folder


def read_record(path, end):
    table = measure.read_table(path)
    measure.record_end(table["time"], end)
    return table


def probe_run(path):
    table = measure.read_table(path)
    return table["frequency"], (table["vre"] + 1j * table["vim"], table["ire"] + 1j * table["iim"])


def loop(args):
    folder = run_folder()
    paths = sorted(glob.glob(os.path.join(folder, "loop_*_voltage.txt")))
    if len(paths) != args.expect:
        raise measure.MeasureError(f"found {len(paths)} probe runs, expected {args.expect}")
    crossings = {name: [] for name, _ in args.crossing}
    margins = 0
    for path in paths:
        label = os.path.basename(path)[len("loop_"):-len("_voltage.txt")]
        frequency, voltage_run = probe_run(path)
        other, current_run = probe_run(os.path.join(folder, f"loop_{label}_current.txt"))
        if len(other) != len(frequency) or not np.allclose(other, frequency):
            raise measure.MeasureError(f"the two runs of {label} differ in frequency")
        ratio = measure.tian_return_ratio(voltage_run, current_run)
        try:
            result = measure.phase_margin(frequency, ratio)
        except measure.BelowUnity as below:
            if not any(label.startswith(prefix) for prefix in args.below_unity):
                raise
            print(f"peak_{label}_db = {below.peak_db:.3f}")
            print(f"post loop: {label} never reaches 0 dB, so it has no margin to read",
                  file=sys.stderr)
            continue
        margins += 1
        print(f"pm_{label}_deg = {result['pm_deg']:.3f}")
        print(f"crossing_{label}_mhz = {result['crossing_hz'] / 1e6:.4f}")
        if result["gm_db"] is not None:
            print(f"gm_{label}_db = {result['gm_db']:.3f}")
        print(f"pm_deg = {result['pm_deg']:.3f}")
        for name, prefix in args.crossing:
            if label.startswith(prefix):
                crossings[name].append(result["crossing_hz"])
    if margins == 0:
        raise measure.MeasureError("no break gave a margin")
    for name, values in crossings.items():
        if not values:
            raise measure.MeasureError(f"no break with a margin gives {name}")
        for value in values:
            print(f"{name} = {value / 1e6:.4f}")


def step(args):
    table = read_record(os.path.join(run_folder(), args.file), args.end)
    time = table["time"]
    output = table[args.signal] - (table[args.reference] if args.reference else 0.0)
    edges = sorted([(start, "settle_us") for start in args.edges]
                   + [(start, "settle_small_us") for start in args.small_edges])
    starts = [start for start, _ in edges]
    if len(set(starts)) != len(starts):
        raise measure.MeasureError("an edge is listed twice")
    ends = starts[1:] + [min(args.end, float(time[-1]))]
    for (start, name), end in zip(edges, ends):
        settle = measure.settling_time(time, output, start, args.tolerance, end=end,
                                       final_window=args.window)
        beyond = measure.overshoot(time, output, start, end=end, final_window=args.window)
        print(f"{name} = {settle * 1e6:.4f}")
        print(f"overshoot_pct = {beyond * 100:.4f}")


def ramps(args):
    if len(args.labels) != len(args.ramp_ends):
        raise measure.MeasureError("each ramp needs one label and one end time")
    return zip(args.labels, args.ramp_ends)


def bias(args):
    for label, ramp_end in ramps(args):
        table = read_record(os.path.join(run_folder(), f"bias_{label}.txt"), args.end)
        outputs = [table[f"i_{label}_{port}"] for port in ("sense", "filter")]
        points = [[None, table[f"op_{label}_{port}"][0]] for port in ("sense", "filter")]
        settle, proper = measure.band_time(table["time"], outputs, points, ramp_end,
                                           args.fraction, args.window)
        if not proper:
            print(f"post bias: {label}: an output is off its end value or operating point at the "
                  "end, so the time printed is the whole record after the ramp", file=sys.stderr)
        print(f"settle_{label}_us = {settle * 1e6:.4f}")
        print(f"settle_us = {settle * 1e6:.4f}")


def function(args):
    table = read_record(os.path.join(run_folder(), "function.txt"), args.end)
    shunt = table["v(inp)"] - table["v(inn)"]
    output = table["v(out)"] - table["v(ref)"]
    bounds = args.edges + [min(args.end, float(table["time"][-1]))]
    plateaus = list(zip(bounds, bounds[1:]))
    worst, errors = measure.staircase_error(table["time"], shunt, output, args.gain, plateaus,
                                            args.window)
    for index, error in enumerate(errors):
        print(f"error_step{index}_mv = {error * 1e3:.4f}")
    print(f"error_mv = {abs(worst) * 1e3:.4f}")


def startup(args):
    for label, ramp_end in ramps(args):
        table = read_record(os.path.join(run_folder(), f"startup_{label}.txt"), args.end)
        output = table[f"v(out_{label})"] - table[f"v(ref_{label})"]
        low, high = measure.output_window(args.shunt, args.gain_low, args.gain_high, args.offset)
        settle, settled, proper = measure.startup_time(table["time"], output, ramp_end,
                                                       args.band, args.window, low, high)
        if not proper:
            print(f"post startup: {label}: OUT did not settle to {low * 1e3:.1f}..{high * 1e3:.1f} mV "
                  f"above REF, so the time printed is the whole record after the ramp",
                  file=sys.stderr)
        print(f"out_{label}_mv = {settled * 1e3:.3f}")
        print(f"settle_{label}_us = {settle * 1e6:.4f}")
        print(f"settle_us = {settle * 1e6:.4f}")


def floats(text):
    return [float(part) for part in text.split(",")]


def crossing(text):
    name, _, prefix = text.partition("=")
    if not name.isidentifier():
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME or NAME=PREFIX")
    return name, prefix


def add_end(command):
    command.add_argument("--end", type=float, required=True,
                         help="stop time of the deck's transient, in seconds")


def add_ramps(command):
    command.add_argument("--labels", type=lambda text: text.split(","), required=True)
    command.add_argument("--ramp-ends", type=floats, required=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    benches = parser.add_subparsers(dest="bench", required=True)

    command = benches.add_parser("loop")
    command.add_argument("--expect", type=int, required=True)
    command.add_argument("--below-unity", action="append", default=[],
                         help="label prefix of a break whose return ratio may stay under 0 dB")
    command.add_argument("--crossing", type=crossing, action="append", default=[],
                         help="NAME or NAME=PREFIX: print the 0 dB crossing in MHz of every break, "
                              "or of those whose label begins with PREFIX, under NAME")
    command.set_defaults(handler=loop)

    command = benches.add_parser("step")
    command.add_argument("--file", default="step.txt")
    command.add_argument("--signal", default="v(out)")
    command.add_argument("--reference", default="v(ref)",
                         help="column subtracted from the signal; empty for none")
    command.add_argument("--edges", type=floats, required=True,
                         help="edges whose settling time is printed as settle_us")
    command.add_argument("--small-edges", type=floats, default=[],
                         help="edges whose settling time is printed as settle_small_us")
    command.add_argument("--tolerance", type=float, default=0.01)
    command.add_argument("--window", type=float, required=True)
    add_end(command)
    command.set_defaults(handler=step)

    command = benches.add_parser("function")
    command.add_argument("--edges", type=floats, required=True)
    command.add_argument("--gain", type=float, default=8.0)
    command.add_argument("--window", type=float, required=True)
    add_end(command)
    command.set_defaults(handler=function)

    command = benches.add_parser("bias")
    add_ramps(command)
    command.add_argument("--fraction", type=float, default=0.05)
    command.add_argument("--window", type=float, required=True)
    add_end(command)
    command.set_defaults(handler=bias)

    command = benches.add_parser("startup")
    add_ramps(command)
    command.add_argument("--shunt", type=float, required=True)
    command.add_argument("--gain-low", type=float, default=7.84)
    command.add_argument("--gain-high", type=float, default=8.16)
    command.add_argument("--offset", type=float, default=2.0e-3)
    command.add_argument("--band", type=float, default=3.0e-3)
    command.add_argument("--window", type=float, required=True)
    add_end(command)
    command.set_defaults(handler=startup)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (measure.MeasureError, KeyError) as error:
        print(f"post {args.bench}: no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    np.seterr(all="raise")
    sys.exit(main())
