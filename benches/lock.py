"""Whole synthesizer loop on transistors at one corner, at N = 30 and N = 31.

Each mode takes its band and control voltage from a VCO sweep in this same run.
An open-loop run of the whole loop (pump never enabled) then counts the tank's
differential zero crossings and averages vctrl over the last TRIM_WINDOW before
T_CLOSE, and the preset is moved by the frequency error that it read, through the
band's KVCO. The closed runs start from the trimmed preset, count the tank over
the same window (preset_error_mhz, the trim's residual) and close the loop at its
end: the feedback 100 ps off its reference in the two phase-step runs (N = 30 and
31), and on time in the frequency-step run (N = 31), whose reference period
shortens by FREQ_STEP a few cycles after closure. The three closed runs go side by
side.

Start: Newton does not find the whole loop's operating point (the divider's
latch loops have only their metastable middle at dc), so every run starts from a
plain operating point with every node held by .ic and released at the first time
point. The values come from three partial solutions at the same preset: the loop
without its supply blocks and divider (supply outputs and the pump's reference
current from ideal sources), the divider alone powered up with its clock held
apart, and the supply blocks carrying the currents that the two others draw.
Ideal sources appear only in those preparation runs.

Figures: phase_err_ps (the worse mode's largest |t_fb - t_ref| at the pfd inputs over
the last 50 reference cycles), each mode's phase_err, preset_error and power beside it;
preset_error_mhz (largest |residual| of the trim, tank count over the window before
closure); power_mw (both supplies over the last 50 cycles, the larger mode);
vb_cml_dev_mv (largest deviation of vb_cml from the unloaded supply operating point,
every run); the lock detector's flag read as the logic reads it (pherr_held_high over
the phase runs' last 50 cycles, pherr_closure_high just after closure and pherr_step_high
after the frequency step, each beside the largest error of those periods);
freq_vctrl_step_mv and freq_settle_ns (the frequency run's vctrl step by its end and its
settling to 10%, printed only where the run settles: at 0.3 us after the step it has not
in any run so far), freq_model_step_mv and freq_model_settle_ns (the same step settled
and its settling to 10% in the linear model that freq_step_err_pct compares with the
run); phase_step_err_pct and freq_step_err_pct (the linear model against the N = 31
runs' vctrl with the model's own detector-and-pump gain, the charge slope near lock:
model_icp_ua; beside them the same with the chord over +-100 ps, model_icp_chord_ua,
phase_step_err_chord_pct and freq_step_err_chord_pct) and wall_s.
"""

import concurrent.futures
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import cp as cp_bench  # noqa: E402
import lockdet as lockdet_bench  # noqa: E402
import spice  # noqa: E402
import vco as vco_bench  # noqa: E402
from measure import edges, level, phase, power  # noqa: E402
from model import loop, response  # noqa: E402

F_REF = 320e6
T_REF = 1 / F_REF
N_DIV = 31
MODES = (31, 30)
PHASE_STEP = 100e-12
FREQ_STEP = 0.002
# the loaded VCO is within 3 MHz of its settled frequency about 15 ns after its start and
# its varactor taps settle in 20 to 30 ns; the trim reads the tank over the last 12 ns
# before closure, and the loop closes at the end of that window
T_CLOSE = 36e-9
TRIM_WINDOW = 12e-9
T_FREQ_STEP = T_CLOSE + 8 * T_REF
# the model's detector gain: the chord over +-10 ps near lock, the gain that the loop's
# bandwidth uses; the chord over +-100 ps, the steps' own size, is printed beside it
STEP_GAIN_AT = 100e-12
LOCK_GAIN_AT = 10e-12
# the re-centred loop's slower first decay: by the linear model 150 ns after closure
# leave the window at its undershoot; 180 ns keeps a margin
T_SETTLE = 180e-9
REF_DELAY = 0.5e-9
HELD_CYCLES = 50
# lock detector readings just after closure and after the frequency step, in clk80 periods
FLAG_PERIODS = 6
EDGE = 100e-12
# 25 steps a cycle at 10 GHz: the whole loop costs about 30 ms a step, so 2 ps steps
# would take over 80 minutes; the preset search runs the vco at the same step, so
# the trapezoidal rule's frequency error is common to the preset and the loop
STEP = 4e-12
# the preset's vco points on the loop's grid, counted over PRESET_WINDOW: at 4 ps a period near a
# whole number of steps (9.60 GHz is 26.04 steps) beats with the grid over about 25 periods, and
# the vco bench's 7-period window read one point at fast 12 MHz apart between its halves
PRESET_WINDOW = (2e-9, 8e-9)
# divider preparation: powered up with its clock held apart, then static
DIVIDER_PARTS = ("xdivider", "xfbdiv4")
DIVIDER_STATE_TIME = 20e-9
CLOCK_APART = 0.1
# supply blocks, solved apart with the currents that the rest draws from their outputs
SUPPLY_BLOCKS = ("xbandgap", "xbias", "xldo")
SUPPLY_OUTPUTS = ("vbg", "vreg", "vb_cml", "vb_vco", "vpark")
# nodes driven by the fixture's sources: never given an initial value
DRIVEN = {"vdd33", "vdd", "refsrc", "ldo_en", "bias_en", "n31", "b0", "b1", "b2", "b3", "hold", "cp_en"}
TANK = ("v(xtop.tankp)", "v(xtop.tankn)")


# loaded supply point: loads ramped in, state at the end
SUPPLY_RAMP = 100e-9
SUPPLY_SETTLE = 1.5e-6


def settled_supply(text, unloaded):
    """The supply blocks' loaded operating-point deck of spice.supply_state made a transient:
    every node held by .ic at the unloaded point, the loads ramped in over SUPPLY_RAMP and
    the state taken at SUPPLY_SETTLE (its last point)."""
    if not unloaded:
        raise spice.BenchError("the unloaded supply point is needed first")
    lines, loads, analyses = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("iload_"):
            if len(words) != 4:
                raise spice.BenchError(f"supply loads: cannot read {line!r}")
            line = f"{words[0]} {words[1]} {words[2]} pwl(0 0 {SUPPLY_RAMP:.3e} {words[3]})"
            loads += 1
        elif line.strip().lower() == "op":
            line = f"tran 1n {SUPPLY_SETTLE:.3e}"
            analyses += 1
        elif line.strip().lower() == ".control":
            items = [f"v({node})={value:.6f}" for node, value in unloaded.items()
                     if node not in ("vdd33", "vdd") and not node.startswith("xload.")]
            lines += [".ic " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6)]
        lines.append(line)
    if not loads or analyses != 1 or not any(line.startswith(".ic ") for line in lines):
        raise spice.BenchError(f"supply loads: {loads} loads and {analyses} operating points in the deck")
    return "\n".join(lines) + "\n"


class LoopCorner(spice.Corner):
    """The corner, with the supply blocks' loaded operating point taken from a transient.

    At slow, Newton misses the supply blocks' operating point under the loop's loads for some
    load currents and not for others a few tenths of a mA apart (and the same with a resistor
    for the regulator's load, or with the unloaded point as .nodeset), where the unloaded point
    converges. In a 1.5 us transient from the unloaded point with the loads ramped in, no
    node of the supply blocks moves by 0.2 mV over the last 100 ns. unloaded: the unloaded
    supply point, set before the first loaded one is asked for."""

    unloaded = None

    def run(self, name, text, timeout=None):
        if name.startswith("supply_state_loaded"):
            text = settled_supply(text, self.unloaded)
        return super().run(name, text, timeout)


def reference_source(ref_delay, step_at=None, step=0.0, t_stop=1e-6):
    """The reference: 0 to 1.2 V with 100 ps edges, first rising edge at ref_delay.

    With step_at, the period shortens by the fraction step from the first rising edge
    at or after step_at, written as a piecewise-linear source with the same edges."""
    if step_at is None:
        return (f"vrefsrc refsrc 0 pulse(0 1.2 {ref_delay:.6e} {EDGE:.0e} {EDGE:.0e} "
                f"{T_REF / 2 - EDGE:.6e} {T_REF:.6e})")
    points = [(0.0, 0.0)]
    rise, period = ref_delay, T_REF
    while rise < t_stop:
        if rise >= step_at:
            period = T_REF / (1 + step)
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE, 1.2), (fall, 1.2), (fall + EDGE, 0.0)]
        rise += period
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"vrefsrc refsrc 0 pwl({text})"


def fixture(corner, code, reference, t_close, n=N_DIV):
    """Supplies, the 50 ohm reference with a pad, static controls and 100 fF loads."""
    bits = [(code >> k) & 1 for k in range(4)]
    level = {1: "{vdd}", 0: "0"}
    return f"""
vsupply33 vdd33 0 {{vdd33}}
vsupply vdd 0 {{vdd}}

* reference: 0 to 1.2 V, 100 ps edges, behind 50 ohm and a 0.5 pF pad
{reference}
rrefsrc refsrc ref_in 50
cpad ref_in 0 0.5p

* static controls
vldo_en ldo_en 0 {{vdd}}
vbias_en bias_en 0 {{vdd}}
vn31 n31 0 {level[n - 30]}
vb0 b0 0 {level[bits[0]]}
vb1 b1 0 {level[bits[1]]}
vb2 b2 0 {level[bits[2]]}
vb3 b3 0 {level[bits[3]]}
vhold hold 0 0
vcpen cp_en 0 pulse(0 {{vdd}} {t_close:.6e} 100p 100p 1 2)
cload_p outp 0 100f
cload_n outn 0 100f
cload_pherr pherr 0 5f
"""


def loop_without(parts):
    """pll_top without the instances in parts, as the subcircuit pll_open."""
    text = spice.PARENTS["pll_top"].read_text()
    kept, dropped = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in parts:
            dropped.append(words[0].lower())
            continue
        kept.append(line)
    text = "\n".join(kept)
    if sorted(dropped) != sorted(parts) or text.count("pll_top") != 2:
        raise spice.BenchError("pll_top: the instances to leave out or the subcircuit name were not found")
    return text.replace("pll_top", "pll_open")


def without_self_heating(text):
    """Netlist text with self-heating off on every npn13G2, for a first guess only."""
    lines = []
    for line in text.splitlines():
        cut = min([k for k in (line.find(";"), line.find("$")) if k >= 0], default=len(line))
        code, comment = line[:cut], line[cut:]
        words = code.split()
        if len(words) >= 6 and words[0][:1].lower() == "x" and words[5].lower() == "npn13g2":
            code = code.rstrip() + " selft=0" + (" " if comment else "")
        lines.append(code + comment)
    return "\n".join(lines) + "\n"


def loop_state(corner, code, vctrl, supply, icp, fb, hint=None, n=N_DIV):
    """Operating point of the loop without its supply blocks and divider (instance names as
    in the whole loop), and the current that it draws from each supply output.

    Ideal sources of a preparation run, whose node voltages only become initial values of
    the real run: the supply outputs at their operating point, the pump's reference current,
    vcp and vctrl at the preset, fb at the divider's prepared level. hint: node voltages of
    the same partial loop at a nearby preset, tried first as .nodeset."""
    title = "lock start: loop without supply and divider"

    def head(control):
        return "\n".join([
            fixture(corner, code, reference_source(REF_DELAY), 1.0, n),
            loop_without(SUPPLY_BLOCKS + DIVIDER_PARTS),
            "xtop vdd33 vdd 0 ref_in ldo_en bias_en n31 b0 b1 b2 b3 hold cp_en outp outn fb_div4 clk80 pherr pll_open",
            "rfbdiv4 fb_div4 0 1meg",
            "\n".join(f"vpin_{name} xtop.{name} 0 {supply[name]:.6f}" for name in SUPPLY_OUTPUTS),
            f"ipin_icp_ref xtop.icp_ref 0 {icp:.6e}",
            f"vpin_fb xtop.fb 0 {fb:.6f}",
            f"vpin_vcp xtop.vcp 0 {control:.6f}",
            f"vpin_vctrl xtop.vctrl 0 {control:.6f}"])

    tail = "\n".join([".control", "set filetype=ascii", "op", "write state.raw", ".endc"])

    def solve(guess, control=vctrl):
        items = [f"v({name})={value:.6f}" for name, value in guess.items()]
        hints = "\n".join(".nodeset " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6))
        folder = corner.run(f"lock_start_loop_n{n}", corner.deck(title, "\n".join([head(control), hints, tail]),
                                                           parents=["vco"]))
        raw = folder / "state.raw"
        loads = {name: -spice.read_raw_current(raw, f"vpin_{name}") for name in SUPPLY_OUTPUTS}
        return spice.read_raw_point(raw), loads

    def unheated(control):
        cells = corner.dir / f"cells_without_self_heating_n{n}.spice"
        cells.write_text(without_self_heating(corner.netlist.read_text()))
        text = corner.deck(title, head(control) + "\n" + tail, parents=["vco"])
        text = text.replace(f".include {corner.netlist}\n", f".include {cells}\n", 1)
        return first_guess(corner, text, f"n{n}")

    # Newton misses this point from its own first guess at some presets and not at others a
    # few millivolts away (the vco core's pair, divbuf's level diodes). First guesses in turn:
    # a solution at a nearby preset; the same circuit with self-heating off, here or a few
    # millivolts away, whose solution is taken as .nodeset only (so the values that start
    # the whole loop are still those of the self-heated circuit); and from a point a few
    # millivolts away, the self-heated solution there
    failures = []
    if hint:
        try:
            return solve(hint)
        except spice.BenchError as exc:
            failures.append(f"nearby preset: {str(exc).splitlines()[0]}")
    for offset in GUESS_OFFSETS:
        try:
            guess = unheated(vctrl + offset)
        except spice.BenchError as exc:
            failures.append(f"unheated at {offset * 1e3:+.0f} mV: {str(exc).splitlines()[0]}")
            continue
        try:
            return solve(guess)
        except spice.BenchError as exc:
            failures.append(f"from unheated at {offset * 1e3:+.0f} mV: {str(exc).splitlines()[0]}")
        if offset:
            try:
                return solve(solve(guess, vctrl + offset)[0])
            except spice.BenchError as exc:
                failures.append(f"from heated at {offset * 1e3:+.0f} mV: {str(exc).splitlines()[0]}")
    raise spice.BenchError("partial loop, every first guess failed: " + "; ".join(failures))


GUESS_OFFSETS = (0.0, 4e-3, -4e-3, 10e-3, -10e-3)
GUESS_SHUNT = 1e9
# the partial loop's oscillator side, left out of the detector's own first guess, and the
# nets that only it drove
OSCILLATOR_SIDE = ("xvco", "xoutbuf", "xdivbuf")
OSCILLATOR_NETS = ("xtop.ckp", "xtop.ckn", "outp", "outn")


def detector_deck(text):
    """The partial loop's first-guess deck without its oscillator side (OSCILLATOR_SIDE), the
    nets that only that side drove (OSCILLATOR_NETS) held at 0 V: the reference path, pfd,
    pump, filter and lock detector alone, whose latches find their state there.

    Newton's trouble with the partial loop lies in the detector side's latches (pfd, lock
    detector, the reference's div4): a guess that failed converged at once with only the
    detector side's nodes given as .nodeset, and failed with only the oscillator side's."""
    lines, dropped = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in OSCILLATOR_SIDE:
            dropped.append(words[0].lower())
            continue
        lines.append(line)
    if sorted(dropped) != sorted(OSCILLATOR_SIDE) or "\n.control" not in text:
        raise spice.BenchError(f"detector deck: found {dropped} of {list(OSCILLATOR_SIDE)}, or no control section")
    nets = "\n".join(f"vheld_{k} {net} 0 0" for k, net in enumerate(OSCILLATOR_NETS))
    return ("\n".join(lines) + "\n").replace("\n.control", f"\n{nets}\n.control", 1)


def first_guess(corner, text, tag):
    """Node voltages of the partial loop's first-guess deck: from the detector side's own
    solution first, then from Newton's own guess, then with a shunt on every node."""
    attempts = []
    try:
        folder = corner.run(f"lock_start_detector_{tag}", detector_deck(text))
        attempts.append(("detector", detector_hints(text, spice.read_raw_point(folder / "state.raw"))))
    except spice.BenchError as exc:
        print(f"# lock_start_detector_{tag}: {str(exc).splitlines()[0]}", flush=True)
    attempts += [("plain", text), ("shunted", spice.with_shunt(text, GUESS_SHUNT))]
    failed = []
    for label, attempt in attempts:
        try:
            folder = corner.run(f"lock_start_loop_guess_{tag}_{label}", attempt)
            return spice.read_raw_point(folder / "state.raw")
        except spice.BenchError as exc:
            failed.append(f"{label}: {str(exc).splitlines()[0]}")
    raise spice.BenchError("; ".join(failed))


def detector_hints(text, state):
    """The first-guess deck with the detector run's node voltages as .nodeset, save the nodes
    that a voltage source drives in either deck."""
    driven = set(OSCILLATOR_NETS) | {"0"}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0][:1].lower() == "v":
            driven.update(word.lower() for word in words[1:3])
    items = [f"v({node})={value:.6f}" for node, value in state.items() if node not in driven]
    if not items or "\n.control" not in text:
        raise spice.BenchError("detector hints: no node to hint, or no control section")
    hints = "\n".join(".nodeset " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6))
    return text.replace("\n.control", f"\n{hints}\n.control", 1)


def divider_state(corner, vb_cml, clock, n=N_DIV):
    """The divider and its quarter-rate copy powered up from ideal sources with the clock
    held apart, static after DIVIDER_STATE_TIME (instance names as in the whole loop).
    Returns its node voltages and the current that it draws from vb_cml."""
    ramp = "1n"
    level = corner.vdd if n == 31 else 0.0
    body = "\n".join([
        f"vsupply33 vdd33 0 pwl(0 0 {ramp} {corner.vdd33:g})",
        f"vsupply vdd 0 pwl(0 0 {ramp} {corner.vdd:g})",
        f"vn31 n31 0 pwl(0 0 {ramp} {level:g})",
        ".subckt divider_alone vdd33 vdd vss n31 fb_div4",
        "xdivider vdd33 vdd vss ckp ckn n31 vb_cml fb divider",
        "xfbdiv4 vdd vss fb fb_div4 div4",
        "cw_fb fb vss 5f",
        ".ends divider_alone",
        "xtop vdd33 vdd 0 n31 fb_div4 divider_alone",
        f"vpin_vb xtop.vb_cml 0 pwl(0 0 {ramp} {vb_cml:.6f})",
        f"vpin_ckp xtop.ckp 0 pwl(0 0 {ramp} {clock + CLOCK_APART:.6f})",
        f"vpin_ckn xtop.ckn 0 pwl(0 0 {ramp} {clock - CLOCK_APART:.6f})",
        ".control", "set filetype=ascii",
        f"tran 10p {DIVIDER_STATE_TIME:.3e} {DIVIDER_STATE_TIME - 0.1e-9:.3e} 10p",
        "write state.raw", ".endc"])
    folder = corner.run(f"lock_start_divider_n{n}", corner.deck("lock start: divider alone", body, parents=["divider"]))
    return spice.read_raw_point(folder / "state.raw"), -spice.read_raw_current(folder / "state.raw", "vpin_vb")


def prepare(corner, code, vctrl, supply, icp, hint=None, n=N_DIV):
    """Initial values of every node of the whole loop at this preset, from three partial
    solutions: the loop without its supply blocks and divider, the divider alone, and the
    supply blocks carrying the currents that the other two draw from them. hint: the values
    that prepare gave at a nearby preset, a first guess for the partial loop."""
    if hint:
        hint = {name: value for name, value in hint.items()
                if not name.startswith(tuple(f"xtop.{part}." for part in SUPPLY_BLOCKS + DIVIDER_PARTS))}
    loop, loads = loop_state(corner, code, vctrl, supply, icp, 0.0, hint, n)
    clock = 0.5 * (loop["xtop.ckp"] + loop["xtop.ckn"])
    divider, divider_load = divider_state(corner, supply["vb_cml"], clock, n)
    if abs(divider["xtop.fb"]) > 0.05:
        loop, loads = loop_state(corner, code, vctrl, supply, icp, divider["xtop.fb"], loop, n)
    loads["vb_cml"] += divider_load
    loaded, _ = spice.supply_state(corner, loads, tag=f"_n{n}")
    values = {k: v for k, v in loop.items() if k not in DRIVEN}
    for name, value in divider.items():
        if name.startswith(("xtop.xdivider.", "xtop.xfbdiv4.")) or name in ("xtop.fb", "fb_div4"):
            values[name] = value
    for name, value in loaded.items():
        if name.startswith(tuple(f"{block}." for block in SUPPLY_BLOCKS)) or name in SUPPLY_OUTPUTS:
            values[f"xtop.{name}"] = value
    # the clock held apart, as in the divider's preparation
    values["xtop.ckp"] = loop["xtop.ckp"] + CLOCK_APART
    values["xtop.ckn"] = loop["xtop.ckn"] - CLOCK_APART
    return values


def top_deck(corner, preset, start, reference, t_close, t_stop, out, vectors, n=N_DIV):
    """The whole loop with its fixture, every node given its prepared value for the
    operating point (released at the first time point)."""
    code, _ = preset
    texts = [corner.netlist.read_text()] + [spice.PARENTS[name].read_text() for name in ("vco", "divider", "pll_top")]
    refused = spice.resistor_only_nodes(texts, "xtop", "pll_top")
    lines = []
    items = [f"v({name})={value:.6f}" for name, value in start.items() if name not in refused]
    for k in range(0, len(items), 6):
        lines.append(".ic " + " ".join(items[k:k + 6]))
    body = "\n".join([
        fixture(corner, code, reference, t_close, n),
        "xtop vdd33 vdd 0 ref_in ldo_en bias_en n31 b0 b1 b2 b3 hold cp_en outp outn fb_div4 clk80 pherr pll_top",
        "* start-up kick of the tank, open after 50 ps",
        "ikick xtop.tankp xtop.tankn pwl(0 0 5p 1m 45p 1m 50p 0)",
        "\n".join(lines),
        ".option klu",
        ".save " + " ".join(vectors)])
    # from the held values Newton's own 100 iterations never converge: straight to gmin stepping,
    # which reaches the same point
    body += "\n.option noopiter"
    analysis = f"tran {STEP:.3e} {t_stop:.6e} 0 {STEP:.3e}\nrusage traniter tranpoints trantime"
    return corner.deck("lock", body + "\n" + spice.control(analysis, vectors, out),
                       parents=["vco", "divider", "pll_top"])


def loop_grid():
    """vco bench points from here on at the loop's time step, counted over PRESET_WINDOW."""
    vco_bench.STEP = STEP
    vco_bench.SETTLE, vco_bench.STOP = PRESET_WINDOW


def preset_for(corner, target, point=None):
    """Band and control voltage for the target from this corner's loaded VCO.

    A binary search over the codes at 0.6 V (frequency falls with the code), the nearer
    of the two codes around the target, then two control points in that band. point(code,
    vctrl) gives (frequency, mean vctrl) of one vco bench point; by default it runs one."""
    if point is None:
        def point(code, vctrl):
            return vco_bench.vco_point(corner, code, vctrl)
    code, _ = vco_bench.nearest_band(lambda k: point(k, 0.6)[0], target)
    (f1, v1), (f2, v2) = [point(code, v) for v in (0.45, 0.75)]
    kvco = (f2 - f1) / (v2 - v1)
    if kvco <= 0:
        raise spice.BenchError(f"band {code}: tuning gain {kvco / 1e6:.1f} MHz/V is not positive")
    vctrl = v1 + (target - f1) / kvco
    return code, float(np.clip(vctrl, 0.3, 0.9)), kvco


def tank_window(wave, t_stop=T_CLOSE, window=TRIM_WINDOW):
    """Frequency of the differential tank voltage over whole periods in the window that ends
    at t_stop, and the mean vctrl over the same periods."""
    t = wave["time"]
    tank = wave[TANK[0]] - wave[TANK[1]]
    up = edges.crossings(t, tank, 0.0)
    up = up[(up >= t_stop - window) & (up <= t_stop)]
    if up.size < 10:
        raise ValueError(f"{up.size} tank edges in the trim window, the oscillator is not running")
    f = (up.size - 1) / (up[-1] - up[0])
    return f, cp_bench.window_mean(t, wave["v(xtop.vctrl)"], up[0], up[-1])


def trim_run(corner, n, code, vctrl, supply, icp):
    """The loop held open (pump never enabled) until T_CLOSE: the tank's frequency and the
    mean vctrl over the trim window, the last feedback edge before T_CLOSE and its phase
    against the last reference edge, and the prepared start."""
    start = prepare(corner, code, vctrl, supply, icp, n=n)
    vectors = ["v(xtop.ref)", "v(xtop.fb)", *TANK, "v(xtop.vctrl)", "v(xtop.xlpf.zero)", "v(xtop.vb_cml)"]
    name = f"lock_trim_n{n}"
    folder = corner.run(name, top_deck(corner, (code, vctrl), start, reference_source(REF_DELAY), 1.0,
                                       T_CLOSE + EDGE, "out.txt", vectors, n))
    wave = spice.read_wrdata(folder / "out.txt")
    try:
        f_tank, v_mean = tank_window(wave)
    except ValueError as exc:
        raise spice.BenchError(f"{name}: {exc}") from exc
    half = corner.vdd / 2
    t_ref = edges.crossings(wave["time"], wave["v(xtop.ref)"], half)
    t_fb = edges.crossings(wave["time"], wave["v(xtop.fb)"], half)
    t_ref = t_ref[t_ref < T_CLOSE]
    t_fb = t_fb[t_fb < T_CLOSE]
    if len(t_ref) < 3 or len(t_fb) < 3:
        raise spice.BenchError(f"{name}: too few reference or feedback edges before closure")
    offset = (t_fb[-1] - t_ref[-1]) % T_REF
    return {"f_tank": f_tank, "vctrl_mean": v_mean, "offset": offset, "last_edge": t_fb[-1], "start": start}


CLOSED_VECTORS = ["v(xtop.ref)", "v(xtop.fb)", *TANK, "v(xtop.vctrl)", "v(xtop.xlpf.zero)", "v(xtop.vb_cml)",
                  "v(xtop.vb_vco)", "v(clk80)", "v(pherr)", "i(vsupply33)", "i(vsupply)"]


def closed_run(corner, name, preset, start, reference, t_stop, n=N_DIV):
    """One closed-loop run, closed at T_CLOSE; returns its folder and waveforms."""
    text = top_deck(corner, preset, start, reference, T_CLOSE, t_stop, "out.txt", CLOSED_VECTORS, n)
    folder = corner.run(name, text)
    return folder, spice.read_wrdata(folder / "out.txt")


def flag_readings(wave, t_ref, vdd):
    """The lock detector's flag as the logic reads it: {first reference cycle of a clk80
    period: reading}, each reference cycle numbered by its index in t_ref."""
    t = wave["time"]
    clock = edges.crossings(t, wave["v(clk80)"], vdd / 2)
    clock = clock[(clock > t_ref[0]) & (clock < t_ref[-1])]
    starts = lockdet_bench.period_starts(t_ref, clock)
    return lockdet_bench.period_readings(starts, lockdet_bench.read_levels(t, wave["v(pherr)"], clock, vdd))


def flags_between(readings, errors, first, end):
    """(count of readings at 1, largest |error| in s) of the clk80 periods whose four reference
    cycles lie in [first, end); raises when no period does."""
    chosen = [(start, value) for start, value in readings.items()
              if start >= first and start + lockdet_bench.CYCLE_EDGES <= end]
    if not chosen:
        raise ValueError(f"no clk80 period inside reference cycles {first} to {end}")
    largest = max(float(np.max(np.abs(errors[start:start + lockdet_bench.CYCLE_EDGES]))) for start, _ in chosen)
    return sum(value for _, value in chosen), largest


def cycle_average(t, v, t_ref):
    """v averaged over each reference period that starts at t_ref[k] (one value less than
    t_ref)."""
    out = []
    for a, b in zip(t_ref[:-1], t_ref[1:]):
        window = (t >= a) & (t <= b)
        out.append(np.trapezoid(v[window], t[window]) / (t[window][-1] - t[window][0]))
    return np.array(out)


def loop_parameters(corner, supply, code):
    """The linear model's parameters at this corner, from the model bench's own decks: the
    detector and pump's gain at the band's count over +-STEP_GAIN_AT (the steps' own size)
    and over +-LOCK_GAIN_AT (near lock), the filter fitted to the lpf's impedance, and a
    function giving the filter with the varactor's load at a control voltage."""
    import loop_model
    netlist = corner.netlist.read_text()
    jobs = [("model_cp_dc", corner.deck("cp currents", cp_bench.dc_deck(corner.vdd, corner.vdd33, netlist))),
            ("model_cp_gain", corner.deck("cp detector", cp_bench.transient_deck(
                corner.vdd, corner.vdd33, netlist, cp_bench.feedback_delays(), cp_bench.enable_time()))),
            ("model_lpf", corner.deck("lpf impedance", loop_model.lpf_deck())),
            ("model_load", corner.deck("vco load on vctrl", loop_model.load_deck(supply), parents=["vco"]))]
    folders = {name: corner.run(name, text) for name, text in jobs}
    icp, _, _ = loop_model.pump_figures(folders["model_cp_dc"])
    charges = loop_model.detector_charges(folders["model_cp_gain"], corner.vdd)
    icp_step = icp * loop_model.chord_gain(charges, STEP_GAIN_AT) / icp[0]
    icp_lock = icp * loop_model.chord_gain(charges, LOCK_GAIN_AT) / icp[0]
    data = spice.read_wrdata(folders["model_lpf"] / "out.txt")
    fitted, _ = loop_model.fit_filter(data["frequency"], data["vr(vctrl)"] + 1j * data["vi(vctrl)"],
                                      loop.FIRST_CUT)
    cvar = [loop_model.load_capacitance(folders["model_load"] / f"load_{k}.txt")
            for k in range(len(loop_model.LOAD_AT))]

    def at(vctrl):
        return loop.Filter(fitted.r1, fitted.c1, fitted.c2, fitted.r3, fitted.c3,
                           float(np.interp(vctrl, loop_model.LOAD_AT, cvar)))

    return float(icp_step[code >> 2]), float(icp_lock[code >> 2]), at


def step_errors(runs, start_errors, icp, kvco, filt):
    """Model against the two closed-loop runs, each on its reference-cycle means of vctrl.

    Phase step: from the first reference edge after closure, with the start error found
    there. Frequency step: from the first reference edge of the shortened period; the freq
    run's own small start error is taken out by subtracting the phase run's response scaled
    by the ratio of the two start errors (the loop is linear in both)."""
    (t_phase, v_phase), (t_freq, v_freq) = runs
    phase_error, freq_start = start_errors
    closed = t_phase >= T_CLOSE
    if closed.sum() < 10:
        raise spice.BenchError("too few reference cycles after closure in the phase-step run")
    t0 = t_phase[closed][0]
    base = v_phase[~closed][-1]
    phase_pct, _, _ = response.compare("phase", t_phase, v_phase, t0, base, phase_error, icp, kvco, N_DIV, filt,
                                       f_ref=F_REF)
    response_phase = np.interp(t_freq, t_phase, v_phase - base, left=0.0)
    corrected = v_freq - freq_start / phase_error * response_phase
    stepped = t_freq >= T_FREQ_STEP
    if stepped.sum() < 10 or (~stepped).sum() < 2:
        raise spice.BenchError("too few reference cycles around the frequency step")
    t1 = t_freq[stepped][0]
    freq_pct, _, _ = response.compare("frequency", t_freq, corrected, t1, corrected[~stepped][-1],
                                      FREQ_STEP * F_REF, icp, kvco, N_DIV, filt)
    return phase_pct, freq_pct


def run_figures(corner, folder, wave, n, supply, t_stop):
    """What one closed run shows: its errors and vctrl by reference cycle (also written to
    cycles.csv in its folder), the trim's residual, power, bias deviations and flags."""
    t = wave["time"]
    half = corner.vdd / 2
    t_ref = edges.crossings(t, wave["v(xtop.ref)"], half)
    t_fb = edges.crossings(t, wave["v(xtop.fb)"], half)
    errors = phase.phase_error(t_ref, t_fb)
    t_ref = t_ref[:errors.size]
    after = np.nonzero(t_ref > T_CLOSE)[0]
    if after.size < HELD_CYCLES + FLAG_PERIODS * lockdet_bench.CYCLE_EDGES:
        raise spice.BenchError(f"{folder.name}: {after.size} reference cycles after closure")
    f_window, v_window = tank_window(wave)
    vctrl = cycle_average(t, wave["v(xtop.vctrl)"], t_ref)
    c1 = cycle_average(t, wave["v(xtop.xlpf.zero)"], t_ref)
    np.savetxt(folder / "cycles.csv", np.column_stack([t_ref[:-1], errors[:-1], vctrl, c1]), delimiter=",",
               header="t_ref,t_fb_minus_t_ref,vctrl_cycle_mean,c1_cycle_mean", comments="")
    held = t >= t_stop - HELD_CYCLES * T_REF
    supplies = {"vdd33": (corner.vdd33, -wave["i(vsupply33)"][held]), "vdd": (corner.vdd, -wave["i(vsupply)"][held])}
    return {
        "t_ref": t_ref, "errors": errors, "first": int(after[0]),
        "middles": 0.5 * (t_ref[:-1] + t_ref[1:]), "vctrl": vctrl,
        "err": float(np.max(np.abs(errors[-HELD_CYCLES:]))),
        "preset_error": f_window - n * F_REF, "vctrl_window": v_window,
        "watts": power.average_power(t[held], supplies),
        "vb_cml_dev": level.largest_deviation(t, wave["v(xtop.vb_cml)"], supply["vb_cml"]),
        "vb_vco_dev": level.largest_deviation(t, wave["v(xtop.vb_vco)"], supply["vb_vco"]),
        "flags": flag_readings(wave, t_ref, corner.vdd),
    }


def frequency_run_figures(run):
    """vctrl step of the frequency run (V, final cycle means less the cycle before the step) and
    its settling time to 10% of the step from T_FREQ_STEP (s), None when it is still outside."""
    middles, vctrl = run["middles"], run["vctrl"]
    before = middles < T_FREQ_STEP
    if before.sum() < 2 or (~before).sum() < HELD_CYCLES:
        raise spice.BenchError("frequency run: too few reference cycles around the step")
    final = float(np.mean(vctrl[-HELD_CYCLES:]))
    step = final - float(vctrl[before][-1])
    try:
        settle = cp_bench.settling_time(middles, vctrl, T_FREQ_STEP, final, 0.1 * abs(step))
    except ValueError:
        settle = None
    return step, settle


# the model's frequency step is followed this far: several times the filter zero's time
# constant (R1 C1, about 0.42 us), on a grid fine beside the loop's 2 to 3 MHz
MODEL_SETTLE_SPAN = 20e-6
MODEL_SETTLE_STEP = 2e-9


def model_frequency_settling(icp, kvco, filt, n=N_DIV):
    """The model's vctrl step for the frequency run's reference step, settled (V), and its
    settling to within 10% of it (s). The whole-loop run (0.3 us after its step) is too
    short for this: its vctrl has moved about 60 mV of the 67 at typical while the zero's
    slow tail still carries the phase error. The model is the one that the run's
    freq_step_err_pct compares."""
    t = np.arange(0.0, MODEL_SETTLE_SPAN, MODEL_SETTLE_STEP)
    v = response.frequency_step(t, FREQ_STEP * F_REF, icp, kvco, n, filt)
    final = FREQ_STEP * F_REF * n / kvco
    if not np.isfinite(v[-1]) or abs(v[-1] - final) > 0.01 * abs(final):
        raise ValueError(f"the model's frequency step ends at {v[-1] * 1e3:.3g} mV, not its "
                         f"settled {final * 1e3:.3g} mV, after {MODEL_SETTLE_SPAN * 1e6:g} us")
    return final, cp_bench.settling_time(t, v, 0.0, final, 0.1 * abs(final))


def main():
    corner = LoopCorner()
    started = time.time()

    supply, icp = spice.supply_state(corner)
    corner.unloaded = supply
    vco_bench.PINS.update(vco_bench.start_pins(corner))

    # band and control voltage for each mode from this corner's vco, at the loop's time step;
    # the two searches share the points they both count
    loop_grid()
    counted = {}

    def point(code, vctrl):
        key = (code, round(vctrl, 4))
        if key not in counted:
            counted[key] = vco_bench.vco_point(corner, code, vctrl)
        return counted[key]

    presets = {n: preset_for(corner, n * F_REF, point) for n in MODES}

    # open-loop trim of each mode on the tank, the model's blocks measured beside them
    with concurrent.futures.ThreadPoolExecutor(len(MODES) + 1) as pool:
        model_job = pool.submit(loop_parameters, corner, supply, presets[N_DIV][0])
        trim_jobs = {n: pool.submit(trim_run, corner, n, presets[n][0], presets[n][1], supply, icp) for n in MODES}
        trims = {n: job.result() for n, job in trim_jobs.items()}
        icp_chord, icp_lock, filter_at = model_job.result()

    # the preset moved by the trim's frequency error through the band's KVCO; the feedback
    # edges move by the phase that error would have grown by the last edge before closure.
    # The start error takes the sign that the trim's error would grow (a fast vco, an early
    # feedback)
    modes = {}
    for n in MODES:
        code, vctrl, kvco = presets[n]
        trim, target = trims[n], n * F_REF
        modes[n] = {
            "code": code, "kvco": kvco, "preset": vctrl,
            "vctrl": float(np.clip(vctrl + (target - trim["f_tank"]) / kvco, 0.25, 0.95)),
            "offset": (trim["offset"] + (trim["f_tank"] - target) / trim["f_tank"] * trim["last_edge"]) % T_REF,
            "step": -PHASE_STEP if trim["f_tank"] > target else PHASE_STEP,
        }
    with concurrent.futures.ThreadPoolExecutor(len(MODES)) as pool:
        jobs = {n: pool.submit(prepare, corner, modes[n]["code"], modes[n]["vctrl"], supply, icp,
                               trims[n]["start"], n) for n in MODES}
        starts = {n: job.result() for n, job in jobs.items()}

    # three closed runs side by side: a phase step in each mode, and a frequency step at
    # N = 31 from no start error
    t_stop = T_CLOSE + T_SETTLE + HELD_CYCLES * T_REF
    m31 = modes[N_DIV]
    runs = [(f"lock_closed_n{n}", n, reference_source(REF_DELAY + (modes[n]["offset"] - modes[n]["step"]) % T_REF))
            for n in MODES]
    runs.append((f"lock_freq_n{N_DIV}", N_DIV,
                 reference_source(REF_DELAY + m31["offset"] % T_REF, T_FREQ_STEP, FREQ_STEP, t_stop)))

    def closed(job):
        name, n, reference = job
        folder, wave = closed_run(corner, name, (modes[n]["code"], modes[n]["vctrl"]), starts[n], reference, t_stop, n)
        try:
            return run_figures(corner, folder, wave, n, supply, t_stop)
        except ValueError as exc:
            raise spice.BenchError(f"{name}: {exc}") from exc

    with concurrent.futures.ThreadPoolExecutor(len(runs)) as pool:
        results = dict(zip([name for name, _, _ in runs], pool.map(closed, runs)))
    phase_runs = {n: results[f"lock_closed_n{n}"] for n in MODES}
    freq_run = results[f"lock_freq_n{N_DIV}"]

    # the model beside the N = 31 runs
    means = [(run["middles"], run["vctrl"]) for run in (phase_runs[N_DIV], freq_run)]
    start_errors = [run["errors"][run["first"]] for run in (phase_runs[N_DIV], freq_run)]
    phase_pct, freq_pct = step_errors(means, start_errors, icp_lock, m31["kvco"], filter_at(m31["vctrl"]))
    phase_chord, freq_chord = step_errors(means, start_errors, icp_chord, m31["kvco"], filter_at(m31["vctrl"]))
    freq_step, freq_settle = frequency_run_figures(freq_run)
    try:
        model_step, model_settle = model_frequency_settling(icp_lock, m31["kvco"], filter_at(m31["vctrl"]))
    except ValueError as exc:
        raise spice.BenchError(f"model frequency step: {exc}") from exc

    spice.figure("phase_err_ps", max(run["err"] for run in phase_runs.values()) * 1e12)
    spice.figure("preset_error_mhz", max(abs(run["preset_error"]) for run in results.values()) / 1e6)
    spice.figure("power_mw", max(run["watts"] for run in phase_runs.values()) * 1e3)
    spice.figure("vb_cml_dev_mv", max(run["vb_cml_dev"] for run in results.values()) * 1e3)
    spice.figure("vb_vco_dev_mv", max(run["vb_vco_dev"] for run in results.values()) * 1e3)
    for n in MODES:
        run, mode, trim = phase_runs[n], modes[n], trims[n]
        spice.figure(f"phase_err_n{n}_ps", run["err"] * 1e12)
        spice.figure(f"preset_error_n{n}_mhz", run["preset_error"] / 1e6)
        spice.figure(f"power_n{n}_mw", run["watts"] * 1e3)
        spice.figure(f"start_err_n{n}_ps", run["errors"][run["first"]] * 1e12)
        spice.figure(f"preset_code_n{n}", mode["code"])
        spice.figure(f"preset_vctrl_n{n}_v", mode["vctrl"])
        spice.figure(f"kvco_n{n}_mhz_v", mode["kvco"] / 1e6)
        spice.figure(f"trim_error_n{n}_mhz", (trim["f_tank"] - n * F_REF) / 1e6)
        spice.figure(f"trim_vctrl_n{n}_v", trim["vctrl_mean"])
        spice.figure(f"trim_move_n{n}_mv", (mode["vctrl"] - mode["preset"]) * 1e3)
    spice.figure(f"preset_error_freq_n{N_DIV}_mhz", freq_run["preset_error"] / 1e6)
    spice.figure("freq_start_err_ps", freq_run["errors"][freq_run["first"]] * 1e12)
    spice.figure("freq_vctrl_step_mv", freq_step * 1e3)
    if freq_settle is None:
        print("# frequency run: vctrl not within 10% of its step by the end of the run", flush=True)
    else:
        spice.figure("freq_settle_ns", freq_settle * 1e9)
    spice.figure("freq_model_step_mv", model_step * 1e3)
    spice.figure("freq_model_settle_ns", model_settle * 1e9)

    # the lock detector as the logic reads it: each phase run's held cycles (expected low) and
    # its first periods after closure, and the frequency run after its step, each reading
    # count beside the largest error of its periods
    cycles = lockdet_bench.CYCLE_EDGES * FLAG_PERIODS
    held_high = 0
    for n, run in phase_runs.items():
        errors, first = run["errors"], run["first"]
        high, largest = flags_between(run["flags"], errors, errors.size - HELD_CYCLES, errors.size)
        held_high += high
        spice.figure(f"pherr_held_high_n{n}", high)
        spice.figure(f"pherr_held_err_n{n}_ps", largest * 1e12)
        high, largest = flags_between(run["flags"], errors, first, first + cycles)
        spice.figure(f"pherr_closure_high_n{n}", high)
        spice.figure(f"pherr_closure_err_n{n}_ps", largest * 1e12)
    spice.figure("pherr_held_high", held_high)
    errors, t_ref = freq_run["errors"], freq_run["t_ref"]
    stepped = int(np.nonzero(t_ref >= T_FREQ_STEP)[0][0])
    high, largest = flags_between(freq_run["flags"], errors, stepped, errors.size)
    spice.figure("pherr_step_high", high)
    spice.figure("pherr_step_err_ps", largest * 1e12)

    spice.figure("phase_step_err_pct", phase_pct)
    spice.figure("freq_step_err_pct", freq_pct)
    spice.figure("model_icp_ua", icp_lock * 1e6)
    spice.figure("phase_step_err_chord_pct", phase_chord)
    spice.figure("freq_step_err_chord_pct", freq_chord)
    spice.figure("model_icp_chord_ua", icp_chord * 1e6)
    spice.figure("wall_s", time.time() - started)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as exc:
        print(f"lock: {exc}", file=sys.stderr)
        sys.exit(1)
