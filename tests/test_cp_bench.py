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
    words = cp.grid_points([(1e-9, 1e-9 + 3 * cp.GRID)]).split()
    times = [float(word[:-1]) * 1e-12 for word in words[0::2]]
    assert np.diff(times) == pytest.approx([cp.GRID] * 3)
    assert [float(v) for v in words[1::2]] == [0.0, 1e-3, 0.0, 1e-3]


def test_grid_points_hold_between_spans_and_refuse_disorder():
    spans = [(1e-9, 1e-9 + 2 * cp.GRID), (2e-9, 2e-9 + cp.GRID)]
    words = cp.grid_points(spans).split()
    times = [float(word[:-1]) * 1e-12 for word in words[0::2]]
    assert times == pytest.approx([1e-9, 1e-9 + cp.GRID, 1e-9 + 2 * cp.GRID, 2e-9, 2e-9 + cp.GRID])
    # a span that starts where the last ended adds no point twice
    joined = cp.grid_points([(1e-9, 1e-9 + 2 * cp.GRID), (1e-9 + 2 * cp.GRID, 1e-9 + 3 * cp.GRID)]).split()
    assert len(joined) == 2 * 4
    with pytest.raises(ValueError):
        cp.grid_points(list(reversed(spans)))
    with pytest.raises(ValueError):
        cp.grid_points([(2e-9, 1e-9)])


# detector and pump gain at every count and control point

def test_gain_schedule_swaps_opposite_errors_and_reads_the_last_cycles():
    offsets_a, offsets_b, states, reads = cp.gain_schedule()
    assert len(offsets_a) == len(offsets_b) == len(states)
    assert len(reads) == len(cp.GAIN_STATES) == len(cp.CODES) * len(cp.CONTROL)
    assert sorted(set(cp.GAIN_STATES)) == sorted((k, v) for k in cp.CODES for v in cp.CONTROL)
    assert [a + b for a, b in zip(offsets_a, offsets_b)] == [0.0] * len(states)
    for state, (first, end) in zip(cp.GAIN_STATES, reads):
        assert end - first == cp.GAIN_READ
        assert set(states[first:end]) == {state}
        # fixture a has been at +10 ps for the swap's cycles, and at -10 ps before them
        swap = end - cp.STEP_CYCLES
        assert offsets_a[swap:end] == [cp.GAIN_ERROR] * cp.STEP_CYCLES
        assert offsets_a[swap - 1] == -cp.GAIN_ERROR
        entry = swap
        while entry > 0 and states[entry - 1] == state:
            entry -= 1
        if entry == 0:
            settle = cp.GAIN_START
        elif states[entry - 1][1] != state[1]:
            settle = cp.GAIN_SETTLE_VCP
        else:
            settle = cp.GAIN_SETTLE
        assert swap - entry == settle
    # vcp steps 0.3 V at most between states
    vcp = [v for _, v in states]
    assert max(abs(b - a) for a, b in zip(vcp, vcp[1:])) == pytest.approx(0.3)
    assert cp.read_windows(reads)[:cp.GRID_LEAD + cp.GAIN_READ] == list(range(reads[0][0] - cp.GRID_LEAD, reads[0][1]))


def fixture_charges(gain, offset, drift):
    """Per-cycle charges of both fixtures: a gain (A) per state, a static offset (C) and a drift
    (C a cycle) that both share."""
    offsets_a, offsets_b, states, _ = cp.gain_schedule()
    n = np.arange(len(states))
    common = offset + drift * np.sin(n / 7.0) * n / 50
    g = np.array([gain(k, v) for k, v in states])
    return common + g * np.array(offsets_a), common + g * np.array(offsets_b)


def test_gain_table_recovers_a_known_gain_at_every_state_under_a_shared_drift():
    def gain(k, v):
        return 200e-6 + 20e-6 * k - 30e-6 * (v - 0.6)
    charge_a, charge_b = fixture_charges(gain, 0.3e-15, 2e-15)
    _, _, _, reads = cp.gain_schedule()
    table = cp.gain_table(charge_a, charge_b, reads)
    expected = np.array([[gain(k, v) for v in cp.CONTROL] for k in cp.CODES])
    assert table == pytest.approx(expected, rel=1e-9)
    # 220 uA over +-10 ps is 4.4 fC apart a cycle
    flat_a, flat_b = fixture_charges(lambda k, v: 220e-6, 0.0, 0.0)
    assert cp.gain_table(flat_a, flat_b, reads) == pytest.approx(np.full((4, 3), 220e-6))


def test_gain_table_refuses_a_sign_slip_or_a_missing_cycle():
    charge_a, charge_b = fixture_charges(lambda k, v: 220e-6, 0.3e-15, 0.0)
    _, _, _, reads = cp.gain_schedule()
    # fixtures swapped: every gain negative
    with pytest.raises(ValueError, match="not positive"):
        cp.gain_table(charge_b, charge_a, reads)
    slipped = charge_a.copy()
    first, end = reads[5]
    slipped[first:end] = charge_b[first:end]
    with pytest.raises(ValueError, match="not positive"):
        cp.gain_table(slipped, charge_b, reads)
    with pytest.raises(ValueError):
        cp.gain_table(charge_a[:reads[-1][0]], charge_b[:reads[-1][0]], reads)
    with pytest.raises(ValueError):
        cp.gain_table(charge_a, charge_b[:-1], reads)
    with pytest.raises(ValueError):
        cp.gain_table(charge_a, charge_b, reads[:-1])
    garbled = charge_a.copy()
    garbled[reads[2][0]] = np.nan
    with pytest.raises(ValueError):
        cp.gain_table(garbled, charge_b, reads)


def test_gain_deck_holds_two_equal_fixtures():
    netlist = ".subckt bandgap vdd33 vss en vbg\n.ends bandgap\n" + NETLIST.split(".subckt bandgap")[0]
    text = cp.gain_deck(1.2, 3.3, netlist)
    for f in cp.FIXTURES:
        for part in (f"xcp_{f} vdd_cp 0 up_{f} upb_{f} dn_{f} dnb_{f} icp_ref_{f} vpark_{f} hold en b2 b3 vcp_{f} cp",
                     f"xbias_{f} vdd33 0 vbg bias_en icp_ref_{f}", f"xpfd_{f} vdd 0 ref_{f} fb_{f}",
                     f"rsource_ref_{f} source_ref pad_ref_{f} 50", f"cpad_fb_{f} pad_fb_{f} 0 0.5p"):
            assert part in text
    assert text.count("xbandgap ") == 1
    assert "v(xbias_a.c)=0" in text and "v(xbias_b.c)=0" in text


def test_state_pwl_steps_count_and_vcp_between_pulses():
    states = [(0, 0.6)] * 3 + [(3, 0.9)] * 2
    pwl = cp.state_pwl(states, 1.2)

    def at(text, t):
        words = text.split()
        times = [float(w[:-1]) * 1e-9 for w in words[0::2]]
        return float(np.interp(t, times, [float(v) for v in words[1::2]]))

    change = cp.FIRST_EDGE + 3 * cp.PERIOD + cp.STATE_AT
    for name, before, after in (("b2", 0.0, 1.2), ("b3", 0.0, 1.2), ("meter", 0.6, 0.9)):
        assert at(pwl[name], change - 1e-12) == pytest.approx(before)
        assert at(pwl[name], change + cp.STATE_EDGE) == pytest.approx(after)
    assert at(pwl["meter"], 0.0) == 0.0
    # the step lies between the pulses of its cycle and the next edge
    assert cp.STATE_AT + cp.STATE_EDGE < cp.PERIOD - 0.1e-9
    # vcp rises with the supplies to the first state's level
    assert at(cp.state_pwl([(0, 0.3)] * 2, 1.2)["meter"], cp.RAMP) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        cp.state_pwl([(4, 0.6)], 1.2)
    with pytest.raises(ValueError):
        cp.state_pwl([], 1.2)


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


def test_pulse_grid_covers_the_enable_edge_then_every_pulse():
    cycles = len(cp.feedback_delays())
    first, listed = cp.pulse_grid(cycles)
    full_until = cp.FIRST_EDGE + first * cp.PERIOD - cp.PULSE_BEFORE
    assert cp.enable_time() + cp.EN_EDGE < full_until - cp.PERIOD / 2
    assert listed == list(range(first, cycles))
    # the window holds the pulses: the pfd's delay and reset after refbuf, with a 100 ps error
    assert cp.PULSE_AFTER > 0.21e-9 + 0.37e-9 + 0.39e-9 + 0.1e-9 + 0.2e-9


def test_print_gains_refuses_a_dc_table_of_another_shape_or_sign():
    table = np.full((len(cp.CODES), len(cp.CONTROL)), 220e-6)
    with pytest.raises(ValueError):
        cp.print_gains(table, np.full((len(cp.CODES), 2), 180e-6))
    with pytest.raises(ValueError):
        cp.print_gains(table, -np.full_like(table, 180e-6))


def gain_run_file(path, gain, swap=False):
    """A gain run's wrdata file: reference and feedback edges at the pfd and, a little after each
    reference edge, a current pulse carrying each fixture's charge at a known gain (A)."""
    offsets_a, offsets_b, states, _ = cp.gain_schedule()
    cycles = len(states)
    t = np.arange(0.0, cp.FIRST_EDGE + (cycles + 0.5) * cp.PERIOD, 20e-12)
    start = np.floor((t - cp.FIRST_EDGE) / cp.PERIOD).astype(int)
    phase = t - cp.FIRST_EDGE - start * cp.PERIOD
    clock = np.where((t >= cp.FIRST_EDGE) & (phase < cp.PERIOD / 2), 1.2, 0.0)
    columns = {"time": t}
    for f, offsets in zip(cp.FIXTURES, (offsets_b, offsets_a) if swap else (offsets_a, offsets_b)):
        shifted = np.where(start >= 0, np.array(offsets + [0.0])[np.clip(start, 0, cycles)], 0.0)
        columns[f"v(pad_ref_{f})"] = clock
        # refbuf's delay
        columns[f"v(ref_{f})"] = np.interp(t - 150e-12, t, clock)
        columns[f"v(fb_{f})"] = np.where((t >= cp.FIRST_EDGE) & (phase - shifted > 0)
                                         & (phase - shifted < cp.PERIOD / 2), 1.2, 0.0)
        # a smooth 200 ps pulse whose charge is gain x error
        age = phase - 0.3e-9
        pulse = (age > 0) & (age < 200e-12) & (start >= 0) & (start < cycles)
        shape = 2 * np.sin(np.pi * age / 200e-12) ** 2 / 200e-12
        columns[f"i(vmeter_{f})"] = np.where(pulse, gain * shifted * shape, 0.0)
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[n] for n in names]), header=" ".join(names), comments="")


def test_read_gains_of_a_known_run_and_of_fixtures_swapped(tmp_path):
    gain_run_file(tmp_path / "out.txt", 230e-6)
    table = cp.read_gains(tmp_path, 1.2)
    assert table == pytest.approx(np.full((len(cp.CODES), len(cp.CONTROL)), 230e-6), rel=2e-3)
    gain_run_file(tmp_path / "out.txt", 230e-6, swap=True)
    with pytest.raises(cp.spice.BenchError, match="not positive"):
        cp.read_gains(tmp_path, 1.2)


def test_read_gains_refuses_a_run_without_a_fixture(tmp_path):
    (tmp_path / "out.txt").write_text("time v(pad_ref_a) v(ref_a) v(fb_a) i(vmeter_a)\n0 0 0 0 0\n1e-9 0 0 0 0\n")
    with pytest.raises(cp.spice.BenchError):
        cp.read_gains(tmp_path, 1.2)
