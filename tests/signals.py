import numpy as np

FREQUENCY = np.logspace(2, 10, 1601)


def two_pole(frequency, unity=1e7, pole=1e7):
    s = 2j * np.pi * frequency
    return 2 * np.pi * unity / (s * (1 + s / (2 * np.pi * pole)))


def probe_runs(gain, output_impedance, input_admittance):
    # driver output v_A = -H v_x + Z_o i; source from A (-) to x (+); current injected at x
    denominator = 1 + gain + output_impedance * input_admittance
    voltage_1 = 1 / denominator
    current_1 = -input_admittance * voltage_1
    voltage_2 = output_impedance / denominator
    current_2 = 1 - input_admittance * voltage_2
    return (voltage_1, current_1), (voltage_2, current_2)


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def staircase(levels, gain, offset, step=2e-6, points=400):
    time = np.concatenate([np.linspace(i * step, (i + 1) * step, points, endpoint=False)
                           for i in range(len(levels))])
    shunt = np.repeat(levels, points)
    output = gain * (shunt + offset)
    edges = [i * step for i in range(len(levels))]
    return time, shunt, output, list(zip(edges, edges[1:] + [time[-1]]))


def ramped_output(final, settle_tau=1e-6, ramp_end=1e-6, time=None):
    time = np.linspace(0, 60e-6, 60001) if time is None else time
    lag = np.clip(time - ramp_end, 0.0, None)
    output = np.where(time < ramp_end, 0.0, final * (1 - np.exp(-lag / settle_tau)))
    return time, output


def bias_outputs(settle_tau, final, late_start=1e-6, time=None):
    time = np.linspace(0, 60e-6, 60001) if time is None else time
    lag = np.clip(time - late_start, 0.0, None)
    rise = np.where(time < late_start, 0.0, 1 - np.exp(-lag / settle_tau))
    return time, final * rise
