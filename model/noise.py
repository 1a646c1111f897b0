"""Output jitter of the loop by noise source: an estimate from simulated device noise.

ngspice has no periodic noise analysis, so every source here is an estimate
from .noise at an operating point and from measured sensitivities. Each
source is a one-sided spectral density of timing error at the VCO output,
S_t(f) in s^2/Hz, and the rms jitter is

    sigma_t = sqrt( integral of S_t(f) df from f_low to f_high ).

Transfers to the output, with G the open-loop gain of model.loop, H = G/(1+G)
and E = 1/(1+G), f_ref the reference and f_vco the carrier:

    edge timing at the detector (refbuf, pfd, divider):   S_t = S_edge |H|^2
    pump output current noise i_n (A^2/Hz):               S_t = S_i |H|^2 / (Icp f_ref)^2
    voltage noise v_n in the filter (V^2/Hz):             S_t = S_v |T_v|^2 KVCO^2 |E|^2 / (2 pi f f_vco)^2
    supply noise on vreg with pushing K_push (Hz/V):      S_t = S_v K_push^2 |E|^2 / (2 pi f f_vco)^2
    free-running VCO phase noise L(f) (dBc/Hz):           S_t = 2 10^(L/10) |E|^2 / (2 pi f_vco)^2

where T_v is the transfer from the source to vctrl in the filter with the
pump open, and S_edge the timing density of an edge that samples its node's
noise voltage once a reference period (sampled_edge_density). Units SI.
"""

import numpy as np

from . import loop

BOLTZMANN = 1.380649e-23
F_LOW = 10e3
F_HIGH = 100e6


def grid(f_low=F_LOW, f_high=F_HIGH, per_decade=200):
    """Logarithmic frequency grid (Hz) including both ends."""
    if not 0 < f_low < f_high:
        raise ValueError(f"need 0 < f_low < f_high, got {f_low!r}, {f_high!r}")
    count = int(np.ceil(np.log10(f_high / f_low) * per_decade)) + 1
    return np.logspace(np.log10(f_low), np.log10(f_high), count)


def integrate(f, density, f_low=F_LOW, f_high=F_HIGH):
    """Integral of a one-sided density over [f_low, f_high] (trapezoid, linear between points).

    The grid must cover the band; it is cut at its ends by interpolation."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise ValueError("f and density must be 1-D, of equal length, at least 2 points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ValueError("f or density holds NaN or infinity")
    if np.any(np.diff(f) <= 0):
        raise ValueError("f is not increasing")
    if np.any(s < 0):
        raise ValueError("a spectral density cannot be negative")
    if not (f[0] <= f_low < f_high <= f[-1]):
        raise ValueError(f"grid {f[0]:g} to {f[-1]:g} Hz does not cover {f_low:g} to {f_high:g} Hz")
    inside = (f > f_low) & (f < f_high)
    ff = np.concatenate([[f_low], f[inside], [f_high]])
    ss = np.concatenate([[np.interp(f_low, f, s)], s[inside], [np.interp(f_high, f, s)]])
    return float(np.trapezoid(ss, ff))


def rms(f, density, f_low=F_LOW, f_high=F_HIGH):
    """Square root of the integrated density."""
    return float(np.sqrt(integrate(f, density, f_low, f_high)))


def sampled_edge_density(f_node, node_density, slope, f_ref, f):
    """Timing density (s^2/Hz) of an edge that crosses its threshold at `slope` (V/s) on a
    node whose noise voltage is node_density(f_node) (V^2/Hz) at that threshold.

    The edge samples the node's noise once a reference period: below f_ref / 2 the
    node's own density stays, and everything above f_ref / 2 folds down evenly,

        S_t(f) = ( S_v(f) + 2 / f_ref * integral of S_v from f_ref / 2 up ) / slope^2."""
    f_node = np.asarray(f_node, dtype=float)
    node_density = np.asarray(node_density, dtype=float)
    _positive(slope=abs(slope), f_ref=f_ref)
    if f_node.ndim != 1 or f_node.size < 2 or f_node[-1] <= f_ref / 2 or f_node[0] > np.min(f):
        raise ValueError("the node's noise must cover the band and reach past half the reference")
    folded = integrate(f_node, node_density, f_ref / 2, f_node[-1])
    own = np.interp(f, f_node, node_density)
    return (own + 2.0 * folded / f_ref) / slope ** 2


def resistor_density(r, temp_c):
    """Thermal voltage noise 4 k T R (V^2/Hz) of a resistor at temp_c."""
    _positive(r=r)
    kelvin = temp_c + 273.15
    _positive(temperature_k=kelvin)
    return 4.0 * BOLTZMANN * kelvin * r


def phase_noise_density(offsets, l_dbc, f):
    """Phase noise L (dBc/Hz) at f, log-linear in log f between the given offsets.

    Outside them the end slopes go on, so a 1/f^2 tail stays 1/f^2."""
    x = np.asarray(offsets, dtype=float)
    y = np.asarray(l_dbc, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ValueError("offsets and l_dbc must be 1-D, of equal length, at least 2 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.any(x <= 0):
        raise ValueError("offsets or l_dbc hold NaN or infinity, or an offset is not positive")
    x = np.log10(x)
    if np.any(np.diff(x) <= 0):
        raise ValueError("offsets are not increasing")
    if np.any(y > 0):
        raise ValueError("phase noise above 0 dBc/Hz: the input is garbled")
    z = np.log10(np.asarray(f, dtype=float))
    inner = np.interp(z, x, y)
    low = y[0] + (z - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    high = y[-1] + (z - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return np.where(z < x[0], low, np.where(z > x[-1], high, inner))


def filter_source_transfer(f, filt, branch):
    """V(vctrl) per volt of a noise source in series with R1 ("r1") or R3 ("r3"), pump open.

    Nodes vcp, zero (R1 to C1), vctrl; the series source is taken as its Norton
    current v/R between the branch's two nodes."""
    s = 2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
    g1, g3 = 1.0 / filt.r1, 1.0 / filt.r3
    out = np.empty(s.shape, dtype=complex)
    for k, sk in enumerate(s):
        y = np.array([
            [g1 + sk * filt.c2 + g3, -g1, -g3],
            [-g1, g1 + sk * filt.c1, 0.0],
            [-g3, 0.0, g3 + sk * filt.c_ctrl],
        ])
        if branch == "r1":
            current = np.array([g1, -g1, 0.0])
        elif branch == "r3":
            current = np.array([-g3, 0.0, g3])
        else:
            raise ValueError(f"branch {branch!r}: expected 'r1' or 'r3'")
        out[k] = np.linalg.solve(y, current)[2]
    return out


class Point:
    """One loop setting: pump current (A), KVCO (Hz/V), N, filter, reference and carrier (Hz)."""

    def __init__(self, icp, kvco, n, filt, f_ref, f_vco):
        loop._positive(icp=icp, kvco=kvco, n=n, f_ref=f_ref, f_vco=f_vco)
        self.icp, self.kvco, self.n, self.filt = icp, kvco, n, filt
        self.f_ref, self.f_vco = f_ref, f_vco

    def gains(self, f):
        """|H|^2 and |E|^2 at f."""
        g = loop.open_loop(f, self.icp, self.kvco, self.n, self.filt)
        return np.abs(g / (1 + g)) ** 2, np.abs(1 / (1 + g)) ** 2

    def edge(self, f, timing_density):
        h2, _ = self.gains(f)
        return np.asarray(timing_density) * h2

    def pump(self, f, current_density):
        h2, _ = self.gains(f)
        return current_density * h2 / (self.icp * self.f_ref) ** 2

    def filter_resistor(self, f, branch, temp_c):
        _, e2 = self.gains(f)
        r = {"r1": self.filt.r1, "r3": self.filt.r3}.get(branch)
        if r is None:
            raise ValueError(f"branch {branch!r}: expected 'r1' or 'r3'")
        t2 = np.abs(filter_source_transfer(f, self.filt, branch)) ** 2
        return resistor_density(r, temp_c) * t2 * self.kvco ** 2 * e2 / (2 * np.pi * f * self.f_vco) ** 2

    def supply(self, f, voltage_density, pushing):
        _, e2 = self.gains(f)
        return voltage_density * pushing ** 2 * e2 / (2 * np.pi * f * self.f_vco) ** 2

    def vco(self, f, l_dbc):
        _, e2 = self.gains(f)
        return 2.0 * 10.0 ** (np.asarray(l_dbc) / 10.0) * e2 / (2 * np.pi * self.f_vco) ** 2


def budget(f, densities, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter (s) of each source and of their sum, the sources taken as uncorrelated."""
    if not densities:
        raise ValueError("no noise source")
    shares = {name: rms(f, s, f_low, f_high) for name, s in densities.items()}
    total = float(np.sqrt(sum(v ** 2 for v in shares.values())))
    return total, shares


def _positive(**values):
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {value!r}: must be a positive number")
