import glob
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
KIT_DEVICES = {
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__res_high_po", "sky130_fd_pr__res_high_po_0p35",
    "sky130_fd_pr__res_high_po_1p41", "sky130_fd_pr__res_high_po_5p73",
    "sky130_fd_pr__cap_mim_m3_1",
}
MOS = {name for name in KIT_DEVICES if "fet" in name}
WIRE_LIMIT = 100e-15


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a value: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    return float(match.group(1)) * scale[match.group(2).lower()[:1]]


def problems(text):
    """What keeps a cell file from being kit devices and estimated wire capacitors."""
    found = []
    defined = set(re.findall(r"^\.subckt\s+(\S+)", text, flags=re.M | re.I))
    for line in logical_lines(text):
        fields = line.split()
        name = fields[0].lower()
        if name.startswith("."):
            if name not in (".subckt", ".ends", ".include"):
                found.append(f"control line {fields[0]}")
            continue
        if name.startswith("c"):
            if len(fields) != 4 or value(fields[3]) > WIRE_LIMIT:
                found.append(f"{fields[0]} is more than a wire estimate")
            continue
        if not name.startswith("x"):
            found.append(f"{fields[0]} is not a kit device or a subcircuit")
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        model = nodes[-1]
        if model in MOS:
            missing = {"ad", "as", "pd", "ps", "w", "l"} - parameters.keys()
            if missing:
                found.append(f"{fields[0]} lacks {' '.join(sorted(missing))}")
        elif model in KIT_DEVICES:
            pass
        elif model in defined or model.startswith("ironshunt_"):
            if "m" in parameters:
                found.append(f"{fields[0]} puts m= on a subcircuit of its own")
        else:
            found.append(f"{fields[0]} uses {model}, which is no kit device of this project")
    return found


def cell_text(path):
    text = open(path).read()
    for include in re.findall(r"^\.include\s+(\S+)", text, flags=re.M | re.I):
        text += "\n" + open(os.path.join(ROOT, include)).read()
    return text


@pytest.mark.parametrize("path", sorted(glob.glob(os.path.join(ROOT, "ip", "*.spice"))),
                         ids=os.path.basename)
def test_cells_are_kit_devices_and_wire_estimates(path):
    assert problems(cell_text(path)) == []


# a drawn cell takes its wire capacitance from the extraction, and LVS refuses ideal elements
WIRE_ESTIMATE = re.compile(r"^c\S+\s+\S+\s+\S+\s+[0-9.]+f", flags=re.M | re.I)
DRAWN = ("ironshunt_dvcc_sense", "ironshunt_sense")


def test_every_schematic_cell_has_wire_estimates():
    for name in ("ironshunt_bias", "ironshunt_dvcc_filter", "ironshunt_filter"):
        text = open(os.path.join(ROOT, "ip", f"{name}.spice")).read()
        assert WIRE_ESTIMATE.search(text), name


def test_drawn_cells_hold_no_ideal_elements():
    for name in DRAWN:
        text = open(os.path.join(ROOT, "ip", f"{name}.spice")).read()
        assert not re.search(r"^[cler]\S*\s", text, flags=re.M | re.I), name


@pytest.mark.parametrize("line, complaint", [
    ("e1 a 0 b 0 10", "not a kit device"),
    ("xm1 d g s b nokit__nfet w=1 l=1 ad=1 as=1 pd=1 ps=1", "no kit device"),
    ("xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1", "lacks ad as pd ps"),
    ("xa a b ironshunt_dvcc_sense m=2", "m= on a subcircuit"),
    ("c1 a 0 2p", "more than a wire estimate"),
])
def test_checker_finds_each_slip(line, complaint):
    found = problems(f".subckt probe a b\n{line}\n.ends probe\n")
    assert len(found) == 1 and complaint in found[0]


def test_checker_passes_a_clean_cell():
    text = (".subckt probe a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29\n"
            "+ pd=2.58 ps=2.58 $ unit\nc1 a 0 20f\n.ends probe\n")
    assert problems(text) == []


def geometry(text, instance):
    """Model and drawn size of one device, as a tuple that equal devices share."""
    for line in logical_lines(text):
        fields = line.split()
        if fields[0].lower() == instance:
            nodes = [field for field in fields[1:] if "=" not in field]
            parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
            return (nodes[-1],) + tuple(parameters.get(key, "1") for key in ("w", "l", "nf"))
    raise AssertionError(f"{instance} is not in the cell")


# each current copy is drawn exactly as the device whose current it copies
COPIES = [
    ("ironshunt_dvcc_sense", "xmp", "xmpz"),
    ("ironshunt_dvcc_sense", "xmpc", "xmpzc"),
    ("ironshunt_dvcc_sense", "xmn", "xmnz"),
    ("ironshunt_dvcc_sense", "xmnc", "xmnzc"),
    ("ironshunt_dvcc_filter", "xmp", "xmpc"),
    ("ironshunt_dvcc_filter", "xmpk", "xmpck"),
    ("ironshunt_dvcc_filter", "xmn", "xmnc"),
    ("ironshunt_dvcc_filter", "xmnk", "xmnck"),
]


@pytest.mark.parametrize("cell, device, copy", COPIES, ids=lambda item: str(item))
def test_copies_are_drawn_equal(cell, device, copy):
    text = open(os.path.join(ROOT, "ip", f"{cell}.spice")).read()
    assert geometry(text, device) == geometry(text, copy)


def test_geometry_tells_a_wider_copy():
    text = (".subckt probe a b\nxa a b 0 0 sky130_fd_pr__pfet_01v8_lvt w=186 l=6.45 nf=6 ad=1 as=1 pd=1 ps=1\n"
            "xb a b 0 0 sky130_fd_pr__pfet_01v8_lvt w=187.2 l=6.45 nf=6 ad=1 as=1 pd=1 ps=1\n.ends probe\n")
    assert geometry(text, "xa") != geometry(text, "xb")
    with pytest.raises(AssertionError):
        geometry(text, "xc")


def resistor_units(text):
    return {(geometry_of[1], geometry_of[2]) for geometry_of in
            (geometry(text, line.split()[0].lower()) for line in logical_lines(text)
             if "res_high_po" in line)}


# the block benches copy the channel's passives, so they must follow the cells
def test_block_benches_use_the_cells_resistor_units_and_mim_count():
    sense = open(os.path.join(ROOT, "ip", "ironshunt_sense.spice")).read()
    units = resistor_units(sense)
    assert len(units) == 1
    for bench in ("passives.sp", "filter_fixture.spice"):
        assert resistor_units(open(os.path.join(ROOT, "benches", "blocks", bench)).read()) == units, bench
    cell = open(os.path.join(ROOT, "ip", "ironshunt_filter.spice")).read()
    count = len(re.findall(r"^xc\d+ CF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20", cell, flags=re.M))
    passives = open(os.path.join(ROOT, "benches", "blocks", "passives.sp")).read()
    assert count > 0
    assert re.search(r"^\.param units=(\d+)", passives, flags=re.M)[1] == str(count)
