"""Threshold crossings, frequency and duty cycle of a sampled waveform."""

import numpy as np

from . import _check


def crossings(t, v, level, rising=True):
    """Times where v crosses level, linearly interpolated between samples.

    A rising crossing is a step from below level to at or above it; a falling
    one from above to at or below. A sample sitting exactly on the level is
    counted once, on the step that reaches it.
    """
    t, v = _check.paired("t", t, "v", v)
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("level is not a finite number")
    a, b = v[:-1], v[1:]
    if rising:
        hit = (a < level) & (b >= level)
    else:
        hit = (a > level) & (b <= level)
    i = np.nonzero(hit)[0]
    frac = (level - v[i]) / (v[i + 1] - v[i])
    return t[i] + frac * (t[i + 1] - t[i])


def _window(times, t_start, t_stop):
    keep = np.ones(times.size, dtype=bool)
    if t_start is not None:
        keep &= times >= t_start
    if t_stop is not None:
        keep &= times <= t_stop
    return times[keep]


def frequency(t, v, level, t_start=None, t_stop=None):
    """Mean frequency (Hz) over whole periods between rising crossings in the window."""
    up = _window(crossings(t, v, level, rising=True), t_start, t_stop)
    if up.size < 2:
        raise ValueError(f"{up.size} rising crossings of {level} in the window, need at least 2")
    return (up.size - 1) / (up[-1] - up[0])


def duty(t, v, level, t_start=None, t_stop=None):
    """Mean duty cycle (0..1): time above level over whole periods in the window.

    Each period runs from one rising crossing to the next and must hold one
    falling crossing.
    """
    up = _window(crossings(t, v, level, rising=True), t_start, t_stop)
    down = crossings(t, v, level, rising=False)
    if up.size < 2:
        raise ValueError(f"{up.size} rising crossings of {level} in the window, need at least 2")
    high = 0.0
    for start, stop in zip(up[:-1], up[1:]):
        inside = down[(down > start) & (down < stop)]
        if inside.size != 1:
            raise ValueError(f"period at {start:.6g} s holds {inside.size} falling crossings, need 1")
        high += inside[0] - start
    return high / (up[-1] - up[0])
