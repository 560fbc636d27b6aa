import numpy as np

FINAL_WINDOW = 100e-9  # final value: mean over the last 100 ns of a phase
SETTLE_BAND = 0.8e-3   # settled: within 0.8 mV of the final value
LOGIC_THRESHOLD = 0.5  # share of the swing at which a phase edge is taken
OPERATING_POINT = {"v(sum)": 0.9, "v(out)": 0.9}  # V, intended with vcm at 0.9 V
OPERATING_BAND = 50e-3


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no time column in the header")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: a row does not have {len(header)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: too few rows or a value that is not a number")
    columns = {"time": data[:, 0]}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    if np.any(np.diff(columns["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def edges(time, signal, rising):
    """Times at which a logic signal crosses half its swing, rising or falling."""
    threshold = signal.min() + LOGIC_THRESHOLD * (signal.max() - signal.min())
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"no sample at {when:.4g} s")
    return float(np.interp(when, time, signal))


def final_value(time, signal, end, window=FINAL_WINDOW):
    """Time-weighted mean of the signal over the window that ends at end."""
    if end - window < time[0] or end > time[-1]:
        raise MeasureError(f"final window ending at {end:.4g} s lies outside the run")
    grid = np.linspace(end - window, end, 201)
    return float(np.mean(np.interp(grid, time, signal)))


def settle_time(time, signal, start, end, final, band=SETTLE_BAND):
    """Time from start after which the signal stays within band of final, up to end.

    A signal that is still outside the band at end gives end - start.
    """
    if start >= end or start < time[0] or end > time[-1]:
        raise MeasureError("settling window lies outside the run")
    inside = (time >= start) & (time <= end)
    window_time = np.concatenate(([start], time[inside], [end]))
    error = np.abs(np.interp(window_time, time, signal) - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(window_time) - 1:
        return end - start
    # interpolate the last exit from the band
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(window_time[last] + fraction * (window_time[last + 1] - window_time[last]) - start)


def worst(values, key):
    """The value whose key is largest, the first of equals."""
    if not values:
        raise MeasureError("nothing to choose from")
    return max(values, key=key)


def read_complex(path, names):
    """Frequency and complex columns of an ngspice wrdata file of an ac analysis."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
        data = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "frequency" or data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise MeasureError(f"{path}: not a frequency table")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not a number")
    columns = {"frequency": data[:, 0]}
    for name in names:
        index = [i for i, token in enumerate(header) if token == name]
        if len(index) != 2:
            raise MeasureError(f"{path}: no complex column {name}")
        columns[name] = data[:, index[0]] + 1j * data[:, index[1]]
    return columns


def read_point(path, names):
    """Values of an ngspice wrdata file written after an operating point."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            row = [float(value) for value in handle.readline().split()]
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(row) != len(header):
        raise MeasureError(f"{path}: header and values differ in length")
    values = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no value {name}")
        values[name] = row[header.index(name)]
    return values


def loop_gain(voltage_run, current_run):
    """Loop gain from a voltage and a current injection at one break (Middlebrook).

    Voltage run: the series source drives the load side; tv = -v(xa)/v(out).
    Current run: the shunt source feeds xa; ti = i(vmeas)/i(vinj), which is minus the current
    leaving the amplifier over the current entering the load side.
    """
    tv = -voltage_run["v(xa)"] / voltage_run["v(out)"]
    ti = current_run["i(vmeas)"] / current_run["i(vinj)"]
    return (tv * ti - 1) / (tv + ti + 2)


def check_operating_point(values):
    """Fail unless every node of OPERATING_POINT lies within the band of its intended voltage."""
    for node, intended in OPERATING_POINT.items():
        if node not in values:
            raise MeasureError(f"no operating point for {node}")
        if abs(values[node] - intended) > OPERATING_BAND:
            raise MeasureError(f"{node} is {values[node]:.4f} V, more than 50 mV from {intended} V")


def loop_phase(gain):
    """Unwrapped phase in degrees, shifted by whole turns to start within 180 degrees of 0."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase - 360 * np.round(phase[0] / 360)


def unity_crossing(gain):
    """First sample with |gain| at or below 1, and where 1 falls between the sample before and it."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to 1")
    index = below[0]
    log_magnitude = np.log(magnitude[index - 1:index + 1])
    return index, log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])


def log_between(values, index, fraction):
    """Geometric interpolation from sample index - 1 towards sample index."""
    return float(np.exp(np.log(values[index - 1]) + fraction * np.log(values[index] / values[index - 1])))


def crossover_phase(gain):
    """Unwrapped phase, the unity crossing (sample and fraction) and the phase interpolated there."""
    index, fraction = unity_crossing(gain)
    phase = loop_phase(gain)
    return phase, index, fraction, phase[index - 1] + fraction * (phase[index] - phase[index - 1])


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first fall of |gain| through 1, and that frequency."""
    _, index, fraction, phase_at = crossover_phase(gain)
    return 180 + phase_at, log_between(frequency, index, fraction)


def gain_margin(frequency, gain):
    """Gain margin in dB at the first -180 degrees of phase above the crossover, and that frequency."""
    phase, index, _, phase_at = crossover_phase(gain)
    if phase_at <= -180:
        raise MeasureError("loop phase is already past -180 degrees at the unity-gain crossover")
    past = np.nonzero(phase[index:] <= -180)[0]
    if len(past) == 0:
        raise MeasureError("loop phase never reaches -180 degrees within the sweep")
    index += past[0]
    fraction = (phase[index - 1] + 180) / (phase[index - 1] - phase[index])
    magnitude = log_between(np.abs(gain), index, fraction)
    return float(-20 * np.log10(magnitude)), log_between(frequency, index, fraction)
