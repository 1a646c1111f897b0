"""Loop model bench: measures what the loop model's fit needs at the corner, fits it and runs it.

Measured in this run: the loaded VCO's table f(band, vctrl) at its five control points
(the vco bench's deck, each point from its own operating point and counted over 0.7 to
1.05 ns after the kick on the same 2 ps grid), the early offset at codes 0, 7 and 15
(the same deck at 0.6 V run on to 15 ns and counted again over 12 to 15 ns; the model
takes the settled table, design review R25) and the band settling after the change 8 to
7 (design review R19); the pump's dc current at each band count and vcp 0.3, 0.6 and 0.9
V, its mismatch and leakage (the cp bench's slow transient through those states); the
detector and pump's gain (the charge slope over +-10 ps) by the cp bench's gain deck at
every count at vcp 0.3 and 0.9 V and at count 3 at 0.6 V, counts 0 to 2 at 0.6 V taking
their own dc current times count 3's ratio of gain to dc current there; the detector's
reset pulse and the refbuf's and pfd's edges from the same run, in a cycle at zero error
after its reads; the filter's impedance (.ac of the lpf cell, fitted to the formula of
model.loop.Filter), the VCO's small-signal load on vctrl at 0.3, 0.6 and 0.9 V, the
regulator and bias start and the varactor taps' settling from a discharged state, the
VCO's supply pushing, and the device noise of pump, refbuf, detector, divider, regulator
and bandgap (.noise at their operating points). The VCO's own phase noise is vco_pn's
estimate on its lighter plan (vco_pn.loop_phase_noise) at band 7 and 0.6 V, whose
early-offset run is the estimate's reference run, taken to 9.92 GHz (an estimate: the
vco's own noise is about a tenth of the jitter).

Printed: the loop's bandwidth and phase margin over every band, control point and N; the
rms jitter from 10 kHz to 100 MHz at 9.92 GHz with each source's share (an estimate from
simulated device noise, not a periodic noise analysis, which ngspice lacks); cold start
from the logic's cocotb bench run against the edge model at this fit, with the
sequence's sum from the linear loop beside it. The fit is written to fit.json in the run
folder.
"""

import pathlib
import re
import subprocess
import sys
import time

import numpy as np
from scipy import optimize

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spice  # noqa: E402
import cp as cp_bench  # noqa: E402
import supply as supply_bench  # noqa: E402
import vco as vco_bench  # noqa: E402
from measure import _check, edges  # noqa: E402
from model import loop, noise  # noqa: E402
from model.fit import CornerFit, save_fit  # noqa: E402

F_REF = 320e6
DIVIDES = (30, 31)
TARGETS = {30: 9.60e9, 31: 9.92e9}
JITTER_N = 31
CONTROL = vco_bench.CONTROL
LOAD_AT = (0.3, 0.6, 0.9)
CLK80 = 4 / F_REF

# vco table: the vco bench's band deck, each point run to TABLE_STOP and counted over EARLY on
# its 2 ps grid, the zero crossings placed by a cubic through the four samples around each (a
# straight line between two samples errs by up to 20 fs at 2 ps, 0.8 MHz over this window).
# Against the vco bench's count over 0.7 to 1.4 ns the bandwidths and margin moved by less than
# 0.5% at typical; windows that end earlier read the oscillator's start and moved bw_max by 1 to
# 4%; a 3 ps grid moved the table by 13 MHz and KVCO by up to 2% point to point
TABLE_STOP = 1.05e-9
EARLY = (0.7e-9, 1.05e-9)

# early offset (design review R25): the table's deck at 0.6 V run on to OFFSET_STOP at these
# codes and counted again over LATE on the same grid. The settled read moves by less than
# 0.05 MHz from 12 ns to 60 ns at typical; the late window's halves must agree within
# LATE_DRIFT_MAX. On a 4 ps grid the early count of a few periods beat with the grid and moved
# the offsets by up to 1.1 MHz: both counts stay on the table's grid
OFFSET_CODES = (0, 7, 15)
OFFSET_AT = 0.6
LATE = (12e-9, 15e-9)
OFFSET_STOP = 15.05e-9
LATE_DRIFT_MAX = 0.2e6

# the vco's own phase noise for the jitter sum: vco_pn's estimate on its lighter plan at the
# middle offset code's point (band 7 at 0.6 V, about 160 MHz under 9.92 GHz at typical), whose
# offset run is the estimate's reference run: its kicks and pushes are sources at zero there,
# the same source corners and so the same time points as the kicked run, from 1.5 ns on, after
# the early window. L is taken to 9.92 GHz by the square of the frequency ratio; the band's
# bank and varactor differ from those of the 9.92 GHz point (an estimate; the vco's own noise is
# about a tenth of the jitter). The kicks' spacing is set from PN_GUESS (their phases are read
# from the run), so that the reference can run with the table
PN_CODE = 7
PN_GUESS = 9.76e9

# band settling: 8 to 7 flips every bit and clears b3, the bank's slowest (design review R19),
# on the vco bench's band-change deck (its 4 ps grid: on 6 ps the run stopped at slow on a
# timestep too small in the output buffer) run to BAND_STOP. The run is referred to its own
# level over its last BAND_FINAL, not to a second run held at code 7: the oscillator's own
# start is inside 2 MHz after 4 ns, and at typical both gave 24.77 ns. It must stay inside the
# tolerance for BAND_HOLD before the end (33 ns after the change at slow leaves 5 ns in hand),
# and the halves of its last BAND_FINAL must agree within BAND_FINAL_DRIFT (a quarter of the
# tolerance; 0.02 and 0.16 MHz at typical and slow), so that a run still moving at its end is
# not read as settled
BAND_CHANGE = (8, 7)
BAND_STOP = 50e-9
BAND_FINAL = 5e-9
BAND_FINAL_DRIFT = 0.5e6
BAND_HOLD = 10e-9

# filter: .ac points and the fit's band
LPF_START = 1e3
LPF_STOP = 1e9
LPF_POINTS = 20

# supply and taps from a discharged state
START_STOP = 6e-6
TAP_BAND = 3e-3

# pushing: vreg moved by this much in series, each way
PUSH = 20e-3

# noise: .noise sweep
NOISE_START = 1e3
NOISE_STOP = 1e11
NOISE_POINTS = 20

# divider's last stage, driven as from the third stage
STAGE_PERIOD = 1 / 2.56e9
STAGE_EDGE = 60e-12
STAGE_SOURCE = 1e3
STAGE_STOP = 9e-9
STAGE_READ = 6e-9

# cold-start sequence (architecture: logic): waits and counts in clk80 cycles
SUPPLY_WAIT = 2.75e-6  # the sequencer: 20 then 200 clk80 cycles from ldo_en to the first count
STEP_WAIT_CYCLES = 16
COUNT_CYCLES = 256
SYNC_CYCLES = 4
COUNTS = 5
LOCK_CYCLES = 64
PHERR = 150e-12
LOCK_BOUND = 25e-12
COLD_START_TIMEOUT = 900


# filter fit

def lpf_deck():
    """A 1 A ac current into vcp; vcp held at 0.6 V at dc through 1 Tohm, which is
    open at every frequency of the sweep."""
    return "\n".join([
        "vbias bias 0 0.6",
        "rbias bias vcp 1e12",
        "iac 0 vcp dc 0 ac 1",
        "xlpf vcp vctrl 0 lpf",
        spice.control(f"ac dec {LPF_POINTS} {LPF_START:g} {LPF_STOP:g}",
                      ["vr(vctrl)", "vi(vctrl)"]),
    ])


def fit_filter(f, z, first):
    """Filter whose impedance best matches z(f) in relative complex error, from `first`."""
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape or f.size < 6:
        raise ValueError("need at least 6 points of f and z, equal in shape")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))) or np.any(z == 0):
        raise ValueError("f or z is not finite, or z is zero")
    names = ("r1", "c1", "c2", "r3", "c3")
    start = np.log([getattr(first, name) for name in names])

    def build(x):
        return loop.Filter(**dict(zip(names, np.exp(x))))

    def residual(x):
        error = build(x).impedance(f) / z - 1
        return np.concatenate([error.real, error.imag])

    # each value within a factor of 100 of the first guess
    result = optimize.least_squares(residual, start, bounds=(start - np.log(100), start + np.log(100)),
                                    x_scale=1.0, xtol=1e-14, ftol=1e-14, gtol=1e-14)
    filt = build(result.x)
    return filt, float(np.max(np.abs(filt.impedance(f) / z - 1)))


# varactor load on vctrl

def load_deck(state):
    """The VCO with its loads at its dc operating point, fed at the supply's values under
    load (a small-signal fixture: ideal sources at measured levels), ac 1 V on vctrl."""
    sources = "\n".join(f"vsource_{node} {node} 0 {state[node]:.6f}" for node in ("vreg", "vb_cml", "vb_vco"))
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for k, vctrl in enumerate(LOAD_AT):
        lines += [f"alter vcontrol dc = {vctrl}", "ac lin 1 1e6 1e6",
                  "let current_real = real(i(vcontrol))", "let current_imaginary = imag(i(vcontrol))",
                  f"wrdata load_{k}.txt current_real current_imaginary", "destroy all"]
    lines.append(".endc")
    return "\n".join([
        "vvdd33 vdd33 0 {vdd33}", "vvdd vdd 0 {vdd}", sources,
        f"vcontrol vctrl 0 dc {LOAD_AT[0]} ac 1", vco_bench.bits(8),
        "xvco vreg 0 vctrl b0 b1 b2 b3 vb_vco tankp tankn vco", vco_bench.loads(),
        "\n".join(lines)])


def load_capacitance(path, f=1e6):
    """Capacitance (F) from the ac current of a 1 V source at f."""
    if not pathlib.Path(path).is_file():
        raise spice.BenchError(f"{path} was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape != (1, 3) or not np.all(np.isfinite(data)):
        raise spice.BenchError(f"{path}: expected one point of frequency, real and imaginary current")
    return abs(data[0, 2]) / (2 * np.pi * f)


# supply start and taps

def start_deck():
    """The supply bench's cold start without ripple, with the varactor cell on vreg and the
    control held at the park level behind the filter's last section."""
    circuit = supply_bench.CIRCUIT % {
        "ramp": supply_bench.RAMP, "en_at": supply_bench.EN_AT, "en_rise": supply_bench.EN_AT + 100e-12,
        "ripple_v": 0.0, "ripple_hz": supply_bench.RIPPLE_HZ, "ripple_at": supply_bench.RIPPLE_AT}
    return "\n".join([
        circuit, vco_bench.control_source(0.6),
        "* tank nodes at vreg as through the coil",
        "xvaractor vreg 0 vreg vreg vctrl vco_varactor",
        supply_bench.cold_start(),
        spice.control(f"tran 1n {START_STOP:g} uic",
                      ["v(vbg)", "v(vreg)", "v(vb_cml)", "v(vb_vco)", "i(vicp)",
                       "v(xvaractor.bias1)", "v(xvaractor.bias2)", "v(xvaractor.bias3)"])])


def start_times(w):
    """(supply start, tap start) in s from the enable edge.

    The supply outputs settle within 1% as in the supply bench. A tap has settled once it
    stays within TAP_BAND of its final share of vreg, so that vreg's own slow tail, which
    moves every tap together and is the supply's part, is not counted twice."""
    t = w["time"]
    supply = max(supply_bench.settle_time(t, w[key], supply_bench.EN_AT)
                 for key in ("v(vbg)", "v(vreg)", "v(vb_cml)", "v(vb_vco)", "i(vicp)"))
    vreg = w["v(vreg)"]
    taps = 0.0
    for k in (1, 2, 3):
        v = w[f"v(xvaractor.bias{k})"]
        share = v[-1] / vreg[-1]
        taps = max(taps, cp_bench.settling_time(t, v - share * vreg, supply_bench.EN_AT, 0.0, TAP_BAND))
    return supply, taps


# pushing

def push_deck(corner, code, vctrl, offset):
    """The vco band deck at one point with vreg moved by offset in series with the regulator."""
    text = vco_bench.deck(corner, code, (vctrl,))
    old = "xvco vreg 0 vctrl"
    if old not in text or "xldo vdd33 0 vbg vdd vreg ldo" not in text:
        raise spice.BenchError("vco deck: no regulator or vco line to move vreg on")
    text = text.replace("xldo vdd33 0 vbg vdd vreg ldo",
                        f"xldo vdd33 0 vbg vdd regulated ldo\nvpush vreg regulated {offset:g}")
    return text


# noise decks (no klu: ngspice's .noise breaks with it)

def noise_control(output, source):
    return "\n".join([
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"noise {output} {source} dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
        "setplot noise1", "wrdata noise.txt onoise_spectrum", ".endc"])


def sense(name, source):
    """A noiseless 1 ohm that turns the current in `source` into the voltage v(name)."""
    return f"f{name} 0 {name} {source} 1\nr{name} {name} 0 1 noisy=0"


SUPPLY_NODES = ("vbg", "vb_cml", "vb_vco", "vpark", "icp_ref")


def supply_hints(state):
    """.nodeset of the bandgap's and bias block's nodes at the supply's operating point:
    Newton alone does not find it with the pump on icp_ref at slow."""
    nodes = {name: value for name, value in state.items()
             if name in SUPPLY_NODES or name.startswith(("xbandgap.", "xbias."))}
    if "vbg" not in nodes:
        raise spice.BenchError("supply operating point has no vbg")
    return ".nodeset " + " ".join(f"v({name})={value:.6f}" for name, value in sorted(nodes.items()))


def pump_noise_deck(state):
    """Pump with up and down both on at vcp 0.6 V, its reference from the bias block."""
    return "\n".join([
        supply_hints(state),
        "vvdd33 vdd33 0 {vdd33}", "vvdd vdd 0 dc {vdd} ac 1",
        "xbandgap vdd33 0 vdd vbg bandgap",
        "xbias vdd33 0 vbg vdd icp_ref vb_cml vb_vco vpark bias",
        "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 {vdd}", "vdnb dnb 0 0",
        "vhold hold 0 0", "ven en 0 {vdd}", "vb2 b2 0 0", "vb3 b3 0 0",
        "xcp vdd 0 up upb dn dnb icp_ref vpark hold en b2 b3 vcp cp",
        "vmeter vcp 0 0.6", sense("pump", "vmeter"),
        noise_control("v(pump)", "vvdd")])


def supply_noise_deck(output, state):
    """Bandgap, bias and regulator under the VCO's current, the pump's reference diode on
    icp_ref; output 'vreg' or 'icp' (the reference current)."""
    probe = "v(vreg)" if output == "vreg" else "v(reference)"
    return "\n".join([
        supply_hints(state),
        "vvdd33 vdd33 0 dc {vdd33} ac 1", "vvdd vdd 0 {vdd}",
        "xbandgap vdd33 0 vdd vbg bandgap",
        "xbias vdd33 0 vbg vdd icp_ref vb_cml vb_vco vpark bias",
        "xldo vdd33 0 vbg vdd vreg ldo",
        "vpumpref icp_ref icp_diode 0",
        "xpumpref icp_diode icp_diode vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "xload vreg 0 0 rppd w=1u l=1.8u", sense("reference", "vpumpref"),
        noise_control(probe, "vvdd33")])


def refbuf_noise_deck():
    """refbuf at its self-biased trip point, behind the pad, loaded by the pfd and div4."""
    return "\n".join([
        "vvdd vdd 0 {vdd}", "vsource_ref source_ref 0 dc 0 ac 1", "rsource_ref source_ref pad_ref 50",
        "cpad_ref pad_ref 0 0.5p", "xrefbuf vdd 0 pad_ref ref refbuf", "xdiv4 vdd 0 ref clk80 div4",
        "vfb fb 0 0", "xpfd vdd 0 ref fb up upb dn dnb pfd",
        noise_control("v(xrefbuf.first)", "vsource_ref")])


def trip_control(source, node, level, output, vdd):
    """Sweeps `source` to find where `node` crosses level, sets it there, then .noise."""
    return "\n".join([
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"dc {source} 0 {vdd:g} 1m",
        f"meas dc trip when {node}={level:.6f}",
        "echo trip $&trip > trip.txt",
        f"alter {source} dc = $&trip",
        f"noise {output} {source} dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
        "setplot noise1", "wrdata noise.txt onoise_spectrum", ".endc"])


def pfd_noise_deck(vdd):
    """pfd with both inputs at the input inverters' trip point; noise of the reference side."""
    return "\n".join([
        "vvdd vdd 0 {vdd}", "vin ref 0 dc 0 ac 1", "rtie ref fb 1", "xpfd vdd 0 ref fb up upb dn dnb pfd",
        trip_control("vin", "v(xpfd.ref_n)", vdd / 2, "v(xpfd.ref_n)", vdd)])


def stage_noise_deck(vdd):
    """The divider's last stage: its output inverter held at its trip point by a source on the
    stage's inner state_n node (the flip-flop has no static trip point of its own)."""
    return "\n".join([
        "vvdd vdd 0 {vdd}", "vck eighth 0 {vdd}",
        "xfourth vdd 0 eighth vdd vdd fb modulus_third div23_tspc",
        "vstate xfourth.state_n 0 dc 0 ac 1",
        "cw_modulus_third modulus_third 0 2f ; to the third stage",
        "xfbdiv4 vdd 0 fb fb_div4 div4", "vref ref 0 0", "xpfd vdd 0 ref fb up upb dn dnb pfd",
        trip_control("vstate", "v(fb)", vdd / 2, "v(fb)", vdd)])


def stage_deck(vdd):
    """Third and fourth divider stages as in the divider, the third clocked at 2.56 GHz
    behind 1 kohm with real edges; fb loaded by the pfd and div4."""
    count = int(STAGE_STOP / STAGE_PERIOD) + 1
    points = ["0 0"]
    for k in range(count):
        start = 0.1e-9 + k * STAGE_PERIOD
        fall = start + STAGE_PERIOD / 2
        points += [f"{start:.6e} 0", f"{start + STAGE_EDGE:.6e} {vdd:g}",
                   f"{fall:.6e} {vdd:g}", f"{fall + STAGE_EDGE:.6e} 0"]
    return "\n".join([
        "vvdd vdd 0 {vdd}", f"vclock clock 0 pwl({' '.join(points)})",
        f"rclock clock quarter {STAGE_SOURCE:g}",
        "xthird vdd 0 quarter modulus_third vdd eighth modulus_back div23_tspc",
        "xfourth vdd 0 eighth vdd vdd fb modulus_third div23_tspc",
        "cw_modulus_back modulus_back 0 10f ; cmos2cml input and route",
        "xfbdiv4 vdd 0 fb fb_div4 div4", "vref ref 0 0", "xpfd vdd 0 ref fb up upb dn dnb pfd",
        spice.control(f"tran 4p {STAGE_STOP:g}", ["v(quarter)", "v(eighth)", "v(fb)"])])


def read_noise(path):
    """(f, density in unit^2/Hz) from a wrdata file of onoise_spectrum."""
    data = spice.read_wrdata(path)
    if "onoise_spectrum" not in data:
        raise spice.BenchError(f"{path}: no onoise_spectrum")
    f = data.get("frequency")
    if f is None:
        raise spice.BenchError(f"{path}: no frequency scale")
    s = data["onoise_spectrum"] ** 2
    if not (np.all(np.isfinite(s)) and np.all(s >= 0)):
        raise spice.BenchError(f"{path}: noise is not finite")
    return f, s


def slope(t, v, low, high, rising, t_start=None, t_stop=None):
    """Mean slope (V/s) from low to high over every edge of one direction after t_start that
    is whole before t_stop."""
    first = edges.crossings(t, v, low if rising else high, rising=rising)
    second = edges.crossings(t, v, high if rising else low, rising=rising)
    if t_start is not None:
        first = first[first >= t_start]
    spans = []
    for edge in first:
        later = second[second > edge]
        if later.size and (t_stop is None or later[0] <= t_stop):
            spans.append(later[0] - edge)
    if not spans:
        raise ValueError("no whole edge between the two levels")
    return (high - low) / float(np.mean(spans))


def stage_delay(t, clock, output, level, t_start):
    """Mean delay (s) from each rising output edge after t_start back to the clock edge before it."""
    clocks = edges.crossings(t, clock, level)
    outputs = edges.crossings(t, output, level)
    outputs = outputs[(outputs > t_start) & (outputs > clocks[0])] if clocks.size else outputs[:0]
    if outputs.size == 0:
        raise ValueError("no output edge after a clock edge in the window")
    return float(np.mean([edge - clocks[clocks < edge][-1] for edge in outputs]))


# pump count of each band, from the logic's table

PUMP_TABLE = HERE.parent / "rtl" / "pump_table.sv"


def pump_counts(text, codes=16):
    """Pump count (b3 b2) of each band code from the case statement of the pump table."""
    counts = {}
    default = None
    for line in text.splitlines():
        line = line.split("//")[0].strip()
        listed = re.fullmatch(r"((?:4'd\d+\s*,\s*)*4'd\d+)\s*:\s*count\s*=\s*2'd(\d)\s*;", line)
        fallback = re.fullmatch(r"default\s*:\s*count\s*=\s*2'd(\d)\s*;", line)
        if listed:
            for code in re.findall(r"4'd(\d+)", listed.group(1)):
                if int(code) in counts:
                    raise ValueError(f"pump table: code {code} listed twice")
                counts[int(code)] = int(listed.group(2))
        elif fallback:
            default = int(fallback.group(1))
    if not counts:
        raise ValueError("pump table: no case lines")
    if any(code >= codes for code in counts):
        raise ValueError(f"pump table: a code beyond {codes - 1}")
    missing = [code for code in range(codes) if code not in counts]
    if missing and default is None:
        raise ValueError(f"pump table: codes {missing} have no count")
    table = [counts.get(code, default) for code in range(codes)]
    if any(count > 3 for count in table):
        raise ValueError("pump table: a count beyond 3")
    return table


# cold start

def cold_start(supply_start, tap_settle, band_settle, closure, wait=SUPPLY_WAIT):
    """Enable to lock (s): the sequence's sum.

    The search starts after the supply wait or when the supply and the taps have settled,
    whichever is later; each of the COUNTS counts waits for the bank (at least
    STEP_WAIT_CYCLES, longer if the bank settles slower), counts COUNT_CYCLES and returns
    its result through the synchroniser; then the loop closes and settles (closure).
    closure = (time to stay within LOCK_BOUND, time to stay within PHERR); the lock flag
    needs LOCK_CYCLES clean clk80 cycles after the latter, and cold start is taken at the
    later of the flag and the bound."""
    for name, value in (("supply_start", supply_start), ("tap_settle", tap_settle),
                        ("band_settle", band_settle), ("wait", wait)):
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} = {value!r}: must be a finite time, not negative")
    bound, pherr = closure
    step_wait = max(STEP_WAIT_CYCLES * CLK80, band_settle)
    search = COUNTS * (step_wait + (COUNT_CYCLES + SYNC_CYCLES) * CLK80)
    start = max(wait, supply_start, tap_settle)
    return start + search + max(bound, pherr + LOCK_CYCLES * CLK80)


def closure_settling(freq_hz, kvco, icp, counts, filters, divides=DIVIDES, targets=TARGETS):
    """Worst (bound, pherr) settling times over the targets after the loop closes at vctrl 0.6 V
    in the band whose 0.6 V point lies nearest the target (the search's result)."""
    middle = CONTROL.index(0.6)
    worst = (0.0, 0.0)
    for n in divides:
        code = int(np.argmin(np.abs(freq_hz[:, middle] - targets[n])))
        offset = freq_hz[code, middle] - targets[n]
        args = (icp[counts[code]], kvco[code, middle], n, filters[middle], offset, F_REF)
        bound, _ = loop.frequency_settling(*args, bound=LOCK_BOUND)
        pherr, _ = loop.frequency_settling(*args, bound=PHERR)
        worst = (max(worst[0], bound), max(worst[1], pherr))
    return worst


# phase noise of the vco, from the vco_pn bench

REGULATOR = "regulator"
PN_FUNCTIONS = ("plan_sources", "plan_kicks_and_pushes", "loop_phase_noise", "probes")


def vco_pn_module():
    """The vco_pn bench's module, with the functions of its loop-model estimate."""
    try:
        import vco_pn
    except ImportError as exc:
        raise spice.BenchError("benches/vco_pn.py is missing: the VCO's phase noise for the jitter "
                               "estimate cannot be computed") from exc
    missing = [name for name in PN_FUNCTIONS if not hasattr(vco_pn, name)]
    if missing:
        raise spice.BenchError(f"benches/vco_pn.py has no {', '.join(missing)}")
    return vco_pn


def vco_noise(result):
    """(offsets Hz, L dBc/Hz of the VCO without its regulator term, regulator share of L) from
    vco_pn's (offsets, total L, {source: L}).

    The regulator's noise is taken here from the ldo's .noise and the measured pushing,
    so a regulator term in the vco_pn result is taken out of its total."""
    offsets, total, sources = result
    offsets = np.asarray(offsets, dtype=float)
    total = np.asarray(total, dtype=float)
    if offsets.ndim != 1 or offsets.shape != total.shape or offsets.size < 2:
        raise spice.BenchError(f"vco phase noise: {offsets.size} offsets for {total.size} values")
    power = 10.0 ** (total / 10.0)
    removed = np.zeros_like(power)
    if REGULATOR in sources:
        removed = 10.0 ** (np.asarray(sources[REGULATOR], dtype=float) / 10.0)
    rest = power - removed
    if np.any(rest <= 0):
        raise spice.BenchError("vco phase noise: the regulator term is larger than the total")
    return offsets, 10.0 * np.log10(rest), removed / power


NO_LOCK = "cold start: no lock within the phase error limit"


def cocotb_cold_start(fit_path, work):
    """Cold start (s) of the RTL against the edge model at the fit, from the logic's cocotb bench,
    or None when that run finished without lock (a result, which leaves the row unmet)."""
    try:
        done = subprocess.run([sys.executable, "-m", "tb.cold_start", "--fit", str(fit_path), "--work", str(work)],
                              cwd=HERE.parent, capture_output=True, text=True, timeout=COLD_START_TIMEOUT)
    except subprocess.TimeoutExpired as exc:
        raise spice.BenchError(f"cold start: cocotb ran past {COLD_START_TIMEOUT} s") from exc
    (pathlib.Path(work).parent / "cold_start.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 and NO_LOCK in done.stderr:
        return None
    if done.returncode != 0:
        raise spice.BenchError(f"cold start: cocotb exited {done.returncode}\n{done.stderr[-2000:]}")
    return parse_cold_start(done.stdout)


def parse_cold_start(text):
    """The cold_start_us figure of the cocotb entry's printout, in s."""
    found = re.findall(r"^cold_start_us = (\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise spice.BenchError(f"cold start: {len(found)} cold_start_us lines in the cocotb printout")
    try:
        value = float(found[0])
    except ValueError as exc:
        raise spice.BenchError(f"cold start: {found[0]!r} is not a number") from exc
    if not np.isfinite(value) or value <= 0:
        raise spice.BenchError(f"cold start: {value} us")
    return value * 1e-6


# vco table and early offset

def cubic_crossings(t, v, level=0.0):
    """Rising crossings of level (s): between the two samples that straddle it, the root of the
    cubic through those samples and one either side (a straight line where the waveform has
    no sample beyond them). Raises on a garbled input."""
    t, v = _check.paired("t", t, "v", v)
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("level is not a finite number")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not strictly increasing")
    x = v - level
    i = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    inner = (i >= 1) & (i + 2 < t.size)
    out = t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])
    k = i[inner]
    if k.size:
        # samples k-1, k, k+1, k+2 at s in units of the straddling step, from sample k
        span = t[k + 1] - t[k]
        s = np.stack([(t[k + j] - t[k]) / span for j in (-1, 0, 1, 2)], axis=1)
        y = np.stack([x[k + j] for j in (-1, 0, 1, 2)], axis=1)

        def cubic(u):
            total = np.zeros_like(u)
            for j in range(4):
                term = y[:, j].copy()
                for m in range(4):
                    if m != j:
                        term *= (u - s[:, m]) / (s[:, j] - s[:, m])
                total += term
            return total

        # the cubic passes through both straddling samples: bisection keeps the root in [0, 1]
        low, high = np.zeros(k.size), np.ones(k.size)
        for _ in range(48):
            middle = 0.5 * (low + high)
            below = cubic(middle) < 0
            low = np.where(below, middle, low)
            high = np.where(below, high, middle)
        out[inner] = t[k] + 0.5 * (low + high) * span
    return out


def window_count(t, tank, control, start, stop):
    """Mean frequency (Hz) of the differential tank voltage over the whole periods between its
    first and last rising crossing inside [start, stop], and the control voltage averaged over
    the same span. Raises ValueError with fewer than two whole periods."""
    t, tank = _check.paired("time", t, "tank", tank)
    control = _check.series("control", control, t.size)
    if control.size != t.size:
        raise ValueError(f"{t.size} time points, {control.size} control points")
    if not start < stop:
        raise ValueError(f"empty window {start:g} to {stop:g} s")
    up = cubic_crossings(t, tank)
    up = up[(up >= start) & (up <= stop)]
    if up.size < 3:
        raise ValueError(f"{up.size} tank edges from {start * 1e9:g} to {stop * 1e9:g} ns, "
                         "fewer than two whole periods: the oscillator is not running")
    inside = (t >= up[0]) & (t <= up[-1])
    tt, cc = t[inside], control[inside]
    mean = np.trapezoid(cc, tt) / (tt[-1] - tt[0]) if tt.size > 1 else float(np.interp(up[0], t, control))
    return (up.size - 1) / (up[-1] - up[0]), float(mean)


def count_file(path, window=EARLY):
    """(frequency Hz, mean control V) of a band deck's point file over a window."""
    data = spice.read_wrdata(path)
    try:
        return window_count(data["time"], data["v(tankp)"] - data["v(tankn)"], data["v(vctrl)"], *window)
    except (KeyError, ValueError) as exc:
        raise spice.BenchError(f"{path}: {exc}") from exc


def early_offset(t, tank, control, kvco, at=OFFSET_AT, early=EARLY, late=LATE, drift=LATE_DRIFT_MAX):
    """Settled less early frequency (Hz) of one run: the tank counted over `early` and over
    `late`, each referred from its own window's mean control voltage to `at` by kvco (Hz/V).
    Raises ValueError when the late window's halves differ by more than `drift`."""
    if not (np.isfinite(kvco) and kvco > 0):
        raise ValueError(f"kvco = {kvco!r}: must be positive")
    first, first_v = window_count(t, tank, control, *early)
    settled, settled_v = window_count(t, tank, control, *late)
    middle = 0.5 * (late[0] + late[1])
    before, _ = window_count(t, tank, control, late[0], middle)
    after, _ = window_count(t, tank, control, middle, late[1])
    if abs(after - before) > drift:
        raise ValueError(f"frequency still moving by {(after - before) / 1e6:.3f} MHz over "
                         f"{late[0] * 1e9:g} to {late[1] * 1e9:g} ns")
    return (settled - kvco * (settled_v - at)) - (first - kvco * (first_v - at))


def shortened(text, old, new):
    """A deck with every `old` transient line replaced by `new`; raises if it has none."""
    if old not in text:
        raise spice.BenchError(f"vco deck: no line {old!r} to replace")
    return text.replace(old, new)


def table_deck(corner, code, controls):
    """The vco bench's band deck at these control points, each run to TABLE_STOP."""
    long = f"tran {vco_bench.STEP} {vco_bench.STOP} 0 {vco_bench.STEP}"
    return shortened(vco_bench.deck(corner, code, controls), long,
                     f"tran {vco_bench.STEP} {TABLE_STOP} 0 {vco_bench.STEP}")


def offset_deck(corner, code):
    """The vco bench's band deck at OFFSET_AT alone, run on to OFFSET_STOP."""
    long = f"tran {vco_bench.STEP} {vco_bench.STOP} 0 {vco_bench.STEP}"
    return shortened(vco_bench.deck(corner, code, (OFFSET_AT,)), long,
                     f"tran {vco_bench.STEP} {OFFSET_STOP} 0 {vco_bench.STEP}")


def pn_deck(corner, sources, stop):
    """The offset deck of band PN_CODE with vco_pn's plan sources, run to `stop` (at least
    OFFSET_STOP) and saving vco_pn's probes and vctrl."""
    import vco_pn
    vectors = tuple(dict.fromkeys(vco_pn.probes() + ["v(vctrl)"]))
    long = f"tran {vco_bench.STEP} {vco_bench.STOP} 0 {vco_bench.STEP}"
    text = shortened(vco_bench.deck(corner, PN_CODE, (OFFSET_AT,), vectors=vectors), long,
                     f"tran {vco_bench.STEP} {max(stop, OFFSET_STOP):.6e} 0 {vco_bench.STEP}")
    return shortened(text, "\n.option klu\n", "\n" + sources + "\n.option klu\n")


def point_file(folders, code, vctrl):
    """The file of one table point: the offset run's for an offset code at OFFSET_AT, whose
    early window is that point on the same deck and grid; the band deck's otherwise."""
    if code in OFFSET_CODES and np.isclose(vctrl, OFFSET_AT):
        return folders[f"offset_{code:02d}"] / f"point_{OFFSET_AT:.3f}.txt"
    return folders[f"band_{code:02d}"] / f"point_{vctrl:.3f}.txt"


def early_offsets(folders, freq_hz):
    """{code: settled less early frequency (Hz)} of the offset runs; freq_hz is the early table,
    whose slope over the points either side of OFFSET_AT refers each count to OFFSET_AT."""
    middle = CONTROL.index(OFFSET_AT)
    result = {}
    for code in OFFSET_CODES:
        path = folders[f"offset_{code:02d}"] / f"point_{OFFSET_AT:.3f}.txt"
        data = spice.read_wrdata(path)
        kvco = (freq_hz[code][middle + 1] - freq_hz[code][middle - 1]) / (CONTROL[middle + 1] - CONTROL[middle - 1])
        try:
            result[code] = early_offset(data["time"], data["v(tankp)"] - data["v(tankn)"], data["v(vctrl)"], kvco)
        except (KeyError, ValueError) as exc:
            raise spice.BenchError(f"{path}: {exc}") from exc
    return result


def band_settling(folder, switch_at=vco_bench.SWITCH_AT):
    """Settling time (s) of the band-change run, against its own mean level over its last
    BAND_FINAL, with BAND_HOLD inside the tolerance before its end; raises when that level is
    still moving by more than BAND_FINAL_DRIFT."""
    times, freq = band_curve(folder)
    final = times >= times[-1] - BAND_FINAL
    if final.sum() < 2:
        raise spice.BenchError(f"{folder.name}: fewer than two windows in its last {BAND_FINAL * 1e9:g} ns")
    level = float(np.mean(freq[final]))
    halves = np.array_split(freq[final], 2)
    if abs(np.mean(halves[1]) - np.mean(halves[0])) > BAND_FINAL_DRIFT:
        raise spice.BenchError(f"band change {folder.name}: still moving by "
                               f"{(np.mean(halves[1]) - np.mean(halves[0])) / 1e6:.2f} MHz over its last "
                               f"{BAND_FINAL * 1e9:g} ns")
    try:
        return vco_bench.settle_time(times, freq, np.array([times[0], times[-1]]), np.array([level, level]),
                                     switch_at, hold=BAND_HOLD)
    except ValueError as exc:
        raise spice.BenchError(f"band change {folder.name}: {exc}") from exc


# detector and pump

def gain_by_state(measured, dc):
    """gain[k][j] (A) at count k and vcp cp_bench.CONTROL[j]: the measured gain where there is
    one ({(k, vcp): A}); elsewhere the state's own dc current dc[k][j] times the ratio of gain
    to dc current measured at the same vcp, linear in the count between measured counts and
    held beyond them. Raises where a vcp has no measured state."""
    dc = np.asarray(dc, dtype=float)
    if dc.shape != (len(cp_bench.CODES), len(cp_bench.CONTROL)) or not np.all(dc > 0):
        raise ValueError(f"dc currents: expected {len(cp_bench.CODES)} x {len(cp_bench.CONTROL)} positive values")
    table = np.empty_like(dc)
    for j, vcp in enumerate(cp_bench.CONTROL):
        at = {k: value for (k, v), value in measured.items() if np.isclose(v, vcp)}
        if not at:
            raise ValueError(f"no gain measured at vcp {vcp} V")
        counts = sorted(at)
        ratios = [at[k] / dc[k, j] for k in counts]
        table[:, j] = dc[:, j] * np.interp(cp_bench.CODES, counts, ratios)
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("a gain is not positive")
    return table


def detector_figures(w, vdd, cycles, cycle):
    """(reset pulse s, refbuf first stage's falling slope V/s, pfd input inverter's falling slope
    V/s) over one cycle of the model gain run (`cycles` in all) at zero error: the mean of both
    fixtures' up and down pulses, and fixture a's edges."""
    wave = {"time": w["time"], "v(pad_ref)": w["v(pad_ref_a)"], "v(ref)": w["v(ref_a)"], "v(fb)": w["v(fb_a)"]}
    ref = cp_bench.detector_edges(wave, vdd, cycles)[0]
    if not 1 <= cycle < cycles:
        raise spice.BenchError(f"cycle {cycle} is not one of the run's 1 to {cycles - 1}")
    t0, t1 = ref[cycle], ref[cycle + 1]
    t = w["time"]
    level = vdd / 2
    widths = []
    try:
        for name in ("up_a", "dn_a", "up_b", "dn_b"):
            v = w[f"v({name})"]
            widths.append(cp_bench.pulse_widths(edges.crossings(t, v, level),
                                                edges.crossings(t, v, level, rising=False), t0, t1))
        refbuf = slope(t, w["v(xrefbuf_a.first)"], 0.2 * vdd, 0.8 * vdd, False, t0, t1)
        pfd = slope(t, w["v(xpfd_a.ref_n)"], 0.2 * vdd, 0.8 * vdd, False, t0, t1)
    except (KeyError, ValueError) as exc:
        raise spice.BenchError(f"detector pulses: {exc}") from exc
    return float(np.mean(np.concatenate(widths))), refbuf, pfd


GAIN_EXTRA = ("v(up_a)", "v(dn_a)", "v(up_b)", "v(dn_b)", "v(xrefbuf_a.first)", "v(xpfd_a.ref_n)")


def main():
    begin = time.time()
    corner = spice.Corner()
    netlist = corner.netlist.read_text()
    vdd = corner.vdd

    vco_bench.PINS.update(vco_bench.start_pins(corner))
    state, reference_current = spice.supply_state(corner)

    start, end = BAND_CHANGE
    gain_schedule = cp_bench.model_gain_schedule()
    try:
        detector_cycle = cp_bench.model_detector_cycle(gain_schedule)
    except ValueError as exc:
        raise spice.BenchError(f"gain run: {exc}") from exc
    # the long runs first in the pool
    jobs = [("cp_gain", corner.deck("detector and pump gain at every count at 0.3 and 0.9 V, two fixtures",
                                    cp_bench.gain_deck(vdd, corner.vdd33, netlist, schedule=gain_schedule,
                                                       vectors=GAIN_EXTRA, grid_cycles=(detector_cycle,)))),
            (f"settle_{start:02d}_{end:02d}", settle_deck(corner, start, end))]
    pn = vco_pn_module()
    pn_kicked, pn_reference, pn_stop, kicks = pn.plan_sources(1 / PN_GUESS)
    jobs += [(f"offset_{code:02d}", offset_deck(corner, code) if code != PN_CODE
              else pn_deck(corner, pn_reference, pn_stop)) for code in OFFSET_CODES]
    jobs += [("cp_dc", corner.deck("cp currents", cp_bench.dc_deck(
                 vdd, corner.vdd33, netlist, states=cp_bench.model_dc_states(), start=cp_bench.MODEL_DC_START,
                 hold=cp_bench.MODEL_DC_HOLD))),
             ("stage", corner.deck("divider last stages", stage_deck(vdd))),
             ("start", corner.deck("supply and taps from a discharged state", start_deck()))]
    for code in vco_bench.CODES:
        points = tuple(v for v in CONTROL if not (code in OFFSET_CODES and np.isclose(v, OFFSET_AT)))
        jobs.append((f"band_{code:02d}", table_deck(corner, code, points)))
    jobs += [
        ("lpf", corner.deck("lpf impedance", lpf_deck())),
        ("load", corner.deck("vco load on vctrl", load_deck(state), parents=["vco"])),
        ("noise_pump", corner.deck("pump noise", pump_noise_deck(state))),
        ("noise_vreg", corner.deck("regulator noise", supply_noise_deck("vreg", state))),
        ("noise_icp", corner.deck("reference current noise", supply_noise_deck("icp", state))),
        ("noise_refbuf", corner.deck("refbuf noise", refbuf_noise_deck())),
        ("noise_pfd", corner.deck("pfd noise", pfd_noise_deck(vdd))),
        ("noise_stage", corner.deck("divider last stage noise", stage_noise_deck(vdd))),
    ]
    folders = dict(zip([name for name, _ in jobs], corner.run_many(jobs)))

    # vco table and band settling
    freq = []
    for code in vco_bench.CODES:
        measured = [count_file(point_file(folders, code, vctrl))[::-1] for vctrl in CONTROL]
        freq.append(vco_bench.refer(measured, CONTROL))
    freq = np.array(freq)
    # the settled oscillator: each band shifted by the early offset, linear between the offset codes
    offsets = early_offsets(folders, freq)
    vco_bench.print_offsets(offsets)
    freq_hz = freq + vco_bench.offset_by_code(offsets)[:, None]
    kvco = np.gradient(freq_hz, np.array(CONTROL), axis=1)
    if np.any(kvco <= 0):
        raise spice.BenchError("the VCO's frequency does not rise with vctrl everywhere")
    band_settle = band_settling(folders[f"settle_{start:02d}_{end:02d}"])
    spice.figure("kvco_min_mhz_v", kvco.min() / 1e6)
    spice.figure("kvco_max_mhz_v", kvco.max() / 1e6)
    spice.figure("band_settle_ns", band_settle * 1e9)

    # pump
    icp_table, mismatch, leak = pump_table(folders["cp_dc"], cp_bench.model_dc_states(), cp_bench.MODEL_DC_START,
                                           cp_bench.MODEL_DC_HOLD)
    icp_dc = icp_table[:, cp_bench.CONTROL.index(cp_bench.NOMINAL)]
    for k, value in enumerate(icp_dc):
        spice.figure(f"icp_ua_k{k}", value * 1e6)
    spice.figure("cp_mismatch_pct", mismatch * 100)
    spice.figure("cp_leak_na", leak * 1e9)

    # the loop sees the detector and pump's charge per unit of phase error near lock (+-10 ps),
    # above the pump's dc current by the switches' turn-on charge: measured at every count at
    # 0.3 and 0.9 V and at count 3 at 0.6 V, counts 0 to 2 there from their own dc current and
    # count 3's ratio; taken at each control point, since vcp equals vctrl at dc in lock; icp is
    # the gain at 0.6 V, where the loop closes
    w = spice.read_wrdata(folders["cp_gain"] / "out.txt")
    measured_gain = cp_bench.model_gains(w, vdd, gain_schedule)
    for (k, vcp), value in measured_gain.items():
        spice.figure(f"pump_gain_ua_k{k}_v{int(round(vcp * 10))}", value * 1e6)
    try:
        gain = gain_by_state(measured_gain, icp_table)
    except ValueError as exc:
        raise spice.BenchError(f"detector gain: {exc}") from exc
    icp_points = np.array([np.interp(CONTROL, cp_bench.CONTROL, row) for row in gain])
    icp = gain[:, cp_bench.CONTROL.index(0.6)]
    ratio = gain / icp_table
    spice.figure("pump_gain_ratio_min", ratio.min())
    spice.figure("pump_gain_ratio_max", ratio.max())
    spice.figure("pump_gain_vcp_span_pct", 100 * np.max((gain.max(axis=1) - gain.min(axis=1)) / icp))
    for k, value in enumerate(icp):
        spice.figure(f"icp_lock_ua_k{k}", value * 1e6)

    # detector, from the gain run's last cycle, at zero error at count 0 and 0.6 V
    reset, refbuf_slope, pfd_slope = detector_figures(w, vdd, len(gain_schedule[2]), detector_cycle)
    del w
    spice.figure("pfd_reset_ps", reset * 1e12)

    # divider's last stages
    w = spice.read_wrdata(folders["stage"] / "out.txt")
    t = w["time"]
    level = vdd / 2
    later = STAGE_STOP - STAGE_READ
    stage_slope = slope(t, w["v(fb)"], 0.2 * vdd, 0.8 * vdd, True, later)
    divider_delay = stage_delay(t, w["v(quarter)"], w["v(eighth)"], level, later)
    divider_delay += stage_delay(t, w["v(eighth)"], w["v(fb)"], level, later)
    spice.figure("divider_delay_ps", divider_delay * 1e12)

    # filter and the vco's load on vctrl
    data = spice.read_wrdata(folders["lpf"] / "out.txt")
    z = data["vr(vctrl)"] + 1j * data["vi(vctrl)"]
    fitted, error = fit_filter(data["frequency"], z, loop.FIRST_CUT)
    nominal = float(np.max(np.abs(loop.FIRST_CUT.impedance(data["frequency"]) / z - 1)))
    for name, scale, unit in (("r1", 1e-3, "kohm"), ("c1", 1e12, "pf"), ("c2", 1e12, "pf"),
                              ("r3", 1e-3, "kohm"), ("c3", 1e12, "pf")):
        spice.figure(f"lpf_{name}_{unit}", getattr(fitted, name) * scale)
    spice.figure("lpf_fit_err_pct", 100 * error)
    spice.figure("lpf_first_cut_err_pct", 100 * nominal)
    cvar = [load_capacitance(folders["load"] / f"load_{k}.txt") for k in range(len(LOAD_AT))]
    for vctrl, value in zip(LOAD_AT, cvar):
        spice.figure(f"cvar_ff_{int(round(vctrl * 10))}", value * 1e15)
    cvar_points = np.interp(CONTROL, LOAD_AT, cvar)
    filters = [loop.Filter(fitted.r1, fitted.c1, fitted.c2, fitted.r3, fitted.c3, float(c)) for c in cvar_points]
    spice.figure("cap_ratio_min", min(f.cap_ratio() for f in filters))

    # linear loop over every band, control point and N, at the logic's pump count
    if not PUMP_TABLE.is_file():
        raise spice.BenchError(f"{PUMP_TABLE} is missing: the pump count of each band is unknown")
    try:
        counts = pump_counts(PUMP_TABLE.read_text())
    except ValueError as exc:
        raise spice.BenchError(str(exc)) from exc
    result = loop.band_loop(kvco, icp_points, filters, DIVIDES, counts=counts)
    spice.figure("bw_min_mhz", result["bw_min"] / 1e6)
    spice.figure("bw_max_mhz", result["bw_max"] / 1e6)
    spice.figure("pm_min_deg", result["pm_min"])
    spice.figure("pm_max_deg", max(row["pm"] for row in result["points"]))
    spice.figure("icp_kvco_spread", result["spread"])
    low = min(result["points"], key=lambda row: row["pm"])
    spice.figure("pm_min_code", low["code"])
    spice.figure("pm_min_vctrl_v", CONTROL[low["point"]])
    spice.figure("pm_min_n", low["n"])

    # supply start and taps
    supply_start, tap_settle = start_times(spice.read_wrdata(folders["start"] / "out.txt"))
    spice.figure("supply_start_us", supply_start * 1e6)
    spice.figure("tap_settle_us", tap_settle * 1e6)

    # fit
    fit = {
        "corner": corner.name, "source": "model bench: block simulations at this corner",
        "f_ref_hz": F_REF, "vctrl_v": list(CONTROL), "freq_hz": freq_hz.tolist(),
        "icp_a": [float(x) for x in icp], "cp_mismatch": float(mismatch), "cp_leak_a": float(leak),
        "pfd_reset_s": float(reset),
        "filter": {"r1": fitted.r1, "c1": fitted.c1, "c2": fitted.c2, "r3": fitted.r3, "c3": fitted.c3,
                   "cvar": float(cvar[LOAD_AT.index(0.6)])},
        "band_settle_s": float(band_settle), "tap_settle_s": float(tap_settle),
        "supply_start_s": float(supply_start), "divider_delay_s": divider_delay,
    }
    save_fit(CornerFit(**fit), corner.dir / "fit.json")

    # cold start: the RTL in cocotb against the edge model at this fit (source 2); the
    # sequence's sum from the linear loop (source 1) beside it
    try:
        closure = closure_settling(freq_hz, kvco, icp, counts, filters)
    except ValueError as exc:
        print(f"# closure: the linear loop does not settle ({exc}); no cold_start_sum_us", flush=True)
    else:
        spice.figure("closure_settle_us", closure[0] * 1e6)
        spice.figure("cold_start_sum_us", cold_start(supply_start, tap_settle, band_settle, closure) * 1e6)
    seconds = cocotb_cold_start(corner.dir / "fit.json", corner.dir / "cold_start")
    spice.figure("cold_start_locked", seconds is not None)
    if seconds is None:
        # no figure: the cold_start row then fails as not measured
        print("# cold start: the RTL and the edge model did not lock; no cold_start_us", flush=True)
    else:
        spice.figure("cold_start_us", seconds * 1e6)
    spice.figure("cold_start_source", 2)

    # noise at 9.92 GHz
    code, vctrl = vco_bench.tune(freq_hz / 1e9, TARGETS[JITTER_N] / 1e9)
    point_kvco = float(np.interp(vctrl, CONTROL, kvco[code]))
    point_filter = loop.Filter(fitted.r1, fitted.c1, fitted.c2, fitted.r3, fitted.c3,
                               float(np.interp(vctrl, LOAD_AT, cvar)))
    jobs = [(f"push_{name}", push_deck(corner, code, vctrl, offset)) for name, offset in (("low", -PUSH), ("high", PUSH))]
    jobs.append(("pn_kicked", pn_deck(corner, pn_kicked, pn_stop)))
    low_folder, high_folder, kicked_folder = corner.run_many(jobs)
    f_low, v_low = count_file(low_folder / f"point_{vctrl:.3f}.txt")
    f_high, v_high = count_file(high_folder / f"point_{vctrl:.3f}.txt")
    # the mean control voltage moves a little with the supply: take it out by KVCO
    pushing = ((f_high - f_low) - point_kvco * (v_high - v_low)) / (2 * PUSH)
    spice.figure("pushing_mhz_v", pushing / 1e6)
    spice.figure("jitter_code", code)
    spice.figure("jitter_vctrl_v", vctrl)

    point_icp = float(np.interp(vctrl, cp_bench.CONTROL, gain[counts[code]]))
    point = noise.Point(point_icp, point_kvco, JITTER_N, point_filter, F_REF, TARGETS[JITTER_N])
    f = noise.grid()
    duty = reset * F_REF
    densities = {}
    fn, sn = read_noise(folders["noise_pump"] / "noise.txt")
    densities["pump"] = point.pump(f, duty * np.interp(f, fn, sn))
    fn, sn = read_noise(folders["noise_icp"] / "noise.txt")
    gain = icp_dc[counts[code]] / reference_current
    densities["bandgap_icp"] = point.pump(f, np.interp(f, fn, sn) * (gain * mismatch * duty) ** 2)
    for branch in ("r1", "r3"):
        densities[branch] = point.filter_resistor(f, branch, corner.temp)
    fn, sn = read_noise(folders["noise_vreg"] / "noise.txt")
    densities["ldo"] = point.supply(f, np.interp(f, fn, sn), pushing)
    fn, sn = read_noise(folders["noise_refbuf"] / "noise.txt")
    densities["refbuf"] = point.edge(f, noise.sampled_edge_density(fn, sn, refbuf_slope, F_REF, f))
    fn, sn = read_noise(folders["noise_pfd"] / "noise.txt")
    # reference and feedback sides are the same circuit
    densities["pfd"] = point.edge(f, 2 * noise.sampled_edge_density(fn, sn, pfd_slope, F_REF, f))
    fn, sn = read_noise(folders["noise_stage"] / "noise.txt")
    densities["divider"] = point.edge(f, noise.sampled_edge_density(fn, sn, stage_slope, F_REF, f))
    partial, shares = noise.budget(f, densities)
    for name, value in shares.items():
        spice.figure(f"jitter_{name}_fs", value * 1e15)
    spice.figure("jitter_without_vco_fs", partial * 1e15)
    spice.figure("wall_before_vco_s", time.time() - begin)

    # the vco's own noise: vco_pn's estimate on its lighter plan at band PN_CODE, OFFSET_AT,
    # taken to 9.92 GHz
    point_file_name = f"point_{OFFSET_AT:.3f}.txt"
    kicked = pn.plan_kicks_and_pushes(kicked_folder / point_file_name,
                                      folders[f"offset_{PN_CODE:02d}"] / point_file_name, kicks)
    estimate = pn.loop_phase_noise(corner, PN_CODE, OFFSET_AT, kicked)
    print(f"# {pn.LOOP_NOTE}; at band {PN_CODE}, {OFFSET_AT:g} V, {kicked['frequency_run'] / 1e9:.4f} GHz, "
          f"taken to {TARGETS[JITTER_N] / 1e9:g} GHz", flush=True)
    spice.figure("vco_pn_gamma_rms", estimate["gamma_rms"])
    to_target = 20 * np.log10(TARGETS[JITTER_N] / kicked["frequency_run"])
    offsets, l_vco, regulator_share = vco_noise(estimate["noise"])
    l_vco = l_vco + to_target
    spice.figure("vco_pn_1mhz_dbc", float(np.interp(np.log10(1e6), np.log10(offsets), l_vco)))
    densities["vco"] = point.vco(f, noise.phase_noise_density(offsets, l_vco, f))
    total, shares = noise.budget(f, densities)
    spice.figure("jitter_vco_fs", shares["vco"] * 1e15)
    for name, value in shares.items():
        spice.figure(f"jitter_share_{name}_pct", 100 * (value / total) ** 2)
    spice.figure("vco_pn_regulator_removed_pct", 100 * float(np.max(regulator_share)))
    print("# jitter_rms_ps: estimate from simulated device noise (.noise at operating points, "
          "the ISF for the VCO), not a periodic noise analysis", flush=True)
    spice.figure("jitter_rms_ps", total * 1e12)
    spice.figure("wall_s", time.time() - begin)


def settle_deck(corner, start, end):
    """The vco bench's band-change deck, ended at BAND_STOP."""
    long = f"tran {vco_bench.SETTLE_STEP} {vco_bench.SETTLE_STOP} 0 {vco_bench.SETTLE_STEP}"
    return shortened(vco_bench.settle_deck(corner, start, end), long,
                     f"tran {vco_bench.SETTLE_STEP} {BAND_STOP:g} 0 {vco_bench.SETTLE_STEP}")


def windowed_frequency(t, tank, cycles=vco_bench.SETTLE_CYCLES):
    """(window centres, mean frequency) over consecutive windows of `cycles` tank periods, from
    the rising crossings of cubic_crossings: vco_bench.windowed_frequency's windows without the
    straight line's grid beat (0.3 MHz at 4 ps, which hid a settled end at slow)."""
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles = {cycles}: need a whole number of at least 1")
    up = cubic_crossings(t, tank)
    count = (up.size - 1) // int(cycles)
    if count < 2:
        raise ValueError(f"{up.size} tank edges, too few for two windows of {cycles} cycles")
    bounds = up[:count * int(cycles) + 1:int(cycles)]
    return 0.5 * (bounds[1:] + bounds[:-1]), cycles / np.diff(bounds)


def band_curve(folder):
    data = spice.read_wrdata(folder / "out.txt")
    try:
        return windowed_frequency(data["time"], data["v(tankp)"] - data["v(tankn)"])
    except (KeyError, ValueError) as exc:
        raise spice.BenchError(f"{folder.name}: {exc}") from exc


def detector_charges(folder, vdd):
    """Mean charge a cycle (C) of the detector and pump at each phase error of the cp bench's
    transient, {error in s: charge}."""
    w = spice.read_wrdata(folder / "out.txt")
    cycles = len(cp_bench.feedback_delays())
    ref = cp_bench.detector_edges(w, vdd, cycles)[0]
    charge = np.concatenate([[np.nan], cp_bench.cycle_charges(w["time"], w["i(vmeter)"], ref[1:cycles + 1])])
    return {error: float(np.mean(charge[first:end])) for error, first, end in cp_bench.windows()}


def chord_gain(charges, error):
    """Charge per second of phase error (A) over +-error: the difference of the mean charges
    a cycle at +error and -error over 2 error. Near lock (10 ps) it is the loop's small-signal
    gain; at a step's own size it is the gain that the step sees."""
    if error <= 0 or error not in charges or -error not in charges:
        raise spice.BenchError(f"no detector charges at +-{error * 1e12:g} ps")
    gain = (charges[error] - charges[-error]) / (2 * error)
    if not np.isfinite(gain) or gain <= 0:
        raise spice.BenchError(f"detector gain {gain} A at +-{error * 1e12:g} ps is not positive")
    return float(gain)


def pump_figures(folder):
    """(Icp per band count at vcp 0.6 V, worst |mismatch| as a fraction, worst leakage in A)
    from the cp bench's slow transient through the pump's states."""
    table, mismatch, leak = pump_table(folder)
    return table[:, cp_bench.CONTROL.index(cp_bench.NOMINAL)], mismatch, leak


def pump_table(folder, states=None, start=cp_bench.START, hold=cp_bench.STATE_HOLD):
    """(dc current [k][j] at count k and vcp cp_bench.CONTROL[j], the mean of up and down; worst
    |mismatch| as a fraction; worst leakage in A) from the cp bench's slow transient through
    `states` (cp_bench.dc_states by default), each held for `hold` from `start`."""
    states = cp_bench.dc_states() if states is None else states
    w = spice.read_wrdata(folder / "out.txt")
    names = [f"{kind} k{k} vcp {vcp}" for kind, k, vcp in states]
    try:
        meter = cp_bench.settled(cp_bench.state_readings(w["time"], w["i(vmeter)"], len(states), start, hold),
                                 cp_bench.SETTLED_ABS, cp_bench.SETTLED_REL, names)
    except ValueError as exc:
        raise spice.BenchError(f"cp currents: {exc}") from exc
    index = {state: n for n, state in enumerate(states)}
    up = np.array([[meter[index[("up", k, v)]] for v in cp_bench.CONTROL] for k in cp_bench.CODES])
    dn = np.array([[-meter[index[("dn", k, v)]] for v in cp_bench.CONTROL] for k in cp_bench.CODES])
    mismatch = abs(cp_bench.worst(cp_bench.mismatch_pct(up, dn))) / 100
    leak = cp_bench.worst([meter[index[(kind, 0, cp_bench.NOMINAL)]] for kind in ("steer_up", "steer_dn")])
    return 0.5 * (up + dn), mismatch, abs(leak)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
