"""Draws the datasheet's curves from the data files of `make datasheet-plots`, and histograms of
sampled figures."""

import argparse
import os
import sys

import numpy as np
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CORNERS = {
    "tt": "tt, 1.8 V, 27 C",
    "ss_cold": "ss_cold, 1.62 V, -20 C",
    "ff_hot": "ff_hot, 1.98 V, 105 C",
}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
GAIN = 8.0

# spans of the decks in benches/datasheet
AC_START = 1e3
AC_STOP = 100e6
STEP_STOP = 9e-6
ERROR_POINTS = 51
ERROR_SHUNT = 37.5e-3
COMMON_MODES = {"output_800mv": 0.8, "output_1100mv": 1.1}

WIDTH = 5.6
DPI = 100


class DataError(Exception):
    """A data file is missing, empty, garbled or short, so no plot is drawn."""


def read_columns(path, names):
    try:
        table = measure.read_table(path)
    except measure.MeasureError as error:
        raise DataError(str(error)) from error
    missing = [name for name in names if name not in table]
    if missing:
        raise DataError(f"{path} lacks the columns {', '.join(missing)}")
    return table


def increasing(path, values, what):
    if not np.all(np.diff(values) > 0):
        raise DataError(f"{path}: the {what} does not rise from row to row")


def spans(path, values, start, stop, what):
    if not (np.isclose(values[0], start, rtol=1e-6, atol=1e-12)
            and np.isclose(values[-1], stop, rtol=1e-6, atol=1e-12)):
        raise DataError(f"{path}: the {what} runs from {values[0]:.6g} to {values[-1]:.6g}, "
                        f"not from {start:.6g} to {stop:.6g}")


def read_ac(path):
    """Frequency in Hz, gain in dB and unwrapped phase in degrees of (OUT - REF) / (INP - INN)."""
    table = read_columns(path, ["frequency", "real_part", "imaginary_part"])
    frequency = table["frequency"]
    increasing(path, frequency, "frequency")
    spans(path, frequency, AC_START, AC_STOP, "frequency")
    response = table["real_part"] + 1j * table["imaginary_part"]
    if np.any(response == 0):
        raise DataError(f"{path}: the response is zero at some frequency")
    return frequency, 20 * np.log10(np.abs(response)), np.degrees(np.unwrap(np.angle(response)))


def read_step(path):
    """Time in s and OUT - REF in V."""
    table = read_columns(path, ["time", "v(out)", "v(ref)"])
    time = table["time"]
    increasing(path, time, "time")
    spans(path, time, 0.0, STEP_STOP, "time")
    return time, table["v(out)"] - table["v(ref)"]


def read_error(path):
    """Shunt voltage in V and, for each common mode in V, the error referred to the input in mV."""
    table = read_columns(path, ["shunt", *COMMON_MODES])
    shunt = table["shunt"]
    if len(shunt) != ERROR_POINTS:
        raise DataError(f"{path} holds {len(shunt)} levels, not {ERROR_POINTS}")
    increasing(path, shunt, "shunt voltage")
    spans(path, shunt, 0.0, ERROR_SHUNT, "shunt voltage")
    errors = {common: 1e3 * (table[name] - GAIN * shunt) / GAIN for name, common in COMMON_MODES.items()}
    return shunt, errors


def read_corners(folder, reader, name):
    """Every corner's data, or an error naming the first that cannot be read."""
    return {corner: reader(os.path.join(folder, corner, name)) for corner in CORNERS}


def figure(height, rows=1):
    plot = Figure(figsize=(WIDTH, height), dpi=DPI)
    axes = plot.subplots(rows, 1, sharex=True, squeeze=False)[:, 0]
    for each in axes:
        each.grid(True, color="0.85", linewidth=0.6)
        each.tick_params(labelsize=8)
    return plot, axes


def finish(plot, path, note):
    if note:
        plot.text(0.01, 0.005, note, fontsize=6, color="0.35", ha="left", va="bottom")
    plot.tight_layout(rect=(0, 0.03 if note else 0, 1, 1))
    plot.savefig(path, dpi=DPI, metadata={"Software": None})


def plot_ac(data, path, note):
    plot, (gain, phase) = figure(4.4, rows=2)
    for corner, (frequency, gain_db, phase_deg) in data.items():
        gain.semilogx(frequency, gain_db, color=COLOURS[corner], linewidth=1.2, label=CORNERS[corner])
        phase.semilogx(frequency, phase_deg, color=COLOURS[corner], linewidth=1.2)
    gain.set_title("Gain and phase, (OUT - REF) / (INP - INN)", fontsize=9)
    gain.set_ylabel("gain (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    phase.set_xlim(AC_START, AC_STOP)
    gain.legend(fontsize=7, loc="lower left")
    finish(plot, path, note)


def plot_step(data, path, note):
    plot, (axes,) = figure(3.2)
    for corner, (time, output) in data.items():
        axes.plot(time * 1e6, output * 1e3, color=COLOURS[corner], linewidth=1.2, label=CORNERS[corner])
    axes.set_title("Full-scale step, 0 to 37.5 mV and back", fontsize=9)
    axes.set_xlabel("time (us)", fontsize=8)
    axes.set_ylabel("OUT - REF (mV)", fontsize=8)
    axes.set_xlim(0, STEP_STOP * 1e6)
    axes.legend(fontsize=7, loc="upper right")
    finish(plot, path, note)


def plot_error(data, path, note):
    plot, (axes,) = figure(3.5)
    styles = dict(zip(COMMON_MODES.values(), ("-", "--")))
    for corner, (shunt, errors) in data.items():
        for common, error in errors.items():
            axes.plot(shunt * 1e3, error, color=COLOURS[corner], linestyle=styles[common], linewidth=1.2)
    axes.set_title("Error referred to the input, (OUT - REF) / 8 - V_S", fontsize=9)
    axes.set_xlabel("V_S (mV)", fontsize=8)
    axes.set_ylabel("error (mV)", fontsize=8)
    axes.set_xlim(0, ERROR_SHUNT * 1e3)
    corners = [Line2D([], [], color=COLOURS[corner], label=CORNERS[corner]) for corner in data]
    commons = [Line2D([], [], color="black", linestyle=style, label=f"common mode {common} V")
               for common, style in styles.items()]
    axes.add_artist(axes.legend(handles=corners, fontsize=7, loc="upper left",
                                bbox_to_anchor=(0, -0.19), ncol=3, frameon=False,
                                handlelength=1.5, columnspacing=1.0))
    axes.legend(handles=commons, fontsize=7, loc="upper left", bbox_to_anchor=(0, -0.27), ncol=2,
                frameon=False)
    finish(plot, path, note)


def samples(values, what):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise DataError(f"no {what} samples")
    if not np.all(np.isfinite(values)):
        raise DataError(f"a {what} sample is not finite")
    return values


def histogram(path, model_samples, transistor_samples, limits, title, *, label="value", note=None):
    """Density histogram of the model's samples, the transistor samples as a rug beneath, and each
    limit (None for an open side) as a vertical line."""
    model = samples(model_samples, "model")
    transistor = samples(transistor_samples, "transistor")
    bounds = [float(limit) for limit in limits if limit is not None]
    if not np.all(np.isfinite(bounds)):
        raise DataError("a limit is not finite")

    plot, (axes,) = figure(3.0)
    axes.hist(model, bins="auto", density=True, color="tab:blue", alpha=0.6,
              label=f"model, {model.size} samples")
    axes.plot(transistor, np.zeros(transistor.size), "|", color="black", markersize=14,
              transform=axes.get_xaxis_transform(), clip_on=False,
              label=f"transistors, {transistor.size} samples")
    for index, bound in enumerate(bounds):
        axes.axvline(bound, color="tab:red", linestyle="--", linewidth=1.0,
                     label="limit" if index == 0 else None)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(label, fontsize=8)
    axes.set_ylabel("density", fontsize=8)
    axes.legend(fontsize=7, loc="best")
    finish(plot, path, note)


def provenance(commit, dirty):
    source = commit[:12] + (" with local changes" if dirty else "")
    return f"make datasheet-plots, commit {source}; sense core extracted (C), bias and filter schematic"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="folder with one subfolder of data files a corner")
    parser.add_argument("out", help="folder for the PNGs")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--dirty", action="store_true", help="the tree differed from the commit")
    args = parser.parse_args(argv)

    # every file is read before the first plot is written
    try:
        ac = read_corners(args.data, read_ac, "datasheet_ac.txt")
        step = read_corners(args.data, read_step, "datasheet_step.txt")
        error = read_corners(args.data, read_error, "datasheet_error.txt")
    except DataError as problem:
        print(f"datasheet_plots: no plot: {problem}", file=sys.stderr)
        return 1

    note = provenance(args.commit, args.dirty)
    plot_ac(ac, os.path.join(args.out, "datasheet_ac.png"), note)
    plot_step(step, os.path.join(args.out, "datasheet_step.png"), note)
    plot_error(error, os.path.join(args.out, "datasheet_error.png"), note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
