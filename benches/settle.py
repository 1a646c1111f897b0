"""Loop settling with a behavioural oscillator and divider, at one corner.

The detector side is on transistors: bandgap, bias and regulator, refbuf,
pfd, cp and lpf, with the varactor cell on vctrl and its tank at rest on the
coil, so that vctrl carries the varactor's own capacitance (a swinging tank
would need the oscillator's time step over the whole run). The oscillator and
the feedback divider are one phase integrator (models/behavioural_oscillator.spice):
its frequency is a quadratic in vctrl fitted in this run to the loaded VCO of
the band that holds the target, and its fb edges take the delay, rise time and
duty of the transistor divider, run alone in this bench on the div bench's
deck at the target frequency.

The run presets the band's lock voltage, closes the loop with the feedback
100 ps late at the pfd, settles, holds 50 reference cycles in lock and then
steps the reference frequency by 0.2%. vctrl is held against model.response
for each step, with the filter's elements and the varactor's capacitance
measured in this run, and the detector-pump gain at lock (charge per second of
phase error at the lock voltage and the band's pump count) as the loop's Icp.
The same comparison with the pump's dc current is printed beside it.

Figures: phase_err_ps (largest |t_fb - t_ref| at the pfd inputs over the last
50 reference cycles before the frequency step), phase_step_err_pct,
freq_step_err_pct, kvco_mhz_v, f0_ghz (fit at 0.6 V), icp_ua, divider_delay_ps
and wall_s.
"""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# the model package before the benches, whose folder holds a model.py of its own
from model import loop, response  # noqa: E402
from measure import edges, phase  # noqa: E402
import cp as cp_bench  # noqa: E402
import div as div_bench  # noqa: E402
import lock  # noqa: E402
import spice  # noqa: E402
import vco as vco_bench  # noqa: E402

OSCILLATOR = spice.ROOT / "models" / "behavioural_oscillator.spice"

F_REF = 320e6
T_REF = 1 / F_REF
N_DIV = 31
PHASE_STEP = 100e-12
FREQUENCY_STEP = 0.002
EDGE = 100e-12
REF_HIGH = 1.2
ENABLE_OHM = 1e3

# refbuf's input coupling starts charged to the reference's mean and settles in its 15 ns
# self-bias time constant before closure
CLOSE_CYCLES = 16
SETTLE_CYCLES = 96
HELD_CYCLES = 50
STEP_CYCLES = 128
# steps of 200 ps at most where nothing switches, a tight truncation limit at the edges:
# edge times within 1 ps of a 10 ps grid's at a third of its cost
MAX_STEP = 200e-12
TRUNCATION = 2

# oscillator fit: band search at the middle point, then the band's curve
MIDDLE = 0.6
CURVE = (0.45, 0.75)
CONTROL_RANGE = (0.3, 0.9)
CURVE_MARGIN = 0.05

# divider alone at the target: settling from the held start, then the fb periods read
# the chain with the drawn first cell takes some 6 ns to count right from its held start (the div
# bench's first steps at slow and fast)
DIVIDER_START = 10e-9
DIVIDER_PERIODS = 2
# the div bench's own grid, 12 steps a cycle of 12.5 GHz, fixed here: the run's delay and edges
# set the oscillator's, and phase_err_ps moved 0.55 ps at typical when they were read over
# other edges of the same run (0.4 ps of delay, 0.8 ps of rise)
DIVIDER_STEP = 1 / (12.5e9 * 12)

AC_FREQUENCY = 1e6
DRIFT_LIMIT = 1e-12

# detector gain: feedback errors at the pfd after the refbufs settle, cycles a group and
# the last cycles of each group whose charge is read; the model takes the gain at lock from
# the pair, the chord over +-10 ps (its gain for the errors of a step is not a row's)
GAIN_ERRORS = (10e-12, -10e-12)
GAIN_CYCLES = 4
GAIN_READ = 2


# oscillator fit

def search_band(corner, target):
    """Band whose middle point is nearest the target (frequency falls with the code) and
    every (vctrl, f) point measured in it."""
    low, high = 0, 15
    found = {}
    while high - low > 1:
        middle = (low + high) // 2
        found[middle] = vco_bench.vco_point(corner, middle, MIDDLE)
        if found[middle][0] > target:
            low = middle
        else:
            high = middle
    for code in (low, high):
        if code not in found:
            found[code] = vco_bench.vco_point(corner, code, MIDDLE)
    code = min((low, high), key=lambda k: abs(found[k][0] - target))
    frequency, control = found[code]
    return code, [(control, frequency)]


def fit_curve(points, v0=MIDDLE):
    """(f0, k1, k2) of f = f0 + k1 (v - v0) + k2 (v - v0)^2 through the (vctrl, f) points:
    a line through two points, a parabola through three or more (least squares)."""
    points = sorted(points)
    volts = np.array([v for v, _ in points], dtype=float) - v0
    freq = np.array([f for _, f in points], dtype=float)
    if volts.size < 2 or np.any(np.diff(volts) <= 1e-3):
        raise ValueError(f"need two or more distinct control points, got {points}")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freq))):
        raise ValueError("a fit point is not finite")
    degree = min(2, volts.size - 1)
    k2, k1, f0 = np.polyfit(volts, freq, 2) if degree == 2 else (0.0, *np.polyfit(volts, freq, 1))
    return float(f0), float(k1), float(k2)


def solve_control(fit, target, v0=MIDDLE):
    """vctrl (V) where the fitted curve reaches target, with a positive slope there."""
    f0, k1, k2 = fit
    if k2 == 0:
        roots = np.array([(target - f0) / k1])
    else:
        roots = np.roots([k2, k1, f0 - target])
    roots = roots[np.isreal(roots)].real
    roots = roots[k1 + 2 * k2 * roots > 0]
    if roots.size == 0:
        raise ValueError(f"the fitted curve never reaches {target / 1e9:.4f} GHz with a positive gain")
    return float(v0 + roots[np.argmin(np.abs(roots))])


def slope(fit, vctrl, v0=MIDDLE):
    """df/dvctrl (Hz/V) of the fitted curve."""
    _, k1, k2 = fit
    return k1 + 2 * k2 * (vctrl - v0)


def fit_oscillator(corner, targets):
    """Band, fit and the lock voltages of each target; the band's curve is measured at CURVE
    and wherever a lock voltage comes within CURVE_MARGIN of the measured span."""
    code, points = search_band(corner, targets[0])
    for vctrl in CURVE:
        points.append(vco_bench.vco_point(corner, code, vctrl)[::-1])
    fit = fit_curve(points)
    locks = [solve_control(fit, f) for f in targets]
    ends = []
    if min(locks) < min(CURVE) + CURVE_MARGIN:
        ends.append(CONTROL_RANGE[0])
    if max(locks) > max(CURVE) - CURVE_MARGIN:
        ends.append(CONTROL_RANGE[1])
    for vctrl in ends:
        points.append(vco_bench.vco_point(corner, code, vctrl)[::-1])
    if ends:
        fit = fit_curve(points)
        locks = [solve_control(fit, f) for f in targets]
    for vctrl in locks:
        if not CONTROL_RANGE[0] <= vctrl <= CONTROL_RANGE[1]:
            raise spice.BenchError(f"band {code}: lock at {vctrl:.3f} V is outside the control range")
    return code, fit, locks, points


# divider alone

def divider_timing(corner, frequency):
    """Clock-to-fb delay (tank zero crossing to fb at vdd/2), fb 20-80% rise and fall, and
    fb duty of the transistor divider at N = 31, from the div bench's deck at one frequency."""
    held = div_bench.prepare(corner, 1)
    cycles = int(np.ceil((DIVIDER_START + (DIVIDER_PERIODS + 1) * N_DIV / frequency) * frequency))
    steps = [(0.0, frequency, cycles)]
    stop = cycles / frequency
    step = DIVIDER_STEP
    vectors = ["v(fb)", "v(tankp)", "v(tankn)", "v(ckp)", "v(ckn)", "v(xdivider.half_p)",
               "v(xdivider.half_n)", "v(xdivider.quarter_p)", "v(xdivider.quarter_n)",
               "v(xdivider.quarter)", "v(xdivider.eighth)"]
    body = "\n".join([
        div_bench.supplies(corner), div_bench.bias_block(), div_bench.divider_block(1, corner.vdd),
        div_bench.tank_sources(steps, "p", 1), div_bench.tank_sources(steps, "n", -1),
        ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in held.items()),
        div_bench.HELD_START,
        spice.control(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", vectors)])
    folder = corner.run("divider", corner.deck("settle: divider alone at the target", body, parents=["divider"]))
    data = spice.read_wrdata(folder / "out.txt")
    t = data["time"]
    half = corner.vdd / 2
    begin = DIVIDER_START
    fb = edges.crossings(t, data["v(fb)"], half)
    fb = fb[fb > begin]
    if fb.size < DIVIDER_PERIODS:
        raise spice.BenchError(f"divider: {fb.size} fb edges after {begin * 1e9:.1f} ns")
    periods = np.diff(fb) * frequency
    if np.any(np.abs(periods - N_DIV) > 0.25):
        raise spice.BenchError(f"divider: fb periods of {np.round(periods, 3).tolist()} input cycles")

    def crossings(a, b):
        return edges.crossings(t, data[a] - data[b], 0.0)

    stages = [
        ("fourth", edges.crossings(t, data["v(xdivider.eighth)"], half)),
        ("third", edges.crossings(t, data["v(xdivider.quarter)"], half)),
        ("cml2cmos", crossings("v(xdivider.quarter_p)", "v(xdivider.quarter_n)")),
        ("second", crossings("v(xdivider.half_p)", "v(xdivider.half_n)")),
        ("first", crossings("v(ckp)", "v(ckn)")),
        ("divbuf", crossings("v(tankp)", "v(tankn)")),
    ]
    delays = [div_bench.chain_delays(edge, stages)["delay_fb_ps"] * 1e-12 for edge in fb]
    rates = div_bench.edge_rates(t, data["v(fb)"], begin, t[-1], corner.vdd)
    duty = edges.duty(t, data["v(fb)"], half, begin, t[-1])
    return {"delay": float(np.mean(delays)), "delay_spread": float(np.ptp(delays)),
            "rise": rates["fb_rise_ps"] * 1e-12, "fall": rates["fb_fall_ps"] * 1e-12, "duty": duty}


def sharpness(rise, duty, f_ref=F_REF):
    """The model's edge factor for a 20-80% rise of `rise` seconds at this duty: the edge
    crosses tanh = +-0.6 where cos moves by 2 atanh(0.6) / sharpness."""
    if not rise > 0 or not 0 < duty < 1:
        raise ValueError(f"rise {rise!r} s and duty {duty!r} out of range")
    return 2 * np.arctanh(0.6) / (2 * np.pi * np.sin(np.pi * duty) * f_ref * rise)


# pump current, filter values and varactor load at the lock point

def filter_parts(netlist):
    """Elements of the lpf cell: (card words, nodes, kind) with kind 'r' or 'c'."""
    cells = spice.subcircuits(netlist)
    if "lpf" not in cells:
        raise spice.BenchError("the netlist has no lpf cell")
    ports, cards = cells["lpf"]
    if ports != ["vcp", "vctrl", "vss"]:
        raise spice.BenchError(f"lpf ports {ports}")
    parts = []
    for words in cards:
        name = words[0].lower()
        plain = [w.lower() for w in words[1:] if "=" not in w]
        if name.startswith("x") and plain[-1] in spice.RESISTORS:
            parts.append((words, plain[:2], "r"))
        elif name.startswith("x") and plain[-1] == "cap_cmim":
            parts.append((words, plain[:2], "c"))
        elif name[0] == "c":
            parts.append((words, plain[:2], "c"))
        elif name[0] == "r":
            parts.append((words, plain[:2], "r"))
        else:
            raise spice.BenchError(f"lpf: element {name} is neither a resistor nor a capacitor")
    return parts


def wire_loads(nets):
    """pll_top's cw_* cards on the given nets, with vss as ground."""
    lines = []
    for line in spice.PARENTS["pll_top"].read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("cw_") and words[1] in nets:
            if words[2] != "vss":
                raise spice.BenchError(f"pll_top: {words[0]} is not to vss")
            lines.append(" ".join([words[0], words[1], "0", words[3]]))
    return lines


def measured_filter(parts, values, extra):
    """loop.Filter from the lpf's elements and their measured values; extra: capacitance
    (F) that the rest of the loop adds on vcp and vctrl."""
    resistors, caps = {}, {"vcp": 0.0, "zero": 0.0, "vctrl": 0.0}
    for (words, nodes, kind), value in zip(parts, values):
        if kind == "r":
            key = frozenset(nodes)
            if key in resistors:
                raise spice.BenchError(f"lpf: two resistors between {sorted(key)}")
            resistors[key] = value
        else:
            if nodes[1] != "vss" or nodes[0] not in caps:
                raise spice.BenchError(f"lpf: {words[0]} is not from vcp, zero or vctrl to vss")
            caps[nodes[0]] += value
    try:
        r1 = resistors.pop(frozenset(("vcp", "zero")))
        r3 = resistors.pop(frozenset(("vcp", "vctrl")))
    except KeyError as exc:
        raise spice.BenchError("lpf: R1 (vcp to zero) or R3 (vcp to vctrl) not found") from exc
    if resistors:
        raise spice.BenchError(f"lpf: resistors left over {list(resistors)}")
    return loop.Filter(r1=r1, c1=caps["zero"], c2=caps["vcp"] + extra["vcp"], r3=r3,
                       c3=caps["vctrl"] + extra["vctrl"], cvar=extra["varactor"])


def block_deck(corner, code, vctrl, parts):
    """Pump currents at vcp = vctrl (up alone, dn alone), the varactor's capacitance at vctrl
    on its tank at rest, and each filter element, one copy each between a meter and ground.
    The regulator carries the oscillator's current in a kit resistor, as in the spur bench:
    with the varactor's ladder alone on vreg the operating point failed at fast."""
    b2, b3 = (code >> 2) & 1, (code >> 3) & 1
    high = corner.vdd
    lines = [
        "vsupply33 vdd33 0 {vdd33}", "vsupply vdd 0 {vdd}", "ven en 0 {vdd}",
        "xbandgap vdd33 0 en vbg bandgap",
        "xbias vdd33 0 vbg en icp_ref vb_cml vb_vco vpark bias",
        "xldo vdd33 0 vbg en vreg ldo",
        "xoscillator vreg 0 0 rppd w=1u l=1.8u ; the oscillator's 5 mA",
        "vup up 0 0", f"vupb upb 0 {high:g}", "vdn dn 0 0", f"vdnb dnb 0 {high:g}", "vhold hold 0 0",
        f"vb2 b2 0 {b2 * high:g}", f"vb3 b3 0 {b3 * high:g}",
        "xcp vdd 0 up upb dn dnb icp_ref vpark hold en b2 b3 vcp cp",
        f"vmeter vcp 0 {vctrl:.6f}",
        "xcoil tankp tankn vreg coil",
        "xvaractor vreg 0 tankp tankn vctrl vco_varactor",
        f"vcontrol vctrl 0 dc {vctrl:.6f} ac 1",
        f"vfar far 0 {vctrl:.6f}",
    ]
    for k, (words, _, kind) in enumerate(parts):
        plain = [w for w in words[1:] if "=" not in w]
        params = [w for w in words[1:] if "=" in w]
        far = "far" if kind == "r" else "0"
        if words[0].lower().startswith("x"):
            rest = plain[2:-1]
            card = [f"{words[0]}_part", f"part{k}", far] + ["0"] * len(rest) + [plain[-1]] + params
        else:
            card = [f"{words[0]}_part", f"part{k}", far] + plain[2:] + params
        lines += [" ".join(card), f"vpart{k} part{k} 0 dc {vctrl:.6f} ac 1"]
    control = [".control", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
               "let value = -imag(i(vcontrol))", "echo varactor $&value > blocks.txt"]
    for k, (_, _, kind) in enumerate(parts):
        part = "real" if kind == "r" else "imag"
        control += [f"let value = -{part}(i(vpart{k}))", f"echo part{k} $&value >> blocks.txt"]
    control += ["op", "let value = i(vmeter)", "echo off $&value >> blocks.txt",
                f"alter vup dc = {high:g}", "alter vupb dc = 0", "op",
                "let value = i(vmeter)", "echo up $&value >> blocks.txt",
                "alter vup dc = 0", f"alter vupb dc = {high:g}",
                f"alter vdn dc = {high:g}", "alter vdnb dc = 0", "op",
                "let value = -i(vmeter)", "echo dn $&value >> blocks.txt", ".endc"]
    return corner.deck("settle: pump, varactor and filter at the lock point", "\n".join(lines + control),
                       parents=["vco"])


def read_pairs(path, names):
    """{name: float} from 'name value' lines; every name must be there, once, and finite."""
    if not path.is_file():
        raise spice.BenchError(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2 or words[0] in values:
            raise spice.BenchError(f"{path}: garbled line {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError as exc:
            raise spice.BenchError(f"{path}: garbled line {line!r}") from exc
    missing = [name for name in names if name not in values]
    if missing or not all(np.isfinite(values[name]) for name in names):
        raise spice.BenchError(f"{path}: missing or not finite: {missing or names}")
    return values


def block_values(corner, code, vctrl):
    """Pump current (mean of up and dn), its mismatch and off current, and the filter with
    the varactor and the top level's wire loads, at this lock point."""
    netlist = corner.netlist.read_text()
    parts = filter_parts(netlist)
    folder = corner.run("blocks", block_deck(corner, code, vctrl, parts))
    names = ["varactor", "off", "up", "dn"] + [f"part{k}" for k in range(len(parts))]
    values = read_pairs(folder / "blocks.txt", names)
    omega = 2 * np.pi * AC_FREQUENCY
    measured = []
    for k, (words, _, kind) in enumerate(parts):
        value = values[f"part{k}"]
        if value <= 0:
            raise spice.BenchError(f"lpf {words[0]}: measured {value:g}")
        measured.append(1 / value if kind == "r" else value / omega)
    extra = {"varactor": values["varactor"] / omega, "vcp": 0.0, "vctrl": 0.0}
    for line in wire_loads({"vcp", "vctrl"}):
        words = line.split()
        extra[words[1]] += capacitance(words[3])
    filt = measured_filter(parts, measured, extra)
    up, dn = values["up"] - values["off"], values["dn"] + values["off"]
    if up <= 0 or dn <= 0:
        raise spice.BenchError(f"pump currents up {up:g} A, dn {dn:g} A")
    return {"icp": 0.5 * (up + dn), "mismatch": (up - dn) / (0.5 * (up + dn)), "leak": values["off"],
            "filter": filt}


def capacitance(text):
    """A SPICE capacitance value such as 15f or 0.5p, in F."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    text = text.lower()
    try:
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except (ValueError, IndexError) as exc:
        raise spice.BenchError(f"capacitance {text!r} not read") from exc


# settling runs

def reference_edges(cycles, step_at=None, step=FREQUENCY_STEP):
    """Mid-edge times of the reference's rising edges, the first at half a period; from
    edge step_at on the period is T_REF / (1 + step)."""
    periods = np.full(cycles, T_REF)
    if step_at is not None:
        periods[step_at:] = T_REF / (1 + step)
    return T_REF / 2 + np.concatenate([[0.0], np.cumsum(periods[:-1])]), periods


def reference_pwl(rises, periods, high=REF_HIGH, edge=EDGE):
    """PWL body of the reference: starts at mid level (the middle of a falling edge, so that
    the operating point charges refbuf's coupling to the mean), then a square wave with
    `edge` linear edges whose rising edges are centred on rises."""
    if np.any(np.diff(rises) <= 2 * edge) or np.any(periods <= 4 * edge):
        raise ValueError("reference edges overlap")
    points = [(0.0, high / 2), (edge / 2, 0.0)]
    for rise, period in zip(rises, periods):
        fall = rise + period / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, 0.0)]
    lines, row = [], []
    for t, v in points:
        row.append(f"{t * 1e12:.4f}p {v:g}")
        if len(row) == 8:
            lines.append(" ".join(row))
            row = []
    if row:
        lines.append(" ".join(row))
    return "\n+ ".join(lines)


def detector_deck(corner, preset, rises, periods, errors, pinned=None, start=None):
    """refbuf, pfd and pump at the lock point with vcp held at the lock voltage behind a 1 ohm
    meter; the feedback comes through a second refbuf from a source like the reference's,
    its rising edges errors[k] after the reference's, so both pfd inputs have like edges
    whatever the corner. The reference path and its loads are those of loop_deck."""
    code, vctrl = preset["code"], preset["vctrl"]
    b2, b3 = (code >> 2) & 1, (code >> 3) & 1
    nets = {"vbg", "vb_cml", "vb_vco", "icp_ref", "ref", "fb", "up", "upb", "dn", "dnb"}
    body = "\n".join([
        "vsupply33 vdd33 0 {vdd33}", "vsupply vdd 0 {vdd}", "ven en 0 {vdd}",
        "",
        "* reference and feedback: 0 to 1.2 V, 100 ps edges, behind 50 ohm and a 0.5 pF pad",
        "vrefsrc refsrc 0 pwl(" + reference_pwl(rises, periods) + ")",
        "rrefsrc refsrc ref_in 50",
        "cpad ref_in 0 0.5p",
        "vfbsrc fbsrc 0 pwl(" + reference_pwl(rises + np.asarray(errors), periods) + ")",
        "rfbsrc fbsrc fb_in 50",
        "cpad_fb fb_in 0 0.5p",
        "",
        "vhold hold 0 0",
        f"vb2 b2 0 {b2 * corner.vdd:g}", f"vb3 b3 0 {b3 * corner.vdd:g}",
        supply_blocks(pinned, regulator=False),
        "xrefbuf vdd 0 ref_in ref refbuf",
        "xrefdiv4 vdd 0 ref clk80 div4",
        "xfbbuf vdd 0 fb_in fb refbuf",
        "xfbdiv4 vdd 0 fb fb_div4 div4",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb icp_ref vpark hold en b2 b3 vcp cp",
        "rmeter vcp meter 1",
        f"vmeter meter 0 {vctrl:.6f}",
        "\n".join(wire_loads(nets)),
        initial(start or {}),
    ])
    vectors = ["v(ref_in)", "v(ref)", "v(fb)", "i(vmeter)"]
    stop = rises[-1] + T_REF / 2
    analysis = f"option trtol={TRUNCATION}\ntran 1p {stop:.6e} 0 {MAX_STEP:.3e}"
    return corner.deck("settle: detector and pump at the lock point", body + "\n" + analysis_block(pinned, analysis, vectors))


def gain_errors():
    """Feedback error of each reference cycle in the detector run: zero while the refbufs
    settle, then each of GAIN_ERRORS for GAIN_CYCLES."""
    errors = [0.0] * CLOSE_CYCLES
    for error in GAIN_ERRORS:
        errors += [error] * GAIN_CYCLES
    return np.array(errors + [GAIN_ERRORS[-1]])


def detector_figures(t, wave, rises, errors, vdd):
    """refbuf delay at the end of the settling cycles and the detector-pump gain (A per s of
    error) of the pair GAIN_ERRORS, from the charge into vcp over the last GAIN_READ cycles
    of each group against the errors measured at the pfd."""
    t_ref = edges.crossings(t, wave["v(ref)"], vdd / 2)
    t_fb = edges.crossings(t, wave["v(fb)"], vdd / 2)
    source = rises[np.clip(np.searchsorted(rises, t_ref - T_REF / 2), 0, rises.size - 1)]
    settled = (t_ref > rises[CLOSE_CYCLES - 4] - T_REF / 2) & (t_ref < rises[CLOSE_CYCLES - 1] + T_REF / 2)
    if settled.sum() != 4:
        raise spice.BenchError(f"detector run: {settled.sum()} reference edges at the end of settling")
    delay = t_ref[settled] - source[settled]
    if np.ptp(delay) > DRIFT_LIMIT:
        raise spice.BenchError(f"refbuf delay still moving by {np.ptp(delay) * 1e12:.2f} ps")
    measured = phase.phase_error(t_ref, t_fb)
    starts = t_ref[:measured.size]
    readings = []
    for n, error in enumerate(GAIN_ERRORS):
        last = CLOSE_CYCLES + (n + 1) * GAIN_CYCLES
        picked = (starts > rises[last - GAIN_READ] - T_REF / 2) & (starts < rises[last] + T_REF / 2)
        if picked.sum() != GAIN_READ + 1:
            raise spice.BenchError(f"detector run: {picked.sum()} reference edges around the {error * 1e12:g} ps group")
        bounds = starts[picked]
        charge = np.mean(cp_bench.cycle_charges(t, wave["i(vmeter)"], bounds))
        readings.append((np.mean(measured[picked][:-1]), charge))
    (e1, q1), (e2, q2) = readings
    if abs(e1 - e2) < 0.5 * abs(GAIN_ERRORS[0] - GAIN_ERRORS[1]):
        raise spice.BenchError(f"detector run: errors at the pfd of {e1 * 1e12:.2f} and {e2 * 1e12:.2f} ps")
    return float(np.mean(delay)), float((q1 - q2) / (e1 - e2))


def detector(corner, preset):
    """refbuf delay (s) and the detector-pump gain (A per s of error) at the lock point."""
    errors = gain_errors()
    rises, periods = reference_edges(errors.size)
    holds = start_values(corner, "detector", lambda **kw: detector_deck(corner, preset, rises, periods, errors, **kw))
    folder = spice.run_started(corner, "detector",
                               lambda start: detector_deck(corner, preset, rises, periods, errors, start=start), holds)
    wave = spice.read_wrdata(folder / "out.txt")
    missing = [name for name in ("time", "v(ref)", "v(fb)", "i(vmeter)") if name not in wave]
    if missing:
        raise spice.BenchError(f"detector run: no {', '.join(missing)}")
    return detector_figures(wave["time"], wave, rises, errors, corner.vdd)


SUPPLY_BLOCKS = ("xbandgap.", "xbias.", "xldo.")
SUPPLY_NETS = ("vbg", "vb_cml", "vb_vco", "vpark", "vreg")
# nodes that sources drive: never given an initial value
DRIVEN = {"0", "vdd33", "vdd", "en", "refsrc", "fbsrc", "hold", "b2", "b3", "cpen_source", "meter", "fb",
          "xoscillator.offset", "xoscillator.cycles"}


def supply_blocks(pinned=None, regulator=True):
    """Bandgap, bias and regulator; for a preparation run (pinned given) ideal sources at
    their outputs and the bias block's sink on icp_ref in their place."""
    nets = SUPPLY_NETS if regulator else SUPPLY_NETS[:-1]
    if pinned is None:
        lines = ["xbandgap vdd33 0 en vbg bandgap", "xbias vdd33 0 vbg en icp_ref vb_cml vb_vco vpark bias"]
        return "\n".join(lines + (["xldo vdd33 0 vbg en vreg ldo"] if regulator else []))
    lines = [f"vpin_{net} {net} 0 {pinned[net]:.6f}" for net in nets]
    return "\n".join(lines + [f"ipin_icp_ref icp_ref 0 {pinned['icp_ref']:.6e}"])


def initial(start):
    """.ic cards for every node of start."""
    items = [f"v({name})={value:.6f}" for name, value in start.items()]
    return "\n".join(".ic " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6))


def hold(nodes):
    """Ideal sources that hold nodes for a preparation run's operating point (.ic holds them
    only for a transient's)."""
    return "\n".join(f"vpin_held_{k} {node} 0 {value:.6f}" for k, (node, value) in enumerate(nodes.items()))


def analysis_block(pinned, analysis, vectors):
    """The run's analysis, or for a preparation run its operating point written out."""
    if pinned is None:
        return spice.control(analysis, vectors)
    return "\n".join([".control", "set filetype=ascii", "op", "write state.raw", ".endc"])


def start_values(corner, name, build):
    """Initial values of every node of a deck, released at the first time point: Newton does
    not find the whole deck's point from its own guess (the self-heated bandgap and bias
    loops with the pfd's latches). build(pinned=..., start=...) gives the deck text. Returned
    as spice.start_holds gives them, for spice.run_started to try in turn.

    The rest of the deck is solved with the supply blocks' outputs pinned at their own
    operating point, then the supply blocks alone carry the currents that it draws."""
    alone, sink = spice.supply_state(corner)
    pinned = {net: alone[net] for net in SUPPLY_NETS}
    pinned["icp_ref"] = sink
    folder = corner.run(f"{name}_start", build(pinned=pinned))
    rest = spice.read_raw_point(folder / "state.raw")
    loads = {}
    for net in SUPPLY_NETS:
        try:
            loads[net] = -spice.read_raw_current(folder / "state.raw", f"vpin_{net}")
        except spice.BenchError:
            continue
    supply, _ = spice.supply_state(corner, loads)
    blocks = SUPPLY_BLOCKS if "vreg" in loads else SUPPLY_BLOCKS[:-1]
    start = {node: value for node, value in rest.items() if node not in DRIVEN and node not in SUPPLY_NETS}
    for node, value in supply.items():
        if node.startswith(blocks) or node in loads:
            start[node] = value
    return spice.start_holds(start, [corner.netlist.read_text(), spice.PARENTS["vco"].read_text()])


def loop_deck(corner, preset, phase_offset, rises, periods, t_close, t_stop, pinned=None, start=None):
    """The detector side on transistors around the behavioural oscillator, preset at the
    lock voltage, pump enabled at t_close. preset: code, fit, vctrl and timing; pinned and
    start as start_values gives them."""
    code, fit, vctrl, timing = preset["code"], preset["fit"], preset["vctrl"], preset["timing"]
    f0, k1, k2 = fit
    duty = timing["duty"]
    oscillator = (f"xoscillator vctrl vdd 0 fb behavioural_oscillator f0={f0:.9e} k1={k1:.9e} k2={k2:.9e} "
                  f"v0={MIDDLE} n={N_DIV} fref={F_REF:.9e} delay={timing['delay']:.6e} phase={phase_offset:.9f} "
                  f"duty={duty:.6f} sharpness={sharpness(timing['rise'], duty):.6f}")
    b2, b3 = (code >> 2) & 1, (code >> 3) & 1
    held = {"vcp": vctrl, "vctrl": vctrl, "xlpf.zero": vctrl, "xoscillator.excess": 0.0}
    nets = {"vbg", "vb_cml", "vb_vco", "icp_ref", "ref", "fb", "up", "upb", "dn", "dnb", "vcp", "vctrl"}
    body = "\n".join([
        "vsupply33 vdd33 0 {vdd33}", "vsupply vdd 0 {vdd}", "ven en 0 {vdd}",
        "",
        "* reference: 0 to 1.2 V, 100 ps edges, behind 50 ohm and a 0.5 pF pad",
        "vrefsrc refsrc 0 pwl(" + reference_pwl(rises, periods) + ")",
        "rrefsrc refsrc ref_in 50",
        "cpad ref_in 0 0.5p",
        "",
        "* static controls; the pump's enable from the logic at closure",
        "vhold hold 0 0",
        f"vb2 b2 0 {b2 * corner.vdd:g}", f"vb3 b3 0 {b3 * corner.vdd:g}",
        f"vcpen cpen_source 0 pwl(0 0 {t_close:.6e} 0 {t_close + EDGE:.6e} {corner.vdd:g})",
        f"rcpen cpen_source cp_en {ENABLE_OHM:g}",
        "",
        supply_blocks(pinned),
        "xrefbuf vdd 0 ref_in ref refbuf",
        "xrefdiv4 vdd 0 ref clk80 div4",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb icp_ref vpark hold cp_en b2 b3 vcp cp",
        "xlpf vcp vctrl 0 lpf",
        "",
        "* varactor on its tank at rest",
        "xcoil tankp tankn vreg coil",
        "xvaractor vreg 0 tankp tankn vctrl vco_varactor",
        "",
        "* behavioural oscillator and divider; fb loaded as in pll_top",
        oscillator,
        "xfbdiv4 vdd 0 fb fb_div4 div4",
        "cw_fb_divider fb 0 5f ; divider's own fb route",
        "\n".join(wire_loads(nets)),
        "",
        hold(held) if pinned else initial({**(start or {}), **held}),
        f".include {OSCILLATOR}",
    ])
    vectors = ["v(ref)", "v(fb)", "v(vctrl)", "v(vcp)", "v(cp_en)"]
    analysis = f"option trtol={TRUNCATION}\ntran 1p {t_stop:.6e} 0 {MAX_STEP:.3e}"
    return corner.deck("settle: detector side on transistors, behavioural oscillator",
                       body + "\n" + analysis_block(pinned, analysis, vectors), parents=["vco"])


LOOP_VECTORS = ("time", "v(ref)", "v(fb)", "v(vctrl)")


def read_loop(path, vdd):
    """Waveforms of a loop run and the reference and feedback edges at the pfd."""
    wave = spice.read_wrdata(path)
    missing = [name for name in LOOP_VECTORS if name not in wave]
    if missing:
        raise spice.BenchError(f"{path}: no {', '.join(missing)}")
    t_ref = edges.crossings(wave["time"], wave["v(ref)"], vdd / 2)
    t_fb = edges.crossings(wave["time"], wave["v(fb)"], vdd / 2)
    if t_ref.size < 2 or t_fb.size < 2:
        raise spice.BenchError(f"{path}: {t_ref.size} reference and {t_fb.size} feedback edges")
    return wave, t_ref, t_fb


def run_loop(corner, name, *args):
    """Runs loop_deck from its prepared start; returns its folder, waveforms and the
    reference and feedback edges."""
    holds = start_values(corner, name, lambda **kw: loop_deck(corner, *args, **kw))
    folder = spice.run_started(corner, name, lambda start: loop_deck(corner, *args, start=start), holds)
    return (folder, *read_loop(folder / "out.txt", corner.vdd))


def phase_offset(timing, ref_delay, error):
    """The oscillator's phase parameter that puts its fb edges `error` after the reference
    edges at the pfd, with the excess phase at zero."""
    return float(((timing["delay"] - T_REF / 2 - ref_delay - error) / T_REF) % 1.0)


def held_error(t_ref, t_fb, before):
    """Largest |t_fb - t_ref| over the last HELD_CYCLES reference edges before `before`."""
    return phase.max_abs_error(t_ref[t_ref < before], t_fb[t_fb < before + T_REF / 2], last=HELD_CYCLES)


def timeline():
    """Closure time, the index of the reference edge that the frequency step starts from,
    and the stop time; the step comes after SETTLE_CYCLES and HELD_CYCLES in lock."""
    t_close = CLOSE_CYCLES * T_REF
    step_at = CLOSE_CYCLES + SETTLE_CYCLES + HELD_CYCLES
    rises, periods = reference_edges(step_at + STEP_CYCLES + 3, step_at)
    return t_close, step_at, rises, periods, rises[step_at] + STEP_CYCLES * T_REF


def save_comparison(path, t, measured, model):
    np.savetxt(path, np.column_stack([t, measured, model]), delimiter=",",
               header="time,vctrl_deviation,model", comments="")


def main():
    # the supply blocks' loaded operating points (the vco points' pins and each run's start)
    # from a transient with the loads ramped in from the unloaded point, as in the whole-loop
    # benches, 2 to 4 CPU seconds each: at slow Newton missed the detector's and the settling
    # run's from its own guess (14 s each) and the settling run's from the unloaded point too
    # (19 s), before the blocks' cold start found it (25 s)
    corner = lock.LoopCorner()
    started = time.time()
    corner.unloaded, _ = spice.supply_state(corner)
    target = N_DIV * F_REF
    stepped = target * (1 + FREQUENCY_STEP)

    # oscillator fit from this corner's loaded vco, divider timing, block values at lock
    vco_bench.PINS.update(vco_bench.start_pins(corner))
    code, fit, (vctrl, vctrl_stepped), _ = fit_oscillator(corner, (target, stepped))
    kvco = slope(fit, vctrl)
    kvco_step = (stepped - target) / (vctrl_stepped - vctrl)
    timing = divider_timing(corner, target)
    blocks = block_values(corner, code, vctrl)
    filt = blocks["filter"]
    preset = {"code": code, "fit": fit, "vctrl": vctrl, "timing": timing}
    t_close, step_at, rises, periods, t_stop = timeline()

    # refbuf delay and the detector-pump gain, the model's Icp, at the lock point
    ref_delay, icp = detector(corner, preset)

    # the run: closure with the feedback 100 ps late, settling, lock held, reference step
    folder, wave, t_ref, t_fb = run_loop(corner, "settle", preset, phase_offset(timing, ref_delay, PHASE_STEP),
                                         rises, periods, t_close, t_stop)
    t, measured = wave["time"], wave["v(vctrl)"]
    t_step = rises[step_at] + ref_delay
    after = t_ref[t_ref > t_close]
    if after.size == 0:
        raise spice.BenchError("no reference edge after closure")
    errors = phase.phase_error(t_ref, t_fb)
    start_error = float(errors[t_ref[:errors.size] > t_close][0])
    worst = held_error(t_ref, t_fb, t_step)
    closing = float(np.interp(t_close, t, measured))

    # the phase step stands half a period before the first corrected edge; vctrl ends at the
    # preset, and the frequency step starts from the phase step's modelled tail
    t_phase = after[0] - T_REF / 2
    figures = {}
    for name, current in (("", icp), ("_dc", blocks["icp"])):
        pct, model_t, model_v = response.compare(
            "phase", t, measured, t_phase, vctrl, start_error, current, kvco, N_DIV, filt, t_end=t_step)
        figures[f"phase_step_err{name}_pct"] = pct
        if not name:
            save_comparison(folder / "phase_step.csv", model_t, np.interp(model_t, t, measured) - vctrl, model_v)
        tail = vctrl + response.phase_step(t - t_phase, start_error, current, kvco, N_DIV, filt)
        pct, model_t, model_v = response.compare(
            "frequency", t, measured, t_step, tail, F_REF * FREQUENCY_STEP, current, kvco_step, N_DIV, filt)
        figures[f"freq_step_err{name}_pct"] = pct
        if not name:
            save_comparison(folder / "frequency_step.csv", model_t, np.interp(model_t, t, measured - tail), model_v)

    spice.figure("phase_err_ps", worst * 1e12)
    spice.figure("phase_step_err_pct", figures["phase_step_err_pct"])
    spice.figure("freq_step_err_pct", figures["freq_step_err_pct"])
    spice.figure("phase_step_err_dc_pct", figures["phase_step_err_dc_pct"])
    spice.figure("freq_step_err_dc_pct", figures["freq_step_err_dc_pct"])
    spice.figure("kvco_mhz_v", kvco / 1e6)
    spice.figure("kvco_step_mhz_v", kvco_step / 1e6)
    spice.figure("f0_ghz", fit[0] / 1e9)
    spice.figure("icp_ua", icp * 1e6)
    spice.figure("icp_dc_ua", blocks["icp"] * 1e6)
    spice.figure("cp_mismatch_pct", blocks["mismatch"] * 100)
    spice.figure("divider_delay_ps", timing["delay"] * 1e12)
    spice.figure("fb_rise_ps", timing["rise"] * 1e12)
    spice.figure("fb_duty_pct", timing["duty"] * 100)
    spice.figure("varactor_ff", filt.cvar * 1e15)
    spice.figure("filter_r1_kohm", filt.r1 / 1e3)
    spice.figure("filter_c1_pf", filt.c1 * 1e12)
    spice.figure("preset_code", code)
    spice.figure("preset_vctrl_v", vctrl)
    spice.figure("refbuf_delay_ps", ref_delay * 1e12)
    spice.figure("start_err_ps", start_error * 1e12)
    spice.figure("closure_drift_mv", (closing - vctrl) * 1e3)
    spice.figure("wall_s", time.time() - started)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as exc:
        print(f"settle: {exc}", file=sys.stderr)
        sys.exit(1)
