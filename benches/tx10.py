"""Ten reference cycles of the whole synthesizer loop on transistors, started in lock, at one corner.

The loop starts as in the lock bench: band and control voltage from this corner's VCO at
the loop's time step, and every node of the whole loop from its partial solutions, two of
which need help (see lock.LoopCorner and lock.first_guess). A short open-loop run (pump disabled) gives the feedback
edges. Two closed runs from the same start then place the reference so that the feedback
lags it (late) or leads it (early) by a known error at the first counted edge, enable the
pump half a cycle before that edge and run ten reference cycles. Until the enable the two
runs repeat the open-loop run, since the reference reaches the oscillator only through the
pump.

The open-loop run also gives the drift, the change of the phase error from one cycle to the
next with the loop open. The run whose error the drift grows starts at START_ERROR; the
other starts far enough out that the drift of ten cycles leaves it beyond START_ERROR, so
that every counted cycle has a definite sign.

Each cycle runs from one reference edge at the detector to the next. In each: count, the
tank periods (v(xtop.tankp) - v(xtop.tankn)) in the feedback period that starts at the
cycle's feedback edge, its length over the tank's mean period inside it, rounded; err, t_fb - t_ref at the detector inputs; corr, the time that up is high
less the time that dn is high at the pump inputs, within half a reference period of the
cycle's reference edge. A cycle is bad when its count is not N or its correction does not
share the sign of its error: a late feedback (err > 0) needs more up than dn.

Figures: bad_cycles (both runs), count_late_c1..c10, err_late_ps_c1.., corr_late_ps_c1..
and the same for early, start_late_ps and start_early_ps (the errors aimed at), drift_ps,
preset_code, preset_vctrl_v, kvco_mhz_v, open_loop_error_mhz (frequency over the open-loop
run's last feedback period less the target) and wall_s.
"""

import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import lock  # noqa: E402
import spice  # noqa: E402
import vco as vco_bench  # noqa: E402
from measure import edges  # noqa: E402

CYCLES = 10
START_ERROR = 50e-12
# the drift of the open-loop run's last cycle taken half as large again, and at least
# DRIFT_LEAST: the oscillator is still settling from its start, and the pump's correction
# takes either run towards zero (typical: -0.5 ps in the open-loop cycle, -2 and -3.3 ps
# over the counted cycles; slow: +1.0 ps, then -0.6 and -1.9 ps)
DRIFT_MARGIN = 1.5
DRIFT_LEAST = 5e-12
START_ERROR_MAX = 300e-12
# reference of the open-loop run half a period later than the lock bench's, so that the
# closed runs move it by at most half a period either way: the reference buffer's delay
# still settles from the first edge (about 7 ps a cycle at first)
OPEN_REF_DELAY = lock.REF_DELAY + lock.T_REF / 2
# the third feedback edge is the first counted: the first two come from the oscillator's start
FIRST_EDGE = 2
# open loop: the first three feedback edges (by 9.8 ns at typical and fast, 12.0 ns at slow,
# where the divider's first edge comes 2.2 ns later)
OPEN_STOP = 13e-9
# the last cycle's pulses and its closing feedback edge
TAIL = 0.5e-9
TANK = ("v(xtop.tankp)", "v(xtop.tankn)")
VECTORS = ["v(xtop.ref)", "v(xtop.fb)", "v(xtop.up)", "v(xtop.dn)", *TANK, "v(xtop.vctrl)"]


def vector(wave, name):
    if name not in wave:
        raise spice.BenchError(f"no {name} among the written vectors")
    return wave[name]


def time_high(t, v, level, t0, t1):
    """Time (s) that v spends at or above level between t0 and t1, from interpolated crossings."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:.6g} to {t1:.6g} s lies outside the record")
    rising = edges.crossings(t, v, level, rising=True)
    falling = edges.crossings(t, v, level, rising=False)
    high = np.interp(t0, t, v) >= level
    total, since = 0.0, t0
    events = sorted([(x, True) for x in rising if t0 < x < t1] + [(x, False) for x in falling if t0 < x < t1])
    for when, up in events:
        if high and not up:
            total += when - since
        if up:
            since = when
        high = up
    if high:
        total += t1 - since
    return total


def tank_periods(t_tank, t0, t1):
    """Tank periods between two feedback edges: (t1 - t0) over the mean period of the tank's
    rising zero crossings inside, rounded.

    Counting the crossings alone reads one more or one less whenever a feedback edge falls on
    a crossing, since the divider's edge follows a tank edge by a near multiple of its
    period: a period of 31.01 tank cycles holds 31 or 32 crossings as the edges happen to
    sit."""
    inside = t_tank[(t_tank > t0) & (t_tank <= t1)]
    if inside.size < 2:
        raise spice.BenchError(f"{inside.size} tank crossings between the feedback edges at "
                               f"{t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns")
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    return int(round((t1 - t0) / period))


def measure_cycles(wave, half, after, cycles=CYCLES, period=lock.T_REF):
    """Count, phase error (s) and correction (s) of the first `cycles` reference cycles whose
    reference edge comes after `after`."""
    t = vector(wave, "time")
    t_ref = edges.crossings(t, vector(wave, "v(xtop.ref)"), half)
    t_fb = edges.crossings(t, vector(wave, "v(xtop.fb)"), half)
    tank = vector(wave, TANK[0]) - vector(wave, TANK[1])
    t_tank = edges.crossings(t, tank, 0.0)
    up, dn = vector(wave, "v(xtop.up)"), vector(wave, "v(xtop.dn)")

    t_ref = t_ref[t_ref > after]
    if t_ref.size < cycles:
        raise spice.BenchError(f"{t_ref.size} reference edges after {after * 1e9:.3f} ns, need {cycles}")
    if t_fb.size < 2:
        raise spice.BenchError(f"{t_fb.size} feedback edges in the run")
    counts, errors, corrections = [], [], []
    for edge in t_ref[:cycles]:
        k = int(np.argmin(np.abs(t_fb - edge)))
        if k + 1 >= t_fb.size:
            raise spice.BenchError(f"no feedback edge after {t_fb[k] * 1e9:.3f} ns: the run ended first")
        counts.append(tank_periods(t_tank, t_fb[k], t_fb[k + 1]))
        errors.append(t_fb[k] - edge)
        start, stop = edge - period / 2, edge + period / 2
        corrections.append(time_high(t, up, half, start, stop) - time_high(t, dn, half, start, stop))
    return np.array(counts), np.array(errors), np.array(corrections)


def bad(counts, errors, corrections, n_div):
    """Cycles with a count other than n_div or a correction that does not share the error's sign."""
    counts, errors, corrections = (np.asarray(x, dtype=float) for x in (counts, errors, corrections))
    if not counts.size or not counts.size == errors.size == corrections.size:
        raise ValueError(f"{counts.size} counts, {errors.size} errors, {corrections.size} corrections")
    if not np.all(np.isfinite(np.concatenate([counts, errors, corrections]))):
        raise ValueError("a cycle's figure is not a number")
    return int(np.count_nonzero((counts != n_div) | (errors * corrections <= 0)))


def start_errors(drift, cycles=CYCLES, error=START_ERROR, margin=DRIFT_MARGIN, least=DRIFT_LEAST,
                 largest=START_ERROR_MAX):
    """Errors (late > 0, early < 0) to aim at in the first counted cycle.

    The run that the drift carries away from zero starts at error; the other starts far
    enough out that the drift of the other cycles leaves it at error or beyond."""
    if not np.isfinite(drift):
        raise ValueError("drift is not a number")
    far = min(error + max(margin * abs(drift), least) * (cycles - 1), largest)
    if drift >= 0:
        return error, -far
    return far, -error


def open_edges(wave, half):
    """The first counted feedback edge of the open-loop run, the reference edge nearest it,
    the drift of the cycle before (feedback period less reference period) and that feedback
    period."""
    t = vector(wave, "time")
    t_ref = edges.crossings(t, vector(wave, "v(xtop.ref)"), half)
    t_fb = edges.crossings(t, vector(wave, "v(xtop.fb)"), half)
    if t_fb.size <= FIRST_EDGE or t_ref.size < 2:
        raise spice.BenchError(f"open loop: {t_fb.size} feedback and {t_ref.size} reference edges "
                               f"by {t[-1] * 1e9:.2f} ns, need {FIRST_EDGE + 1} and 2")
    fb, fb_before = t_fb[FIRST_EDGE], t_fb[FIRST_EDGE - 1]
    ref = t_ref[np.argmin(np.abs(t_ref - fb))]
    ref_before = t_ref[np.argmin(np.abs(t_ref - fb_before))]
    if ref == ref_before:
        raise spice.BenchError("open loop: two feedback edges share one reference edge")
    return fb, ref, (fb - fb_before) - (ref - ref_before), fb - fb_before


def reference_delay(fb, ref, aimed, period=lock.T_REF):
    """Delay of the reference source that moves the open-loop run's reference edge at ref
    to fb - aimed, by less than half a period either way."""
    return OPEN_REF_DELAY + (fb - aimed - ref + period / 2) % period - period / 2


def print_run(name, aimed, counts, errors, corrections):
    spice.figure(f"start_{name}_ps", aimed * 1e12)
    for k, value in enumerate(counts, 1):
        spice.figure(f"count_{name}_c{k}", value)
    for k, value in enumerate(errors, 1):
        spice.figure(f"err_{name}_ps_c{k}", value * 1e12)
    for k, value in enumerate(corrections, 1):
        spice.figure(f"corr_{name}_ps_c{k}", value * 1e12)


def main():
    corner = lock.LoopCorner()
    started = time.time()
    target = lock.N_DIV * lock.F_REF
    half = corner.vdd / 2

    supply, icp = spice.supply_state(corner)
    corner.unloaded = supply
    vco_bench.PINS.update(vco_bench.start_pins(corner))

    # preset from this corner's vco at the loop's time step
    lock.loop_grid()
    code, vctrl, kvco = lock.preset_for(corner, target)
    preset = (code, vctrl)

    # open loop: the pump stays disabled
    start = lock.prepare(corner, code, vctrl, supply, icp)
    reference = lock.reference_source(OPEN_REF_DELAY)
    deck = lock.top_deck(corner, preset, start, reference, 1.0, OPEN_STOP, "out.txt", VECTORS)
    wave = spice.read_wrdata(corner.run("tx10_open", deck) / "out.txt")
    fb, ref, drift, fb_period = open_edges(wave, half)

    # closed runs: the reference moved to the aimed error at the first counted edge, the
    # pump enabled half a cycle before it
    enable = fb - lock.T_REF / 2
    stop = fb + CYCLES * lock.T_REF + TAIL
    aims = dict(zip(("late", "early"), start_errors(drift)))
    jobs = []
    for name, aimed in aims.items():
        reference = lock.reference_source(reference_delay(fb, ref, aimed))
        deck = lock.top_deck(corner, preset, start, reference, enable, stop, "out.txt", VECTORS)
        jobs.append((f"tx10_{name}", deck))
    folders = corner.run_many(jobs)

    total = 0
    for (name, aimed), folder in zip(aims.items(), folders):
        counts, errors, corrections = measure_cycles(spice.read_wrdata(folder / "out.txt"), half, enable)
        total += bad(counts, errors, corrections, lock.N_DIV)
        print_run(name, aimed, counts, errors, corrections)

    spice.figure("bad_cycles", total)
    spice.figure("drift_ps", drift * 1e12)
    spice.figure("preset_code", code)
    spice.figure("preset_vctrl_v", vctrl)
    spice.figure("kvco_mhz_v", kvco / 1e6)
    spice.figure("open_loop_error_mhz", (lock.N_DIV / fb_period - target) / 1e6)
    spice.figure("wall_s", time.time() - started)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as exc:
        print(f"tx10: {exc}", file=sys.stderr)
        sys.exit(1)
