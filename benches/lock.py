"""Whole synthesizer loop on transistors at one corner.

The band and the control voltage for the target come from a VCO sweep in this
same run. A short open-loop run then finds where the feedback edges fall, so
that the main run can place the reference 100 ps ahead of them and close the
loop from there. Figures: phase_err_ps (largest |t_fb - t_ref| at the pfd
inputs over the last 50 reference cycles) and power_mw (both supplies).
"""

import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import spice  # noqa: E402
import vco as vco_bench  # noqa: E402
from measure import edges, phase, power  # noqa: E402

F_REF = 320e6
T_REF = 1 / F_REF
N_DIV = 31
PHASE_STEP = 100e-12
T_CLOSE = 16e-9
T_SETTLE = float(os.environ.get("LOCK_SETTLE_NS", "180")) * 1e-9
REF_DELAY = 0.5e-9
HELD_CYCLES = 50
# 25 steps a cycle at 10 GHz: the whole loop costs about 28 ms a step, so 2 ps steps
# would take over 80 minutes; the preset search runs the vco at the same step, so
# the trapezoidal rule's frequency error is common to the preset and the loop
STEP = 4e-12
# divider nodes that close a loop at dc (modulus return, tspc state) and the bias
# outputs: pinned for the operating point only, released at the first time point
DIVIDER_START = ("quarter", "modulus_back", "eighth", "modulus_third")


SUPPLY = {}


def top_deck(corner, preset, ref_delay, t_close, t_stop, out):
    """The top level with its fixture: 50 ohm reference with a pad, 100 fF loads."""
    code, vctrl = preset
    bits = [(code >> k) & 1 for k in range(4)]
    level = {1: "{vdd}", 0: "0"}
    ic = f".ic v(xtop.vcp)={vctrl:.6f} v(xtop.vctrl)={vctrl:.6f}"
    ic += "".join(f" v(xtop.{name})={value:.6f}" for name, value in SUPPLY.items())
    ic += "".join(f" v(xtop.xdivider.{node})=0" for node in DIVIDER_START) + " v(xtop.fb)=0 v(xtop.fb_div4)=0 v(xtop.clk80)=0"
    body = f"""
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

xtop vdd33 vdd 0 ref_in en n31 b0 b1 b2 b3 hold cp_en outp outn fb_div4 clk80 pll_top
cload_p outp 0 100f
cload_n outn 0 100f

* start-up kick of the tank, open after 50 ps
ikick xtop.tankp xtop.tankn pwl(0 0 5p 1m 45p 1m 50p 0)
{ic}
.save v(xtop.ref) v(xtop.fb) v(xtop.vctrl) i(vsupply33) i(vsupply)
"""
    vectors = ["v(xtop.ref)", "v(xtop.fb)", "v(xtop.vctrl)", "i(vsupply33)", "i(vsupply)"]
    analysis = f"tran {STEP:.3e} {t_stop:.6e} 0 {STEP:.3e}"
    return corner.deck("lock", body + spice.control(analysis, vectors, out), parents=["vco", "divider", "pll_top"])


def lpf_nodes():
    """Inner nodes of the filter that hold charge (C1's top plate)."""
    text = open(os.path.join(spice.ROOT, "cells", "lpf.spice")).read()
    nodes = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x") and "cap_cmim" in [w.lower() for w in words]:
            for node in words[1:3]:
                if node not in ("vcp", "vctrl", "vss") and node not in nodes:
                    nodes.append(node)
    return nodes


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


def open_loop(corner, code, vctrl, name):
    """Feedback edges of the loop held open: frequency near closure and the phase of
    the last feedback edge against the last reference edge."""
    stop = T_CLOSE + 2 * T_REF
    folder = corner.run(name, top_deck(corner, (code, vctrl), REF_DELAY, 1.0, stop, "out.txt"))
    wave = spice.read_wrdata(folder / "out.txt")
    half = corner.vdd / 2
    t_ref = edges.crossings(wave["time"], wave["v(xtop.ref)"], half)
    t_fb = edges.crossings(wave["time"], wave["v(xtop.fb)"], half)
    t_ref = t_ref[t_ref < T_CLOSE]
    t_fb = t_fb[t_fb < T_CLOSE]
    if len(t_ref) < 4 or len(t_fb) < 6:
        raise spice.BenchError(f"{name}: too few reference or feedback edges before closure")
    late = t_fb[t_fb > T_CLOSE / 2]
    if len(late) < 3:
        raise spice.BenchError(f"{name}: too few feedback edges in the second half")
    f_fb = (len(late) - 1) / (late[-1] - late[0])
    offset = (t_fb[-1] - t_ref[-1]) % T_REF
    return f_fb * N_DIV, offset


def main():
    corner = spice.Corner()
    started = time.time()
    target = N_DIV * F_REF

    SUPPLY.update(spice.supply_point(corner))
    vco_bench.PINS.update(SUPPLY)

    # band and control voltage from this corner's vco sweep, at the loop's time step
    vco_bench.STEP = STEP
    code, vctrl, kvco = preset_for(corner, target)

    # the loaded loop runs a little apart from the vco bench: trim vctrl once, open loop
    f_loop, _ = open_loop(corner, code, vctrl, "lock_open_1")
    vctrl = float(np.clip(vctrl - (f_loop - target) / kvco, 0.25, 0.95))
    f_loop, offset = open_loop(corner, code, vctrl, "lock_open_2")

    # start with the phase error that the frequency error grows: fast vco, early feedback
    step = -PHASE_STEP if f_loop > target else PHASE_STEP
    ref_delay = REF_DELAY + (offset - step) % T_REF

    # closed loop
    t_stop = T_CLOSE + T_SETTLE + HELD_CYCLES * T_REF
    folder = corner.run("lock_closed", top_deck(corner, (code, vctrl), ref_delay, T_CLOSE, t_stop, "out.txt"),
                        timeout=3600)
    wave = spice.read_wrdata(folder / "out.txt")
    half = corner.vdd / 2
    t_ref = edges.crossings(wave["time"], wave["v(xtop.ref)"], half)
    t_fb = edges.crossings(wave["time"], wave["v(xtop.fb)"], half)
    errors = phase.phase_error(t_ref, t_fb)
    paired = t_ref[:errors.size]
    start_error = errors[paired > T_CLOSE][0]
    err = phase.max_abs_error(t_ref, t_fb, last=HELD_CYCLES)
    window = wave["time"] >= t_stop - HELD_CYCLES * T_REF
    supplies = {
        "vdd33": (corner.vdd33, -wave["i(vsupply33)"][window]),
        "vdd": (corner.vdd, -wave["i(vsupply)"][window]),
    }
    watts = power.average_power(wave["time"][window], supplies)
    np.savetxt(folder / "phase_error.csv", np.column_stack([paired, errors]), delimiter=",",
               header="t_ref,t_fb_minus_t_ref", comments="")
    np.savetxt(folder / "vctrl.csv", np.column_stack([wave["time"][::50], wave["v(xtop.vctrl)"][::50]]),
               delimiter=",", header="time,vctrl", comments="")

    spice.figure("phase_err_ps", err * 1e12)
    spice.figure("power_mw", watts * 1e3)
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
