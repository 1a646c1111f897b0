import csv
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spice
import supply as supply_bench
from measure import _check, bands, edges

CODES = tuple(range(16))
# five points a band: the range's ends for the band edges and overlaps, the middle for the
# search, and the quarter points for KVCO's spread (seven points cost 40% more run time)
CONTROL = (0.3, 0.45, 0.6, 0.75, 0.9)
MIDDLE = CONTROL.index(0.6)
STEP = 2e-12
SETTLE = 0.7e-9
STOP = 1.4e-9
# largest change of frequency between the two halves of the counting window
DRIFT_MAX = 8e6

# band settling: 8 to 7 flips every bit and clears b3, the bank's slowest (design review R19);
# 7 to 8, the other way, settled within 1 ns of it at fast (17.0 against 18.0 ns) and is not run
CHANGES = ((8, 7),)
SETTLE_STEP = 4e-12
SWITCH_AT = 1e-9
# 66 ns: the slowest change settles in 33 ns at slow, then the 20 ns hold (90 ns cost a third more)
SETTLE_STOP = 66e-9
SETTLE_CYCLES = 10
SETTLE_TOLERANCE = 2e6
# the frequency must stay inside the tolerance for this long before the run ends
SETTLE_HOLD = 20e-9
BIT_EDGE = 100e-12

# early offset (design review R25): the sweep counts each point 0.7 to 1.4 ns after the kick,
# while the amplitude, the HBTs' thermal nodes and the varactor taps still move. These codes at
# 0.6 V run on to OFFSET_STOP and are counted again over LATE, on the sweep's own 2 ps grid, so
# that the run's early count is the sweep's. At the whole-loop benches' 4 ps a period near a
# whole number of steps beats with the grid and moved a 7-cycle count by 5 MHz (failure notes)
OFFSET_CODES = (0, 7, 15)
OFFSET_AT = 0.6
LATE = (40e-9, 60e-9)
# a few steps past the late window: the stop cuts the run's last step
OFFSET_STOP = 60.1e-9
# the late window's halves within 0.5 MHz: settled
LATE_DRIFT_MAX = 0.5e6
# both windows' steps equal within this share
GRID_SLACK = 0.01


def supply():
    """Bandgap, bias and regulator from the pins, with the pump's reference diode on icp_ref."""
    return """
vvdd33 vdd33 0 {vdd33}
vvdd vdd 0 {vdd}
xbandgap vdd33 0 vdd vbg bandgap
xbias vdd33 0 vbg vdd icp_ref vb_cml vb_vco vpark bias
xldo vdd33 0 vbg vdd vreg ldo
xpumpref icp_ref icp_ref vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
"""


def loads():
    """Output buffer into 100 fF a side; divider buffer into the first CML cell's clock input.

    The clock input is the cell's four clock pairs (tails of 2, 2, 1 and 1 units) lumped into
    one pair of four emitters on a 6-unit tail. Their collectors sit where the cell's latch
    emitters hold them, half a swing and two vbe below vdd33, from two diodes: at vdd33 they
    would sit in avalanche, and a follower there made the operating point fragile."""
    return """
xoutbuf vdd33 0 tankp tankn outp outn vb_cml outbuf
cloadp outp 0 100f
cloadn outn 0 100f
xdivbuf vdd33 0 tankp tankn ckp ckn vb_cml divbuf
xclockp clocksense ckp clocktail 0 npn13G2 Nx=4
xclockn clocksense ckn clocktail 0 npn13G2 Nx=4
xclockdrop vdd33 clocktop 0 rppd w=10u l=5u
xclocklevel1 clocktop clocktop clockmiddle 0 npn13G2 Nx=4
xclocklevel2 clockmiddle clockmiddle clocksense 0 npn13G2 Nx=4
xclocktail clocktail vb_cml clockemit 0 npn13G2 Nx=6
xclockemit clockemit 0 0 rppd w=6u l=2u
cw_ckp ckp 0 20f ; divider input route
cw_ckn ckn 0 20f ; divider input route
"""


def control_source(vctrl):
    """The loop filter's last section: 4 kohm and 0.5 pF ahead of the varactor."""
    return f"""
vcontrol control 0 {vctrl}
xrfilter control vctrl 0 rppd w=1u l=15.3u
xcfilter vctrl 0 cap_cmim w=18.2u l=18.2u
"""


# nodes held for the operating point and released at the first time point: the loaded
# bias loops do not converge from ngspice's own guess. vbg and the bias amplifiers' outputs
# are held, at the supply's operating point under this deck's load currents. Holding
# vb_cml and vb_vco themselves drives their amplifiers to a rail, and at slow vb_cml then
# fell 0.1 V and vb_vco 12 mV within one run
HELD = ("vbg", "xbias.ga", "xbias.gb")
PINS = {}


def load_deck(unloaded):
    """The vco, its loads and its control filter, fed from ideal sources at the supply's
    unloaded outputs: a preparation run that measures the currents drawn from them."""
    sources = "\n".join(f"vsource_{node} {node} 0 {unloaded[node]:.6f}" for node in ("vreg", "vb_cml", "vb_vco"))
    measure = "\n".join(f"echo {node} $&i(vsource_{node}) >> loads.txt" for node in ("vreg", "vb_cml", "vb_vco"))
    return "\n".join([
        "vvdd33 vdd33 0 {vdd33}", "vvdd vdd 0 {vdd}", sources, control_source(0.6), bits(8),
        "xvco vreg 0 vctrl b0 b1 b2 b3 vb_vco tankp tankn vco", loads(),
        ".control", "op", measure, ".endc"])


def start_pins(corner):
    """Values of the HELD nodes at the supply's operating point under this deck's loads."""
    unloaded, _ = spice.supply_state(corner)
    folder = corner.run("supply_loads", corner.deck("vco bench: supply loads", load_deck(unloaded), parents=["vco"]))
    drawn = {}
    path = folder / "loads.txt"
    if not path.is_file():
        raise spice.BenchError(f"{path} was not written")
    for line in path.read_text().splitlines():
        node, value = line.split()
        drawn[node] = -float(value)
    if set(drawn) != {"vreg", "vb_cml", "vb_vco"} or not all(np.isfinite(list(drawn.values()))):
        raise spice.BenchError(f"supply loads: {drawn}")
    loaded, _ = spice.supply_state(corner, drawn)
    missing = [node for node in HELD if node not in loaded]
    if missing:
        raise spice.BenchError(f"supply operating point has no {', '.join(missing)}")
    return {node: loaded[node] for node in HELD}


def bits(code):
    return "\n".join(f"vb{k} b{k} 0 {{{'vdd' if (code >> k) & 1 else 0}}}" for k in range(4))


def deck(corner, code, controls, vectors=("v(tankp)", "v(tankn)", "v(vctrl)")):
    """One band: a transient at each control voltage, each from its own operating point.

    The tank starts from a 40 ps current pulse of 2 mA, and the source is open afterwards.
    An initial condition on an inner node leaves a bias offset that lasts for tens of
    nanoseconds; the pulse does not."""
    # reset before each point: without it a second transient in the same run starts from a
    # stale operating point and reads tens of MHz off
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for vctrl in controls:
        lines += ["reset",
                  f"alter vcontrol dc = {vctrl}",
                  f"tran {STEP} {STOP} 0 {STEP}",
                  f"wrdata point_{vctrl:.3f}.txt " + " ".join(vectors),
                  "destroy all"]
    lines.append(".endc")
    body = "\n".join([
        supply(),
        control_source(controls[0]),
        bits(code),
        "xvco vreg 0 vctrl b0 b1 b2 b3 vb_vco tankp tankn vco",
        loads(),
        "ikick tankp tankn pwl(0 0 5p 2m 45p 2m 50p 0)",
        ".ic " + " ".join(f"v({name})={value:.6f}" for name, value in PINS.items()) if PINS else "",
        ".option klu",
        "\n".join(lines),
    ])
    return corner.deck(f"vco band {code}", body, parents=["vco"])


def switched_bits(start, end, vdd):
    """Bit sources from the logic: start code, then end code from SWITCH_AT with real edges
    behind 1 kohm."""
    lines = []
    for k in range(4):
        before = vdd if (start >> k) & 1 else 0.0
        after = vdd if (end >> k) & 1 else 0.0
        lines += [f"vb{k} bit{k} 0 pwl(0 {before:g} {SWITCH_AT:.4e} {before:g} {SWITCH_AT + BIT_EDGE:.4e} {after:g})",
                  f"rb{k} bit{k} b{k} 1k"]
    return "\n".join(lines)


def settle_deck(corner, start, end):
    """The loaded vco at vctrl 0.6 V: code `start` until SWITCH_AT, then `end`. With start
    equal to end it is the reference run on the same grid."""
    body = "\n".join([
        supply(),
        control_source(0.6),
        switched_bits(start, end, corner.vdd),
        "xvco vreg 0 vctrl b0 b1 b2 b3 vb_vco tankp tankn vco",
        loads(),
        "ikick tankp tankn pwl(0 0 5p 2m 45p 2m 50p 0)",
        ".ic " + " ".join(f"v({name})={value:.6f}" for name, value in PINS.items()) if PINS else "",
        ".option klu",
        spice.control(f"tran {SETTLE_STEP} {SETTLE_STOP} 0 {SETTLE_STEP}", ["v(tankp)", "v(tankn)"]),
    ])
    return corner.deck(f"vco band change {start} to {end}", body, parents=["vco"])


def windowed_frequency(t, tank, cycles=SETTLE_CYCLES):
    """(window centres, mean frequency) over consecutive windows of `cycles` tank periods,
    from the rising zero crossings of the differential tank voltage."""
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles = {cycles}: need a whole number of at least 1")
    up = edges.crossings(t, tank, 0.0)
    count = (up.size - 1) // int(cycles)
    if count < 2:
        raise ValueError(f"{up.size} tank edges, too few for two windows of {cycles} cycles")
    bounds = up[:count * int(cycles) + 1:int(cycles)]
    return 0.5 * (bounds[1:] + bounds[:-1]), cycles / np.diff(bounds)


def settle_time(times, freq, reference_times, reference, switch_at, tolerance=SETTLE_TOLERANCE,
                hold=SETTLE_HOLD):
    """Time from switch_at until the frequency last differs from the reference run's by more
    than the tolerance (both Hz, against window centres in s).

    The reference is the same deck held at the final code from the start, so the slow drift
    of the oscillator's own start-up cancels. Raises ValueError on a garbled input, and when
    the difference is still outside the tolerance within `hold` of the run's end."""
    times = np.asarray(times, dtype=float)
    freq = np.asarray(freq, dtype=float)
    reference_times = np.asarray(reference_times, dtype=float)
    reference = np.asarray(reference, dtype=float)
    for name, x, y in (("run", times, freq), ("reference", reference_times, reference)):
        if x.ndim != 1 or x.shape != y.shape or x.size < 2:
            raise ValueError(f"{name}: times and frequencies must be 1-D, equal and at least 2 long")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ValueError(f"{name}: NaN or infinity")
        if np.any(np.diff(x) <= 0):
            raise ValueError(f"{name}: times are not increasing")
    if not tolerance > 0 or not hold >= 0:
        raise ValueError("tolerance must be positive and hold not negative")
    after = (times >= switch_at) & (times >= reference_times[0]) & (times <= reference_times[-1])
    if after.sum() < 2:
        raise ValueError("fewer than two windows after the switch inside the reference run")
    t = times[after]
    difference = freq[after] - np.interp(t, reference_times, reference)
    outside = np.abs(difference) > tolerance
    if not outside.any():
        return 0.0
    last = t[outside][-1]
    if last > t[-1] - hold:
        raise ValueError(f"still {difference[-1] / 1e6:.1f} MHz off the reference at the end of the run")
    return last - switch_at


def band_settling(corner, changes=CHANGES):
    """Settling time in s of each code change, {(start, end): time}."""
    jobs = []
    for start, end in changes:
        jobs.append((f"settle_{start:02d}_{end:02d}", settle_deck(corner, start, end)))
    for end in sorted({end for _, end in changes}):
        jobs.append((f"settle_{end:02d}_{end:02d}", settle_deck(corner, end, end)))
    folders = dict(zip([name for name, _ in jobs], corner.run_many(jobs)))

    def curve(name):
        data = spice.read_wrdata(folders[name] / "out.txt")
        try:
            return windowed_frequency(data["time"], data["v(tankp)"] - data["v(tankn)"])
        except ValueError as exc:
            raise spice.BenchError(f"{name}: {exc}") from exc

    result = {}
    for start, end in changes:
        times, freq = curve(f"settle_{start:02d}_{end:02d}")
        reference_times, reference = curve(f"settle_{end:02d}_{end:02d}")
        try:
            result[(start, end)] = settle_time(times, freq, reference_times, reference, SWITCH_AT)
        except ValueError as exc:
            raise spice.BenchError(f"band change {start} to {end}: {exc}") from exc
    return result


def count(t, tank, control, start, stop, drift_max=DRIFT_MAX):
    """Mean frequency (Hz) of the differential tank voltage over the whole periods between
    start and stop, and the control voltage averaged over the same periods. Raises ValueError
    with fewer than five rising crossings, or when the window's two halves differ by more
    than drift_max."""
    t, tank = _check.paired("time", t, "tank", tank)
    control = _check.series("control", control, t.size)
    if control.size != t.size:
        raise ValueError(f"{t.size} time points, {control.size} control points")
    up = edges.crossings(t, tank, 0.0)
    up = up[(up >= start) & (up <= stop)]
    if up.size < 5:
        raise ValueError(f"{up.size} tank edges from {start * 1e9:g} to {stop * 1e9:g} ns, "
                         "the oscillator is not running")
    middle = up[up.size // 2]
    first = edges.frequency(t, tank, 0.0, up[0], middle)
    second = edges.frequency(t, tank, 0.0, middle, up[-1])
    if abs(second - first) > drift_max:
        raise ValueError(f"frequency still moving by {(second - first) / 1e6:.2f} MHz "
                         f"from {start * 1e9:g} to {stop * 1e9:g} ns")
    window = (t >= up[0]) & (t <= up[-1])
    mean = np.trapezoid(control[window], t[window]) / (t[window][-1] - t[window][0])
    return edges.frequency(t, tank, 0.0, up[0], up[-1]), mean


def frequency(path):
    """Mean frequency of the differential tank voltage over the counting window, in Hz, and
    the control voltage averaged over the same whole periods.

    The varactors rectify part of the swing, so the control node moves by some millivolts
    while the oscillation builds up and settles back through the filter resistor over a few
    nanoseconds; the frequency is referred to the mean control voltage of its own window."""
    data = spice.read_wrdata(path)
    try:
        return count(data["time"], data["v(tankp)"] - data["v(tankn)"], data["v(vctrl)"], SETTLE, STOP)
    except (KeyError, ValueError) as exc:
        raise spice.BenchError(f"{path}: {exc}") from exc


def early_offset(t, tank, control, kvco, at=OFFSET_AT, late=LATE, late_drift=LATE_DRIFT_MAX):
    """Settled less early frequency (Hz) of one run: the tank counted over the sweep's window
    (SETTLE to STOP) and over `late`, each referred from its own window's mean control voltage
    to `at` by kvco (Hz/V). Both counts must stand on one time grid: a step between the first
    and last counted edge of either window that differs from the early window's typical step
    by more than GRID_SLACK raises ValueError, as does a late window whose halves differ by
    more than late_drift."""
    t, tank = _check.paired("time", t, "tank", tank)
    if not (np.isfinite(kvco) and kvco > 0):
        raise ValueError(f"kvco = {kvco!r}: must be positive")
    up = edges.crossings(t, tank, 0.0)
    steps = []
    for start, stop in ((SETTLE, STOP), late):
        inside = up[(up >= start) & (up <= stop)]
        if inside.size < 2:
            raise ValueError(f"{inside.size} tank edges from {start * 1e9:g} to {stop * 1e9:g} ns")
        first = np.searchsorted(t, inside[0]) - 1
        last = np.searchsorted(t, inside[-1])
        steps.append(np.diff(t[first:last + 1]))
    grid = np.median(steps[0])
    if any(np.max(np.abs(step - grid)) > GRID_SLACK * grid for step in steps):
        raise ValueError(f"the counts stand on different time grids: steps {steps[0].min() * 1e12:.3g} to "
                         f"{steps[0].max() * 1e12:.3g} ps early, {steps[1].min() * 1e12:.3g} to "
                         f"{steps[1].max() * 1e12:.3g} ps late")
    early, early_v = count(t, tank, control, SETTLE, STOP)
    settled, settled_v = count(t, tank, control, *late, late_drift)
    return (settled - kvco * (settled_v - at)) - (early - kvco * (early_v - at))


def worst_offset(offsets):
    """The offset of largest magnitude, with its sign, from {code: offset}."""
    values = np.array(list(offsets.values()), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"offsets {offsets!r}: need at least one, all finite")
    return float(values[np.argmax(np.abs(values))])


def offset_by_code(offsets, codes=CODES):
    """The offsets {code: offset} over every code: linear between the measured codes, held
    beyond them."""
    measured = sorted(offsets)
    values = np.array([offsets[code] for code in measured], dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError(f"offsets {offsets!r}: need two codes or more, all finite")
    return np.interp(np.asarray(codes, dtype=float), measured, values)


def offset_deck(corner, code):
    """The sweep's deck at OFFSET_AT alone, run on to OFFSET_STOP."""
    text = deck(corner, code, (OFFSET_AT,))
    short = f"tran {STEP} {STOP} 0 {STEP}"
    if short not in text:
        raise spice.BenchError("vco band deck: no transient line to run on")
    return text.replace(short, f"tran {STEP} {OFFSET_STOP} 0 {STEP}")


def offset_jobs(corner, codes=OFFSET_CODES):
    return [(f"offset_{code:02d}", offset_deck(corner, code)) for code in codes]


def early_offsets(folders, freq, codes=OFFSET_CODES):
    """Each offset code's settled less early frequency (Hz) at OFFSET_AT, {code: offset}, from
    its long run in folders; freq is the sweep's table (GHz), whose slope over the points
    either side of 0.6 V refers each count to OFFSET_AT."""
    result = {}
    for code in codes:
        path = folders[f"offset_{code:02d}"] / f"point_{OFFSET_AT:.3f}.txt"
        data = spice.read_wrdata(path)
        kvco = 1e9 * (freq[code][MIDDLE + 1] - freq[code][MIDDLE - 1]) / (CONTROL[MIDDLE + 1] - CONTROL[MIDDLE - 1])
        try:
            result[code] = early_offset(data["time"], data["v(tankp)"] - data["v(tankn)"], data["v(vctrl)"], kvco)
        except (KeyError, ValueError) as exc:
            raise spice.BenchError(f"{path}: {exc}") from exc
    return result


def print_offsets(offsets):
    """Each code's early offset and the largest, with its sign, in MHz."""
    for code, value in offsets.items():
        spice.figure(f"early_offset_mhz_k{code}", value / 1e6)
    spice.figure("early_offset_mhz", worst_offset(offsets) / 1e6)


def refer(measured, controls):
    """Frequencies at the nominal control points from (mean control, frequency) pairs,
    linear between the two nearest measured points."""
    volts = np.array([v for v, _ in measured])
    freq = np.array([f for _, f in measured])
    order = np.argsort(volts)
    volts, freq = volts[order], freq[order]
    result = []
    for vctrl in controls:
        k = int(np.clip(np.searchsorted(volts, vctrl), 1, len(volts) - 1))
        slope = (freq[k] - freq[k - 1]) / (volts[k] - volts[k - 1])
        result.append(freq[k - 1] + slope * (vctrl - volts[k - 1]))
    return np.array(result)


def sweep(corner, codes=CODES, controls=CONTROL, first=()):
    """Frequencies in GHz, [code][control], one ngspice job a band, and the folders of the
    jobs `first` by name, which run ahead of the bands in the same pool."""
    jobs = list(first) + [(f"band_{code:02d}", deck(corner, code, controls)) for code in codes]
    folders = dict(zip([name for name, _ in jobs], corner.run_many(jobs)))
    table = []
    for code in codes:
        measured = []
        for vctrl in controls:
            f, control = frequency(folders[f"band_{code:02d}"] / f"point_{vctrl:.3f}.txt")
            measured.append((control, f / 1e9))
        table.append(refer(measured, controls))
    return np.array(table), {name: folders[name] for name, _ in first}


def vco_point(corner, code, vctrl):
    """Frequency in Hz of the loaded VCO at one band and control voltage, and the mean
    control voltage that it belongs to."""
    folder = corner.run(f"point_{code:02d}_{vctrl:.3f}", deck(corner, code, (vctrl,)))
    return frequency(folder / f"point_{vctrl:.3f}.txt")


def nearest_band(frequency_at, target):
    """Band for target as the logic picks it: a binary search over the codes (frequency falls
    with the code), then the nearer of the two codes around the target. frequency_at(code)
    gives a band's frequency (Hz) at the search's control voltage. Returns the code and every
    frequency measured, by code."""
    low, high = 0, 15
    found = {}
    while high - low > 1:
        middle = (low + high) // 2
        found[middle] = frequency_at(middle)
        if found[middle] > target:
            low = middle
        else:
            high = middle
    for code in (low, high):
        if code not in found:
            found[code] = frequency_at(code)
    return min((low, high), key=lambda k: abs(found[k] - target)), found


def tune(freq, target_ghz, controls=CONTROL):
    """Band and control voltage that put the VCO at target_ghz, from a sweep's table.

    The band is the one whose middle point lies nearest the target; the control voltage
    is interpolated on that band's curve and held inside the control range."""
    freq = np.asarray(freq)
    code = int(np.argmin(np.abs(freq[:, MIDDLE] - target_ghz)))
    curve = freq[code]
    order = np.argsort(curve)
    vctrl = float(np.interp(target_ghz, curve[order], np.asarray(controls)[order]))
    return code, vctrl


def write_table(path, freq):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl_v", "freq_ghz"])
        for code in CODES:
            for k, vctrl in enumerate(CONTROL):
                writer.writerow([code, f"{vctrl:.2f}", f"{freq[code][k]:.6f}"])


def main():
    """The rows' figures from the sweep: 16 bands at five control points each, counted over
    the sweep's early window. The early offsets, the band settling and the varactor taps are
    not run here: the model bench runs them for its own fit and prints their figures."""
    corner = spice.Corner()
    PINS.update(start_pins(corner))
    freq, _ = sweep(corner)
    table = bands.band_table(freq, CONTROL)
    write_table(corner.dir / "vco_table.csv", freq)
    kvco = table["kvco"] * 1e3
    spice.figure("f_min_ghz", table["f_min"])
    spice.figure("f_max_ghz", table["f_max"])
    spice.figure("overlap_min_pct", table["overlap_min_pct"])
    spice.figure("kvco_ratio", table["kvco_ratio"])
    spice.figure("kvco_min_mhz_v", kvco.min())
    spice.figure("kvco_max_mhz_v", kvco.max())
    for code in CODES:
        spice.figure(f"span_mhz_k{code}", table["span"][code] * 1e3)
    for code in CODES[:-1]:
        spice.figure(f"step_mhz_k{code}", table["step"][code] * 1e3)
    for code in CODES:
        middle = (freq[code][MIDDLE + 1] - freq[code][MIDDLE - 1]) / (CONTROL[MIDDLE + 1] - CONTROL[MIDDLE - 1])
        spice.figure(f"kvco_mhz_v_k{code}", middle * 1e3)


# varactor taps from a discharged start: the regulator and bias enabled as in the supply
# bench; a tap has settled once it stays within TAP_TOLERANCE of its value at TAP_STOP
TAPS = ("bias1", "bias2", "bias3")
TAP_TOLERANCE = 3e-3
TAP_STOP = 10e-6


def tap_settling(corner):
    """Time in s from the enable edge until every varactor tap stays within TAP_TOLERANCE
    of its final value, and each tap's own time, {tap: s}.

    The varactor cell sits on its coil at vctrl 0.6 V, fed by the regulator that the supply
    bench starts from zero with its own loads."""
    circuit = supply_bench.CIRCUIT % {"ramp": supply_bench.RAMP, "en_at": supply_bench.EN_AT,
                                      "en_rise": supply_bench.EN_AT + 100e-12, "ripple_v": 0.0,
                                      "ripple_hz": supply_bench.RIPPLE_HZ, "ripple_at": TAP_STOP}
    inner = [f"v(xvaractor.{tap})=0" for tap in TAPS]
    body = "\n".join([
        circuit,
        control_source(0.6),
        "xcoil tankp tankn vreg coil",
        "xvaractor vreg 0 tankp tankn vctrl vco_varactor",
        supply_bench.cold_start(),
        ".ic " + " ".join(inner),
        spice.control(f"tran 0.5n {TAP_STOP:g} uic", ["v(vreg)"] + [f"v(xvaractor.{tap})" for tap in TAPS]),
    ])
    folder = corner.run("taps", corner.deck("vco varactor taps from a discharged start", body))
    data = spice.read_wrdata(folder / "out.txt")
    times = {}
    for tap in TAPS:
        wave = data[f"v(xvaractor.{tap})"]
        try:
            times[tap] = supply_bench.settle_time(data["time"], wave, supply_bench.EN_AT,
                                                  tol=TAP_TOLERANCE / wave[-1])
        except ValueError as exc:
            raise spice.BenchError(f"tap {tap}: {exc}") from exc
    return max(times.values()), times


def print_settling(settling):
    """Each code change's settling time and the worst of them, in ns."""
    for (start, end), seconds in settling.items():
        spice.figure(f"band_settle_ns_{start}_{end}", seconds * 1e9)
    spice.figure("band_settle_ns", max(settling.values()) * 1e9)


if __name__ == "__main__":
    main()
