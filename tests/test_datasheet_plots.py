import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_plots  # noqa: E402
from signals import write_table  # noqa: E402
from test_benches import seconds  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
POLE = 1.59e6


def ac_file(path, stop=100e6):
    # three equal poles, so the phase passes -180 degrees on its way to -270
    frequency = np.logspace(3, np.log10(stop), 201)
    response = 8 / (1 + 1j * frequency / POLE) ** 3
    write_table(path, ["frequency", "real_part", "imaginary_part"],
                [frequency, response.real, response.imag])


def step_file(path, stop=9e-6):
    time = np.linspace(0, stop, 901)
    output = np.where(time > 1e-6, 0.3, 0.0)
    write_table(path, ["time", "v(out)", "v(ref)"], [time, 0.8 + output, np.full(time.size, 0.8)])


def error_file(path, points=51):
    shunt = np.linspace(0, 37.5e-3, points)
    write_table(path, ["shunt", "output_800mv", "output_1100mv"],
                [shunt, 8 * (shunt + 0.1e-3), 8 * (shunt - 0.05e-3)])


def data_folder(folder):
    for corner in datasheet_plots.CORNERS:
        (folder / corner).mkdir(parents=True)
        ac_file(folder / corner / "datasheet_ac.txt")
        step_file(folder / corner / "datasheet_step.txt")
        error_file(folder / corner / "datasheet_error.txt")
    return folder


def png_size(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


# readers

def test_read_ac_gives_gain_and_continuous_phase(tmp_path):
    ac_file(tmp_path / "ac.txt")
    frequency, gain_db, phase_deg = datasheet_plots.read_ac(tmp_path / "ac.txt")
    assert gain_db[0] == pytest.approx(20 * np.log10(8), abs=1e-3)
    at_pole = np.interp(np.log10(POLE), np.log10(frequency), gain_db)
    assert at_pole == pytest.approx(20 * np.log10(8) - 30 * np.log10(2), abs=0.05)
    assert np.interp(np.log10(POLE), np.log10(frequency), phase_deg) == pytest.approx(-135, abs=0.5)
    assert phase_deg[-1] == pytest.approx(-270 + 3 * np.degrees(np.arctan(POLE / 100e6)), abs=0.01)
    assert np.all(np.diff(phase_deg) < 0)


def test_read_step_subtracts_ref(tmp_path):
    step_file(tmp_path / "step.txt")
    time, output = datasheet_plots.read_step(tmp_path / "step.txt")
    assert time[-1] == pytest.approx(9e-6)
    assert output[0] == pytest.approx(0.0, abs=1e-9)
    assert output[-1] == pytest.approx(0.3, abs=1e-9)


def test_read_error_refers_the_error_to_the_input_in_mv(tmp_path):
    error_file(tmp_path / "error.txt")
    shunt, errors = datasheet_plots.read_error(tmp_path / "error.txt")
    assert len(shunt) == 51
    assert errors[0.8] == pytest.approx(np.full(51, 0.1), abs=1e-6)
    assert errors[1.1] == pytest.approx(np.full(51, -0.05), abs=1e-6)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(datasheet_plots.DataError, match="cannot read"):
        datasheet_plots.read_step(tmp_path / "step.txt")


@pytest.mark.parametrize("text", [
    "",
    "time v(out) v(ref)\n",
    "time v(out) v(ref)\n0 0.8 0.8\n1e-6 0.8 0.8 0.8\n9e-6 0.8 0.8\n",
    "time v(out) v(ref)\n0 0.8 0.8\n1e-6 0.8 nan\n9e-6 0.8 0.8\n",
    "time v(out) v(ref)\n0 0.8 0.8\n1e-6 0.8 0.8x\n9e-6 0.8 0.8\n",
    "0 0.8 0.8\n1e-6 0.8 0.8\n9e-6 0.8 0.8\n",
    "time v(out)\n0 0.8\n1e-6 0.8\n9e-6 0.8\n",
    "time v(out) v(ref)\n0 0.8 0.8\n5e-6 0.8 0.8\n4e-6 0.8 0.8\n9e-6 0.8 0.8\n",
], ids=["empty", "header alone", "short row", "nan", "not numeric", "no header", "no ref column",
        "time out of order"])
def test_a_garbled_step_file_fails(tmp_path, text):
    (tmp_path / "step.txt").write_text(text)
    with pytest.raises(datasheet_plots.DataError):
        datasheet_plots.read_step(tmp_path / "step.txt")


def test_a_cut_record_fails(tmp_path):
    step_file(tmp_path / "step.txt", stop=6e-6)
    with pytest.raises(datasheet_plots.DataError, match="runs from"):
        datasheet_plots.read_step(tmp_path / "step.txt")
    ac_file(tmp_path / "ac.txt", stop=10e6)
    with pytest.raises(datasheet_plots.DataError, match="runs from"):
        datasheet_plots.read_ac(tmp_path / "ac.txt")
    error_file(tmp_path / "error.txt", points=30)
    with pytest.raises(datasheet_plots.DataError, match="30 levels"):
        datasheet_plots.read_error(tmp_path / "error.txt")


# the readers' spans are those of the decks

def deck(name):
    return open(os.path.join(ROOT, "benches", "datasheet", name)).read()


def test_ac_span_is_the_deck_sweep():
    start, stop = re.search(r"(?m)^\s*ac\s+dec\s+\d+\s+(\S+)\s+(\S+)", deck("ac.sp")).groups()
    scale = {"k": 1e3, "meg": 1e6}
    value = [float(re.match(r"[\d.]+", text)[0]) * scale[re.sub(r"[\d.]+", "", text)] for text in (start, stop)]
    assert value == pytest.approx([datasheet_plots.AC_START, datasheet_plots.AC_STOP])


def test_step_stop_is_the_deck_stop_time():
    stops = re.findall(r"(?m)^\s*tran\s+\S+\s+(\S+)", deck("step.sp"))
    assert [seconds(stop) for stop in stops] == pytest.approx([datasheet_plots.STEP_STOP])


def test_error_levels_are_the_deck_levels():
    text = deck("error.sp")
    assert int(re.search(r"let points = (\d+)", text)[1]) == datasheet_plots.ERROR_POINTS
    assert "vector(points) * 37.5m / (points - 1)" in text
    assert datasheet_plots.ERROR_SHUNT == pytest.approx(37.5e-3)
    assert re.search(r"wrdata datasheet_error.txt (.*)", text)[1].split() == list(datasheet_plots.COMMON_MODES)
    assert re.search(r"foreach common (.*)", text)[1].split() == ["800", "1100"]


# the command and the histogram

def test_main_writes_three_small_plots(tmp_path):
    data = data_folder(tmp_path / "data")
    out = tmp_path / "doc"
    out.mkdir()
    assert datasheet_plots.main([str(data), str(out), "--commit", "0" * 40]) == 0
    for name in ("datasheet_ac.png", "datasheet_step.png", "datasheet_error.png"):
        width, _ = png_size(out / name)
        assert width == 560


def test_main_fails_and_draws_nothing_when_a_corner_is_missing(tmp_path, capsys):
    data = data_folder(tmp_path / "data")
    os.remove(data / "ff_hot" / "datasheet_error.txt")
    out = tmp_path / "doc"
    out.mkdir()
    assert datasheet_plots.main([str(data), str(out), "--commit", "0" * 40]) == 1
    assert "ff_hot" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_histogram_draws_samples_and_limits(tmp_path):
    generator = np.random.default_rng(1)
    datasheet_plots.histogram(tmp_path / "offset.png", generator.normal(0, 0.6, 300),
                              generator.normal(0, 0.6, 30), [-2.0, 2.0], "offset, 3 sigma")
    width, _ = png_size(tmp_path / "offset.png")
    assert width == 560


@pytest.mark.parametrize("model, transistor, limits", [
    ([], [1.0], [2.0]),
    ([1.0], [], [2.0]),
    ([1.0, np.nan], [1.0], [2.0]),
    ([1.0], [1.0], [np.inf]),
], ids=["no model samples", "no transistor samples", "nan sample", "infinite limit"])
def test_histogram_refuses_bad_input(tmp_path, model, transistor, limits):
    with pytest.raises(datasheet_plots.DataError):
        datasheet_plots.histogram(tmp_path / "bad.png", model, transistor, limits, "bad")
    assert not (tmp_path / "bad.png").exists()
