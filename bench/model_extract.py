import math

import numpy as np

from measure import SETTLE_BAND, MeasureError, final_value, settle_time

SLEW_FROM = 0.2      # share of the step where the slope is taken from
SLEW_TO = 0.7        # and where it ends, short of the exponential tail
BIAS_BAND = 0.01     # bias lines settled: within 1% of their final values
FLAT_BAND = 0.01     # open-loop gain flat to 1% at the lowest frequencies
CLOSED_FROM_HZ = 100e3  # closed-loop reference, above the corner of the bench's DC path


def slew_rate(time, signal, start, end, rising):
    """Slope in V/s between SLEW_FROM and SLEW_TO of a step that starts at start.

    The step runs from the signal at start to its final value before end, and must go the
    way that rising says.
    """
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("step window lies outside the run")
    initial = float(np.interp(start, time, signal))
    final = final_value(time, signal, end)
    step = final - initial
    if (step > 0) != rising or step == 0:
        raise MeasureError(f"the step goes {'down' if step < 0 else 'nowhere'} where it should go "
                           f"{'up' if rising else 'down'}")
    # the window opens on the interpolated value at start, so that a step that moves fast
    # against the time points still has its first crossing inside it
    inside = (time > start) & (time <= end)
    progress = np.concatenate(([0.0], (signal[inside] - initial) / step))
    window_time = np.concatenate(([start], time[inside]))
    crossings = []
    for share in (SLEW_FROM, SLEW_TO):
        beyond = np.nonzero(progress >= share)[0]
        if len(beyond) == 0 or beyond[0] == 0:
            raise MeasureError(f"the step never passes {share:.0%} of its height")
        index = beyond[0]
        fraction = (share - progress[index - 1]) / (progress[index] - progress[index - 1])
        crossings.append(window_time[index - 1] + fraction * (window_time[index] - window_time[index - 1]))
    return (SLEW_TO - SLEW_FROM) * abs(step) / (crossings[1] - crossings[0])


def open_loop(frequency, gain):
    """DC gain and gain-bandwidth product (DC gain times the -3 dB frequency) of an open loop."""
    magnitude = np.abs(gain)
    if len(magnitude) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("too few points, or frequency does not increase")
    dc_gain = magnitude[0]
    if abs(magnitude[1] / dc_gain - 1) > FLAT_BAND:
        raise MeasureError("the gain is not flat at the lowest frequencies")
    below = np.nonzero(magnitude < dc_gain / math.sqrt(2))[0]
    if len(below) == 0:
        raise MeasureError("the gain never falls by 3 dB")
    index = below[0]
    fraction = (math.log(dc_gain / math.sqrt(2)) - math.log(magnitude[index - 1])) / (
        math.log(magnitude[index]) - math.log(magnitude[index - 1]))
    corner = math.exp(math.log(frequency[index - 1]) + fraction * math.log(frequency[index] / frequency[index - 1]))
    return float(dc_gain), float(dc_gain * corner)


def capacitance(frequency, current, voltage, at):
    """Capacitance from the current into a node and its voltage, at the sweep point nearest at."""
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    value = (current[index] / voltage[index]).imag / (2 * math.pi * frequency[index])
    if value <= 0:
        raise MeasureError(f"the node is not capacitive at {frequency[index]:.3g} Hz")
    return float(value)


def bias_time(time, lines, start, end):
    """Time from start until every bias line stays within BIAS_BAND of its final value."""
    times = []
    for signal in lines:
        final = final_value(time, signal, end)
        if final <= 0:
            raise MeasureError("a bias line ends at or below 0 V")
        times.append(settle_time(time, signal, start, end, final, band=BIAS_BAND * final))
    return max(times)


def closed_loop_tau(frequency, response):
    """Time constant 1/(2 pi f3) of a closed loop, with f3 where its magnitude is 3 dB below its
    value at CLOSED_FROM_HZ."""
    magnitude = np.abs(response)
    if len(magnitude) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("too few points, or frequency does not increase")
    start = int(np.argmin(np.abs(np.log(frequency / CLOSED_FROM_HZ))))
    level = magnitude[start] / math.sqrt(2)
    below = np.nonzero(magnitude[start:] < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the closed loop never falls by 3 dB")
    index = start + below[0]
    fraction = (math.log(level) - math.log(magnitude[index - 1])) / (
        math.log(magnitude[index]) - math.log(magnitude[index - 1]))
    corner = math.exp(math.log(frequency[index - 1]) + fraction * math.log(frequency[index] / frequency[index - 1]))
    return 1 / (2 * math.pi * corner)


def rail_table(time, signal, start, step):
    """The signal from start to the end of the run on a uniform grid of step."""
    if not time[0] <= start < time[-1]:
        raise MeasureError("table start lies outside the run")
    grid = start + step * np.arange(int((time[-1] - start) / step + 1e-6) + 1)
    return np.interp(grid, time, signal)


def recovery_tau(step, slew, settle, band=SETTLE_BAND):
    """Time constant with which a pull of step at rate step/tau, clamped to slew, settles to band
    in settle, as the model moves."""
    step = abs(step)
    if step <= band or settle <= 0:
        raise MeasureError("the recovery starts inside its band")

    def settling(tau):
        linear = slew * tau
        if step > linear:
            return (step - linear) / slew + tau * math.log(linear / band)
        return tau * math.log(step / band)

    low, high = band / slew, settle
    if not settling(low) < settle < settling(high):
        raise MeasureError(f"no time constant settles a {step:.3f} V recovery in {settle * 1e9:.1f} ns")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if settling(middle) < settle:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)
