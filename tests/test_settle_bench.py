import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import settle  # noqa: E402
import spice  # noqa: E402
from measure import edges  # noqa: E402

T = settle.T_REF


# oscillator fit

def curve(v):
    return 9.9e9 + 300e6 * (v - 0.6) - 80e6 * (v - 0.6) ** 2


def test_fit_recovers_a_parabola_in_any_order():
    points = [(v, curve(v)) for v in (0.45, 0.6, 0.75, 0.9)]
    for order in (points, points[::-1]):
        f0, k1, k2 = settle.fit_curve(order)
        assert (f0, k1, k2) == pytest.approx((9.9e9, 300e6, -80e6), rel=1e-6)


def test_fit_through_two_points_is_their_line():
    assert settle.fit_curve([(0.7, 10.0e9), (0.5, 9.9e9)]) == pytest.approx((9.95e9, 500e6, 0.0))


@pytest.mark.parametrize("points", [
    [(0.6, 9.9e9)],
    [(0.6, 9.9e9), (0.6, 9.95e9)],
    [(0.45, 9.9e9), (0.6, np.nan), (0.75, 9.95e9)],
])
def test_fit_refuses_too_few_or_garbled_points(points):
    with pytest.raises(ValueError):
        settle.fit_curve(points)


def test_lock_voltage_is_on_the_rising_side_of_the_curve():
    fit = (9.9e9, 300e6, -80e6)
    v = settle.solve_control(fit, 9.92e9)
    assert curve(v) == pytest.approx(9.92e9, rel=1e-12)
    assert settle.slope(fit, v) > 0
    assert v == pytest.approx(0.6 + (-300e6 + np.sqrt(300e6 ** 2 - 4 * 80e6 * 20e6)) / (-160e6), rel=1e-9)


def test_unreachable_frequency_fails():
    with pytest.raises(ValueError):
        settle.solve_control((9.9e9, 300e6, -80e6), 11e9)


# feedback edges of the behavioural divider

def rise_times(t, v, high):
    """20-80% rise of each whole rising edge."""
    up20 = edges.crossings(t, v, 0.2 * high)
    up80 = edges.crossings(t, v, 0.8 * high)
    return np.array([top - up20[up20 < top][-1] for top in up80 if np.any(up20 < top)])


def feedback(t, rise, duty, phase=0.0, delay=0.0, vdd=1.2):
    cycles = settle.F_REF * (t - delay) + phase
    s = settle.sharpness(rise, duty)
    return vdd * (0.5 + 0.5 * np.tanh(s * (np.cos(2 * np.pi * (cycles - duty / 2)) - np.cos(np.pi * duty))))


@pytest.mark.parametrize("rise, duty", [(36e-12, 0.24), (60e-12, 0.5), (20e-12, 0.7)])
def test_sharpness_gives_the_rise_time_and_duty(rise, duty):
    t = np.arange(0.0, 4 * T, 0.05e-12)
    v = feedback(t, rise, duty)
    assert np.mean(rise_times(t, v, 1.2)) == pytest.approx(rise, rel=0.01)
    assert edges.duty(t, v, 0.6) == pytest.approx(duty, abs=1e-4)


def test_sharpness_refuses_a_garbled_edge():
    with pytest.raises(ValueError):
        settle.sharpness(0.0, 0.5)
    with pytest.raises(ValueError):
        settle.sharpness(30e-12, 1.0)


@pytest.mark.parametrize("error", [100e-12, -40e-12])
def test_phase_offset_places_feedback_after_the_reference(error):
    timing = {"delay": 560e-12}
    ref_delay = 180e-12
    phase = settle.phase_offset(timing, ref_delay, error)
    t = np.arange(0.0, 5 * T, 0.1e-12)
    fb = edges.crossings(t, feedback(t, 36e-12, 0.24, phase, timing["delay"]), 0.6)
    rises, _ = settle.reference_edges(6)
    ref = rises + ref_delay
    later = fb - ref[np.searchsorted(ref, fb - T / 2)]
    assert np.allclose(later, error, atol=0.05e-12)


def oscillator_deck(vctrl, fit, delay, phase, rise, duty, stop):
    f0, k1, k2 = fit
    return "\n".join([
        "behavioural oscillator alone",
        f".include {settle.OSCILLATOR}",
        "vvdd vdd 0 1.2",
        f"vcontrol vctrl 0 {vctrl}",
        f"x1 vctrl vdd 0 fb behavioural_oscillator f0={f0} k1={k1} k2={k2} v0=0.6 n=31 fref={settle.F_REF}"
        f" delay={delay} phase={phase} duty={duty} sharpness={settle.sharpness(rise, duty)}",
        "cload fb 0 10f",
        ".ic v(x1.excess)=0",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        f"tran 1p {stop} 0 2p", "wrdata out.txt v(fb) v(x1.excess)", ".endc", ".end", ""])


def test_oscillator_model_runs_at_its_fitted_frequency(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the model cannot be checked")
    fit = (9.9e9, 300e6, -80e6)
    vctrl = 0.7
    rise, duty = 36e-12, 0.24
    (tmp_path / "deck.cir").write_text(oscillator_deck(vctrl, fit, 500e-12, 0.0, rise, duty, 40e-9))
    done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    wave = spice.read_wrdata(tmp_path / "out.txt")
    t, fb = wave["time"], wave["v(fb)"]
    up = edges.crossings(t, fb, 0.6)
    expected = curve(vctrl) / 31
    assert (up.size - 1) / (up[-1] - up[0]) == pytest.approx(expected, rel=1e-6)
    # the excess is the phase gained over n fref, in oscillator cycles
    assert wave["v(x1.excess)"][-1] == pytest.approx((curve(vctrl) - 31 * settle.F_REF) * t[-1], rel=1e-4)
    assert edges.duty(t, fb, 0.6, up[1], up[-1]) == pytest.approx(duty, abs=2e-3)


# reference

def test_reference_steps_its_frequency_at_the_given_edge():
    rises, periods = settle.reference_edges(10, step_at=4)
    assert rises[0] == pytest.approx(T / 2)
    assert np.diff(rises)[:4] == pytest.approx([T] * 4)
    assert np.diff(rises)[4:] == pytest.approx([T / 1.002] * 5)


def pwl_values(text):
    words = text.replace("+", " ").split()
    times = np.array([float(w[:-1]) * 1e-12 for w in words[0::2]])
    return times, np.array([float(w) for w in words[1::2]])


def test_reference_wave_crosses_mid_level_at_the_edges():
    rises, periods = settle.reference_edges(6, step_at=3)
    times, values = pwl_values(settle.reference_pwl(rises, periods))
    assert values[0] == pytest.approx(0.6)
    assert np.all(np.diff(times) > 0)
    t = np.linspace(0.0, times[-1], 200001)
    v = np.interp(t, times, values)
    assert edges.crossings(t, v, 0.6) == pytest.approx(rises, abs=1e-15)
    falls = edges.crossings(t, v, 0.6, rising=False)
    assert falls == pytest.approx(rises + periods / 2, abs=1e-15)
    assert rise_times(t, v, 1.2) == pytest.approx([0.6 * settle.EDGE] * rises.size, rel=1e-3)


def test_overlapping_reference_edges_fail():
    with pytest.raises(ValueError):
        settle.reference_pwl(np.array([1e-9, 1.1e-9]), np.array([T, T]))


# filter and pump values

LPF = """
.subckt lpf vcp vctrl vss
xr1 vcp zero vss rppd w=1u l=20u b=0 ; 5.2k
xc1_1 zero vss cap_cmim w=72u l=72u
xc1_2 zero vss cap_cmim w=72u l=72u
xc2 vcp vss cap_cmim w=45.5u l=45.5u
xr3 vcp vctrl vss rppd w=1u l=15.3u b=0
xc3 vctrl vss cap_cmim w=18.2u l=18.2u
cw_zero zero vss 40f ; wire
.ends lpf
"""


def test_filter_is_built_from_its_elements():
    parts = settle.filter_parts(LPF)
    values = [5.2e3, 39e-12, 39e-12, 3.1e-12, 4e3, 0.5e-12, 40e-15]
    filt = settle.measured_filter(parts, values, {"vcp": 15e-15, "vctrl": 15e-15, "varactor": 0.2e-12})
    assert (filt.r1, filt.r3) == (5.2e3, 4e3)
    assert filt.c1 == pytest.approx(78.04e-12)
    assert filt.c2 == pytest.approx(3.115e-12)
    assert filt.c3 == pytest.approx(0.515e-12)
    assert filt.cvar == 0.2e-12


def test_filter_without_r3_fails():
    text = LPF.replace("xr3 vcp vctrl vss rppd w=1u l=15.3u b=0\n", "")
    parts = settle.filter_parts(text)
    with pytest.raises(spice.BenchError):
        settle.measured_filter(parts, [1.0] * len(parts), {"vcp": 0, "vctrl": 0, "varactor": 0})


def test_filter_capacitor_to_another_node_fails():
    text = LPF.replace("xc3 vctrl vss", "xc3 vctrl zero")
    parts = settle.filter_parts(text)
    with pytest.raises(spice.BenchError):
        settle.measured_filter(parts, [1.0] * len(parts), {"vcp": 0, "vctrl": 0, "varactor": 0})


def test_netlist_without_the_filter_fails():
    with pytest.raises(spice.BenchError):
        settle.filter_parts(".subckt other a b\nr1 a b 1k\n.ends other\n")


def test_wire_loads_come_from_the_top_level():
    loads = {line.split()[1]: line.split()[3] for line in settle.wire_loads({"vcp", "vctrl"})}
    assert set(loads) == {"vcp", "vctrl"}
    assert settle.capacitance(loads["vcp"]) > 0


@pytest.mark.parametrize("text, value", [("15f", 15e-15), ("0.5p", 0.5e-12), ("2e-12", 2e-12)])
def test_capacitance_values(text, value):
    assert settle.capacitance(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "15x", "f"])
def test_garbled_capacitance_fails(text):
    with pytest.raises(spice.BenchError):
        settle.capacitance(text)


def test_pairs_are_read_by_name(tmp_path):
    path = tmp_path / "blocks.txt"
    path.write_text("up 1.93e-4\ndn 1.92E-04\n")
    assert settle.read_pairs(path, ["up", "dn"]) == {"up": 1.93e-4, "dn": 1.92e-4}


@pytest.mark.parametrize("text", ["up 1e-4\n", "up 1e-4\ndn\n", "up 1e-4\ndn x\n", "up 1e-4\ndn nan\n",
                                  "up 1e-4\nup 2e-4\ndn 1e-4\n"])
def test_missing_or_garbled_pairs_fail(tmp_path, text):
    path = tmp_path / "blocks.txt"
    path.write_text(text)
    with pytest.raises(spice.BenchError):
        settle.read_pairs(path, ["up", "dn"])


def test_unwritten_pairs_fail(tmp_path):
    with pytest.raises(spice.BenchError):
        settle.read_pairs(tmp_path / "blocks.txt", ["up"])


# phase error in lock

def test_held_error_takes_the_last_cycles_before_the_step():
    ref = 1e-9 + T * np.arange(200)
    errors = np.zeros(200)
    errors[100] = 30e-12             # before the held cycles
    errors[140] = -12e-12            # held, the largest
    errors[150] = 8e-12              # held
    errors[160] = 90e-12             # after the step
    fb = ref + errors
    step = ref[150] + T / 4
    assert settle.held_error(ref, fb, step) == pytest.approx(12e-12)


def test_held_error_needs_fifty_cycles():
    ref = 1e-9 + T * np.arange(40)
    with pytest.raises(ValueError):
        settle.held_error(ref, ref + 5e-12, ref[-1] + T / 4)


# loop run output

def write_wave(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")


def test_loop_run_gives_its_edges(tmp_path):
    t = np.linspace(0.0, 3 * T, 30001)
    ref = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * t / T - np.pi / 2))
    fb = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * (t - 50e-12) / T - np.pi / 2))
    path = tmp_path / "out.txt"
    write_wave(path, ["time", "v(ref)", "v(fb)", "v(vctrl)"], np.column_stack([t, ref, fb, np.full_like(t, 0.6)]))
    _, t_ref, t_fb = settle.read_loop(path, 1.2)
    assert t_fb - t_ref == pytest.approx([50e-12] * t_ref.size, abs=0.5e-12)


def test_loop_run_without_vctrl_fails(tmp_path):
    t = np.linspace(0.0, 3 * T, 301)
    path = tmp_path / "out.txt"
    write_wave(path, ["time", "v(ref)", "v(fb)"], np.column_stack([t, np.sin(t), np.sin(t)]))
    with pytest.raises(spice.BenchError):
        settle.read_loop(path, 1.2)


def test_loop_run_without_edges_fails(tmp_path):
    t = np.linspace(0.0, 3 * T, 301)
    path = tmp_path / "out.txt"
    write_wave(path, ["time", "v(ref)", "v(fb)", "v(vctrl)"], np.column_stack([t, 0 * t, 0 * t, 0 * t + 0.6]))
    with pytest.raises(spice.BenchError):
        settle.read_loop(path, 1.2)


# detector gain

def detector_wave(gain, delay, vdd=1.2, offset=0.0):
    """Reference and feedback at the pfd and a pump current whose net charge each cycle
    is gain times the cycle's error plus a fixed offset charge."""
    errors = settle.gain_errors()
    rises, _ = settle.reference_edges(errors.size)
    t = np.arange(0.0, rises[-1] + T / 2, 1e-12)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    current = np.zeros_like(t)
    for rise, error in zip(rises, errors):
        ref[(t >= rise + delay) & (t < rise + delay + T / 2)] = vdd
        fb[(t >= rise + delay + error) & (t < rise + delay + error + T / 2)] = vdd
        start = rise + delay + 250e-12
        current[(t >= start) & (t < start + 100e-12)] += gain * error / 100e-12 + offset / 100e-12
    return t, {"v(ref)": ref, "v(fb)": fb, "i(vmeter)": current}, rises, errors


@pytest.mark.parametrize("gain", [266e-6, 133e-6])
def test_detector_gain_is_charge_per_error(gain):
    t, wave, rises, errors = detector_wave(gain, 180e-12, offset=0.3e-15)
    delay, measured = settle.detector_figures(t, wave, rises, errors, 1.2)
    assert delay == pytest.approx(180e-12, abs=1e-12)
    assert measured == pytest.approx(gain, rel=0.01)


def test_reversed_pump_gives_a_negative_gain():
    t, wave, rises, errors = detector_wave(200e-6, 150e-12)
    wave["i(vmeter)"] = -wave["i(vmeter)"]
    _, measured = settle.detector_figures(t, wave, rises, errors, 1.2)
    assert measured == pytest.approx(-200e-6, rel=0.01)


def test_detector_run_with_missing_reference_edges_fails():
    t, wave, rises, errors = detector_wave(200e-6, 150e-12)
    wave["v(ref)"][t > rises[10]] = 0.0
    with pytest.raises((spice.BenchError, ValueError)):
        settle.detector_figures(t, wave, rises, errors, 1.2)


# start of a run

def test_initial_values_cover_every_node():
    start = {f"n{k}": 0.1 * k for k in range(8)}
    cards = settle.initial(start).splitlines()
    assert len(cards) == 2 and all(card.startswith(".ic ") for card in cards)
    assert " ".join(cards).count("v(") == 8 and "v(n7)=0.700000" in cards[1]


def test_preparation_pins_the_supply_outputs():
    pinned = {"vbg": 1.2, "vb_cml": 1.0, "vb_vco": 1.0, "vpark": 0.6, "vreg": 2.5, "icp_ref": 20e-6}
    text = settle.supply_blocks(pinned)
    assert "vpin_vreg vreg 0 2.500000" in text and "ipin_icp_ref icp_ref 0 2.000000e-05" in text
    assert "vreg" not in settle.supply_blocks(pinned, regulator=False)
    assert "xldo" in settle.supply_blocks() and "xldo" not in settle.supply_blocks(regulator=False)
