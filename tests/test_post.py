import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import post  # noqa: E402
from signals import (FREQUENCY, bias_outputs, probe_runs, ramped_output, staircase,  # noqa: E402
                     two_pole, write_table)


def run(folder, monkeypatch, capsys, argv):
    """Exit code and {name: [values in printed order]} of one post command."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    capsys.readouterr()
    code = post.main(argv)
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed.setdefault(name, []).append(float(value))
    return code, printed


# step

STEP_END = 13e-6


def edge(time, start, initial, final, tau, overshoot=0.0, rise=100e-9):
    """One edge of the step bench, first order, or a straight rise past final that decays back."""
    step = final - initial
    lag = time - start
    if overshoot == 0:
        return final - step * np.exp(-lag / tau)
    peak = final + overshoot * step
    return np.where(lag < rise, initial + (peak - initial) * lag / rise,
                    final + overshoot * step * np.exp(-(lag - rise) / tau))


def step_record(folder, end=STEP_END):
    # 30 mV up and back, then 300 mV up and back, at OUT - REF; REF wanders by a millivolt
    time = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    output = np.zeros(len(time))
    for start, initial, final, tau, overshoot in ((1e-6, 0.0, 0.030, 100e-9, 0.0),
                                                  (4e-6, 0.030, 0.0, 150e-9, 0.02),
                                                  (7e-6, 0.0, 0.300, 200e-9, 0.04),
                                                  (10e-6, 0.300, 0.0, 80e-9, 0.0)):
        later = time >= start
        output[later] = edge(time[later], start, initial, final, tau, overshoot)
    reference = 0.8 + 1e-3 * np.sin(2 * np.pi * time / 13e-6)
    write_table(folder / "step.txt", ["time", "v(out)", "v(ref)"], [time, reference + output, reference])


STEP_ARGUMENTS = ["step", "--small-edges", "1e-6,4e-6", "--edges", "7e-6,10e-6", "--window", "0.3e-6",
                  "--end", "13e-6"]


def test_post_step_prints_each_edge_under_its_name(tmp_path, monkeypatch, capsys):
    step_record(tmp_path)
    code, printed = run(tmp_path, monkeypatch, capsys, STEP_ARGUMENTS)
    assert code == 0
    # first order: tau ln 100; rise and decay: 0.1 us + tau ln(overshoot / 1%)
    assert printed["settle_small_us"] == pytest.approx([0.1 * math.log(100), 0.1 + 0.15 * math.log(2)],
                                                       abs=2e-3)
    assert printed["settle_us"] == pytest.approx([0.1 + 0.2 * math.log(4), 0.08 * math.log(100)], abs=2e-3)
    assert printed["overshoot_pct"] == pytest.approx([0.0, 2.0, 4.0, 0.0], abs=0.01)


def test_post_step_refuses_a_cut_record(tmp_path, monkeypatch, capsys):
    step_record(tmp_path, end=5e-6)
    code, _ = run(tmp_path, monkeypatch, capsys, ["step", "--edges", "1e-6,4e-6", "--window", "0.3e-6",
                                                  "--end", "7e-6"])
    assert code == 1
    code, _ = run(tmp_path, monkeypatch, capsys, ["step", "--edges", "1e-6,4e-6", "--window", "0.3e-6",
                                                  "--end", "5e-6"])
    assert code == 0


def test_post_step_needs_its_end_time(tmp_path, monkeypatch, capsys):
    step_record(tmp_path)
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys, STEP_ARGUMENTS[:-2])


def test_post_step_fails_on_a_missing_or_garbled_record(tmp_path, monkeypatch, capsys):
    code, _ = run(tmp_path, monkeypatch, capsys, STEP_ARGUMENTS)
    assert code == 1
    step_record(tmp_path)
    with open(tmp_path / "step.txt", "a") as handle:
        handle.write("1.3e-05 0.8\n")
    code, _ = run(tmp_path, monkeypatch, capsys, STEP_ARGUMENTS)
    assert code == 1


# loop

def write_probe(folder, label, ratio):
    # the probe's load divides the return ratio by 1.1
    runs = probe_runs(ratio * 1.1, np.full(len(FREQUENCY), 1e3 + 0j), np.full(len(FREQUENCY), 1e-4 + 0j))
    for kind, (voltage, current) in zip(("voltage", "current"), runs):
        write_table(folder / f"loop_{label}_{kind}.txt", ["frequency", "vre", "vim", "ire", "iim"],
                    [FREQUENCY, voltage.real, voltage.imag, current.real, current.imag])


def closed_form(unity, pole=1e7):
    """Margin in degrees and 0 dB crossing in MHz of two_pole."""
    ratio = unity / pole
    share = math.sqrt((math.sqrt(1 + 4 * ratio ** 2) - 1) / 2)
    return 90 - math.degrees(math.atan(share)), share * pole / 1e6


WORSE, BETTER = closed_form(1e7), closed_form(2e6)


@pytest.mark.parametrize("worse", ["zero", "full"])
def test_post_loop_prints_every_margin_and_crossing(tmp_path, monkeypatch, capsys, worse):
    better = {"zero": "full", "full": "zero"}[worse]
    write_probe(tmp_path, worse, two_pole(FREQUENCY))
    write_probe(tmp_path, better, two_pole(FREQUENCY, unity=2e6))
    code, printed = run(tmp_path, monkeypatch, capsys, ["loop", "--expect", "2", "--crossing", "crossing_mhz"])
    assert code == 0
    assert WORSE[0] == pytest.approx(51.83, abs=0.01) and BETTER[0] > 75
    assert printed[f"pm_{worse}_deg"] == pytest.approx([WORSE[0]], abs=0.1)
    assert printed[f"pm_{better}_deg"] == pytest.approx([BETTER[0]], abs=0.1)
    assert sorted(printed["pm_deg"]) == pytest.approx([WORSE[0], BETTER[0]], abs=0.1)
    assert printed[f"crossing_{worse}_mhz"] == pytest.approx([WORSE[1]], rel=2e-3)
    assert printed[f"crossing_{better}_mhz"] == pytest.approx([BETTER[1]], rel=2e-3)
    assert sorted(printed["crossing_mhz"]) == pytest.approx([BETTER[1], WORSE[1]], rel=2e-3)


def filter_breaks(folder, slow):
    # the OUTFB break at zero scale never reaches 0 dB; the others cross at their own frequencies
    write_probe(folder, "outfb_zero", 0.5 / (1 + 1j * FREQUENCY / 1e6))
    write_probe(folder, "outfb_full", two_pole(FREQUENCY, unity=3e7))
    fast = {"zero": "full", "full": "zero"}[slow]
    write_probe(folder, f"drivefb_{slow}", two_pole(FREQUENCY, unity=2e6))
    write_probe(folder, f"drivefb_{fast}", two_pole(FREQUENCY))


@pytest.mark.parametrize("slow", ["zero", "full"])
def test_post_loop_gives_the_drive_crossings_their_own_name(tmp_path, monkeypatch, capsys, slow):
    filter_breaks(tmp_path, slow)
    code, printed = run(tmp_path, monkeypatch, capsys,
                        ["loop", "--expect", "4", "--below-unity", "outfb", "--crossing",
                         "drive_crossing_mhz=drivefb"])
    assert code == 0
    assert sorted(printed["drive_crossing_mhz"]) == pytest.approx([BETTER[1], WORSE[1]], rel=2e-3)
    assert printed[f"crossing_drivefb_{slow}_mhz"] == pytest.approx([BETTER[1]], rel=2e-3)
    assert printed["crossing_outfb_full_mhz"] == pytest.approx([closed_form(3e7)[1]], rel=2e-3)
    assert len(printed["pm_deg"]) == 3
    assert min(printed["pm_deg"]) == pytest.approx(closed_form(3e7)[0], abs=0.1)
    assert printed["peak_outfb_zero_db"] == pytest.approx([20 * math.log10(0.5)], abs=0.05)
    assert "pm_outfb_zero_deg" not in printed


def test_post_loop_fails_when_no_break_gives_a_named_crossing(tmp_path, monkeypatch, capsys):
    filter_breaks(tmp_path, "zero")
    code, _ = run(tmp_path, monkeypatch, capsys, ["loop", "--expect", "4", "--below-unity", "outfb",
                                                  "--crossing", "drive_crossing_mhz=drive_"])
    assert code == 1


def test_post_loop_fails_when_a_break_is_missing_or_garbled(tmp_path, monkeypatch, capsys):
    write_probe(tmp_path, "zero", two_pole(FREQUENCY))
    code, _ = run(tmp_path, monkeypatch, capsys, ["loop", "--expect", "2"])
    assert code == 1
    write_probe(tmp_path, "full", two_pole(FREQUENCY))
    (tmp_path / "loop_full_current.txt").unlink()
    code, _ = run(tmp_path, monkeypatch, capsys, ["loop", "--expect", "2"])
    assert code == 1
    write_probe(tmp_path, "full", two_pole(FREQUENCY))
    (tmp_path / "loop_full_current.txt").write_text("frequency vre vim ire iim\n1e3 0 0 0\n1e4 0 0 0 0\n")
    code, _ = run(tmp_path, monkeypatch, capsys, ["loop", "--expect", "2"])
    assert code == 1


def test_post_loop_fails_when_no_break_gives_a_margin(tmp_path, monkeypatch, capsys):
    write_probe(tmp_path, "outfb_zero", 0.5 / (1 + 1j * FREQUENCY / 1e6))
    code, _ = run(tmp_path, monkeypatch, capsys, ["loop", "--expect", "1", "--below-unity", "outfb"])
    assert code == 1


# start-up

STARTUP_END = 1.04e-3
# 10 ns steps around both ramp ends, 1 us steps between
STARTUP_TIME = np.unique(np.concatenate([np.linspace(0, 50e-6, 5001), np.linspace(50e-6, 0.99e-3, 941),
                                         np.linspace(0.99e-3, STARTUP_END, 5001)]))


def startup_records(folder, end=STARTUP_END):
    # 240 mV over a REF of 0.8 V; fast ramp ends at 1 us, slow one at 1 ms
    time = STARTUP_TIME[STARTUP_TIME <= end * (1 + 1e-12)]
    for label, tau, ramp_end in (("fast", 1e-6, 1e-6), ("slow", 2e-6, 1e-3)):
        _, output = ramped_output(0.240, settle_tau=tau, ramp_end=ramp_end, time=time)
        reference = np.full(len(time), 0.8)
        write_table(folder / f"startup_{label}.txt", ["time", f"v(out_{label})", f"v(ref_{label})"],
                    [time, reference + output, reference])


STARTUP_ARGUMENTS = ["startup", "--labels", "fast,slow", "--ramp-ends", "1e-6,1e-3", "--shunt", "0.030",
                     "--window", "5e-6", "--end", "1.04e-3"]


def test_post_startup_reads_both_ramps(tmp_path, monkeypatch, capsys):
    startup_records(tmp_path)
    code, printed = run(tmp_path, monkeypatch, capsys, STARTUP_ARGUMENTS)
    assert code == 0
    # OUT leaves the 3 mV band of 240 mV at tau ln(80)
    assert printed["out_fast_mv"] == pytest.approx([240.0], abs=0.01)
    assert printed["out_slow_mv"] == pytest.approx([240.0], abs=0.01)
    assert printed["settle_fast_us"] == pytest.approx([math.log(80)], abs=0.02)
    assert printed["settle_slow_us"] == pytest.approx([2 * math.log(80)], abs=0.02)
    assert printed["settle_us"] == pytest.approx([math.log(80), 2 * math.log(80)], abs=0.02)


def test_post_startup_refuses_a_cut_record(tmp_path, monkeypatch, capsys):
    startup_records(tmp_path, end=1.01e-3)
    code, _ = run(tmp_path, monkeypatch, capsys, STARTUP_ARGUMENTS)
    assert code == 1


def test_post_startup_refuses_a_ramp_without_its_end(tmp_path, monkeypatch, capsys):
    startup_records(tmp_path)
    code, _ = run(tmp_path, monkeypatch, capsys, ["startup", "--labels", "fast,slow", "--ramp-ends", "1e-6",
                                                  "--shunt", "0.030", "--window", "5e-6", "--end", "1.04e-3"])
    assert code == 1


def test_post_startup_fails_without_a_record(tmp_path, monkeypatch, capsys):
    startup_records(tmp_path)
    (tmp_path / "startup_slow.txt").unlink()
    code, _ = run(tmp_path, monkeypatch, capsys, STARTUP_ARGUMENTS)
    assert code == 1


# bias

BIAS_ARGUMENTS = ["bias", "--labels", "fast,slow", "--ramp-ends", "1e-6,1e-3", "--window", "2e-6",
                  "--end", "1.04e-3"]


def bias_records(folder, end=1.04e-3):
    time = STARTUP_TIME[STARTUP_TIME <= end * (1 + 1e-12)]
    for label, tau, ramp_end in (("fast", 0.5e-6, 1e-6), ("slow", 1e-6, 1e-3)):
        _, output = bias_outputs(tau, 10e-6, late_start=ramp_end, time=time)
        write_table(folder / f"bias_{label}.txt",
                    ["time", f"i_{label}_sense", f"i_{label}_filter", f"op_{label}_sense", f"op_{label}_filter"],
                    [time, output, output, np.full(len(time), 10e-6), np.full(len(time), 10e-6)])


def test_post_bias_reads_both_ramps(tmp_path, monkeypatch, capsys):
    bias_records(tmp_path)
    code, printed = run(tmp_path, monkeypatch, capsys, BIAS_ARGUMENTS)
    assert code == 0
    # within 5% from tau ln 20 on
    assert printed["settle_fast_us"] == pytest.approx([0.5 * math.log(20)], abs=0.02)
    assert printed["settle_slow_us"] == pytest.approx([math.log(20)], abs=0.02)
    assert printed["settle_us"] == pytest.approx([0.5 * math.log(20), math.log(20)], abs=0.02)


def test_post_bias_refuses_a_cut_record(tmp_path, monkeypatch, capsys):
    bias_records(tmp_path, end=1.01e-3)
    code, _ = run(tmp_path, monkeypatch, capsys, BIAS_ARGUMENTS)
    assert code == 1


def test_post_bias_fails_without_its_data(tmp_path, monkeypatch, capsys):
    code, _ = run(tmp_path, monkeypatch, capsys, BIAS_ARGUMENTS)
    assert code == 1


# function

FUNCTION_ARGUMENTS = ["function", "--edges", "0,2e-6,4e-6", "--window", "5e-7", "--end", "6e-6"]


def function_record(folder, levels, gain=8.08, offset=0.3e-3):
    time, shunt, output, _ = staircase(levels, gain, offset)
    # a last sample at the end time, as ngspice writes
    time, shunt, output = (np.append(values, last) for values, last in
                           ((time, 6e-6), (shunt, shunt[-1]), (output, output[-1])))
    reference = np.full(len(time), 0.8)
    write_table(folder / "function.txt", ["time", "v(inp)", "v(inn)", "v(out)", "v(ref)"],
                [time, 0.95 + shunt / 2, 0.95 - shunt / 2, reference + output, reference])
    return time


@pytest.mark.parametrize("levels", [[0.0, 0.0375, 0.02], [0.0375, 0.02, 0.0]])
def test_post_function_prints_the_worst_error(tmp_path, monkeypatch, capsys, levels):
    function_record(tmp_path, levels)
    code, printed = run(tmp_path, monkeypatch, capsys, FUNCTION_ARGUMENTS)
    assert code == 0
    expected = [(8.08 / 8 * (level + 0.3e-3) - level) * 1e3 for level in levels]
    assert printed["error_step0_mv"] + printed["error_step1_mv"] + printed["error_step2_mv"] == \
        pytest.approx(expected, abs=1e-3)
    assert printed["error_mv"] == pytest.approx([(8.08 / 8 * 0.0378 - 0.0375) * 1e3], abs=1e-3)


def test_post_function_refuses_a_cut_record(tmp_path, monkeypatch, capsys):
    function_record(tmp_path, [0.0, 0.0375, 0.02])
    code, _ = run(tmp_path, monkeypatch, capsys, FUNCTION_ARGUMENTS[:-1] + ["8e-6"])
    assert code == 1


def test_post_function_fails_without_its_data(tmp_path, monkeypatch, capsys):
    code, _ = run(tmp_path, monkeypatch, capsys, FUNCTION_ARGUMENTS)
    assert code == 1
