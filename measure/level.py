"""How far a bias level strays from its operating point."""

import numpy as np

from . import _check


def largest_deviation(t, v, reference, t_start=None, t_stop=None):
    """Largest |v - reference| over [t_start, t_stop] (whole record by default), in v's units.

    Every sample counts, not only the last: a level that strays and comes back is caught."""
    t, v = _check.paired("t", t, "v", v)
    reference = float(reference)
    if not np.isfinite(reference):
        raise ValueError("reference is not a number")
    begin = t[0] if t_start is None else float(t_start)
    end = t[-1] if t_stop is None else float(t_stop)
    if not (t[0] <= begin < end <= t[-1]):
        raise ValueError(f"window {begin:g} to {end:g} is not inside the record {t[0]:g} to {t[-1]:g}")
    inside = (t >= begin) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two samples in the window")
    return float(np.max(np.abs(v[inside] - reference)))
