"""Divider chain speed: the highest input frequency divided by both 30 and 31.

divbuf takes a differential sine of 0.4 V a side, the tank's lower swing, from 100 ohm a side,
and clocks the chain; bandgap and bias make vb_cml; fb drives a div4 and a stand-in for the
pfd input. One transient a ratio steps the frequency upward without a phase jump through a
few steps (FREQUENCIES); a step passes when every fb period after the guard time is N input
cycles. The steps hold the duty, load and current figures and give the search its bracket:
the highest step that both ratios divided and the next one, which one of them failed. The
bench bisects that bracket with a number of probes fixed by its width and RESOLUTION: each
probe is one transient a ratio at one frequency, started from the held state and judged as
the first step is, and passes when both ratios divide. fmax is the highest frequency that
both divided, and a frequency at most RESOLUTION above it failed; when both divide the top
step, fmax is that step, a lower bound. The bench makes one staircase and at most six probes
a ratio.

A probe costs about two steps: its operating point from the held start takes about 7 CPU
seconds of gmin stepping at slow, where a step at 10.5 GHz takes about 12, and its counted
periods start START later. Bisection still takes the fewest runs to the resolution: five
probes between 10.48 and 11.0 GHz, where a staircase would take about twenty steps. Near its
limit the chain misses a swallow now and then rather than in every period (slow, N = 31,
development runs from the held start: at 10.9675 GHz the fourth of ten periods was 30 input
cycles, at 10.92 GHz all ten were 31), so two counted periods can pass a frequency a few tens
of MHz above the one at which the chain never misses.

The chain has no operating point of its own: with divbuf AC-coupled the clock is balanced at
DC, the latch loops rest in their metastable middle and the TSPC cells hold nodes that only
off devices touch, so Newton fails. Each run therefore starts from node voltages held by .ic
and released at t = 0, taken from three small runs: the bias side alone, the divider powered
up with its clock held apart, and the bias side again with the divider's vb_cml current.
With the clock held apart, cml2cmos's coupling capacitors charge to the static cml level; its
gates start instead where a running chain leaves them, so no coupling offset is left to settle
in the first step's counted periods.
"""

import concurrent.futures
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spice  # noqa: E402
import vco  # noqa: E402
from measure import edges, power  # noqa: E402
from measure.steps import step_counts as steps_counted  # noqa: E402

# the steps of each ratio's transient, GHz: 9.0 releases the held start and checks the lowest
# band at slow (8.97 GHz); 9.6 (the loop's lower output), 9.97 and 10.48 span the vco's top
# frequency at the three corners (code 0, vctrl 0.9 V) and hold the duty, load and current
# figures; 11.0 is 10% over the range; 12.5 the top. Every run's largest time step is a
# twelfth of the top step's cycle, as when the staircase held eleven steps.
FREQUENCIES = (9.0, 9.6, 9.97, 10.48, 11.0, 12.5)
# the loop's lower output: the search starts from the unbroken run of passing steps from here
# up; a failing step below it is printed and counted
LOOP_LOW = 9.6
POWER_AT = 9.97          # GHz: the divider's current, delays and edges (the N = 31 run)
DUTY_UP_TO = 10.48       # GHz in: cml2cmos duty at up to 2.62 GHz
LOAD_AT = 9.97           # GHz: divbuf's load on the tank
# GHz: the search ends with a failing frequency at most this far above fmax, a tenth of the
# divider's smallest margin over the vco's top frequency (0.28 GHz at slow)
RESOLUTION = 0.025
# s, each ngspice run's time-out: a guard against a hung run, never reached by a normal one
TIMEOUT = 3000
AMPLITUDE = 0.4          # V a side: 0.8 V peak differential
SOURCE_OHM = 100
STEPS_A_CYCLE = 12       # transient steps a cycle of the highest frequency
START = 2e-9             # first step: release of the held nodes and first fb edges
GUARD = 1.0e-9           # after a frequency step, about the chain delay
CHECKED = 2              # fb periods counted at each frequency
TOLERANCE = 0.25         # input cycles
CLOCK_APART = 0.1        # V each side, clock held apart for the operating point
SUPPLY_RAMP = 1e-6       # s, bias side powered up from zero
SUPPLY_SETTLED = 4e-6    # s, end of the bias side's power-up
# largest step of the power-up, given outright: ngspice's own limit is a fiftieth of the
# written span, 0.2 ns for the last 10 ns, which made the whole run ten times as long
SUPPLY_STEP = 2e-9
SUPPLY_KEPT = 10e-9      # s, the power-up's written span
VBG_RANGE = (1.1, 1.3)   # V, a bandgap that started
# cml2cmos's input, AC-coupled: (cml output, gate) each side, the gates' bias node, and the
# share of the output's swing that reaches a gate (100 fF coupling against about 12 fF)
COUPLED = (("xdivider.quarter_p", "xdivider.xconvert.gate_p"),
           ("xdivider.quarter_n", "xdivider.xconvert.gate_n"))
COUPLED_BIAS = "xdivider.xconvert.bias"
COUPLED_SHARE = 0.89
DRIVEN = ("vdd33", "vdd", "vdd33_divider", "vdd_divider", "tank_middle", "n31_source", "0")
# the operating point from the held start: Newton's first 100 iterations from the held values
# never converge (about 4 of a run's 11 CPU seconds before its first step at typical), so it
# goes straight to gmin stepping, which reaches the same point
HELD_START = ".option noopiter"


def supplies(corner, divider=True):
    lines = [f"vvdd33 vdd33 0 {corner.vdd33:g}", f"vvdd vdd 0 {corner.vdd:g}"]
    if divider:
        lines += [f"vvdd33_divider vdd33_divider 0 {corner.vdd33:g}",
                  f"vvdd_divider vdd_divider 0 {corner.vdd:g}"]
    return "\n".join(lines)


def bias_block():
    """bandgap, bias with the pump's reference diode on icp_ref, divbuf on a tank at rest."""
    return """
xbandgap vdd33 0 vdd vbg bandgap
xbias vdd33 0 vbg vdd icp_ref vb_cml vb_vco vpark bias
xpumpref icp_ref icp_ref vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vtank_middle tank_middle 0 2.5
xdivbuf vdd33 0 tankp tankn ckp ckn vb_cml divbuf
"""


def divider_block(n31, vdd, ramp=None):
    level = f"{vdd if n31 else 0:g}"
    source = f"pwl(0 0 {ramp} {level})" if ramp else level
    return f"""
vn31 n31_source 0 {source}
rn31 n31_source n31 1k
xdivider vdd33_divider vdd_divider 0 ckp ckn n31 vb_cml fb divider
* pfd input: a div4 input and 5 fF stand in for its 3 fF inverter
xpfdload vdd 0 fb pfd_half div4
cpfdload fb 0 5f
xfbdiv4 vdd 0 fb fb_div4 div4
"""


read_raw = spice.read_raw_point


def bias_deck(corner, load_amps):
    """The bias side powered up from discharged supplies; load_amps stands for the divider's
    vb_cml current. Newton alone can land the bandgap in a false state (vbg near 2.1 V at ff,
    105 C and 3.135 V), which a supply ramp never reaches."""
    body = "\n".join([
        f"vvdd33 vdd33 0 pwl(0 0 {SUPPLY_RAMP:g} {corner.vdd33:g})",
        f"vvdd vdd 0 pwl(0 0 {SUPPLY_RAMP:g} {corner.vdd:g})",
        bias_block(),
        f"rtankp tank_middle tankp {SOURCE_OHM}", f"rtankn tank_middle tankn {SOURCE_OHM}",
        f"idividerload vb_cml 0 pwl(0 0 {SUPPLY_RAMP:g} 0 {2 * SUPPLY_RAMP:g} {load_amps:.6g})",
        ".control", "set filetype=ascii",
        f"tran {SUPPLY_STEP:g} {SUPPLY_SETTLED:g} {SUPPLY_SETTLED - SUPPLY_KEPT:g} {SUPPLY_STEP:g}",
        "write state.raw", ".endc"])
    return corner.deck("divider bench: bias side", body)


def bias_state(corner, name, load_amps):
    """Node voltages of the bias side at the end of its power-up."""
    state = read_raw(corner.run(name, bias_deck(corner, load_amps)) / "state.raw")
    if not VBG_RANGE[0] < state.get("vbg", 0.0) < VBG_RANGE[1]:
        raise spice.BenchError(f"{name}: vbg {state.get('vbg')} V after power-up")
    return state


def state_deck(corner, n31, vb, level):
    """The divider and its loads powered up from ideal sources, clock held apart."""
    ramp = "1n"
    body = "\n".join([
        f"vvdd33 vdd33 0 pwl(0 0 {ramp} {corner.vdd33:g})",
        f"vvdd vdd 0 pwl(0 0 {ramp} {corner.vdd:g})",
        f"vvdd33_divider vdd33_divider 0 pwl(0 0 {ramp} {corner.vdd33:g})",
        f"vvdd_divider vdd_divider 0 pwl(0 0 {ramp} {corner.vdd:g})",
        f"vvb vb_cml 0 pwl(0 0 {ramp} {vb:.6g})",
        f"vckp ckp 0 pwl(0 0 {ramp} {level + CLOCK_APART:.6g})",
        f"vckn ckn 0 pwl(0 0 {ramp} {level - CLOCK_APART:.6g})",
        divider_block(n31, corner.vdd, ramp),
        ".control", "set filetype=ascii", "tran 10p 20n 19.9n 10p", "write state.raw",
        "meas tran vb_current find i(vvb) at=19.95n", ".endc"])
    return corner.deck("divider bench: divider state", body, parents=["divider"])


def staircase(n, frequencies=FREQUENCIES):
    """(start time, frequency, whole input cycles) of each step, and the stop time.

    Each step holds a whole number of input cycles, so every step starts at phase zero. A
    probe is a staircase of one step."""
    steps, t = [], 0.0
    for k, f_ghz in enumerate(frequencies):
        f = f_ghz * 1e9
        dwell = (START if k == 0 else 0.0) + GUARD + (CHECKED + 1.1) * n / f
        cycles = int(np.ceil(dwell * f))
        steps.append((t, f, cycles))
        t += cycles / f
    return steps, t


def tank_sources(steps, side, sign):
    """A chain of sine sources: each step's sine starts at phase zero at its start and is
    cancelled by an equal one of opposite sign at its end (a whole number of cycles later),
    so the sum is one sine whose frequency steps without a phase jump or a breakpoint
    between the steps."""
    lines, node = [], "tank_middle"
    for k, (t0, f, cycles) in enumerate(steps):
        on = f"tank_{side}_{k}_on"
        lines.append(f"vtank_{side}_{k}_on {on} {node} sin(0 {sign * AMPLITUDE:g} {f:.6e} {t0:.9e} 0 0)")
        node = on
        if k < len(steps) - 1:
            off = f"tank_{side}_{k}_off"
            lines.append(f"vtank_{side}_{k}_off {off} {node} sin(0 {-sign * AMPLITUDE:g} {f:.6e} "
                         f"{t0 + cycles / f:.9e} 0 0)")
            node = off
    lines.append(f"rtank{side} {node} tank{side} {SOURCE_OHM}")
    return "\n".join(lines)


def source_node(steps, side):
    """The node behind the source resistor of one side."""
    return f"tank_{side}_{len(steps) - 1}_on"


def main_deck(corner, n31, n, held, frequencies=FREQUENCIES):
    """The chain released from the held start into the steps of frequencies; with one
    frequency (a probe) it writes fb alone."""
    steps, stop = staircase(n, frequencies)
    step = 1.0 / (max(FREQUENCIES) * 1e9 * STEPS_A_CYCLE)
    hold = ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in held.items())
    vectors = ["v(fb)"]
    if len(frequencies) > 1:
        vectors += ["v(tankp)", "v(tankn)", f"v({source_node(steps, 'p')})", "v(ckp)", "v(ckn)",
                    "v(xdivider.half_p)", "v(xdivider.half_n)",
                    "v(xdivider.quarter_p)", "v(xdivider.quarter_n)", "v(xdivider.quarter)",
                    "v(xdivider.eighth)", "v(xdivider.modulus_back)",
                    "v(xdivider.modulus_second_p)", "v(xdivider.modulus_second_n)",
                    "i(vvdd33_divider)", "i(vvdd_divider)", "v(vb_cml)"]
    body = "\n".join([
        supplies(corner), bias_block(), divider_block(n31, corner.vdd),
        tank_sources(steps, "p", 1), tank_sources(steps, "n", -1),
        hold,
        HELD_START,
        spice.control(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}\nrusage traniter tranpoints trantime",
                      vectors)])
    title = f"divider bench: N = {n}" + (f", {frequencies[0]:.5f} GHz" if len(frequencies) == 1 else "")
    return corner.deck(title, body, parents=["divider"]), steps, stop


def prepare(corner, n31=0, bias=None):
    """Node voltages for the operating point of the run at this n31; bias: the bias side's
    state without the divider (bias_state with no load), run here when not given."""
    tag = f"prepare_n{30 + n31}"
    if bias is None:
        bias = bias_state(corner, f"{tag}_bias", 0.0)
    vb, level = bias["vb_cml"], 0.5 * (bias["ckp"] + bias["ckn"])
    folder = corner.run(f"{tag}_state", state_deck(corner, n31, vb, level))
    divider = read_raw(folder / "state.raw")
    log = (folder / "ngspice.log").read_text()
    match = re.search(r"^vb_current\s*=\s*(\S+)", log, re.M)
    if not match:
        raise spice.BenchError(f"{tag}: the divider's vb_cml current was not printed")
    load = -float(match.group(1))
    bias = bias_state(corner, f"{tag}_bias_loaded", load)
    held = {k: v for k, v in bias.items() if k not in DRIVEN}
    held.update({k: v for k, v in divider.items() if k not in DRIVEN and k not in bias})
    held["ckp"] = bias["ckp"] + CLOCK_APART
    held["ckn"] = bias["ckn"] - CLOCK_APART
    return coupled_as_running(held)


def coupled_as_running(held, pairs=COUPLED, bias=COUPLED_BIAS, share=COUPLED_SHARE):
    """held with each AC-coupled gate where a running chain leaves it at this output level.

    Running, the outputs swing about their middle and each coupling capacitor holds the
    middle less the bias, so a gate sits at bias + share * (output - middle). The held start
    has charged the capacitors to the static outputs instead, an offset that would decay at
    the coupling corner (about 4 ns) and shift the chain's output edges for some 10 ns."""
    nodes = [node for pair in pairs for node in pair] + [bias]
    missing = [node for node in nodes if node not in held]
    if missing:
        raise spice.BenchError(f"held state lacks {', '.join(missing)}")
    if not all(np.isfinite(held[node]) for node in nodes):
        raise spice.BenchError("held state of the coupled input is not finite")
    middle = np.mean([held[output] for output, _ in pairs])
    result = dict(held)
    for output, gate in pairs:
        result[gate] = float(held[bias] + share * (held[output] - middle))
    return result


def rising_before(times, t):
    earlier = times[times < t]
    if earlier.size == 0:
        raise spice.BenchError(f"no edge before {t:.4e} s")
    return earlier[-1]


def step_counts(fb, steps, stop, n, stopped=None):
    """(frequency in GHz, passed, counts) of each step: the fb periods that start after the
    guard, in input cycles. A step that the simulation did not finish (it stopped at
    `stopped`) fails."""
    return steps_counted(fb, steps, stop, n, GUARD, START, CHECKED, TOLERANCE, stopped)


def highest_passing(results, low=LOOP_LOW):
    """The highest step of the unbroken run of passing steps from the first step at or above
    low (GHz); 0 when that step fails."""
    fmax = 0.0
    for f_ghz, passed, _ in results:
        if f_ghz < low - 1e-9:
            continue
        if not passed:
            break
        fmax = f_ghz
    return fmax


def bracket(results30, results31, low=LOOP_LOW):
    """(divided, failed) in GHz: the highest step of both ratios' unbroken runs of passing
    steps from low up, and the step above it, which one ratio failed. failed is None when both
    ratios divide every step (divided is then the top step, a lower bound of fmax) or when one
    fails the step at low (divided is then 0)."""
    frequencies = [f for f, _, _ in results30]
    if frequencies != [f for f, _, _ in results31] or frequencies != sorted(frequencies):
        raise spice.BenchError("the two ratios' steps differ or do not rise")
    divided = min(highest_passing(results30, low), highest_passing(results31, low))
    above = [f for f in frequencies if f > divided + 1e-9]
    if divided == 0.0 or not above:
        return divided, None
    return divided, above[0]


def probe_count(divided, failed, resolution=RESOLUTION):
    """Probes that bisect (divided, failed) to at most resolution (GHz); 0 without a failed
    frequency."""
    if failed is None:
        return 0
    if not failed > divided:
        raise spice.BenchError(f"the search bracket {divided} to {failed} GHz is empty")
    return max(0, int(np.ceil(np.log2((failed - divided) / resolution) - 1e-9)))


def bisect(divided, failed, count, judge):
    """Bisection between a frequency that divided and one that failed (GHz): count probes,
    each at the middle of the bracket that the ones before left; judge(f) is True when the
    chain divides at f. Returns (fmax, failed, probes): the highest frequency that divided,
    the lowest above it that failed, and each probe's (frequency, divided) in turn."""
    probes = []
    for _ in range(count):
        f = 0.5 * (divided + failed)
        passed = bool(judge(f))
        probes.append((f, passed))
        if passed:
            divided = f
        else:
            failed = f
    return divided, failed, probes


def ratio_fmax(verdicts, low=LOOP_LOW):
    """One ratio's highest frequency from low up that it divided below the lowest at which it
    failed, over its (frequency, divided) verdicts in any order; 0 when none."""
    failed = [f for f, passed in verdicts if not passed and f >= low - 1e-9]
    ceiling = min(failed) if failed else np.inf
    divided = [f for f, passed in verdicts if passed and low - 1e-9 <= f < ceiling]
    return max(divided) if divided else 0.0


def low_failures(results, low=LOOP_LOW):
    """Failing steps below low (GHz)."""
    return sum(1 for f_ghz, passed, _ in results if f_ghz < low - 1e-9 and not passed)


def counted(corner, folder, n, steps, stop, stopped=None):
    """(data, fb rising edges, step results) of a run: the fb periods of each step, printed."""
    data = spice.read_wrdata(folder / "out.txt")
    fb = edges.crossings(data["time"], data["v(fb)"], corner.vdd / 2)
    results = step_counts(fb, steps, stop, n, stopped)
    if stopped is not None:
        print(f"N = {n}: ngspice stopped at {stopped * 1e9:.3f} ns (timestep too small); "
              f"the step it stopped in and every later one count as failed", file=sys.stderr)
    for f_ghz, passed, counts in results:
        print(f"N = {n}, {f_ghz:.5g} GHz: {'pass' if passed else 'FAIL'}, counts "
              f"{np.round(counts, 3).tolist()}", file=sys.stderr)
    return data, fb, results


def evaluate(corner, folder, n, steps, stop, stopped=None):
    """(step results, figures) of one ratio's staircase."""
    data, fb, results = counted(corner, folder, n, steps, stop, stopped)
    t = data["time"]
    vdd = corner.vdd
    below = low_failures(results)
    if below:
        print(f"N = {n}: {below} failing step(s) below the loop's lower output, {LOOP_LOW} GHz", file=sys.stderr)
    # at POWER_AT: supply power of the divider, fb edges, delays
    bounds = [s[0] for s in steps[1:]] + [stop]
    k = FREQUENCIES.index(POWER_AT)
    t0, t1 = steps[k][0] + GUARD, bounds[k]
    window = (t >= t0) & (t <= t1)
    supply = {"vdd33": (corner.vdd33, -data["i(vvdd33_divider)"][window]),
              "vdd": (vdd, -data["i(vvdd_divider)"][window])}
    extra = {"power_mw": power.average_power(t[window], supply) * 1e3, "low_failures": below}
    for name, (_, amps) in supply.items():
        extra[f"divider_{name}_ma"] = np.trapezoid(amps, t[window]) / (t[window][-1] - t[window][0]) * 1e3

    # cml2cmos duty over the quarter-rate periods of cell 2's divide-by-2 cycles; the first
    # step is left out, because it holds the release from the held state
    duties = []
    for (start, f, _), end in list(zip(steps, bounds))[1:]:
        if f / 1e9 <= DUTY_UP_TO + 1e-9:
            duties.append(period_duties(t, data["v(xdivider.quarter)"], vdd / 2, f, start + GUARD, end))
    duties = np.concatenate(duties)
    extra["duty_min_pct"] = float(np.min(duties))
    extra["duty_max_pct"] = float(np.max(duties))

    # divbuf's load on the tank, one side
    k = FREQUENCIES.index(LOAD_AT)
    extra["divbuf_load_ff"] = 1e15 * load_capacitance(
        t, data[f"v({source_node(steps, 'p')})"], data["v(tankp)"], SOURCE_OHM, steps[k][1],
        steps[k][0] + GUARD, bounds[k])
    out = fb[(fb >= t0) & (fb <= t1)]
    if out.size == 0:
        raise spice.BenchError(f"N = {n}: no fb edge at {POWER_AT} GHz")
    diff = lambda a, b: data[a] - data[b]
    stages = [
        ("delay_fourth_ps", edges.crossings(t, data["v(xdivider.eighth)"], vdd / 2)),
        ("delay_third_ps", edges.crossings(t, data["v(xdivider.quarter)"], vdd / 2)),
        ("delay_cml2cmos_ps", edges.crossings(t, diff("v(xdivider.quarter_p)", "v(xdivider.quarter_n)"), 0.0)),
        ("delay_second_ps", edges.crossings(t, diff("v(xdivider.half_p)", "v(xdivider.half_n)"), 0.0)),
        ("delay_first_ps", edges.crossings(t, diff("v(ckp)", "v(ckn)"), 0.0)),
        ("delay_divbuf_ps", edges.crossings(t, diff("v(tankp)", "v(tankn)"), 0.0)),
    ]
    extra.update(chain_delays(out[-1], stages))
    extra.update(edge_rates(t, data["v(fb)"], t0, t1, vdd))
    mi = diff("v(xdivider.modulus_second_p)", "v(xdivider.modulus_second_n)")
    extra.update(modulus_delay(t, data["v(xdivider.modulus_back)"], mi, t0, t1, vdd))
    return results, extra


def chain_delays(edge, stages):
    """Delay of each stage, from the output edge back to the input: each stage's output edge
    less the latest edge of its input before it (every stage is faster than its input's
    period), and their sum as delay_fb_ps. stages: (name, input edge times), output side first."""
    delays, total = {}, 0.0
    for name, inputs in stages:
        before = rising_before(inputs, edge)
        delays[name] = (edge - before) * 1e12
        total += edge - before
        edge = before
    delays["delay_fb_ps"] = total * 1e12
    return delays


def edge_rates(t, v, begin, end, vdd):
    """20 to 80% rise and 80 to 20% fall of fb."""
    window = (t >= begin) & (t <= end)
    tw, vw = t[window], v[window]
    up20 = edges.crossings(tw, vw, 0.2 * vdd)
    up80 = edges.crossings(tw, vw, 0.8 * vdd)
    down80 = edges.crossings(tw, vw, 0.8 * vdd, rising=False)
    down20 = edges.crossings(tw, vw, 0.2 * vdd, rising=False)
    if min(up20.size, up80.size, down80.size, down20.size) == 0:
        raise spice.BenchError("fb has no full edge in the power window")
    rise = [u80 - up20[up20 < u80][-1] for u80 in up80 if np.any(up20 < u80)]
    fall = [d20 - down80[down80 < d20][-1] for d20 in down20 if np.any(down80 < d20)]
    return {"fb_rise_ps": float(np.mean(rise)) * 1e12, "fb_fall_ps": float(np.mean(fall)) * 1e12}


def modulus_delay(t, mo, mi, begin, end, vdd):
    """cmos2cml on the modulus return: cell 3's mo at vdd/2 to cell 2's mi crossing zero,
    the largest over the window's edges, each way."""
    window = (t >= begin) & (t <= end)
    t, mo, mi = t[window], mo[window], mi[window]
    result = {}
    for rising, name in ((True, "modulus_rise_ps"), (False, "modulus_fall_ps")):
        a = edges.crossings(t, mo, vdd / 2, rising=rising)
        b = edges.crossings(t, mi, 0.0, rising=rising)
        pairs = [bb - aa for aa in a for bb in b[(b > aa) & (b < aa + 300e-12)][:1]]
        if not pairs:
            raise spice.BenchError(f"no {name[8:12]} edge of the modulus return in the window")
        result[name] = float(np.max(pairs)) * 1e12
    return result


def period_duties(t, v, level, f, begin, end, cycles=4):
    """Duty (%) of each period of v that lasts `cycles` input cycles (within half a cycle),
    from a rising crossing of level to the next, in the window."""
    up = edges.crossings(t, v, level)
    down = edges.crossings(t, v, level, rising=False)
    up = up[(up >= begin) & (up <= end)]
    duties = []
    for start, stop in zip(up[:-1], up[1:]):
        if abs((stop - start) * f - cycles) > 0.5:
            continue
        fall = down[(down > start) & (down < stop)]
        if fall.size != 1:
            raise spice.BenchError(f"period at {start:.4e} s holds {fall.size} falling crossings")
        duties.append(100.0 * (fall[0] - start) / (stop - start))
    if not duties:
        raise spice.BenchError(f"no period of {cycles} input cycles between {begin:.4e} and {end:.4e} s")
    return np.array(duties)


def load_capacitance(t, source, node, ohms, f, begin, end):
    """Capacitance (F) that a node presents at f, from its fundamental current through the
    source resistor over the whole input cycles of the window."""
    t = np.asarray(t, dtype=float)
    source = np.asarray(source, dtype=float)
    node = np.asarray(node, dtype=float)
    if t.ndim != 1 or t.shape != source.shape or t.shape != node.shape or t.size < 3:
        raise spice.BenchError("time, source and node must be equal 1-D arrays")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(node))):
        raise spice.BenchError("the source or node waveform is not finite")
    cycles = int(np.floor((end - begin) * f))
    if cycles < 1 or begin < t[0] or begin + cycles / f > t[-1]:
        raise spice.BenchError("the window holds no whole input cycle of the waveform")
    grid = np.linspace(begin, begin + cycles / f, 200 * cycles + 1)
    phasor = np.exp(-2j * np.pi * f * grid)
    voltage = np.trapezoid(np.interp(grid, t, node) * phasor, grid)
    current = np.trapezoid((np.interp(grid, t, source) - np.interp(grid, t, node)) / ohms * phasor, grid)
    if abs(voltage) == 0:
        raise spice.BenchError("the node has no component at the input frequency")
    return (current / voltage).imag / (2 * np.pi * f)


def stopped_at(folder):
    """Time at which ngspice gave up the transient on too small a time step, when it wrote
    the vectors up to there; None otherwise."""
    log, out = folder / "ngspice.log", folder / "out.txt"
    if not (log.is_file() and out.is_file()):
        return None
    match = re.search(r"timestep too small; time = ([-+0-9.eE]+),", log.read_text(), re.I)
    return float(match.group(1)) if match else None


def run_stoppable(corner, tag, text):
    """(folder, stopped) of a transient: stopped is None, or the time at which ngspice gave
    up on the time step, with the vectors written up to there (seen at 105 C near the
    chain's limit); the steps it finished still count and the rest fail, so a stop can only
    lower fmax. Any other failure raises."""
    for name in ("out.txt", "ngspice.log"):
        (corner.dir / tag / name).unlink(missing_ok=True)
    try:
        return corner.run(tag, text, timeout=TIMEOUT), None
    except spice.BenchError:
        folder = corner.dir / tag
        stopped = stopped_at(folder)
        if stopped is None:
            raise
        return folder, stopped


def staircase_job(corner, n31, held):
    """(step results, figures) of one ratio's staircase from its held start."""
    n = 30 + n31
    text, steps, stop = main_deck(corner, n31, n, held)
    folder, stopped = run_stoppable(corner, f"n{n}", text)
    return evaluate(corner, folder, n, steps, stop, stopped)


def probe(corner, n31, held, f_ghz, tag):
    """True when one ratio divides at f_ghz: one step from its held start, judged as the
    staircase's first step."""
    n = 30 + n31
    text, steps, stop = main_deck(corner, n31, n, held, (f_ghz,))
    folder, stopped = run_stoppable(corner, f"{tag}_n{n}", text)
    _, _, results = counted(corner, folder, n, steps, stop, stopped)
    return results[0][1]


def vco_top(corner):
    """The loaded vco's highest frequency at this corner in GHz: code 0, control at 0.9 V."""
    vco.PINS.update(vco.start_pins(corner))
    frequency, _ = vco.vco_point(corner, 0, max(vco.CONTROL))
    return frequency / 1e9


def summary(top, fmax, result30, result31):
    """Figures: fmax (GHz, both ratios), each ratio's own, the margin over the vco's top
    frequency, the worse duty and load of the two ratios, and the n = 31 run's current and
    delays at POWER_AT. resultXX: (that ratio's fmax, its staircase's figures)."""
    (f30, extra30), (f31, extra31) = result30, result31
    figures = {"fmax_ghz": fmax, "fmax_n30_ghz": f30, "fmax_n31_ghz": f31,
               "vco_top_ghz": top, "top_margin_ghz": fmax - top,
               "duty_min_pct": min(extra30["duty_min_pct"], extra31["duty_min_pct"]),
               "duty_max_pct": max(extra30["duty_max_pct"], extra31["duty_max_pct"]),
               "divbuf_load_ff": max(extra30["divbuf_load_ff"], extra31["divbuf_load_ff"]),
               "low_failures": extra30["low_failures"] + extra31["low_failures"]}
    for name, value in extra31.items():
        figures.setdefault(name, value)
    return figures


def search(corner, pool, held, stairs):
    """(fmax, failed, probes, verdicts): the bisection between the highest step that both
    ratios divided and the next, which one failed; verdicts holds each ratio's (frequency,
    divided) over its steps and probes."""
    verdicts = {n31: [(f, passed) for f, passed, _ in stairs[n31][0]] for n31 in (0, 1)}
    divided, failed = bracket(stairs[0][0], stairs[1][0])
    count = probe_count(divided, failed)

    def judge(f_ghz):
        tag = f"probe{len(verdicts[0]) - len(stairs[0][0]) + 1}"  # 1 for the first probe
        outcome = dict(zip((0, 1), pool.map(lambda n31: probe(corner, n31, held[n31], f_ghz, tag), (0, 1))))
        for n31, passed in outcome.items():
            verdicts[n31].append((f_ghz, passed))
        print(f"{tag}: {f_ghz:.5f} GHz {'divided by both ratios' if all(outcome.values()) else 'FAILED'}",
              file=sys.stderr)
        return all(outcome.values())

    if failed is not None:
        print(f"search: {divided} GHz divided, {failed} GHz failed; {count} probes", file=sys.stderr)
    fmax, failed, probes = bisect(divided, failed, count, judge)
    if failed is None and fmax > 0:
        print(f"fmax: both ratios divide every step up to {fmax} GHz, the top step; fmax is a "
              f"lower bound", file=sys.stderr)
    elif failed is None:
        print(f"fmax: a ratio fails the loop's lower output, {LOOP_LOW} GHz", file=sys.stderr)
    else:
        print(f"fmax: {fmax:.5f} GHz, the highest frequency that both ratios divided; "
              f"{failed:.5f} GHz failed, {(failed - fmax) * 1e3:.1f} MHz above it", file=sys.stderr)
    return fmax, failed, probes, verdicts


def main():
    corner = spice.Corner()
    top = vco_top(corner)
    # the bias side without the divider is the same for both ratios
    bias = bias_state(corner, "prepare_bias", 0.0)
    with concurrent.futures.ThreadPoolExecutor(min(2, corner.jobs)) as pool:
        held = dict(zip((0, 1), pool.map(lambda n31: prepare(corner, n31, bias), (0, 1))))
        stairs = dict(zip((0, 1), pool.map(lambda n31: staircase_job(corner, n31, held[n31]), (0, 1))))
        fmax, failed, probes, verdicts = search(corner, pool, held, stairs)
    figures = summary(top, fmax, (ratio_fmax(verdicts[0]), stairs[0][1]), (ratio_fmax(verdicts[1]), stairs[1][1]))
    figures["fmax_probes"] = len(probes)
    if failed is not None:
        figures["fmax_failed_ghz"] = failed
        figures["fmax_resolution_ghz"] = failed - fmax
    for name, value in figures.items():
        spice.figure(name, value)


if __name__ == "__main__":
    main()
