"""Long offset and gain distributions on the DVCC model, beside the channel's mismatch samples.

    python3 -m model.distributions FOLDER REPORT PICTURES
    python3 -m model.distributions collect SAMPLE_FOLDER CORNER SAMPLES_CSV

FOLDER holds, for each corner, CORNER/model_parameters.json from the model bench and
CORNER/samples.csv (common_mode_v, offset_mv, gain_vv) from the offset bench's mismatch samples.
The model draws every DVCC device's threshold and the resistor ratio from the sigmas that the
block benches found, and sums each draw through that device's sensitivity.
The report ends with the table of the model's parameters at each corner that the datasheet gives.
"""

import csv
import math
import os
import subprocess
import sys
import time

import numpy as np

from model import dvcc

SAMPLES = 100_000
SEED = 20261224
CORNERS = ("tt", "ss_cold", "ff_hot")
COMMON_MODES = (0.8, 1.1)
OFFSET_LIMITS_MV = (-1e3 * dvcc.OFFSET_LIMIT_V, 1e3 * dvcc.OFFSET_LIMIT_V)


class DistributionError(Exception):
    """The distributions cannot be drawn."""


def device_table(table, name, key):
    try:
        devices = table["mismatch"][name]["devices"]
    except (KeyError, TypeError):
        raise DistributionError(f"the parameters hold no {name} mismatch table") from None
    if not devices:
        raise DistributionError(f"the {name} mismatch table is empty")
    found = []
    for device in devices:
        try:
            sigma = float(device["sigma_vt"])
            value = device[key]
        except (KeyError, TypeError, ValueError):
            raise DistributionError(f"a {name} device has no sigma_vt or {key}") from None
        if not math.isfinite(sigma) or sigma <= 0:
            raise DistributionError(f"{device.get('device', '?')} has sigma_vt {sigma}")
        found.append((sigma, value))
    return found


def draw(table, common, count=SAMPLES, seed=SEED):
    """(offset in V, gain) of count channels drawn at one common mode."""
    channel = dvcc.channel_at(table, common)
    key = f"{common:g}"
    random = np.random.default_rng(seed)
    sense = device_table(table, "sense", "offset")
    gains = device_table(table, "sense", "gain")
    filters = device_table(table, "filter", "z_current")
    try:
        resistor_sigma = float(table["mismatch"]["sense"]["resistor_sigma"])
    except (KeyError, TypeError, ValueError):
        raise DistributionError("the parameters give no resistor sigma") from None

    mean, _ = dvcc.offset(channel)
    transconductance = channel.sense.alpha * channel.sense.beta / (channel.r_g + channel.sense.r_x)
    referred = 1 / (channel.filter.beta * transconductance)
    offset = np.full(count, mean)
    relative = random.normal(0.0, resistor_sigma, count)
    for (sigma, shares), (_, gain_shares) in zip(sense, gains):
        try:
            share, gain_share = float(shares[key]), float(gain_shares[key])
        except (KeyError, TypeError, ValueError):
            raise DistributionError(f"a sense device has no sensitivity at {key} V") from None
        threshold = random.normal(0.0, sigma, count)
        offset += share * threshold
        relative += gain_share * threshold
    for sigma, share in filters:
        offset += referred * float(share) * random.normal(0.0, sigma, count)
    return offset, dvcc.dc_gain(channel) * (1 + relative)


def summary(values, low, high):
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    outside = float(np.mean((values < low) | (values > high)))
    return {"mean": mean, "sigma": sigma, "bound": abs(mean) + 3 * sigma, "outside": outside,
            "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def read_samples(path):
    """{common mode: (offsets in mV, gains)} of the channel's mismatch samples."""
    found = {}
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DistributionError(f"cannot read {path}: {error}") from None
    if not rows:
        raise DistributionError(f"{path} holds no sample")
    for number, row in enumerate(rows, start=2):
        try:
            common, offset, gain = float(row["common_mode_v"]), float(row["offset_mv"]), float(row["gain_vv"])
        except (KeyError, TypeError, ValueError):
            raise DistributionError(f"{path} line {number} is not common_mode_v, offset_mv, gain_vv") from None
        if not all(math.isfinite(value) for value in (common, offset, gain)):
            raise DistributionError(f"{path} line {number} holds a value that is not finite")
        found.setdefault(round(common, 3), ([], []))
        found[round(common, 3)][0].append(offset)
        found[round(common, 3)][1].append(gain)
    return {common: (np.array(offsets), np.array(gains)) for common, (offsets, gains) in found.items()}


def commit(ignore=()):
    """The commit, and whether the tree holds changes other than the files named to ignore."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DistributionError(f"git cannot name the commit: {error}") from None
    changed = [line[3:] for line in status.splitlines() if line.strip() and line[3:] not in ignore]
    return head, bool(changed)


def line(where, kind, found, unit, scale):
    return (f"| {where} | {kind} | {found['mean'] * scale:.4f} | {found['sigma'] * scale:.4f} | "
            f"{found['bound'] * scale:.4f} | {100 * found['outside']:.4f} |")


def _field(table, *keys):
    value = table
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise DistributionError(f"the parameters of {table.get('corner')} hold no {'.'.join(keys)}")
        value = value[key]
    numbers = value if isinstance(value, list) else [value]
    if not numbers or not all(isinstance(number, (int, float)) and not math.isnan(number) for number in numbers):
        raise DistributionError(f"the parameters of {table.get('corner')} hold no number at {'.'.join(keys)}")
    return value


def _joined(values, form, scale=1.0):
    return " / ".join(format(value * scale, form) for value in values)


def parameter_rows(table):
    """(name, unit, figure) of one corner's model parameters, as the datasheet lists them; the sense
    figures are at 0.8 V common mode where no common mode is named."""
    def f(*keys):
        return _field(table, *keys)
    channel = {common: dvcc.channel_at(table, common) for common in COMMON_MODES}
    return [
        ("Sense alpha at 0.8 / 0.95 / 1.1 V", "", _joined([f("sense", "alpha", c) for c in ("0.8", "0.95", "1.1")], ".5f")),
        ("Sense beta, 3 to 27 uA", "", format(f("sense", "beta", "0.8"), ".5f")),
        ("Sense R_X at 0 / 3 / 27 uA", "Ohm", _joined(f("measured", "sense", "r_x_ohm", "0.8"), ".2f")),
        ("Sense R_Z at OUT - REF of 0 / 0.15 / 0.3 V", "MOhm", _joined(f("measured", "sense", "r_z_ohm", "0.8"), ".1f", 1e-6)),
        ("Sense C_Z at OUT / C_Y at Y1", "fF", _joined([f("sense", "c_z"), f("sense", "c_y")], ".0f", 1e15)),
        ("Sense tracking -3 dB", "MHz", format(channel[0.8].sense.tracking_bandwidth() / 1e6, ".2f")),
        ("Sense offset sigma, 1.1 V", "mV", format(1e3 * f("sense", "offset_sigma", "1.1"), ".3f")),
        ("Sense noise, white / flicker corner", "nV/rtHz / kHz",
         f"{1e9 * f('sense', 'noise_white'):.2f} / {1e-3 * f('sense', 'noise_corner'):.1f}"),
        ("Filter alpha / beta at zero X current", "", _joined([f("filter", "alpha"), f("filter", "beta")], ".5f")),
        ("Filter R_X at 0 / 3 / 27 uA", "Ohm", _joined(f("measured", "filter", "r_x_ohm"), ".0f")),
        ("Filter R_Z at CF of 0.8 / 1.1 V", "MOhm", _joined(f("measured", "filter", "r_z_ohm"), ".2f", 1e-6)),
        ("Filter Z- current at zero input / sigma", "nA",
         f"{1e9 * f('filter', 'z_offset'):.1f} / {1e9 * f('filter', 'offset_sigma'):.0f}"),
        ("Filter C_Z at CF (with the X node) / C_Y", "fF", _joined([f("filter", "c_z"), f("filter", "c_y")], ".0f", 1e15)),
        ("Filter Z- noise, white / flicker corner", "pA/rtHz / kHz",
         f"{1e12 * f('filter', 'noise_white'):.2f} / {1e-3 * f('filter', 'noise_corner'):.1f}"),
        ("R / R_G", "Ohm", f"{f('passives', 'r'):.1f} / {f('passives', 'r_g'):.2f}"),
        ("MIM array", "pF", format(1e12 * f("passives", "c_array"), ".3f")),
        ("Model DC gain, 0.8 / 1.1 V", "V/V", _joined([dvcc.dc_gain(channel[c]) for c in COMMON_MODES], ".4f")),
        ("Channel DC gain, 0.8 / 1.1 V", "V/V", _joined([f("channel", "gain", f"{c:g}") for c in COMMON_MODES], ".4f")),
        ("Model cutoff / channel f3db, 2 pF", "MHz",
         _joined([dvcc.cutoff(channel[0.8]), f("channel", "f3db_hz", "2e-12")], ".4f", 1e-6)),
        ("Model offset, mean / sigma at 1.1 V", "mV", _joined(dvcc.offset(channel[1.1]), ".3f", 1e3)),
        ("Model input noise, 1 kHz to 1.59 MHz", "uV", format(1e6 * dvcc.input_noise(channel[0.8]), ".1f")),
        ("Model gain sigma", "%", format(100 * channel[1.1].gain_sigma, ".3f")),
    ]


def parameter_table(tables):
    """The markdown table of the model's parameters at each corner of CORNERS."""
    rows = {corner: parameter_rows(tables[corner]) for corner in CORNERS}
    out = ["| Parameter | Unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for index, (name, unit, _) in enumerate(rows[CORNERS[0]]):
        out.append(f"| {name} | {unit} | " + " | ".join(rows[corner][index][2] for corner in CORNERS) + " |")
    return out


def collect(folder, corner, path):
    """The offset bench's mismatch samples at one corner, from each sample's run log."""
    rows = []
    for common in COMMON_MODES:
        prefix = f"{corner}_vcm_{common:g}_sample_"
        names = sorted(name for name in os.listdir(folder) if name.startswith(prefix))
        if not names:
            raise DistributionError(f"{folder} holds no sample of {corner} at {common:g} V")
        for name in names:
            found = {}
            with open(os.path.join(folder, name, "run.log")) as handle:
                for text in handle:
                    key, _, value = text.partition(" = ")
                    if key.strip() in ("vos_mv", "gain_cm_vv") and value:
                        if key.strip() in found:
                            raise DistributionError(f"{name} prints {key.strip()} twice")
                        found[key.strip()] = float(value)
            if set(found) != {"vos_mv", "gain_cm_vv"}:
                raise DistributionError(f"{name} lacks vos_mv or gain_cm_vv")
            rows.append((common, found["vos_mv"], found["gain_cm_vv"]))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["common_mode_v", "offset_mv", "gain_vv"])
        writer.writerows(rows)
    return len(rows)


def main(argv):
    if len(argv) == 5 and argv[1] == "collect":
        print(f"distributions: {collect(*argv[2:])} samples of {argv[3]}")
        return 0
    if len(argv) != 4:
        raise SystemExit(__doc__)
    folder, report, pictures = argv[1:]
    started = time.time()
    head, dirty = commit()
    rows, worst = [], {"offset": None, "gain": None}
    failures, tables = [], {}
    for corner in CORNERS:
        table = dvcc.read_parameters(os.path.join(folder, corner, "model_parameters.json"))
        if table.get("corner") != corner:
            raise DistributionError(f"{folder}/{corner} holds parameters of {table.get('corner')}")
        tables[corner] = table
        measured = read_samples(os.path.join(folder, corner, "samples.csv"))
        for common in COMMON_MODES:
            if round(common, 3) not in measured:
                raise DistributionError(f"{folder}/{corner}/samples.csv has no sample at {common} V")
            offsets, gains = draw(table, common)
            offset_mv = 1e3 * offsets
            model_offset = summary(offset_mv, *OFFSET_LIMITS_MV)
            model_gain = summary(gains, *dvcc.GAIN_LIMITS)
            chip_offsets, chip_gains = measured[round(common, 3)]
            chip_offset = summary(chip_offsets, *OFFSET_LIMITS_MV)
            chip_gain = summary(chip_gains, *dvcc.GAIN_LIMITS)
            where = f"{corner}, {common:g} V"
            rows.append(("offset", where, model_offset, chip_offset, len(chip_offsets)))
            rows.append(("gain", where, model_gain, chip_gain, len(chip_gains)))
            if model_offset["bound"] > 1e3 * dvcc.OFFSET_LIMIT_V:
                failures.append(f"offset at {where}: |mean| + 3 sigma {model_offset['bound']:.3f} mV on the model")
            if model_gain["low"] < dvcc.GAIN_LIMITS[0] or model_gain["high"] > dvcc.GAIN_LIMITS[1]:
                failures.append(f"gain at {where}: mean +/- 3 sigma {model_gain['low']:.4f} to "
                                f"{model_gain['high']:.4f} on the model")
            for kind, values, chip, found in (("offset", offset_mv, chip_offsets, model_offset),
                                              ("gain", gains, chip_gains, model_gain)):
                score = found["bound"] if kind == "offset" else max(8 - found["low"], found["high"] - 8)
                if worst[kind] is None or score > worst[kind][0]:
                    worst[kind] = (score, where, values, chip)

    source = head[:12] + (" with local changes" if dirty else "")
    seconds = time.time() - started
    out = [
        "# Offset and gain distributions on the DVCC model",
        "",
        f"Written by `make distributions` (model/distributions.py) on commit {source}, "
        f"{time.strftime('%Y-%m-%d', time.gmtime())}, {SAMPLES} model samples a corner and common mode, "
        f"seed {SEED}, drawn in {seconds:.0f} s after the runs below.",
        "",
        "The model's parameters and sensitivities come from `signoff sim signoff/ironshunt.toml model` at each "
        "corner (extracted sense core, bias and filter schematic): each DVCC device's threshold is drawn with "
        "the kit's Pelgrom sigma for its area and summed through the sensitivity that the block bench found, "
        "and the R to R_G ratio with the kit's res_high_po sigma. The transistor samples are the 30 fixed-seed "
        "mismatch samples of `signoff sim signoff/ironshunt.toml offset` at the same corner, on the same cells.",
        "",
        "| Where | Figure | Mean | Sigma | abs(mean) + 3 sigma | Outside the limits, % |",
        "|---|---|---|---|---|---|",
    ]
    for kind, where, model, chip, count in rows:
        unit, scale = ("mV", 1) if kind == "offset" else ("V/V", 1)
        out.append(line(where, f"{kind}, model ({unit})", model, unit, scale))
        out.append(line(where, f"{kind}, transistors, {count} samples ({unit})", chip, unit, scale))
    out += ["", "The limits are the specification's: offset within +/-2.0 mV and gain within 7.84 to 8.16 V/V. "
            "The share outside is counted sample by sample; for the transistors it is the share of the 30.", ""]
    if failures:
        out += ["Missed on the model:", ""] + [f"- {failure}" for failure in failures] + [""]
    else:
        out += ["No corner misses a limit on the model.", ""]

    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
    import datasheet_plots
    note = f"make distributions, commit {source}; model from extracted sense core, bias and filter schematic"
    for kind, limits, label in (("offset", OFFSET_LIMITS_MV, "input-referred offset (mV)"),
                                ("gain", dvcc.GAIN_LIMITS, "DC gain (V/V)")):
        _, where, values, chip = worst[kind]
        path = os.path.join(pictures, f"distribution_{kind}.png")
        datasheet_plots.histogram(path, values, chip, limits, f"{kind}, {where}, the worst place on the model",
                                  label=label, note=note)
        out.append(f"`{os.path.relpath(path)}` shows the {kind} at {where}, the worst place on the model.")
    out += ["", "## The model's parameters", "",
            "From the same `model_parameters.json` of each corner. The sense figures are at 0.8 V common mode "
            "where no common mode is named; the channel's DC gain and f3db are the transistor channel's, "
            "simulated by the model bench beside the block benches.", ""] + parameter_table(tables)
    with open(report, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print("\n".join(out))
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (DistributionError, dvcc.ModelError, OSError, ValueError) as error:
        print(f"distributions: {error}", file=sys.stderr)
        sys.exit(1)
