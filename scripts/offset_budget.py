"""Input-referred offset budget of the channel from the sensitivity of each DVCC device.

Usage:
    python3 scripts/offset_budget.py write FOLDER      copies of the cells and the deck
    python3 scripts/offset_budget.py sum RUN_LOG       sigma budget from the deck's run log

Each DVCC MOS gets a voltage source in series with its gate. The deck steps each source by 1 mV
and prints the change of the input-referred offset; times the kit's Pelgrom sigma of the
device's threshold, that is the device's share of the offset sigma.
"""

import math
import os
import re
import sys

from headroom import HeadroomError, logical_lines

CELLS = ("ironshunt_dvcc_sense", "ironshunt_dvcc_filter")
PARENTS = ("ironshunt_sense", "ironshunt_filter", "ironshunt_bias", "ironshunt")
PARENT_OF = {"ironshunt_dvcc_sense": "xsense", "ironshunt_dvcc_filter": "xfilter"}

# pelgrom slope of the threshold in mV um, per device: vth0_slope of the kit's mismatch parameters
PELGROM = {
    "sky130_fd_pr__nfet_01v8_lvt": 5.456,
    "sky130_fd_pr__pfet_01v8_lvt": 10.89,
    "sky130_fd_pr__pfet_01v8": 5.856,
    "sky130_fd_pr__nfet_01v8": 3.356,
}
STEP = 1e-3
LINE = re.compile(r"^sens (\S+) (\S+) ([0-9.eE+-]+) ([0-9.eE+-]+)$")


class BudgetError(Exception):
    """The budget cannot be made."""


def probe_cell(text, cell):
    """The cell with a gate source on every kit MOS, and the (tag, model, area, instance) of each."""
    try:
        logical = logical_lines(text)
    except HeadroomError as error:
        raise BudgetError(str(error)) from None
    lines, devices = [], []
    for line in logical:
        fields = line.split()
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), "")
        if not (fields[0].startswith("x") and model in PELGROM):
            lines.append(line)
            continue
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        try:
            area = float(parameters["w"]) * float(parameters["l"])
        except (KeyError, ValueError):
            raise BudgetError(f"no w= and l= in: {line}") from None
        instance = fields[0]
        tag = f"{cell[len('ironshunt_dvcc_'):]}_{instance}"
        gate = fields[2]
        fields[2] = f"g_{tag}"
        lines += [" ".join(fields), f"v_{tag} g_{tag} {gate} dc 0"]
        devices.append((tag, model, area, instance))
    if not devices:
        raise BudgetError(f"{cell} holds no kit MOS")
    return "\n".join(lines) + "\n", devices


def deck(folder, found):
    out = ["ironshunt offset sensitivity of each dvcc device", f".include {folder}/ip/ironshunt.spice",
           ".include benches/drive.spice", "xdut vdd 0 inp inn ref out ironshunt", "vsupply vdd 0 {vdd}",
           ".param vcm=1.1 vs=0", ".control", "alter vcommon dc = 1.1", "alter vplus dc = 1.875m",
           "alter vminus dc = 1.875m", "op", "let base = (v(out) - v(ref)) / 8 - (v(inp) - v(inn))",
           "set base = $&base"]
    for cell, devices in found:
        for tag, model, area, _ in devices:
            source = f"v.xdut.{PARENT_OF[cell]}.xdvcc.v_{tag}"
            out += [f"alter {source} dc = {STEP}", "op",
                    f"let shift = ((v(out) - v(ref)) / 8 - (v(inp) - v(inn)) - ($base)) / {STEP}",
                    f'echo "sens {tag} {model} {area:.6g} $&shift"', f"alter {source} dc = 0"]
    count = sum(len(devices) for _, devices in found)
    return "\n".join(out + [f'echo "devices = {count}"', ".endc", ".end"]) + "\n"


def write(folder):
    os.makedirs(os.path.join(folder, "ip"), exist_ok=True)
    found = []
    for cell in CELLS:
        with open(f"ip/{cell}.spice") as handle:
            text, devices = probe_cell(handle.read(), cell)
        with open(os.path.join(folder, "ip", f"{cell}.spice"), "w") as handle:
            handle.write(text)
        found.append((cell, devices))
    for cell in PARENTS:
        with open(f"ip/{cell}.spice") as handle:
            text = handle.read().replace(".include ip/", f".include {folder}/ip/")
        with open(os.path.join(folder, "ip", f"{cell}.spice"), "w") as handle:
            handle.write(text)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck(folder, found))
    return sum(len(devices) for _, devices in found)


def budget(lines):
    """[(sigma in mV, tag, model, area, sensitivity)] worst first, from the deck's printed lines."""
    rows = []
    for line in lines:
        if not line.startswith("sens "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise BudgetError(f"unparsed line: {line.strip()}")
        tag, model, area, shift = match[1], match[2], float(match[3]), float(match[4])
        if model not in PELGROM or area <= 0:
            raise BudgetError(f"no pelgrom slope or area for {tag}")
        rows.append((abs(shift) * PELGROM[model] / math.sqrt(area), tag, model, area, shift))
    if not rows:
        raise BudgetError("the log holds no sensitivity")
    return sorted(rows, reverse=True)


def report(rows, count=20):
    total = math.sqrt(sum(row[0] ** 2 for row in rows))
    out = [f"sigma_mv = {total:.4f}", f"three_sigma_mv = {3 * total:.4f}"]
    for sigma, tag, model, area, shift in rows[:count]:
        out.append(f"{tag:16s} {model[len('sky130_fd_pr__'):]:14s} {area:9.1f} um2  "
                   f"{shift:+.4f} mV/mV  {sigma:.4f} mV  {100 * sigma ** 2 / total ** 2:5.1f}%")
    return out


def main(argv):
    if len(argv) != 3 or argv[1] not in ("write", "sum"):
        raise SystemExit(__doc__)
    try:
        if argv[1] == "write":
            print(f"offset budget: {write(argv[2])} devices probed")
        else:
            with open(argv[2]) as handle:
                print("\n".join(report(budget(handle))))
    except (BudgetError, OSError) as error:
        raise SystemExit(f"offset budget: {error}") from None


if __name__ == "__main__":
    main(sys.argv)
