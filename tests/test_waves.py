import numpy as np
import pytest

from arkos import waves


def test_rising_and_falling_crossings_are_told_apart():
    time = np.linspace(0, 10, 11)
    values = np.array([0, 0, 1, 2, 2, 2, 1, 0, 0, 2, 2], dtype=float)
    assert waves.crossing(time, values, 1.5, True) == pytest.approx(2.5)
    assert waves.crossing(time, values, 1.5, False) == pytest.approx(5.5)
    assert waves.crossing(time, values, 1.5, True, after=4) == pytest.approx(8.75)


def test_missing_crossing_fails():
    with pytest.raises(waves.WaveError):
        waves.crossing([0, 1, 2], [0, 0.2, 0.1], 1.0)


def test_largest_move_counts_both_signs():
    time = np.linspace(0, 10, 101)
    values = np.full(101, 0.9)
    values[30] = 0.95
    values[60] = 0.83
    assert waves.largest_move(time, values, 1, 9) == pytest.approx(0.07)
    assert waves.largest_move(time, values, 1, 5) == pytest.approx(0.05)


def test_window_outside_run_fails():
    with pytest.raises(waves.WaveError):
        waves.largest_move(np.array([0.0, 1.0]), np.array([0.0, 0.0]), 0.5, 2.0)
