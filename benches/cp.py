"""Detector and charge pump bench: refbuf, pfd and cp with the bandgap and bias block.

Every run starts cold (supplies ramped from zero, no operating point solved),
because Newton does not always find the bias block's operating point. The bias
block sinks icp_ref from the pump as on the chip. The bias block's enable rises
once the supplies are up; the pump's own enable (en) is driven apart from it,
as the sequencer does.

Pump currents: a slow transient visits up alone and down alone at vcp 0.3, 0.6
and 0.9 V for each band count k = 2*b3 + b2, then up and down each asserted
with the pump disabled (en low, bias up: both currents must stay on the dump
node), then hold at two vcp values (the park level is where the line through
them crosses zero current, its slope gives the park resistance), then en = 0
on the bias and the pump (current into vcp at 0.3 and 0.9 V). vcp is held by a
voltage source behind a 1 ohm meter. Each state is read over its last 100 ns
and must agree with the 100 ns before. icp_up_ua and icp_dn_ua are taken at
band count 0 and vcp 0.6 V, icp_ua_k0..k3 are the mean of up and down at
0.6 V, and mismatch_max_pct is the worst over every code and vcp.

Park: the loop filter is loaded on vcp and starts charged to 0.3 V (en low
while hold rises) or 0.9 V (en high while hold rises). The settling time runs
from hold to the last time vcp or the filter's C1 node is more than 30 mV from
0.6 V; the park level is read with the pump's enable at both levels.

Detector and pump: after the bias has settled, the reference comes as the chip
sees it (0 to 1.2 V, 100 ps edges, 50 ohm, 0.5 pF pad) through refbuf, which
also drives a div4 as the clk80 path. The feedback comes the same way through
a second refbuf, so both pfd inputs have the same edges. The pump's enable
rises between two pulses of a zero phase error. The net charge into vcp from
that edge to the end of the tenth reference cycle after it (enable_net_fc)
holds the detector's static offset as well, so a second run whose pump is
enabled with the supplies gives the charge of the same span, and the
difference is the charge of the pump's start (enable_signed_fc, and its
magnitude enable_charge_fc). A third run releases hold with the same edge,
as the sequencer closes the loop (closure_signed_fc, closure_charge_fc).
The feedback phase then steps through 0, +10, -10, +100 and -100 ps
(positive: feedback later, reference leading) while vcp is held at 0.6 V;
the net charge into vcp is taken over whole reference cycles at the end of
each step. Reference leading must give positive charge.

Gain: the loop sees the detector and pump's charge slope at small errors, which
the switches' turn-on puts above the pump's dc current. The gain run (gain_deck)
holds two equal fixtures (a bias block, refbufs, pfd and pump each, on one
bandgap) whose feedback errors are opposite; both step together through every
band count and vcp 0.3, 0.6 and 0.9 V, settle, and swap their errors between +10
and -10 ps. The difference of their charges a cycle on the fifth cycle after the
swap, over 20 ps, is the gain beside its ratio to that state's dc current: read
as the error steps are read, and free of the pump's own settling after each step,
which both fixtures share. A gain that is not positive stops the run. The gain
feeds no row of this bench: the model bench runs it for its bandwidth rows and
prints it; this bench does not.
"""

import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spice  # noqa: E402
from measure import edges, power  # noqa: E402

CODES = (0, 1, 2, 3)
CONTROL = (0.3, 0.6, 0.9)
NOMINAL = 0.6
HOLD_AT = (0.55, 0.65)
LEAK_AT = (0.3, 0.9)
PARK = 0.6
PARK_BAND = 30e-3
PARK_FROM = (0.3, 0.9)

RAMP = 200e-9
EN_AT = 300e-9
START = 4e-6
STATE_HOLD = 2e-6
STATE_RAMP = 5e-9
READ = 100e-9
DC_STEP = 1e-9
DC_MAX_STEP = 5e-9
SETTLED_ABS = 5e-9
SETTLED_REL = 2e-4

PERIOD = 3.125e-9
EDGE = 100e-12
REF_HIGH = 1.2
FIRST_EDGE = START
DISABLED_CYCLES = 4
ENABLE_CYCLES = 10
SETTLE_CYCLES = DISABLED_CYCLES + ENABLE_CYCLES + 4
STEP_CYCLES = 5
MEASURED_CYCLES = 2
ERRORS = (0.0, 10e-12, -10e-12, 100e-12, -100e-12)
NAMES = {0.0: "zero", 10e-12: "p10", -10e-12: "m10", 100e-12: "p100", -100e-12: "m100"}
COARSE = 1e-9
GRID = 20e-12
EN_EDGE = 100e-12
EN_SOURCE = 1e3

# gain run: two fixtures, opposite errors swapped at each state; vcp in 0.3 V steps
GAIN_ERROR = 10e-12
GAIN_STATES = ([(k, 0.3) for k in CODES] + [(k, 0.6) for k in reversed(CODES)]
               + [(k, 0.9) for k in CODES])
FIXTURES = ("a", "b")
# cycles before the swap: refbufs' start; replica amplifier after a vcp step (up to 30 fC a
# cycle for about 20 cycles at typical); mirror after a count step
GAIN_START = 14
GAIN_SETTLE_VCP = 20
GAIN_SETTLE = 6
# one read: the fixtures' equal div4 alternation cancels
GAIN_READ = 1
STATE_AT = 1.0e-9
STATE_EDGE = 1.0e-9
# grid around a cycle's pulses, from its reference edge at the source
PULSE_BEFORE = 0.2e-9
PULSE_AFTER = 1.6e-9
GRID_LEAD = 1

HOLD_AT_TIME = START
PARK_SETTLE = 4e-6
PARK_READ = 1e-6


BIAS = {"xbandgap": ("bandgap", ("vdd33", "0", "bias_en", "vbg")),
        "xbias": ("bias", ("vdd33", "0", "vbg", "bias_en", "icp_ref", "vb_cml", "vb_vco", "vpark"))}


def hinted_nodes(netlist, instances):
    """Nets of the given instances that their cells' .nodeset lines name.

    instances: instance -> (cell, nets in port order). A hinted port gives the
    net it is wired to, an inner node gives instance.node."""
    ports, hints, cell = {}, {}, None
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            cell = words[1]
            ports[cell] = words[2:]
            hints[cell] = []
        elif key == ".ends":
            cell = None
        elif key == ".nodeset" and cell is not None:
            hints[cell] += [word.split("=")[0][2:-1] for word in words[1:] if word.startswith("v(")]
    nodes = []
    for instance, (name, nets) in instances.items():
        if name not in ports:
            raise ValueError(f"cell {name} is not in the netlist")
        if len(nets) != len(ports[name]):
            raise ValueError(f"{instance}: {len(nets)} nets for {len(ports[name])} ports of {name}")
        for node in hints[name]:
            if node in ports[name]:
                nodes.append(nets[ports[name].index(node)])
            else:
                nodes.append(f"{instance}.{node}")
    return nodes


def cold_start(netlist):
    """.ic at zero for every hinted node: with uic the hints would otherwise be the first time point."""
    nodes = hinted_nodes(netlist, BIAS)
    return ".ic " + " ".join(f"v({node})=0" for node in nodes) if nodes else ""


def supplies(vdd, vdd33, en, pump_ramp=True):
    """Cold start: supplies ramp from zero, the bias block's en rises after them; en is a PWL body.

    pump_ramp False keeps the pump's supply up from the start, so that a charged filter
    does not forward-bias the pump's pmos junctions while the supply is low."""
    pump = f"pwl(0 0 {RAMP:g} {vdd:g})" if pump_ramp else f"{vdd:g}"
    return "\n".join([
        f"vvdd33 vdd33 0 pwl(0 0 {RAMP:g} {vdd33:g})",
        f"vvdd vdd 0 pwl(0 0 {RAMP:g} {vdd:g})",
        f"vsupply_cp vdd_cp 0 {pump}",
        f"vbias_en bias_en 0 pwl({en})",
        "xbandgap vdd33 0 bias_en vbg bandgap",
        "xbias vdd33 0 vbg bias_en icp_ref vb_cml vb_vco vpark bias",
    ])


def code_levels(k, vdd):
    """(b2, b3) source levels for band count k = 2*b3 + b2."""
    if k not in CODES:
        raise ValueError(f"band count {k} is not one of {CODES}")
    return (k % 2) * vdd, (k // 2) * vdd


def dc_states():
    """(kind, code, vcp) in the order the slow transient visits them."""
    states = []
    for k in CODES:
        for vcp in CONTROL:
            states += [("up", k, vcp), ("dn", k, vcp)]
    states += [("steer_up", 0, NOMINAL), ("steer_dn", 0, NOMINAL)]
    states += [("hold", 0, vcp) for vcp in HOLD_AT]
    states += [("off", 0, vcp) for vcp in LEAK_AT]
    return states


def levels(state, vdd):
    """Source levels for one state; bias_en is the bias block's enable, en the pump's."""
    kind, k, vcp = state
    b2, b3 = code_levels(k, vdd)
    up = vdd if kind in ("up", "steer_up") else 0.0
    dn = vdd if kind in ("dn", "steer_dn") else 0.0
    en = 0.0 if kind in ("off", "steer_up", "steer_dn") else vdd
    return {"up": up, "upb": vdd - up, "dn": dn, "dnb": vdd - dn, "b2": b2, "b3": b3,
            "hold": vdd if kind == "hold" else 0.0, "en": en,
            "bias_en": 0.0 if kind == "off" else vdd, "meter": vcp}


def held(values, first, start=START, hold=STATE_HOLD):
    """PWL points: `first` until start, then values[n] from start + n*hold."""
    points = [(0.0, first)]
    last = first
    for n, value in enumerate(values):
        t = start + n * hold
        points += [(t, last), (t + STATE_RAMP, value)]
        last = value
    return points


def pwl_text(points):
    return " ".join(f"{t * 1e9:.5f}n {v:g}" for t, v in points)


def enable_points(vdd, later=()):
    """en low until EN_AT, high after, then `later` (time, level) steps."""
    points = [(0.0, 0.0), (EN_AT, 0.0), (EN_AT + STATE_RAMP, vdd)]
    level = vdd
    for t, value in later:
        points += [(t, level), (t + STATE_RAMP, value)]
        level = value
    return points


def dc_deck(vdd, vdd33, netlist, states=None, start=START, hold=STATE_HOLD):
    """The slow transient through every pump state (dc_states by default), each held for
    `hold` from the end of the cold start at `start`."""
    states = dc_states() if states is None else states
    table = [levels(state, vdd) for state in states]
    bias_steps = [(start + n * hold, row["bias_en"]) for n, row in enumerate(table)]
    lines = [supplies(vdd, vdd33, pwl_text(enable_points(vdd, bias_steps))), cold_start(netlist),
             "xcp vdd_cp 0 up upb dn dnb icp_ref vpark hold en b2 b3 vcp cp",
             "rmeter vcp meter 1"]
    for name in ("up", "upb", "dn", "dnb", "b2", "b3", "hold", "en", "meter"):
        first = table[0][name]
        lines.append(f"v{name} {name} 0 pwl({pwl_text(held([row[name] for row in table], first, start, hold))})")
    stop = start + len(states) * hold
    lines.append(spice.control(f"tran {DC_STEP:g} {stop:g} 0 {DC_MAX_STEP:g} uic",
                               ["i(vmeter)", "i(vsupply_cp)"]))
    return "\n".join(lines)


def state_readings(t, x, count, start=START, hold=STATE_HOLD):
    """Mean of x over the last READ of each of `count` states held for `hold` from `start`, and
    over the READ before it."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if t.size != x.size or t.size < 2:
        raise ValueError("t and x need the same length, at least 2")
    out = []
    for n in range(count):
        end = start + (n + 1) * hold
        pair = []
        for lo, hi in ((end - READ, end), (end - 2 * READ, end - READ)):
            inside = (t >= lo) & (t < hi)
            if inside.sum() < 2:
                raise ValueError(f"state {n}: fewer than 2 points between {lo:.4g} and {hi:.4g} s")
            tt, xx = t[inside], x[inside]
            pair.append(np.trapezoid(xx, tt) / (tt[-1] - tt[0]))
        out.append(pair)
    return np.array(out)


def settled(readings, absolute, relative, names):
    """Last readings; raises if a state's two readings differ by more than absolute + relative * |last|."""
    readings = np.asarray(readings, dtype=float)
    drift = np.abs(readings[:, 0] - readings[:, 1])
    for n in np.nonzero(drift > absolute + relative * np.abs(readings[:, 0]))[0]:
        raise ValueError(f"{names[n]} still moving: {drift[n]:.3g} between readings")
    return readings[:, 0]


def mismatch_pct(up, dn):
    """100 (up - dn) / mean(up, dn) for arrays of positive currents."""
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if up.shape != dn.shape or up.size == 0:
        raise ValueError("up and dn need the same non-empty shape")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise ValueError("up or dn is not finite")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise ValueError("pump currents must be positive (up sources, dn sinks)")
    return 200.0 * (up - dn) / (up + dn)


def worst(values):
    """The entry of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need finite values")
    return float(values[np.argmax(np.abs(values))])


def zero_crossing(x, y):
    """x where the line through (x[0], y[0]) and (x[1], y[1]) crosses y = 0."""
    (x0, x1), (y0, y1) = x, y
    if y1 == y0:
        raise ValueError("flat line: no crossing")
    return x0 - y0 * (x1 - x0) / (y1 - y0)


def feedback_delays():
    """Feedback edge offsets, one per reference cycle: settle at zero, then each error in turn."""
    offsets = [0.0] * SETTLE_CYCLES
    for error in ERRORS[1:]:
        offsets += [error] * STEP_CYCLES
    return offsets


def square_pwl(offsets, high, first_edge=FIRST_EDGE):
    """PWL points for a square wave with one rising edge per period from first_edge, edge n
    shifted by offsets[n]."""
    points = [(0.0, 0.0)]
    for n, offset in enumerate(offsets):
        start = first_edge + n * PERIOD + offset
        fall = start + PERIOD / 2
        points += [(start, 0.0), (start + EDGE, high), (fall, high), (fall + EDGE, 0.0)]
    return " ".join(f"{t * 1e12:.3f}p {v:g}" for t, v in points)


def gain_schedule():
    """Feedback offsets of fixture a and b and (count, vcp) of each cycle of the gain run, and
    the (first, end) cycles read at each state of GAIN_STATES."""
    first_error = [-GAIN_ERROR, GAIN_ERROR]
    offsets = ([], [])
    states, reads = [], []
    before = None
    for state in GAIN_STATES:
        if before is None:
            settle = GAIN_START
        else:
            settle = GAIN_SETTLE_VCP if state[1] != before[1] else GAIN_SETTLE
        for f, error in enumerate(first_error):
            offsets[f].extend([error] * settle + [-error] * STEP_CYCLES)
        states += [state] * (settle + STEP_CYCLES)
        reads.append((len(states) - GAIN_READ, len(states)))
        before = state
    return offsets[0], offsets[1], states, reads


def read_windows(reads):
    """Cycles whose pulses the breakpoint grid covers in the gain run: each read and the
    GRID_LEAD cycles before it."""
    cycles = set()
    for first, end in reads:
        cycles.update(range(first - GRID_LEAD, end))
    return sorted(cycles)


def pulse_grid(cycles):
    """The grid of a detector run of `cycles` cycles: full until the cycle after the pump's
    enable, then on the pulses of every cycle."""
    first = DISABLED_CYCLES + 1
    return first, list(range(first, cycles))


def gain_table(charge_a, charge_b, reads, error=GAIN_ERROR):
    """gain[k][j] (A, charge per second of error) at count k and vcp CONTROL[j]: fixture a at
    +error against fixture b at -error over each state's read cycles (charge[n] is cycle n's,
    C). Raises on a gain that is not positive."""
    charge_a = np.asarray(charge_a, dtype=float)
    charge_b = np.asarray(charge_b, dtype=float)
    if charge_a.shape != charge_b.shape:
        raise ValueError(f"fixtures give {charge_a.size} and {charge_b.size} cycles")
    if len(reads) != len(GAIN_STATES):
        raise ValueError(f"{len(reads)} reads for {len(GAIN_STATES)} states")
    table = np.full((len(CODES), len(CONTROL)), np.nan)
    for (k, vcp), (first, end) in zip(GAIN_STATES, reads):
        if first < 1 or end > charge_a.size or end <= first:
            raise ValueError(f"count {k}, vcp {vcp} V: cycles {first} to {end} not measured")
        difference = charge_a[first:end] - charge_b[first:end]
        if not np.all(np.isfinite(difference)):
            raise ValueError(f"count {k}, vcp {vcp} V: a charge is not finite")
        gain = float(np.mean(difference)) / (2 * error)
        if not gain > 0:
            raise ValueError(f"detector and pump gain {gain * 1e6:.4g} uA at count {k}, vcp {vcp} V is not positive")
        table[k, CONTROL.index(vcp)] = gain
    if not np.all(np.isfinite(table)):
        raise ValueError("the gain table misses a count or control point")
    return table


def windows():
    """(error, first cycle, end cycle) of the cycles measured for each error."""
    out = [(0.0, SETTLE_CYCLES - MEASURED_CYCLES, SETTLE_CYCLES)]
    start = SETTLE_CYCLES
    for error in ERRORS[1:]:
        start += STEP_CYCLES
        out.append((error, start - MEASURED_CYCLES, start))
    return out


def state_pwl(states, vdd):
    """PWL bodies of b2, b3 and the meter (vcp) for one (count, vcp) a reference cycle: each
    change ramps over STATE_EDGE from STATE_AT after that cycle's reference edge, after its
    pulses."""
    if not states:
        raise ValueError("no pump state")
    points = {"b2": [], "b3": [], "meter": []}
    last = None
    for n, (k, vcp) in enumerate(states):
        b2, b3 = code_levels(k, vdd)
        now = {"b2": b2, "b3": b3, "meter": vcp}
        if last is None:
            for name in points:
                points[name].append((0.0, now[name]))
        elif now != last:
            t = FIRST_EDGE + n * PERIOD + STATE_AT
            for name in points:
                points[name] += [(t, last[name]), (t + STATE_EDGE, now[name])]
        last = now
    # vcp rises with the supplies
    points["meter"] = [(0.0, 0.0), (RAMP, states[0][1])] + [p for p in points["meter"] if p[0] > RAMP]
    return {name: pwl_text(p) for name, p in points.items()}


def transient_deck(vdd, vdd33, netlist, offsets, enable_at, release_hold=False, pulses=None):
    """Cold start, then the clocked detector and pump at vcp 0.6 V, band count 0.

    offsets: feedback edge offsets, one a reference cycle. enable_at: time of the
    pump's enable edge, or None for a pump enabled with the supplies. release_hold:
    hold is high until enable_at and falls with the enable edge, as at loop closure. The
    bias settles on 1 ns steps; from just before the first clock edge a 1 mV grid source
    into its own resistor puts a breakpoint every GRID, which holds the step there. pulses: cycles from which on the grid covers only the pulses of the
    listed cycles (PULSE_BEFORE to PULSE_AFTER around their reference edges), (first
    cycle, listed cycles); by default the grid runs to the end."""
    offsets = list(offsets) + [offsets[-1]]
    if enable_at is None:
        enable = f"pwl(0 0 {RAMP:g} {vdd:g})"
    else:
        enable = f"pwl(0 0 {pwl_text([(enable_at, 0.0), (enable_at + EN_EDGE, vdd)])})"
    if release_hold:
        points = [(RAMP, vdd), (enable_at, vdd), (enable_at + EN_EDGE, 0.0)]
        hold = [f"vsource_hold source_hold 0 pwl(0 0 {pwl_text(points)})",
                f"rsource_hold source_hold hold {EN_SOURCE:g}"]
    else:
        hold = ["vhold hold 0 0"]
    stop = FIRST_EDGE + (len(offsets) - 0.5) * PERIOD
    fine = FIRST_EDGE - 2 * PERIOD
    if pulses is None:
        grid = [(fine, stop)]
    else:
        first, cycles = pulses
        grid = [(fine, FIRST_EDGE + first * PERIOD - PULSE_BEFORE)]
        grid += [(FIRST_EDGE + n * PERIOD - PULSE_BEFORE, FIRST_EDGE + n * PERIOD + PULSE_AFTER)
                 for n in cycles if n >= first]
    return "\n".join([
        supplies(vdd, vdd33, pwl_text(enable_points(vdd))), cold_start(netlist),
        f"vsupply_refbuf vdd_refbuf 0 pwl(0 0 {RAMP:g} {vdd:g})",
        f"vsupply_pfd vdd_pfd 0 pwl(0 0 {RAMP:g} {vdd:g})",
        f"vgrid grid 0 pwl(0 0 {grid_points(grid)})",
        "rgrid grid 0 1k",
        f"vsource_ref source_ref 0 pwl({square_pwl([0.0] * len(offsets), REF_HIGH)})",
        "rsource_ref source_ref pad_ref 50",
        "cpad_ref pad_ref 0 0.5p",
        "xrefbuf vdd_refbuf 0 pad_ref ref refbuf",
        "xdiv4 vdd 0 ref clk80 div4",
        "cclk80 clk80 0 5f",
        f"vsource_fb source_fb 0 pwl({square_pwl(offsets, REF_HIGH)})",
        "rsource_fb source_fb pad_fb 50",
        "cpad_fb pad_fb 0 0.5p",
        "xfbdriver vdd 0 pad_fb fb refbuf",
        "xpfd vdd_pfd 0 ref fb up upb dn dnb pfd",
        *hold, "vb2 b2 0 0", "vb3 b3 0 0",
        f"vsource_en source_en 0 {enable}",
        f"rsource_en source_en en {EN_SOURCE:g}",
        "xcp vdd_cp 0 up upb dn dnb icp_ref vpark hold en b2 b3 vcp cp",
        "rmeter vcp meter 1", f"vmeter meter 0 pwl(0 0 {RAMP:g} {NOMINAL:g})",
        spice.control(f"tran {COARSE:g} {stop:g} {fine:g} uic",
                      ["v(pad_ref)", "v(ref)", "v(fb)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "v(en)",
                       "i(vmeter)", "i(vsupply_refbuf)", "i(vsupply_pfd)", "i(vsupply_cp)"]),
    ])


def enable_time():
    """The pump's enable edge: half a period before reference edge DISABLED_CYCLES, between pulses."""
    return FIRST_EDGE + (DISABLED_CYCLES - 0.5) * PERIOD


def park_deck(vdd, vdd33, netlist, start, en_first):
    """Loop filter charged to `start`, hold rises at HOLD_AT_TIME with the pump's en at en_first,
    en toggles PARK_SETTLE later."""
    toggle = HOLD_AT_TIME + PARK_SETTLE
    stop = toggle + PARK_READ
    first = vdd if en_first else 0.0
    en = [(0.0, first), (toggle, first), (toggle + STATE_RAMP, vdd - first)]
    hold = [(0.0, 0.0), (HOLD_AT_TIME, 0.0), (HOLD_AT_TIME + STATE_RAMP, vdd)]
    return "\n".join([
        supplies(vdd, vdd33, pwl_text(enable_points(vdd)), pump_ramp=False), cold_start(netlist),
        filter_charge(netlist, "xlpf", start),
        "vup up 0 0", f"vupb upb 0 pwl(0 0 {RAMP:g} {vdd:g})",
        "vdn dn 0 0", f"vdnb dnb 0 pwl(0 0 {RAMP:g} {vdd:g})",
        "vb2 b2 0 0", "vb3 b3 0 0",
        f"ven_cp en 0 pwl({pwl_text(en)})",
        f"vhold hold 0 pwl({pwl_text(hold)})",
        "xcp vdd_cp 0 up upb dn dnb icp_ref vpark hold en b2 b3 vcp cp",
        "xlpf vcp vctrl 0 lpf",
        spice.control(f"tran {DC_STEP:g} {stop:g} 0 {DC_MAX_STEP:g} uic",
                      ["v(vcp)", "v(xlpf.zero)", "v(vpark)"]),
    ])


def filter_charge(netlist, instance, level):
    """.ic that starts every capacitor of the lpf cell at `level`: its nets and the kit
    capacitor's inner node behind its series resistor, which uic would otherwise start at 0."""
    nodes, inside = [], False
    for line in netlist.splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1].lower() == "lpf"
            ports = [word.lower() for word in words[2:]]
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("x") and "cap_cmim" in (word.lower() for word in words):
            plus = words[1].lower()
            nodes.append(f"{instance}.{key}.1")
            if plus not in ports:
                nodes.append(f"{instance}.{plus}")
    if not nodes:
        raise ValueError("no cap_cmim in the lpf cell")
    return ".ic " + " ".join(f"v({node})={level:g}" for node in dict.fromkeys(nodes))


def settling_time(t, x, t0, target, band):
    """Time from t0 to the last sample of x outside target +- band; x must end inside."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if t.size != x.size or t.size < 2 or not np.all(np.isfinite(x)):
        raise ValueError("t and x need the same length, at least 2, and finite x")
    after = t >= t0
    if after.sum() < 2:
        raise ValueError(f"fewer than 2 points after {t0:.4g} s")
    t, x = t[after], x[after]
    outside = np.nonzero(np.abs(x - target) > band)[0]
    if outside.size and outside[-1] == x.size - 1:
        raise ValueError(f"still {x[-1] - target:+.3g} from {target:g} at {t[-1]:.4g} s")
    if outside.size == 0:
        return 0.0
    return t[outside[-1] + 1] - t0


def farthest(values, target):
    """The value farthest from target."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need finite values")
    return float(values[np.argmax(np.abs(values - target))])


def window_mean(t, x, t_start, t_stop):
    """Time average of x over [t_start, t_stop]."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    inside = (t >= t_start) & (t <= t_stop)
    if inside.sum() < 2:
        raise ValueError(f"fewer than 2 points between {t_start:.4g} and {t_stop:.4g} s")
    return np.trapezoid(x[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def grid_points(spans):
    """PWL body toggling 0 and 1 mV every GRID over each (start, stop) span, spans in rising
    order: each point is a breakpoint; between spans the source holds."""
    words, level, last = [], 0, -np.inf
    for start, stop in spans:
        if not start < stop or start < last:
            raise ValueError(f"grid span {start:.6g} to {stop:.6g} s is empty or out of order")
        for n in range(int((stop - start) / GRID + 1e-9) + 1):
            t = start + n * GRID
            if t > last:
                words.append(f"{t * 1e12:.1f}p {level * 1e-3:g}")
                level ^= 1
                last = t
    return " ".join(words)


def cycle_charges(t, i, starts):
    """Charge (C) of i over [starts[k], starts[k+1]) for each pair of consecutive starts."""
    t, i = np.asarray(t, dtype=float), np.asarray(i, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if t.size != i.size or t.size < 2:
        raise ValueError("t and i need the same length, at least 2")
    if starts.size < 2 or not np.all(np.isfinite(starts)) or np.any(np.diff(starts) <= 0):
        raise ValueError("need at least two finite, increasing cycle starts")
    if starts[0] < t[0] or starts[-1] > t[-1]:
        raise ValueError("cycle starts outside the waveform")
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    return np.diff(np.interp(starts, t, cumulative))


def following(cause, effect, within):
    """For each cause edge, the first effect edge after it if it comes within `within`, else NaN.

    A buffer's first output edge can be missing (its output may start high), so
    cycles are counted on the source edges."""
    cause = np.asarray(cause, dtype=float)
    effect = np.asarray(effect, dtype=float)
    out = np.full(cause.size, np.nan)
    for n, edge in enumerate(cause):
        later = effect[effect > edge]
        if later.size and later[0] - edge < within:
            out[n] = later[0]
    return out


def pulse_widths(rises, falls, t_start, t_stop):
    """Width of each pulse that rises and falls inside [t_start, t_stop)."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    widths = []
    for rise in rises[(rises >= t_start) & (rises < t_stop)]:
        later = falls[falls > rise]
        if later.size and later[0] < t_stop:
            widths.append(later[0] - rise)
    if not widths:
        raise ValueError(f"no whole pulse between {t_start:.4g} and {t_stop:.4g} s")
    return np.array(widths)


def delays(cause, effect, t_start, t_stop):
    """For each cause edge in the window, the time to the first effect edge after it."""
    cause = np.asarray(cause, dtype=float)
    effect = np.asarray(effect, dtype=float)
    out = []
    for edge in cause[(cause >= t_start) & (cause < t_stop)]:
        later = effect[effect > edge]
        if later.size == 0:
            raise ValueError(f"no effect edge after {edge:.4g} s")
        out.append(later[0] - edge)
    if not out:
        raise ValueError(f"no cause edge between {t_start:.4g} and {t_stop:.4g} s")
    return np.array(out)


def measure_dc(corner):
    states = dc_states()
    folder = corner.run("dc", corner.deck("cp currents", dc_deck(corner.vdd, corner.vdd33, corner.netlist.read_text())))
    w = spice.read_wrdata(folder / "out.txt")
    names = [f"{kind} k{k} vcp {vcp}" for kind, k, vcp in states]
    meter = settled(state_readings(w["time"], w["i(vmeter)"], len(states)), SETTLED_ABS, SETTLED_REL, names)
    supply = -state_readings(w["time"], w["i(vsupply_cp)"], len(states))[:, 0]
    index = {state: n for n, state in enumerate(states)}
    up = np.array([[meter[index[("up", k, v)]] for v in CONTROL] for k in CODES])
    dn = np.array([[-meter[index[("dn", k, v)]] for v in CONTROL] for k in CODES])
    middle = CONTROL.index(NOMINAL)
    spice.figure("icp_up_ua", up[0, middle] * 1e6)
    spice.figure("icp_dn_ua", dn[0, middle] * 1e6)
    spice.figure("mismatch_max_pct", abs(worst(mismatch_pct(up, dn))))
    mean = 0.5 * (up + dn)
    for k in CODES:
        spice.figure(f"icp_ua_k{k}", mean[k, middle] * 1e6)
    span = (mean.max(axis=1) - mean.min(axis=1)) / mean[:, middle]
    spice.figure("icp_span_pct", 100 * span.max())
    hold = [meter[index[("hold", 0, v)]] for v in HOLD_AT]
    spice.figure("vcp_hold_v", zero_crossing(HOLD_AT, hold))
    spice.figure("park_ohm", (HOLD_AT[0] - HOLD_AT[1]) / (hold[1] - hold[0]))
    spice.figure("steer_leak_na", 1e9 * max(abs(meter[index[(kind, 0, NOMINAL)]]) for kind in ("steer_up", "steer_dn")))
    spice.figure("leak_off_na", 1e9 * max(abs(meter[index[("off", 0, v)]]) for v in LEAK_AT))
    spice.figure("idd_off_ua", 1e6 * max(supply[index[("off", 0, v)]] for v in LEAK_AT))
    return mean


def detector_edges(w, vdd, cycles):
    """Reference edges at the pfd (one per source edge, NaN where refbuf missed one), feedback
    edges and source edges; raises unless edges 1..cycles are all there."""
    t = w["time"]
    pad = edges.crossings(t, w["v(pad_ref)"], REF_HIGH / 2)
    ref = following(pad, edges.crossings(t, w["v(ref)"], vdd / 2), PERIOD / 2)
    if ref.size < cycles + 1 or not np.all(np.isfinite(ref[1:cycles + 1])):
        raise spice.BenchError(f"reference edges missing: {int(np.isfinite(ref).sum())} of {cycles + 1}")
    return ref, edges.crossings(t, w["v(fb)"], vdd / 2), pad


GAIN_BIAS = {"xbandgap": ("bandgap", ("vdd33", "0", "bias_en", "vbg"))}
GAIN_BIAS.update({f"xbias_{f}": ("bias", ("vdd33", "0", "vbg", "bias_en", f"icp_ref_{f}", f"vb_cml_{f}",
                                            f"vb_vco_{f}", f"vpark_{f}")) for f in FIXTURES})
GAIN_VECTORS = [f"{kind}_{f})" for f in FIXTURES for kind in ("v(pad_ref", "v(ref", "v(fb", "i(vmeter")]


def gain_deck(vdd, vdd33, netlist, schedule=None, vectors=(), grid_cycles=()):
    """The gain run: both fixtures from a cold start with their pumps enabled, one bandgap, the
    reference source shared behind each fixture's own 50 ohm and pad; the grid on the first
    clock edge and around each read. schedule: gain_schedule's four lists (its own by
    default); vectors: saved beside GAIN_VECTORS; grid_cycles: cycles gridded as the reads
    are, beside them."""
    offsets_a, offsets_b, states, reads = gain_schedule() if schedule is None else schedule
    offsets = {"a": offsets_a + [offsets_a[-1]], "b": offsets_b + [offsets_b[-1]]}
    pwl = state_pwl(states + [states[-1]], vdd)
    cycles = len(offsets["a"])
    stop = FIRST_EDGE + (cycles - 0.5) * PERIOD
    fine = FIRST_EDGE - 2 * PERIOD
    spans = [(fine, FIRST_EDGE + PERIOD - PULSE_BEFORE)]
    spans += [(FIRST_EDGE + n * PERIOD - PULSE_BEFORE, FIRST_EDGE + n * PERIOD + PULSE_AFTER)
              for n in sorted(set(read_windows(reads)) | set(grid_cycles)) if n >= 1]
    nodes = hinted_nodes(netlist, GAIN_BIAS)
    ramp = f"pwl(0 0 {RAMP:g} {vdd:g})"
    lines = [
        f"vvdd33 vdd33 0 pwl(0 0 {RAMP:g} {vdd33:g})", f"vvdd vdd 0 {ramp}", f"vsupply_cp vdd_cp 0 {ramp}",
        f"vbias_en bias_en 0 pwl({pwl_text(enable_points(vdd))})",
        ".ic " + " ".join(f"v({node})=0" for node in nodes) if nodes else "",
        "xbandgap vdd33 0 bias_en vbg bandgap",
        f"vgrid grid 0 pwl(0 0 {grid_points(spans)})", "rgrid grid 0 1k",
        f"vsource_ref source_ref 0 pwl({square_pwl([0.0] * cycles, REF_HIGH)})",
        "vhold hold 0 0", f"vb2 b2 0 pwl({pwl['b2']})", f"vb3 b3 0 pwl({pwl['b3']})",
        f"vsource_en source_en 0 {ramp}", f"rsource_en source_en en {EN_SOURCE:g}",
    ]
    for f in FIXTURES:
        lines += [
            f"xbias_{f} vdd33 0 vbg bias_en icp_ref_{f} vb_cml_{f} vb_vco_{f} vpark_{f} bias",
            f"rsource_ref_{f} source_ref pad_ref_{f} 50", f"cpad_ref_{f} pad_ref_{f} 0 0.5p",
            f"xrefbuf_{f} vdd 0 pad_ref_{f} ref_{f} refbuf",
            f"xdiv4_{f} vdd 0 ref_{f} clk80_{f} div4", f"cclk80_{f} clk80_{f} 0 5f",
            f"vsource_fb_{f} source_fb_{f} 0 pwl({square_pwl(offsets[f], REF_HIGH)})",
            f"rsource_fb_{f} source_fb_{f} pad_fb_{f} 50", f"cpad_fb_{f} pad_fb_{f} 0 0.5p",
            f"xfbdriver_{f} vdd 0 pad_fb_{f} fb_{f} refbuf",
            f"xpfd_{f} vdd 0 ref_{f} fb_{f} up_{f} upb_{f} dn_{f} dnb_{f} pfd",
            f"xcp_{f} vdd_cp 0 up_{f} upb_{f} dn_{f} dnb_{f} icp_ref_{f} vpark_{f} hold en b2 b3 vcp_{f} cp",
            f"rmeter_{f} vcp_{f} meter_{f} 1", f"vmeter_{f} meter_{f} 0 pwl({pwl['meter']})",
        ]
    lines.append(spice.control(f"tran {COARSE:g} {stop:g} {fine:g} uic", GAIN_VECTORS + list(vectors)))
    return "\n".join(line for line in lines if line)


def gain_charges(w, vdd, cycles):
    """Charge into vcp (C) of each reference cycle 0..cycles-1 of fixture a and b, NaN for
    cycle 0; each fixture's cycles run from its own reference edges at its pfd."""
    out = []
    for f in FIXTURES:
        missing = [name for name in (f"v(pad_ref_{f})", f"v(ref_{f})", f"v(fb_{f})", f"i(vmeter_{f})") if name not in w]
        if missing:
            raise spice.BenchError(f"gain run: no {', '.join(missing)}")
        wave = {"time": w["time"], "v(pad_ref)": w[f"v(pad_ref_{f})"], "v(ref)": w[f"v(ref_{f})"],
                "v(fb)": w[f"v(fb_{f})"]}
        ref = detector_edges(wave, vdd, cycles)[0]
        out.append(np.concatenate([[np.nan], cycle_charges(w["time"], w[f"i(vmeter_{f})"], ref[1:cycles + 1])]))
    return out


def read_gains(folder, vdd):
    """The gain table of a gain run's folder; raises where a gain is not positive."""
    w = spice.read_wrdata(folder / "out.txt")
    _, _, states, reads = gain_schedule()
    try:
        return gain_table(*gain_charges(w, vdd, len(states)), reads)
    except ValueError as exc:
        raise spice.BenchError(f"detector gain: {exc}") from exc


def print_gains(table, dc):
    """Gain at each count and control point beside its ratio to that state's dc current."""
    dc = np.asarray(dc, dtype=float)
    if dc.shape != table.shape or not np.all(dc > 0):
        raise ValueError(f"dc currents {dc.shape} do not match the gain table {table.shape}")
    for k in CODES:
        for j, vcp in enumerate(CONTROL):
            name = f"k{k}_v{int(round(vcp * 10))}"
            spice.figure(f"gain_ua_{name}", table[k, j] * 1e6)
            spice.figure(f"gain_ratio_{name}", table[k, j] / dc[k, j])
    ratio = table / dc
    spice.figure("gain_ratio_min", ratio.min())
    spice.figure("gain_ratio_max", ratio.max())


# the model bench's gain run: gain_deck's run without the states that decide no figure at any
# corner, read as there. A read moves by 2 to 5% with the history before it (the cycles at
# opposite errors before the swap, the mirror after a count step, the replica amplifier after
# a vcp step and its direction); reads of the pump's lowest and highest states alone, after
# histories made up for them, gave the bandwidths within 1% at typical but 5% low at slow,
# whose narrowest loop is at count 3 and 0.6 V and widest at count 1 and 0.9 V. So the run
# keeps gain_deck's sequence and drops only counts 2, 1 and 0 at 0.6 V, which follow count 3's
# read there: every other read has gain_deck's history up to its own vcp step, and at 0.3 V
# and count 3 at 0.6 V its very cycles. At 0.6 V counts 0 to 2 take their own dc current times
# count 3's ratio of gain to dc current (their ratios lie within 0.8% of it at typical). Then
# MODEL_DETECTOR_CYCLES at zero error at MODEL_DETECTOR_STATE, after the last read, for the
# detector's reset pulse and edges, read in the last of them as the detector run reads them
MODEL_GAIN_STATES = tuple([(k, 0.3) for k in CODES] + [(3, 0.6)] + [(k, 0.9) for k in CODES])
MODEL_DETECTOR_STATE = (0, 0.6)
MODEL_DETECTOR_CYCLES = 3


def model_gain_schedule(states=MODEL_GAIN_STATES, detector=MODEL_DETECTOR_CYCLES):
    """gain_schedule's four lists (offsets of fixture a and b, (count, vcp) of each cycle, read
    cycles of each state) over `states` by gain_schedule's own rule, then `detector` cycles at
    zero error at MODEL_DETECTOR_STATE."""
    if not states:
        raise ValueError("no pump state")
    for k, vcp in states:
        code_levels(k, 1.0)
        if vcp not in CONTROL:
            raise ValueError(f"vcp {vcp} V is not one of {CONTROL}")
    first_error = [-GAIN_ERROR, GAIN_ERROR]
    offsets = ([], [])
    cycles, reads = [], []
    before = None
    for state in states:
        if before is None:
            settle = GAIN_START
        else:
            settle = GAIN_SETTLE_VCP if state[1] != before[1] else GAIN_SETTLE
        for f, error in enumerate(first_error):
            offsets[f].extend([error] * settle + [-error] * STEP_CYCLES)
        cycles += [state] * (settle + STEP_CYCLES)
        reads.append((len(cycles) - GAIN_READ, len(cycles)))
        before = state
    for f in range(len(first_error)):
        offsets[f].extend([0.0] * detector)
    cycles += [MODEL_DETECTOR_STATE] * detector
    return offsets[0], offsets[1], cycles, reads


def model_detector_cycle(schedule):
    """The cycle of a model gain schedule whose pulses the detector's figures are read from: its
    last, at zero error after every read."""
    offsets_a, offsets_b, cycles, reads = schedule
    last = len(cycles) - 1
    if last < 1 or offsets_a[last] != 0.0 or offsets_b[last] != 0.0 or any(end > last for _, end in reads):
        raise ValueError("the schedule does not end at zero error after its reads")
    return last


# the model bench's dc run: the up and down states and the pump's two steered states (its
# leakage), each held MODEL_DC_HOLD (dc_deck's own) after a cold start of MODEL_DC_START; after
# 1 and 1.5 us a state at slow still moved by 1.6 and 2 times its allowance
MODEL_DC_HOLD = STATE_HOLD
MODEL_DC_START = 2.5e-6


def model_dc_states():
    return [state for state in dc_states() if state[0] not in ("hold", "off")]


def model_gains(w, vdd, schedule):
    """{(count, vcp): gain (A)} of a model gain run's waveforms, read as gain_table reads them;
    raises on a gain that is not positive or a read outside the run."""
    _, _, cycles, reads = schedule
    charge_a, charge_b = gain_charges(w, vdd, len(cycles))
    gains = {}
    for (first, end) in reads:
        state = cycles[first]
        if first < 1 or end > charge_a.size or end <= first:
            raise spice.BenchError(f"count {state[0]}, vcp {state[1]} V: cycles {first} to {end} not measured")
        difference = charge_a[first:end] - charge_b[first:end]
        gain = float(np.mean(difference)) / (2 * GAIN_ERROR)
        if not (np.isfinite(gain) and gain > 0):
            raise spice.BenchError(f"detector and pump gain {gain * 1e6:.4g} uA at count {state[0]}, "
                                   f"vcp {state[1]} V is not positive")
        gains[state] = gain
    return gains


def measure_transient(corner, dc):
    netlist = corner.netlist.read_text()
    start = [0.0] * (DISABLED_CYCLES + ENABLE_CYCLES + 1)
    grid = pulse_grid(len(start))
    jobs = [("transient", corner.deck("cp detector", transient_deck(
                corner.vdd, corner.vdd33, netlist, feedback_delays(), enable_time(),
                pulses=pulse_grid(len(feedback_delays()))))),
            ("enabled", corner.deck("cp detector, pump enabled throughout", transient_deck(
                corner.vdd, corner.vdd33, netlist, start, None, pulses=grid))),
            ("closure", corner.deck("cp detector, hold released with the enable", transient_deck(
                corner.vdd, corner.vdd33, netlist, start, enable_time(), release_hold=True, pulses=grid)))]
    folder, reference_folder, closure_folder = corner.run_many(jobs)
    w = spice.read_wrdata(folder / "out.txt")
    t = w["time"]
    level = corner.vdd / 2
    cycles = len(feedback_delays())
    ref, fb, pad = detector_edges(w, corner.vdd, cycles)

    enabled = edges.crossings(t, w["v(en)"], level)
    if enabled.size != 1 or not ref[DISABLED_CYCLES - 1] < enabled[0] < ref[DISABLED_CYCLES]:
        raise spice.BenchError(f"pump enable edges {enabled} not between reference edges "
                               f"{DISABLED_CYCLES - 1} and {DISABLED_CYCLES}")
    end = DISABLED_CYCLES + ENABLE_CYCLES
    net = cycle_charges(t, w["i(vmeter)"], [enabled[0], ref[end]])[0]
    reference = spice.read_wrdata(reference_folder / "out.txt")
    ref_enabled = detector_edges(reference, corner.vdd, end)[0]
    steady = cycle_charges(reference["time"], reference["i(vmeter)"], [enabled[0], ref_enabled[end]])[0]
    spice.figure("enable_net_fc", net * 1e15)
    spice.figure("enable_signed_fc", (net - steady) * 1e15)
    spice.figure("enable_charge_fc", abs(net - steady) * 1e15)
    closure = spice.read_wrdata(closure_folder / "out.txt")
    ref_closure = detector_edges(closure, corner.vdd, end)[0]
    closed = edges.crossings(closure["time"], closure["v(en)"], level)
    if closed.size != 1 or abs(closed[0] - enabled[0]) > EN_EDGE:
        raise spice.BenchError(f"closure run: pump enable edges {closed}, {enabled[0]:.6g} s expected")
    released = cycle_charges(closure["time"], closure["i(vmeter)"], [closed[0], ref_closure[end]])[0]
    spice.figure("closure_signed_fc", (released - steady) * 1e15)
    spice.figure("closure_charge_fc", abs(released - steady) * 1e15)
    charge = np.concatenate([[np.nan], cycle_charges(t, w["i(vmeter)"], ref[1:cycles + 1])])
    results = {}
    for error, first, end in windows():
        results[error] = np.mean(charge[first:end])
    for error in ERRORS:
        spice.figure(f"q_{NAMES[error]}_fc", results[error] * 1e15)
    gain = (results[10e-12] - results[-10e-12]) / 20e-12
    spice.figure("gain_ua", gain * 1e6)
    spice.figure("offset_ps", -results[0.0] / gain * 1e12)

    first, end = windows()[0][1:]
    t0, t1 = ref[first], ref[end]
    up_rise = edges.crossings(t, w["v(up)"], level)
    dn_rise = edges.crossings(t, w["v(dn)"], level)
    up_fall = edges.crossings(t, w["v(up)"], level, rising=False)
    dn_fall = edges.crossings(t, w["v(dn)"], level, rising=False)
    spice.figure("pulse_up_ps", np.mean(pulse_widths(up_rise, up_fall, t0, t1)) * 1e12)
    spice.figure("pulse_dn_ps", np.mean(pulse_widths(dn_rise, dn_fall, t0, t1)) * 1e12)
    spice.figure("delay_ref_up_ps", np.mean(delays(ref, up_rise, t0, t1)) * 1e12)
    spice.figure("delay_fb_dn_ps", np.mean(delays(fb, dn_rise, t0 - PERIOD / 4, t1 - PERIOD / 4)) * 1e12)
    spice.figure("refbuf_delay_ps", np.mean(delays(pad, ref, t0 - PERIOD / 2, t1 - PERIOD / 2)) * 1e12)

    keep = (t >= t0) & (t <= t1)
    current = {}
    for name in ("refbuf", "pfd", "cp"):
        drawn = power.average_power(t[keep], {name: (corner.vdd, -w[f"i(vsupply_{name})"][keep])})
        current[name] = drawn / corner.vdd
        spice.figure(f"idd_{name}_ua", current[name] * 1e6)
    spice.figure("idd_detector_ua", 1e6 * sum(current.values()))


def measure_park(corner):
    """Settling from each end of the control range and the park level at both enable levels."""
    netlist = corner.netlist.read_text()
    jobs = []
    for start in PARK_FROM:
        en_first = start > PARK
        text = park_deck(corner.vdd, corner.vdd33, netlist, start, en_first)
        jobs.append((f"park_{start:g}", corner.deck(f"cp park from {start:g} V", text)))
    folders = corner.run_many(jobs)
    toggle = HOLD_AT_TIME + PARK_SETTLE
    level = {0: [], 1: []}
    slowest = 0.0
    for start, folder in zip(PARK_FROM, folders):
        w = spice.read_wrdata(folder / "out.txt")
        t = w["time"]
        begin = HOLD_AT_TIME + STATE_RAMP / 2
        for node in ("v(vcp)", "v(xlpf.zero)"):
            before = float(np.interp(HOLD_AT_TIME, t, w[node]))
            if abs(before - start) > PARK_BAND:
                raise spice.BenchError(f"park from {start:g} V: {node} is {before:.3f} V when hold rises")
        settle = max(settling_time(t, w[node], begin, PARK, PARK_BAND) for node in ("v(vcp)", "v(xlpf.zero)"))
        name = "low" if start < PARK else "high"
        spice.figure(f"park_settle_{name}_us", settle * 1e6)
        slowest = max(slowest, settle)
        en_first = int(start > PARK)
        level[en_first].append(window_mean(t, w["v(vcp)"], toggle - PARK_READ / 2, toggle))
        level[1 - en_first].append(window_mean(t, w["v(vcp)"], t[-1] - PARK_READ / 2, t[-1]))
    spice.figure("park_settle_us", slowest * 1e6)
    for en in (0, 1):
        spice.figure(f"park_en{en}_v", farthest(level[en], PARK))
    spice.figure("park_error_mv", 1e3 * abs(farthest(level[0] + level[1], PARK) - PARK))


def main():
    corner = spice.Corner()
    dc = measure_dc(corner)
    measure_park(corner)
    measure_transient(corner, dc)


if __name__ == "__main__":
    main()
