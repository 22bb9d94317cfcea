import math
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import offset_budget  # noqa: E402

CELL = """.subckt ironshunt_dvcc_sense VDD VSS Y1 Y2 REF X XFB Z IBIAS
xmy1 dy1 Y1 ty ty sky130_fd_pr__nfet_01v8_lvt w=190 l=5 nf=10 ad=1 as=1 pd=1 ps=1 $ pair
xr a b VSS sky130_fd_pr__res_high_po w=5.73 l=42.86
xml1 s1 d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=3.6 nf=10 ad=1 as=1 pd=1 ps=1
.ends ironshunt_dvcc_sense
"""


def kit_globals():
    """The kit's file of global parameters, where its mismatch slopes are; a missing file fails."""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined", "continuous",
                        "models_global.spice")
    if not os.path.exists(path):
        pytest.fail(f"the kit's {path} is missing, so the slopes cannot be checked")
    with open(path) as handle:
        return handle.read()


def test_probe_puts_a_source_on_each_gate_and_a_probe_on_each_resistor():
    text, devices = offset_budget.probe_cell(CELL, "ironshunt_dvcc_sense")
    assert [tag for tag, *_ in devices] == ["sense_xmy1", "sense_xr", "sense_xml1"]
    assert devices[0][2] == pytest.approx(950) and devices[2][2] == pytest.approx(720)
    assert devices[1][2] == pytest.approx((5.73, 42.86))
    assert "xmy1 dy1 g_sense_xmy1 ty ty" in text and "v_sense_xmy1 g_sense_xmy1 y1 dc 0" in text
    assert "v_sense_xml1 g_sense_xml1 d dc 0" in text
    assert "xr a m_sense_xr vss" in text and "vi_sense_xr m_sense_xr n_sense_xr dc 0" in text
    assert "r_sense_xr n_sense_xr b 1e-3" in text and "e_sense_xr d_sense_xr 0 a m_sense_xr 1" in text


def test_probe_takes_a_fixed_width_from_the_model_and_skips_a_shorted_dummy():
    text = ("xra a b vss sky130_fd_pr__res_high_po_1p41 l=33.04\n"
            "xrd vss vss vss sky130_fd_pr__res_high_po_5p73 l=42.86\n")
    _, devices = offset_budget.probe_cell(text, "ironshunt_sense")
    assert devices == [("sensecell_xra", "sky130_fd_pr__res_high_po_1p41", (1.41, 33.04), "xra")]


def test_resistor_sigma_is_the_kits_body_and_head_terms():
    body = 325.0 * (7.5 + 0.247) / 0.349
    head = 345.8312 / (0.349 + 0.1558)
    expected = math.hypot(body * 0.0206 / math.sqrt(0.349 * 7.747), head * 0.063 / math.sqrt(0.5048))
    assert offset_budget.resistor_sigma(0.35, 7.5) == pytest.approx(expected / (body + head))
    assert offset_budget.resistor_sigma(1.41, 33.04) < offset_budget.resistor_sigma(0.35, 7.5) / 4


def test_resistor_mismatch_slopes_are_the_kits():
    text = kit_globals()
    for name, slope in (("sw_mm_sky130_fd_pr__res_high_po", offset_budget.BODY_SLOPE),
                        ("sw_mm_sky130_fd_pr__res_generic_po_head", offset_budget.HEAD_SLOPE)):
        match = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        assert match, name
        assert slope == pytest.approx(float(match[1]), rel=1e-6), name


def test_probe_joins_continuations_and_ignores_comments():
    text = ("xm1 d g s b sky130_fd_pr__nfet_01v8 w=4 $ w=400 in a comment\n"
            "+ l=2 ad=1 as=1 pd=1 ps=1\n")
    _, devices = offset_budget.probe_cell(text, "ironshunt_dvcc_filter")
    assert devices == [("filter_xm1", "sky130_fd_pr__nfet_01v8", 8.0, "xm1")]


def test_probe_refuses_a_device_without_size_and_a_cell_without_mos():
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.probe_cell("xm1 d g s b sky130_fd_pr__nfet_01v8 l=1\n", "ironshunt_dvcc_sense")
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.probe_cell("xr a b VSS sky130_fd_pr__res_high_po l=1\n", "ironshunt_dvcc_sense")
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.probe_cell("xr a b VSS sky130_fd_pr__res_high_po_0p35 w=1\n", "ironshunt_dvcc_sense")
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.probe_cell("xr vss vss VSS sky130_fd_pr__res_high_po w=1 l=1\n", "ironshunt_dvcc_sense")


def test_budget_has_known_answer_and_worst_first_in_both_orders():
    small = "sens sense_xmy1 sky130_fd_pr__nfet_01v8_lvt 100 0.5\n"
    large = "sens filter_xmp sky130_fd_pr__pfet_01v8_lvt 25 -0.2\n"
    resistor = "rsens filter_xrnzd sky130_fd_pr__res_high_po 0.35 7.5 -0.1\n"
    resistor_sigma = 0.1 * 100 * offset_budget.resistor_sigma(0.35, 7.5)
    for lines in ([small, large, resistor, "devices = 3\n"], ["devices = 3\n", resistor, large, small]):
        rows = offset_budget.budget(lines)
        assert [row[1] for row in rows] == ["filter_xmp", "sense_xmy1", "filter_xrnzd"]
        assert rows[0][0] == pytest.approx(0.2 * 10.89 / 5)
        assert rows[1][0] == pytest.approx(0.5 * 5.456 / 10)
        assert rows[2][0] == pytest.approx(resistor_sigma)
    report = offset_budget.report(offset_budget.budget([small, large, resistor, "devices = 3\n"]))
    total = math.sqrt((0.2 * 10.89 / 5) ** 2 + (0.5 * 5.456 / 10) ** 2 + resistor_sigma ** 2)
    assert report[0] == f"sigma_mv = {total:.4f}"
    assert report[1] == f"three_sigma_mv = {3 * total:.4f}"


@pytest.mark.parametrize("lines", [
    [],
    ["ngspice ran\n"],
    ["sens sense_xmy1 sky130_fd_pr__nfet_01v8_lvt 100\n"],
    ["sens sense_xmy1 sky130_fd_pr__nfet_01v8_lvt 100 nan-ish\n"],
    ["sens sense_xr nokit__res 100 0.5\n"],
    ["sens sense_xmy1 sky130_fd_pr__nfet_01v8_lvt 0 0.5\n"],
    ["rsens sense_xr nokit__res 1 1 0.5\n", "devices = 1\n"],
    ["rsens sense_xr sky130_fd_pr__res_high_po 1 0.5\n", "devices = 1\n"],
    ["sens sense_xmy1 sky130_fd_pr__nfet_01v8_lvt 100 0.5\n"],
    ["sens sense_xmy1 sky130_fd_pr__nfet_01v8_lvt 100 0.5\n", "devices = 2\n"],
    ["sens sense_xmy1 sky130_fd_pr__nfet_01v8_lvt 100 0.5\n", "devices = many\n"],
])
def test_budget_refuses_a_missing_or_garbled_log(lines):
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.budget(lines)


def test_pelgrom_slopes_are_the_kits():
    text = kit_globals()
    for model, slope in offset_budget.PELGROM.items():
        match = re.search(rf"^\+\s*sw_mm_vth0_{model}\s*=\s*([-+0-9.eE]+)", text, re.M)
        assert match, model
        assert slope == pytest.approx(1e3 * float(match[1]), rel=1e-6), model


def test_the_record_lists_every_device_with_the_commit():
    lines = ["sens sense_xmy1 sky130_fd_pr__nfet_01v8_lvt 100 0.5\n",
             "rsens filter_xrnzd sky130_fd_pr__res_high_po_1p41 1.41 33.04 -0.1\n", "devices = 2\n"]
    text = offset_budget.record(offset_budget.budget(lines), "0123456789abcdef0123456789abcdef01234567", "clean")
    total = math.hypot(0.5 * 5.456 / 10, 0.1 * 100 * offset_budget.resistor_sigma(1.41, 33.04))
    assert "Commit 0123456789ab (clean)" in text
    assert f"Offset sigma {total:.4f} mV, 3 sigma {3 * total:.4f} mV, from 2 devices." in text
    assert "| sense_xmy1 | nfet_01v8_lvt | 100.0 um2 | +0.5000 mV/mV |" in text
    assert "| filter_xrnzd | res_high_po_1p41 | 1.41 by 33.04 um | -0.1000 mV/% |" in text


@pytest.mark.parametrize("commit, state", [("0123456789ab", "clean"),
                                           ("0123456789abcdef0123456789abcdef01234567", "dirty")])
def test_the_record_refuses_a_short_hash_or_an_unknown_state(commit, state):
    rows = offset_budget.budget(["sens sense_xmy1 sky130_fd_pr__nfet_01v8_lvt 100 0.5\n", "devices = 1\n"])
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.record(rows, commit, state)
