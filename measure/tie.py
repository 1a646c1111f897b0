"""Time-interval error of an edge train, and the supply ripple that causes it.

An edge is late when its time-interval error is positive. The mean frequency is the
straight line through the edges (time against edge count); where the modulation's
frequency is known, its sine and cosine are fitted with the line, so that a window
of any length leaves the line untilted, and then only the line is removed.
"""

import numpy as np

from . import _check, spur


def tie(times, tone_hz=None, harmonics=1, degree=1):
    """Time-interval error of each edge (s), the mean frequency removed.

    times: strictly increasing edge times, one edge a period. tone_hz: frequency of a
    known modulation, whose first `harmonics` harmonics are fitted beside the line and left
    in the result. degree 2 also removes a frequency that drifts linearly over the window
    (a start-up offset still decaying), fitted the same way."""
    times = _check.edge_times("times", times, 3)
    if int(degree) != degree or not 1 <= degree <= 3:
        raise ValueError(f"degree = {degree}: need 1, 2 or 3")
    if int(harmonics) != harmonics or harmonics < 1:
        raise ValueError(f"harmonics = {harmonics}: need a whole number of at least 1")
    count = np.arange(times.size, dtype=float)
    scaled = 2 * count / count[-1] - 1
    columns = [scaled ** k for k in range(int(degree) + 1)]
    if tone_hz is not None:
        tone_hz = float(tone_hz)
        if not (np.isfinite(tone_hz) and tone_hz > 0):
            raise ValueError(f"tone_hz = {tone_hz}: need a positive number")
        # edges inside one whole period of the tone span a carrier period less
        if tone_hz * (times[-1] - times[0]) < 0.9:
            raise ValueError("the edges span less than nine tenths of a period of the tone")
        phase = 2 * np.pi * tone_hz * (times - times[0])
        for k in range(1, int(harmonics) + 1):
            columns += [np.sin(k * phase), np.cos(k * phase)]
    if times.size < 2 * len(columns):
        raise ValueError(f"{times.size} edges, too few for {len(columns)} fitted terms")
    basis = np.column_stack(columns)
    scale = np.mean(np.diff(times))
    offset = (times - times[0]) / scale
    coef = np.linalg.lstsq(basis, offset, rcond=None)[0]
    trend = basis[:, :int(degree) + 1] @ coef[:int(degree) + 1]
    return (offset - trend) * scale


def pair(run, quiet, start, stop):
    """The edges of run matched one for one to the edges of quiet inside [start, stop].

    Each quiet edge takes the nearest run edge, which must lie within a quarter of the
    quiet train's mean period and be taken by no other edge. Returns (run, quiet)."""
    run = _check.edge_times("run edges", run, 2)
    quiet = _check.edge_times("quiet edges", quiet, 2)
    if not stop > start:
        raise ValueError("the window is empty")
    inside = quiet[(quiet >= start) & (quiet <= stop)]
    if inside.size < 3:
        raise ValueError(f"{inside.size} quiet edges in the window, need at least 3")
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    index = np.clip(np.searchsorted(run, inside), 1, run.size - 1)
    nearer = np.where(np.abs(run[index - 1] - inside) <= np.abs(run[index] - inside), index - 1, index)
    matched = run[nearer]
    far = np.abs(matched - inside) > period / 4
    if far.any():
        at = inside[far][0]
        raise ValueError(f"no run edge within a quarter period of the quiet edge at {at:.6g} s")
    if np.any(np.diff(nearer) != 1):
        raise ValueError("the run has an edge missing or an extra edge in the window")
    return matched, inside


def tie_difference(run, quiet, start, stop, tone_hz=None, harmonics=1, degree=1):
    """Time-interval error of run less that of quiet over the quiet edges in [start, stop]
    (s), each train's own trend removed as tie() does; and the quiet edge times.

    Both trains come from runs on the same time grid, so the integration error that
    each carries cancels in the difference."""
    run, quiet = pair(run, quiet, start, stop)
    return tie(run, tone_hz, harmonics, degree) - tie(quiet, tone_hz, harmonics, degree), quiet


def peak_to_peak(values):
    values = _check.series("values", values, 2)
    return float(values.max() - values.min())


def ripple(t, v, frequency, start, cycles):
    """Peak amplitude (V) of the tone at frequency in v over whole cycles from start, a
    straight drift removed when there are two cycles or more."""
    frequency = float(frequency)
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency = {frequency}: need a positive number")
    return float(spur.harmonics(t, v, start, 1 / frequency, cycles, count=1)[0])


def rejection_db(ripple_in, ripple_out):
    """Supply rejection in dB: ripple in over ripple out, so attenuation is positive."""
    ripple_in, ripple_out = float(ripple_in), float(ripple_out)
    for name, value in (("ripple in", ripple_in), ("ripple out", ripple_out)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value}: need a positive number")
    return float(20 * np.log10(ripple_in / ripple_out))
