"""Self-checking cocotb tests of pll_ctrl against the edge model.

Each case is recorded by name in the results file (LOGIC_RESULTS, one JSON object a
line); the logic bench counts the failed and the missing ones.
"""

import json
import os

import cocotb

from model.edge import acceptable_bands, vco_frequency
from model.fit import from_cases, load_fit
from tb.harness import (AUTO_RELOCK, BAND, CLOSURE, CTRL, ENABLE, FAILED, MANUAL, N31, SEARCH, STATUS, TRACK,
                        Harness)

SWEEP_PARTS = 5
COUNT_TOLERANCE = 2.0
SEARCH_TIMEOUT_S = 40e-6
COLD_START_LIMIT_S = 25e-6
PHASE_LIMIT_S = 25e-12
HOLD_AFTER_LOCK_S = 1e-6


def record(name, passed, **detail):
    with open(os.environ["LOGIC_RESULTS"], "a") as results:
        results.write(json.dumps({"case": name, "passed": bool(passed), **detail}) + "\n")


def sweep_targets(fit):
    """Targets a fifth of a band apart, from a fifth below the lowest band's 0.6 V point to a fifth above the highest."""
    top = vco_frequency(fit, 0, 0.6)
    bottom = vco_frequency(fit, len(fit.freq_hz) - 1, 0.6)
    step = (top - bottom) / (len(fit.freq_hz) - 1) / SWEEP_PARTS
    count = (len(fit.freq_hz) - 1) * SWEEP_PARTS + 2
    return [bottom + (k - 1) * step for k in range(count + 1)]


async def calibrate(dut, fit, target_hz, n, *, control=0, wait=True, **model):
    h = Harness(dut, fit, n=n, ref_fraction=target_hz / (n * fit.f_ref_hz) - 1.0, **model)
    await h.start()
    await h.write(CTRL, ENABLE | (N31 if n == 31 else 0) | control)
    h.t_enable = h.now() - 1e-9
    h.t_lock = await h.wait_lock(SEARCH_TIMEOUT_S) if wait else None
    return h


def sweep_part():
    """LOGIC_SWEEP_PART = "i/m" runs every m-th target from the i-th."""
    first, parts = (int(x) for x in os.environ.get("LOGIC_SWEEP_PART", "0/1").split("/"))
    if not 0 <= first < parts:
        raise ValueError(f"bad LOGIC_SWEEP_PART {first}/{parts}")
    return first, parts


async def sweep(dut, corner):
    fit = from_cases(corner)
    first, parts = sweep_part()
    for k, target in enumerate(sweep_targets(fit)):
        if k % parts != first:
            continue
        n = 30 + (k // 2) % 2
        name = f"sweep_{corner}_{target / 1e6:.0f}mhz_n{n}"
        h = await calibrate(dut, fit, target, n, wait=False)
        searched = await h.wait_state({CLOSURE, FAILED}, SEARCH_TIMEOUT_S)
        band = int(dut.band.value)
        count = await h.count()
        exact = h.exact_count(band)
        right = acceptable_bands(fit, target)
        passed = searched is not None and band in right and abs(count - exact) < COUNT_TOLERANCE
        # a wrong band has already failed the case: the loop is not left to time out
        if passed:
            h.t_lock = await h.wait_lock(SEARCH_TIMEOUT_S)
            passed = h.t_lock is not None and not (await h.status())["search_fail"]
        record(name, passed, band=band, bands=sorted(right), count=count, exact=round(exact, 3),
               lock_us=None if h.t_lock is None else round((h.t_lock - h.t_enable) * 1e6, 3))
        await h.stop()


@cocotb.test()
async def sweep_typ(dut):
    await sweep(dut, "typ")


@cocotb.test()
async def sweep_slow(dut):
    await sweep(dut, "slow")


@cocotb.test()
async def sweep_fast(dut):
    await sweep(dut, "fast")


@cocotb.test()
async def loss_of_lock(dut):
    fit = from_cases("typ")

    # a 2% reference step: loss, then recalibration into a band for the new target
    h = await calibrate(dut, fit, 9.60e9, 30, control=AUTO_RELOCK)
    record("lock_9600mhz", h.t_lock is not None and (await h.status())["lock"] == 1)
    h.loop.step_reference(fraction=0.02)
    new_target = 9.60e9 * 1.02
    h.ref_hz = fit.f_ref_hz * 1.02
    lost = await h.wait_state({SEARCH}, 2e-6)
    status = await h.status()
    record("loss_reference_step", lost is not None and status["lol"] == 1, state=status["state"])
    relock = await h.wait_lock(SEARCH_TIMEOUT_S)
    band = int(dut.band.value)
    record("relock_reference_step", relock is not None and band in acceptable_bands(fit, new_target), band=band)

    # VCO stopped: loss, then the search reads a dead VCO as 0 and fails without a hang
    await h.write(STATUS, 2)
    record("lol_clears", (await h.status())["lol"] == 0)
    h.loop.drive(stopped=True)
    lost = await h.wait_state({SEARCH}, 2e-6)
    status = await h.status()
    record("loss_vco_stopped", lost is not None and status["lol"] == 1 and status["lock"] == 0)
    failed = await h.wait_state({FAILED}, SEARCH_TIMEOUT_S)
    status = await h.status()
    count = await h.count()
    record("dead_vco_reads_zero", failed is not None and status["search_fail"] == 1 and count == 0
           and status["lock"] == 0, count=count)
    await h.stop()

    # without auto relock the loop is left closed and tracks
    h = await calibrate(dut, fit, 9.92e9, 31)
    h.loop.step_reference(fraction=0.02)
    tracked = await h.wait_state({TRACK}, 2e-6)
    status = await h.status()
    record("loss_without_relock", tracked is not None and status["lol"] == 1 and status["lock"] == 0,
           state=status["state"])
    await h.stop()

    # a detector that never flags: the slip of the fb-against-reference count alone finds the loss;
    # the step is 5% because the loop follows 2% to within 0.2% on the rail, two cycles in 11 us
    h = await calibrate(dut, fit, 9.92e9, 31, pherr_threshold_s=1.0)
    h.loop.step_reference(fraction=0.05)
    tracked = await h.wait_state({TRACK}, 10e-6)
    status = await h.status()
    record("loss_by_slip", h.t_lock is not None and tracked is not None and status["lol"] == 1, state=status["state"])
    await h.stop()

@cocotb.test()
async def n31_change(dut):
    fit = from_cases("typ")
    h = await calibrate(dut, fit, 9.60e9, 30)
    record("lock_n30", h.t_lock is not None and int(dut.band.value) in acceptable_bands(fit, 9.60e9))
    h.n = 31
    await h.write(CTRL, ENABLE | N31)
    restarted = await h.wait_state({SEARCH}, 0.2e-6)
    record("n31_write_recalibrates", restarted is not None and int(dut.lock.value) == 0)
    relock = await h.wait_lock(SEARCH_TIMEOUT_S)
    band = int(dut.band.value)
    count = await h.count()
    record("lock_n31", relock is not None and band in acceptable_bands(fit, 9.92e9)
           and abs(count - h.exact_count(band)) < COUNT_TOLERANCE, band=band, count=count)
    await h.stop()


@cocotb.test()
async def unreachable(dut):
    for corner in ("typ", "slow", "fast"):
        fit = from_cases(corner)
        above = fit.freq_hz[0][-1] * 1.04
        below = fit.freq_hz[-1][0] * 0.96
        for name, target, n in (("above", above, 31), ("below", below, 30)):
            h = await calibrate(dut, fit, target, n, wait=False)
            failed = await h.wait_state({FAILED}, SEARCH_TIMEOUT_S)
            status = await h.status()
            band = int(dut.band.value)
            await h.wait(5e-6)
            record(f"unreachable_{name}_{corner}", failed is not None and not h.lock_times
                   and status["search_fail"] == 1 and int(dut.state.value) == FAILED
                   and band == (0 if name == "above" else 15),
                   band=band, failed_us=None if failed is None else round((failed - h.t_enable) * 1e6, 3))
            await h.stop()


@cocotb.test()
async def manual_band(dut):
    fit = from_cases("typ")
    band = 7
    target = vco_frequency(fit, band, 0.6) + 10e6
    h = Harness(dut, fit, n=31, ref_fraction=target / (31 * fit.f_ref_hz) - 1.0)
    await h.start()
    await h.write(BAND, band)
    await h.write(CTRL, ENABLE | N31 | MANUAL)
    t_lock = await h.wait_lock(SEARCH_TIMEOUT_S)
    record("manual_band", t_lock is not None and int(dut.band.value) == band and (await h.read(BAND)) == band)
    await h.stop()


async def cold_start(dut, fit, target_hz, n):
    """From the enable write to the later of the lock flag and the phase error settling within 25 ps."""
    h = await calibrate(dut, fit, target_hz, n)
    if h.t_lock is None:
        await h.stop()
        return None, None
    await h.wait(HOLD_AFTER_LOCK_S)
    settled = h.settled_at(PHASE_LIMIT_S)
    error = h.phase_error_max()
    await h.stop()
    return max(h.t_lock, settled) - h.t_enable, error


@cocotb.test()
async def cold_start_corners(dut):
    for corner in ("typ", "slow", "fast"):
        fit = from_cases(corner)
        for target, n in ((9.60e9, 30), (9.92e9, 31)):
            seconds, error = await cold_start(dut, fit, target, n)
            record(f"cold_start_{corner}_n{n}", seconds is not None and seconds <= COLD_START_LIMIT_S
                   and error <= PHASE_LIMIT_S, cold_start_us=None if seconds is None else round(seconds * 1e6, 3),
                   phase_error_ps=None if error is None else round(error * 1e12, 2))


@cocotb.test()
async def cold_start_fit(dut):
    fit = load_fit(os.environ["LOGIC_FIT"])
    worst = 0.0
    for target, n in ((9.60e9, 30), (9.92e9, 31)):
        seconds, error = await cold_start(dut, fit, target, n)
        passed = seconds is not None and error <= PHASE_LIMIT_S
        record(f"cold_start_n{n}", passed, cold_start_us=None if seconds is None else seconds * 1e6,
               phase_error_ps=None if error is None else error * 1e12)
        worst = max(worst, seconds if passed else float("inf"))
    record("cold_start", worst < float("inf"), cold_start_us=worst * 1e6)
