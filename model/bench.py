"""The model bench: DVCC parameters from block testbenches, the model's figures, and the channel.

Run by signoff as a command bench, from the project's root, with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR set:

    python3 -m model.bench [--loads 2p]

It simulates the sense cell, the filter cell and the whole channel in three decks of its own,
writes model_parameters.json in the run folder, and prints the model's figures beside the
channel's.
"""

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import headroom  # noqa: E402
import measure  # noqa: E402
import offset_budget  # noqa: E402

from model import dvcc  # noqa: E402

SENSE, FILTER, BIAS = "ironshunt_sense", "ironshunt_filter", "ironshunt_bias"
SENSE_DVCC, FILTER_DVCC = "ironshunt_dvcc_sense", "ironshunt_dvcc_filter"
TOP = os.path.join(ROOT, "ip", "ironshunt.spice")
DRIVE = os.path.join(ROOT, "benches", "drive.spice")
GLOBALS = re.compile(r"^\.include\s+\"?(\S*models_global\.spice)\"?", re.I | re.M)
RESISTOR_MISMATCH = {
    "body": re.compile(r"^\+\s*sw_mm_sky130_fd_pr__res_high_po\s*=\s*([-+0-9.eE]+)", re.M),
    "head": re.compile(r"^\+\s*sw_mm_sky130_fd_pr__res_generic_po_head\s*=\s*([-+0-9.eE]+)", re.M),
}
PRINTED = re.compile(r"^(\w+) = ([-+]?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.I)

COMMON_MODES = (0.8, 0.95, 1.1)
ROW_COMMON_MODES = (0.8, 1.1)
SHUNT_POINTS = (3.75e-3, 33.75e-3)      # the two points of the channel's gain
X_CURRENTS = (0.0, 3e-6, 27e-6)
FULL_SCALE = 37.5e-3
STEP = 1e-3                             # threshold step of the mismatch sensitivity
PROBE = 1e-6                            # X current step for R_X
C_FREQUENCY = 1e6
NOISE_POINTS = (1e3, 1e5)
LOAD = 2e-12
# OUT above REF and the shunt voltage that puts it there, for R_Z
OUTPUT_LEVELS = ((0.0, 0.0, "low"), (0.15, FULL_SCALE / 2, "middle"), (0.3, FULL_SCALE, "high"))


class BenchError(Exception):
    """The bench cannot give its figures."""


def label(value):
    return f"{value * 1000:g}".replace(".", "p")


# cells

def kit_mismatch(header):
    """Pelgrom slope of each MOS type in V um (the offset budget's table, which its test holds to the
    kit's file), and the relative slopes of res_high_po, read from the kit's file of this header."""
    match = GLOBALS.search(header)
    if not match:
        raise BenchError("the header includes no models_global.spice to read the mismatch from")
    with open(match[1]) as handle:
        text = handle.read()
    resistor = {}
    for part, pattern in RESISTOR_MISMATCH.items():
        found = pattern.search(text)
        if not found:
            raise BenchError(f"{match[1]} gives no res_high_po {part} mismatch")
        resistor[part] = float(found[1])
    return {model: 1e-3 * slope for model, slope in offset_budget.PELGROM.items()}, resistor


def element_model(netlist, cell, instance):
    for name, nodes, model in netlist.subcircuits[cell][1]:
        if name == instance:
            return model, nodes
    raise BenchError(f"{cell} has no element {instance}")


def size(netlist, cell, instance):
    parameters = netlist.parameters.get((cell, instance), {})
    try:
        return headroom.number(parameters["w"]), headroom.number(parameters["l"])
    except (KeyError, headroom.HeadroomError):
        raise BenchError(f"{instance} of {cell} gives no w and l") from None


def device_groups(netlist, placed, dvcc_cell, parent):
    """{(DVCC path, MOS): group} of every MOS of a DVCC, each group with the cell and path that
    hold its elements (a drawn cell's fingers, the layout's dummies left out) and their sizes."""
    subcircuits = netlist.subcircuits
    if dvcc_cell in subcircuits:
        found, cell = headroom.devices(subcircuits, placed, (dvcc_cell,)), dvcc_cell
    else:
        found, _ = headroom.fingers(netlist, placed, headroom.read_schematic())
        cell = parent
    groups = {}
    for device in found:
        element = device.finger or device.instance
        model, _ = element_model(netlist, cell, element)
        width, length = size(netlist, cell, element)
        where = device.name[len("m."):].rsplit(".", 2)[0]
        group = groups.setdefault((dvcc_cell, device.path, device.instance),
                                  {"cell": cell, "path": where, "elements": [], "fingers": []})
        if group["path"] != where:
            raise BenchError(f"the fingers of {device.instance} lie in two placements")
        group["elements"].append(element)
        group["fingers"].append((model, width, length))
    return groups


def threshold_sigma(group, slopes):
    """Sigma of the threshold of a MOS made of these fingers, V: A_VT / sqrt(W L)."""
    models = {model for model, _, _ in group["fingers"]}
    lengths = {length for _, _, length in group["fingers"]}
    if len(models) != 1 or len(lengths) != 1:
        raise BenchError(f"the fingers of {group['elements'][0]} differ in model or length")
    model = models.pop()
    if model not in slopes:
        raise BenchError(f"the kit gives no threshold mismatch of {model}")
    width = sum(width for _, width, _ in group["fingers"])
    return slopes[model] / math.sqrt(width * lengths.pop())


SELECTOR = "modelsel"


def probed_netlist(text, groups):
    """The netlist with a source between each MOS's gate net and the gates of its fingers.

    Each source gives its device a gate step of STEP while the global node modelsel sits at
    the device's index, and 0 V otherwise. One DC sweep of modelsel then steps every device in
    turn, with the unstepped circuit between any two to take each step against. ngspice's
    HSPICE mode solves every sweep point afresh, so the sense deck's nodesets keep each short.
    """
    wanted = {}
    for key, group in groups.items():
        for element in group["elements"]:
            wanted[(group["cell"], element)] = key
    lines, current, added, done = [f".global {SELECTOR}"], None, {}, set()
    for raw in text.splitlines():
        fields = raw.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt" and len(fields) > 1:
            current = fields[1].lower()
        elif head == ".ends" and current is not None:
            lines += added.pop(current, [])
            current = None
        elif current is not None and (current, head) in wanted:
            if len(fields) < 6:
                raise BenchError(f"{head} of {current} has its nodes on more than one line")
            key = wanted.pop((current, head))
            gate, fields[2] = fields[2], f"gp_{key[-1]}"
            raw = " ".join(fields)
            if key not in done:
                index = groups[key]["index"]
                added.setdefault(current, []).append(
                    f"bgp_{key[-1]} gp_{key[-1]} {gate} v = {STEP} * (abs(v({SELECTOR}) - {index}) < 0.25)")
                done.add(key)
        lines.append(raw)
    if wanted:
        cell, element = next(iter(wanted))
        raise BenchError(f"the netlist holds no line for {element} of {cell}")
    return "\n".join(lines) + "\n"


def index_groups(*group_sets):
    """Number every group of every set, in one sequence."""
    index = 0
    for groups in group_sets:
        for key in sorted(groups):
            groups[key]["index"] = index
            index += 1


def sweep(groups, name, expression):
    """Control lines that step each device of the groups in turn and write the result to name."""
    indices = [group["index"] for group in groups.values()]
    return [f"dc vsel {min(indices) - 1} {max(indices) + 1} 0.5", f"let swept = {expression}",
            f"wrdata {name} swept"]


def nodesets(path):
    """.nodeset lines of every node voltage in a wrdata file of one operating point."""
    table = measure.read_table(path, least_rows=1)
    if any(len(values) != 1 for values in table.values()):
        raise BenchError(f"{path} is not one row of named values")
    lines = [f".nodeset v({name})={values[0]:.10g}" for name, values in table.items()
             if "#" not in name and not name.startswith("@") and "(" not in name]
    if not lines:
        raise BenchError(f"{path} holds no node voltage")
    return lines


def read_sweep(path, groups):
    """{key: change of the swept quantity when that device alone is stepped}."""
    table = measure.read_table(path)
    if "v-sweep" not in table or "swept" not in table:
        raise BenchError(f"{path} lacks the sweep or its value")
    where, value = table["v-sweep"], table["swept"]
    changes = {}
    for key, group in groups.items():
        found = []
        for place in (group["index"] - 0.5, group["index"], group["index"] + 0.5):
            hits = np.nonzero(np.abs(where - place) < 1e-6)[0]
            if len(hits) != 1:
                raise BenchError(f"{os.path.basename(path)} has no single point at {place}")
            found.append(value[hits[0]])
        changes[key] = found[1] - (found[0] + found[2]) / 2
    return changes


def resistor_units(netlist):
    """The units of R_G (XS to REF) and of the R chain (OUT to REF) in the sense cell."""
    units = [(name, nodes, model) for name, nodes, model in netlist.subcircuits[SENSE][1]
             if "res_high_po" in model]
    r_g = [unit for unit in units if {unit[1][0], unit[1][1]} == {"xs", "ref"}]
    chain, reached, grown = [], {"out"}, True
    while grown:
        grown = False
        for unit in units:
            ends = {unit[1][0], unit[1][1]}
            if unit not in chain and unit not in r_g and ends & reached:
                chain.append(unit)
                reached |= ends - {"ref"}
                grown = True
    if not r_g:
        raise BenchError(f"{SENSE} has no resistor from XS to REF")
    if not any("ref" in unit[1][:2] for unit in chain):
        raise BenchError(f"{SENSE} has no resistor chain from OUT to REF")
    return r_g, chain


def copy_line(name, nodes, model, netlist, cell, element):
    parameters = netlist.parameters.get((cell, element), {})
    return " ".join([name, *nodes, model, *(f"{key}={value}" for key, value in parameters.items())])


def resistor_copies(netlist):
    """Copies of R_G and the R chain between nodes that mirror the cell's own XS, OUT and REF."""
    r_g, chain = resistor_units(netlist)
    lines = []
    for index, (name, _, model) in enumerate(r_g):
        lines.append(copy_line(f"xcopyg{index}", ["g0", "refc", "0"], model, netlist, SENSE, name))
    rename = {"out": "q0", "ref": "refc"}
    for index, (name, nodes, model) in enumerate(chain):
        ends = [rename.get(node, f"q_{node}") for node in nodes[:2]]
        lines.append(copy_line(f"xcopyr{index}", [*ends, "0"], model, netlist, SENSE, name))
    return lines, len(r_g), len(chain), r_g[0]


def array_copies(netlist):
    units = [(name, nodes, model) for name, nodes, model in netlist.subcircuits[FILTER][1]
             if "cap_mim" in model and set(nodes[:2]) == {"cf", "vss"}]
    if not units:
        raise BenchError(f"{FILTER} has no MIM unit on CF")
    return [copy_line(f"xcopyc{index}", ["ca", "0"], model, netlist, FILTER, name)
            for index, (name, _, model) in enumerate(units)]


# control blocks

def printed(key, expression):
    return [f"let {key} = {expression}", f"print {key}"]


def set_input(common, shunt):
    return [f"alter vcm dc = {common}", f"alter vp dc = {shunt / 2:.9g}", f"alter vn dc = {shunt / 2:.9g}"]


def sense_control(groups):
    lines = ["set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "op"]

    # voltage tracking with the X stage unloaded: XS is fed the R_G current by ix
    for common in COMMON_MODES:
        for shunt in (0.0, *SHUNT_POINTS):
            tag = f"{label(common)}_{label(shunt)}"
            lines += set_input(common, shunt) + ["alter ix dc = 0", "op"]
            for _ in range(2):
                lines += ["let t = i(vmg)", "set feed = $&t", "alter ix dc = $feed", "op"]
            lines += printed(f"vx_{tag}", "v(xs) - v(ref)") + printed(f"ixres_{tag}", "i(vmg) - $feed")
            lines += ["alter ix dc = 0"]

    # the X current set to 0, 3 and 27 uA through the shunt, with OUT held at REF
    for common in ROW_COMMON_MODES:
        c = label(common)
        lines += set_input(common, 0.0) + ["op"] + printed(f"ixzero_{c}", "i(vmg)") + \
            printed(f"izzero_{c}", "-i(vmz)") + ["let t = i(vmg)", "set i0 = $&t"]
        lines += set_input(common, 0.03) + ["op", "let t = i(vmg)", "set i1 = $&t"]
        for current in X_CURRENTS:
            tag = f"{c}_{current * 1e6:g}"
            lines += [f"let t = ({current} - ($i0)) * 0.03 / (($i1) - ($i0))", "set vsx = $&t",
                      "let t = $vsx / 2", "set half = $&t", "alter vp dc = $half", "alter vn dc = $half", "op"]
            lines += printed(f"vs_{tag}", "v(inp) - v(inn)") + printed(f"ix_{tag}", "i(vmg)")
            lines += printed(f"iz_{tag}", "-i(vmz)") + printed(f"vxl_{tag}", "v(xs) - v(ref)")
            for sign, name in ((1, "up"), (-1, "down")):
                lines += [f"alter ix dc = {sign * PROBE}", "op", *printed(f"vx{name}_{tag}", "v(xs) - v(ref)")]
            lines += ["alter ix dc = 0"]

        # Z+ conductance and capacitance at OUT = 0.8 V with zero input and 1.1 V at full scale
        for shift, shunt, name in OUTPUT_LEVELS:
            tag = f"{c}_{name}"
            lines += set_input(common, shunt) + [f"alter vshift dc = {shift}", "alter vshift ac = 1",
                                                 "ac lin 1 1 1"]
            lines += printed(f"gz_{tag}", "real((i(vmz) - i(vmr)) / v(out))")
            lines += printed(f"vout_{tag}", "real(v(out))")
            if common == ROW_COMMON_MODES[0] and name == "low":
                lines += [f"ac lin 1 {C_FREQUENCY:g} {C_FREQUENCY:g}"]
                lines += printed("cz", f"imag((i(vmz) - i(vmr)) / v(out)) / (2 * pi * {C_FREQUENCY:g})")
                lines += printed("cr", f"imag(i(vmr) / v(out)) / (2 * pi * {C_FREQUENCY:g})")
            lines += ["alter vshift ac = 0", "alter vshift dc = 0"]

    # copies of R_G and R, read at the channel's full-scale voltages
    lines += set_input(ROW_COMMON_MODES[0], SHUNT_POINTS[1]) + ["alter vshift dc = 0.27", "op"]
    lines += printed("rg", "(v(xs) - v(ref)) / i(vmg)") + printed("r", "(v(out) - v(ref)) / i(vmr)")
    lines += printed("rhead", "@r.xcopyg0.x0.rhead[resistance]") + printed("rbody", "@r.xcopyg0.x0.rbody[resistance]")
    lines += ["alter vshift dc = 0"]

    # Y1 capacitance, and the tracking over frequency at mid-scale
    lines += set_input(0.8, 0.0) + ["alter vp ac = 1", f"ac lin 1 {C_FREQUENCY:g} {C_FREQUENCY:g}"]
    lines += printed("cy", f"imag(-i(vp) / v(inp)) / (2 * pi * {C_FREQUENCY:g})") + ["alter vp ac = 0"]
    lines += set_input(0.8, 18.75e-3) + ["alter vp ac = 0.5", "alter vn ac = 0.5", "ac dec 20 1k 1g",
                                         "let tre = real(-(i(vmz) - i(vmr)) / (v(inp) - v(inn)))",
                                         "let tim = imag(-(i(vmz) - i(vmr)) / (v(inp) - v(inn)))",
                                         "wrdata sense_tracking.txt tre tim", "alter vp ac = 0", "alter vn ac = 0"]

    # mismatch: every MOS threshold stepped in turn, current of Z+ at both gain points
    for common in ROW_COMMON_MODES:
        c = label(common)
        for which, shunt in zip("ab", SHUNT_POINTS):
            lines += set_input(common, shunt) + ["op"] + printed(f"base_{c}_{which}", "-i(vmz)")
            lines += sweep(groups, f"sens_{c}_{which}.txt", "-i(vmz)")

    # noise with OUT free on R, as in the channel at low frequency
    lines += set_input(0.8, SHUNT_POINTS[0]) + ["alter rhold = 1e12", "alter vp ac = 1", "op",
                                                "noise v(out, ref) vp dec 10 1k 1meg", "setplot previous"]
    for index, frequency in enumerate(NOISE_POINTS):
        position = round(10 * math.log10(frequency / 1e3))
        lines += printed(f"noise_{index}", f"inoise_spectrum[{position}]")
        lines += printed(f"noisef_{index}", f"frequency[{position}]")
    return lines


def sense_deck(header, netlist_path, netlist, groups, nodesets=None):
    """The sense block; without nodesets, the short first pass that finds them."""
    copies, _, _, _ = resistor_copies(netlist)
    if nodesets is None:
        control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                   *set_input(ROW_COMMON_MODES[0], SHUNT_POINTS[0]), "op", "wrdata nodes.txt all"]
        extra = []
    else:
        control = sense_control(groups)
        extra = ["* every node near its operating point, and a tight tolerance, so that each of the many",
                 "* operating points starts next to its answer and ends on it",
                 ".option reltol=1e-6", *nodesets]
    body = [
        "* ironshunt model bench, sense DVCC block",
        f'.include "{header}"', f'.include "{netlist_path}"',
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 ibias ibspare ironshunt_bias",
        "xspare ibspare ibspare 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "vref refs 0 0.8", "rref refs ref 50",
        "vcm cm 0 dc 0.95", "vsel modelsel 0 dc -1",
        "vp inps cm dc 0 ac 0", "vn cm inns dc 0 ac 0",
        "rp inps inp 100", "rn inns inn 100",
        "ix 0 xs dc 0",
        "xdut vdd 0 inp inn ref out xs xs ibias ironshunt_sense",
        "* OUT held at REF plus vshift through a meter; rhold opens for the noise run",
        "eout outh 0 ref 0 1", "vshift outs outh dc 0 ac 0", "vmz outs outr 0", "rhold outr out 1m",
        "* copies of R_G and R at the cell's own terminal voltages carry the currents of the cell's",
        "ecopyxs xsc 0 xs 0 1", "ecopyref refc 0 ref 0 1", "ecopyout outc 0 out 0 1",
        "vmg xsc g0 0", "vmr outc q0 0", *copies, *extra,
        ".control", *control, ".endc", ".end", ""]
    return "\n".join(body)


def filter_control(groups):
    lines = ["set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += ["alter vcfs dc = 0.8", "alter iz dc = 0", "op"]
    lines += printed("znzero", "-i(vmcf)") + printed("vosf", "v(out) - v(cf)") + printed("vref", "v(ref)")

    # voltage tracking, X unloaded
    for level in (0.83, 1.07):
        lines += [f"alter vcfs dc = {level}", "op"] + printed(f"fvo_{label(level)}", "v(out) - v(ref)") + \
            printed(f"fvc_{label(level)}", "v(cf) - v(ref)")

    # X delivering 0, 3 and 27 uA into OUT
    lines += ["alter vcfs dc = 0.8"]
    for current in X_CURRENTS:
        tag = f"{current * 1e6:g}"
        lines += [f"alter iz dc = {-current}", "op"] + printed(f"fzn_{tag}", "-i(vmcf)") + \
            printed(f"fix_{tag}", f"{current}")
        for sign, name in ((1, "up"), (-1, "down")):
            lines += [f"alter iz dc = {-current + sign * PROBE}", "op", *printed(f"fvx{name}_{tag}", "v(out)"),
                      *printed(f"fzn{name}_{tag}", "-i(vmcf)")]
    lines += ["alter iz dc = 0"]

    # Z- conductance at CF = 0.8 and 1.1 V
    for level, name in ((0.8, "low"), (1.1, "high")):
        lines += [f"alter vcfs dc = {level}", "alter vcfs ac = 1", "ac lin 1 1 1"]
        lines += printed(f"fgz_{name}", "real(i(vmcf))") + ["alter vcfs ac = 0"]
    lines += ["alter vcfs dc = 0.8"]

    # capacitance at CF with OUT unloaded, the array's copies, and REF's two gates
    lines += ["alter cl = 1e-18", "alter vcfs ac = 1", f"ac lin 1 {C_FREQUENCY:g} {C_FREQUENCY:g}"]
    lines += printed("fccf", f"imag(i(vmcf)) / (2 * pi * {C_FREQUENCY:g})") + ["alter vcfs ac = 0"]
    lines += ["alter vca ac = 1", f"ac lin 1 {C_FREQUENCY:g} {C_FREQUENCY:g}"]
    lines += printed("carray", f"imag(-i(vca)) / (2 * pi * {C_FREQUENCY:g})") + ["alter vca ac = 0"]
    lines += ["alter vrefac ac = 1", f"ac lin 1 {C_FREQUENCY:g} {C_FREQUENCY:g}"]
    lines += printed("fcref", f"imag(-i(vrefac)) / (2 * pi * {C_FREQUENCY:g})") + ["alter vrefac ac = 0"]

    # the X port over frequency with OUT open: the tracking from CF, then, with CF held, the X
    # impedance and the Z- copy of a current drawn from OUT
    lines += ["alter vcfs ac = 1", "ac dec 20 1k 300meg", "let tre = real(v(out) / v(cf))",
              "let tim = imag(v(out) / v(cf))", "let yre = real(i(vmcf) / v(cf))", "let yim = imag(i(vmcf) / v(cf))",
              "wrdata filter_tracking.txt tre tim yre yim", "alter vcfs ac = 0"]
    lines += ["alter iz ac = 1", "ac dec 20 1k 300meg", "let zre = real(v(out))", "let zim = imag(v(out))",
              "let bre = real(i(vmcf))", "let bim = imag(i(vmcf))", "wrdata filter_port.txt zre zim bre bim",
              "alter iz ac = 0", f"alter cl = {LOAD}"]

    # mismatch of the Z- current
    lines += sweep(groups, "fsens.txt", "-i(vmcf)")

    # Z- current noise into the held CF
    lines += ["alter vcfs ac = 1", "op", "noise v(nzn) vcfs dec 10 1k 1meg", "setplot previous"]
    for index, frequency in enumerate(NOISE_POINTS):
        position = round(10 * math.log10(frequency / 1e3))
        lines += printed(f"fnoise_{index}", f"onoise_spectrum[{position}]")
    return lines


def filter_deck(header, netlist_path, netlist, groups):
    body = [
        "* ironshunt model bench, filter DVCC block",
        f'.include "{header}"', f'.include "{netlist_path}"',
        "vsupply vdd 0 {vdd}", "vsel modelsel 0 dc -1",
        "xbias vdd 0 ibspare ibias ironshunt_bias",
        "xspare ibspare ibspare 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "vref refs 0 0.8", "rref refs refm 50", "vrefac refm ref dc 0 ac 0",
        "xdut vdd 0 ref out out cf drive drive ibias ironshunt_filter",
        "* CF held through a meter, OUT fed by iz and loaded by the next stage",
        "vcfs cfs 0 dc 0.8 ac 0", "vmcf cfs cf 0",
        "iz 0 out dc 0 ac 0", f"cl out 0 {LOAD}",
        "hzn nzn 0 vmcf 1", "rzn nzn 0 1meg", ".option reltol=1e-6",
        "* the MIM array's units alone",
        "vca ca 0 dc 0.8 ac 0", *array_copies(netlist),
        ".control", *filter_control(groups), ".endc", ".end", ""]
    return "\n".join(body)


def channel_deck(loads):
    lines = [
        "* ironshunt model bench, the channel on transistors",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{TOP}"', f'.include "{DRIVE}"',
        "xdut vdd 0 inp inn ref out ironshunt", "vsupply vdd 0 {vdd}", ".param vcm=0.8 vs=0",
        ".control", "set num_threads=1", "set numdgt=12", "op"]
    for common in ROW_COMMON_MODES:
        c = label(common)
        for which, shunt in zip("ab", SHUNT_POINTS):
            lines += [f"alter vcommon dc = {common}", f"alter vplus dc = {shunt / 2:.9g}",
                      f"alter vminus dc = {shunt / 2:.9g}", "op"]
            lines += printed(f"cin_{c}_{which}", "v(inp) - v(inn)") + printed(f"cout_{c}_{which}", "v(out) - v(ref)")
    lines += ["alter vcommon dc = 0.8", "alter vplus dc = 9.375m", "alter vminus dc = 9.375m", "alter vplus ac = 1"]
    for index, load in enumerate(loads):
        lines += [f"alter cload = {load:g}", "ac dec 40 1k 100meg",
                  "let level = vdb(out, ref) - db(v(psrc) - v(nsrc))", "let edge = level[0] - 3",
                  "meas ac f3db when level = edge fall = last", *printed(f"f3db_{index}", "f3db")]
    return "\n".join(lines + [".endc", ".end", ""])


# runs

def simulate(folder, name, text):
    return headroom.simulate(folder, text, name)


def read_values(log, wanted, name):
    """{key: value} of the printed keys, each exactly once."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if not match or match[1].lower() not in wanted:
            continue
        key = match[1].lower()
        if key in found:
            raise BenchError(f"{name} printed {key} twice")
        value = float(match[2])
        if not math.isfinite(value):
            raise BenchError(f"{name} printed {key} that is not finite")
        found[key] = value
    if missing := sorted(wanted - found.keys()):
        raise BenchError(f"{name} did not print {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return found


def printed_keys(lines):
    return {line.split()[1].lower() for line in lines if line.startswith("print ")}


def tracking_table(path):
    """The voltage tracking over frequency, over its value at the lowest frequency, for the model."""
    table = measure.read_table(path)
    for column in ("frequency", "tre", "tim"):
        if column not in table:
            raise BenchError(f"{path} has no column {column}")
    response = (table["tre"] + 1j * table["tim"]) / (table["tre"][0] + 1j * table["tim"][0])
    return {"frequency": [float(value) for value in table["frequency"]],
            "real": [float(value) for value in response.real], "imag": [float(value) for value in response.imag]}


def admittance_table(path):
    """What the filter cell draws at CF over frequency, S, with OUT open: the MIM array, the
    DVCC's own node, and the X node's current copied back by Z-."""
    table = measure.read_table(path)
    for column in ("frequency", "yre", "yim"):
        if column not in table:
            raise BenchError(f"{path} has no column {column}")
    return {"frequency": [float(value) for value in table["frequency"]],
            "real": [float(value) for value in table["yre"]], "imag": [float(value) for value in table["yim"]]}


def port_table(path):
    """The filter's X impedance over frequency, ohm, and its Z- copy of a current drawn from OUT,
    over its value at the lowest frequency."""
    table = measure.read_table(path)
    for column in ("frequency", "zre", "zim", "bre", "bim"):
        if column not in table:
            raise BenchError(f"{path} has no column {column}")
    copy = (table["bre"] + 1j * table["bim"]) / (table["bre"][0] + 1j * table["bim"][0])
    return ({"frequency": [float(value) for value in table["frequency"]],
             "real": [float(value) for value in table["zre"]], "imag": [float(value) for value in table["zim"]]},
            {"frequency": [float(value) for value in table["frequency"]],
             "real": [float(value) for value in copy.real], "imag": [float(value) for value in copy.imag]})


def flicker_fit(values, frequencies):
    """White density and flicker corner through two densities: S(f) = S_w (1 + f_k / f)."""
    (low, high), (f_low, f_high) = values, frequencies
    if high > 1.01 * low:
        raise BenchError(f"the noise density rises from {low:.3g} to {high:.3g} with frequency")
    white = (high ** 2 * f_high - low ** 2 * f_low) / (f_high - f_low)
    if white <= 0:
        raise BenchError("the noise densities give no white floor")
    return math.sqrt(white), max(0.0, (low ** 2 - white) * f_low / white)


def mean_conductance(levels, conductances, span):
    """Mean of G_Z over the span of OUT - REF that the gain's two points cover, with G_Z taken
    as straight between the levels where it was measured: the Z+ current lost between the two
    points over the voltage between them."""
    grid = np.linspace(span[0], span[1], 241)
    values = np.interp(grid, levels, conductances)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (span[1] - span[0]))


def chord(low, high, x_low, x_high):
    return (high - low) / (x_high - x_low)


def sense_parameters(values, sweeps, groups, slopes, resistor, units):
    """The sense DVCC's parameters by common mode, with each MOS's share of offset and gain."""
    n_g, n_r, (width, length) = units
    v = values
    r_g = v["rg"]
    out = {key: {} for key in ("alpha", "offset", "beta", "r_x", "g_z", "z_offset", "offset_sigma", "gain_sigma")}
    measured = {"r_x_ohm": {}, "x_current_a": {}, "z_current_a": {}, "r_z_ohm": {}, "zero_input": {}}
    for common in COMMON_MODES:
        c = label(common)
        low, high = (v[f"vx_{c}_{label(shunt)}"] for shunt in SHUNT_POINTS)
        out["alpha"][f"{common:g}"] = chord(low, high, *SHUNT_POINTS)
        out["offset"][f"{common:g}"] = v[f"vx_{c}_0"]
    for common in ROW_COMMON_MODES:
        c, key = label(common), f"{common:g}"
        r_x = []
        for current in X_CURRENTS:
            tag = f"{c}_{current * 1e6:g}"
            measured_parallel = (v[f"vxup_{tag}"] - v[f"vxdown_{tag}"]) / (2 * PROBE)
            r_x.append(1 / (1 / measured_parallel - 1 / r_g))
        measured["r_x_ohm"][key] = r_x
        measured["x_current_a"][key] = [v[f"ix_{c}_{current * 1e6:g}"] for current in X_CURRENTS]
        measured["z_current_a"][key] = [v[f"iz_{c}_{current * 1e6:g}"] for current in X_CURRENTS]
        measured["zero_input"][key] = {"x_current_a": v[f"ixzero_{c}"], "z_current_a": v[f"izzero_{c}"]}
        ix, iz = measured["x_current_a"][key], measured["z_current_a"][key]
        out["beta"][key] = chord(iz[1], iz[2], ix[1], ix[2])
        out["z_offset"][key] = iz[0] - out["beta"][key] * ix[0]
        out["r_x"][key] = (r_x[1] + r_x[2]) / 2
        conductances = [v[f"gz_{c}_{name}"] for _, _, name in OUTPUT_LEVELS]
        measured["r_z_ohm"][key] = [1 / value if value > 0 else float("inf") for value in conductances]
        out["g_z"][key] = mean_conductance([shift for shift, _, _ in OUTPUT_LEVELS], conductances,
                                           [8 * shunt for shunt in SHUNT_POINTS])

    # mismatch, from each MOS's share of the offset and of the gain at both gain points
    head, body = v["rhead"], v["rbody"]
    unit_sigma = math.hypot(head * resistor["head"] / math.sqrt(width),
                            body * resistor["body"] / math.sqrt(width * length)) / (head + body)
    resistor_sigma = unit_sigma * math.sqrt(1 / n_r + 1 / n_g)
    devices = {key: {"device": f"{key[1]}.{key[2]}", "sigma_vt": threshold_sigma(groups[key], slopes),
                     "offset": {}, "gain": {}} for key in sorted(groups)}
    for common in ROW_COMMON_MODES:
        c, key = label(common), f"{common:g}"
        low, high = v[f"base_{c}_a"], v[f"base_{c}_b"]
        base = chord(low, high, *SHUNT_POINTS)
        base_offset = low / base - SHUNT_POINTS[0]
        offset_power, gain_power = 0.0, resistor_sigma ** 2
        for name, device in devices.items():
            stepped_low, stepped_high = low + sweeps[(c, "a")][name], high + sweeps[(c, "b")][name]
            stepped_gain = chord(stepped_low, stepped_high, *SHUNT_POINTS)
            device["offset"][key] = (stepped_low / stepped_gain - SHUNT_POINTS[0] - base_offset) / STEP
            device["gain"][key] = (stepped_gain / base - 1) / STEP
            offset_power += (device["sigma_vt"] * device["offset"][key]) ** 2
            gain_power += (device["sigma_vt"] * device["gain"][key]) ** 2
        out["offset_sigma"][key] = math.sqrt(offset_power)
        out["gain_sigma"][key] = math.sqrt(gain_power)
    devices = list(devices.values())

    noise_white, noise_corner = flicker_fit((v["noise_0"], v["noise_1"]), (v["noisef_0"], v["noisef_1"]))
    out.update({"c_z": v["cz"], "c_y": v["cy"], "noise_white": noise_white, "noise_corner": noise_corner})
    mismatch = {"devices": devices, "resistor_unit_sigma": unit_sigma, "resistor_sigma": resistor_sigma,
                "r_units": n_r, "r_g_units": n_g}
    return out, measured, mismatch


def filter_parameters(values, sweep_changes, groups, slopes):
    v = values
    alpha = chord(v["fvo_830"], v["fvo_1070"], v["fvc_830"], v["fvc_1070"])
    delivered = [v[f"fzn_{current * 1e6:g}"] for current in X_CURRENTS]
    r_x = [(v[f"fvxup_{current * 1e6:g}"] - v[f"fvxdown_{current * 1e6:g}"]) / (2 * PROBE) for current in X_CURRENTS]

    # injecting into OUT takes current from X, so Z- delivers more into CF
    small_signal_beta = [(v[f"fznup_{current * 1e6:g}"] - v[f"fzndown_{current * 1e6:g}"]) / (2 * PROBE)
                         for current in X_CURRENTS]

    # the integrator holds the X current at zero, so the model takes the port at zero current
    beta = small_signal_beta[0]
    c_y = v["fcref"] / 2
    devices, power = [], 0.0
    for key in sorted(groups):
        sigma = threshold_sigma(groups[key], slopes)
        shift = sweep_changes[key] / STEP
        devices.append({"device": f"{key[1]}.{key[2]}", "sigma_vt": sigma, "z_current": shift})
        power += (sigma * shift) ** 2
    noise_white, noise_corner = flicker_fit((v["fnoise_0"], v["fnoise_1"]), NOISE_POINTS)
    out = {"alpha": alpha, "beta": beta, "r_x": r_x[0], "g_z": (v["fgz_low"] + v["fgz_high"]) / 2,
           "c_z": v["fccf"] - v["carray"] - c_y, "c_y": c_y, "offset": v["vosf"], "z_offset": v["znzero"],
           "offset_sigma": math.sqrt(power), "noise_white": noise_white, "noise_corner": noise_corner}
    measured = {"r_x_ohm": r_x, "z_current_a": delivered, "x_current_a": list(X_CURRENTS),
                "beta_small_signal": small_signal_beta,
                "beta_chord_3_27": -chord(delivered[1], delivered[2], X_CURRENTS[1], X_CURRENTS[2]),
                "r_z_ohm": [1 / v["fgz_low"] if v["fgz_low"] > 0 else float("inf"),
                            1 / v["fgz_high"] if v["fgz_high"] > 0 else float("inf")],
                "voltage_offset_v": v["vosf"], "c_cf_f": v["fccf"]}
    return out, measured, {"devices": devices}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; run the bench through signoff")
    return value


def extracted_cells(text):
    return sorted(set(re.findall(r"^\* (\S+), extracted by Magic$", text, re.M)))


def main(argv=None):
    arguments = argparse.ArgumentParser(description="the DVCC model bench")
    arguments.add_argument("--loads", default="2p", help="OUT loads of the channel's ac runs, such as 0,2p,4p")
    options = arguments.parse_args(argv)
    try:
        loads = [headroom.number(item.strip()) for item in options.loads.split(",")]
    except headroom.HeadroomError as error:
        raise BenchError(f"--loads: {error}") from None

    folder = environment("SIGNOFF_DIR")
    header_path, netlist_path = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    with open(header_path) as handle:
        header = handle.read()
    with open(netlist_path) as handle:
        netlist_text = handle.read()
    netlist = headroom.read_netlist(netlist_text)
    for cell in (SENSE, FILTER, BIAS):
        if cell not in netlist.subcircuits:
            raise BenchError(f"the netlist defines no subcircuit {cell}")
    slopes, resistor = kit_mismatch(header)

    sense_placed = [("xdut", ["vdd", "0", "inp", "inn", "ref", "out", "xs", "xs", "ibias"], SENSE)]
    filter_placed = [("xdut", ["vdd", "0", "ref", "out", "out", "cf", "drive", "drive", "ibias"], FILTER)]
    sense_groups = device_groups(netlist, sense_placed, SENSE_DVCC, SENSE)
    filter_groups = device_groups(netlist, filter_placed, FILTER_DVCC, FILTER)
    index_groups(sense_groups, filter_groups)
    _, n_g, n_r, first = resistor_copies(netlist)
    unit_model, _ = first[2], None
    width_match = re.search(r"_(\d+)p(\d+)$", unit_model)
    if not width_match:
        raise BenchError(f"cannot read the width of {unit_model}")
    unit_size = (float(f"{width_match[1]}.{width_match[2]}"), headroom.number(netlist.parameters[(SENSE, first[0])]["l"]))

    probed_path = os.path.join(folder, "cells_probed.spice")
    with open(probed_path, "w") as handle:
        handle.write(probed_netlist(netlist_text, {**sense_groups, **filter_groups}))
    decks = {
        "sense": None,
        "filter": filter_deck(header_path, probed_path, netlist, filter_groups),
        "channel": channel_deck(loads),
    }
    def sense_run():
        simulate(folder, "sense_nodes", sense_deck(header_path, probed_path, netlist, sense_groups))
        found = nodesets(os.path.join(folder, "nodes.txt"))
        decks["sense"] = sense_deck(header_path, probed_path, netlist, sense_groups, found)
        return simulate(folder, "sense", decks["sense"])

    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(sense_run if name == "sense" else simulate, *(
            () if name == "sense" else (folder, name, text))) for name, text in decks.items()}
        logs = {name: future.result() for name, future in futures.items()}
    values = {}
    for name, text in decks.items():
        control = text.split(".control", 1)[1].splitlines()
        values[name] = read_values(logs[name], printed_keys(control), name)

    sweeps = {(label(common), which): read_sweep(os.path.join(folder, f"sens_{label(common)}_{which}.txt"), sense_groups)
              for common in ROW_COMMON_MODES for which in "ab"}
    sense, sense_measured, sense_mismatch = sense_parameters(
        values["sense"], sweeps, sense_groups, slopes, resistor, (n_g, n_r, unit_size))
    sense["tracking"] = tracking_table(os.path.join(folder, "sense_tracking.txt"))
    filter_sweep = read_sweep(os.path.join(folder, "fsens.txt"), filter_groups)
    filt, filter_measured, filter_mismatch = filter_parameters(values["filter"], filter_sweep, filter_groups, slopes)
    filt["tracking"] = tracking_table(os.path.join(folder, "filter_tracking.txt"))
    filt["x_impedance"], filt["copy"] = port_table(os.path.join(folder, "filter_port.txt"))
    filt["cf_admittance"] = admittance_table(os.path.join(folder, "filter_tracking.txt"))
    passives = {"r": values["sense"]["r"], "r_g": values["sense"]["rg"], "c_array": values["filter"]["carray"],
                "c_r": values["sense"]["cr"], "c_load": LOAD}
    table = {
        "generator": "python3 -m model.bench, run by signoff sim or signoff run",
        "corner": os.environ.get("SIGNOFF_CORNER", "not given"),
        "extracted": extracted_cells(netlist_text),
        "passives": passives, "sense": sense, "filter": filt,
        "measured": {"sense": sense_measured, "filter": filter_measured},
        "mismatch": {"sense": sense_mismatch, "filter": filter_mismatch,
                     "method": "kit threshold mismatch slopes with each MOS's sensitivity at the block's operating point"},
    }
    channel_values = values["channel"]
    simulated = {}
    for common in ROW_COMMON_MODES:
        c = label(common)
        simulated[common] = chord(channel_values[f"cout_{c}_a"], channel_values[f"cout_{c}_b"],
                                  channel_values[f"cin_{c}_a"], channel_values[f"cin_{c}_b"])
    table["channel"] = {"gain": {f"{common:g}": gain for common, gain in simulated.items()},
                        "f3db_hz": {f"{load:g}": channel_values[f"f3db_{index}"] for index, load in enumerate(loads)}}
    with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
        json.dump(table, handle, indent=1)

    report(table, simulated, loads, channel_values)
    return 0


def report(table, simulated, loads, channel_values):
    errors, gains = [], []
    for common in ROW_COMMON_MODES:
        channel = dvcc.channel_at(table, common)
        gain = dvcc.dc_gain(channel)
        gains.append(gain)
        errors.append(100 * abs(gain - simulated[common]) / simulated[common])
        c = label(common)
        print(f"model_gain_{c}_vv = {gain:.5f}")
        print(f"channel_gain_{c}_vv = {simulated[common]:.5f}")
        lost = dvcc.gain_errors(channel)
        print(f"gain terms at {common:g} V (% of R/R_G): " + ", ".join(f"{name} {100 * value:+.4f}"
                                                                      for name, value in lost.items()))
        mean, sigma = dvcc.offset(channel)
        print(f"offset_mean_{c}_mv = {1e3 * mean:.4f}")
        print(f"offset_sigma_{c}_mv = {1e3 * sigma:.4f}")
        print(f"offset_bound_{c}_mv = {1e3 * dvcc.offset_bound(channel):.4f}")
        print(f"gain_sigma_{c}_pct = {100 * channel.gain_sigma:.4f}")
    print(f"gain_error_pct = {max(errors):.4f}")
    print(f"gain_vv = {max(gains, key=lambda gain: abs(gain - 8)):.5f}")

    base = dvcc.channel_at(table, ROW_COMMON_MODES[0])
    for index, load in enumerate(loads):
        model_cutoff = dvcc.cutoff(dvcc.channel_at(table, ROW_COMMON_MODES[0], c_load=load))
        f3db = channel_values[f"f3db_{index}"]
        suffix = "" if load == LOAD else f"_{load * 1e12:g}pf"
        print(f"cutoff{suffix}_mhz = {model_cutoff / 1e6:.4f}")
        print(f"f3db{suffix}_mhz = {f3db / 1e6:.4f}")
        print(f"cutoff_error{suffix}_pct = {100 * abs(model_cutoff - f3db) / f3db:.3f}")
    print(f"ideal_cutoff_mhz = {dvcc.ideal_cutoff(base) / 1e6:.4f}")
    print(f"c_eff_pf = {dvcc.c_eff(base) * 1e12:.4f}")
    print(f"noise_uv = {1e6 * dvcc.input_noise(base):.3f}")
    sense, filt = table["sense"], table["filter"]
    for common in ROW_COMMON_MODES:
        key, c = f"{common:g}", label(common)
        print(f"r_z_{c}_mohm = {1 / sense['g_z'][key] / 1e6:.4f}" if sense["g_z"][key] > 0
              else f"r_z_{c}_mohm = inf")
        print(f"r_x_{c}_ohm = {sense['r_x'][key]:.4f}")
        print(f"beta_{c} = {sense['beta'][key]:.6f}")
    for common in COMMON_MODES:
        print(f"alpha_{label(common)} = {sense['alpha'][f'{common:g}']:.6f}")
    print(f"sense: tracking bandwidth {base.sense.tracking_bandwidth() / 1e6:.3f} MHz, C_Z {sense['c_z'] * 1e15:.1f} fF, "
          f"C_Y {sense['c_y'] * 1e15:.1f} fF, noise {sense['noise_white'] * 1e9:.2f} nV/rtHz with its corner at "
          f"{sense['noise_corner'] / 1e3:.1f} kHz")
    print(f"filter: alpha {filt['alpha']:.6f}, beta {filt['beta']:.6f}, R_X {filt['r_x']:.3f} Ohm, "
          f"R_Z {1 / filt['g_z'] / 1e6 if filt['g_z'] > 0 else float('inf'):.3f} MOhm, "
          f"C_Z {filt['c_z'] * 1e15:.1f} fF, C_Y {filt['c_y'] * 1e15:.1f} fF, "
          f"Z- offset {filt['z_offset'] * 1e9:.3f} nA (sigma {filt['offset_sigma'] * 1e9:.2f} nA), "
          f"tracking bandwidth {base.filter.tracking_bandwidth() / 1e6:.2f} MHz")
    passives = table["passives"]
    print(f"passives: R {passives['r']:.2f} Ohm, R_G {passives['r_g']:.3f} Ohm, array "
          f"{passives['c_array'] * 1e12:.4f} pF, R string at OUT {passives['c_r'] * 1e15:.1f} fF")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, dvcc.ModelError, headroom.HeadroomError, measure.MeasureError, OSError) as error:
        print(f"model: no figure: {error}", file=sys.stderr)
        sys.exit(1)
