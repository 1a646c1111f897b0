"""Impulse sensitivity function from charge kicks, and phase noise from it.

An oscillator run with small charge kicks is compared with the same run without them,
on the same time grid. The delay of each zero crossing behind the unkicked run gives the
phase that every kick left behind. Phase noise follows from Hajimiri's formula, summed
over the cycle for cyclostationary sources, and from the narrowband FM formula for
low-frequency sources that move the frequency through a measured pushing gain. Every
L(f) from here is an estimate, not the result of a periodic noise analysis.
"""

import numpy as np

from . import _check
from . import edges

TWO_PI = 2 * np.pi


def crossing_delays(t_ref, v_ref, t_run, v_run):
    """(crossing times of the reference, delay of the run's crossings behind them) in s.

    Rising zero crossings of both waveforms are paired in order. The runs must start
    together: a pair further apart than a quarter of the mean period raises, as does a
    run with fewer than three crossings."""
    reference = edges.crossings(t_ref, v_ref, 0.0)
    run = edges.crossings(t_run, v_run, 0.0)
    count = min(reference.size, run.size)
    if count < 3:
        raise ValueError(f"{count} paired crossings, need at least 3")
    if abs(reference.size - run.size) > 1:
        raise ValueError(f"{reference.size} and {run.size} crossings: the runs do not pair")
    reference, run = reference[:count], run[:count]
    period = (reference[-1] - reference[0]) / (count - 1)
    delay = run - reference
    if np.max(np.abs(delay)) > period / 4:
        raise ValueError(f"a crossing moved by {np.max(np.abs(delay)) * 1e12:.3g} ps, over a quarter period")
    return reference, delay


def kick_phase(crossings, kick):
    """Phase (rad, 0 to 2 pi) of a kick in the cycle of the reference run, from its rising
    zero crossings; 0 is the rising crossing of the tank's differential voltage."""
    crossings = _check.edge_times("crossings", crossings, 2)
    k = np.searchsorted(crossings, kick, side="right")
    if k == 0 or k >= crossings.size:
        raise ValueError(f"kick at {kick:.6g} s lies outside the crossings")
    return TWO_PI * (kick - crossings[k - 1]) / (crossings[k] - crossings[k - 1])


def kick_shifts(crossings, delays, kicks, settle, span):
    """Phase shift (rad, positive for an advance) that each kick leaves behind.

    The mean delay over `span` ending at each kick is taken from the mean delay over
    `span` starting `settle` after it. Each window must hold two crossings or more and
    the window after a kick must end before the next kick."""
    crossings = _check.edge_times("crossings", crossings, 3)
    delays = _check.series("delays", delays, crossings.size)
    if delays.size != crossings.size:
        raise ValueError(f"{crossings.size} crossings but {delays.size} delays")
    kicks = _check.edge_times("kicks", kicks, 1)
    if not settle >= 0 or not span > 0:
        raise ValueError("settle must not be negative and span must be positive")
    period = (crossings[-1] - crossings[0]) / (crossings.size - 1)
    shifts = []
    for k, kick in enumerate(kicks):
        end = kick + settle + span
        if k + 1 < kicks.size and end > kicks[k + 1]:
            raise ValueError(f"kick {k}: the window after it runs into the next kick")
        before = (crossings >= kick - span) & (crossings < kick)
        after = (crossings >= kick + settle) & (crossings <= end)
        if before.sum() < 2 or after.sum() < 2:
            raise ValueError(f"kick {k}: {before.sum()} crossings before, {after.sum()} after, need 2")
        step = delays[after].mean() - delays[before].mean()
        shifts.append(-TWO_PI * step / period)
    return np.array(shifts)


def fit_isf(phases, gamma, harmonics=4):
    """Fourier coefficients (a0, a1, b1, a2, b2, ...) of Gamma(phi) fitted to the samples:
    Gamma = a0 + sum(a_n cos(n phi) + b_n sin(n phi))."""
    phases = _check.series("phases", phases)
    gamma = _check.series("gamma", gamma)
    if phases.size != gamma.size:
        raise ValueError(f"{phases.size} phases but {gamma.size} values")
    if int(harmonics) != harmonics or harmonics < 0:
        raise ValueError("harmonics must be a whole number")
    if phases.size < 2 * harmonics + 1:
        raise ValueError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    coefficients, *_ = np.linalg.lstsq(_basis(phases, int(harmonics)), gamma, rcond=None)
    return coefficients


def isf_value(coefficients, phases):
    """Gamma at the given phases from fit_isf's coefficients."""
    coefficients = _check.series("coefficients", coefficients)
    if coefficients.size % 2 != 1:
        raise ValueError("coefficients come as a0 and cosine and sine pairs")
    return _basis(np.atleast_1d(np.asarray(phases, dtype=float)), coefficients.size // 2) @ coefficients


def isf_stats(coefficients):
    """(rms, dc) of Gamma over one cycle from fit_isf's coefficients."""
    coefficients = _check.series("coefficients", coefficients)
    if coefficients.size % 2 != 1:
        raise ValueError("coefficients come as a0 and cosine and sine pairs")
    dc = coefficients[0]
    return float(np.sqrt(dc ** 2 + 0.5 * np.sum(coefficients[1:] ** 2))), float(dc)


def _basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    return np.column_stack(columns)


def hajimiri(gamma_rms, density, q_max, offset):
    """L (linear, per Hz) of a white stationary current of one-sided density (A^2/Hz)
    into a node of charge swing q_max (C), at offset (Hz):
    gamma_rms^2 density / (2 q_max^2 (2 pi offset)^2)."""
    for name, value in (("density", density), ("q_max", q_max)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive")
    offset = _positive("offset", offset)
    return gamma_rms ** 2 * density / (2 * q_max ** 2 * (TWO_PI * offset) ** 2)


def cyclostationary(gamma, density, q_max, offset):
    """L (linear, per Hz) of a white cyclostationary current: Hajimiri's formula with the
    mean of Gamma^2 times the density over points spread evenly over one cycle.

    gamma and density (A^2/Hz) are sampled at the same points; offset may be an array."""
    gamma = _check.series("gamma", gamma, 2)
    density = _check.series("density", density, 2)
    if gamma.size != density.size:
        raise ValueError(f"{gamma.size} Gamma samples but {density.size} densities")
    if np.any(density < 0):
        raise ValueError("a density is negative")
    if not np.isfinite(q_max) or q_max <= 0:
        raise ValueError("q_max must be positive")
    offset = _positive("offset", offset)
    return np.mean(gamma ** 2 * density) / (2 * q_max ** 2 * (TWO_PI * offset) ** 2)


def fm_noise(density, offset):
    """L (linear, per Hz) from a frequency deviation of one-sided density (Hz^2/Hz) at the
    offset (Hz): narrowband FM, density / (2 offset^2)."""
    density = np.asarray(density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("densities must be finite and not negative")
    offset = _positive("offset", offset)
    return density / (2 * offset ** 2)


def dbc(linear):
    """10 log10 of a linear L, for positive values only."""
    linear = np.asarray(linear, dtype=float)
    if not np.all(np.isfinite(linear)) or np.any(linear <= 0):
        raise ValueError("L must be positive to be given in dBc/Hz")
    return 10 * np.log10(linear)


def cycle_means(t, v, crossings):
    """Mean of v over each cycle between consecutive crossings, and the cycles' midpoints."""
    t, v = _check.paired("t", t, "v", v)
    crossings = _check.edge_times("crossings", crossings, 2)
    if crossings[0] < t[0] or crossings[-1] > t[-1]:
        raise ValueError("crossings lie outside the waveform")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    at = np.interp(crossings, t, area)
    return np.diff(at) / np.diff(crossings), 0.5 * (crossings[1:] + crossings[:-1])


def pushing_gains(times, phase, deviations, start):
    """Frequency pushing (Hz/V) of each node by least squares, from the phase (rad) that a
    run gains on its reference and the nodes' deviations (V) from theirs, all at the same
    times (s): phase = c + 2 pi sum(K_m integral from start of deviation_m).

    deviations: {name: array}. Returns ({name: K}, rms residual in rad)."""
    times = _check.edge_times("times", times, 3)
    phase = _check.series("phase", phase, times.size)
    if phase.size != times.size or not deviations:
        raise ValueError("phase must match times, and at least one node is needed")
    keep = times >= start
    if keep.sum() < len(deviations) + 3:
        raise ValueError(f"{keep.sum()} points after the start for {len(deviations)} nodes")
    columns = [np.ones(keep.sum())]
    for name, deviation in deviations.items():
        deviation = _check.series(name, deviation, times.size)
        if deviation.size != times.size:
            raise ValueError(f"{name}: {deviation.size} values for {times.size} times")
        t, d = times[keep], deviation[keep]
        integral = np.concatenate([[0.0], np.cumsum(0.5 * (d[1:] + d[:-1]) * np.diff(t))])
        columns.append(TWO_PI * integral)
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ValueError("the node deviations are not independent")
    solution, *_ = np.linalg.lstsq(basis, phase[keep], rcond=None)
    residual = phase[keep] - basis @ solution
    return dict(zip(deviations, solution[1:])), float(np.sqrt(np.mean(residual ** 2)))


def _positive(name, value):
    value = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(value)) or np.any(value <= 0):
        raise ValueError(f"{name} must be positive")
    return value
