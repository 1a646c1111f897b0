"""VCO phase noise at 9.92 GHz at one corner: an estimate from the impulse sensitivity
function and .noise, not a periodic noise analysis (ngspice has none).

The loaded VCO (bandgap, bias, ldo, vco, outbuf and divbuf with the first CML cell's
clock input) is set to 9.92 GHz by a few short runs. One transient then carries small
differential charge kicks into the tank at phases spread over the cycle, each phase once
with the full charge and once with half of it, followed by small current steps into the
nodes whose low-frequency noise moves the frequency (vreg, the core's base bias, the tail
base, the varactor taps). A second transient, the same deck with every kick and step at
zero, runs on the same time grid, so the delay of each zero crossing behind it is the
phase that the kicks left and the frequency that the steps pushed.

Noise near the carrier: the tank is frozen at 128 points of the cycle, pinned by stiff
sources at its instantaneous voltages, with the bases and varactor gates fed their
instantaneous voltages through 100 H chokes and the coil behind a dc block, and .noise at
the carrier gives each device's share of the differential short-circuit current (the
noise modulating function). Each share is weighted by Gamma^2 over the cycle (Hajimiri's
formula, summed for cyclostationary sources). Noise near dc: .noise at the cycle's mean
bias gives the frequency deviation density of the vco's own devices through the measured
pushing gains (narrowband FM), so that each device's paths add coherently; the supply
blocks' output noise (vreg, vb_vco), from their own .noise under the vco's load currents,
enters through the .ac transfer of the same sum. In these frozen decks ideal sources
stand for the supply outputs: with the supply blocks in them the bandgap's operating
point does not converge at every corner. Sources are grouped by block. Ideal sources,
chokes, dc blocks and the behavioural sum appear only in these analysis decks.

Left out: flicker noise of the core pair converted through Gamma's dc part, and noise
near twice the carrier, which the single .noise frequency treats as white.
"""

import math
import pathlib
import sys
import time
from typing import NamedTuple

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import outbuf  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
from measure import isf  # noqa: E402

NOTE = "vco_pn: estimates from the impulse sensitivity function and .noise, not a periodic noise analysis"
TARGET = 9.92e9
TOLERANCE = 5e6
GAIN_GUESS = 280e6
OFFSETS = (1e5, 1e6, 1e7)
STEP = 2e-12

# kicks: 16 phases, each with the full and then the half charge, 10 cycles apart
PHASES = 16
KICK_START = 3e-9
KICK_CYCLES = 10
KICK_CHARGE = 5e-15
KICK_RISE = 2e-12
KICK_FLAT = 4e-12
SETTLE_CYCLES = 5
SPAN_CYCLES = 4
HARMONICS = 4
# half the charge must give half the shift within this share
LINEARITY = 0.1

# current steps after the kicks, one node at a time, each held to the end
PUSH_GAP = 3e-9
PUSH_RAMP = 0.5e-9
PUSH_TAIL = 4e-9
PUSHES = (("vreg", "vreg", 300e-6),
          ("vbase", "xvco.xcore.vbase", 20e-6),
          ("tailbase", "xvco.xcore.tailbase", 50e-6),
          ("bias1", "xvco.xvaractor.bias1", 30e-6),
          ("bias2", "xvco.xvaractor.bias2", 30e-6),
          ("bias3", "xvco.xvaractor.bias3", 30e-6))
SLICES = (1, 2, 3)

# frozen cycle for .noise
# the pair switches in a few ps about each crossing: points 0.8 ps apart resolve it
POINTS = 128
CHOKE = 100
BLOCK = 10e-12
SUPPLIED = ("vreg", "vb_vco", "vb_cml")
# supply outputs whose noise moves the frequency, and the source that each is counted as;
# vb_cml only biases the buffers
TRANSFERS = {"vreg": "regulator", "vb_vco": "bias"}
FEEDS = ("xcore.basep", "xcore.basen") + tuple(
    f"xvaractor.xslice{k}.gate{side}" for k in SLICES for side in "pn")

SOURCES = ("coil", "core", "base", "tail", "varactor", "bank", "loads", "regulator", "bias", "control")


class PhaseNoise(NamedTuple):
    """offsets in Hz; total and each source's L in dBc/Hz at those offsets (estimates)."""
    offsets: np.ndarray
    total: np.ndarray
    by_source: dict


def vco_phase_noise(corner):
    """Estimated L(f) of the loaded VCO at 9.92 GHz at this corner, from the impulse
    sensitivity function and .noise (not a periodic noise analysis): (offsets in Hz,
    total L in dBc/Hz, {source: L in dBc/Hz})."""
    return estimate(corner)["noise"]


def estimate(corner):
    """Every figure of the estimate, as a dict; "noise" holds the PhaseNoise."""
    vco.PINS.update(vco.start_pins(corner))
    code, vctrl, frequency = tune(corner)
    kicked = kicks_and_pushes(corner, code, vctrl, frequency)
    frozen = frozen_noise(corner, code, vctrl, kicked)
    offsets = np.array(OFFSETS)
    linear = combine(kicked["gamma_points"] / kicked["q_max"], frozen["carrier"], frozen["baseband"], offsets)
    total = sum(linear.values())
    by_source = {source: isf.dbc(value) for source, value in linear.items() if np.all(value > 0)}
    middle = OFFSETS.index(1e6)
    return dict(kicked, code=code, vctrl=vctrl, frequency=frequency,
                noise=PhaseNoise(offsets, isf.dbc(total), by_source),
                shares={source: 100 * value[middle] / total[middle] for source, value in linear.items()})


def combine(sensitivity, carrier, baseband, offsets):
    """Linear L of each source at the offsets (Hz).

    sensitivity: Gamma / q_max (1/C) at the frozen points; carrier: {source: differential
    current density (A^2/Hz) at the same points}; baseband: {source: frequency deviation
    density (Hz^2/Hz) at the offsets}. A source missing from both raises."""
    linear = {}
    for source in SOURCES:
        if source not in carrier and source not in baseband:
            raise spice.BenchError(f"no noise from {source}")
        value = np.zeros(len(offsets))
        if source in carrier:
            value = value + isf.cyclostationary(sensitivity, carrier[source], 1.0, offsets)
        if source in baseband:
            value = value + isf.fm_noise(baseband[source], offsets)
        linear[source] = value
    unknown = (set(carrier) | set(baseband)) - set(SOURCES)
    if unknown:
        raise spice.BenchError(f"noise from unknown sources {sorted(unknown)}")
    return linear


def tune(corner):
    """Band, control voltage and frequency (Hz) within TOLERANCE of the target."""
    code, frequency = outbuf.band_for(corner, TARGET)
    points = [(0.6, frequency)]
    vctrl = float(np.clip(0.6 + (TARGET - frequency) / GAIN_GUESS, 0.3, 0.9))
    for _ in range(4):
        vctrl = round(vctrl, 4)
        frequency, _ = vco.vco_point(corner, code, vctrl)
        points.append((vctrl, frequency))
        if abs(frequency - TARGET) < TOLERANCE:
            return code, vctrl, frequency
        (v1, f1), (v2, f2) = points[-2], points[-1]
        gain = (f2 - f1) / (v2 - v1) if v2 != v1 and f2 != f1 else GAIN_GUESS
        vctrl = float(np.clip(v2 + (TARGET - f2) / gain, 0.3, 0.9))
    raise spice.BenchError(f"band {code}: {frequency / 1e9:.4f} GHz at {vctrl:.3f} V, not within "
                           f"{TOLERANCE / 1e6:g} MHz of {TARGET / 1e9:g} GHz")


def kick_times(period):
    """(centre of each kick's charge, its charge), on the time grid."""
    centres, charges = [], []
    for k in range(2 * PHASES):
        phase = k // 2
        t = KICK_START + k * KICK_CYCLES * period + phase * period / PHASES
        centres.append(round(t / STEP) * STEP)
        charges.append(KICK_CHARGE if k % 2 == 0 else KICK_CHARGE / 2)
    return np.array(centres), np.array(charges)


def kick_source(centres, charges, scale):
    """Current into tankp, out of tankn: a trapezoid of KICK_RISE edges and KICK_FLAT top
    around each centre."""
    points = ["0 0"]
    for centre, charge in zip(centres, charges):
        amplitude = scale * charge / (KICK_RISE + KICK_FLAT)
        start = centre - KICK_RISE - KICK_FLAT / 2
        for t, value in ((start, 0), (start + KICK_RISE, amplitude),
                         (start + KICK_RISE + KICK_FLAT, amplitude), (start + 2 * KICK_RISE + KICK_FLAT, 0)):
            points.append(f"{t:.6e} {value:.6e}")
    return "ikickcharge tankn tankp pwl(" + " ".join(points) + ")"


def push_sources(start, scale):
    lines = []
    for k, (name, node, amps) in enumerate(PUSHES):
        begin = start + k * PUSH_GAP
        lines.append(f"ipush{name} 0 {node} pwl(0 0 {begin:.6e} 0 {begin + PUSH_RAMP:.6e} {scale * amps:.6e})")
    return "\n".join(lines)


def gate(k, side):
    return f"xvco.xvaractor.xslice{k}.gate{side}"


def probes():
    nodes = ["tankp", "tankn", "vreg", "vb_vco", "vb_cml", "xvco.xcore.vbase", "xvco.xcore.tailbase",
             "xvco.xcore.basep", "xvco.xcore.basen", "xvco.xcore.emitter", "xvco.xcore.tailemit1",
             "xvco.xcore.tailemit2"]
    nodes += [f"xvco.xvaractor.bias{k}" for k in SLICES]
    nodes += [gate(k, side) for k in SLICES for side in "pn"]
    return [f"v({node})" for node in nodes]


def kick_deck(corner, code, vctrl, centres, charges, push_start, stop, scale):
    body = "\n".join([
        vco.supply(),
        vco.control_source(vctrl),
        vco.bits(code),
        "xvco vreg 0 vctrl b0 b1 b2 b3 vb_vco tankp tankn vco",
        vco.loads(),
        "ikick tankp tankn pwl(0 0 5p 2m 45p 2m 50p 0)",
        kick_source(centres, charges, scale),
        push_sources(push_start, scale),
        ".ic " + " ".join(f"v({name})={value:.6f}" for name, value in vco.PINS.items()),
        ".option klu",
        spice.control(f"tran {STEP} {stop:.6e} 0 {STEP}", probes()),
    ])
    title = "vco phase noise: kicks and pushes" if scale else "vco phase noise: reference"
    return corner.deck(title, body, parents=["vco"])


def kicks_and_pushes(corner, code, vctrl, frequency):
    """Gamma and q_max from the kicks, pushing gains from the steps, and the reference
    run's cycle for the frozen .noise points."""
    period = 1 / frequency
    centres, charges = kick_times(period)
    push_start = centres[-1] + (KICK_CYCLES + 2) * period
    stop = push_start + len(PUSHES) * PUSH_GAP + PUSH_TAIL
    jobs = [("kicked", kick_deck(corner, code, vctrl, centres, charges, push_start, stop, 1.0)),
            ("reference", kick_deck(corner, code, vctrl, centres, charges, push_start, stop, 0.0))]
    folders = corner.run_many(jobs)
    run = spice.read_wrdata(folders[0] / "out.txt")
    reference = spice.read_wrdata(folders[1] / "out.txt")
    if run["time"].size != reference["time"].size or np.max(np.abs(run["time"] - reference["time"])) > 1e-15:
        raise spice.BenchError("the kicked and reference runs are not on the same time grid")
    t = reference["time"]
    tank = reference["v(tankp)"] - reference["v(tankn)"]
    try:
        crossings, delays = isf.crossing_delays(t, tank, t, run["v(tankp)"] - run["v(tankn)"])
    except ValueError as exc:
        raise spice.BenchError(f"kicked run: {exc}") from exc
    before = crossings < centres[0] - KICK_RISE - KICK_FLAT
    if before.sum() < 3 or np.max(np.abs(delays[before])) > 1e-16:
        raise spice.BenchError("the runs differ before the first kick")
    cycle = np.mean(np.diff(crossings[(crossings > centres[0]) & (crossings < push_start)]))

    # phase shift of each kick and Gamma
    try:
        shifts = isf.kick_shifts(crossings, delays, centres, SETTLE_CYCLES * cycle, SPAN_CYCLES * cycle)
        phases = np.array([isf.kick_phase(crossings, centre) for centre in centres])
    except ValueError as exc:
        raise spice.BenchError(f"kicks: {exc}") from exc
    window = (t > centres[0]) & (t < push_start)
    amplitude = np.max(np.abs(tank[window]))
    jump = kick_jump(t, tank, run["v(tankp)"] - run["v(tankn)"], centres[0])
    q_max = charges[0] * amplitude / jump
    gamma = shifts * q_max / charges
    full = slice(0, None, 2)
    half = slice(1, None, 2)
    coefficients = isf.fit_isf(phases[full], gamma[full], HARMONICS)
    expected = isf.isf_value(coefficients, phases[half]) * charges[half] / q_max
    ratio = float(np.sum(shifts[half] * expected) / np.sum(expected ** 2)) / 2
    if abs(ratio - 0.5) > 0.5 * LINEARITY:
        raise spice.BenchError(f"half the charge gave {ratio:.3f} of the full shift, not 0.5: kicks not linear")
    coefficients = isf.fit_isf(phases, gamma, HARMONICS)
    residual = gamma - isf.isf_value(coefficients, phases)
    rms, dc = isf.isf_stats(coefficients)

    # pushing gains from the cycle means after the steps
    means = {}
    for name, wave in (("run", run), ("reference", reference)):
        edges_at = crossings if name == "reference" else crossings + delays
        means[name] = {}
        for probe in probes():
            try:
                means[name][probe], middles = isf.cycle_means(t, wave[probe], edges_at)
            except ValueError as exc:
                raise spice.BenchError(f"{name} {probe}: {exc}") from exc
        means[name]["time"] = middles
    deviation = {"vreg": "v(vreg)", "vbase": "v(xvco.xcore.vbase)", "tailbase": "v(xvco.xcore.tailbase)"}
    deviations = {key: means["run"][probe] - means["reference"][probe] for key, probe in deviation.items()}
    for k in SLICES:
        deviations[f"slice{k}"] = 0.5 * sum(means["run"][f"v({gate(k, side)})"] - means["reference"][f"v({gate(k, side)})"]
                                            for side in "pn")
    middles = means["reference"]["time"]
    phase_gain = -2 * np.pi * np.interp(middles, crossings, delays) / cycle
    try:
        gains, push_residual = isf.pushing_gains(middles, phase_gain, deviations, push_start)
    except ValueError as exc:
        raise spice.BenchError(f"pushing: {exc}") from exc

    # the reference run's last whole cycle before the steps, for the frozen points
    last = np.nonzero(crossings < push_start)[0][-1]
    c0, c1 = crossings[last - 1], crossings[last]
    points = c0 + (c1 - c0) * np.arange(POINTS) / POINTS
    inside = (t >= c0) & (t <= c1)
    state = {}
    for probe in probes():
        samples = np.interp(points, t, reference[probe])
        mean = np.trapezoid(reference[probe][inside], t[inside]) / (t[inside][-1] - t[inside][0])
        state[probe] = (samples, mean)
    return dict(frequency_run=1 / cycle, gamma_rms=rms, gamma_dc=dc, q_max=q_max, kick_ratio=ratio,
                gamma_residual=float(np.sqrt(np.mean(residual ** 2))), amplitude=amplitude,
                gamma_points=isf.isf_value(coefficients, 2 * np.pi * np.arange(POINTS) / POINTS),
                gains=gains, push_residual=push_residual, state=state)


def kick_jump(t, tank_reference, tank_run, centre):
    """Step of the differential tank voltage across the first kick, which meets no earlier
    shift: the charge over the tank's differential capacitance."""
    end = centre + KICK_RISE + KICK_FLAT / 2 + KICK_RISE
    jump = np.interp(end, t, tank_run) - np.interp(end, t, tank_reference)
    if not jump > 0:
        raise spice.BenchError(f"the first kick moved the tank by {jump * 1e3:.3g} mV")
    return jump


def frozen_body(vctrl, code, kicked, chokes):
    """The vco's children with the tank pinned at the cycle's mean and the coil behind a dc
    block, fed by ideal sources at the run's mean supply voltages; chokes: the bases and
    varactor gates fed through chokes, which the frozen points move."""
    state = kicked["state"]
    vreg = state["v(vreg)"][1]
    gains = kicked["gains"]
    total = [f"{gains['vreg']:.6e}*v(vreg)", f"{gains['vbase']:.6e}*v(xcore.vbase)",
             f"{gains['tailbase']:.6e}*v(xcore.tailbase)"]
    for k in SLICES:
        total += [f"{gains[f'slice{k}'] / 2:.6e}*v(xvaractor.xslice{k}.gate{side})" for side in "pn"]
    feeds = []
    for j, node in enumerate(FEEDS if chokes else ()):
        feeds += [f"lchoke{j} {node} feed{j} {CHOKE}", f"vfeed{j} feed{j} 0 dc {state['v(xvco.' + node + ')'][1]:.6f}"]
    # hints from the run's means: the forced bases would otherwise open the pair at a cold emitter
    hints = {probe[len("v(xvco."):-1]: mean for probe, (_, mean) in state.items() if probe.startswith("v(xvco.")}
    source = ["vvdd33 vdd33 0 {vdd33}", "vvdd vdd 0 {vdd}"]
    source += [f"vsupply{node} {node} 0 dc {state[f'v({node})'][1]:.6f}" for node in SUPPLIED]
    return "\n".join(source + [
        vco.control_source(vctrl),
        vco.bits(code),
        "xcoil coilp coiln vreg coil",
        f"cblockp coilp tankp {BLOCK}",
        f"cblockn coiln tankn {BLOCK}",
        "xcore vreg 0 tankp tankn vb_vco vco_core",
        "xbank vreg 0 tankp tankn b0 b1 b2 b3 vco_bank",
        "xvaractor vreg 0 tankp tankn vctrl vco_varactor",
        "cw_tankp tankp 0 10f",
        "cw_tankn tankn 0 10f",
        vco.loads(),
        f"vpinp tankp vreg dc {state['v(tankp)'][1] - vreg:.6f} ac 1",
        f"vpinn tankn vreg dc {state['v(tankn)'][1] - vreg:.6f}",
        "hsensep sensep 0 vpinp 0.5",
        "hsense sense sensep vpinn -0.5",
        "\n".join(feeds),
        "bdeviation deviation 0 v = " + " + ".join(total),
        ".nodeset " + " ".join(f"v({name})={value:.6f}" for name, value in hints.items()),
    ])


def baseband_deck(corner, code, vctrl, kicked):
    """Noise near dc at the cycle's mean bias through the pushing, with ideal supply sources:
    the vco's own devices by .noise, and the transfer from vreg and vb_vco by .ac."""
    lines = [".control"]
    for k, offset in enumerate(OFFSETS):
        lines += [f"noise v(deviation) vpinp lin 1 {offset:g} {offset:g} 1", "setplot noise1",
                  f"print all > baseband_{k}.txt", "destroy all"]
        for node in TRANSFERS:
            lines += [f"alter @vsupply{node}[acmag] = 1", f"ac lin 1 {offset:g} {offset:g}",
                      f"print vm(deviation) > transfer_{node}_{k}.txt", f"alter @vsupply{node}[acmag] = 0",
                      "destroy all"]
    lines.append(".endc")
    body = frozen_body(vctrl, code, kicked, False)
    return corner.deck("vco phase noise: baseband", body + "\n" + "\n".join(lines))


def supply_noise_deck(corner, loads):
    """Noise of the supply blocks' outputs under the currents that the vco deck draws, the
    deck of spice.supply_state that converges at every corner."""
    body = spice.supply_cards(loads, vdd33_ac=True)
    lines = [".control", "op"]
    for k, offset in enumerate(OFFSETS):
        for node in TRANSFERS:
            lines += [f"noise v({node}) vsupply33 lin 1 {offset:g} {offset:g} 1", "setplot noise1",
                      f"print all > {node}_{k}.txt", "destroy all"]
    lines.append(".endc")
    return corner.deck("vco phase noise: supply outputs", body + "\n".join(lines))


def drawn_currents(corner):
    """Currents that the vco deck draws from vreg, vb_cml and vb_vco, as vco.start_pins
    measures them."""
    unloaded, _ = spice.supply_state(corner)
    folder = corner.run("supply_loads", corner.deck("vco bench: supply loads", vco.load_deck(unloaded),
                                                    parents=["vco"]))
    drawn = {}
    for line in (folder / "loads.txt").read_text().splitlines():
        node, value = line.split()
        drawn[node] = -float(value)
    if set(drawn) != {"vreg", "vb_cml", "vb_vco"} or not all(np.isfinite(list(drawn.values()))):
        raise spice.BenchError(f"supply loads: {drawn}")
    return drawn


def read_magnitude(path):
    """The one value of a printed vm() vector."""
    if not path.is_file():
        raise spice.BenchError(f"{path} was not written")
    for line in path.read_text().splitlines():
        words = line.split()
        if (len(words) == 3 and words[1] == "=") or (len(words) >= 3 and words[0] == "0"):
            try:
                value = float(words[-1])
            except ValueError as exc:
                raise spice.BenchError(f"{path}: {line!r}") from exc
            if not np.isfinite(value):
                raise spice.BenchError(f"{path}: {line!r}")
            return value
    raise spice.BenchError(f"{path}: no value")


def carrier_deck(corner, code, vctrl, kicked):
    """Noise at the carrier at each frozen point of the cycle; the supply blocks' noise there
    is shorted by their output capacitors."""
    state = kicked["state"]
    vreg = state["v(vreg)"][1]
    lines = [".control"]
    for m in range(POINTS):
        lines.append(f"alter vpinp dc = {state['v(tankp)'][0][m] - vreg:.6f}")
        lines.append(f"alter vpinn dc = {state['v(tankn)'][0][m] - vreg:.6f}")
        for j, node in enumerate(FEEDS):
            lines.append(f"alter vfeed{j} dc = {state['v(xvco.' + node + ')'][0][m]:.6f}")
        lines += [f"noise v(sense) vpinp lin 1 {kicked['frequency_run']:.6e} {kicked['frequency_run']:.6e} 1",
                  "setplot noise1", f"print all > carrier_{m:03d}.txt", "destroy all"]
    lines.append(".endc")
    body = frozen_body(vctrl, code, kicked, True)
    return corner.deck("vco phase noise: frozen cycle", body + "\n" + "\n".join(lines))


def read_noise(path):
    """{device: density} of one single-frequency .noise printout (V/rtHz), with its total."""
    if not path.is_file():
        raise spice.BenchError(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        if " = " not in line:
            continue
        name, value = line.rsplit(" = ", 1)
        try:
            values[name.strip().lower()] = float(value)
        except ValueError as exc:
            raise spice.BenchError(f"{path}: {line!r}") from exc
    if "onoise_spectrum" not in values:
        raise spice.BenchError(f"{path}: no onoise_spectrum")
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    # a name that another name and "_" begin is a share of that device's noise: found through
    # the name's own "_" positions (a search over every pair took seconds a file)
    known = set(names)
    devices = {name[len("onoise_"):]: values[name] for name in names
               if not any(name[:at] in known for at in range(len(name)) if name[at] == "_")}
    squares = sum(value ** 2 for value in devices.values())
    total = values["onoise_spectrum"] ** 2
    if not devices or abs(squares - total) > 0.01 * total:
        raise spice.BenchError(f"{path}: the devices' noise does not add up to the total")
    return devices


def source_of(device):
    """Source group of a device by its instance path."""
    parts = device.split(".")
    path = parts[1:]
    top = path[0] if path else ""
    if top == "xcoil":
        return "coil"
    if top == "xcore":
        inner = path[1] if len(path) > 1 else ""
        if inner in ("xq1", "xq2"):
            return "core"
        if inner in ("xrb1", "xrb2", "xrtop", "xrbot"):
            return "base"
        return "tail"
    if top == "xvaractor":
        return "varactor"
    if top == "xbank":
        return "bank"
    if top in ("xoutbuf", "xdivbuf") or top.startswith("xclock"):
        return "loads"
    if top == "xldo":
        return "regulator"
    if top == "xbandgap":
        return "bandgap"
    if top in ("xbias", "xpumpref"):
        return "bias"
    if top in ("xrfilter", "xcfilter"):
        return "control"
    raise spice.BenchError(f"noise source {device} belongs to no block")


def grouped(devices):
    result = {}
    for device, density in devices.items():
        source = source_of(device)
        result[source] = result.get(source, 0.0) + density ** 2
    return result


def frozen_noise(corner, code, vctrl, kicked):
    """Carrier: {source: densities over the points, A^2/Hz}; baseband: {source: frequency
    deviation densities at OFFSETS, Hz^2/Hz}.

    The supply blocks' noise reaches the frequency through vreg (the regulator's output
    noise, its reference's included) and vb_vco (the bias output's); the bandgap, which
    moves both, is added in power, not coherently."""
    loads = drawn_currents(corner)
    folders = corner.run_many([("baseband", baseband_deck(corner, code, vctrl, kicked)),
                               ("carrier", carrier_deck(corner, code, vctrl, kicked)),
                               ("supply_noise", supply_noise_deck(corner, loads))])
    baseband = {}
    for k in range(len(OFFSETS)):
        for source, density in grouped(read_noise(folders[0] / f"baseband_{k}.txt")).items():
            baseband.setdefault(source, np.zeros(len(OFFSETS)))[k] += density
        for node, source in TRANSFERS.items():
            gain = read_magnitude(folders[0] / f"transfer_{node}_{k}.txt")
            density = sum(grouped(read_noise(folders[2] / f"{node}_{k}.txt")).values())
            baseband.setdefault(source, np.zeros(len(OFFSETS)))[k] += gain ** 2 * density
    carrier = {}
    for m in range(POINTS):
        for source, density in grouped(read_noise(folders[1] / f"carrier_{m:03d}.txt")).items():
            carrier.setdefault(source, np.zeros(POINTS))[m] += density
    return {"carrier": carrier, "baseband": baseband}


# the loop model's estimate: the same method on a lighter plan, for the jitter sum, where the
# vco's own noise is about a tenth of the total. Eight kick phases with the full charge and
# every second one again with half of it, seven cycles apart (three to settle, three to read),
# from 1.5 ns, the phases taken in strides of three eighths, so that a kick spacing from a
# period up to 3% off still spreads them over the cycle (each kick's phase is read from the
# reference's crossings); pushes of the core's base bias, tail base and varactor taps 1.5 ns
# apart. Not vreg: the caller takes the regulator's term from its own .noise and measured
# pushing and takes vco_pn's out, so vreg's gain is held at zero here. On vco_pn's 2 ps grid:
# on a 4 ps grid the kicked and reference runs took different steps after a push. The caller
# builds both runs from its own deck (plan_sources) and may use the reference for more
class Plan(NamedTuple):
    step: float
    phases: int
    stride: int
    halves: int
    kick_start: float
    kick_cycles: int
    settle_cycles: int
    span_cycles: int
    rise: float
    flat: float
    harmonics: int
    pushes: tuple
    push_gap: float
    push_tail: float
    points: int


# 32 frozen points of the cycle, not 128: at slow each .noise point starts from gmin stepping,
# and the 128 took 57 s there
LOOP_PLAN = Plan(step=STEP, phases=8, stride=3, halves=4, kick_start=1.5e-9, kick_cycles=7, settle_cycles=3,
                 span_cycles=3, rise=KICK_RISE, flat=KICK_FLAT, harmonics=3,
                 pushes=("vbase", "tailbase", "bias1", "bias2", "bias3"), push_gap=1.5e-9, push_tail=1.5e-9,
                 points=32)
LOOP_NOTE = ("vco_pn (loop model): estimate from the impulse sensitivity function and .noise on a lighter plan "
             "(8 kick phases, 32 frozen points, no tuning runs, vreg not pushed), not a periodic noise analysis")


def plan_kick_times(period, plan):
    """(centre of each kick's charge, its charge) for a plan: each phase with the full charge,
    then every (phases / halves)-th phase again with half of it, kick_cycles apart, the phases
    in strides of `stride`, centres on the plan's grid."""
    if not period > 0 or plan.kick_cycles < plan.settle_cycles + plan.span_cycles + 1:
        raise ValueError("a kick needs its settle and read cycles before the next one")
    if not 0 < plan.halves <= plan.phases or plan.phases % plan.halves:
        raise ValueError(f"{plan.halves} half kicks do not spread over {plan.phases} phases")
    if math.gcd(plan.stride, plan.phases) != 1:
        raise ValueError(f"a stride of {plan.stride} does not reach all {plan.phases} phases")
    phases = [(k * plan.stride) % plan.phases for k in range(plan.phases)]
    phases += list(range(0, plan.phases, plan.phases // plan.halves))
    centres, charges = [], []
    for k, phase in enumerate(phases):
        t = plan.kick_start + k * plan.kick_cycles * period + phase * period / plan.phases
        centres.append(round(t / plan.step) * plan.step)
        charges.append(KICK_CHARGE if k < plan.phases else KICK_CHARGE / 2)
    return np.array(centres), np.array(charges)


def plan_kick_source(centres, charges, scale, plan):
    """kick_source with the plan's edges: a trapezoid of `rise` edges and `flat` top around
    each centre, current into tankp."""
    points = ["0 0"]
    width = plan.rise + plan.flat
    for centre, charge in zip(centres, charges):
        amplitude = scale * charge / width
        start = centre - plan.rise - plan.flat / 2
        for t, value in ((start, 0), (start + plan.rise, amplitude), (start + width, amplitude),
                         (start + width + plan.rise, 0)):
            points.append(f"{t:.6e} {value:.6e}")
    return "ikickcharge tankn tankp pwl(" + " ".join(points) + ")"


def plan_pushes(plan):
    """The (name, node, current) steps of PUSHES that the plan pushes, in their order."""
    chosen = [push for push in PUSHES if push[0] in plan.pushes]
    if len(chosen) != len(plan.pushes):
        raise ValueError(f"pushes {plan.pushes} are not all among {[push[0] for push in PUSHES]}")
    return chosen


def plan_push_sources(start, scale, plan):
    lines = []
    for k, (name, node, amps) in enumerate(plan_pushes(plan)):
        begin = start + k * plan.push_gap
        lines.append(f"ipush{name} 0 {node} pwl(0 0 {begin:.6e} 0 {begin + PUSH_RAMP:.6e} {scale * amps:.6e})")
    return "\n".join(lines)


def plan_sources(period, plan=LOOP_PLAN):
    """The plan's kick and push sources for a vco deck whose tank runs at `period`, at full
    scale and at zero (the reference run, with the same source corners and so the same time
    points), the transient's end and what kick_analysis needs beside the waveforms:
    (kicked lines, reference lines, stop, (centres, charges, push_start))."""
    centres, charges = plan_kick_times(period, plan)
    push_start = round((centres[-1] + (plan.kick_cycles + 2) * period) / plan.step) * plan.step
    stop = push_start + len(plan_pushes(plan)) * plan.push_gap + plan.push_tail
    lines = {scale: "\n".join([plan_kick_source(centres, charges, scale, plan),
                               plan_push_sources(push_start, scale, plan)]) for scale in (1.0, 0.0)}
    return lines[1.0], lines[0.0], stop, (centres, charges, push_start)


def plan_kicks_and_pushes(run_path, reference_path, kicks, plan=LOOP_PLAN):
    """kicks_and_pushes on a plan from the wrdata files of the kicked and the reference run
    (probes() at least) and plan_sources' kicks: Gamma and q_max from the kicks, pushing gains
    from the steps, and the reference run's last cycle before the steps for the frozen points."""
    centres, charges, push_start = kicks
    run = spice.read_wrdata(run_path)
    reference = spice.read_wrdata(reference_path)
    return kick_analysis(run, reference, centres, charges, push_start, plan)


def kick_analysis(run, reference, centres, charges, push_start, plan):
    """Every figure of kicks_and_pushes from a kicked run and its reference (wrdata columns
    by name), for the given kick centres and charges and the start of the pushes."""
    if run["time"].size != reference["time"].size or np.max(np.abs(run["time"] - reference["time"])) > 1e-15:
        raise spice.BenchError("the kicked and reference runs are not on the same time grid")
    t = reference["time"]
    tank = reference["v(tankp)"] - reference["v(tankn)"]
    kicked_tank = run["v(tankp)"] - run["v(tankn)"]
    try:
        crossings, delays = isf.crossing_delays(t, tank, t, kicked_tank)
    except ValueError as exc:
        raise spice.BenchError(f"kicked run: {exc}") from exc
    before = crossings < centres[0] - plan.rise - plan.flat
    if before.sum() < 3 or np.max(np.abs(delays[before])) > 1e-16:
        raise spice.BenchError("the runs differ before the first kick")
    cycle = np.mean(np.diff(crossings[(crossings > centres[0]) & (crossings < push_start)]))
    try:
        shifts = isf.kick_shifts(crossings, delays, centres, plan.settle_cycles * cycle, plan.span_cycles * cycle)
        phases = np.array([isf.kick_phase(crossings, centre) for centre in centres])
    except ValueError as exc:
        raise spice.BenchError(f"kicks: {exc}") from exc
    window = (t > centres[0]) & (t < push_start)
    amplitude = np.max(np.abs(tank[window]))
    end = centres[0] + plan.rise + plan.flat / 2 + plan.rise
    jump = np.interp(end, t, kicked_tank) - np.interp(end, t, tank)
    if not jump > 0:
        raise spice.BenchError(f"the first kick moved the tank by {jump * 1e3:.3g} mV")
    q_max = charges[0] * amplitude / jump
    gamma = shifts * q_max / charges
    full = slice(0, plan.phases)
    half = slice(plan.phases, None)
    try:
        coefficients = isf.fit_isf(phases[full], gamma[full], plan.harmonics)
    except ValueError as exc:
        raise spice.BenchError(f"kicks: {exc}") from exc
    expected = isf.isf_value(coefficients, phases[half]) * charges[half] / q_max
    ratio = float(np.sum(shifts[half] * expected) / np.sum(expected ** 2)) / 2
    if abs(ratio - 0.5) > 0.5 * LINEARITY:
        raise spice.BenchError(f"half the charge gave {ratio:.3f} of the full shift, not 0.5: kicks not linear")
    coefficients = isf.fit_isf(phases, gamma, plan.harmonics)
    residual = gamma - isf.isf_value(coefficients, phases)
    rms, dc = isf.isf_stats(coefficients)

    means = {}
    for name, wave in (("run", run), ("reference", reference)):
        edges_at = crossings if name == "reference" else crossings + delays
        means[name] = {}
        for probe in probes():
            try:
                means[name][probe], middles = isf.cycle_means(t, wave[probe], edges_at)
            except (KeyError, ValueError) as exc:
                raise spice.BenchError(f"{name} {probe}: {exc}") from exc
        means[name]["time"] = middles
    deviation = {"vreg": "v(vreg)", "vbase": "v(xvco.xcore.vbase)", "tailbase": "v(xvco.xcore.tailbase)"}
    deviations = {key: means["run"][probe] - means["reference"][probe] for key, probe in deviation.items()
                  if key in plan.pushes}
    for k in SLICES:
        if f"bias{k}" in plan.pushes:
            deviations[f"slice{k}"] = 0.5 * sum(means["run"][f"v({gate(k, side)})"]
                                                - means["reference"][f"v({gate(k, side)})"] for side in "pn")
    middles = means["reference"]["time"]
    phase_gain = -2 * np.pi * np.interp(middles, crossings, delays) / cycle
    try:
        gains, push_residual = isf.pushing_gains(middles, phase_gain, deviations, push_start)
    except ValueError as exc:
        raise spice.BenchError(f"pushing: {exc}") from exc
    # a node not pushed moves the frequency by no gain of its own in the frozen decks' sum
    gains.update({name: 0.0 for name in ("vreg", "vbase", "tailbase", "slice1", "slice2", "slice3")
                  if name not in gains})

    last = np.nonzero(crossings < push_start)[0][-1]
    c0, c1 = crossings[last - 1], crossings[last]
    points = c0 + (c1 - c0) * np.arange(POINTS) / POINTS
    inside = (t >= c0) & (t <= c1)
    state = {}
    for probe in probes():
        samples = np.interp(points, t, reference[probe])
        mean = np.trapezoid(reference[probe][inside], t[inside]) / (t[inside][-1] - t[inside][0])
        state[probe] = (samples, mean)
    return dict(frequency_run=1 / cycle, gamma_rms=rms, gamma_dc=dc, q_max=q_max, kick_ratio=ratio,
                gamma_residual=float(np.sqrt(np.mean(residual ** 2))), amplitude=amplitude,
                gamma_points=isf.isf_value(coefficients, 2 * np.pi * np.arange(POINTS) / POINTS),
                gains=gains, push_residual=push_residual, state=state)


def plan_carrier_deck(corner, code, vctrl, kicked, points):
    """carrier_deck at `points` frozen points of the cycle (kicked's state holds as many)."""
    state = kicked["state"]
    vreg = state["v(vreg)"][1]
    lines = [".control"]
    for m in range(points):
        lines.append(f"alter vpinp dc = {state['v(tankp)'][0][m] - vreg:.6f}")
        lines.append(f"alter vpinn dc = {state['v(tankn)'][0][m] - vreg:.6f}")
        for j, node in enumerate(FEEDS):
            lines.append(f"alter vfeed{j} dc = {state['v(xvco.' + node + ')'][0][m]:.6f}")
        lines += [f"noise v(sense) vpinp lin 1 {kicked['frequency_run']:.6e} {kicked['frequency_run']:.6e} 1",
                  "setplot noise1", f"print all > carrier_{m:03d}.txt", "destroy all"]
    lines.append(".endc")
    body = frozen_body(vctrl, code, kicked, True)
    return corner.deck("vco phase noise (loop model): frozen cycle", body + "\n" + "\n".join(lines))


def plan_frozen_noise(corner, code, vctrl, kicked, points):
    """frozen_noise with the carrier at `points` frozen points of the cycle."""
    loads = drawn_currents(corner)
    folders = corner.run_many([("baseband", baseband_deck(corner, code, vctrl, kicked)),
                               ("carrier", plan_carrier_deck(corner, code, vctrl, kicked, points)),
                               ("supply_noise", supply_noise_deck(corner, loads))])
    baseband = {}
    for k in range(len(OFFSETS)):
        for source, density in grouped(read_noise(folders[0] / f"baseband_{k}.txt")).items():
            baseband.setdefault(source, np.zeros(len(OFFSETS)))[k] += density
        for node, source in TRANSFERS.items():
            gain = read_magnitude(folders[0] / f"transfer_{node}_{k}.txt")
            density = sum(grouped(read_noise(folders[2] / f"{node}_{k}.txt")).values())
            baseband.setdefault(source, np.zeros(len(OFFSETS)))[k] += gain ** 2 * density
    carrier = {}
    for m in range(points):
        for source, density in grouped(read_noise(folders[1] / f"carrier_{m:03d}.txt")).items():
            carrier.setdefault(source, np.zeros(points))[m] += density
    return {"carrier": carrier, "baseband": baseband}


def thinned(kicked, points):
    """kicked's frozen state and Gamma at every (POINTS / points)-th of its POINTS points."""
    if points < 2 or POINTS % points:
        raise ValueError(f"{points} frozen points do not divide the cycle's {POINTS}")
    stride = POINTS // points
    state = {probe: (samples[::stride], mean) for probe, (samples, mean) in kicked["state"].items()}
    return dict(kicked, state=state, gamma_points=np.asarray(kicked["gamma_points"])[::stride])


def loop_phase_noise(corner, code, vctrl, kicked, plan=LOOP_PLAN):
    """Estimated L(f) of the loaded VCO at band `code` and control voltage `vctrl` by the
    method of vco_phase_noise on a lighter plan (not a periodic noise analysis), from
    plan_kicks_and_pushes' figures: the PhaseNoise and the estimate's figures.
    vco.PINS must hold the supply's start values (vco.start_pins) when the runs are built."""
    kicked = thinned(kicked, plan.points)
    frozen = plan_frozen_noise(corner, code, vctrl, kicked, plan.points)
    offsets = np.array(OFFSETS)
    linear = combine(kicked["gamma_points"] / kicked["q_max"], frozen["carrier"], frozen["baseband"], offsets)
    total = sum(linear.values())
    by_source = {source: isf.dbc(value) for source, value in linear.items() if np.all(value > 0)}
    return dict(kicked, noise=PhaseNoise(offsets, isf.dbc(total), by_source))


def main():
    began = time.time()
    corner = spice.Corner()
    print(NOTE, flush=True)
    result = estimate(corner)
    noise = result["noise"]
    for offset, name in zip(OFFSETS, ("pn_100khz_dbc", "pn_1mhz_dbc", "pn_10mhz_dbc")):
        spice.figure(name, noise.total[list(noise.offsets).index(offset)])
    for source in SOURCES:
        spice.figure(f"share_{source}_pct", result["shares"][source])
    spice.figure("freq_ghz", result["frequency_run"] / 1e9)
    spice.figure("band", result["code"])
    spice.figure("vctrl_v", result["vctrl"])
    spice.figure("gamma_rms", result["gamma_rms"])
    spice.figure("gamma_dc", result["gamma_dc"])
    spice.figure("gamma_fit_residual", result["gamma_residual"])
    spice.figure("q_max_fc", result["q_max"] * 1e15)
    spice.figure("tank_amplitude_v", result["amplitude"])
    spice.figure("kick_half_ratio", result["kick_ratio"])
    for name, gain in result["gains"].items():
        spice.figure(f"pushing_{name}_mhz_v", gain / 1e6)
    spice.figure("pushing_residual_mrad", result["push_residual"] * 1e3)
    spice.figure("wall_s", time.time() - began)
    print(NOTE, flush=True)


if __name__ == "__main__":
    main()
