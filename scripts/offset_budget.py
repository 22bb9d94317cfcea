"""Input-referred offset budget of the channel from the sensitivity of each DVCC device.

Usage:
    python3 scripts/offset_budget.py write FOLDER      copies of the cells and the deck
    python3 scripts/offset_budget.py sum RUN_LOG       sigma budget from the deck's run log
    python3 scripts/offset_budget.py record RUN_LOG REPORT COMMIT STATE
                                                       the same budget, every device, as a record

Each MOS of the channel's cells gets a voltage source in series with its gate. The deck steps
each source by 1 mV and prints the change of the input-referred offset; times the kit's Pelgrom
sigma of the device's threshold, that is the device's share of the offset sigma.

Each poly resistor whose two ends differ gets an ideal resistor and an ammeter in series, and a
source that copies the voltage across it. The deck reads the resistor from those two, steps the
ideal one by 1% of it and prints the change of the offset; times the kit's mismatch sigma of the
resistor in percent, that is its share. A resistor with no DC current prints zero. The kit draws a body term (its slope over the square
root of the body's area) and a head term (its slope over the square root of the head's width);
their weights are the body's and head's resistances at nominal sheet resistance.
"""

import math
import os
import re
import sys

from headroom import HeadroomError, logical_lines

# each probed cell, its instance path under the channel and the prefix of its tags
CELLS = {
    "ironshunt_dvcc_sense": ("xsense.xdvcc", "sense"),
    "ironshunt_dvcc_filter": ("xfilter.xdvcc", "filter"),
    "ironshunt_sense": ("xsense", "sensecell"),
    "ironshunt_bias": ("xbias", "bias"),
}
# cells copied with no probe: the filter cell holds only its capacitors, and the top the three cells
COPIED = ("ironshunt_filter", "ironshunt")

# pelgrom slope of the threshold in mV um, per device: vth0_slope of the kit's mismatch parameters
PELGROM = {
    "sky130_fd_pr__nfet_01v8_lvt": 5.456,
    "sky130_fd_pr__pfet_01v8_lvt": 10.89,
    "sky130_fd_pr__pfet_01v8": 5.856,
    "sky130_fd_pr__nfet_01v8": 3.356,
}
STEP = 1e-3
LINE = re.compile(r"^sens (\S+) (\S+) ([0-9.eE+-]+) ([0-9.eE+-]+)$")

# res_high_po mismatch of the kit: body slope in um (relative, over sqrt of body area in um2),
# head slope in um^0.5 (relative, over sqrt of head width in um), and the subcircuit's geometry
RESISTOR = "sky130_fd_pr__res_high_po"
BODY_SLOPE = 2.060e-2
HEAD_SLOPE = 6.300e-2
BODY_SHEET = 325.0
HEAD_SHEET = 345.8312
BODY_DW = -0.001
BODY_DL = 0.247
HEAD_DW = 0.1558
FIXED_WIDTH = {"_0p35": 0.35, "_0p69": 0.69, "_1p41": 1.41, "_2p85": 2.85, "_5p73": 5.73}
RESISTOR_STEP = 0.01
NO_CURRENT = 1e-12
RESISTOR_LINE = re.compile(r"^rsens (\S+) (\S+) ([0-9.eE+-]+) ([0-9.eE+-]+) ([0-9.eE+-]+)$")


def resistor_sigma(width, length):
    """The kit's mismatch sigma of one res_high_po, as a fraction of its resistance."""
    body_w, body_l, head_w = width + BODY_DW, length + BODY_DL, width + BODY_DW + HEAD_DW
    body, head = BODY_SHEET * body_l / body_w, HEAD_SHEET / head_w
    body_sigma = body * BODY_SLOPE / math.sqrt(body_w * body_l)
    head_sigma = head * HEAD_SLOPE / math.sqrt(head_w)
    return math.hypot(body_sigma, head_sigma) / (body + head)


def resistor_width(model, parameters, line):
    """The drawn width of a res_high_po instance, from its model name or its w=."""
    suffix = model[len(RESISTOR):]
    if suffix in FIXED_WIDTH:
        return FIXED_WIDTH[suffix]
    if suffix == "" and "w" in parameters:
        return float(parameters["w"])
    raise BudgetError(f"no width for: {line}")


class BudgetError(Exception):
    """The budget cannot be made."""


def probe_cell(text, cell):
    """The cell with a gate source on every kit MOS and a probe on every poly resistor that can
    carry current, and the (tag, model, size, instance) of each; size is the gate area in um2 of
    a MOS and the (width, length) in um of a resistor."""
    try:
        logical = logical_lines(text)
    except HeadroomError as error:
        raise BudgetError(str(error)) from None
    prefix = CELLS[cell][1]
    lines, devices = [], []
    for line in logical:
        fields = line.split()
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), "")
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        if not fields[0].startswith("x"):
            lines.append(line)
        elif model in PELGROM:
            try:
                area = float(parameters["w"]) * float(parameters["l"])
            except (KeyError, ValueError):
                raise BudgetError(f"no w= and l= in: {line}") from None
            tag = f"{prefix}_{fields[0]}"
            gate = fields[2]
            fields[2] = f"g_{tag}"
            lines += [" ".join(fields), f"v_{tag} g_{tag} {gate} dc 0"]
            devices.append((tag, model, area, fields[0]))
        elif model.startswith(RESISTOR) and fields[1] != fields[2]:
            try:
                size = (resistor_width(model, parameters, line), float(parameters["l"]))
            except (KeyError, ValueError):
                raise BudgetError(f"no l= in: {line}") from None
            tag = f"{prefix}_{fields[0]}"
            end = fields[2]
            fields[2] = f"m_{tag}"
            lines += [" ".join(fields), f"vi_{tag} m_{tag} n_{tag} dc 0", f"r_{tag} n_{tag} {end} 1e-3",
                      f"e_{tag} d_{tag} 0 {fields[1]} m_{tag} 1"]
            devices.append((tag, model, size, fields[0]))
        else:
            lines.append(line)
    if not devices:
        raise BudgetError(f"{cell} holds no kit MOS or resistor")
    return "\n".join(lines) + "\n", devices


OFFSET = "((v(out) - v(ref)) / 8 - (v(inp) - v(inn)))"


def deck(folder, found):
    out = ["ironshunt offset sensitivity of each device", f".include {folder}/ip/ironshunt.spice",
           ".include benches/drive.spice", "xdut vdd 0 inp inn ref out ironshunt", "vsupply vdd 0 {vdd}",
           ".param vcm=1.1 vs=0", ".control", "alter vcommon dc = 1.1", "alter vplus dc = 1.875m",
           "alter vminus dc = 1.875m", "op", f"let base = {OFFSET}", "set base = $&base"]
    for cell, devices in found:
        path = f"xdut.{CELLS[cell][0]}"
        for tag, model, size, _ in devices:
            if model in PELGROM:
                source = f"v.{path}.v_{tag}"
                out += [f"alter {source} dc = {STEP}", "op",
                        f"let shift = ({OFFSET} - ($base)) / {STEP}",
                        f'echo "sens {tag} {model} {size:.6g} $&shift"', f"alter {source} dc = 0"]
            else:
                # a resistor with no DC current (in series with a capacitor) cannot move the offset
                ideal, printed = f"r.{path}.r_{tag}", f"rsens {tag} {model} {size[0]:.6g} {size[1]:.6g}"
                out += [f"let amps = i(v.{path}.vi_{tag})", f"if abs(amps) < {NO_CURRENT}",
                        f'echo "{printed} 0"', "else",
                        f"let ohms = v({path}.d_{tag}) / amps",
                        f"let step = {RESISTOR_STEP} * ohms", f"alter {ideal} = $&step", "op",
                        f"let shift = 1e3 * ({OFFSET} - ($base))", f'echo "{printed} $&shift"',
                        f"alter {ideal} = 1e-3", "op", "end"]
    count = sum(len(devices) for _, devices in found)
    return "\n".join(out + [f'echo "devices = {count}"', ".endc", ".end"]) + "\n"


def write(folder):
    os.makedirs(os.path.join(folder, "ip"), exist_ok=True)
    found = []
    for cell in CELLS:
        with open(f"ip/{cell}.spice") as handle:
            text, devices = probe_cell(handle.read(), cell)
        text = text.replace(".include ip/", f".include {folder}/ip/")
        with open(os.path.join(folder, "ip", f"{cell}.spice"), "w") as handle:
            handle.write(text)
        found.append((cell, devices))
    for cell in COPIED:
        with open(f"ip/{cell}.spice") as handle:
            text = handle.read().replace(".include ip/", f".include {folder}/ip/")
        with open(os.path.join(folder, "ip", f"{cell}.spice"), "w") as handle:
            handle.write(text)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck(folder, found))
    return sum(len(devices) for _, devices in found)


def budget(lines):
    """[(sigma in mV, tag, model, size, sensitivity)] worst first, from the deck's printed lines; the
    sensitivity is in mV/mV of a MOS threshold and in mV/% of a resistor. The deck's count of devices
    must match, so that a run cut short is refused."""
    rows, count = [], None
    for line in lines:
        if line.startswith("sens "):
            match = LINE.match(line.strip())
            if not match:
                raise BudgetError(f"unparsed line: {line.strip()}")
            tag, model, area, shift = match[1], match[2], float(match[3]), float(match[4])
            if model not in PELGROM or area <= 0:
                raise BudgetError(f"no pelgrom slope or area for {tag}")
            rows.append((abs(shift) * PELGROM[model] / math.sqrt(area), tag, model, area, shift))
        elif line.startswith("rsens "):
            match = RESISTOR_LINE.match(line.strip())
            if not match:
                raise BudgetError(f"unparsed line: {line.strip()}")
            tag, model = match[1], match[2]
            width, length, shift = float(match[3]), float(match[4]), float(match[5])
            if not model.startswith(RESISTOR) or width <= 0 or length <= 0:
                raise BudgetError(f"no mismatch or size for {tag}")
            sigma = abs(shift) * 100 * resistor_sigma(width, length)
            rows.append((sigma, tag, model, (width, length), shift))
        elif line.startswith("devices = "):
            try:
                count = int(line.split("=", 1)[1])
            except ValueError:
                raise BudgetError(f"unparsed line: {line.strip()}") from None
    if not rows:
        raise BudgetError("the log holds no sensitivity")
    if count is None or count != len(rows):
        raise BudgetError(f"the log holds {len(rows)} sensitivities of {count} devices probed")
    return sorted(rows, key=lambda row: row[0], reverse=True)


def report(rows, count=24):
    total = math.sqrt(sum(row[0] ** 2 for row in rows))
    out = [f"sigma_mv = {total:.4f}", f"three_sigma_mv = {3 * total:.4f}"]
    for sigma, tag, model, size, shift in rows[:count]:
        if model in PELGROM:
            shape, unit = f"{size:9.1f} um2", "mV/mV"
        else:
            shape, unit = f"{size[0]:g}/{size[1]:g}".rjust(9) + " um ", "mV/% "
        out.append(f"{tag:18s} {model[len('sky130_fd_pr__'):]:16s} {shape}  "
                   f"{shift:+.4f} {unit}  {sigma:.4f} mV  {100 * sigma ** 2 / total ** 2:5.1f}%")
    return out


def record(rows, commit, state, corner="ff_hot"):
    """The budget with every device, as the markdown record that make offset-budget commits."""
    if len(commit) != 40 or state not in ("clean", "with local changes"):
        raise BudgetError("the record needs a full commit hash and clean or with local changes")
    total = math.sqrt(sum(row[0] ** 2 for row in rows))
    out = ["# Offset budget", "",
           "This file is generated by `scripts/offset_budget.py` from the output of `make offset-budget`; "
           "edit neither by hand.", "",
           f"Commit {commit[:12]} ({state}), schematic cells, {corner}, 1.1 V common mode, 3.75 mV input "
           "(`signoff sim runs/offset_budget.toml sensitivity`). Each MOS gets a 1 mV step in series with its "
           "gate, weighed by the kit's threshold sigma for its area; each poly resistor that carries current a "
           "1% step, weighed by the kit's body and head mismatch sigma in percent.", "",
           f"Offset sigma {total:.4f} mV, 3 sigma {3 * total:.4f} mV, from {len(rows)} devices.", "",
           "| Device | Model | Size | Sensitivity | Sigma, mV | Share of variance, % |", "|---|---|---|---|---|---|"]
    for sigma, tag, model, size, shift in rows:
        if model in PELGROM:
            shape, unit = f"{size:.1f} um2", "mV/mV"
        else:
            shape, unit = f"{size[0]:g} by {size[1]:g} um", "mV/%"
        out.append(f"| {tag} | {model[len('sky130_fd_pr__'):]} | {shape} | {shift:+.4f} {unit} | {sigma:.4f} | "
                   f"{100 * sigma ** 2 / total ** 2:.2f} |")
    return "\n".join(out) + "\n"


def main(argv):
    modes = {"write": 3, "sum": 3, "record": 6}
    if len(argv) < 2 or modes.get(argv[1]) != len(argv):
        raise SystemExit(__doc__)
    try:
        if argv[1] == "write":
            print(f"offset budget: {write(argv[2])} devices probed")
        elif argv[1] == "sum":
            with open(argv[2]) as handle:
                print("\n".join(report(budget(handle))))
        else:
            with open(argv[2]) as handle:
                text = record(budget(handle), argv[4], argv[5])
            with open(argv[3], "w") as handle:
                handle.write(text)
            print(f"offset budget: wrote {argv[3]}")
    except (BudgetError, OSError) as error:
        raise SystemExit(f"offset budget: {error}") from None


if __name__ == "__main__":
    main(sys.argv)
