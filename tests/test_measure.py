import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
from signals import FREQUENCY, bias_outputs, probe_runs, ramped_output, staircase, two_pole  # noqa: E402


def bisect(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# phase margin

def test_margin_of_two_pole_loop_matches_closed_form():
    # unity gain at the second pole: |T| = 1 at w = 0.786 wu, margin 90 - atan(0.786)
    result = measure.phase_margin(FREQUENCY, two_pole(FREQUENCY))
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert result["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.05)
    assert result["crossing_hz"] == pytest.approx(1e7 * x, rel=1e-3)
    assert result["gm_db"] is None


def test_margin_of_unstable_loop_is_negative():
    s = 2j * np.pi * FREQUENCY
    ratio = 1e3 / (1 + s / 2e4) ** 3
    result = measure.phase_margin(FREQUENCY, ratio)
    assert result["pm_deg"] < 0
    assert result["gm_db"] < 0


def rising_then_falling(frequency):
    # capacitor loop of the filter: rises through 0 dB near 1.5 MHz, falls near 40 MHz
    s = 2j * np.pi * frequency
    return (s / (2 * np.pi * 1.5e6)) / ((1 + s / (2 * np.pi * 0.3e6)) * (1 + s / (2 * np.pi * 8e6))
                                       * (1 + s / (2 * np.pi * 60e6))) * 8


def test_margin_is_read_at_the_highest_falling_crossing():
    ratio = rising_then_falling(FREQUENCY)
    crossing = bisect(lambda f: abs(rising_then_falling(np.array([f]))[0]) - 1, 5e6, 1e9)
    value = rising_then_falling(np.array([crossing]))[0]
    expected = 180 + math.degrees(np.angle(value))
    result = measure.phase_margin(FREQUENCY, ratio)
    assert result["crossing_hz"] == pytest.approx(crossing, rel=2e-3)
    assert result["pm_deg"] == pytest.approx(expected, abs=0.2)


def two_falling(frequency):
    # falls through 0 dB near 0.86 MHz, climbs back on a 10 MHz resonance, falls again near 10.6 MHz
    s = 2j * np.pi * frequency
    resonance = 2 * np.pi * 1e7
    return (3 / (1 + s / (2 * np.pi * 3e5))
            * (s ** 2 + s * resonance / 0.5 + resonance ** 2)
            / (s ** 2 + s * resonance / 10 + resonance ** 2))


@pytest.mark.parametrize("order", [1, -1])
def test_highest_of_two_falling_crossings_in_either_order(order):
    ratio = two_falling(FREQUENCY)
    gain = np.abs(ratio)
    falls = np.nonzero((gain[:-1] >= 1) & (gain[1:] < 1))[0]
    assert len(falls) == 2
    result = measure.phase_margin(FREQUENCY[::order], ratio[::order])
    assert result["crossings"] == 2
    assert result["crossing_hz"] == pytest.approx(FREQUENCY[falls[-1]], rel=0.02)
    assert result["crossing_hz"] > 1e7


def test_loop_that_never_reaches_0_db_has_no_margin():
    with pytest.raises(measure.BelowUnity) as caught:
        measure.phase_margin(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e6))
    assert caught.value.peak_db == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_margin_rejects_a_dead_loop():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY, np.zeros(len(FREQUENCY)))


# tian's probe

def test_tian_return_ratio_of_a_loaded_loop():
    s = 2j * np.pi * FREQUENCY
    gain = 200 / (1 + s / 1e5)
    output_impedance = 1e3 + 0 * s
    input_admittance = 1 / 3e3 + s * 1e-12
    expected = gain / (1 + output_impedance * input_admittance)
    ratio = measure.tian_return_ratio(*probe_runs(gain, output_impedance, input_admittance))
    assert np.allclose(ratio, expected, rtol=1e-9)
    assert ratio[0].real == pytest.approx(150, rel=1e-3)


def test_tian_runs_in_the_wrong_order_do_not_give_the_loop():
    gain = np.full(4, 10.0 + 0j)
    runs = probe_runs(gain, np.full(4, 1e3 + 0j), np.full(4, 1e-3 + 0j))
    swapped = measure.tian_return_ratio(runs[1], runs[0])
    assert not np.allclose(swapped, 5.0)


# settling

def first_order_step(start, tau, height, length=20e-6, points=40001):
    time = np.linspace(0, length, points)
    signal = np.where(time < start, 0.0, height * (1 - np.exp(-(time - start) / tau)))
    return time, signal + 0.1


@pytest.mark.parametrize("height", [0.3, -0.3])
def test_settling_of_a_first_order_step(height):
    time, signal = first_order_step(2e-6, 100e-9, height)
    settle = measure.settling_time(time, signal, 2e-6, 0.01)
    assert settle == pytest.approx(100e-9 * math.log(100), rel=0.01)


def test_settling_band_scales_with_tolerance():
    time, signal = first_order_step(1e-6, 100e-9, 0.3)
    loose = measure.settling_time(time, signal, 1e-6, 0.02)
    tight = measure.settling_time(time, signal, 1e-6, 0.01)
    assert tight - loose == pytest.approx(100e-9 * math.log(2), rel=0.02)


def test_signal_still_moving_has_no_settling_time():
    time, signal = first_order_step(2e-6, 10e-6, 0.3)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, signal, 2e-6, 0.01)


def test_settling_needs_a_step_inside_the_record():
    time, signal = first_order_step(2e-6, 100e-9, 0.3)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, signal, 30e-6, 0.01)


def test_record_that_ends_early_is_refused():
    time = np.linspace(0, 5e-6, 501)
    with pytest.raises(measure.MeasureError):
        measure.record_end(time, 7e-6)
    measure.record_end(time, 5e-6)
    measure.record_end(np.linspace(0, 1.04e-3, 1001), 1.04e-3)
    with pytest.raises(measure.MeasureError):
        measure.record_end(np.linspace(0, 1.01e-3, 1001), 1.04e-3)


# overshoot

def underdamped_step(start, height, zeta, frequency=2e6, length=10e-6, points=20001):
    time = np.linspace(0, length, points)
    wn = 2 * np.pi * frequency
    wd = wn * math.sqrt(1 - zeta ** 2)
    lag = time - start
    response = 1 - np.exp(-zeta * wn * lag) * (np.cos(wd * lag) + zeta * wn / wd * np.sin(wd * lag))
    return time, 0.5 + height * np.where(lag < 0, 0.0, response)


@pytest.mark.parametrize("height", [0.3, -0.3])
def test_overshoot_of_a_second_order_step(height):
    # peak overshoot exp(-pi zeta / sqrt(1 - zeta^2)): 16.3% at zeta 0.5, on either sign of step
    time, signal = underdamped_step(1e-6, height, 0.5)
    share = measure.overshoot(time, signal, 1e-6)
    assert share == pytest.approx(math.exp(-math.pi * 0.5 / math.sqrt(0.75)), rel=1e-3)


@pytest.mark.parametrize("height", [0.3, -0.3])
def test_first_order_step_has_no_overshoot(height):
    time, signal = first_order_step(2e-6, 100e-9, height)
    assert measure.overshoot(time, signal, 2e-6, final_window=1e-6) == pytest.approx(0, abs=1e-9)


def test_overshoot_stays_within_its_own_edge():
    time, signal = underdamped_step(1e-6, 0.3, 0.5)
    back = np.where(time < 5e-6, signal, 0.5 + 0.3 * np.exp(-(time - 5e-6) / 100e-9))
    share = measure.overshoot(time, back, 1e-6, end=5e-6, final_window=0.5e-6)
    assert share == pytest.approx(math.exp(-math.pi * 0.5 / math.sqrt(0.75)), rel=1e-3)
    assert measure.overshoot(time, back, 5e-6, final_window=0.5e-6) == pytest.approx(0, abs=1e-9)


# staircase

@pytest.mark.parametrize("levels", [[0.0375, 0.005, 0.0], [0.0, 0.005, 0.0375]])
def test_staircase_picks_the_worst_plateau_in_either_order(levels):
    time, shunt, output, plateaus = staircase(levels, 8.16, 0.5e-3)
    worst, errors = measure.staircase_error(time, shunt, output, 8.0, plateaus, 0.5e-6)
    expected = [8.16 / 8 * (level + 0.5e-3) - level for level in levels]
    assert errors == pytest.approx(expected, abs=1e-9)
    assert worst == pytest.approx(8.16 / 8 * 0.038 - 0.0375, abs=1e-9)


def test_staircase_keeps_the_sign_of_a_low_gain():
    time, shunt, output, plateaus = staircase([0.0, 0.0375], 7.84, -0.2e-3)
    worst, _ = measure.staircase_error(time, shunt, output, 8.0, plateaus, 0.5e-6)
    assert worst == pytest.approx(7.84 / 8 * (0.0375 - 0.2e-3) - 0.0375, abs=1e-9)
    assert worst < -0.9e-3


def test_staircase_rejects_a_window_longer_than_a_plateau():
    time, shunt, output, plateaus = staircase([0.0, 0.0375], 8.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.staircase_error(time, shunt, output, 8.0, plateaus, 5e-6)


# start-up

def test_startup_time_of_a_settling_output():
    time, output = ramped_output(0.240)
    low, high = measure.output_window(0.030, 7.84, 8.16, 2e-3)
    settle, settled, proper = measure.startup_time(time, output, 1e-6, 3e-3, 5e-6, low, high)
    assert settle == pytest.approx(1e-6 * math.log(240 / 3), rel=0.01)
    assert settled == pytest.approx(0.240, rel=1e-4)
    assert proper


@pytest.mark.parametrize("final", [0.0, 0.300])
def test_startup_outside_the_window_reads_the_whole_record(final):
    # a dead bias leaves OUT at REF; a wrong gain settles too high; neither may pass
    time, output = ramped_output(final)
    low, high = measure.output_window(0.030, 7.84, 8.16, 2e-3)
    settle, _, proper = measure.startup_time(time, output, 1e-6, 3e-3, 5e-6, low, high)
    assert not proper
    assert settle == pytest.approx(59e-6)


def test_startup_still_moving_at_the_end_reads_the_whole_record():
    time, output = ramped_output(0.240, settle_tau=40e-6)
    low, high = measure.output_window(0.030, 7.84, 8.16, 2e-3)
    settle, _, proper = measure.startup_time(time, output, 1e-6, 3e-3, 5e-6, low, 0.5)
    assert not proper
    assert settle == pytest.approx(59e-6)


def test_startup_needs_a_record_past_the_window():
    time, output = ramped_output(0.240)
    with pytest.raises(measure.MeasureError):
        measure.startup_time(time, output, 58e-6, 3e-3, 5e-6, 0.2, 0.3)


def test_output_window_for_30_mv():
    low, high = measure.output_window(0.030, 7.84, 8.16, 2e-3)
    assert low == pytest.approx(7.84 * 0.028)
    assert high == pytest.approx(8.16 * 0.032)


# data files

def test_read_table_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(out)\n0 1\n1e-9 nan\n2e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text("0 1\n1 2\n2 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(headless)


# bias start-up band

def test_band_time_of_a_first_order_start():
    time, output = bias_outputs(1e-6, 10e-6)
    settle, proper = measure.band_time(time, [output], [[None, 10e-6]], 1e-6, 0.05, 2e-6)
    assert proper
    assert settle == pytest.approx(1e-6 * math.log(20), rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_band_time_takes_the_slowest_output_in_either_order(order):
    time, quick = bias_outputs(0.5e-6, 10e-6)
    _, slow = bias_outputs(2e-6, 10e-6)
    signals = [quick, slow][::order]
    settle, proper = measure.band_time(time, signals, [[None], [None]], 1e-6, 0.05, 2e-6)
    assert proper
    assert settle == pytest.approx(2e-6 * math.log(20), rel=0.01)


def test_band_time_holds_the_output_to_its_operating_point():
    # settled, but 8% away from the operating point: a false state
    time, output = bias_outputs(1e-6, 9.2e-6)
    settle, proper = measure.band_time(time, [output], [[None, 10e-6]], 1e-6, 0.05, 2e-6)
    assert not proper
    assert settle == pytest.approx(59e-6)


def test_band_time_rejects_a_dead_operating_point():
    time, output = bias_outputs(1e-6, 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.band_time(time, [output], [[0.0]], 1e-6, 0.05, 2e-6)


def test_read_table_takes_one_row_only_when_asked(tmp_path):
    single = tmp_path / "single.txt"
    single.write_text(" vdd out\n 1.8 0.8\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(single)
    table = measure.read_table(single, least_rows=1)
    assert table["vdd"][0] == 1.8 and table["out"][0] == 0.8
