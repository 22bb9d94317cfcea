"""Behavioural model of the non-ideal DVCC and of the ironshunt channel built from two of them.

Each DVCC obeys its terminal equations with the errors of its ports:

    V_X - V_REF = alpha (V_Y1 - V_Y2) + V_os - R_X I_X     voltage tracking, X resistance
    I_Z = +/- beta I_X + I_Zos + G_Z V_Z                    current tracking, Z conductance

with C_Y at Y1, C_Z at Z and a voltage tracking that falls off with frequency as its block
bench measures it. The sense DVCC forces V_S across R_G and drives
R from its Z+; the filter DVCC holds OUT at its CF node through X, and its Z- returns every
current that X delivers to CF and the MIM array, so that

    V(OUT) - V(REF) = alpha beta R_par / (R_G + R_X) V_S / (1 + s R C_eff)

at low frequency, with R_par the resistor in parallel with both Z ports.
"""

import json
import math
from dataclasses import dataclass

import numpy as np

# the rows of the specification that the model is held to
GAIN_LIMITS = (7.84, 8.16)
OFFSET_LIMIT_V = 2.0e-3
NOISE_BAND_HZ = (1e3, 1.59e6)


class ModelError(Exception):
    """The parameters cannot make a model."""


@dataclass(frozen=True)
class Dvcc:
    alpha: float          # voltage tracking at the operating common mode
    beta: float           # current tracking, chord over 3 to 27 uA
    r_x: float            # X resistance, ohm, mean of 3 and 27 uA
    g_z: float            # Z conductance, S
    c_z: float            # Z capacitance, F
    c_y: float            # Y1 capacitance, F
    tracking_table: tuple  # (frequency, alpha(f) / alpha) of the voltage tracking from its block bench
    offset: float         # input offset at zero X current, V
    z_offset: float       # Z current at zero X current, A
    offset_sigma: float   # input-referred offset sigma, V (sense) or Z offset sigma, A (filter)
    noise_white: float    # input noise density, V/rtHz (sense) or Z noise density, A/rtHz (filter)
    noise_corner: float   # flicker corner of that density, Hz
    impedance_table: tuple = None  # (frequency, Z_X(f)) where measured; else R_X at every frequency
    copy_table: tuple = None       # (frequency, beta(f) / beta) where measured; else flat
    node_table: tuple = None       # (frequency, Y(f)) of the filter cell at CF with OUT open, S

    def tracking(self, frequency):
        """alpha(f), read between the measured points of the tracking on a log scale."""
        return self.alpha * _between(self.tracking_table, frequency, "tracking")

    def x_impedance(self, frequency):
        if self.impedance_table is None:
            return self.r_x + 0 * np.asarray(frequency, dtype=float)
        return _between(self.impedance_table, frequency, "X impedance")

    def copy(self, frequency):
        """beta(f)."""
        if self.copy_table is None:
            return self.beta + 0 * np.asarray(frequency, dtype=float)
        return self.beta * _between(self.copy_table, frequency, "Z copy")

    def tracking_bandwidth(self):
        """Where |alpha(f)| first falls 3 dB below its value at the lowest measured frequency."""
        points, response = self.tracking_table
        level = np.abs(np.asarray(response))
        below = np.nonzero(level < level[0] / math.sqrt(2))[0]
        if len(below) == 0:
            return float("inf")
        index = below[0]
        share = (level[index - 1] - level[0] / math.sqrt(2)) / (level[index - 1] - level[index])
        return float(10 ** (math.log10(points[index - 1]) + share * math.log10(points[index] / points[index - 1])))


def _between(table, frequency, name):
    points, response = table
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency > points[-1] * (1 + 1e-9)):
        raise ModelError(f"the {name} is measured only to {points[-1]:.3g} Hz")
    place = np.log10(np.maximum(frequency, points[0]))
    scale = np.log10(points)
    return np.interp(place, scale, np.real(response)) + 1j * np.interp(place, scale, np.imag(response))


def flat_tracking(top=1e10):
    """The tracking of a DVCC with no roll-off."""
    return ((1.0, top), (1.0 + 0j, 1.0 + 0j))


@dataclass(frozen=True)
class Channel:
    sense: Dvcc
    filter: Dvcc
    r: float              # R, the sense load and filter resistor, ohm
    r_g: float            # R_G, ohm
    c_array: float        # the MIM array on CF, F
    c_r: float            # capacitance of the R string seen at OUT, F
    c_load: float         # the next stage at OUT, F
    gain_sigma: float = 0.0   # relative sigma of the DC gain from device mismatch


def parallel_r(channel):
    """R in parallel with the sense Z+ and with the filter's Z- seen through its X follower."""
    conductance = (1 / channel.r + channel.sense.g_z
                   + channel.filter.g_z / (channel.filter.alpha * channel.filter.beta))
    return 1 / conductance


def dc_gain(channel):
    sense = channel.sense
    return sense.alpha * sense.beta * parallel_r(channel) / (channel.r_g + sense.r_x)


def ideal_gain(channel):
    return channel.r / channel.r_g


def gain_errors(channel):
    """Share of the DC gain lost to each port error, as a fraction of R / R_G."""
    sense, filt = channel.sense, channel.filter
    return {
        "alpha": sense.alpha - 1,
        "beta": sense.beta - 1,
        "r_x": -sense.r_x / (channel.r_g + sense.r_x),
        "r_z": -channel.r * sense.g_z,
        "filter_r_z": -channel.r * filt.g_z / (filt.alpha * filt.beta),
    }


def c_cf(channel):
    """The integrating node: the MIM array with the filter DVCC's own capacitance at CF."""
    return channel.c_array + channel.filter.c_z + channel.filter.c_y


def c_out(channel):
    return channel.c_load + channel.sense.c_z + channel.c_r


def c_eff(channel):
    filt = channel.filter
    return c_out(channel) + c_cf(channel) / (filt.alpha * filt.beta)


def ideal_cutoff(channel):
    return 1 / (2 * math.pi * channel.r * c_eff(channel))


def output_impedance(channel, frequency):
    """Z(OUT) to the Z+ current: R, both Z ports, C_OUT and the filter loop through CF."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    filt = channel.filter
    if filt.node_table is None:
        node = s * c_cf(channel) + filt.g_z
    else:
        node = _between(filt.node_table, frequency, "CF admittance")
    loop = node / (filt.copy(frequency) * filt.tracking(frequency) + filt.x_impedance(frequency) * node)
    return 1 / (1 / channel.r + channel.sense.g_z + s * c_out(channel) + loop)


def transfer(channel, frequency):
    """(V(OUT) - V(REF)) / V_S over frequency."""
    sense = channel.sense
    current = sense.tracking(frequency) * sense.beta / (channel.r_g + sense.r_x)
    return current * output_impedance(channel, frequency)


def cutoff(channel, low=1e3, high=3e8):
    """The last frequency where |H| falls through |H(0)| / sqrt(2)."""
    frequency = np.logspace(math.log10(low), math.log10(high), 4001)
    level = np.abs(transfer(channel, frequency)) / abs(dc_gain(channel))
    below = np.nonzero(level < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the model's response never falls 3 dB inside its sweep")
    above = np.nonzero(level[:below[-1]] >= 1 / math.sqrt(2))[0]
    if len(above) == 0:
        raise ModelError("the model's response starts 3 dB down")
    index = above[-1]
    lower, upper = frequency[index], frequency[index + 1]
    for _ in range(60):
        middle = math.sqrt(lower * upper)
        if abs(transfer(channel, middle)) / abs(dc_gain(channel)) >= 1 / math.sqrt(2):
            lower = middle
        else:
            upper = middle
    return math.sqrt(lower * upper)


def offset(channel):
    """Input-referred offset, mean and sigma, V.

    The sense DVCC adds its own offset and its Z+ copy error referred through R_G. The filter
    adds only the current offset of its Z-, because at DC the integrator holds the Z- current
    at zero, so X must deliver I_Zos / beta into R, whatever the filter's voltage offset.
    """
    sense, filt = channel.sense, channel.filter
    transconductance = sense.alpha * sense.beta / (channel.r_g + sense.r_x)
    mean = (sense.offset / sense.alpha + sense.z_offset / transconductance
            + filt.z_offset / (filt.beta * transconductance))
    sigma = math.hypot(sense.offset_sigma, filt.offset_sigma / (filt.beta * transconductance))
    return mean, sigma


def offset_bound(channel):
    """|mean| + 3 sigma, the figure of the offset row."""
    mean, sigma = offset(channel)
    return abs(mean) + 3 * sigma


def input_noise_density(channel, frequency):
    """Input-referred noise density, V/rtHz: the sense DVCC and the filter's Z- current."""
    frequency = np.asarray(frequency, dtype=float)
    sense, filt = channel.sense, channel.filter
    transconductance = sense.alpha * sense.beta / (channel.r_g + sense.r_x)
    sense_power = sense.noise_white ** 2 * (1 + sense.noise_corner / frequency)
    filter_power = (filt.noise_white / (filt.beta * transconductance)) ** 2 * (1 + filt.noise_corner / frequency)
    return np.sqrt(sense_power + filter_power)


def input_noise(channel, band=NOISE_BAND_HZ, points=2001):
    """Input-referred noise integrated over the band, V rms."""
    frequency = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    power = input_noise_density(channel, frequency) ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


# parameter files

def _number(table, key, where, positive=False):
    if key not in table:
        raise ModelError(f"{where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}.{key} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"{where}.{key} must be positive, not {value}")
    return float(value)


def _section(table, key, where):
    value = table.get(key)
    if not isinstance(value, dict):
        raise ModelError(f"{where} has no section {key}")
    return value


def _by_common_mode(table, key, where):
    """{common mode: value} of a parameter measured at several common modes."""
    value = table.get(key)
    if not isinstance(value, dict) or not value:
        raise ModelError(f"{where} has no {key} by common mode")
    found = {}
    for common, item in value.items():
        try:
            level = float(common)
        except ValueError:
            raise ModelError(f"{where}.{key} has a common mode that is not a number: {common!r}") from None
        found[level] = _number(value, common, f"{where}.{key}")
    return dict(sorted(found.items()))


def at_common_mode(values, common):
    """A parameter at this common mode: exact at a measured one, else the polynomial through them."""
    levels = np.array(list(values))
    if common < levels[0] - 1e-9 or common > levels[-1] + 1e-9:
        raise ModelError(f"common mode {common} V lies outside the measured {levels[0]} to {levels[-1]} V")
    coefficients = np.polyfit(levels, np.array(list(values.values())), len(levels) - 1)
    return float(np.polyval(coefficients, common))


def read_parameters(path):
    """The parameter file that the model bench wrote, checked for every field the model uses."""
    try:
        with open(path) as handle:
            table = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    if not isinstance(table, dict):
        raise ModelError(f"{path} does not hold a table")
    for name in ("passives", "sense", "filter"):
        _section(table, name, path)
    return table


SENSE_FIXED = ("c_z", "c_y", "noise_white", "noise_corner")
SENSE_BY_COMMON_MODE = ("beta", "r_x", "g_z", "offset", "z_offset", "offset_sigma", "gain_sigma")
FILTER_FIXED = ("alpha", "beta", "r_x", "g_z", "c_z", "c_y", "offset", "z_offset", "offset_sigma",
                "noise_white", "noise_corner")
POSITIVE = {"alpha", "beta", "c_z", "c_y", "r", "r_g", "c_array", "noise_white"}
NON_NEGATIVE = {"r_x", "g_z", "c_r", "c_load", "offset_sigma", "gain_sigma", "noise_corner"}


def _checked(value, key, where):
    if key in POSITIVE and value <= 0:
        raise ModelError(f"{where}.{key} must be positive, not {value}")
    if key in NON_NEGATIVE and value < 0:
        raise ModelError(f"{where}.{key} must not be negative, not {value}")
    return value


def read_tracking(table, where, key="tracking", unity=True):
    """(frequency, response) of a table over frequency: rising frequencies, finite values, and
    1 at the start where the table is relative."""
    value = table.get(key)
    if not isinstance(value, dict):
        raise ModelError(f"{where} has no {key} table")
    try:
        columns = [np.array(value[name], dtype=float) for name in ("frequency", "real", "imag")]
        if len({column.shape for column in columns}) != 1:
            raise ValueError
        points, response = columns[0], columns[1] + 1j * columns[2]
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{where}.{key} is not a table of frequency, real and imag of one length") from None
    if points.ndim != 1 or len(points) < 2 or points.shape != response.shape:
        raise ModelError(f"{where}.{key} has columns of different lengths or fewer than two rows")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(response))) or points[0] <= 0 \
            or np.any(np.diff(points) <= 0):
        raise ModelError(f"{where}.{key} needs rising positive frequencies and finite values")
    if unity and abs(response[0] - 1) > 0.01:
        raise ModelError(f"{where}.{key} does not start at 1")
    return tuple(points), tuple(response)


def channel_at(table, common, c_load=None):
    """The Channel of a parameter table at one input common mode."""
    passives, sense, filt = (table[name] for name in ("passives", "sense", "filter"))
    alpha = at_common_mode(_by_common_mode(sense, "alpha", "sense"), common)
    values = {key: _checked(_number(sense, key, "sense"), key, "sense") for key in SENSE_FIXED}
    for key in SENSE_BY_COMMON_MODE:
        values[key] = _checked(at_common_mode(_by_common_mode(sense, key, "sense"), common), key, "sense")
    gain_sigma = values.pop("gain_sigma")
    sense_dvcc = Dvcc(alpha=_checked(alpha, "alpha", "sense"), tracking_table=read_tracking(sense, "sense"), **values)
    filter_dvcc = Dvcc(tracking_table=read_tracking(filt, "filter"),
                       impedance_table=read_tracking(filt, "filter", "x_impedance", unity=False),
                       copy_table=read_tracking(filt, "filter", "copy"),
                       node_table=read_tracking(filt, "filter", "cf_admittance", unity=False),
                       **{key: _checked(_number(filt, key, "filter"), key, "filter") for key in FILTER_FIXED})
    numbers = {key: _checked(_number(passives, key, "passives"), key, "passives")
               for key in ("r", "r_g", "c_array", "c_r", "c_load")}
    if c_load is not None:
        numbers["c_load"] = c_load
    return Channel(sense=sense_dvcc, filter=filter_dvcc, gain_sigma=gain_sigma, **numbers)
