import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import cp  # noqa: E402


# pump currents and their mismatch

def test_mismatch_is_signed_against_the_mean():
    assert cp.mismatch_pct([210.0], [190.0]) == pytest.approx([10.0])
    assert cp.mismatch_pct([190.0], [210.0]) == pytest.approx([-10.0])


def test_mismatch_refuses_a_sign_slip_and_garbage():
    with pytest.raises(ValueError):
        cp.mismatch_pct([200.0], [-200.0])
    with pytest.raises(ValueError):
        cp.mismatch_pct([200.0, 1.0], [200.0])
    with pytest.raises(ValueError):
        cp.mismatch_pct([np.nan], [200.0])


def test_worst_keeps_the_sign_in_either_order():
    assert cp.worst([1.0, -3.0, 2.0]) == -3.0
    assert cp.worst([-1.0, 3.0, -2.0]) == 3.0
    with pytest.raises(ValueError):
        cp.worst([])


def test_code_levels_follow_k():
    assert cp.code_levels(2, 1.2) == (0.0, 1.2)
    assert cp.code_levels(1, 1.2) == (1.2, 0.0)
    with pytest.raises(ValueError):
        cp.code_levels(4, 1.2)


def test_zero_crossing_of_the_hold_line():
    # 1 mA/V through 0.6 V: zero at 0.6 whichever point comes first
    assert cp.zero_crossing((0.5, 0.7), (1e-4, -1e-4)) == pytest.approx(0.6)
    assert cp.zero_crossing((0.7, 0.5), (-1e-4, 1e-4)) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        cp.zero_crossing((0.5, 0.7), (1e-4, 1e-4))


# the slow run: one reading per state

def staircase(values):
    t = np.linspace(0, cp.START + len(values) * cp.STATE_HOLD, 200001)
    x = np.zeros_like(t)
    for n, value in enumerate(values):
        x[t >= cp.START + n * cp.STATE_HOLD] = value
    return t, x


def test_state_readings_take_each_state_at_its_end():
    t, x = staircase([1.0, 3.0, -2.0])
    readings = cp.state_readings(t, x, 3)
    assert readings[:, 0] == pytest.approx([1.0, 3.0, -2.0], rel=1e-6)
    assert readings[:, 1] == pytest.approx([1.0, 3.0, -2.0], rel=1e-6)


def test_settled_refuses_a_state_still_moving():
    readings = np.array([[1.0, 1.0], [2.0, 1.9]])
    with pytest.raises(ValueError, match="still moving"):
        cp.settled(readings, 1e-3, 1e-3, ["a", "b"])
    assert cp.settled(readings, 0.2, 0.0, ["a", "b"]) == pytest.approx([1.0, 2.0])


def test_state_readings_need_points():
    with pytest.raises(ValueError):
        cp.state_readings([0.0, 1e-9], [0.0, 1.0], 1)



# cold start hints

NETLIST = """
.subckt bias vdd33 vss vbg en icp_ref vb_cml vb_vco vpark
.nodeset v(c)=1.6 v(vb_cml)=0.96
xq c b e vss npn13G2
.ends bias
.subckt bandgap vdd33 vss en vbg
.nodeset v(x)=2.2 v(vbg)=1.2
.ends bandgap
"""


def test_hinted_nodes_map_ports_to_nets_and_inner_nodes_to_instances():
    nodes = cp.hinted_nodes(NETLIST, cp.BIAS)
    assert sorted(nodes) == sorted(["xbandgap.x", "vbg", "xbias.c", "vb_cml"])


def test_hinted_nodes_need_the_cell():
    with pytest.raises(ValueError):
        cp.hinted_nodes(".subckt bias a b\n.ends bias\n", cp.BIAS)


# detector transient

def test_fb_sequence_and_windows_agree():
    offsets = cp.feedback_delays()
    for error, first, end in cp.windows():
        assert set(offsets[first:end]) == {error}


def test_square_pwl_times_increase_through_the_largest_steps():
    text = cp.square_pwl(cp.feedback_delays(), 1.2)
    times = [float(word[:-1]) for word in text.split()[0::2]]
    assert np.all(np.diff(times) >= 0)


def test_cycle_charges_of_a_known_pulse():
    # 200 uA for 100 ps in the second cycle only: 20 fC
    t = np.linspace(0, 3e-9, 30001)
    i = np.where((t >= 1.2e-9) & (t < 1.3e-9), 200e-6, 0.0)
    q = cp.cycle_charges(t, i, [0.0, 1e-9, 2e-9, 3e-9])
    assert q == pytest.approx([0.0, 20e-15, 0.0], abs=0.05e-15)


def test_cycle_charges_refuse_bad_starts():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        cp.cycle_charges(t, np.zeros(11), [0.5e-9, 0.2e-9])
    with pytest.raises(ValueError):
        cp.cycle_charges(t, np.zeros(11), [0.0, 2e-9])
    with pytest.raises(ValueError):
        cp.cycle_charges(t, np.zeros(10), [0.0, 1e-9])


def test_pulse_widths_and_delays():
    rises = np.array([1.0, 4.0, 7.0]) * 1e-9
    falls = rises + 0.3e-9
    assert cp.pulse_widths(rises, falls, 0.5e-9, 6e-9) == pytest.approx([0.3e-9, 0.3e-9])
    with pytest.raises(ValueError):
        cp.pulse_widths(rises, falls, 7.1e-9, 8e-9)
    cause = rises - 0.25e-9
    assert cp.delays(cause, rises, 0.0, 8e-9) == pytest.approx([0.25e-9] * 3)
    # swapped roles: the next rise after each fall is 2.7 ns later, not 0.3 ns
    assert cp.delays(falls, rises, 0.0, 5e-9) == pytest.approx([2.7e-9, 2.7e-9])


def test_following_marks_a_missing_edge():
    cause = np.array([1.0, 4.0, 7.0]) * 1e-9
    effect = np.array([4.15, 7.15]) * 1e-9
    out = cp.following(cause, effect, 1e-9)
    assert np.isnan(out[0])
    assert out[1:] == pytest.approx([4.15e-9, 7.15e-9])


def test_states_visit_every_pump_point_and_end_disabled():
    states = cp.dc_states()
    assert len([s for s in states if s[0] in ("up", "dn")]) == 2 * len(cp.CODES) * len(cp.CONTROL)
    assert [s[0] for s in states[-len(cp.LEAK_AT):]] == ["off"] * len(cp.LEAK_AT)
    assert cp.levels(("off", 0, 0.3), 1.2)["en"] == 0.0
    assert cp.levels(("up", 3, 0.9), 1.2) == {"up": 1.2, "upb": 0.0, "dn": 0.0, "dnb": 1.2, "b2": 1.2,
                                             "b3": 1.2, "hold": 0.0, "en": 1.2, "bias_en": 1.2, "meter": 0.9}


def test_steering_states_disable_the_pump_but_not_its_bias():
    up = cp.levels(("steer_up", 0, 0.6), 1.2)
    dn = cp.levels(("steer_dn", 0, 0.6), 1.2)
    assert (up["en"], up["bias_en"], up["up"], up["upb"], up["dn"]) == (0.0, 1.2, 1.2, 0.0, 0.0)
    assert (dn["en"], dn["bias_en"], dn["dn"], dn["dnb"], dn["up"]) == (0.0, 1.2, 1.2, 0.0, 0.0)
    assert cp.levels(("off", 0, 0.3), 1.2)["bias_en"] == 0.0
    assert ("steer_up", 0, cp.NOMINAL) in cp.dc_states()


def test_grid_points_step_by_grid_and_toggle():
    words = cp.grid_points(1e-9, 1e-9 + 3 * cp.GRID).split()
    times = [float(word[:-1]) * 1e-12 for word in words[0::2]]
    assert np.diff(times) == pytest.approx([cp.GRID] * 3)
    assert [float(v) for v in words[1::2]] == [0.0, 1e-3, 0.0, 1e-3]


# pump enable and park

def test_enable_edge_falls_between_pulses():
    edge = cp.enable_time()
    before = cp.FIRST_EDGE + (cp.DISABLED_CYCLES - 1) * cp.PERIOD
    after = cp.FIRST_EDGE + cp.DISABLED_CYCLES * cp.PERIOD
    # pulses end within about 0.5 ns of a reference edge
    assert before + 1e-9 < edge < after - 1e-9
    assert cp.feedback_delays()[:cp.DISABLED_CYCLES + cp.ENABLE_CYCLES + 1] == \
        [0.0] * (cp.DISABLED_CYCLES + cp.ENABLE_CYCLES + 1)


def test_transient_deck_enables_the_pump_at_the_edge_or_with_the_supplies():
    netlist = ".subckt bandgap vdd33 vss en vbg\n.ends bandgap\n" + NETLIST.split(".subckt bandgap")[0]
    later = cp.transient_deck(1.2, 3.3, netlist, [0.0] * 3, 4.0e-6)
    throughout = cp.transient_deck(1.2, 3.3, netlist, [0.0] * 3, None)
    assert "vsource_en source_en 0 pwl(0 0 4000.00000n 0 4000.10000n 1.2)" in later
    assert f"vsource_en source_en 0 pwl(0 0 {cp.RAMP:g} 1.2)" in throughout
    assert "vhold hold 0 0" in later
    closing = cp.transient_deck(1.2, 3.3, netlist, [0.0] * 3, 4.0e-6, release_hold=True)
    # hold rises with the supply, never above it
    assert f"vsource_hold source_hold 0 pwl(0 0 {cp.RAMP * 1e9:.5f}n 1.2 4000.00000n 1.2 4000.10000n 0)" in closing
    assert "vhold hold 0 0" not in closing


def exponential(start, target, tau, t0, stop):
    t = np.linspace(0.0, stop, 20001)
    x = np.where(t < t0, start, target + (start - target) * np.exp(-(t - t0) / tau))
    return t, x


@pytest.mark.parametrize("start", [0.3, 0.9])
def test_settling_time_of_an_exponential_from_either_side(start):
    # 0.3 V to within 30 mV: tau ln 10
    t, x = exponential(start, 0.6, 0.5e-6, 1e-6, 6e-6)
    assert cp.settling_time(t, x, 1e-6, 0.6, 30e-3) == pytest.approx(0.5e-6 * np.log(10), rel=2e-3)


def test_settling_time_counts_from_t0_and_ignores_a_settled_start():
    t, x = exponential(0.6, 0.6, 0.5e-6, 1e-6, 6e-6)
    assert cp.settling_time(t, x, 1e-6, 0.6, 30e-3) == 0.0
    t, x = exponential(0.9, 0.6, 0.5e-6, 1e-6, 6e-6)
    assert cp.settling_time(t, x, 0.5e-6, 0.6, 30e-3) == pytest.approx(0.5e-6 + 0.5e-6 * np.log(10), rel=2e-3)


def test_settling_time_refuses_a_wave_that_ends_outside():
    t, x = exponential(0.9, 0.65, 0.5e-6, 1e-6, 6e-6)
    with pytest.raises(ValueError, match="still"):
        cp.settling_time(t, x, 1e-6, 0.6, 30e-3)
    with pytest.raises(ValueError):
        cp.settling_time(t, x, 7e-6, 0.6, 30e-3)
    x[100] = np.nan
    with pytest.raises(ValueError):
        cp.settling_time(t, x, 1e-6, 0.6, 30e-3)


def test_farthest_park_level_in_either_order():
    assert cp.farthest([0.61, 0.58], 0.6) == 0.58
    assert cp.farthest([0.58, 0.61], 0.6) == 0.58
    assert cp.farthest([0.595, 0.62], 0.6) == 0.62
    with pytest.raises(ValueError):
        cp.farthest([], 0.6)
    with pytest.raises(ValueError):
        cp.farthest([0.6, np.nan], 0.6)


def test_window_mean_of_a_ramp():
    t = np.linspace(0.0, 1e-6, 1001)
    assert cp.window_mean(t, 2.0 * t / 1e-6, 0.5e-6, 1e-6) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        cp.window_mean(t, t, 2e-6, 3e-6)


FILTER = """
.subckt lpf vcp vctrl vss
xr1 vcp zero vss rppd w=1u l=20u b=0 ; 5.2k
xc1_1 zero vss cap_cmim w=72u l=72u ; c1
xc2 vcp vss cap_cmim w=45.5u l=45.5u
.ends lpf
.subckt other a b
xc9 a b cap_cmim w=1u l=1u
.ends other
"""


def test_filter_charge_sets_nets_and_the_inner_capacitor_nodes():
    line = cp.filter_charge(FILTER, "xlpf", 0.9)
    assert line.startswith(".ic ")
    assert sorted(line.split()[1:]) == sorted(["v(xlpf.xc1_1.1)=0.9", "v(xlpf.zero)=0.9", "v(xlpf.xc2.1)=0.9"])


def test_filter_charge_needs_the_filter():
    with pytest.raises(ValueError):
        cp.filter_charge(".subckt other a b\n.ends other\n", "xlpf", 0.3)


def test_detector_edges_refuse_a_missing_reference_edge():
    t = np.linspace(0.0, 4 * cp.PERIOD, 4001)
    pad = ((t % cp.PERIOD) < cp.PERIOD / 2) * cp.REF_HIGH
    wave = {"time": t, "v(pad_ref)": pad, "v(ref)": np.zeros_like(t), "v(fb)": pad}
    with pytest.raises(cp.spice.BenchError):
        cp.detector_edges(wave, 1.2, 2)
