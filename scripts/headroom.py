import collections
import csv
import os
import re
import subprocess
import sys

TOP = "ip/ironshunt.spice"
DRIVE = "benches/drive.spice"
DVCCS = ("ironshunt_dvcc_sense", "ironshunt_dvcc_filter")
SENSE, SENSE_DVCC, FILTER_DVCC = "ironshunt_sense", *DVCCS
SCHEMATIC = ("ip/ironshunt_dvcc_sense.spice", "ip/ironshunt_sense.spice")
BIAS = "ironshunt_bias"
SUPPLIES = ("vdd", "vss")
CONDITIONS = [(0.8, 0.0), (0.8, 0.0375), (1.1, 0.0), (1.1, 0.0375)]
LIVE_CURRENT = 1e-6
QUANTITIES = ("vds", "vdsat", "id")
KIT_MOS = re.compile(r"sky130_fd_pr__[np]fet\w*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                     r"no such vector|unable to open|undefined parameter|too (few|many) parameters",
                     re.I | re.M)

# devices meant for triode or off, left out of the margin
EXEMPT = {
    ("ironshunt_dvcc_sense", "xmla"): "triode on purpose, it sets the source-drain voltage of the mirror",
    ("ironshunt_dvcc_sense", "xmcc"): "gate capacitor behind the lead resistor on pg, drain and source on VDD",
}


Device = collections.namedtuple("Device", "name cell instance path finger", defaults=(None,))
Netlist = collections.namedtuple("Netlist", "subcircuits parameters")
Target = collections.namedtuple("Target", "dvcc instance model gate body ends length")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class HeadroomError(Exception):
    """The bench cannot give a margin."""


def logical_lines(text):
    """SPICE lines with comments dropped, continuations joined and everything in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise HeadroomError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_netlist(text):
    """The subcircuits of the text, and the name=value pairs of each instance keyed by (subcircuit, instance)."""
    found, parameters, current = {}, {}, None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise HeadroomError(f"subcircuit {current} holds another")
            if len(fields) < 2:
                raise HeadroomError(f"a .subckt line names nothing: {line}")
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
            found[current] = (ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise HeadroomError("an .ends line closes no subcircuit")
            current = None
        elif current is not None and fields[0][0] in "xm":
            words = [field for field in fields[1:] if "=" not in field and field != "params:"]
            if len(words) < 2:
                raise HeadroomError(f"{fields[0]} in {current} has no model")
            found[current][1].append((fields[0], words[:-1], words[-1]))
            parameters[(current, fields[0])] = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    if current is not None:
        raise HeadroomError(f"subcircuit {current} has no .ends")
    return Netlist(found, parameters)


def parse_subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every subcircuit in the text."""
    return read_netlist(text).subcircuits


def number(value):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", value)
    if not match:
        raise HeadroomError(f"{value} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def length(netlist, cell, instance):
    value = netlist.parameters.get((cell, instance), {}).get("l")
    if value is None:
        raise HeadroomError(f"{instance} in {cell} gives no l")
    return number(value)


def terminals(cell, instance, nodes):
    """Drain, gate, source and body of a MOS."""
    if len(nodes) != 4:
        raise HeadroomError(f"{instance} in {cell} has {len(nodes)} nodes, not drain, gate, source and body")
    return nodes


def is_mos(instance, model):
    return bool(KIT_MOS.match(model)) or instance.startswith("m")


def device_name(path, instance, model):
    """The name under which ngspice keeps a MOS instance at this hierarchical path."""
    if instance.startswith("m"):
        return f"m.{path}.{instance}" if path else instance
    return f"m.{path}.{instance}.m{model}" if path else f"m.{instance}.m{model}"


def placements(subcircuits, instances, wanted, path=""):
    """(path, subcircuit) of every instance of a wanted subcircuit below these instances."""
    found = []
    for instance, _, model in instances:
        where = f"{path}.{instance}" if path else instance
        if model in wanted:
            found.append((where, model))
        elif model in subcircuits:
            found += placements(subcircuits, subcircuits[model][1], wanted, where)
    return found


def devices(subcircuits, instances, cells=DVCCS):
    """A Device for every MOS in each DVCC placed below these instances."""
    found = []
    for name in cells:
        if name not in subcircuits:
            raise HeadroomError(f"the netlist defines no subcircuit {name}")
    for path, name in placements(subcircuits, instances, cells):
        for instance, _, model in subcircuits[name][1]:
            if is_mos(instance, model):
                found.append(Device(device_name(path, instance, model), name, instance, path))
    for name in cells:
        if not any(device.cell == name for device in found):
            raise HeadroomError(f"the channel holds no MOS of {name}")
    return found


def read_schematic():
    text = ""
    for path in SCHEMATIC:
        with open(path) as handle:
            text += handle.read() + "\n"
    return read_netlist(text)


def targets(schematic):
    """A Target for every MOS of the sense DVCC, its nets named as the extraction of the sense cell names them."""
    subcircuits = schematic.subcircuits
    for name in (SENSE, SENSE_DVCC):
        if name not in subcircuits:
            raise HeadroomError(f"the schematic defines no subcircuit {name}")
    ports, elements = subcircuits[SENSE_DVCC]
    placed = [(instance, nodes) for instance, nodes, model in subcircuits[SENSE][1] if model == SENSE_DVCC]
    if not placed:
        raise HeadroomError(f"the schematic of {SENSE} places no {SENSE_DVCC}")
    found = []
    for dvcc, connections in placed:
        if len(connections) != len(ports):
            raise HeadroomError(f"{dvcc} wires {len(connections)} nodes to {SENSE_DVCC}'s {len(ports)} ports")
        nets = dict(zip(ports, connections))
        for instance, nodes, model in elements:
            if not is_mos(instance, model):
                continue
            drain, gate, source, body = (nets.get(node, f"{dvcc}_{node}")
                                         for node in terminals(SENSE_DVCC, instance, nodes))
            found.append(Target(dvcc, instance, model, gate, body, frozenset((drain, source)),
                                length(schematic, SENSE_DVCC, instance)))
    return found


def fingers(netlist, instances, schematic):
    """A Device for every MOS of the flat sense cell, named by the schematic MOS it is a finger of.

    Returns the devices and the layout dummies (drain, source and gate on one net), which are left out.
    """
    subcircuits = netlist.subcircuits
    for instance, _, model in subcircuits[SENSE][1]:
        if model in subcircuits:
            raise HeadroomError(f"{SENSE} is not flat, its {instance} places {model}")
    paths = [path for path, _ in placements(subcircuits, instances, (SENSE,))]
    if not paths:
        raise HeadroomError(f"the channel holds no {SENSE}")
    wanted = targets(schematic)
    found, dummies, mapped = [], [], set()
    for instance, nodes, model in subcircuits[SENSE][1]:
        if not is_mos(instance, model):
            continue
        drain, gate, source, body = terminals(SENSE, instance, nodes)
        if drain == source == gate:
            dummies.append(instance)
            continue
        size = length(netlist, SENSE, instance)
        matches = [target for target in wanted if target.model == model and target.gate == gate
                   and target.body == body and target.ends == {drain, source}
                   and abs(size - target.length) <= 0.01 * target.length]
        if not matches:
            raise HeadroomError(f"{instance} of {SENSE} ({model} l {size:g}, drain {drain}, gate {gate}, "
                                f"source {source}, body {body}) is a finger of no MOS of {SENSE_DVCC}")
        if len(matches) > 1:
            raise HeadroomError(f"{instance} of {SENSE} fits both {matches[0].instance} and {matches[1].instance} "
                                f"of {SENSE_DVCC}, which share model, length and nets")
        target = matches[0]
        mapped.add(target)
        found += [Device(device_name(path, instance, model), SENSE_DVCC, target.instance,
                         f"{path}.{target.dvcc}", instance) for path in paths]
    if missing := [f"{target.dvcc}.{target.instance}" for target in wanted if target not in mapped]:
        raise HeadroomError(f"the extracted {SENSE} holds no finger of {', '.join(missing)} of {SENSE_DVCC}")
    return found, dummies


def channel_devices(netlist, instances, schematic=None):
    """The devices to judge and the layout dummies left out, from a schematic or an extracted sense cell."""
    subcircuits = netlist.subcircuits
    if (SENSE_DVCC in subcircuits or SENSE not in subcircuits
            or any(model == SENSE_DVCC for _, _, model in subcircuits[SENSE][1])):
        return devices(subcircuits, instances), []
    found, dummies = fingers(netlist, instances, schematic or read_schematic())
    return found + devices(subcircuits, instances, (FILTER_DVCC,)), dummies


def exempt_devices(found, exempt=None):
    """The devices that the table leaves out, and the table's entries that name no device."""
    exempt = EXEMPT if exempt is None else exempt
    present = {(device.cell, device.instance) for device in found}
    stale = sorted(set(exempt) - present)
    return {device.name for device in found if (device.cell, device.instance) in exempt}, stale


def channel(top_text, bias_ports):
    """The top cell's instances at the deck's top level, each bias output through a 0 V meter.

    Returns the lines, the names of the meters and the instances as (name, nodes, model).
    """
    subcircuits = parse_subcircuits(top_text)
    if len(subcircuits) != 1:
        raise HeadroomError(f"{TOP} must hold the top subcircuit alone")
    ports, instances = next(iter(subcircuits.values()))
    nodes = dict(zip(ports, ["vdd", "0", "inp", "inn", "ref", "out"]))
    if list(nodes) != ["vdd", "vss", "inp", "inn", "ref", "out"]:
        raise HeadroomError(f"the top cell's ports are {' '.join(ports)}, not VDD VSS INP INN REF OUT")
    lines, meters, placed = [], [], []
    for instance, connections, model in instances:
        wired = [nodes.get(node, node) for node in connections]
        if model == BIAS:
            if len(wired) != len(bias_ports):
                raise HeadroomError(f"{instance} wires {len(wired)} nodes to {BIAS}'s {len(bias_ports)} ports")
            for index, (port, node) in enumerate(zip(bias_ports, wired)):
                if port in SUPPLIES:
                    continue
                meters.append(f"vmeter_{port}")
                lines.append(f"vmeter_{port} bias_{port} {node} 0")
                wired[index] = f"bias_{port}"
        lines.append(" ".join([instance, *wired, model]))
        placed.append((instance, wired, model))
    if not meters:
        raise HeadroomError(f"the top cell has no {BIAS} with outputs to meter")
    return lines, meters, placed


def deck(header, netlist, drive, channel_lines, requests):
    lines = ["* ironshunt headroom of the DVCC devices", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{drive}"', *channel_lines, "vsupply vdd 0 {vdd}", ".param vcm=0.8 vs=0",
             ".control", "set num_threads=1"]
    for index, (common, shunt) in enumerate(CONDITIONS):
        lines += [f"alter vcommon dc = {common}", f"alter vplus dc = {shunt / 2}",
                  f"alter vminus dc = {shunt / 2}", "op", f"echo condition {index}",
                  *(f"print {request}" for request in requests)]
    return "\n".join(lines + [".endc", ".end", ""])


def requests_of(names, meters):
    return [f"i({meter})" for meter in meters] + [f"@{name}[{quantity}]" for name in names
                                                  for quantity in QUANTITIES]


def read_prints(log, requests):
    """[{request: value}] for each condition, refusing a value that is missing, repeated or not a number."""
    wanted = {request.lower() for request in requests}
    found, current = [], None
    for line in log.splitlines():
        if match := re.fullmatch(r"condition (\d+)", line.strip()):
            if int(match[1]) != len(found):
                raise HeadroomError(f"condition {match[1]} came out of order")
            current = {}
            found.append(current)
            continue
        match = re.fullmatch(r"\s*(\S+)\s+=\s+(\S+)\s*", line)
        if current is None or not match or match[1].lower() not in wanted:
            continue
        if match[1].lower() in current:
            raise HeadroomError(f"{match[1]} was printed twice at one condition")
        try:
            value = float(match[2])
        except ValueError:
            raise HeadroomError(f"{match[1]} is not a number: {match[2]}") from None
        if value != value or abs(value) == float("inf"):
            raise HeadroomError(f"{match[1]} is not finite")
        current[match[1].lower()] = value
    if len(found) != len(CONDITIONS):
        raise HeadroomError(f"the log holds {len(found)} of {len(CONDITIONS)} conditions")
    for index, values in enumerate(found):
        if missing := sorted(wanted - values.keys()):
            raise HeadroomError(f"condition {index} lacks {missing[0]} and {len(missing) - 1} more")
    return found


def describe(index):
    common, shunt = CONDITIONS[index]
    return f"{common:g} V common mode and {shunt * 1e3:g} mV across the shunt"


def check_live(values, meters):
    for index, found in enumerate(values):
        for meter in meters:
            current = found[f"i({meter})"]
            if current < LIVE_CURRENT:
                raise HeadroomError(f"the bias output {meter[len('vmeter_'):]} carries {current * 1e6:.3g} uA "
                                    f"at {describe(index)}, so the operating point is not a live one")


def margins(values, found, left_out):
    """(margin in volts, place, condition index, vds, vdsat, id) of every device that must saturate."""
    rows = []
    for index, condition in enumerate(values):
        for device in found:
            if device.name in left_out:
                continue
            vds, vdsat = condition[f"@{device.name}[vds]"], condition[f"@{device.name}[vdsat]"]
            current = condition[f"@{device.name}[id]"]
            place = f"{device.path}.{device.instance} of {device.cell}"
            if device.finger:
                place += f" (finger {device.finger})"
            rows.append((abs(vds) - abs(vdsat), place, index, vds, vdsat, current))
    if not rows:
        raise HeadroomError("no device is left to judge")
    return rows


def simulate(folder, text, name="headroom"):
    """Runs the deck as NAME.sp in the folder, keeps NAME.log, and refuses a failed run."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    try:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                              timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise HeadroomError(f"ngspice did not finish {name}.sp: {error}") from None
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0:
        raise HeadroomError(f"ngspice exited with {done.returncode}; see {name}.log")
    if failure := FAILURE.search(log):
        raise HeadroomError(f"ngspice reported a failure ({failure[0].strip()}); see {name}.log")
    if "transient op" in log.lower():
        print(f"{name}: an operating point converged only by the transient fallback", file=sys.stderr)
    return log


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise HeadroomError(f"${name} is not set; run the bench through signoff")
    return value


def main():
    folder = environment("SIGNOFF_DIR")
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    with open(netlist) as handle:
        parsed = read_netlist(handle.read())
    subcircuits = parsed.subcircuits
    with open(TOP) as handle:
        top_text = handle.read()
    if BIAS not in subcircuits:
        raise HeadroomError(f"the netlist defines no subcircuit {BIAS}")
    channel_lines, meters, placed = channel(top_text, subcircuits[BIAS][0])
    found, dummies = channel_devices(parsed, placed)
    left_out, stale = exempt_devices(found)
    for cell, instance in stale:
        print(f"headroom: the exempt table names {cell} {instance}, which the cells no longer hold",
              file=sys.stderr)
    requests = requests_of([device.name for device in found], meters)
    log = simulate(folder, deck(header, netlist, os.path.abspath(DRIVE), channel_lines, requests))
    values = read_prints(log, requests)
    check_live(values, meters)
    rows = margins(values, found, left_out)

    with open(os.path.join(folder, "headroom.csv"), "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["device", "common_mode_v", "shunt_mv", "id_ua", "vds_v", "vdsat_v", "margin_mv"])
        for margin, place, index, vds, vdsat, current in sorted(rows):
            common, shunt = CONDITIONS[index]
            table.writerow([place, common, shunt * 1e3, f"{current * 1e6:.4g}", f"{vds:.6g}",
                            f"{vdsat:.6g}", f"{margin * 1e3:.3f}"])

    margin, place, index, vds, vdsat, _ = min(rows)
    print(f"headroom_mv = {margin * 1e3:.2f}")
    left = [f"{cell} {instance}" for cell, instance in sorted(EXEMPT) if (cell, instance) not in stale]
    if dummies:
        left.append(f"{len(dummies)} layout {'dummy' if len(dummies) == 1 else 'dummies'} of {SENSE}")
    print("left out as meant for triode or off: " + ", ".join(left))
    print(f"least headroom: {place} at {describe(index)} "
          f"({os.environ.get('SIGNOFF_CORNER', 'corner not given')}), vds {vds:.4f} V, vdsat {vdsat:.4f} V")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (HeadroomError, OSError) as error:
        print(f"headroom: no figure: {error}", file=sys.stderr)
        sys.exit(1)
