"""Whole synthesizer loop on transistors at one corner.

The band and the control voltage for the target come from a VCO sweep in this
same run. A short open-loop run then finds where the feedback edges fall, so
that the main run can place the reference 100 ps ahead of them and close the
loop from there.

Start: Newton does not find the whole loop's operating point (the divider's
latch loops have only their metastable middle at dc), so every run starts from a
plain operating point with every node held by .ic and released at the first time
point. The values come from three partial solutions at the same preset: the loop
without its supply blocks and divider (supply outputs and the pump's reference
current from ideal sources), the divider alone powered up with its clock held
apart, and the supply blocks carrying the currents that the two others draw.
Ideal sources appear only in those preparation runs.

Figures: phase_err_ps (largest |t_fb - t_ref| at the pfd inputs over the last 50
reference cycles), power_mw (both supplies over the same cycles), vb_cml_dev_mv
(largest deviation of vb_cml over the closed-loop run from the unloaded supply
operating point), start_err_ps (phase error at the first reference edge after
closure) and wall_s.
"""

import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import spice  # noqa: E402
import vco as vco_bench  # noqa: E402
from measure import edges, level, phase, power  # noqa: E402

F_REF = 320e6
T_REF = 1 / F_REF
N_DIV = 31
PHASE_STEP = 100e-12
T_CLOSE = 16e-9
T_SETTLE = float(os.environ.get("LOCK_SETTLE_NS", "180")) * 1e-9
REF_DELAY = 0.5e-9
HELD_CYCLES = 50
# 25 steps a cycle at 10 GHz: the whole loop costs about 30 ms a step, so 2 ps steps
# would take over 80 minutes; the preset search runs the vco at the same step, so
# the trapezoidal rule's frequency error is common to the preset and the loop
STEP = 4e-12
# divider preparation: powered up with its clock held apart, then static
DIVIDER_PARTS = ("xdivider", "xfbdiv4")
DIVIDER_STATE_TIME = 20e-9
CLOCK_APART = 0.1
# supply blocks, solved apart with the currents that the rest draws from their outputs
SUPPLY_BLOCKS = ("xbandgap", "xbias", "xldo")
SUPPLY_OUTPUTS = ("vbg", "vreg", "vb_cml", "vb_vco", "vpark")
# nodes driven by the fixture's sources: never given an initial value
DRIVEN = {"vdd33", "vdd", "refsrc", "en", "n31", "b0", "b1", "b2", "b3", "hold", "cp_en"}


def fixture(corner, code, ref_delay, t_close):
    """Supplies, the 50 ohm reference with a pad, static controls and 100 fF loads."""
    bits = [(code >> k) & 1 for k in range(4)]
    level = {1: "{vdd}", 0: "0"}
    return f"""
vsupply33 vdd33 0 {{vdd33}}
vsupply vdd 0 {{vdd}}

* reference: 0 to 1.2 V, 100 ps edges, behind 50 ohm and a 0.5 pF pad
vrefsrc refsrc 0 pulse(0 1.2 {ref_delay:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})
rrefsrc refsrc ref_in 50
cpad ref_in 0 0.5p

* static controls
ven en 0 {{vdd}}
vn31 n31 0 {level[N_DIV - 30]}
vb0 b0 0 {level[bits[0]]}
vb1 b1 0 {level[bits[1]]}
vb2 b2 0 {level[bits[2]]}
vb3 b3 0 {level[bits[3]]}
vhold hold 0 0
vcpen cp_en 0 pulse(0 {{vdd}} {t_close:.6e} 100p 100p 1 2)
cload_p outp 0 100f
cload_n outn 0 100f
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


def loop_state(corner, code, vctrl, supply, icp, fb):
    """Operating point of the loop without its supply blocks and divider (instance names as
    in the whole loop), and the current that it draws from each supply output.

    Ideal sources of a preparation run, whose node voltages only become initial values of
    the real run: the supply outputs at their operating point, the pump's reference current,
    vcp and vctrl at the preset, fb at the divider's prepared level."""
    title = "lock start: loop without supply and divider"
    head = "\n".join([
        fixture(corner, code, REF_DELAY, 1.0),
        loop_without(SUPPLY_BLOCKS + DIVIDER_PARTS),
        "xtop vdd33 vdd 0 ref_in en n31 b0 b1 b2 b3 hold cp_en outp outn fb_div4 clk80 pll_open",
        "rfbdiv4 fb_div4 0 1meg",
        "\n".join(f"vpin_{name} xtop.{name} 0 {supply[name]:.6f}" for name in SUPPLY_OUTPUTS),
        f"ipin_icp_ref xtop.icp_ref 0 {icp:.6e}",
        f"vpin_fb xtop.fb 0 {fb:.6f}",
        f"vpin_vcp xtop.vcp 0 {vctrl:.6f}",
        f"vpin_vctrl xtop.vctrl 0 {vctrl:.6f}"])
    tail = "\n".join([".control", "set filetype=ascii", "op", "write state.raw", ".endc"])

    # with self-heating on every npn13G2, Newton misses this point from its own first guess
    # (divbuf's level diodes); the same circuit with self-heating off gives the guess, which
    # the real run takes as .nodeset only
    cells = corner.dir / "cells_without_self_heating.spice"
    cells.write_text(without_self_heating(corner.netlist.read_text()))
    text = corner.deck(title, head + "\n" + tail, parents=["vco"])
    text = text.replace(f".include {corner.netlist}\n", f".include {cells}\n", 1)
    guess = spice.read_raw_point(corner.run("lock_start_loop_guess", text) / "state.raw")
    items = [f"v({name})={value:.6f}" for name, value in guess.items()]
    hints = "\n".join(".nodeset " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6))

    folder = corner.run("lock_start_loop", corner.deck(title, "\n".join([head, hints, tail]), parents=["vco"]))
    raw = folder / "state.raw"
    loads = {name: -spice.read_raw_current(raw, f"vpin_{name}") for name in SUPPLY_OUTPUTS}
    return spice.read_raw_point(raw), loads


def divider_state(corner, vb_cml, clock):
    """The divider and its quarter-rate copy powered up from ideal sources with the clock
    held apart, static after DIVIDER_STATE_TIME (instance names as in the whole loop).
    Returns its node voltages and the current that it draws from vb_cml."""
    ramp = "1n"
    level = corner.vdd if N_DIV == 31 else 0.0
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
    folder = corner.run("lock_start_divider", corner.deck("lock start: divider alone", body, parents=["divider"]))
    return spice.read_raw_point(folder / "state.raw"), -spice.read_raw_current(folder / "state.raw", "vpin_vb")


def prepare(corner, code, vctrl, supply, icp):
    """Initial values of every node of the whole loop at this preset, from three partial
    solutions: the loop without its supply blocks and divider, the divider alone, and the
    supply blocks carrying the currents that the other two draw from them."""
    loop, loads = loop_state(corner, code, vctrl, supply, icp, 0.0)
    clock = 0.5 * (loop["xtop.ckp"] + loop["xtop.ckn"])
    divider, divider_load = divider_state(corner, supply["vb_cml"], clock)
    if abs(divider["xtop.fb"]) > 0.05:
        loop, loads = loop_state(corner, code, vctrl, supply, icp, divider["xtop.fb"])
    loads["vb_cml"] += divider_load
    loaded, _ = spice.supply_state(corner, loads)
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


def top_deck(corner, preset, start, ref_delay, t_close, t_stop, out, vectors):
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
        fixture(corner, code, ref_delay, t_close),
        "xtop vdd33 vdd 0 ref_in en n31 b0 b1 b2 b3 hold cp_en outp outn fb_div4 clk80 pll_top",
        "* start-up kick of the tank, open after 50 ps",
        "ikick xtop.tankp xtop.tankn pwl(0 0 5p 1m 45p 1m 50p 0)",
        "\n".join(lines),
        ".option klu",
        ".save " + " ".join(vectors)])
    analysis = f"tran {STEP:.3e} {t_stop:.6e} 0 {STEP:.3e}\nrusage traniter tranpoints trantime"
    return corner.deck("lock", body + "\n" + spice.control(analysis, vectors, out),
                       parents=["vco", "divider", "pll_top"])


def preset_for(corner, target):
    """Band and control voltage for the target from this corner's loaded VCO.

    A binary search over the codes at 0.6 V (frequency falls with the code), the nearer
    of the two codes around the target, then two control points in that band."""
    low, high = 0, 15
    found = {}
    while high - low > 1:
        middle = (low + high) // 2
        found[middle] = vco_bench.vco_point(corner, middle, 0.6)[0]
        if found[middle] > target:
            low = middle
        else:
            high = middle
    for code in (low, high):
        if code not in found:
            found[code] = vco_bench.vco_point(corner, code, 0.6)[0]
    code = min((low, high), key=lambda k: abs(found[k] - target))
    points = [vco_bench.vco_point(corner, code, v) for v in (0.45, 0.75)]
    (f1, v1), (f2, v2) = points
    kvco = (f2 - f1) / (v2 - v1)
    if kvco <= 0:
        raise spice.BenchError(f"band {code}: tuning gain {kvco / 1e6:.1f} MHz/V is not positive")
    vctrl = v1 + (target - f1) / kvco
    return code, float(np.clip(vctrl, 0.3, 0.9)), kvco


def open_loop(corner, code, vctrl, supply, icp, name):
    """Feedback edges of the loop held open: frequency near closure and the phase of
    the last feedback edge against the last reference edge."""
    stop = T_CLOSE + 2 * T_REF
    start = prepare(corner, code, vctrl, supply, icp)
    vectors = ["v(xtop.ref)", "v(xtop.fb)", "v(xtop.vb_cml)"]
    folder = corner.run(name, top_deck(corner, (code, vctrl), start, REF_DELAY, 1.0, stop, "out.txt", vectors))
    wave = spice.read_wrdata(folder / "out.txt")
    half = corner.vdd / 2
    t_ref = edges.crossings(wave["time"], wave["v(xtop.ref)"], half)
    t_fb = edges.crossings(wave["time"], wave["v(xtop.fb)"], half)
    # the frequency from the edges after the first half of the time to closure (still
    # settling from the start before that), the phase from the last edges before closure
    late = t_fb[t_fb > T_CLOSE / 2]
    t_ref = t_ref[t_ref < T_CLOSE]
    t_fb = t_fb[t_fb < T_CLOSE]
    if len(t_ref) < 3 or len(t_fb) < 3:
        raise spice.BenchError(f"{name}: too few reference or feedback edges before closure")
    if len(late) < 3:
        raise spice.BenchError(f"{name}: too few feedback edges after {T_CLOSE / 2 * 1e9:.0f} ns")
    f_fb = (len(late) - 1) / (late[-1] - late[0])
    offset = (t_fb[-1] - t_ref[-1]) % T_REF
    return f_fb * N_DIV, offset, start


def main():
    corner = spice.Corner()
    started = time.time()
    target = N_DIV * F_REF

    supply, icp = spice.supply_state(corner)
    vco_bench.PINS.update(vco_bench.start_pins(corner))

    # band and control voltage from this corner's vco sweep, at the loop's time step
    vco_bench.STEP = STEP
    code, vctrl, kvco = preset_for(corner, target)

    # the loaded loop runs a little apart from the vco bench: trim vctrl once, open loop
    f_loop, _, _ = open_loop(corner, code, vctrl, supply, icp, "lock_open_1")
    vctrl = float(np.clip(vctrl - (f_loop - target) / kvco, 0.25, 0.95))
    f_loop, offset, start = open_loop(corner, code, vctrl, supply, icp, "lock_open_2")

    # start with the phase error that the frequency error grows: fast vco, early feedback
    step = -PHASE_STEP if f_loop > target else PHASE_STEP
    ref_delay = REF_DELAY + (offset - step) % T_REF

    # closed loop
    t_stop = T_CLOSE + T_SETTLE + HELD_CYCLES * T_REF
    vectors = ["v(xtop.ref)", "v(xtop.fb)", "v(xtop.vctrl)", "v(xtop.vb_cml)", "v(xtop.vb_vco)",
               "i(vsupply33)", "i(vsupply)"]
    folder = corner.run("lock_closed", top_deck(corner, (code, vctrl), start, ref_delay, T_CLOSE, t_stop,
                                                "out.txt", vectors), timeout=4 * 3600)
    wave = spice.read_wrdata(folder / "out.txt")
    t = wave["time"]
    half = corner.vdd / 2
    t_ref = edges.crossings(t, wave["v(xtop.ref)"], half)
    t_fb = edges.crossings(t, wave["v(xtop.fb)"], half)
    errors = phase.phase_error(t_ref, t_fb)
    paired = t_ref[:errors.size]
    closed = errors[paired > T_CLOSE]
    if closed.size == 0:
        raise spice.BenchError("no reference edge after closure")
    start_error = closed[0]
    err = phase.max_abs_error(t_ref, t_fb, last=HELD_CYCLES)
    window = t >= t_stop - HELD_CYCLES * T_REF
    supplies = {
        "vdd33": (corner.vdd33, -wave["i(vsupply33)"][window]),
        "vdd": (corner.vdd, -wave["i(vsupply)"][window]),
    }
    watts = power.average_power(t[window], supplies)
    vb_cml_dev = level.largest_deviation(t, wave["v(xtop.vb_cml)"], supply["vb_cml"])
    vb_vco_dev = level.largest_deviation(t, wave["v(xtop.vb_vco)"], supply["vb_vco"])
    np.savetxt(folder / "phase_error.csv", np.column_stack([paired, errors]), delimiter=",",
               header="t_ref,t_fb_minus_t_ref", comments="")
    np.savetxt(folder / "vctrl.csv", np.column_stack([t[::50], wave["v(xtop.vctrl)"][::50],
                                                      wave["v(xtop.vb_cml)"][::50]]),
               delimiter=",", header="time,vctrl,vb_cml", comments="")

    spice.figure("phase_err_ps", err * 1e12)
    spice.figure("power_mw", watts * 1e3)
    spice.figure("vb_cml_dev_mv", vb_cml_dev * 1e3)
    spice.figure("vb_vco_dev_mv", vb_vco_dev * 1e3)
    spice.figure("start_err_ps", start_error * 1e12)
    spice.figure("preset_code", code)
    spice.figure("preset_vctrl_v", vctrl)
    spice.figure("preset_error_mhz", (f_loop - target) / 1e6)
    spice.figure("kvco_mhz_v", kvco / 1e6)
    spice.figure("wall_s", time.time() - started)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as exc:
        print(f"lock: {exc}", file=sys.stderr)
        sys.exit(1)
