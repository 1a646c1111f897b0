"""Control-voltage response of the linear loop to a phase step and to a reference frequency step.

The pump and detector give Icp/(2 pi) amperes per radian of error, the filter
turns that current into vctrl through Z(s) (model.loop.Filter), so

    vctrl(s) = Icp Z(s) / (2 pi) * theta_ref(s) / (1 + G(s))

A feedback edge late by dt at t = 0 is a reference phase step of
2 pi fref dt / s; a reference frequency step of df is 2 pi df / s^2. With
Z = (1 + s R1 C1) / D(s) both reduce to one rational function

    Q(s) = N (1 + s R1 C1) / (N s D(s) + Icp KVCO (1 + s R1 C1))

    phase step:      vctrl(s) = Icp fref dt Q(s)
    frequency step:  vctrl(s) = Icp df Q(s) / s

and the time responses follow from the poles of Q in closed form. The
frequency step settles at N df / KVCO.

A step error is the largest difference between the model's and the
measured vctrl deviations over the settling window, as a share of the
model's peak excursion.
"""

import numpy as np
from scipy import signal

from .loop import Filter, _positive

F_REF = 320e6


def response_polynomials(icp, kvco, n, filt):
    """Numerator and denominator of Q(s), highest power first."""
    _positive(icp=icp, kvco=kvco, n=n)
    if not isinstance(filt, Filter):
        raise TypeError("filt must be a model.loop.Filter")
    zero = np.array([filt.r1 * filt.c1, 1.0])
    pole3 = np.array([filt.r3 * filt.c_ctrl, 1.0])
    s = np.array([1.0, 0.0])
    d = np.polyadd(np.polyadd(np.polymul(filt.c1 * s, pole3),
                              np.polymul(filt.c2 * s, np.polymul(zero, pole3))),
                   np.polymul(filt.c_ctrl * s, zero))
    return n * zero, np.polyadd(n * np.polymul(s, d), icp * kvco * zero)


def _modes(icp, kvco, n, filt):
    """Residues and poles of Q(s); Q is strictly proper with distinct poles."""
    num, den = response_polynomials(icp, kvco, n, filt)
    residues, poles, direct = signal.residue(num, den)
    if np.size(direct) and np.any(np.abs(direct) > 0):
        raise ValueError("Q(s) is not strictly proper")
    scale = np.max(np.abs(poles))
    gaps = np.abs(poles[:, None] - poles[None, :]) + np.eye(poles.size) * scale
    if np.min(gaps) < 1e-6 * scale:
        raise ValueError("Q(s) has a repeated pole: the closed form does not hold")
    if np.any(poles.real >= 0):
        raise ValueError("the closed loop is unstable: a pole of Q(s) is not in the left half plane")
    return residues, poles


def _times(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size == 0 or not np.all(np.isfinite(t)):
        raise ValueError("t must be a finite 1-D array")
    return t


def phase_step(t, dt, icp, kvco, n, filt, f_ref=F_REF):
    """vctrl deviation (V) at times t (s after the step) for a feedback edge late by dt (s).

    Zero before the step."""
    t = _times(t)
    residues, poles = _modes(icp, kvco, n, filt)
    after = np.clip(t, 0.0, None)
    h = np.real(np.exp(np.outer(after, poles)) @ residues)
    return np.where(t >= 0, icp * f_ref * dt * h, 0.0)


def frequency_step(t, df, icp, kvco, n, filt):
    """vctrl deviation (V) at times t (s after the step) for a reference frequency step of df (Hz).

    Zero before the step."""
    t = _times(t)
    residues, poles = _modes(icp, kvco, n, filt)
    after = np.clip(t, 0.0, None)
    integral = np.real((np.exp(np.outer(after, poles)) - 1.0) @ (residues / poles))
    return np.where(t >= 0, icp * df * integral, 0.0)


def step_error(measured, model):
    """Largest |measured - model| as a percentage of the model's peak excursion.

    Both are vctrl deviations (V) on the same time points."""
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    for name, x in (("measured", measured), ("model", model)):
        if x.ndim != 1 or x.size < 2:
            raise ValueError(f"{name}: need a 1-D response of at least 2 points")
        if not np.all(np.isfinite(x)):
            raise ValueError(f"{name}: NaN or infinity")
    if measured.shape != model.shape:
        raise ValueError(f"measured has {measured.size} points, model {model.size}")
    peak = np.max(np.abs(model))
    if peak == 0:
        raise ValueError("the model's response is zero: no excursion to compare with")
    return 100.0 * float(np.max(np.abs(measured - model))) / peak


def compare(kind, t, vctrl, t_step, baseline, size, icp, kvco, n, filt, t_end=None, f_ref=F_REF):
    """Step error (%) of a measured vctrl waveform against the model, and the model on t.

    kind: "phase" (size: feedback delay dt in s) or "frequency" (size: reference step df
    in Hz). t, vctrl: the measured waveform (s, V). t_step: the time that the model's
    step stands at; baseline: vctrl without this step, one value or one for each point
    of t (an earlier step's modelled tail added). The window runs from t_step to t_end
    (the end of the waveform when None)."""
    t = np.asarray(t, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if t.ndim != 1 or t.shape != vctrl.shape or t.size < 2:
        raise ValueError("t and vctrl must be 1-D and of equal length, at least 2")
    baseline = np.broadcast_to(np.asarray(baseline, dtype=float), t.shape)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vctrl)) and np.all(np.isfinite(baseline))):
        raise ValueError("t, vctrl or the baseline holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise ValueError("t is not increasing")
    if not np.isfinite(size) or size == 0:
        raise ValueError("size must be finite and not zero")
    end = t[-1] if t_end is None else t_end
    window = (t >= t_step) & (t <= end)
    if window.sum() < 2:
        raise ValueError("fewer than two samples in the settling window")
    if kind == "phase":
        model = phase_step(t[window] - t_step, size, icp, kvco, n, filt, f_ref)
    elif kind == "frequency":
        model = frequency_step(t[window] - t_step, size, icp, kvco, n, filt)
    else:
        raise ValueError(f"kind {kind!r}: 'phase' or 'frequency'")
    return step_error(vctrl[window] - baseline[window], model), t[window], model
