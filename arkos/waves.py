"""Edges and windows of sampled waveforms."""

import numpy as np


class WaveError(Exception):
    pass


def crossing(time, values, level, rising=True, after=None):
    """Time of the first crossing of level in the given direction after a time, linearly interpolated."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = values[start:] > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if not len(edges):
        word = "rising" if rising else "falling"
        raise WaveError(f"no {word} crossing of {level:g}" + (f" after {after:g} s" if after is not None else ""))
    k = start + int(edges[0])
    t0, t1, v0, v1 = time[k], time[k + 1], values[k], values[k + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"{when:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, values))


def largest_move(time, values, start, stop):
    """Largest distance from the value at start, over [start, stop]."""
    base = value_at(time, values, start)
    inside = (time >= start) & (time <= stop)
    if stop > time[-1] or not inside.any():
        raise WaveError(f"window {start:g} to {stop:g} s is not inside the run")
    return float(np.max(np.abs(values[inside] - base)))
