import numpy as np
import pytest

from arkos import echo, waves
from arkos.rawfile import Plot


def test_amplitude_of_known_sine_with_offset_and_drift():
    time = np.sort(np.random.default_rng(7).uniform(0, 400e-9, 3000))
    values = 0.9 + 1e5 * time + 0.123 * np.sin(2 * np.pi * 13e6 * time + 0.4)
    assert echo.amplitude(time, values) == pytest.approx(0.123, rel=2e-3)


def test_other_frequency_is_rejected():
    time = np.linspace(0, 600e-9, 4000)
    values = 0.1 * np.sin(2 * np.pi * 13e6 * time) + 0.1 * np.sin(2 * np.pi * 40e6 * time)
    assert echo.amplitude(time, values) == pytest.approx(0.1, rel=0.03)


def burst_plot(gains):
    time = np.linspace(0, 2e-6, 20001)
    data = {"time": time}
    rx = np.full_like(time, 0.9)
    for channel, (start, gain) in gains.items():
        burst = np.where((time > start) & (time < start + 460e-9), np.sin(2 * np.pi * 13e6 * (time - start)), 0.0)
        data[f"v(echo_{channel})"] = burst
        data[f"v(el_{channel})"] = 0.9 + 0.2 * burst
        rx = rx + 0.2 * gain * burst
    data["v(rx)"] = rx
    return Plot("Transient Analysis", list(data), data)


@pytest.mark.parametrize("first,second", [(0.95, 0.80), (0.80, 0.95)])
def test_gain_per_channel_and_worst(first, second):
    found = echo.gains(burst_plot({2: (200e-9, first), 5: (1200e-9, second)}))
    ratios = {channel: rx / pad for channel, (rx, pad) in found.items()}
    assert ratios[2] == pytest.approx(first, rel=5e-3)
    assert ratios[5] == pytest.approx(second, rel=5e-3)
    assert min(ratios.values()) == pytest.approx(0.80, rel=5e-3)


def test_no_echo_fails():
    time = np.linspace(0, 1e-6, 100)
    data = {"time": time, "v(rx)": np.zeros(100), "v(echo_0)": np.zeros(100), "v(el_0)": np.zeros(100)}
    with pytest.raises(waves.WaveError):
        echo.gains(Plot("t", list(data), data))


def test_short_window_fails():
    with pytest.raises(waves.WaveError):
        echo.amplitude(np.linspace(0, 10e-9, 50), np.zeros(50))
