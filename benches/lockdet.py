"""Lock detector bench: refbuf, pfd, div4 and lockdet.

The reference comes as the chip sees it (0 to 1.2 V, 100 ps edges, 50 ohm, 0.5 pF pad)
through refbuf, which drives the pfd and a div4 that makes clk80 as in pll_top. The
feedback comes the same way from a second source through a second refbuf, so both pfd
inputs have the same edges; its edge n is offset by the phase error of cycle n (positive:
feedback late). up, upb, dn and dnb carry the pump's switch gates and lockdet, clk80 and
pherr a logic input each. One transient runs the rows' cases (0 and +-100 ps must read
quiet, +-400 ps flagged), each CASE_CYCLES reference cycles so that two whole clk80
periods fall inside it whatever div4's phase. Nothing between +-100 and +-400 ps is run,
since no row reads it: the detector's thresholds are not measured here.

pherr is read as the logic reads it, just before each clk80 rising edge. The cell stores
its sticky bit on clk80 delayed past the samples of the reference cycle that raised
clk80, so the reading at edge m + 1 belongs to the four reference cycles that end with
the edge that raised clk80 at m. A period counts for a case when all four of its cycles
lie inside the case.

At zero error the bench also prints the cell's sample delay (up's rising edge to the
rising edge of its delayed copy, the larger side) against the pfd's reset pulse (the
narrower of up and dn): the delayed copy must rise while up and dn are still high.
"""

import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import cp as cp_bench  # noqa: E402
import spice  # noqa: E402
from measure import edges, power  # noqa: E402

PERIOD = 3.125e-9
EDGE = 100e-12
REF_HIGH = 1.2
SUPPLY_RAMP = 10e-9      # supplies ramped up from zero (the run starts with uic)
FIRST_EDGE = 15e-9
WARM_CYCLES = 6
CASE_CYCLES = 11
TAIL_CYCLES = 9          # readings of the last segment come two clk80 edges after it
CASES = (0.0, 100e-12, -100e-12, 400e-12, -400e-12)
QUIET = (0.0, 100e-12, -100e-12)
DETECT = (400e-12, -400e-12)
CYCLE_EDGES = 4          # reference cycles in a clk80 period
SETUP = 100e-12          # pherr read this long before the clk80 edge
LOW, HIGH = 0.2, 0.8     # clean logic levels, fractions of vdd
VECTORS = ("time", "v(ref)", "v(fb)", "v(clk80)", "v(pherr)", "i(vsupply_lockdet)", "v(up)", "v(dn)",
           "v(xlockdet.up_late)", "v(xlockdet.dn_late)")
MAX_STEP = 20e-12        # largest step; 5 ps stopped once in ngspice (failure notes)


def name(error):
    if error == 0:
        return "zero"
    return f"{'p' if error > 0 else 'm'}{abs(error) * 1e12:.0f}"


def segments():
    """(label, errors a cycle) after the warm-up: the cases, then the tail."""
    out = [(name(error), [error] * CASE_CYCLES) for error in CASES]
    out.append(("tail", [0.0] * TAIL_CYCLES))
    return out


def offsets():
    """Feedback offset of every reference cycle, warm-up included, and each segment's cycle span."""
    errors = [0.0] * WARM_CYCLES
    spans = {}
    for label, values in segments():
        spans[label] = (len(errors), len(errors) + len(values))
        errors += values
    return errors, spans


def square_pwl(shifts, high):
    """PWL points for a square wave with one rising edge per period, edge n shifted by shifts[n]."""
    return cp_bench.square_pwl(shifts, high, FIRST_EDGE)


def deck(vdd, errors):
    shifts = list(errors) + [0.0]
    stop = FIRST_EDGE + (len(shifts) - 0.5) * PERIOD
    return "\n".join([
        f"vvdd vdd 0 pwl(0 0 {SUPPLY_RAMP:g} {vdd:g})",
        f"vsupply_lockdet vdd_lockdet 0 pwl(0 0 {SUPPLY_RAMP:g} {vdd:g})",
        f"vsource_ref source_ref 0 pwl({square_pwl([0.0] * len(shifts), REF_HIGH)})",
        "rsource_ref source_ref pad_ref 50",
        "cpad_ref pad_ref 0 0.5p",
        "xrefbuf vdd 0 pad_ref ref refbuf",
        "xdiv4 vdd 0 ref clk80 div4",
        f"vsource_fb source_fb 0 pwl({square_pwl(shifts, REF_HIGH)})",
        "rsource_fb source_fb pad_fb 50",
        "cpad_fb pad_fb 0 0.5p",
        "xfbdriver vdd 0 pad_fb fb refbuf",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "xlockdet vdd_lockdet 0 up dn clk80 pherr lockdet",
        "* pump switch gates as in the cp cell, channels at vcp 0.6 V",
        "vpump pump 0 0.6",
        "xpump_up pump up pump vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u",
        "xpump_upb pump upb pump vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u",
        "xpump_dn pump dn pump 0 sg13_lv_nmos w=5u l=0.13u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u",
        "xpump_dnb pump dnb pump 0 sg13_lv_nmos w=5u l=0.13u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u",
        "* logic inputs: clock buffer on clk80, flip-flop input on pherr",
        "xlogic_clock_n logic_clock clk80 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "xlogic_clock_p logic_clock clk80 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xlogic_pherr_n logic_pherr pherr 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u",
        "xlogic_pherr_p logic_pherr pherr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "cw_clk80 clk80 0 10f ; to the logic's clock tree, about 150 um",
        "cw_pherr pherr 0 5f ; to the logic, about 80 um",
        "cw_ref ref 0 5f ; refbuf to pfd and div4",
        "cw_fb fb 0 5f ; to the pfd",
        spice.control(f"tran 1p {stop:g} 0 {MAX_STEP:g} uic", VECTORS[1:]),
    ])


def following(cause, effect, within):
    """For each cause edge, the first effect edge after it if it comes within `within`, else NaN."""
    cause = np.asarray(cause, dtype=float)
    effect = np.asarray(effect, dtype=float)
    out = np.full(cause.size, np.nan)
    for n, edge in enumerate(cause):
        later = effect[effect > edge]
        if later.size and later[0] - edge < within:
            out[n] = later[0]
    return out


def read_levels(t, v, times, vdd, setup=SETUP):
    """pherr as 0 or 1 at each of times less setup; a level between LOW and HIGH of vdd raises."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)
    if t.size != v.size or t.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError("t and v need the same length, at least 2, and finite v")
    at = times - setup
    if at.size == 0 or at.min() < t[0] or at.max() > t[-1]:
        raise ValueError("read times outside the waveform")
    level = np.interp(at, t, v) / vdd
    unclear = (level > LOW) & (level < HIGH)
    if np.any(unclear):
        k = int(np.argmax(unclear))
        raise ValueError(f"pherr at {at[k]:.6g} s is {level[k] * vdd:.3f} V, not a logic level")
    return (level >= HIGH).astype(int)


def period_starts(ref, clock):
    """Index in ref of the edge that raised each clk80 edge (the last ref edge before it);
    raises unless clk80 rises on every fourth reference edge."""
    ref = np.asarray(ref, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if ref.size < 2 or np.any(np.diff(ref) <= 0):
        raise ValueError("need increasing reference edges")
    if clock.size < 3:
        raise ValueError(f"{clock.size} clk80 edges, need at least 3")
    starts = np.searchsorted(ref, clock) - 1
    if np.any(starts < 0):
        raise ValueError("a clk80 edge before the first reference edge")
    steps = np.diff(starts)
    if np.any(steps != CYCLE_EDGES):
        raise ValueError(f"clk80 edges {CYCLE_EDGES} reference edges apart expected, found steps {sorted(set(steps))}")
    return starts


def period_readings(starts, levels):
    """{first cycle of the period that ends with cycle starts[m]: level read at edge m + 1}."""
    starts = np.asarray(starts, dtype=int)
    levels = np.asarray(levels, dtype=int)
    if starts.size != levels.size:
        raise ValueError("one level a clk80 edge")
    return {int(starts[m]) - (CYCLE_EDGES - 1): int(levels[m + 1]) for m in range(starts.size - 1)}


def inside(readings, span, errors):
    """(largest-magnitude error, reading) of the periods whose four cycles lie in span [first, end)."""
    first, end = span
    out = []
    for start, level in sorted(readings.items()):
        if start >= first and start + CYCLE_EDGES <= end:
            cycle = np.asarray(errors[start:start + CYCLE_EDGES], dtype=float)
            out.append((float(cycle[np.argmax(np.abs(cycle))]), level))
    return out


def pulses(t, v, level, first, end):
    """(rising edge, width) of every whole pulse of v that rises inside [first, end)."""
    rises = edges.crossings(t, v, level, rising=True)
    falls = edges.crossings(t, v, level, rising=False)
    out = []
    for rise in rises[(rises >= first) & (rises < end)]:
        later = falls[falls > rise]
        if later.size:
            out.append((rise, later[0] - rise))
    return out


def sample_timing(t, w, level, first, end):
    """(largest sample delay, narrowest reset pulse) over the zero-error cycles in [first, end):
    each side's rising edge to its delayed copy's, and the width of up and dn."""
    delays, widths = [], []
    for side in ("up", "dn"):
        found = pulses(t, w[f"v({side})"], level, first, end)
        if not found:
            raise ValueError(f"no {side} pulse at zero error")
        copies = edges.crossings(t, w[f"v(xlockdet.{side}_late)"], level, rising=True)
        for rise, width in found:
            later = copies[copies > rise]
            if not later.size or later[0] - rise > width + PERIOD / 4:
                raise ValueError(f"{side}'s delayed copy missing after {rise:.6g} s")
            delays.append(later[0] - rise)
            widths.append(width)
    return max(delays), min(widths)


def case_counts(results):
    """false flags (readings of 1 at QUIET errors) and missed flags (readings of 0 at DETECT errors).

    results: {error: [readings]}; every quiet and detect case needs two readings or more."""
    false_flags = missed_flags = 0
    for error in QUIET + DETECT:
        readings = results.get(error, [])
        if len(readings) < 2:
            raise ValueError(f"case {error * 1e12:+.0f} ps has {len(readings)} readings, need 2")
        if error in QUIET:
            false_flags += sum(readings)
        else:
            missed_flags += len(readings) - sum(readings)
    return false_flags, missed_flags


def analyse(w, vdd, errors, spans):
    """(name, value) of each figure of one run, rows first: w holds VECTORS, errors the feedback
    offset of each cycle."""
    missing = [vector for vector in VECTORS if vector not in w]
    if missing:
        raise spice.BenchError(f"vectors missing: {missing}")
    t = w["time"]
    errors = np.asarray(errors, dtype=float)
    level = vdd / 2
    source = FIRST_EDGE + EDGE / 2 + PERIOD * np.arange(errors.size)
    ref = following(source, edges.crossings(t, w["v(ref)"], level), PERIOD / 2)
    fb = following(source + errors, edges.crossings(t, w["v(fb)"], level), PERIOD / 2)
    if not np.all(np.isfinite(ref)) or not np.all(np.isfinite(fb[WARM_CYCLES:])):
        raise spice.BenchError("reference or feedback edges missing at the pfd")
    clock = edges.crossings(t, w["v(clk80)"], level)
    clock = clock[(clock > ref[WARM_CYCLES]) & (clock < ref[-1])]
    starts = period_starts(ref, clock)
    readings = period_readings(starts, read_levels(t, w["v(pherr)"], clock, vdd))

    results = {}
    for error in CASES:
        results[error] = [reading for _, reading in inside(readings, spans[name(error)], errors)]
    false_flags, missed_flags = case_counts(results)
    yield "false_flags", false_flags
    yield "missed_flags", missed_flags
    for error in CASES:
        for k, reading in enumerate(results[error][:2]):
            yield f"pherr_{name(error)}_{k + 1}", reading

    skew = fb[WARM_CYCLES:] - ref[WARM_CYCLES:] - errors[WARM_CYCLES:]
    yield "error_skew_ps", np.max(np.abs(skew)) * 1e12
    first, end = ref[spans[name(CASES[0])][0]], ref[spans[name(CASES[-1])][1]]
    keep = (t >= first) & (t <= end)
    drawn = power.average_power(t[keep], {"lockdet": (vdd, -w["i(vsupply_lockdet)"][keep])})
    yield "idd_lockdet_ua", drawn / vdd * 1e6
    first, end = ref[spans["zero"][0]], ref[spans["zero"][1] - 1]
    delay, pulse = sample_timing(t, w, level, first, end)
    yield "sample_delay_ps", delay * 1e12
    yield "reset_pulse_ps", pulse * 1e12
    yield "sample_margin_ps", (pulse - delay) * 1e12


def main():
    corner = spice.Corner()
    errors, spans = offsets()
    text = corner.deck("lock detector", deck(corner.vdd, errors))
    w = spice.read_wrdata(corner.run("cases", text) / "out.txt")
    try:
        for key, value in analyse(w, corner.vdd, errors, spans):
            spice.figure(key, value)
    except ValueError as exc:
        raise spice.BenchError(str(exc)) from exc


if __name__ == "__main__":
    main()
