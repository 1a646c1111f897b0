"""Edge-by-edge time model of the loop, driven by a corner fit.

Between events every input is constant, so the filter and the VCO phase are
integrated exactly. The filter is linear with state x = (v_zero, v_cp, v_ctrl):

    C1 dv_zero/dt = (v_cp - v_zero) / R1
    C2 dv_cp/dt   = i_pump - (v_cp - v_zero) / R1 - (v_cp - v_ctrl) / R3 + hold (v_park - v_cp) / R_park
    C3' dv_ctrl/dt = (v_cp - v_ctrl) / R3          (C3' = C3 + varactor load)

that is x' = A x + b u, solved in the eigenbasis of A (real, since the network is
RC): z = V^-1 x, z_i(t) = e^(l_i t) z_i + phi1(l_i, t) w_i with w = V^-1 b u.

The VCO frequency is the fitted table, linear in vctrl between its points (and
beyond the end points along the end segments), plus decaying offsets after a
band change or supply start:

    f(t) = f_j + k_j (v_ctrl(t) - v_j) + sum A e^(-(t - t0)/tau)

so the phase, its integral, is closed form as well. After a band change A is the
step and tau puts the VCO within the vco bench's 2 MHz exactly at the fit's
band_settle_s. The varactor taps start low when the supply is enabled: once the
VCO runs, A is the band's whole control span and tau a fifth of tap_settle_s
from the enable (an estimate of the shape; the time is the fit's). A feedback edge falls where
the phase crosses a multiple of N cycles, one divider delay later. Reference
edges come every 1 / (f_ref (1 + step)) with an optional phase step. The PFD is
three-state: the later edge resets both outputs after the fit's reset delay. The
pump adds Icp(count) (1 + mismatch / 2) up, Icp(count) (1 - mismatch / 2) down,
and the fit's leakage out of vcp, and stops at its compliance limits.

pherr follows the lock detector cell: a reference cycle is flagged when its
phase error exceeds the threshold, and the level set shortly after each clk80
rising edge is the OR of the four cycles of the previous clk80 period.
"""

import heapq
import math
from collections import namedtuple

import numpy as np

Event = namedtuple("Event", "time kind level vctrl")

PARK_V = 0.6
PARK_OHM = 1.0e3
PUMP_HIGH_V = 1.0
PUMP_LOW_V = 0.2
# the lock detector's lowest threshold over the corners (early feedback at fast, lockdet bench):
# the lowest flags most and so holds the lock flag back longest
PHERR_THRESHOLD_S = 140e-12
CLK80_DELAY_S = 0.2e-9
PHERR_DELAY_S = 0.5e-9
OFFSET_FLOOR_HZ = 1e-3
EDGE_TOLERANCE_S = 1e-16
BAND_TOLERANCE_HZ = 2e6


def vco_frequency(fit, band, vctrl):
    """Table frequency (Hz) of a band at vctrl, linear between points and along the end segments beyond."""
    grid = fit.vctrl_v
    row = fit.freq_hz[band]
    j = _segment(grid, vctrl)
    slope = (row[j + 1] - row[j]) / (grid[j + 1] - grid[j])
    return row[j] + slope * (vctrl - grid[j])


def _segment(grid, vctrl):
    j = 0
    while j < len(grid) - 2 and vctrl >= grid[j + 1]:
        j += 1
    return j


def _phi1(x, t):
    """(e^(l t) - 1) / l with x = l t."""
    if abs(x) < 1e-4:
        return t * (1 + x / 2 + x * x / 6)
    return t * math.expm1(x) / x


def _phi2(x, t):
    """(e^(l t) - 1 - l t) / l^2 with x = l t."""
    if abs(x) < 1e-4:
        return t * t * (0.5 + x / 6 + x * x / 24)
    return t * t * (math.expm1(x) - x) / (x * x)


class _Network:
    """Eigenbasis of the filter's state matrix, with or without the park path."""

    def __init__(self, filt, park_ohm):
        r1, c1, c2, r3 = filt["r1"], filt["c1"], filt["c2"], filt["r3"]
        c3 = filt["c3"] + filt["cvar"]
        g_park = 0.0 if park_ohm is None else 1.0 / park_ohm
        a = np.array([
            [-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
            [1 / (r1 * c2), -(1 / r1 + 1 / r3 + g_park) / c2, 1 / (r3 * c2)],
            [0.0, 1 / (r3 * c3), -1 / (r3 * c3)],
        ])
        values, vectors = np.linalg.eig(a)
        if np.max(np.abs(values.imag)) > 1e-9 * np.max(np.abs(values.real)):
            raise ValueError("filter state matrix has complex modes")
        self.values = [float(v) for v in values.real]
        self.vectors = tuple(tuple(row) for row in vectors.real.tolist())
        self.inverse = tuple(tuple(row) for row in np.linalg.inv(vectors.real).tolist())
        self.b = tuple(row[1] / c2 for row in self.inverse)

    def step(self, x, u, t):
        """Node voltages after t, and the integral of vctrl over t, for a constant current u into vcp."""
        (l0, l1, l2), (w0, w1, w2) = self.values, self.inverse
        (v0, v1, v2), (b0, b1, b2) = self.vectors, self.b
        z0 = w0[0] * x[0] + w0[1] * x[1] + w0[2] * x[2]
        z1 = w1[0] * x[0] + w1[1] * x[1] + w1[2] * x[2]
        z2 = w2[0] * x[0] + w2[1] * x[1] + w2[2] * x[2]
        a0, a1, a2 = l0 * t, l1 * t, l2 * t
        p0, p1, p2 = _phi1(a0, t), _phi1(a1, t), _phi1(a2, t)
        e0 = math.exp(a0) * z0 + p0 * b0 * u
        e1 = math.exp(a1) * z1 + p1 * b1 * u
        e2 = math.exp(a2) * z2 + p2 * b2 * u
        s0 = p0 * z0 + _phi2(a0, t) * b0 * u
        s1 = p1 * z1 + _phi2(a1, t) * b1 * u
        s2 = p2 * z2 + _phi2(a2, t) * b2 * u
        x_end = (v0[0] * e0 + v0[1] * e1 + v0[2] * e2,
                 v1[0] * e0 + v1[1] * e1 + v1[2] * e2,
                 v2[0] * e0 + v2[1] * e1 + v2[2] * e2)
        return x_end, v2[0] * s0 + v2[1] * s1 + v2[2] * s2


class EdgeLoop:
    """The loop from t = 0 with vctrl0 on every filter node.

    The VCO phase starts one divider delay ahead, so that at vctrl0's frequency the
    first feedback edge reaches the PFD one reference period after t = 0. phase0_s
    is the starting phase error t_fb - t_ref: every reference edge comes that much
    earlier. ref_step is a fractional reference frequency step from t = 0. Inputs
    (band, count, hold, cp_en, supply, n) change through drive(); the VCO and pump
    run once the supply has been up for the fit's supply_start_s. Outputs are the
    events list: ref and fb edges, up and dn levels, clk80, fb_div4 and pherr.
    """

    def __init__(self, fit, n, band, vctrl0, phase0_s=0.0, ref_step=0.0, *, count=None,
                 hold=False, cp_en=True, powered=True, pump_sign=1.0,
                 pherr_threshold_s=PHERR_THRESHOLD_S, park_ohm=PARK_OHM, park_v=PARK_V):
        self.fit = fit
        self.n = int(n)
        if self.n < 16 or self.n > 31:
            raise ValueError(f"divide ratio {n} is outside 16..31")
        self.band = self._band(band)
        self.count = band // 4 if count is None else self._count(count)
        self.hold = bool(hold)
        self.cp_en = bool(cp_en)
        self.pump_sign = float(pump_sign)
        self.threshold = float(pherr_threshold_s)
        self.park_v = float(park_v)
        self.park_ohm = float(park_ohm)
        self.networks = {False: _Network(fit.filter, None), True: _Network(fit.filter, park_ohm)}

        self.lines = []
        for row in fit.freq_hz:
            grid = fit.vctrl_v
            slopes = [(row[j + 1] - row[j]) / (grid[j + 1] - grid[j]) for j in range(len(grid) - 1)]
            self.lines.append([(row[j] - k * grid[j], k) for j, k in enumerate(slopes)])

        self.t = 0.0
        self.x = (float(vctrl0),) * 3
        self.phase = fit.divider_delay_s * vco_frequency(fit, self.band, vctrl0) if powered else 0.0
        self.next_fb_phase = float(self.n)
        self.offsets = []
        self.stopped = False
        self.ready_at = 0.0 if powered else math.inf
        self.supply_on = bool(powered)
        self.supply_on_at = 0.0

        self.ref_period = 1.0 / (fit.f_ref_hz * (1.0 + ref_step))
        self.next_ref = self.ref_period - phase0_s
        self.ref_index = 0
        self.fb_index = 0

        self.up = self.dn = False
        self.up_since = self.dn_since = None
        self.flags = [False] * 4
        self.slot = 0
        self.pherr = False
        self.fb_div4 = False
        self.clk80 = False

        self.queue = []
        self.sequence = 0
        self.events = []
        self.ref_edges = []
        self.fb_edges = []
        self.up_pulses = []
        self.dn_pulses = []

    # inputs

    def _band(self, band):
        band = int(band)
        if not 0 <= band < len(self.fit.freq_hz):
            raise ValueError(f"band {band} is outside the table")
        return band

    def _count(self, count):
        count = int(count)
        if not 0 <= count < len(self.fit.icp_a):
            raise ValueError(f"pump count {count} is outside the fit")
        return count

    def drive(self, t=None, **inputs):
        """Change inputs at t (default now): band, count, hold, cp_en, supply, n, stopped."""
        if t is not None:
            self.run_until(t)
        for name, value in inputs.items():
            if name == "band":
                self._change_band(self._band(value))
            elif name == "count":
                self.count = self._count(value)
            elif name in ("hold", "cp_en"):
                setattr(self, name, bool(value))
            elif name == "supply":
                self._change_supply(bool(value))
            elif name == "n":
                self._change_n(int(value))
            elif name == "stopped":
                self.stopped = bool(value)
            else:
                raise ValueError(f"unknown input {name!r}")

    def step_reference(self, fraction=0.0, phase_s=0.0):
        """Reference frequency step (fraction) and phase step (s) from the next reference edge on."""
        self.next_ref += phase_s
        self.ref_period = 1.0 / (self.fit.f_ref_hz * (1.0 + fraction))

    def _change_band(self, band):
        if band == self.band:
            return
        if self._running():
            vctrl = self.vctrl
            carried = sum(a * math.exp(-(self.t - t0) / tau) for a, t0, tau, kind in self.offsets if kind == "band")
            start = vco_frequency(self.fit, self.band, vctrl) + carried - vco_frequency(self.fit, band, vctrl)
            self.offsets = [o for o in self.offsets if o[3] != "band"]
            if abs(start) > BAND_TOLERANCE_HZ:
                # within the vco bench's tolerance exactly at its measured settling time
                settle = self.fit.band_settle_s / math.log(abs(start) / BAND_TOLERANCE_HZ)
                self.offsets.append((start, self.t, settle, "band"))
        self.band = band

    def _change_supply(self, on):
        if on == self.supply_on:
            return
        self.supply_on = on
        self.supply_on_at = self.t
        self.ready_at = self.t + self.fit.supply_start_s if on else math.inf
        if on:
            self._push(self.ready_at, "ready")
        else:
            self.offsets = []

    def _change_n(self, n):
        if not 16 <= n <= 31:
            raise ValueError(f"divide ratio {n} is outside 16..31")
        self.next_fb_phase += n - self.n
        self.n = n

    # state

    @property
    def vctrl(self):
        return self.x[2]

    @property
    def vcp(self):
        return self.x[1]

    def _running(self):
        return self.t >= self.ready_at and not self.stopped

    def frequency(self):
        if not self._running():
            return 0.0
        f = vco_frequency(self.fit, self.band, self.vctrl)
        return f + sum(a * math.exp(-(self.t - t0) / tau) for a, t0, tau, _ in self.offsets)

    def exact_count(self):
        """Band search count of the VCO now: 512 fvco / (N f_ref)."""
        return 512.0 * self.frequency() / (self.n * self.fit.f_ref_hz)

    def _pump_current(self):
        current = -self.fit.cp_leak_a
        if self.cp_en and self.t >= self.ready_at:
            icp = self.fit.icp_a[self.count]
            if self.up and self.vcp < PUMP_HIGH_V:
                current += self.pump_sign * icp * (1 + self.fit.cp_mismatch / 2)
            if self.dn and self.vcp > PUMP_LOW_V:
                current -= self.pump_sign * icp * (1 - self.fit.cp_mismatch / 2)
        if self._parking():
            current += self.park_v / self.park_ohm
        return current

    def _parking(self):
        """hold ties vcp to the park level, which the bias block makes once the supply is up."""
        return self.hold and self.t >= self.ready_at

    def _integrate(self, t):
        """State and phase advance after t from now, inputs held."""
        network = self.networks[self._parking()]
        u = self._pump_current()
        x, area = network.step(self.x, u, t)
        if not self._running():
            return x, 0.0
        grid = self.fit.vctrl_v
        segment = _segment(grid, self.x[2])
        if _segment(grid, x[2]) == segment:
            intercept, slope = self.lines[self.band][segment]
            return x, intercept * t + slope * area + self._offset_integral(self.t, self.t + t)

        # vctrl leaves its table segment: integrate piece by piece
        advance = 0.0
        elapsed = 0.0
        x = self.x
        while True:
            segment = _segment(grid, x[2])
            span = t - elapsed
            x_end, area = network.step(x, u, span)
            last = _segment(grid, x_end[2]) == segment
            if not last:
                span = self._segment_exit(network, x, u, span, segment)
                x_end, area = network.step(x, u, span)
            intercept, slope = self.lines[self.band][segment]
            advance += intercept * span + slope * area
            advance += self._offset_integral(self.t + elapsed, self.t + elapsed + span)
            x = x_end
            elapsed += span
            if last or elapsed >= t:
                return x, advance

    def _segment_exit(self, network, x, u, t, segment):
        """First time (to 1 fs) at which vctrl has left its table segment."""
        grid = self.fit.vctrl_v
        inside, outside = 0.0, t
        while outside - inside > 1e-15:
            middle = 0.5 * (inside + outside)
            if _segment(grid, network.step(x, u, middle)[0][2]) == segment:
                inside = middle
            else:
                outside = middle
        return max(outside, 1e-15)

    def _offset_integral(self, t1, t2):
        if not self.offsets:
            return 0.0
        total = 0.0
        for a, t0, tau, _ in self.offsets:
            total += a * tau * (math.exp(-(t1 - t0) / tau) - math.exp(-(t2 - t0) / tau))
        return total

    def _advance(self, t):
        if t < self.t:
            raise ValueError(f"model time runs backwards: {t} < {self.t}")
        if t > self.t:
            self.x, advance = self._integrate(t - self.t)
            self.phase += advance
            self.t = t
        if self.offsets:
            self.offsets = [o for o in self.offsets
                            if abs(o[0]) * math.exp(-(self.t - o[1]) / o[2]) > OFFSET_FLOOR_HZ]

    # events

    def _push(self, t, kind, level=None):
        self.sequence += 1
        heapq.heappush(self.queue, (t, self.sequence, kind, level))

    def _emit(self, kind, level):
        self.events.append(Event(self.t, kind, level, self.vctrl))

    def run_until(self, t_end):
        """Advance to t_end, handling every edge up to it."""
        while True:
            t_event = min(self.next_ref, self.queue[0][0] if self.queue else math.inf)
            if not self._advance_to(min(t_end, t_event)):
                continue
            if t_event > t_end:
                return
            if self.queue and self.queue[0][0] <= self.next_ref:
                _, _, kind, level = heapq.heappop(self.queue)
                self._dispatch(kind, level)
            else:
                self._reference_edge()

    def _advance_to(self, t):
        """Advance to t, or stop at a divider crossing before it (returns False)."""
        if t <= self.t:
            self._advance(t)
            return True
        x, advance = self._integrate(t - self.t)
        if self._running() and self.phase + advance >= self.next_fb_phase:
            self._advance(self._crossing(t))
            self.phase = max(self.phase, self.next_fb_phase)
            self.next_fb_phase += self.n
            self._push(self.t + self.fit.divider_delay_s, "fb")
            return False
        self.x, self.phase, self.t = x, self.phase + advance, t
        self._advance(t)
        return True

    def _crossing(self, t_limit):
        """Time of the next multiple-of-N phase crossing, inside (now, t_limit]."""
        target = self.next_fb_phase - self.phase
        low, high = 0.0, t_limit - self.t
        slope = max(self.frequency(), 1.0)
        guess = min(high, target / slope)
        for _ in range(200):
            _, advance = self._integrate(guess)
            error = advance - target
            if abs(error) < 1e-9:
                return self.t + guess
            # one Newton step from within a millicycle leaves well under a femtosecond
            step = guess - error / slope
            if abs(error) < 1e-3 and low <= step <= high:
                return self.t + step
            if error > 0:
                high = guess
            else:
                low = guess
            if high - low < EDGE_TOLERANCE_S:
                break
            guess = step if low < step < high else 0.5 * (low + high)
        return self.t + high

    def _reference_edge(self):
        self._advance(self.next_ref)
        self.next_ref += self.ref_period
        index = self.ref_index
        self.ref_index += 1
        self.ref_edges.append(self.t)
        self._emit("ref", 1)

        if index % 4 == 0:
            self._push(self.t + CLK80_DELAY_S, "clk80", True)
            self._push(self.t + CLK80_DELAY_S + PHERR_DELAY_S, "pherr", any(self.flags))
            self.flags = [False] * 4
        elif index % 4 == 2:
            self._push(self.t + CLK80_DELAY_S, "clk80", False)
        self.slot = index % 4

        if self.up:
            self.flags[self.slot] = True
            return
        if self.dn and self.t - self.dn_since > self.threshold:
            self.flags[self.slot] = True
        self._set("up", True)

    def _dispatch(self, kind, level):
        if kind == "fb":
            self.fb_index += 1
            self.fb_edges.append(self.t)
            self._emit("fb", 1)
            if self.fb_index % 2 == 0:
                self.fb_div4 = not self.fb_div4
                self._emit("fb_div4", int(self.fb_div4))
            if not self.dn:
                if self.up and self.t - self.up_since > self.threshold:
                    self.flags[self.slot] = True
                self._set("dn", True)
        elif kind == "reset":
            self._set("up", False)
            self._set("dn", False)
        elif kind == "clk80":
            self.clk80 = level
            self._emit("clk80", int(level))
        elif kind == "pherr":
            if level != self.pherr:
                self.pherr = level
                self._emit("pherr", int(level))
        elif kind == "ready":
            if self.supply_on and self.t >= self.ready_at:
                self._start_taps()

    def _start_taps(self):
        row = self.fit.freq_hz[self.band]
        self.offsets.append((row[-1] - row[0], self.supply_on_at, self.fit.tap_settle_s / 5.0, "tap"))

    def _set(self, name, level):
        if getattr(self, name) == level:
            return
        setattr(self, name, level)
        self._emit(name, int(level))
        if level:
            setattr(self, name + "_since", self.t)
            if self.up and self.dn:
                self._push(self.t + self.fit.pfd_reset_s, "reset")
        else:
            pulses = self.up_pulses if name == "up" else self.dn_pulses
            pulses.append((getattr(self, name + "_since"), self.t))

    # results

    def phase_errors(self):
        """(t_ref, t_fb - t_ref) for each reference edge, paired with the nearest feedback edge."""
        fb = np.asarray(self.fb_edges)
        result = []
        if fb.size == 0:
            return result
        for t_ref in self.ref_edges:
            i = int(np.searchsorted(fb, t_ref))
            near = [fb[j] for j in (i - 1, i) if 0 <= j < fb.size]
            t_fb = min(near, key=lambda t: abs(t - t_ref))
            result.append((t_ref, float(t_fb - t_ref)))
        return result


def acceptable_bands(fit, target_hz, vctrl=0.6):
    """Bands whose frequencies at vctrl bracket the target (the one end band beyond the ends)."""
    points = [vco_frequency(fit, b, vctrl) for b in range(len(fit.freq_hz))]
    if target_hz >= points[0]:
        return {0}
    if target_hz <= points[-1]:
        return {len(points) - 1}
    above = max(b for b in range(len(points)) if points[b] >= target_hz)
    return {above, above + 1}


def settled_at(errors, limit_s):
    """Time after which every (t, phase error) stays within the limit: the last time beyond it, or 0."""
    if not errors:
        raise ValueError("no phase error to judge")
    last = 0.0
    for t, error in errors:
        if not math.isfinite(error):
            raise ValueError(f"phase error at {t} is not a number")
        if abs(error) > limit_s:
            last = t
    return last
