"""Reference spur bench: bandgap, bias, regulator, refbuf, pfd, cp and lpf in lock.

The reference comes as in every bench (0 to 1.2 V, 100 ps edges, 50 ohm, 0.5 pF
pad) through refbuf and loads the clk80 div4. The feedback comes from a second
source at the same frequency behind 50 ohm with the divider's edge rate, straight
into the pfd and the feedback div4, as the divider's last cell drives them. vctrl
carries the vco_varactor cell on transistors with both tank nodes on vreg, their
dc level: the coil's centre tap holds them there at the reference and its
harmonics. The regulator carries the oscillator's current in a kit resistor.

Lock point: the band and control voltage that put this corner's loaded VCO at
9.92 GHz come from vco.py's points in this run (a binary search over the codes at
0.6 V, then pairs of points 0.1 V apart in the band until the pair straddles the
control voltage found, the first pair around the guess that the band's 0.6 V point
and a typical gain give), and KVCO is the slope of the last pair. The pump takes the
band's (b3 b2) count.

Start: Newton misses this deck's operating point from its own guess and from
hints (bandgap at fast), so each run starts from a plain operating point with the
supply blocks' nodes held by .ic at spice.supply_state's values (and, where that
stops, without the kit devices' own inner nodes, then with none, then from the deck's
own shunted operating point: spice.run_started, whose second run begins with the start
that ran in the first) and vcp, vctrl and the filter's zero node at the control voltage,
all released at the first time point. Those blocks come first in both decks, so a
mismatch sample draws them alike in both. The
reference rests at its mean level until its first edge, so that refbuf's coupling
capacitor starts near its periodic charge.

Offset search: a short run of the reference path and the feedback source into the
pfd gives the source offset that aligns their edges at the pfd. A run then holds
vcp at the control voltage through a 1 ohm meter from there,
enables the pump as the ripple run does, and steps the feedback through two
phase offsets; the net charge a cycle against the offset at the pfd inputs gives
the offset of zero net charge, which holds the pump's static offset from mismatch
and leakage. Every run carries the same instances in the same order, so a
mismatch sample is the same sample in each.

Ripple: the filter is then free, with the feedback at that offset. After the
settling, vctrl must drift by less than DRIFT_MAX a cycle; its ripple over whole
reference cycles (drift removed) gives A1 and A2, and
ref_spur_dbc = 20 log10(KVCO A1 / (2 f_ref)) for narrow-band FM. The second
harmonic's term and the ripple below f_ref from the reference div4 are printed
beside it.

Figures: ref_spur_dbc, ref_spur2_dbc, half_spur_dbc, ripple_uv (A1), ripple2_uv
(A2), ripple_half_uv, ripple_quarter_uv, offset_ps (t_fb - t_ref at the pfd inputs
in the ripple run), search_offset_ps, charge_gain_ua, drift_uv (a cycle),
kvco_mhz_v, band, pump_count, vctrl_v (mean over the read), wall_s.
"""

import sys
import time
import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spice  # noqa: E402
import cp as cp_bench  # noqa: E402
import vco as vco_bench  # noqa: E402
from measure import edges  # noqa: E402
from measure import spur  # noqa: E402

F_REF = 320e6
PERIOD = 1 / F_REF
TARGET = 31 * F_REF
CONTROL_RANGE = (0.3, 0.9)
KVCO_SPAN = 0.1
# a band's gain near its middle, for the first pair from the band's 0.6 V point (from 0.6 V
# itself the first pair missed the lock voltage at typical and a second pair was run)
GAIN_GUESS = 280e6

FIRST_EDGE = 10e-9
STEP = 20e-12
REF_EDGE = 100e-12
# the divider's fb edge: 20 to 80% in 23 to 27 ps at fast, about 45 ps whole
FB_EDGE = 50e-12
REF_HIGH = 1.2
SOURCE_OHM = 50
PAD = 0.5e-12
EN_SOURCE = 1e3
EN_EDGE = 100e-12

# a short run of the reference path and the detector's inputs gives the first offset
DELAY_CYCLES = 12
DELAY_READ = 4
SEARCH_STEP = 15e-12
# cycles at each search offset, the pump enabled as in the ripple run, and the last
# cycles of each read (an even count: the div4 on ref loads alternate edges apart)
SEARCH_CYCLES = (16, 12)
SEARCH_READ = 4
SEARCH_RUNS = 2
# the search holds when its zero lies within this of the offsets it stepped through
SEARCH_REACH = 30e-12

# the pump is enabled between two pulses, as at loop closure; the first edges, the
# enable and refbuf's bias settling kick vcp by up to 0.9 mV, which settles into c1
# through r1 (about 23 ns at slow), so the ripple is read after six of those
DISABLED_CYCLES = 2
SETTLE_CYCLES = 40
# whole periods of the div4 on the reference as well
MEASURED_CYCLES = 8
# the charge of about 1.7 ps of pump current (0.31 fC) on the filter's 104 pF
DRIFT_MAX = 3e-6
# the lpf cell's capacitance at dc: c1 101 pF, c2 1.55 pF, c3 0.5 pF, the varactor and wires
FILTER_C = 104e-12

SUPPLY_BLOCKS = ("xbandgap", "xbias", "xldo")
# icp_ref is left free: the supply point carries another diode there than the pump's
SUPPLY_OUTPUTS = ("vbg", "vreg", "vb_cml", "vb_vco", "vpark")


def square(first_edge, offsets, edge, high=REF_HIGH, rest=0.0):
    """PWL body of a square wave: one rising edge a period, edge n shifted by offsets[n].

    The wave sits at `rest` until half a period before its first rising edge."""
    settle = first_edge + offsets[0] - PERIOD / 2
    points = [(0.0, rest), (settle, rest), (settle + edge, 0.0)]
    for n, offset in enumerate(offsets):
        rise = first_edge + n * PERIOD + offset
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + edge, high), (fall, high), (fall + edge, 0.0)]
    times = [t for t, _ in points]
    if times[1] < 0 or np.any(np.diff(times) < 0):
        raise ValueError("offsets too large for the period: edges out of order")
    return " ".join(f"{t * 1e12:.3f}p {v:g}" for t, v in points)


def pump_bits(code, vdd):
    """(b2, b3) levels and the pump count (b3 b2) of a band code."""
    if not 0 <= code <= 15:
        raise ValueError(f"band code {code} is outside 0 to 15")
    b2, b3 = (code >> 2) & 1, (code >> 3) & 1
    return b2 * vdd, b3 * vdd, 2 * b3 + b2


def deck_body(corner, code, vctrl, offsets, held, enable_at, supply):
    """The lock fixture. held: vcp held at vctrl through a 1 ohm meter (offset search);
    otherwise the filter is free. enable_at: the pump's enable edge. supply: node voltages
    of the supply blocks' operating point, held with the filter's for the operating point.

    Instances come in the same order either way, so that a mismatch sample is drawn alike."""
    vdd = corner.vdd
    b2, b3, _ = pump_bits(code, vdd)
    cycles = len(offsets)
    stop = FIRST_EDGE + (cycles - 0.5) * PERIOD
    enable = f"pwl(0 0 {enable_at * 1e12:.3f}p 0 {(enable_at + EN_EDGE) * 1e12:.3f}p {vdd:g})"
    held_nodes = [f"v({node})={value:.6f}" for node, value in supply.items()
                  if node.startswith(tuple(f"{block}." for block in SUPPLY_BLOCKS)) or node in SUPPLY_OUTPUTS]
    held_nodes += [f"v({node})={vctrl:.6f}" for node in ("vcp", "vctrl", "xlpf.zero")]
    lines = [
        "vvdd33 vdd33 0 {vdd33}",
        "vvdd vdd 0 {vdd}",
        "xbandgap vdd33 0 vdd vbg bandgap",
        "xbias vdd33 0 vbg vdd icp_ref vb_cml vb_vco vpark bias",
        "xldo vdd33 0 vbg vdd vreg ldo",
        "xoscillator vreg 0 0 rppd w=1u l=1.8u ; the oscillator's 5 mA",
        "xvaractor vreg 0 vreg vreg vctrl vco_varactor",
        "* the reference rests at its mean before its first edge, so that refbuf's coupling",
        "* capacitor starts at its periodic charge",
        f"vsource_ref source_ref 0 pwl({square(FIRST_EDGE, [0.0] * cycles, REF_EDGE, rest=REF_HIGH / 2)})",
        f"rsource_ref source_ref pad_ref {SOURCE_OHM}",
        f"cpad_ref pad_ref 0 {PAD:g}",
        "xrefbuf vdd 0 pad_ref ref refbuf",
        "xrefdiv4 vdd 0 ref clk80 div4",
        f"vsource_fb source_fb 0 pwl({square(FIRST_EDGE, offsets, FB_EDGE)})",
        f"rsource_fb source_fb fb {SOURCE_OHM}",
        "xfbdiv4 vdd 0 fb fb_div4 div4",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        f"vsource_en source_en 0 {enable}",
        f"rsource_en source_en en {EN_SOURCE:g}",
        "vhold hold 0 0",
        f"vb2 b2 0 {b2:g}",
        f"vb3 b3 0 {b3:g}",
        "xcp vdd 0 up upb dn dnb icp_ref vpark hold en b2 b3 vcp cp",
        "xlpf vcp vctrl 0 lpf",
        "cw_ref ref 0 5f ; refbuf to pfd and div4",
        "cw_fb fb 0 5f ; divider to pfd and div4, about 60 um",
        "cw_up up 0 2f ; pfd to pump, as in the loop",
        "cw_upb upb 0 2f ; pfd to pump, as in the loop",
        "cw_dn dn 0 2f ; pfd to pump, as in the loop",
        "cw_dnb dnb 0 2f ; pfd to pump, as in the loop",
        "cw_icp_ref icp_ref 0 10f ; bias to the pump mirror, about 150 um",
        "cw_vbg vbg 0 10f ; bandgap to regulator and bias, about 150 um",
        "cw_vcp vcp 0 15f ; pump to filter, about 200 um",
        "cw_vctrl vctrl 0 15f ; filter to varactor, about 200 um",
        "cclk80 clk80 0 5f ; logic clock input",
        "cfb_div4 fb_div4 0 5f ; logic counter input",
        "\n".join(".ic " + " ".join(held_nodes[k:k + 6]) for k in range(0, len(held_nodes), 6)),
    ]
    vectors = ["v(ref)", "v(fb)", "v(en)", "v(vcp)", "v(vctrl)"]
    if held:
        lines += ["rmeter vcp meter 1", f"vmeter meter 0 {vctrl:.6f}"]
        vectors.append("i(vmeter)")
    lines.append(spice.control(f"tran {STEP:g} {stop:g} 0 {STEP:g}", vectors))
    return "\n".join(lines)


def need(wave, names):
    """The named vectors of a wrdata read; a missing one is a failed run."""
    missing = [name for name in names if name not in wave]
    if missing:
        raise spice.BenchError(f"vectors missing from the run: {', '.join(missing)}")
    return [wave[name] for name in names]


def detector_edges(wave, vdd, cycles):
    """Reference and feedback edges at the pfd, one for each of `cycles` source edges
    (the first may be missing: refbuf's output can start high)."""
    t, ref, fb = need(wave, ["time", "v(ref)", "v(fb)"])
    sources = FIRST_EDGE + PERIOD * np.arange(cycles)
    ref_edges = cp_bench.following(sources, edges.crossings(t, ref, vdd / 2), PERIOD / 2)
    fb_edges = cp_bench.following(sources - PERIOD / 4, edges.crossings(t, fb, vdd / 2), PERIOD / 2)
    if not (np.all(np.isfinite(ref_edges[1:])) and np.all(np.isfinite(fb_edges[1:]))):
        raise spice.BenchError(f"detector edges missing: {int(np.isfinite(ref_edges).sum())} reference, "
                               f"{int(np.isfinite(fb_edges).sum())} feedback of {cycles}")
    return ref_edges, fb_edges


def search_offsets(center):
    """Source offsets a cycle for the search run, and the (first, end) cycles read at each offset."""
    offsets, windows = [], []
    for step, cycles in zip((center, center + SEARCH_STEP), SEARCH_CYCLES):
        offsets += [step] * cycles
        windows.append((len(offsets) - SEARCH_READ, len(offsets)))
    return offsets + [offsets[-1]], windows


def enable_time():
    """The pump's enable edge: half a period before reference edge DISABLED_CYCLES."""
    return FIRST_EDGE + (DISABLED_CYCLES - 0.5) * PERIOD


def search_readings(wave, vdd, offsets, windows):
    """Detector offset (t_fb - t_ref), source offset and net charge into vcp a cycle,
    each averaged over the cycles of each window. A cycle runs from half a period
    before its reference source edge to half a period after."""
    ref, fb = detector_edges(wave, vdd, len(offsets))
    t, meter = need(wave, ["time", "i(vmeter)"])
    bounds = FIRST_EDGE + PERIOD * (np.arange(len(offsets)) - 0.5)
    charge = cp_bench.cycle_charges(t, meter, bounds[1:])
    at_detector, at_source, measured = [], [], []
    for first, end in windows:
        if first < 1 or end > len(offsets) - 1:
            raise ValueError(f"window {first} to {end} is outside cycles 1 to {len(offsets) - 1}")
        at_detector.append(np.mean(fb[first:end] - ref[first:end]))
        at_source.append(np.mean(offsets[first:end]))
        measured.append(np.mean(charge[first - 1:end - 1]))
    return np.array(at_detector), np.array(at_source), np.array(measured)


def search(corner, supply, code, vctrl, center, name):
    """Offset at the detector of zero net charge a cycle with vcp held at vctrl, the source
    offset that gives it, the charge slope (A) and the detector offsets read. supply: the
    held starts of spice.start_holds, tried in turn."""
    offsets, windows = search_offsets(center)
    def build(start):
        return corner.deck(f"spur offset search from {center * 1e12:.1f} ps",
                           deck_body(corner, code, vctrl, offsets, True, enable_time(), start))
    wave = spice.read_wrdata(spice.run_started(corner, name, build, supply) / "out.txt")
    try:
        at_detector, at_source, measured = search_readings(wave, corner.vdd, offsets, windows)
        zero, slope = spur.zero_charge_offset(at_detector, measured)
    except ValueError as exc:
        raise spice.BenchError(f"{name}: {exc}") from exc
    delay = at_detector[-1] - at_source[-1]
    return zero, zero - delay, slope, at_detector


def delay_deck(corner, cycles):
    """The reference path and the feedback source into the pfd, without bias and pump."""
    return "\n".join([
        "vvdd vdd 0 {vdd}",
        f"vsource_ref source_ref 0 pwl({square(FIRST_EDGE, [0.0] * cycles, REF_EDGE, rest=REF_HIGH / 2)})",
        f"rsource_ref source_ref pad_ref {SOURCE_OHM}",
        f"cpad_ref pad_ref 0 {PAD:g}",
        "xrefbuf vdd 0 pad_ref ref refbuf",
        "xrefdiv4 vdd 0 ref clk80 div4",
        f"vsource_fb source_fb 0 pwl({square(FIRST_EDGE, [0.0] * cycles, FB_EDGE)})",
        f"rsource_fb source_fb fb {SOURCE_OHM}",
        "xfbdiv4 vdd 0 fb fb_div4 div4",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "cw_ref ref 0 5f ; refbuf to pfd and div4",
        "cw_fb fb 0 5f ; divider to pfd and div4, about 60 um",
        "cclk80 clk80 0 5f ; logic clock input",
        "cfb_div4 fb_div4 0 5f ; logic counter input",
        spice.control(f"tran {STEP:g} {FIRST_EDGE + (cycles - 0.5) * PERIOD:g} 0 {STEP:g}", ["v(ref)", "v(fb)"]),
    ])


def first_offset(corner):
    """Source offset that brings the feedback edge to the reference edge at the pfd,
    from the last DELAY_READ cycles of a short run with equal sources."""
    text = corner.deck("spur reference path delay", delay_deck(corner, DELAY_CYCLES))
    wave = spice.read_wrdata(corner.run("delay", text) / "out.txt")
    ref, fb = detector_edges(wave, corner.vdd, DELAY_CYCLES)
    read = slice(DELAY_CYCLES - DELAY_READ, DELAY_CYCLES)
    return float(np.mean(ref[read] - fb[read]))


def zero_offset(corner, supply, code, vctrl):
    """The search from first_offset, run again from its own answer when that lies
    beyond its reach."""
    center = first_offset(corner)
    for run in range(SEARCH_RUNS):
        zero, source, slope, tried = search(corner, supply, code, vctrl, center, f"search_{run + 1}")
        if min(tried) - SEARCH_REACH <= zero <= max(tried) + SEARCH_REACH:
            return zero, source, slope
        center = source
    raise spice.BenchError(f"offset search: zero at {zero * 1e12:.1f} ps, outside the offsets tried after "
                           f"{SEARCH_RUNS} runs")


def offset_correction(drift, slope, capacitance=FILTER_C):
    """The offset error (s) that leaves a net charge a cycle of capacitance x drift (V a
    cycle) at a charge gain of slope (A: charge a cycle per second of offset)."""
    if not np.isfinite(drift) or not np.isfinite(slope) or slope == 0:
        raise ValueError(f"drift {drift} V and charge gain {slope} A give no offset")
    return capacitance * drift / slope


def ripple_readings(wave, vdd, cycles):
    """vctrl's drift a cycle, its ripple at f_ref and 2 f_ref, at f_ref / 4 and f_ref / 2,
    its mean and the detector offset over the last MEASURED_CYCLES of a free run of
    `cycles`, after checking the enable edge. The div4 on the reference loads alternate
    edges apart, which puts ripple below f_ref."""
    ref, fb = detector_edges(wave, vdd, cycles)
    t, en, vctrl = need(wave, ["time", "v(en)", "v(vctrl)"])
    enabled = edges.crossings(t, en, vdd / 2)
    if enabled.size != 1 or not ref[DISABLED_CYCLES - 1] < enabled[0] < ref[DISABLED_CYCLES]:
        raise spice.BenchError(f"pump enable edges {enabled} not between reference edges "
                               f"{DISABLED_CYCLES - 1} and {DISABLED_CYCLES}")
    first = cycles - 1 - MEASURED_CYCLES
    if first < DISABLED_CYCLES + 1:
        raise ValueError(f"{cycles} cycles leave no settling before the {MEASURED_CYCLES} read")
    begin = FIRST_EDGE + (first - 0.5) * PERIOD
    means = spur.cycle_means(t, vctrl, begin, PERIOD, MEASURED_CYCLES)
    amplitudes = spur.harmonics(t, vctrl, begin, PERIOD, MEASURED_CYCLES, count=2)
    below = spur.harmonics(t, vctrl, begin, 4 * PERIOD, MEASURED_CYCLES // 4, count=2)
    offset = np.mean(fb[first:first + MEASURED_CYCLES] - ref[first:first + MEASURED_CYCLES])
    return spur.drift_per_cycle(means), amplitudes, below, float(np.mean(means)), float(offset)


def ripple(corner, supply, code, vctrl, source_offset, name="ripple"):
    """The free filter at the source offset: ripple_readings of its run."""
    cycles = DISABLED_CYCLES + SETTLE_CYCLES + MEASURED_CYCLES + 1
    def build(start):
        return corner.deck("spur ripple, filter free",
                           deck_body(corner, code, vctrl, [source_offset] * cycles, False, enable_time(), start))
    wave = spice.read_wrdata(spice.run_started(corner, name, build, supply) / "out.txt")
    try:
        return ripple_readings(wave, corner.vdd, cycles)
    except ValueError as exc:
        raise spice.BenchError(f"ripple: {exc}") from exc


def first_guess(f_search, target=TARGET, gain=GAIN_GUESS, search_at=0.6):
    """Control voltage for the first pair: the band's search point moved by a typical gain."""
    if not (np.isfinite(f_search) and gain > 0):
        raise ValueError(f"search point {f_search} Hz and gain {gain} give no guess")
    return float(np.clip(search_at + (target - f_search) / gain, CONTROL_RANGE[0], CONTROL_RANGE[1]))


def lock_point(corner):
    """Band, control voltage and KVCO (Hz/V) that hold TARGET at this corner."""
    code, found = vco_bench.nearest_band(lambda k: vco_bench.vco_point(corner, k, 0.6)[0], TARGET)
    guess = first_guess(found[code])
    for _ in range(2):
        lower = float(np.clip(guess - KVCO_SPAN / 2, CONTROL_RANGE[0], CONTROL_RANGE[1] - KVCO_SPAN))
        (f1, v1), (f2, v2) = (vco_bench.vco_point(corner, code, v) for v in (lower, lower + KVCO_SPAN))
        kvco = (f2 - f1) / (v2 - v1)
        if not kvco > 0:
            raise spice.BenchError(f"band {code}: tuning gain {kvco / 1e6:.1f} MHz/V is not positive")
        vctrl = v1 + (TARGET - f1) / kvco
        if not CONTROL_RANGE[0] <= vctrl <= CONTROL_RANGE[1]:
            raise spice.BenchError(f"band {code} holds {TARGET / 1e9:.2f} GHz at {vctrl:.3f} V, "
                                   f"outside the control range")
        if abs(vctrl - (v1 + v2) / 2) <= KVCO_SPAN / 2:
            return code, vctrl, kvco
        guess = vctrl
    return code, vctrl, kvco


def main():
    started = time.time()
    corner = spice.Corner()
    supply, _ = spice.supply_state(corner)
    supply = spice.start_holds(supply, [corner.netlist.read_text()])
    vco_bench.PINS.update(vco_bench.start_pins(corner))
    code, vctrl, kvco = lock_point(corner)
    zero, source_offset, slope = zero_offset(corner, supply, code, vctrl)
    drift, (a1, a2), (quarter, half), level, offset = ripple(corner, supply, code, vctrl, source_offset)
    if abs(drift) > DRIFT_MAX:
        # the search's zero is a fit over two offsets; where the drift shows a net charge left,
        # move the offset by that charge over the charge gain and read the ripple once more
        step = -offset_correction(drift, slope)
        print(f"# vctrl drifts {drift * 1e6:.2f} uV a cycle at {offset * 1e12:.2f} ps: the source offset "
              f"moves by {step * 1e12:.2f} ps and the ripple is read again", flush=True)
        source_offset += step
        drift, (a1, a2), (quarter, half), level, offset = ripple(corner, supply, code, vctrl, source_offset,
                                                                 "ripple_again")
    if abs(drift) > DRIFT_MAX:
        raise spice.BenchError(f"vctrl drifts {drift * 1e6:.2f} uV a cycle at the offset found "
                               f"({offset * 1e12:.2f} ps), more than {DRIFT_MAX * 1e6:g}")
    spice.figure("ref_spur_dbc", spur.spur_dbc(kvco, a1, F_REF))
    spice.figure("ref_spur2_dbc", spur.spur_dbc(kvco, a2, F_REF, harmonic=2))
    spice.figure("ripple_uv", a1 * 1e6)
    spice.figure("ripple2_uv", a2 * 1e6)
    spice.figure("ripple_half_uv", half * 1e6)
    spice.figure("ripple_quarter_uv", quarter * 1e6)
    spice.figure("half_spur_dbc", spur.spur_dbc(kvco, half, F_REF / 2))
    spice.figure("offset_ps", offset * 1e12)
    spice.figure("search_offset_ps", zero * 1e12)
    spice.figure("charge_gain_ua", slope * 1e6)
    spice.figure("drift_uv", drift * 1e6)
    spice.figure("kvco_mhz_v", kvco / 1e6)
    spice.figure("band", code)
    spice.figure("pump_count", pump_bits(code, corner.vdd)[2])
    spice.figure("vctrl_v", level)
    spice.figure("wall_s", time.time() - started)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as exc:
        print(f"spur: {exc}", file=sys.stderr)
        sys.exit(1)
