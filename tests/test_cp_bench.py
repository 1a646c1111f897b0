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
.subckt bias vdd33 vss vbg en icp_ref vb_cml vb_vco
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
                                             "b3": 1.2, "hold": 0.0, "en": 1.2, "meter": 0.9}


def test_grid_points_step_by_grid_and_toggle():
    words = cp.grid_points(1e-9, 1e-9 + 3 * cp.GRID).split()
    times = [float(word[:-1]) * 1e-12 for word in words[0::2]]
    assert np.diff(times) == pytest.approx([cp.GRID] * 3)
    assert [float(v) for v in words[1::2]] == [0.0, 1e-3, 0.0, 1e-3]
