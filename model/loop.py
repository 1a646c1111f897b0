"""Linear model of the charge-pump loop.

Phase in radians throughout. The pump and PFD give Icp/(2 pi) amperes per
radian of phase error, the filter turns the pump current into vctrl through
its transimpedance Z(s), the VCO gives 2 pi KVCO rad/s per volt and the
divider 1/N:

    G(s) = Icp/(2 pi) * Z(s) * 2 pi KVCO / (N s) = Icp Z(s) KVCO / (N s)
    H(s) = G / (1 + G)

Bandwidth is the closed-loop -3 dB frequency of H; phase margin is
180 + arg G at |G| = 1. Units: A, ohm, F, Hz, Hz/V.
"""

from dataclasses import dataclass

import numpy as np
from scipy import signal
from scipy.optimize import brentq

F_LOW = 1.0
F_HIGH = 1e11


@dataclass(frozen=True)
class Filter:
    """Third-order passive filter: vcp - R1 - C1 - vss, C2 at vcp,
    R3 from vcp to vctrl, C3 and the varactor load at vctrl."""

    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    cvar: float = 0.0

    @property
    def c_ctrl(self):
        return self.c3 + self.cvar

    def impedance(self, f):
        """Transimpedance Z = V(vctrl) / I(pump into vcp) at frequency f (Hz)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        y_zero = s * self.c1 / (1 + s * self.r1 * self.c1)
        y_ctrl = s * self.c_ctrl / (1 + s * self.r3 * self.c_ctrl)
        v_cp = 1 / (y_zero + s * self.c2 + y_ctrl)
        return v_cp / (1 + s * self.r3 * self.c_ctrl)

    def cap_ratio(self):
        """C1 / (C2 + C3 + varactor): at least 20 for PM above 60 degrees (R4)."""
        return self.c1 / (self.c2 + self.c_ctrl)


FIRST_CUT = Filter(r1=5.2e3, c1=78e-12, c2=3.1e-12, r3=4e3, c3=0.5e-12, cvar=0.2e-12)
ICP = 200e-6
KVCO_RANGE = (200e6, 340e6)
DIVIDES = (30, 31)


def open_loop(f, icp, kvco, n, filt):
    """G(j 2 pi f)."""
    _positive(icp=icp, kvco=kvco, n=n)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp / (2 * np.pi) * filt.impedance(f) * 2 * np.pi * kvco / (n * s)


def closed_loop(f, icp, kvco, n, filt):
    """H = G / (1 + G) at f."""
    g = open_loop(f, icp, kvco, n, filt)
    return g / (1 + g)


def crossover(icp, kvco, n, filt):
    """Frequency (Hz) where |G| = 1."""
    def gain(log_f):
        return np.log(abs(open_loop(10.0 ** log_f, icp, kvco, n, filt)))
    return 10.0 ** brentq(gain, np.log10(F_LOW), np.log10(F_HIGH), xtol=1e-12)


def phase_margin(icp, kvco, n, filt):
    """180 + arg G at the crossover (degrees)."""
    g = open_loop(crossover(icp, kvco, n, filt), icp, kvco, n, filt)
    return 180.0 + np.degrees(np.angle(g))


def bandwidth(icp, kvco, n, filt):
    """Closed-loop -3 dB frequency (Hz): the highest f where |H| falls through 1/sqrt(2)."""
    def excess(log_f):
        return abs(closed_loop(10.0 ** log_f, icp, kvco, n, filt)) ** 2 - 0.5
    grid = np.linspace(np.log10(F_LOW), np.log10(F_HIGH), 2001)
    values = excess(grid)
    falls = np.nonzero((values[:-1] >= 0) & (values[1:] < 0))[0]
    if falls.size == 0:
        raise ValueError("closed loop never falls to -3 dB inside the search range")
    i = falls[-1]
    return 10.0 ** brentq(excess, grid[i], grid[i + 1], xtol=1e-12)


def sweep(points, filt):
    """bw_min, bw_max (Hz), pm_min (deg) over (icp, kvco, n) points, with each point."""
    rows = []
    for icp, kvco, n in points:
        rows.append({"icp": icp, "kvco": kvco, "n": n,
                     "bw": bandwidth(icp, kvco, n, filt),
                     "pm": phase_margin(icp, kvco, n, filt)})
    if not rows:
        raise ValueError("no loop point to sweep")
    return {"bw_min": min(r["bw"] for r in rows),
            "bw_max": max(r["bw"] for r in rows),
            "pm_min": min(r["pm"] for r in rows),
            "points": rows}


def r4_check(filt=FIRST_CUT, icp=ICP, kvco_range=KVCO_RANGE, divides=DIVIDES, steps=8):
    """The design-review R4 check: capacitor ratio and the loop over the KVCO range."""
    kvcos = np.linspace(kvco_range[0], kvco_range[1], steps)
    result = sweep([(icp, k, n) for k in kvcos for n in divides], filt)
    result["cap_ratio"] = filt.cap_ratio()
    result["cap_ratio_ok"] = result["cap_ratio"] >= 20.0
    result["pm_max"] = max(r["pm"] for r in result["points"])
    return result


def band_loop(kvco, icp_by_count, filt, divides=DIVIDES, counts=None):
    """Icp x KVCO spread (R5) and the loop over every band, control point and N.

    kvco[code][point]: measured KVCO (Hz/V) of band code b3..b0 (code 0 the
    highest band) at its control points; icp_by_count[k] or icp_by_count[k][point]:
    the detector and pump's gain (A) at count k = 2*b3 + b2, one value a count or
    one a control point; the count is by default code // 4, else counts[code]
    (the logic's pump table). filt: one Filter, or one a control point where the
    varactor's load moves with vctrl.
    """
    k = np.asarray(kvco, dtype=float)
    icp = np.asarray(icp_by_count, dtype=float)
    if k.ndim != 2 or k.size == 0:
        raise ValueError(f"kvco: expected [code][point], got shape {k.shape}")
    if icp.ndim == 1 and icp.size:
        icp = np.repeat(icp[:, None], k.shape[1], axis=1)
    if icp.ndim != 2 or icp.size == 0 or icp.shape[1] != k.shape[1]:
        raise ValueError(f"icp_by_count: expected one gain a count or one a count and control point "
                         f"({k.shape[1]} points), got shape {np.shape(icp_by_count)}")
    if not (np.all(np.isfinite(k)) and np.all(np.isfinite(icp))):
        raise ValueError("kvco or icp contains NaN or infinity")
    if np.any(k <= 0) or np.any(icp <= 0):
        raise ValueError("kvco and icp must be positive everywhere: the loop has no gain there")
    codes = np.arange(k.shape[0])
    count = codes // 4 if counts is None else np.asarray(counts)
    if count.shape != codes.shape or not np.issubdtype(count.dtype, np.integer) or np.any(count < 0):
        raise ValueError(f"counts: expected one whole count a code, got {counts!r}")
    if count.max() >= icp.shape[0]:
        raise ValueError(f"{k.shape[0]} codes need {count.max() + 1} pump counts, got {icp.shape[0]}")
    filters = list(filt) if isinstance(filt, (list, tuple)) else [filt] * k.shape[1]
    if len(filters) != k.shape[1]:
        raise ValueError(f"{len(filters)} filters for {k.shape[1]} control points")
    product = icp[count] * k
    rows = []
    for c in codes:
        for p in range(k.shape[1]):
            part = sweep([(icp[count[c], p], k[c, p], n) for n in divides], filters[p])
            for row in part["points"]:
                row.update(code=int(c), point=p)
            rows += part["points"]
    result = {"bw_min": min(r["bw"] for r in rows), "bw_max": max(r["bw"] for r in rows),
              "pm_min": min(r["pm"] for r in rows), "points": rows}
    result["spread"] = float(product.max() / product.min())
    result["worst_high"] = np.unravel_index(np.argmax(product), product.shape)
    result["worst_low"] = np.unravel_index(np.argmin(product), product.shape)
    return result


def error_response(icp, kvco, n, filt):
    """E = 1/(1+G) as numerator and denominator polynomials in s (highest power first)."""
    _positive(icp=icp, kvco=kvco, n=n)
    zero = np.array([filt.r1 * filt.c1, 1.0])
    pole3 = np.array([filt.r3 * filt.c_ctrl, 1.0])
    s = np.array([1.0, 0.0])
    # Z = (1 + s R1 C1) / D
    d = np.polyadd(np.polyadd(np.polymul(filt.c1 * s, pole3),
                              np.polymul(filt.c2 * s, np.polymul(zero, pole3))),
                   np.polymul(filt.c_ctrl * s, zero))
    sd = np.polymul(s, d)
    return sd, np.polyadd(sd, icp * kvco / n * zero)


def phase_settling(icp, kvco, n, filt, start=100e-12, bound=25e-12, t_stop=20e-6, points=200001):
    """Time (s) after which the error of a phase step of `start` stays within bound."""
    num, den = error_response(icp, kvco, n, filt)
    t = np.linspace(0.0, t_stop, points)
    t, e = signal.step(signal.lti(num, den), T=t)
    e = start * e
    outside = np.nonzero(np.abs(e) > bound)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= t.size - 1:
        raise ValueError(f"the error is still beyond {bound:g} s at {t_stop:g} s")
    return float(t[outside[-1] + 1])


def frequency_settling(icp, kvco, n, filt, offset, f_ref, bound=25e-12, t_stop=20e-6, points=200001):
    """Phase error after loop closure with the VCO `offset` Hz from its target.

    The error at the detector, in seconds of the reference, is the response of
    E = 1/(1+G) to a frequency step of offset/N at the reference:

        t_err(s) = offset / (N f_ref) * E(s) / s^2

    Returns (time after which |t_err| stays within bound, largest |t_err|).
    The linear model holds while the largest error stays well inside half a
    reference period (no cycle slip); beyond a quarter period it raises."""
    _positive(f_ref=f_ref)
    num, den = error_response(icp, kvco, n, filt)
    den = np.polymul(den, [1.0, 0.0])
    t = np.linspace(0.0, t_stop, points)
    t, e = signal.step(signal.lti(num, den), T=t)
    e = offset / (n * f_ref) * e
    peak = float(np.max(np.abs(e)))
    if peak > 0.25 / f_ref:
        raise ValueError(f"peak phase error {peak:g} s is beyond a quarter period: the loop slips cycles")
    outside = np.nonzero(np.abs(e) > bound)[0]
    if outside.size == 0:
        return 0.0, peak
    if outside[-1] >= t.size - 1:
        raise ValueError(f"the error is still beyond {bound:g} s at {t_stop:g} s")
    return float(t[outside[-1] + 1]), peak


def _positive(**values):
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {value!r}: must be a positive number")


if __name__ == "__main__":
    check = r4_check()
    print(f"cap_ratio = {check['cap_ratio']:.4g}")
    print(f"pm_min_deg = {check['pm_min']:.4g}")
    print(f"pm_max_deg = {check['pm_max']:.4g}")
    print(f"bw_min_mhz = {check['bw_min'] / 1e6:.4g}")
    print(f"bw_max_mhz = {check['bw_max'] / 1e6:.4g}")
