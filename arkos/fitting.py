"""Readings of the transistor runs and the fits that give the channel model its parameters."""

from dataclasses import dataclass

import numpy as np
from scipy import optimize

from . import waves


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Level:
    """One input level of an on-resistance run, with the windows where the test current is +I and -I."""

    volts: float
    up: tuple
    down: tuple


def window_mean(time, values, start, stop):
    """Time average over [start, stop], with both ends interpolated."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if stop <= start:
        raise FitError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise waves.WaveError(f"window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    area = np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2)
    return float(area / (stop - start))


def on_resistance(time, drop, levels, current):
    """{volts: ohm} from the drop across the switch under +current and -current at each level."""
    if current <= 0:
        raise FitError("the test current must be positive")
    found = {}
    for level in levels:
        high = window_mean(time, drop, *level.up)
        low = window_mean(time, drop, *level.down)
        resistance = (high - low) / (2 * current)
        if not np.isfinite(resistance) or resistance <= 0:
            raise FitError(f"on-resistance at {level.volts:g} V reads {resistance:g} ohm")
        found[level.volts] = resistance
    return found


def polynomial(resistance, degree=3):
    """Coefficients, constant term first, of the polynomial in the input level through the measured points."""
    levels = sorted(resistance)
    if len(levels) < degree + 1:
        raise FitError(f"{len(levels)} levels cannot fix a polynomial of degree {degree}")
    values = [resistance[level] for level in levels]
    return [float(c) for c in np.polynomial.polynomial.polyfit(levels, values, degree)]


def evaluate(coefficients, level):
    return float(np.polynomial.polynomial.polyval(level, coefficients))


def largest_gap(model, transistors):
    """(percent, level) of the largest gap between model and transistors, relative to the transistors."""
    if not transistors:
        raise FitError("no transistor levels to compare")
    missing = sorted(set(transistors) - set(model))
    if missing:
        raise FitError(f"the model has no value at {', '.join(f'{level:g} V' for level in missing)}")
    gaps = {level: 100 * abs(model[level] - value) / value for level, value in transistors.items()}
    level = max(gaps, key=gaps.get)
    return gaps[level], level


def droop_rate(time, values, start, stop):
    """Rate of fall in V/s over a window, from a straight-line fit; a rising voltage gives a negative rate."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise waves.WaveError(f"window {start:g} to {stop:g} s is not inside the run")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise FitError(f"fewer than three points between {start:g} and {stop:g} s")
    slope, _ = np.polyfit(time[inside], values[inside], 1)
    return float(-slope)


def recharge_time(time, values, start, stop):
    """Time constant of a settling step, from its 10 to 90 % time; the step ends at the value at stop."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    first = waves.value_at(time, values, start)
    step = waves.value_at(time, values, stop) - first
    if abs(step) < 1e-3:
        raise FitError(f"the voltage moves only {step * 1e3:.3g} mV, too little to time a recharge")
    rising = step > 0
    early = waves.crossing(time, values, first + 0.1 * step, rising, start)
    late = waves.crossing(time, values, first + 0.9 * step, rising, early)
    if late > stop:
        raise FitError(f"the recharge has not reached 90 % by {stop:g} s")
    return float((late - early) / np.log(9))


def bandwidth(frequency, response):
    """-3 dB frequency from the lowest frequency's gain, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = 20 * np.log10(np.abs(np.asarray(response)))
    target = gain[0] - 3.0
    below = np.flatnonzero(gain < target)
    if not len(below) or below[0] == 0:
        raise FitError(f"the gain never falls 3 dB below {gain[0]:.3g} dB up to {frequency[-1]:g} Hz")
    k = int(below[0])
    share = (target - gain[k - 1]) / (gain[k] - gain[k - 1])
    return float(10 ** (np.log10(frequency[k - 1]) + share * np.log10(frequency[k] / frequency[k - 1])))


@dataclass(frozen=True)
class ReceivePath:
    """Series resistance from the pad to rx, with the capacitance on each side."""

    resistance: float
    pad_capacitance: float
    rx_capacitance: float

    def response(self, frequency, source, load):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        g_source, g_series, g_load = 1 / source, 1 / self.resistance, 1 / load
        pad_side = g_source + g_series + s * self.pad_capacitance
        rx_side = g_series + g_load + s * self.rx_capacitance
        return g_source * g_series / (pad_side * rx_side - g_series ** 2)


def receive_path(frequency, response, source, load, span=2.0):
    """Two-pole receive path fitted to a measured response up to span times its bandwidth."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) != len(response) or len(frequency) < 8:
        raise FitError("the receive response needs at least eight frequencies")
    corner = bandwidth(frequency, response)
    used = frequency <= span * corner
    low_gain = abs(response[0])
    if not 0 < low_gain < 1:
        raise FitError(f"the low-frequency gain is {low_gain:g}, outside 0 to 1")
    series = max(load * (1 / low_gain - 1) - source, 1.0)
    rx_side = 1 / (2 * np.pi * corner * (series + source))
    start = np.log([series, 0.2 * rx_side, rx_side])

    def residuals(logs):
        path = ReceivePath(*np.exp(logs))
        error = path.response(frequency[used], source, load) / response[used] - 1
        return np.concatenate([error.real, error.imag])

    bounds = (np.log([0.1, 1e-16, 1e-15]), np.log([1e5, 1e-9, 1e-9]))
    result = optimize.least_squares(residuals, start, bounds=bounds, x_scale=1.0)
    if not result.success:
        raise FitError(f"the receive path fit did not converge ({result.message})")
    return ReceivePath(*(float(value) for value in np.exp(result.x)))
