import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import headroom  # noqa: E402

CELL_FILES = ["ironshunt_bias", "ironshunt_dvcc_sense", "ironshunt_sense", "ironshunt_dvcc_filter",
              "ironshunt_filter"]


def cells_text():
    return "\n".join(open(os.path.join(ROOT, "ip", f"{name}.spice")).read() for name in CELL_FILES)


def top_text():
    return open(os.path.join(ROOT, headroom.TOP)).read()


# netlist

def test_parse_joins_continuations_and_drops_comments():
    text = (".SUBCKT Cell A B\n* a comment line\nXM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 $ unit\n"
            "+ ad=0.29 as=0.29\nxm2 a\n+ b vss vss sky130_fd_pr__pfet_01v8_lvt ; trailing\nr1 a b 1k\n.ENDS Cell\n")
    ports, instances = headroom.parse_subcircuits(text)["cell"]
    assert ports == ["a", "b"]
    assert instances == [("xm1", ["a", "b", "vss", "vss"], "sky130_fd_pr__nfet_01v8"),
                         ("xm2", ["a", "b", "vss", "vss"], "sky130_fd_pr__pfet_01v8_lvt")]


@pytest.mark.parametrize("text", [".subckt cell a\nxm1 a b c d sky130_fd_pr__nfet_01v8\n",
                                  ".subckt cell a\n.subckt inner b\n.ends\n.ends\n",
                                  "+ a b\n", ".ends\n"])
def test_parse_refuses_a_broken_netlist(text):
    with pytest.raises(headroom.HeadroomError):
        headroom.parse_subcircuits(text)


NESTED = """
.subckt ironshunt_dvcc_sense vdd vss y
xm1 y y vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
m2 y y vdd vdd pmodel w=1 l=1
r1 y vss 1k
.ends
.subckt ironshunt_dvcc_filter vdd vss y
xm3 y y vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt wrapper vdd vss y
xinner vdd vss y ironshunt_dvcc_sense
.ends
"""


def test_devices_follow_the_hierarchy_to_ngspice_names():
    subcircuits = headroom.parse_subcircuits(NESTED)
    placed = [("xa", ["vdd", "0", "y"], "wrapper"), ("xb", ["vdd", "0", "y"], "ironshunt_dvcc_filter"),
              ("xc", ["vdd", "0", "y"], "ironshunt_dvcc_sense")]
    names = [device.name for device in headroom.devices(subcircuits, placed)]
    assert sorted(names) == sorted(["m.xa.xinner.xm1.msky130_fd_pr__nfet_01v8_lvt", "m.xa.xinner.m2",
                                    "m.xc.xm1.msky130_fd_pr__nfet_01v8_lvt", "m.xc.m2",
                                    "m.xb.xm3.msky130_fd_pr__nfet_01v8"])


def test_devices_need_both_dvccs():
    subcircuits = headroom.parse_subcircuits(NESTED)
    with pytest.raises(headroom.HeadroomError):
        headroom.devices(subcircuits, [("xa", ["vdd", "0", "y"], "wrapper")])


def test_every_mos_of_the_present_dvccs_is_found():
    found = present_devices()
    for name in headroom.DVCCS:
        text = open(os.path.join(ROOT, "ip", f"{name}.spice")).read()
        lines = re.findall(r"(?im)^x\S*\s.*\ssky130_fd_pr__[np]fet\w*\s", text)
        assert lines
        assert len([device for device in found if device.cell == name]) == len(lines)
    for device in found:
        assert re.fullmatch(rf"m\.{re.escape(device.path)}\.{device.instance}\.msky130_fd_pr__[np]fet\w*",
                            device.name)


def test_channel_meters_each_bias_output():
    top = (".subckt ironshunt VDD VSS INP INN REF OUT\nxb VDD VSS ib_a ib_b ironshunt_bias\n"
           "xs VDD VSS INP INN REF OUT ib_a ironshunt_sense\n.ends\n")
    lines, meters, placed = headroom.channel(top, ["vdd", "vss", "ib_sense", "ib_filter"])
    assert meters == ["vmeter_ib_sense", "vmeter_ib_filter"]
    assert "vmeter_ib_sense bias_ib_sense ib_a 0" in lines
    assert "xb vdd 0 bias_ib_sense bias_ib_filter ironshunt_bias" in lines
    assert "xs vdd 0 inp inn ref out ib_a ironshunt_sense" in lines
    assert [instance for instance, _, _ in placed] == ["xb", "xs"]


def test_channel_refuses_other_top_ports():
    top = ".subckt ironshunt VDD VSS INP INN OUT REF\nxb VDD VSS a b ironshunt_bias\n.ends\n"
    with pytest.raises(headroom.HeadroomError):
        headroom.channel(top, ["vdd", "vss", "ib_sense", "ib_filter"])


def test_exempt_table_leaves_out_its_devices_and_reports_stale_entries():
    found = [headroom.Device("m.xs.xmla.mp", "ironshunt_dvcc_sense", "xmla", "xs"),
             headroom.Device("m.xs.xmp.mp", "ironshunt_dvcc_sense", "xmp", "xs")]
    exempt = {("ironshunt_dvcc_sense", "xmla"): "triode", ("ironshunt_dvcc_filter", "xgone"): "removed"}
    left_out, stale = headroom.exempt_devices(found, exempt)
    assert left_out == {"m.xs.xmla.mp"}
    assert stale == [("ironshunt_dvcc_filter", "xgone")]


def test_exempt_table_has_reasons():
    assert all(len(reason.split()) >= 3 for reason in headroom.EXEMPT.values())


# extracted sense cell

SCHEMATIC_SENSE = """
.subckt ironshunt_dvcc_sense VDD VSS Y X IBIAS
xma X Y t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2
xmb t IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
xmc X n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=3
xmd n n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xcc X t sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt ironshunt_sense VDD VSS INP OUT IBIAS
xdvcc VDD VSS INP OUT IBIAS ironshunt_dvcc_sense
xr OUT VSS VSS sky130_fd_pr__res_high_po w=5.73 l=42.86
.ends
"""

FILTER_DVCC = """
.subckt ironshunt_dvcc_filter VDD VSS Y IBIAS
xm3 Y Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""

EXTRACTED = [
    "X0 xdvcc_t INP OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=2",
    "X1 OUT INP xdvcc_t VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=2.01",
    "X2 xdvcc_t IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=4",
    "X3 OUT xdvcc_n VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=1",
    "X4 VDD xdvcc_n OUT VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=1",
    "X5 OUT xdvcc_n VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=1",
    "X6 xdvcc_n xdvcc_n VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=1",
    "X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=0 ps=0 w=2 l=2",
    "X8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=0 ps=0 w=2 l=1",
    "X9 OUT xdvcc_t sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
    "X10 OUT VSS VSS sky130_fd_pr__res_high_po_5p73 l=42.86",
]

PLACED = [("xsense", ["vdd", "0", "inp", "out", "ib_sense"], "ironshunt_sense"),
          ("xfilter", ["vdd", "0", "out", "ib_filter"], "ironshunt_dvcc_filter")]


def extracted(lines=EXTRACTED):
    body = "\n".join(lines)
    return (f"* ironshunt_sense, extracted by Magic\n.subckt ironshunt_sense VDD VSS INP OUT IBIAS\n{body}\n"
            f"Cw0 OUT VSS 1.5e-15\n.ends ironshunt_sense\n{FILTER_DVCC}")


def extracted_devices(lines=EXTRACTED, schematic=SCHEMATIC_SENSE):
    return headroom.channel_devices(headroom.read_netlist(extracted(lines)), PLACED,
                                    headroom.read_netlist(schematic))


def test_each_finger_takes_the_name_of_its_schematic_mos():
    found, dummies = extracted_devices()
    fingers = {device.finger: device for device in found if device.finger}
    assert {finger: device.instance for finger, device in fingers.items()} == {
        "x0": "xma", "x1": "xma", "x2": "xmb", "x3": "xmc", "x4": "xmc", "x5": "xmc", "x6": "xmd"}
    assert all(device.cell == "ironshunt_dvcc_sense" and device.path == "xsense.xdvcc"
               for device in fingers.values())
    assert fingers["x0"].name == "m.xsense.x0.msky130_fd_pr__nfet_01v8_lvt"
    assert fingers["x4"].name == "m.xsense.x4.msky130_fd_pr__pfet_01v8_lvt"
    assert [device.name for device in found if not device.finger] == ["m.xfilter.xm3.msky130_fd_pr__nfet_01v8"]
    assert dummies == ["x7", "x8"]


def test_the_margin_names_the_schematic_mos_and_its_finger():
    found, _ = extracted_devices()
    values = [{f"@{device.name}[{quantity}]": value for device in found
               for quantity, value in (("vds", 0.3), ("vdsat", 0.1), ("id", 1e-6))} for _ in headroom.CONDITIONS]
    places = {place for _, place, *_ in headroom.margins(values, found, set())}
    assert "xsense.xdvcc.xmc of ironshunt_dvcc_sense (finger x4)" in places
    assert "xfilter.xm3 of ironshunt_dvcc_filter" in places


def test_the_exempt_table_covers_every_finger():
    found, _ = extracted_devices()
    left_out, stale = headroom.exempt_devices(found, {("ironshunt_dvcc_sense", "xmc"): "triode on purpose"})
    assert left_out == {f"m.xsense.x{index}.msky130_fd_pr__pfet_01v8_lvt" for index in (3, 4, 5)}
    assert stale == []


@pytest.mark.parametrize("line", [
    "X11 OUT INP xdvcc_t VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2.05",
    "X11 OUT INP xdvcc_t VSS sky130_fd_pr__nfet_01v8 w=2 l=2",
    "X11 OUT IBIAS xdvcc_t VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2",
    "X11 OUT INP xdvcc_t xdvcc_t sky130_fd_pr__nfet_01v8_lvt w=2 l=2",
    "X11 OUT INP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2",
    "X11 xdvcc_t INP xdvcc_t VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2",
])
def test_a_finger_of_no_schematic_mos_is_refused(line):
    with pytest.raises(headroom.HeadroomError, match="x11 of ironshunt_sense"):
        extracted_devices(EXTRACTED + [line])


def test_a_schematic_mos_without_fingers_is_refused():
    with pytest.raises(headroom.HeadroomError, match="xdvcc.xmb"):
        extracted_devices([line for line in EXTRACTED if not line.startswith("X2 ")])


def test_schematic_mos_that_fingers_cannot_tell_apart_are_refused():
    twin = SCHEMATIC_SENSE.replace("xmd n n", "xme n n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1\nxmd n n")
    with pytest.raises(headroom.HeadroomError, match="fits both"):
        extracted_devices(schematic=twin)


def test_an_extracted_sense_cell_must_be_flat():
    lines = EXTRACTED + ["X12 VDD VSS OUT VSS ironshunt_dvcc_filter"]
    with pytest.raises(headroom.HeadroomError, match="not flat"):
        extracted_devices(lines)


def test_a_sense_cell_that_places_an_undefined_dvcc_is_refused_as_before():
    text = extracted(["xdvcc VDD VSS INP OUT IBIAS ironshunt_dvcc_sense"])
    with pytest.raises(headroom.HeadroomError, match="defines no subcircuit ironshunt_dvcc_sense"):
        headroom.channel_devices(headroom.read_netlist(text), PLACED, headroom.read_netlist(SCHEMATIC_SENSE))


def test_the_schematic_path_is_unchanged():
    netlist = headroom.read_netlist(SCHEMATIC_SENSE + FILTER_DVCC)
    found, dummies = headroom.channel_devices(netlist, PLACED, schematic=headroom.read_netlist(""))
    assert found == headroom.devices(netlist.subcircuits, PLACED)
    assert [device.name for device in found] == [
        "m.xsense.xdvcc.xma.msky130_fd_pr__nfet_01v8_lvt", "m.xsense.xdvcc.xmb.msky130_fd_pr__nfet_01v8",
        "m.xsense.xdvcc.xmc.msky130_fd_pr__pfet_01v8_lvt", "m.xsense.xdvcc.xmd.msky130_fd_pr__pfet_01v8_lvt",
        "m.xfilter.xm3.msky130_fd_pr__nfet_01v8"]
    assert all(device.finger is None for device in found)
    assert dummies == []


def test_every_mos_of_the_present_sense_schematic_takes_its_fingers():
    schematic = headroom.read_netlist("\n".join(open(os.path.join(ROOT, path)).read()
                                                for path in headroom.SCHEMATIC))
    subcircuits = schematic.subcircuits
    dvcc, connections = next((instance, nodes) for instance, nodes, model in subcircuits["ironshunt_sense"][1]
                             if model == "ironshunt_dvcc_sense")
    ports, elements = subcircuits["ironshunt_dvcc_sense"]
    nets = dict(zip(ports, connections))
    lines, expected = [], {}
    for instance, nodes, model in elements:
        if not headroom.is_mos(instance, model):
            continue
        drain, gate, source, body = (nets.get(node, f"{dvcc}_{node}") for node in nodes)
        size = schematic.parameters[("ironshunt_dvcc_sense", instance)]
        for index in range(int(size.get("nf", 1))):
            finger = f"x{len(lines)}"
            ends = (drain, source) if index % 2 else (source, drain)
            lines.append(f"{finger} {ends[0]} {gate} {ends[1]} {body} {model} w=1 l={size['l']}")
            expected[finger] = instance
    lines.append(f"x{len(lines)} vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1")
    top_ports = " ".join(subcircuits["ironshunt_sense"][0])
    text = f".subckt ironshunt_sense {top_ports}\n" + "\n".join(lines) + f"\n.ends\n{FILTER_DVCC}"
    found, dummies = headroom.channel_devices(headroom.read_netlist(text), PLACED, schematic)
    assert {device.finger: device.instance for device in found if device.finger} == expected
    assert dummies == [f"x{len(lines) - 1}"]


# operating points

REQUESTS = ["i(vmeter_ib)", "@m.a[vds]", "@m.a[vdsat]", "@m.a[id]"]


def log_of(conditions, skip=None, extra=""):
    lines = []
    for index, values in enumerate(conditions):
        lines.append(f"condition {index}")
        lines += [f"{name} = {value:.6e}" for name, value in zip(REQUESTS, values) if name != skip]
    return "\n".join(lines) + extra


def test_read_prints_takes_every_condition():
    conditions = [[1e-5, 0.3 + index, 0.1, 2e-6] for index in range(4)]
    values = headroom.read_prints(log_of(conditions), REQUESTS)
    assert [found["@m.a[vds]"] for found in values] == pytest.approx([0.3, 1.3, 2.3, 3.3])


@pytest.mark.parametrize("log", [
    log_of([[1e-5, 0.3, 0.1, 2e-6]] * 3),
    log_of([[1e-5, 0.3, 0.1, 2e-6]] * 4, skip="@m.a[vdsat]"),
    log_of([[1e-5, 0.3, 0.1, 2e-6]] * 4).replace("@m.a[vds] = 3.000000e-01", "@m.a[vds] = garbled", 1),
    log_of([[1e-5, 0.3, 0.1, 2e-6]] * 4).replace("@m.a[vds] = 3.000000e-01", "@m.a[vds] = nan", 1),
    log_of([[1e-5, 0.3, 0.1, 2e-6]] * 4, extra="\n@m.a[id] = 1e-6"),
    "",
])
def test_read_prints_refuses_a_short_or_garbled_log(log):
    with pytest.raises(headroom.HeadroomError):
        headroom.read_prints(log, REQUESTS)


def test_a_dead_bias_is_refused():
    values = [{"i(vmeter_ib)": 10e-6}, {"i(vmeter_ib)": 10e-6}, {"i(vmeter_ib)": 3e-9}, {"i(vmeter_ib)": 9e-6}]
    with pytest.raises(headroom.HeadroomError, match="not a live one"):
        headroom.check_live(values, ["vmeter_ib"])
    headroom.check_live(values[:2], ["vmeter_ib"])


# margins

def fake_simulation(worst, monkeypatch, bias_current=10e-6):
    """Replace ngspice by a log in which every device has 200 mV of margin but those in worst.

    worst maps (device name, condition index) to (vds, vdsat).
    """
    def simulate(folder, text):
        requests = list(dict.fromkeys(re.findall(r"(?m)^print (\S+)$", text)))
        lines = []
        for index in range(len(headroom.CONDITIONS)):
            lines.append(f"condition {index}")
            for request in requests:
                if request.startswith("i("):
                    lines.append(f"{request} = {bias_current:.6e}")
                    continue
                name, quantity = re.fullmatch(r"@(\S+)\[(\w+)\]", request).groups()
                vds, vdsat = worst.get((name, index), (0.35, 0.15))
                lines.append(f"{request} = {dict(vds=vds, vdsat=vdsat, id=5e-6)[quantity]:.6e}")
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(headroom, "simulate", simulate)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells_text())
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return tmp_path


def present_devices():
    subcircuits = headroom.parse_subcircuits(cells_text())
    _, _, placed = headroom.channel(top_text(), subcircuits[headroom.BIAS][0])
    return headroom.devices(subcircuits, placed)


def first_devices():
    """The first MOS of each DVCC in the present cells that must saturate."""
    found = present_devices()
    sense = next(device for device in found if device.cell == "ironshunt_dvcc_sense"
                 and (device.cell, device.instance) not in headroom.EXEMPT)
    filter_device = next(device for device in found if device.cell == "ironshunt_dvcc_filter"
                         and (device.cell, device.instance) not in headroom.EXEMPT)
    return sense, filter_device


@pytest.mark.parametrize("order", [0, 1])
def test_headroom_prints_the_least_margin_in_either_order(bench, monkeypatch, capsys, order):
    sense, filter_device = first_devices()
    # a pfet-like reading of 37 mV with negative vds and vdsat, and an nfet-like one of 65 mV
    readings = [(-0.150, -0.113), (0.160, 0.095)][::1 if order == 0 else -1]
    fake_simulation({(sense.name, 3): readings[0], (filter_device.name, 0): readings[1]}, monkeypatch)
    assert headroom.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "headroom_mv = 37.00"
    named, condition = [(sense, "1.1 V common mode and 37.5 mV"), (filter_device, "0.8 V common mode and 0 mV")][order]
    assert f"{named.path}.{named.instance} of {named.cell} at {condition}" in out[-1]
    assert "=" not in out[-1]


def test_headroom_leaves_out_the_exempt_devices(bench, monkeypatch, capsys):
    exempt = [device for device in present_devices() if (device.cell, device.instance) in headroom.EXEMPT]
    if not exempt:
        pytest.skip("the table names no device of the present cells")
    fake_simulation({(exempt[0].name, 1): (0.0, 0.5)}, monkeypatch)
    assert headroom.main() == 0
    assert capsys.readouterr().out.splitlines()[0] == "headroom_mv = 200.00"


def test_headroom_refuses_a_dead_bias(bench, monkeypatch):
    fake_simulation({}, monkeypatch, bias_current=1e-10)
    with pytest.raises(headroom.HeadroomError, match="not a live one"):
        headroom.main()


def test_headroom_needs_the_signoff_environment(bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(headroom.HeadroomError):
        headroom.main()


@pytest.fixture
def extracted_bench(bench, monkeypatch):
    bias = ".subckt ironshunt_bias VDD VSS IB_SENSE IB_FILTER\n.ends\n"
    (bench / "cells.spice").write_text(extracted() + bias)
    (bench / "top.spice").write_text(".subckt ironshunt VDD VSS INP INN REF OUT\n"
                                     "xbias VDD VSS ib_sense ib_filter ironshunt_bias\n"
                                     "xsense VDD VSS INP OUT ib_sense ironshunt_sense\n"
                                     "xfilter VDD VSS OUT ib_filter ironshunt_dvcc_filter\n.ends\n")
    (bench / "schematic.spice").write_text(SCHEMATIC_SENSE)
    monkeypatch.setattr(headroom, "TOP", str(bench / "top.spice"))
    monkeypatch.setattr(headroom, "SCHEMATIC", (str(bench / "schematic.spice"),))
    return bench


def test_headroom_judges_the_extracted_sense_cell_by_finger(extracted_bench, monkeypatch, capsys):
    fake_simulation({("m.xsense.x4.msky130_fd_pr__pfet_01v8_lvt", 2): (0.140, -0.098)}, monkeypatch)
    assert headroom.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "headroom_mv = 42.00"
    assert out[1] == "left out as meant for triode or off: 2 layout dummies of ironshunt_sense"
    assert "xsense.xdvcc.xmc of ironshunt_dvcc_sense (finger x4) at 1.1 V common mode and 0 mV" in out[-1]
