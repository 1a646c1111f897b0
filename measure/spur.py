"""Reference spur from the control-voltage ripple of a locked loop.

The ripple is a sampled waveform on ngspice's uneven time grid. Each function
takes it as linear between samples and integrates that exactly, so a coarse or
uneven grid costs no accuracy on a smooth waveform.
"""

import numpy as np

from . import _check


def _window(t, x, t_start, period, cycles):
    """Samples of x over [t_start, t_start + cycles * period], with both ends interpolated in."""
    t, x = _check.paired("t", t, "x", x)
    period = float(period)
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"period {period} is not a positive number")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles = {cycles}: need a whole number of at least 1")
    t_stop = t_start + int(cycles) * period
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s is outside the waveform "
                         f"({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t > t_start) & (t < t_stop)
    tw = np.concatenate([[t_start], t[inside], [t_stop]])
    xw = np.concatenate([[np.interp(t_start, t, x)], x[inside], [np.interp(t_stop, t, x)]])
    keep = np.concatenate([[True], np.diff(tw) > 0])
    return tw[keep], xw[keep], t_stop


def _integral(t, x, omega):
    """Exact integral of the piecewise-linear x(t) times exp(-j omega t)."""
    t0, t1 = t[:-1], t[1:]
    x0, x1 = x[:-1], x[1:]
    h = t1 - t0
    if omega == 0:
        return np.sum(0.5 * (x0 + x1) * h)
    a = 1j * omega
    slope = (x1 - x0) / h
    decay = np.exp(-a * h)
    first = (1 - decay) / a
    second = (1 - decay * (a * h + 1)) / (a * a)
    return np.sum(np.exp(-a * t0) * (x0 * first + slope * second))


def cycle_means(t, x, t_start, period, cycles):
    """Mean of x over each of `cycles` whole periods from t_start."""
    tw, xw, _ = _window(t, x, t_start, period, cycles)
    bounds = t_start + period * np.arange(int(cycles) + 1)
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (xw[1:] + xw[:-1]) * np.diff(tw))])
    return np.diff(np.interp(bounds, tw, cumulative)) / period


def drift_per_cycle(means):
    """Least-squares slope of the cycle means, per cycle."""
    means = _check.series("means", means, 2)
    n = np.arange(means.size, dtype=float)
    return float(np.polyfit(n, means, 1)[0])


def harmonics(t, x, t_start, period, cycles, count=2, detrend=True):
    """Peak amplitudes of harmonics 1..count of x over whole periods from t_start.

    detrend removes the straight line through the cycle means first: a drift of d
    a cycle would otherwise read as about d/pi at the fundamental."""
    tw, xw, _ = _window(t, x, t_start, period, cycles)
    if detrend and cycles >= 2:
        means = cycle_means(tw, xw, t_start, period, cycles)
        slope = drift_per_cycle(means) / period
        centre = t_start + 0.5 * period * cycles
        xw = xw - (np.mean(means) + slope * (tw - centre))
    span = period * int(cycles)
    omega = 2 * np.pi / period
    return np.array([2 * abs(_integral(tw, xw, k * omega)) / span for k in range(1, int(count) + 1)])


def spur_dbc(kvco_hz_v, amplitude_v, f_ref_hz, harmonic=1):
    """Sideband of narrow-band FM at harmonic * f_ref: 20 log10(K A / (2 harmonic f_ref))."""
    kvco_hz_v, amplitude_v, f_ref_hz = float(kvco_hz_v), float(amplitude_v), float(f_ref_hz)
    for name, value in (("kvco", kvco_hz_v), ("amplitude", amplitude_v), ("f_ref", f_ref_hz)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value}: need a positive number")
    if int(harmonic) != harmonic or harmonic < 1:
        raise ValueError(f"harmonic = {harmonic}: need a whole number of at least 1")
    return 20 * np.log10(kvco_hz_v * amplitude_v / (2 * harmonic * f_ref_hz))


def zero_charge_offset(offsets, charges):
    """Phase offset of zero net charge a cycle, from the straight line through
    (offset, charge) pairs, and its slope.

    Offset is t_fb - t_ref at the detector, charge flows into the filter. A later
    feedback edge leaves the up pulse longer, so the slope must be positive: a
    pump or detector with a swapped sign raises rather than giving a false zero."""
    offsets = _check.series("offsets", offsets, 2)
    charges = _check.series("charges", charges, 2)
    if offsets.size != charges.size:
        raise ValueError(f"{offsets.size} offsets for {charges.size} charges")
    if np.ptp(offsets) == 0:
        raise ValueError("the offsets are all equal")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise ValueError(f"charge falls as the feedback comes later ({slope:.3g} C/s): sign swapped")
    return float(-intercept / slope), float(slope)
