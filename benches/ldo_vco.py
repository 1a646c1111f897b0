"""Supply ripple bench: bandgap, bias, regulator and the loaded VCO at 9.92 GHz, with
50 mV pp at 10 MHz on vdd33.

vdd33 comes from a source behind 1 ohm whose dc part makes up the drop of the deck's
own current, so the pin sits at the corner's vdd33. The VCO carries outbuf into 100 fF
a side and divbuf into the first CML cell's clock input, as in the vco bench; the
control voltage comes through the loop filter's last section. The band is the one the
logic's search picks at 0.6 V (vco.nearest_band, from short runs of the vco bench's
deck); the control voltage is set from that band's frequency with a typical gain.

Start: the supply blocks alone (bandgap, bias, regulator, with the VCO deck's dc load
currents) run 2 us from their loaded operating point (spice.supply_state, held by .ic),
with the ripple and without it. The regulator's output ripple takes several cycles to
build up, which the VCO runs could not afford. Every node of the three blocks is then
held by .ic at the state at the end of that run and released at the first time point
of the VCO runs, whose source goes on from the same phase. The tank starts from a short
current kick.

Two VCO transients run side by side on the same time grid, one with the ripple and one
without. Each output edge train (outp against outn) has its mean frequency and a
frequency drifting linearly over the window removed (see DRIFT_DEGREE), and the
quiet run's time-interval error is taken from the ripple run's, which cancels the
integration error of 50 steps a cycle and the oscillator's own settling. dj_pp_ps is
the peak-to-peak of that difference over one ripple cycle from START. psrr_10mhz_db is
the 10 MHz ripple on vdd33 (at the pin) over that on vreg, the same cycle.

Figures: dj_pp_ps, dj_line_pp_ps (the mean frequency alone removed), dj_tank_pp_ps (from
the tank, without the output buffer), psrr_10mhz_db, ripple_in_mv_pp, vreg_ripple_mv_pp,
vb_vco_ripple_mv_pp, vb_vco_rejection_10mhz_db, ldo_vsd_trough_mv, ldo_headroom_mv,
vdd33_v, vreg_v, freq_ghz; from the regulator alone under the same dc loads:
vreg_noise_1mhz_nv, vreg_noise_uv_rms; band, vctrl_v, wall_s.
"""

import concurrent.futures
import pathlib
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spice  # noqa: E402
import vco  # noqa: E402
from measure import edges, tie  # noqa: E402

TARGET = 9.92e9
# a band's gain near its middle, for the control voltage from the band's 0.6 V point
GAIN_GUESS = 280e6
SEARCH_CONTROL = 0.6
STEP = 2e-12
RIPPLE_HZ = 10e6
RIPPLE_PP = 50e-3
SOURCE_OHM = 1.0
# the supply blocks' own current from vdd33, about 0.6 mA (supply bench at typical); the
# rest of the drop is measured, so the pin sits within about 0.1 mV of the corner's vdd33
QUIESCENT = 0.6e-3
# the supply blocks alone first carry the ripple for PRESETTLE under the vco deck's dc
# loads: started cold, the regulator's output ripple read 0.99 mV over the first cycle and
# 1.45 mV over the second at typical. PRESETTLE is whole cycles, so the vco runs start at
# the sine's rising zero crossing
PRESETTLE = 20 / RIPPLE_HZ
PRESETTLE_STEP = 0.5e-9
# the tank's start, left out of the window
START = 3e-9
# the vco's own slow nodes (the tail filter, the varactor taps) start from their operating
# point, not from their path under the ripple: at typical the ripple run's frequency then
# started about 0.2 MHz off the quiet run's and halved in about 100 ns. A frequency that
# drifts linearly over the window is removed with the mean frequency, fitted beside the
# ripple's harmonics; with one cycle from 3, 53 and 103 ns that gave 0.264, 0.261 and
# 0.250 ps at typical, and the line alone 0.166, 0.357 and 0.179 ps
DRIFT_DEGREE = 2
HARMONICS = 3
CYCLES = 1
STOP = START + CYCLES / RIPPLE_HZ
SUPPLY_BLOCKS = ("xbandgap", "xbias", "xldo")
SUPPLY_OUTPUTS = ("vbg", "vreg", "vb_cml", "vb_vco", "vpark", "icp_ref")
PASS = "n.xldo.xpass.nsg13_hv_pmos"
VECTORS = ["v(outp)", "v(outn)", "v(tankp)", "v(tankn)", "v(vdd33)", "v(vreg)", "v(vb_vco)",
           f"@{PASS}[vsat]"]


def supply():
    """vdd33 from the ripple source behind SOURCE_OHM; bandgap, bias and regulator; the
    pump's reference diode on icp_ref."""
    return """
vvdd vdd 0 {vdd}
xbandgap vdd33 0 vdd vbg bandgap
xbias vdd33 0 vbg vdd icp_ref vb_cml vb_vco vpark bias
xldo vdd33 0 vbg vdd vreg ldo
xpumpref icp_ref icp_ref vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
"""


def source(vdd33, drawn, ripple_pp, soft=False):
    """The 3.3 V source behind SOURCE_OHM, with the drop of drawn (A) made up in its dc
    level, and a sine of ripple_pp from t = 0, rising from its zero crossing. soft: the
    first half cycle at half the amplitude, so that the sine's running integral swings
    evenly about zero from the start and the slow nodes it charges start near their
    periodic path."""
    level = vdd33 + SOURCE_OHM * drawn
    lines = ["* upstream supply: its output and the wiring to the pin"]
    if soft:
        half = ripple_pp / 4
        lines += [f"vsource33 source33 second33 dc {level:.6f} sin({level:.6f} {half:.6e} {RIPPLE_HZ:.6e} 0)",
                  f"vsecond33 second33 0 dc 0 sin(0 {half:.6e} {RIPPLE_HZ:.6e} {0.5 / RIPPLE_HZ:.6e} 0 180)"]
    else:
        lines.append(f"vsource33 source33 0 dc {level:.6f} "
                     f"sin({level:.6f} {ripple_pp / 2:.6e} {RIPPLE_HZ:.6e} 0)")
    lines.append(f"rsource33 source33 vdd33 {SOURCE_OHM:g}")
    return "\n".join(lines)


def load_deck(unloaded, code, vctrl):
    """The vco at the band and control voltage, its loads and its control filter, fed from
    ideal sources at the supply's unloaded outputs: a preparation run that measures the
    currents drawn from them and from vdd33."""
    sources = "\n".join(f"vsource_{node} {node} 0 {unloaded[node]:.6f}" for node in ("vreg", "vb_cml", "vb_vco"))
    measure = "\n".join(f"echo {node} $&i(vsource_{node}) >> loads.txt" for node in ("vreg", "vb_cml", "vb_vco"))
    return "\n".join([
        "vvdd33 vdd33 0 {vdd33}", "vvdd vdd 0 {vdd}", sources, vco.control_source(vctrl), vco.bits(code),
        "xvco vreg 0 vctrl b0 b1 b2 b3 vb_vco tankp tankn vco", vco.loads(),
        ".control", "op", measure, "echo vdd33 $&i(vvdd33) >> loads.txt", ".endc"])


def read_loads(path):
    """{node: current drawn (A)} from a load deck's echo lines."""
    if not path.is_file():
        raise spice.BenchError(f"{path} was not written")
    drawn = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise spice.BenchError(f"{path}: cannot read {line!r}")
        try:
            drawn[words[0]] = -float(words[1])
        except ValueError as exc:
            raise spice.BenchError(f"{path}: cannot read {line!r}") from exc
    if set(drawn) != {"vreg", "vb_cml", "vb_vco", "vdd33"} or not all(np.isfinite(list(drawn.values()))):
        raise spice.BenchError(f"supply loads: {drawn}")
    return drawn


def loaded_state(corner, unloaded, code, vctrl):
    """Every node of the supply blocks under the loads of the vco deck at this band and
    control voltage, and the currents that the vco deck draws ({node: A}; vdd33 is the
    buffers' and the clock load's)."""
    folder = corner.run(f"supply_loads_{code:02d}", corner.deck("ldo_vco bench: supply loads",
                                                               load_deck(unloaded, code, vctrl), parents=["vco"]))
    drawn = read_loads(folder / "loads.txt")
    loaded, _ = spice.supply_state(corner, {node: drawn[node] for node in ("vreg", "vb_cml", "vb_vco")})
    return loaded, drawn


def held(state, refused):
    """.ic cards for the supply blocks' nodes and outputs; refused: nodes KLU cannot take."""
    items = [f"v({node})={value:.6f}" for node, value in state.items()
             if (node.startswith(tuple(f"{block}." for block in SUPPLY_BLOCKS)) or node in SUPPLY_OUTPUTS)
             and node not in refused]
    if not any(item.startswith("v(vbg)=") for item in items):
        raise spice.BenchError("the supply state has no vbg")
    return "\n".join(".ic " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6))


def refused_nodes(corner):
    """Supply-block nodes that touch only resistors: KLU refuses an initial value on them."""
    texts = [corner.netlist.read_text()]
    refused = set()
    for instance, cell in zip(SUPPLY_BLOCKS, ("bandgap", "bias", "ldo")):
        refused |= spice.resistor_only_nodes(texts, instance, cell)
    return refused


def presettle_deck(corner, state, drawn, ripple_pp):
    """The supply blocks alone from the loaded operating point (held by .ic), the vco deck's
    dc loads on their outputs and on vdd33, the ripple soft-started: every node over the
    last few points before PRESETTLE."""
    loads = "\n".join(f"iload_{node} {node} 0 {amps:.6e}" for node, amps in drawn.items())
    body = "\n".join([
        source(corner.vdd33, total_current(drawn), ripple_pp, soft=True),
        supply(),
        loads,
        held(state, set()),
        ".control", "set filetype=ascii",
        f"tran {PRESETTLE_STEP:g} {PRESETTLE:g} {PRESETTLE - 10 * PRESETTLE_STEP:g} {PRESETTLE_STEP:g}",
        "write state.raw", ".endc",
    ])
    title = "ldo_vco: supply ripple before the vco" if ripple_pp > 0 else "ldo_vco: quiet supply before the vco"
    return corner.deck(title, body)


def total_current(drawn):
    """The deck's current from vdd33 (A): the buffers, the vco through the regulator, and
    the supply blocks' own."""
    return drawn["vdd33"] + drawn["vreg"] + QUIESCENT


def start_state(path):
    """Node voltages at the last point of a presettle run's raw file."""
    try:
        return spice.node_voltages(spice.read_raw(path))
    except ValueError as exc:
        raise spice.BenchError(f"{path}: {exc}") from exc


def ripple_deck(corner, code, vctrl, state, drawn, ripple_pp, refused):
    """The ripple run (ripple_pp above zero) or the quiet run (zero): the same deck and grid,
    the supply blocks held at state (their presettled state) for the operating point."""
    body = "\n".join([
        source(corner.vdd33, total_current(drawn), ripple_pp),
        supply(),
        vco.control_source(vctrl),
        vco.bits(code),
        "xvco vreg 0 vctrl b0 b1 b2 b3 vb_vco tankp tankn vco",
        vco.loads(),
        "ikick tankp tankn pwl(0 0 5p 2m 45p 2m 50p 0)",
        held(state, refused),
        ".option klu",
        spice.control(f"tran {STEP:g} {STOP:g} 0 {STEP:g}", VECTORS, extra=""),
    ])
    body = body.replace("\n.control\n", f"\n.control\nsave time {' '.join(VECTORS)}\n", 1)
    title = "ldo_vco: ripple run" if ripple_pp > 0 else "ldo_vco: quiet run"
    return corner.deck(title, body, parents=["vco"])


def tune(corner):
    """Band as the logic's search picks it at SEARCH_CONTROL, and the control voltage that
    the band's frequency there and GAIN_GUESS give for the target."""
    def frequency_at(code):
        return vco.vco_point(corner, code, SEARCH_CONTROL)[0]

    code, found = vco.nearest_band(frequency_at, TARGET)
    vctrl = float(np.clip(SEARCH_CONTROL + (TARGET - found[code]) / GAIN_GUESS, 0.3, 0.9))
    return code, round(vctrl, 3)


def need(wave, names):
    missing = [name for name in names if name not in wave]
    if missing:
        raise spice.BenchError(f"the run wrote no {', '.join(missing)}")
    return [wave[name] for name in names]


def measure(ripple, quiet):
    """Figures from the two runs' waveforms (dicts of wrdata vectors), over the ripple
    cycles from START."""
    names = ["time", "v(outp)", "v(outn)", "v(tankp)", "v(tankn)", "v(vdd33)", "v(vreg)"]
    t_r, outp_r, outn_r, tankp_r, tankn_r, vdd33_r, vreg_r = need(ripple, names)
    t_q, outp_q, outn_q, tankp_q, tankn_q, vdd33_q, vreg_q = need(quiet, names)
    period = 1 / RIPPLE_HZ
    last = STOP - period
    figures = {}
    # each run's own trend is a line and a drifting frequency (DRIFT_DEGREE), fitted beside
    # HARMONICS harmonics of the ripple; dj_line keeps the drift, for comparison
    for name, run, calm, degree in (("dj", outp_r - outn_r, outp_q - outn_q, DRIFT_DEGREE),
                                    ("dj_line", outp_r - outn_r, outp_q - outn_q, 1),
                                    ("dj_tank", tankp_r - tankn_r, tankp_q - tankn_q, DRIFT_DEGREE)):
        up_r = edges.crossings(t_r, run, 0.0)
        up_q = edges.crossings(t_q, calm, 0.0)
        for cycle in range(CYCLES):
            start = START + cycle * period
            difference, _ = tie.tie_difference(up_r, up_q, start, start + period, RIPPLE_HZ, HARMONICS, degree)
            figures[f"{name}_cycle{cycle + 1}_pp_ps"] = tie.peak_to_peak(difference) * 1e12
        figures[f"{name}_pp_ps"] = figures[f"{name}_cycle{CYCLES}_pp_ps"]
        if CYCLES == 1:
            del figures[f"{name}_cycle1_pp_ps"]

    vb_vco, vsat = need(ripple, ["v(vb_vco)", f"@{PASS}[vsat]"])
    ripple_in = tie.ripple(t_r, vdd33_r, RIPPLE_HZ, last, 1)
    ripple_vreg = tie.ripple(t_r, vreg_r, RIPPLE_HZ, last, 1)
    ripple_vb_vco = tie.ripple(t_r, vb_vco, RIPPLE_HZ, last, 1)
    figures["psrr_10mhz_db"] = tie.rejection_db(ripple_in, ripple_vreg)
    figures["vb_vco_rejection_10mhz_db"] = tie.rejection_db(ripple_in, ripple_vb_vco)
    figures["ripple_in_mv_pp"] = 2e3 * ripple_in
    figures["vreg_ripple_mv_pp"] = 2e3 * ripple_vreg
    figures["vb_vco_ripple_mv_pp"] = 2e3 * ripple_vb_vco
    # the pass device's source-drain voltage at the ripple's trough, and its margin above
    # the device's own saturation voltage there (PSP's vsat, vds less vdss, in magnitude):
    # the regulator keeps its loop gain while the margin stays above zero
    window = t_r >= last
    figures["ldo_vsd_trough_mv"] = 1e3 * float(np.min(vdd33_r[window] - vreg_r[window]))
    figures["ldo_headroom_mv"] = 1e3 * float(np.min(vsat[window]))

    calm = t_q >= last
    figures["vdd33_v"] = float(np.mean(vdd33_q[calm]))
    figures["vreg_v"] = float(np.mean(vreg_q[calm]))
    figures["freq_ghz"] = edges.frequency(t_q, tankp_q - tankn_q, 0.0, last, STOP) / 1e9
    return figures


# the regulator's output noise for the datasheet, from the supply blocks alone under this
# deck's dc loads. Dropout and load regulation are left out: dc sweeps of this deck at fast
# gave vreg alternating between 2.44 and 2.54 V from one point to the next
NOISE_BAND = (10e3, 100e6)


def regulator_deck(corner, drawn, state):
    """The supply blocks of spice.supply_state with the vco deck's dc loads (A by node), and
    .noise on vreg. Newton starts from state, the loaded operating point, by .nodeset: from
    its own guess it stopped in the bandgap at slow."""
    # the blocks' own nodes and outputs, not the devices' inner nodes
    items = [f"v({node})={value:.6f}" for node, value in state.items()
             if (node.count(".") == 1 and node.startswith(tuple(f"{block}." for block in SUPPLY_BLOCKS)))
             or node in SUPPLY_OUTPUTS]
    hints = "".join(".nodeset " + " ".join(items[k:k + 6]) + "\n" for k in range(0, len(items), 6))
    body = spice.supply_cards(drawn, vdd33_ac=True) + hints
    control = "\n".join([
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "op",
        f"noise v(vreg) vsupply33 dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1",
        "setplot noise1", "wrdata noise.txt onoise_spectrum", ".endc"])
    return corner.deck("ldo_vco: regulator alone", body + control)


def regulator_figures(folder):
    """Output noise at 1 MHz (nV/rtHz) and over NOISE_BAND (uV rms) from the regulator
    deck's file."""
    figures = {}
    noise = spice.read_wrdata(folder / "noise.txt")
    frequency, density = need(noise, ["frequency", "onoise_spectrum"])
    figures["vreg_noise_1mhz_nv"] = 1e9 * float(np.exp(np.interp(np.log(1e6), np.log(frequency), np.log(density))))
    figures["vreg_noise_uv_rms"] = 1e6 * float(np.sqrt(np.trapezoid(density ** 2, frequency)))
    return figures


def main():
    began = time.time()
    corner = spice.Corner()
    unloaded, _ = spice.supply_state(corner)
    # the search's runs hold vbg and the bias amplifiers as the vco bench does, at band 8
    searched, _ = loaded_state(corner, unloaded, 8, SEARCH_CONTROL)
    vco.PINS.update({node: searched[node] for node in vco.HELD})
    code, vctrl = tune(corner)
    state, drawn = loaded_state(corner, unloaded, code, vctrl)
    refused = refused_nodes(corner)
    amplitudes = (("ripple", RIPPLE_PP), ("quiet", 0.0))
    # each pair runs side by side whatever BENCH_JOBS says: two single-threaded ngspice
    # runs, which the bench's time budget counts on
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        folders = list(pool.map(lambda job: corner.run(*job),
                                [(f"presettle_{name}", presettle_deck(corner, state, drawn, amplitude))
                                 for name, amplitude in amplitudes]))
        settled = [start_state(folder / "state.raw") for folder in folders]
        folders = list(pool.map(lambda job: corner.run(*job),
                                [(name, ripple_deck(corner, code, vctrl, start, drawn, amplitude, refused))
                                 for (name, amplitude), start in zip(amplitudes, settled)]))
    ripple, quiet = (spice.read_wrdata(folder / "out.txt") for folder in folders)
    try:
        figures = measure(ripple, quiet)
    except ValueError as exc:
        raise spice.BenchError(str(exc)) from exc
    folder = corner.run("regulator", regulator_deck(corner, {node: drawn[node] for node in ("vreg", "vb_cml", "vb_vco")},
                                                    state))
    figures.update(regulator_figures(folder))
    for name, value in figures.items():
        spice.figure(name, value)
    spice.figure("band", code)
    spice.figure("vctrl_v", vctrl)
    spice.figure("wall_s", time.time() - began)


if __name__ == "__main__":
    main()
