"""Input checks shared by the measurement modules."""

import numpy as np


def series(name, x, min_len=1):
    """A finite 1-D float array of at least min_len points."""
    a = np.asarray(x, dtype=float)
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size < min_len:
        raise ValueError(f"{name}: {a.size} points, need at least {min_len}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return a


def time_axis(name, t, min_len=2):
    """A time axis: finite, at least min_len points, never decreasing, not all equal."""
    a = series(name, t, min_len)
    step = np.diff(a)
    if np.any(step < 0):
        raise ValueError(f"{name}: time is not monotonic (first fall at index {int(np.argmax(step < 0))})")
    if a[-1] <= a[0]:
        raise ValueError(f"{name}: time axis has zero length")
    return a


def edge_times(name, t, min_len=1):
    """Edge times: finite and strictly increasing."""
    a = series(name, t, min_len)
    if np.any(np.diff(a) <= 0):
        raise ValueError(f"{name}: edge times are not strictly increasing")
    return a


def paired(t_name, t, v_name, v):
    """A time axis and a waveform of the same length."""
    ta = time_axis(t_name, t)
    va = series(v_name, v, 2)
    if ta.size != va.size:
        raise ValueError(f"{t_name} has {ta.size} points, {v_name} has {va.size}")
    return ta, va
