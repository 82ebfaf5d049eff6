import numpy as np
import pytest

from arkos import fitting, waves

PERIOD = 1 / 13e6


def test_window_mean_of_ramp_and_of_whole_sine_period():
    time = np.linspace(0, 1e-6, 1001)
    assert fitting.window_mean(time, 2 + 3e6 * time, 0.2e-6, 0.6e-6) == pytest.approx(2 + 3e6 * 0.4e-6, rel=1e-9)
    sine = 0.5 + np.sin(2 * np.pi * time / PERIOD + 0.3)
    assert fitting.window_mean(time, sine, 0.1e-6, 0.1e-6 + PERIOD) == pytest.approx(0.5, abs=2e-4)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(waves.WaveError):
        fitting.window_mean(time, time, 0.5e-6, 1.5e-6)


def drop_wave(resistance, current, sign=1):
    """Drop across a switch of resistance(level) under +-current, with a decaying 13 MHz ring on top."""
    levels, time, drop = [], np.arange(0, 2.4e-6, 0.25e-9), np.zeros(9600)
    for k, volts in enumerate((0.0, 1.5, 3.0, 4.5)):
        at = 0.1e-6 + k * 0.55e-6
        up, down = (at + 20e-9, at + 20e-9 + PERIOD), (at + 0.25e-6, at + 0.25e-6 + PERIOD)
        levels.append(fitting.Level(volts, up, down))
        ring = 2e-3 * np.exp(-(time - at) / 0.86e-6) * np.sin(2 * np.pi * (time - at) / PERIOD)
        inside = (time >= at) & (time < at + 0.55e-6)
        on = (time >= at) & (time < at + 0.24e-6)
        drop[inside] = (sign * current * resistance(volts) * np.where(on, 1, -1) + ring)[inside]
    return time, drop, levels


def test_on_resistance_of_known_switch_despite_ring():
    time, drop, levels = drop_wave(lambda v: 21 + 0.8 * v, 0.5e-3)
    found = fitting.on_resistance(time, drop, levels, 0.5e-3)
    for volts, value in found.items():
        assert value == pytest.approx(21 + 0.8 * volts, rel=2e-3)


def test_swapped_current_fails():
    time, drop, levels = drop_wave(lambda v: 21.0, 0.5e-3, sign=-1)
    with pytest.raises(fitting.FitError):
        fitting.on_resistance(time, drop, levels, 0.5e-3)


def test_polynomial_through_four_levels():
    truth = [21.0, 1.2, -0.17, 0.013]
    levels = {v: float(np.polynomial.polynomial.polyval(v, truth)) for v in (0.0, 1.5, 3.0, 4.5)}
    coefficients = fitting.polynomial(levels)
    assert coefficients == pytest.approx(truth, rel=1e-6, abs=1e-9)
    assert fitting.evaluate(coefficients, 2.25) == pytest.approx(np.polynomial.polynomial.polyval(2.25, truth))


def test_polynomial_needs_four_levels():
    with pytest.raises(fitting.FitError):
        fitting.polynomial({0.0: 21.0, 4.5: 24.0, 1.5: 22.0})


@pytest.mark.parametrize("first,second", [(22.0, 25.0), (25.0, 22.0)])
def test_largest_gap_picks_the_worst_level(first, second):
    transistors = {0.75: 20.0, 2.25: 20.0}
    percent, level = fitting.largest_gap({0.75: first, 2.25: second}, transistors)
    assert percent == pytest.approx(25.0)
    assert level == (2.25 if second > first else 0.75)


def test_largest_gap_without_model_level_fails():
    with pytest.raises(fitting.FitError):
        fitting.largest_gap({0.75: 20.0}, {0.75: 20.0, 3.75: 22.0})


def test_droop_rate_sign_and_size():
    time = np.linspace(0, 2e-6, 401)
    falling = 4.5 - 5e3 * time + 1e-4 * np.sin(2 * np.pi * time / PERIOD)
    assert fitting.droop_rate(time, falling, 0.5e-6, 1.5e-6) == pytest.approx(5e3, rel=0.02)
    assert fitting.droop_rate(time, 9 - falling, 0.5e-6, 1.5e-6) == pytest.approx(-5e3, rel=0.02)


@pytest.mark.parametrize("tau", [4e-9, 8e-9])
def test_recharge_time_of_known_exponential(tau):
    time = np.linspace(0, 200e-9, 2001)
    start = 3e-9
    values = np.where(time < start, 4.49, 5.0 - 0.51 * np.exp(-(time - start) / tau))
    assert fitting.recharge_time(time, values, 0, 150e-9) == pytest.approx(tau, rel=0.01)


def test_recharge_of_a_falling_step():
    time = np.linspace(0, 100e-9, 1001)
    values = 1.0 + 0.5 * np.exp(-time / 5e-9)
    assert fitting.recharge_time(time, values, 0, 100e-9) == pytest.approx(5e-9, rel=0.01)


def test_flat_recharge_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(fitting.FitError):
        fitting.recharge_time(time, np.full(101, 5.0), 0, 100e-9)


def one_pole(frequency, corner, gain=0.98):
    return gain / (1 + 1j * frequency / corner)


def test_bandwidth_of_one_pole():
    frequency = np.logspace(6, np.log10(3e9), 200)
    assert fitting.bandwidth(frequency, one_pole(frequency, 200e6)) == pytest.approx(200e6, rel=0.01)


def test_bandwidth_never_reached_fails():
    frequency = np.logspace(6, 8, 50)
    with pytest.raises(fitting.FitError):
        fitting.bandwidth(frequency, one_pole(frequency, 1e9))


def test_receive_path_recovers_its_parts():
    truth = fitting.ReceivePath(110.0, 0.6e-12, 4.1e-12)
    frequency = np.logspace(6, np.log10(3e9), 138)
    fitted = fitting.receive_path(frequency, truth.response(frequency, 50, 10e3), 50, 10e3)
    assert fitted.resistance == pytest.approx(110.0, rel=0.01)
    assert fitted.pad_capacitance == pytest.approx(0.6e-12, rel=0.03)
    assert fitted.rx_capacitance == pytest.approx(4.1e-12, rel=0.01)


def test_receive_path_with_gain_above_one_fails():
    frequency = np.logspace(6, np.log10(3e9), 100)
    with pytest.raises(fitting.FitError):
        fitting.receive_path(frequency, one_pole(frequency, 200e6, gain=1.2), 50, 10e3)


def test_receive_path_with_too_few_points_fails():
    with pytest.raises(fitting.FitError):
        fitting.receive_path([1e6, 1e9], [0.98, 0.5], 50, 10e3)
