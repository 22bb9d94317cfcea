import dataclasses
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from model import bench, dvcc, distributions, loads  # noqa: E402
import headroom  # noqa: E402
import measure  # noqa: E402

R, R_G, C_ARRAY, C_LOAD = 10e3, 1250.0, 7.5e-12, 2e-12


def ideal_dvcc(**changes):
    values = dict(alpha=1.0, beta=1.0, r_x=0.0, g_z=0.0, c_z=1e-30, c_y=1e-30, offset=0.0, z_offset=0.0,
                  offset_sigma=0.0, noise_white=1e-9, noise_corner=0.0, tracking_table=dvcc.flat_tracking())
    values.update(changes)
    return dvcc.Dvcc(**values)


def ideal_channel(sense=None, filt=None, **changes):
    values = dict(sense=sense or ideal_dvcc(), filter=filt or ideal_dvcc(), r=R, r_g=R_G, c_array=C_ARRAY,
                  c_r=0.0, c_load=C_LOAD)
    values.update(changes)
    return dvcc.Channel(**values)


# the ideal channel

def test_ideal_dvcc_gives_r_over_r_g():
    assert dvcc.dc_gain(ideal_channel()) == pytest.approx(R / R_G, rel=1e-12)


def test_ideal_dvcc_gives_one_pole_at_r_c_eff():
    channel = ideal_channel()
    expected = 1 / (2 * math.pi * R * (C_ARRAY + C_LOAD))
    assert dvcc.ideal_cutoff(channel) == pytest.approx(expected, rel=1e-12)
    assert dvcc.cutoff(channel) == pytest.approx(expected, rel=1e-9)


def test_ideal_transfer_is_a_single_pole():
    channel = ideal_channel()
    frequency = np.array([1e3, 1e6, 1e7])
    pole = 1 / (2 * math.pi * R * (C_ARRAY + C_LOAD))
    expected = (R / R_G) / (1 + 1j * frequency / pole)
    assert np.allclose(dvcc.transfer(channel, frequency), expected, rtol=1e-12)


def test_the_load_counts_in_the_cutoff():
    light = dvcc.cutoff(ideal_channel(c_load=0.0))
    heavy = dvcc.cutoff(ideal_channel(c_load=4e-12))
    assert light / heavy == pytest.approx((C_ARRAY + 4e-12) / C_ARRAY, rel=1e-9)


# each port error moves the gain by its own amount and sign

GAIN = R / R_G


@pytest.mark.parametrize("change, expected", [
    (dict(sense=ideal_dvcc(alpha=1.01)), GAIN * 1.01),
    (dict(sense=ideal_dvcc(alpha=0.99)), GAIN * 0.99),
    (dict(sense=ideal_dvcc(beta=1.004)), GAIN * 1.004),
    (dict(sense=ideal_dvcc(beta=0.996)), GAIN * 0.996),
    (dict(sense=ideal_dvcc(r_x=12.5)), R / (R_G + 12.5)),
    (dict(sense=ideal_dvcc(g_z=1e-6)), GAIN / (1 + R * 1e-6)),
    (dict(filt=ideal_dvcc(g_z=2e-7)), GAIN / (1 + R * 2e-7)),
    (dict(filt=ideal_dvcc(g_z=2e-7, alpha=0.5)), GAIN / (1 + R * 4e-7)),
    (dict(r=9e3), 9e3 / R_G),
    (dict(r_g=1000.0), R / 1000.0),
])
def test_port_errors_move_the_gain(change, expected):
    assert dvcc.dc_gain(ideal_channel(**change)) == pytest.approx(expected, rel=1e-12)


def test_gain_errors_name_each_share():
    channel = ideal_channel(sense=ideal_dvcc(alpha=1.001, r_x=2.5, g_z=1e-7))
    errors = dvcc.gain_errors(channel)
    assert errors["alpha"] == pytest.approx(1e-3)
    assert errors["r_x"] == pytest.approx(-2.5 / 1252.5)
    assert errors["r_z"] == pytest.approx(-1e-3)
    assert errors["beta"] == 0


def test_the_filter_follower_sets_the_integrating_capacitance():
    # a filter X that tracks by half needs twice the CF swing, so CF counts twice
    channel = ideal_channel(filt=ideal_dvcc(alpha=0.5))
    assert dvcc.c_eff(channel) == pytest.approx(C_LOAD + 2 * C_ARRAY)


def test_a_slow_tracking_lowers_the_cutoff():
    frequency = tuple(np.logspace(2, 10, 801))
    pole = 4e6
    response = tuple(1 / (1 + 1j * f / pole) for f in frequency)
    slow = ideal_channel(sense=ideal_dvcc(tracking_table=(frequency, response)))
    assert dvcc.cutoff(slow) < 0.95 * dvcc.cutoff(ideal_channel())


# offset and noise

def test_offset_of_each_source():
    sense = ideal_dvcc(offset=1e-3)
    assert dvcc.offset(ideal_channel(sense=sense))[0] == pytest.approx(1e-3)
    copy = ideal_dvcc(z_offset=100e-9)
    assert dvcc.offset(ideal_channel(sense=copy))[0] == pytest.approx(100e-9 * R_G)
    filt = ideal_dvcc(z_offset=-100e-9, beta=0.5)
    assert dvcc.offset(ideal_channel(filt=filt))[0] == pytest.approx(-200e-9 * R_G)


def test_offset_sigmas_add_in_power():
    channel = ideal_channel(sense=ideal_dvcc(offset_sigma=0.3e-3), filt=ideal_dvcc(offset_sigma=0.4e-3 / R_G))
    mean, sigma = dvcc.offset(channel)
    assert sigma == pytest.approx(0.5e-3)
    assert dvcc.offset_bound(channel) == pytest.approx(1.5e-3)


def test_white_noise_integrates_over_the_band():
    channel = ideal_channel(sense=ideal_dvcc(noise_white=10e-9), filt=ideal_dvcc(noise_white=1e-30))
    band = dvcc.NOISE_BAND_HZ
    assert dvcc.input_noise(channel) == pytest.approx(10e-9 * math.sqrt(band[1] - band[0]), rel=1e-6)


def test_flicker_adds_its_corner():
    flat = ideal_channel(sense=ideal_dvcc(noise_white=10e-9), filt=ideal_dvcc(noise_white=1e-30))
    pink = ideal_channel(sense=ideal_dvcc(noise_white=10e-9, noise_corner=1e5), filt=ideal_dvcc(noise_white=1e-30))
    band = dvcc.NOISE_BAND_HZ
    extra = 10e-9 ** 2 * 1e5 * math.log(band[1] / band[0])
    assert dvcc.input_noise(pink) ** 2 - dvcc.input_noise(flat) ** 2 == pytest.approx(extra, rel=1e-3)


# parameter files

def parameter_table():
    flat = {"frequency": [1.0, 1e10], "real": [1.0, 1.0], "imag": [0.0, 0.0]}
    sense = {"alpha": {"0.8": 0.999, "0.95": 1.0, "1.1": 1.001}, "c_z": 3e-13, "c_y": 3e-12,
             "noise_white": 16e-9, "noise_corner": 2e3, "tracking": flat}
    for key, value in (("beta", 1.0), ("r_x", 2.0), ("g_z", 3e-8), ("offset", 1e-5), ("z_offset", 1e-9),
                       ("offset_sigma", 5e-4), ("gain_sigma", 3e-3)):
        sense[key] = {"0.8": value, "1.1": value}
    filt = {"alpha": 0.998, "beta": 0.999, "r_x": 1200.0, "g_z": 2e-7, "c_z": 1.4e-12, "c_y": 5e-14,
            "offset": -0.02, "z_offset": -2e-8, "offset_sigma": 2.5e-7, "noise_white": 1e-12, "noise_corner": 1e3,
            "tracking": flat, "x_impedance": {"frequency": [1.0, 1e10], "real": [1200.0, 1200.0], "imag": [0.0, 0.0]},
            "copy": flat, "cf_admittance": {"frequency": [1.0, 1e10], "real": [2e-7, 2e-7], "imag": [0.0, 0.0]}}
    passives = {"r": R, "r_g": R_G, "c_array": 5.7e-12, "c_r": 4e-14, "c_load": C_LOAD}
    return {"corner": "tt", "passives": passives, "sense": sense, "filter": filt}


def write(tmp_path, table, name="parameters.json"):
    path = tmp_path / name
    path.write_text(json.dumps(table))
    return str(path)


def test_a_parameter_file_reads_back(tmp_path):
    table = dvcc.read_parameters(write(tmp_path, parameter_table()))
    channel = dvcc.channel_at(table, 0.8)
    assert channel.sense.alpha == pytest.approx(0.999)
    assert dvcc.channel_at(table, 0.95).sense.alpha == pytest.approx(1.0)
    assert channel.filter.x_impedance(1e6) == pytest.approx(1200.0)


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(dvcc.ModelError):
        dvcc.read_parameters(str(tmp_path / "absent.json"))


def test_a_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"passives": {"r": 1e4,')
    with pytest.raises(dvcc.ModelError):
        dvcc.read_parameters(str(path))


@pytest.mark.parametrize("section, key, value", [
    ("passives", "r", None), ("passives", "r_g", "1250"), ("passives", "c_array", float("nan")),
    ("sense", "c_z", -1e-13), ("filter", "beta", 0.0), ("filter", "r_x", -5.0), ("sense", "noise_white", True),
])
def test_a_garbled_parameter_fails(tmp_path, section, key, value):
    table = parameter_table()
    if value is None:
        del table[section][key]
    else:
        table[section][key] = value
    with pytest.raises(dvcc.ModelError):
        dvcc.channel_at(dvcc.read_parameters(write(tmp_path, table)), 0.8)


def test_a_missing_section_fails(tmp_path):
    table = parameter_table()
    del table["filter"]
    with pytest.raises(dvcc.ModelError):
        dvcc.read_parameters(write(tmp_path, table))


@pytest.mark.parametrize("tracking", [
    {"frequency": [1.0], "real": [1.0], "imag": [0.0]},
    {"frequency": [1.0, 1e3], "real": [1.0], "imag": [0.0, 0.0]},
    {"frequency": [1e3, 1.0], "real": [1.0, 1.0], "imag": [0.0, 0.0]},
    {"frequency": [1.0, 1e3], "real": [0.5, 0.5], "imag": [0.0, 0.0]},
    {"frequency": [1.0, 1e3], "real": [1.0, "x"], "imag": [0.0, 0.0]},
])
def test_a_garbled_tracking_table_fails(tmp_path, tracking):
    table = parameter_table()
    table["sense"]["tracking"] = tracking
    with pytest.raises(dvcc.ModelError):
        dvcc.channel_at(dvcc.read_parameters(write(tmp_path, table)), 0.8)


def test_a_common_mode_outside_the_measured_range_fails(tmp_path):
    table = dvcc.read_parameters(write(tmp_path, parameter_table()))
    with pytest.raises(dvcc.ModelError):
        dvcc.channel_at(table, 1.3)


def test_the_tracking_is_not_read_past_its_last_point():
    channel = ideal_channel(sense=ideal_dvcc(tracking_table=dvcc.flat_tracking(1e6)))
    with pytest.raises(dvcc.ModelError):
        dvcc.transfer(channel, 2e6)


# the bench's own readings

def test_flicker_fit_recovers_a_known_density():
    white, corner = 10e-9, 5e3
    density = [math.sqrt(white ** 2 * (1 + corner / f)) for f in (1e3, 1e5)]
    found = bench.flicker_fit(density, (1e3, 1e5))
    assert found[0] == pytest.approx(white)
    assert found[1] == pytest.approx(corner)


def test_flicker_fit_refuses_a_falling_floor():
    with pytest.raises(bench.BenchError):
        bench.flicker_fit((1e-9, 10e-9), (1e3, 1e5))


def test_mean_conductance_over_the_span():
    # straight from 2 uS at 0 V to 0 at 0.3 V, averaged over 0.03 to 0.27 V, is 1 uS
    assert bench.mean_conductance([0.0, 0.15, 0.3], [2e-6, 1e-6, 0.0], [0.03, 0.27]) == pytest.approx(1e-6)
    # a conductance high only at the bottom counts by the share of the span where it is
    low = bench.mean_conductance([0.0, 0.15, 0.3], [10e-6, 0.0, 0.0], [0.03, 0.27])
    assert low == pytest.approx(10e-6 * 0.8 * 0.12 / 2 / 0.24)


def sweep_file(tmp_path, rows):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep swept\n" + "".join(f" {x:.6e} {y:.12e}\n" for x, y in rows))
    return str(path)


def test_read_sweep_takes_each_step_against_its_neighbours(tmp_path):
    groups = {("cell", "x", "a"): {"index": 0}, ("cell", "x", "b"): {"index": 1}}
    rows = [(-1, 1.0), (-0.5, 1.0), (0, 1.5), (0.5, 1.1), (1, 0.6), (1.5, 1.1), (2, 1.1)]
    found = bench.read_sweep(sweep_file(tmp_path, rows), groups)
    assert found[("cell", "x", "a")] == pytest.approx(1.5 - 1.05)
    assert found[("cell", "x", "b")] == pytest.approx(0.6 - 1.1)


def test_read_sweep_refuses_a_missing_point(tmp_path):
    groups = {("cell", "x", "a"): {"index": 0}, ("cell", "x", "b"): {"index": 1}}
    rows = [(-0.5, 1.0), (0, 1.5), (0.5, 1.1), (1, 0.6)]
    with pytest.raises(bench.BenchError):
        bench.read_sweep(sweep_file(tmp_path, rows), groups)


def test_nodesets_from_one_operating_point(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(" vdd vmz#branch out xdut.xdvcc_pg\n 1.8 -3e-06 0.8 1.25\n")
    assert bench.nodesets(str(path)) == [".nodeset v(vdd)=1.8", ".nodeset v(out)=0.8",
                                         ".nodeset v(xdut.xdvcc_pg)=1.25"]
    path.write_text(" vdd out\n 1.8\n")
    with pytest.raises(measure.MeasureError):
        bench.nodesets(str(path))
    path.write_text(" vdd out\n 1.8 0.8\n 1.8 0.8\n")
    with pytest.raises(bench.BenchError):
        bench.nodesets(str(path))


def cells():
    names = ["ironshunt_bias", "ironshunt_dvcc_sense", "ironshunt_sense", "ironshunt_dvcc_filter", "ironshunt_filter"]
    return "\n".join(open(os.path.join(ROOT, "ip", f"{name}.spice")).read() for name in names)


def test_the_resistor_array_is_read_from_the_cell():
    r_g, chain = bench.resistor_units(headroom.read_netlist(cells()))
    assert len(r_g) == 2 and len(chain) == 4
    ends = sorted(node for _, nodes, _ in chain for node in nodes[:2])
    assert ends.count("out") == 1 and ends.count("ref") == 1


def test_every_dvcc_mos_gets_one_gate_step():
    text = cells()
    netlist = headroom.read_netlist(text)
    placed = [("xdut", [], bench.SENSE)]
    groups = bench.device_groups(netlist, placed, bench.SENSE_DVCC, bench.SENSE)
    filters = bench.device_groups(netlist, [("xdut", [], bench.FILTER)], bench.FILTER_DVCC, bench.FILTER)
    bench.index_groups(groups, filters)
    probed = bench.probed_netlist(text, {**groups, **filters})
    sources = [line for line in probed.splitlines() if line.startswith("bgp_")]
    assert len(sources) == len(groups) + len(filters)
    assert "xmy1 dy1 gp_xmy1 ty ty" in probed
    assert any(line.startswith("bgp_xmy1 gp_xmy1 Y1 ") for line in sources)


def test_a_pair_device_has_the_kit_sigma_of_its_area():
    group = {"elements": ["xmy1"], "fingers": [("sky130_fd_pr__nfet_01v8_lvt", 190.0, 5.0)]}
    slopes = {"sky130_fd_pr__nfet_01v8_lvt": 5.456e-3}
    assert bench.threshold_sigma(group, slopes) == pytest.approx(5.456e-3 / math.sqrt(950))
    split = {"elements": ["x1", "x2"], "fingers": [("sky130_fd_pr__nfet_01v8_lvt", 95.0, 5.0)] * 2}
    assert bench.threshold_sigma(split, slopes) == pytest.approx(5.456e-3 / math.sqrt(950))


def test_read_values_wants_each_key_once():
    log = "alpha = 1.0\nbeta = 2e-3\n"
    assert bench.read_values(log, {"alpha", "beta"}, "deck") == {"alpha": 1.0, "beta": 2e-3}
    with pytest.raises(bench.BenchError):
        bench.read_values(log + "alpha = 1.1\n", {"alpha", "beta"}, "deck")
    with pytest.raises(bench.BenchError):
        bench.read_values(log, {"alpha", "beta", "gamma"}, "deck")


# distributions and the loads table

def test_draws_follow_the_sensitivities(tmp_path):
    table = dvcc.read_parameters(write(tmp_path, parameter_table()))
    table["mismatch"] = {
        "sense": {"devices": [{"device": "a", "sigma_vt": 1e-3, "offset": {"0.8": 0.3, "1.1": 0.3},
                               "gain": {"0.8": 0.0, "1.1": 0.0}}], "resistor_sigma": 1e-3},
        "filter": {"devices": [{"device": "b", "sigma_vt": 1e-3, "z_current": 0.0}]},
    }
    offsets, gains = distributions.draw(table, 0.8, count=200_000)
    mean, _ = dvcc.offset(dvcc.channel_at(table, 0.8))
    assert np.mean(offsets) == pytest.approx(mean, abs=5e-6)
    assert np.std(offsets) == pytest.approx(0.3e-3, rel=0.01)
    assert np.std(gains) / np.mean(gains) == pytest.approx(1e-3, rel=0.01)


def test_summary_counts_the_share_outside():
    found = distributions.summary(np.array([-3.0, -1.0, 0.0, 1.0, 3.0]), -2.0, 2.0)
    assert found["outside"] == pytest.approx(0.4)
    assert found["mean"] == 0
    assert found["bound"] == pytest.approx(3 * np.std([-3.0, -1.0, 0.0, 1.0, 3.0], ddof=1))


def measured_table(corner):
    table = parameter_table()
    table["corner"] = corner
    table["measured"] = {
        "sense": {"r_x_ohm": {"0.8": [1.5, 1.5, 1.2]}, "r_z_ohm": {"0.8": [4e7, 4e7, 2e7]}},
        "filter": {"r_x_ohm": [1200.0, 1500.0, 2100.0], "r_z_ohm": [5.5e6, 4e6]},
    }
    table["channel"] = {"gain": {"0.8": 7.97, "1.1": 7.971}, "f3db_hz": {"2e-12": 1.5e6}}
    return table


def test_the_parameter_table_reads_each_corner(tmp_path):
    tables = {corner: dvcc.read_parameters(write(tmp_path, measured_table(corner), f"{corner}.json"))
              for corner in distributions.CORNERS}
    tables["ff_hot"]["passives"]["r"] = 9000.0
    lines = distributions.parameter_table(tables)
    assert lines[0] == "| Parameter | Unit | tt | ss_cold | ff_hot |"
    assert "| R / R_G | Ohm | 10000.0 / 1250.00 | 10000.0 / 1250.00 | 9000.0 / 1250.00 |" in lines
    assert "| Filter R_Z at CF of 0.8 / 1.1 V | MOhm | 5.50 / 4.00 | 5.50 / 4.00 | 5.50 / 4.00 |" in lines
    assert len(lines) == 2 + len(distributions.parameter_rows(tables["tt"]))


@pytest.mark.parametrize("path", [("channel",), ("measured", "filter", "r_z_ohm")])
def test_the_parameter_table_wants_every_measured_figure(tmp_path, path):
    table = measured_table("tt")
    parent = table
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    with pytest.raises(distributions.DistributionError):
        distributions.parameter_rows(dvcc.read_parameters(write(tmp_path, table)))


def test_the_parameter_table_refuses_a_figure_that_is_not_a_number(tmp_path):
    table = measured_table("tt")
    table["channel"]["gain"]["1.1"] = "7.97"
    with pytest.raises(distributions.DistributionError):
        distributions.parameter_rows(dvcc.read_parameters(write(tmp_path, table)))


def test_samples_file_must_be_whole(tmp_path):
    path = tmp_path / "samples.csv"
    path.write_text("common_mode_v,offset_mv,gain_vv\n0.8,0.1,7.97\n1.1,x,7.96\n")
    with pytest.raises(distributions.DistributionError):
        distributions.read_samples(str(path))
    with pytest.raises(distributions.DistributionError):
        distributions.read_samples(str(tmp_path / "absent.csv"))


def test_loads_table_from_a_bench_log():
    log = ("cutoff_0pf_mhz = 2.0\nf3db_0pf_mhz = 2.1\ncutoff_error_0pf_pct = 4.76\n"
           "cutoff_mhz = 1.5\nf3db_mhz = 1.5\ncutoff_error_pct = 0.0\n")
    assert loads.rows(log, "tt") == ["| tt | 0 | 2.0000 | 2.1000 | 4.760 |", "| tt | 2 | 1.5000 | 1.5000 | 0.000 |"]
    with pytest.raises(ValueError):
        loads.rows("cutoff_mhz = 1.5\n", "tt")
    with pytest.raises(ValueError):
        loads.rows("nothing here\n", "tt")


def test_the_datasheet_gives_the_recorded_parameter_table():
    root = os.path.join(os.path.dirname(__file__), "..")
    with open(os.path.join(root, "runs", "distributions.md")) as handle:
        record = handle.read().split("## The model's parameters", 1)[1]
    recorded = [[cell.strip() for cell in line.strip().strip("|").split("|")]
                for line in record.splitlines() if line.startswith("| ") and not line.startswith("| Parameter ")]
    with open(os.path.join(root, "doc", "datasheet.rst")) as handle:
        text = handle.read()
    table = text.split("The parameters below are the table that ``make distributions``", 1)[1]
    table = table.split(".. list-table::", 1)[1].split("\n\n", 2)[1]
    given = []
    for line in table.splitlines():
        if line.startswith("   * - "):
            given.append([line[len("   * - "):].strip()])
        elif line.startswith("     -"):
            given[-1].append(line[len("     -"):].strip())
    assert given[0] == ["Parameter", "Unit", *distributions.CORNERS]
    assert given[1:] == recorded
