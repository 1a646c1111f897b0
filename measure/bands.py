"""Band table of a switched-bank VCO: span, step, overlap and KVCO per band."""

import numpy as np


def band_table(freq, vctrl=None):
    """Band figures from freq[code][point] (GHz) at control points ascending.

    vctrl: the control points (V); by default evenly spread over 0.3..0.9 V.
    Code 0 is the highest band. Returns a dict:
      span[k]        max - min of code k over control (GHz)
      centre[k]      frequency of code k at 0.6 V (GHz)
      kvco[k][s]     segment slopes of code k (GHz/V)
      step[k]        centre[k] - centre[k+1] (GHz)
      overlap_pct[k] 100 * (max of code k+1 - min of code k) / step[k];
                     negative when the order is not monotonic, -inf for a zero step
      overlap_min_pct
      kvco_ratio     max over bands of max/min segment KVCO; inf when any
                     segment of a band is not positive
      f_min, f_max   over every code and point (GHz)
    """
    f = np.asarray(freq, dtype=float)
    if f.ndim != 2:
        raise ValueError(f"freq: expected [code][point], got shape {f.shape}")
    codes, points = f.shape
    if codes < 2:
        raise ValueError(f"{codes} codes, need at least 2 for a step and an overlap")
    if points < 3:
        raise ValueError(f"{points} control points, need at least 3")
    if not np.all(np.isfinite(f)):
        raise ValueError("freq contains NaN or infinity")
    if vctrl is None:
        v = np.linspace(0.3, 0.9, points)
    else:
        v = np.asarray(vctrl, dtype=float)
        if v.shape != (points,) or not np.all(np.isfinite(v)):
            raise ValueError(f"vctrl: expected {points} finite points")
    if np.any(np.diff(v) <= 0):
        raise ValueError("vctrl is not ascending")
    middle = np.nonzero(np.isclose(v, 0.6, rtol=0, atol=1e-9))[0]
    if middle.size != 1:
        raise ValueError("no control point at 0.6 V")
    centre = f[:, middle[0]]
    span = f.max(axis=1) - f.min(axis=1)
    kvco = np.diff(f, axis=1) / np.diff(v)
    step = centre[:-1] - centre[1:]
    reach = f[1:].max(axis=1) - f[:-1].min(axis=1)
    safe = np.where(step == 0, 1.0, step)
    overlap = np.where(step == 0, -np.inf, 100.0 * reach / safe)
    ratio = []
    for band in kvco:
        if np.any(band <= 0):
            ratio.append(np.inf)
        else:
            ratio.append(band.max() / band.min())
    return {
        "span": span,
        "centre": centre,
        "kvco": kvco,
        "step": step,
        "overlap_pct": overlap,
        "overlap_min_pct": float(overlap.min()),
        "kvco_ratio": float(max(ratio)),
        "f_min": float(f.min()),
        "f_max": float(f.max()),
    }
