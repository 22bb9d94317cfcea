"""Figures that the benches compute from ngspice data files."""

import numpy as np


class MeasureError(Exception):
    """The data cannot give the figure; the bench must not print one."""


class BelowUnity(MeasureError):
    """The return ratio stays below 0 dB at every frequency, so it has no crossing."""

    def __init__(self, peak_db):
        super().__init__(f"the return ratio never reaches 0 dB (peak {peak_db:.2f} dB)")
        self.peak_db = peak_db


def read_table(path, least_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 1 + least_rows:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path} has no header of vector names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path} line {number} is not numeric") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _window(time, end, window):
    """Samples in the window before end; a sample at end belongs to the next step unless it is the last."""
    if end < time[-1]:
        return (time >= end - window) & (time < end)
    return time >= end - window


def _sorted_by(x, *others):
    x = np.asarray(x, dtype=float)
    order = np.argsort(x, kind="stable")
    return (x[order],) + tuple(np.asarray(other)[order] for other in others)


def _crossings(x, y, level, log_x=False):
    """Interpolated places where y passes level, with +1 for rising and -1 for falling."""
    found = []
    position = np.log10(x) if log_x else x
    for index in range(len(y) - 1):
        below, above = y[index] - level, y[index + 1] - level
        if below == 0 and above == 0:
            continue
        if (below < 0 <= above) or (below >= 0 > above):
            share = below / (below - above)
            place = position[index] + share * (position[index + 1] - position[index])
            found.append((10 ** place if log_x else place, 1 if above >= 0 else -1, index, share))
    return found


def phase_margin(frequency, loop_gain):
    """Margin of a return ratio at its highest falling 0 dB crossing.

    The return ratio is positive at low frequency for negative feedback, so the margin is
    180 degrees plus its phase there. The gain margin is read where the phase first falls
    through -180 degrees, and is None where it never does.
    """
    frequency, loop_gain = _sorted_by(frequency, np.asarray(loop_gain, dtype=complex))
    if len(frequency) < 3 or np.any(frequency <= 0):
        raise MeasureError("the return ratio needs three or more positive frequencies")
    if np.any(np.abs(loop_gain) == 0):
        raise MeasureError("the return ratio is zero somewhere, so the loop is open")
    gain_db = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if np.all(gain_db < 0):
        raise BelowUnity(float(np.max(gain_db)))
    falling = [cross for cross in _crossings(frequency, gain_db, 0.0, log_x=True) if cross[1] < 0]
    if not falling:
        raise MeasureError("the return ratio never falls through 0 dB")
    crossing, _, index, share = falling[-1]
    phase_there = phase[index] + share * (phase[index + 1] - phase[index])
    margin = 180.0 + phase_there
    gain_margin = None
    for place, direction, at, part in _crossings(frequency, phase, -180.0, log_x=True):
        if direction < 0:
            gain_margin = -(gain_db[at] + part * (gain_db[at + 1] - gain_db[at]))
            break
    return {"pm_deg": margin, "gm_db": gain_margin, "crossing_hz": crossing,
            "crossings": len(falling)}


def tian_return_ratio(voltage_run, current_run):
    """Return ratio from Tian's two injections.

    Each run gives the voltage at the injection node (the amplifier-input side of the probe's
    voltage source) and the current through that source, as complex arrays.
    """
    voltage_1, current_1 = (np.asarray(part, dtype=complex) for part in voltage_run)
    voltage_2, current_2 = (np.asarray(part, dtype=complex) for part in current_run)
    determinant = 2 * (current_1 * voltage_2 - voltage_1 * current_2) + voltage_1 + current_2
    if np.any(determinant == 0) or np.any(determinant == 1):
        raise MeasureError("the probe runs are degenerate")
    return -1.0 / (1.0 - 1.0 / determinant)


def record_end(time, end):
    """Refuse a record whose last sample comes before the bench's end time."""
    if not end > 0:
        raise MeasureError("the bench's end time must be positive")
    last = float(np.max(time))
    if last < end * (1 - 1e-9):
        raise MeasureError(f"the record ends at {last:.6g} s, before the bench's end at {end:.6g} s")


def _step_levels(time, signal, start, end, final_window):
    """Value at start, final value and the final window of a step; the signal sorted by time."""
    time, signal = _sorted_by(time, signal)
    end = time[-1] if end is None else end
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("the step lies outside the record")
    window = final_window if final_window is not None else 0.05 * (end - start)
    tail = _window(time, end, window)
    if np.count_nonzero(tail) < 2:
        raise MeasureError("too few points to take a final value")
    final = float(np.mean(signal[tail]))
    initial = float(np.interp(start, time, signal))
    if final == initial:
        raise MeasureError("the signal does not step")
    return time, signal, end, window, tail, initial, final


def settling_time(time, signal, start, tolerance, end=None, final_window=None):
    """Time from start until signal stays within tolerance times the step of its final value.

    The step is the final value less the value at start. The final value is the mean over
    final_window before end (default: the last 5% of the record after start).
    """
    time, signal, end, window, tail, initial, final = _step_levels(time, signal, start, end,
                                                                   final_window)
    step = final - initial
    band = abs(tolerance * step)
    drift = abs(signal[tail][-1] - signal[tail][0])
    if drift > band:
        raise MeasureError("the signal still drifts by more than the band in the final window")
    inside = (time >= start) & (time <= end)
    t_in, v_in = time[inside], signal[inside]
    outside = np.abs(v_in - final) > band
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last == len(t_in) - 1 or t_in[last] >= end - window:
        raise MeasureError("the signal has not settled before the final window")
    error_0 = abs(v_in[last] - final) - band
    error_1 = abs(v_in[last + 1] - final) - band
    share = error_0 / (error_0 - error_1) if error_0 != error_1 else 0.0
    return float(t_in[last] + share * (t_in[last + 1] - t_in[last]) - start)


def overshoot(time, signal, start, end=None, final_window=None):
    """Greatest excursion past the final value between start and end, as a share of the step.

    The levels are those of settling_time; a signal that never passes its final value gives 0.
    """
    time, signal, end, _, _, initial, final = _step_levels(time, signal, start, end, final_window)
    step = final - initial
    inside = (time >= start) & (time <= end)
    beyond = np.max((signal[inside] - final) * np.sign(step))
    return max(0.0, float(beyond) / abs(step))


def staircase_error(time, shunt, output, gain, plateaus, window):
    """Worst input-referred error over the settled end of each plateau.

    shunt is V(INP) - V(INN) and output is V(OUT) - V(REF), both in volts; plateaus is a
    list of (start, end) times; the error is output/gain - shunt, averaged over the last
    window seconds of each plateau. Returns the signed worst error and each plateau's.
    """
    time, shunt, output = _sorted_by(time, shunt, output)
    if gain <= 0:
        raise MeasureError("the ideal gain must be positive")
    if not plateaus:
        raise MeasureError("no plateau to judge")
    errors = []
    for start, end in plateaus:
        if not (time[0] <= start < end <= time[-1]) or window <= 0 or window > end - start:
            raise MeasureError(f"plateau {start}..{end} does not fit the record and window")
        chosen = _window(time, end, window)
        if np.count_nonzero(chosen) < 2:
            raise MeasureError(f"plateau {start}..{end} has too few points")
        errors.append(float(np.mean(output[chosen] / gain - shunt[chosen])))
    worst = max(errors, key=abs)
    return worst, errors


def _time_inside(time, outside, start, tail):
    """Time after start at which outside last clears, and whether it is clear in the tail.

    Where it is not clear in the tail, the time is the whole record after start.
    """
    late = outside & (time >= start)
    if not late.any():
        return 0.0, True
    if (outside & tail).any():
        return float(time[-1] - start), False
    last = int(np.nonzero(late)[0][-1])
    return float(time[last + 1] - start), True


def startup_time(time, output, ramp_end, band, window, low, high):
    """Time from ramp_end until output stays within band of its settled value.

    The settled value is the mean over the last window seconds. Where it lies outside
    low..high, the output never reached a proper value in the record, so the time given is
    the whole record after ramp_end, a lower bound that fails any limit shorter than it.
    Returns the time, the settled value and whether that value was proper.
    """
    time, output = _sorted_by(time, output)
    if not time[0] <= ramp_end < time[-1] - window:
        raise MeasureError("the record ends before the settled window")
    tail = time >= time[-1] - window
    settled = float(np.mean(output[tail]))
    if not low <= settled <= high:
        return float(time[-1] - ramp_end), settled, False
    settle, proper = _time_inside(time, np.abs(output - settled) > band, ramp_end, tail)
    return settle, settled, proper


def band_time(time, signals, targets, start, fraction, window):
    """Time from start until every signal stays within fraction of each of its targets.

    signals is a list of arrays; targets holds, for each signal, the values it must approach
    (for the bias: its end value and its operating point). An end value is taken as the mean
    over the last window seconds where the target is None. Returns the time and whether every
    signal was inside its bands over that last window; where one was not, the time is the
    whole record after start.
    """
    if len(signals) != len(targets) or not signals:
        raise MeasureError("each signal needs its own targets")
    time, *signals = _sorted_by(time, *[np.asarray(signal, dtype=float) for signal in signals])
    if not time[0] <= start < time[-1] - window:
        raise MeasureError("the record ends before the settled window")
    tail = time >= time[-1] - window
    outside = np.zeros(len(time), dtype=bool)
    for signal, wanted in zip(signals, targets):
        for target in wanted:
            value = float(np.mean(signal[tail])) if target is None else float(target)
            if value == 0:
                raise MeasureError("a target of zero has no relative band")
            outside |= np.abs(signal / value - 1) > fraction
    return _time_inside(time, outside, start, tail)


def output_window(shunt, gain_low, gain_high, offset):
    """Lowest and highest V(OUT) - V(REF) that the gain and offset limits allow."""
    values = [gain * (shunt + sign * offset) for gain in (gain_low, gain_high) for sign in (-1, 1)]
    return min(values), max(values)

