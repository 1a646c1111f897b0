import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import div  # noqa: E402
import spice  # noqa: E402


# staircase and tank sources: a sine whose frequency steps without a phase jump

def sources_value(text, t):
    """The sum of the deck's sine sources on one side, as ngspice evaluates them."""
    total = np.zeros_like(t)
    for amplitude, freq, delay in re.findall(r"sin\(0 (\S+) (\S+) (\S+) 0 0\)", text):
        a, f, d = float(amplitude), float(freq), float(delay)
        total += np.where(t >= d, a * np.sin(2 * np.pi * f * (t - d)), 0.0)
    return total


def test_staircase_holds_whole_cycles_and_room_for_the_counted_periods():
    steps, stop = div.staircase(31)
    assert [round(f / 1e9, 3) for _, f, _ in steps] == list(div.FREQUENCIES)
    for k, (t0, f, cycles) in enumerate(steps):
        end = steps[k + 1][0] if k + 1 < len(steps) else stop
        assert end - t0 == pytest.approx(cycles / f, rel=1e-12)
        room = end - t0 - div.GUARD - (div.START if k == 0 else 0.0)
        assert room * f >= (div.CHECKED + 1) * 31


def test_tank_sources_sum_to_one_sine_stepping_in_frequency():
    steps, stop = div.staircase(30)
    text = div.tank_sources(steps, "p", 1)
    t = np.linspace(0.0, stop, 400001)
    v = sources_value(text, t)
    cycles = np.concatenate([[0], np.cumsum([c for _, _, c in steps])])
    starts = [s[0] for s in steps] + [stop]
    phase = np.zeros_like(t)
    for k, (t0, f, _) in enumerate(steps):
        inside = (t >= t0) & (t < starts[k + 1])
        phase[inside] = cycles[k] + f * (t[inside] - t0)
    assert np.max(np.abs(v - div.AMPLITUDE * np.sin(2 * np.pi * phase))) < 1e-5
    # the other side is the negative
    assert np.allclose(sources_value(div.tank_sources(steps, "n", -1), t), -v, atol=1e-9)


def test_tank_sources_end_on_the_resistor_to_the_tank():
    steps, _ = div.staircase(30)
    lines = div.tank_sources(steps, "n", -1).splitlines()
    assert len(lines) == 2 * len(steps)
    assert lines[-1].split()[0] == "rtankn" and lines[-1].split()[2] == "tankn"


# step counts and fmax

def fb_edges(steps, stop, n, delay=0.7e-9, slip=None):
    """fb rising edges of a chain that divides by n, each stage's step at its own frequency;
    slip = (step index, cycles) makes one period of that step wrong."""
    times, t = [], steps[0][0] + delay
    starts = [s[0] for s in steps] + [stop]
    for k, (t0, f, _) in enumerate(steps):
        done = False
        while t < starts[k + 1]:
            times.append(t)
            extra = 0
            if slip and slip[0] == k and not done and t > t0 + div.GUARD + 1e-9:
                extra, done = slip[1], True
            t += (n + extra) / f
    return np.array(times)


def test_a_correct_chain_passes_every_step():
    steps, stop = div.staircase(31)
    results = div.step_counts(fb_edges(steps, stop, 31), steps, stop, 31)
    assert all(passed for _, passed, _ in results)
    assert div.highest_passing(results) == div.FREQUENCIES[-1]


def test_one_missed_cycle_fails_its_step_and_sets_fmax_below_it():
    steps, stop = div.staircase(30)
    for k, cycles in ((5, -1), (2, 1)):
        results = div.step_counts(fb_edges(steps, stop, 30, slip=(k, cycles)), steps, stop, 30)
        assert [passed for _, passed, _ in results][k] is False
        assert div.highest_passing(results) == div.FREQUENCIES[k - 1]


def test_a_ratio_of_31_fails_as_30():
    steps, stop = div.staircase(31)
    results = div.step_counts(fb_edges(steps, stop, 31), steps, stop, 30)
    assert not any(passed for _, passed, _ in results)
    assert div.highest_passing(results) == 0.0


def test_a_failing_step_below_the_loop_range_is_counted_not_fmax():
    low = [f for f in div.FREQUENCIES if f < div.LOOP_LOW]
    assert low == [9.0]
    results = [(f, f >= div.LOOP_LOW, []) for f in div.FREQUENCIES]
    assert div.highest_passing(results) == div.FREQUENCIES[-1]
    assert div.low_failures(results) == 1
    # a failure at the loop's lower output is fmax 0, and is no low failure
    results = [(f, f != div.LOOP_LOW, []) for f in div.FREQUENCIES]
    assert div.highest_passing(results) == 0.0
    assert div.low_failures(results) == 0


def test_a_stopped_divider_fails():
    steps, stop = div.staircase(30)
    edges_ = fb_edges(steps, stop, 30)
    results = div.step_counts(edges_[edges_ < steps[3][0]], steps, stop, 30)
    assert [passed for _, passed, _ in results][:4] == [True, True, True, False]
    assert div.highest_passing(results) == div.FREQUENCIES[2]


# the search: its bracket from the staircase, the count of probes, the bisection

def stair(failing=()):
    """Step results of one ratio with the given steps failing."""
    return [(f, f not in failing, []) for f in div.FREQUENCIES]


def test_the_steps_keep_the_largest_time_step_and_hold_the_figures_frequencies():
    # a twelfth of the 12.5 GHz cycle, as the settle bench takes from these steps too
    assert max(div.FREQUENCIES) == 12.5 and div.STEPS_A_CYCLE == 12
    for f in (div.LOOP_LOW, div.POWER_AT, div.LOAD_AT, div.DUTY_UP_TO):
        assert f in div.FREQUENCIES and f != div.FREQUENCIES[0]
    assert list(div.FREQUENCIES) == sorted(div.FREQUENCIES)


def test_bracket_of_a_chain_that_divides_every_step_is_the_top_alone():
    assert div.bracket(stair(), stair()) == (12.5, None)


def test_bracket_takes_the_ratio_that_fails_first_in_either_order():
    early, late = stair(failing=(11.0, 12.5)), stair(failing=(12.5,))
    assert div.bracket(early, late) == (10.48, 11.0)
    assert div.bracket(late, early) == (10.48, 11.0)
    assert div.bracket(stair(), late) == (11.0, 12.5)


def test_bracket_ends_at_the_first_failure_from_the_loops_lower_output():
    # a failure at 9.97 GHz with 10.48 passing brackets 9.6 to 9.97; 9.0 does not count
    assert div.bracket(stair(failing=(9.0, 9.97)), stair()) == (9.6, 9.97)
    # a failure at the loop's lower output leaves nothing to bisect
    assert div.bracket(stair(), stair(failing=(9.6,))) == (0.0, None)


def test_bracket_fails_on_steps_that_differ_between_the_ratios():
    with pytest.raises(spice.BenchError):
        div.bracket(stair(), stair()[:-1])
    with pytest.raises(spice.BenchError):
        div.bracket(stair()[::-1], stair()[::-1])


def test_probe_count_halves_the_bracket_down_to_the_resolution():
    for low, high, count in ((10.48, 11.0, 5), (11.0, 12.5, 6), (9.6, 9.97, 4), (9.97, 10.48, 5)):
        assert div.probe_count(low, high) == count
        assert (high - low) / 2 ** count <= div.RESOLUTION < (high - low) / 2 ** (count - 1)
    # a bracket of exactly twice the resolution takes one probe, a coarser resolution fewer
    assert div.probe_count(10.0, 10.0 + 2 * div.RESOLUTION) == 1
    assert div.probe_count(10.48, 11.0, resolution=0.05) == 4
    assert div.probe_count(12.5, None) == 0


def test_probe_count_fails_on_an_empty_bracket():
    for low, high in ((11.0, 11.0), (11.0, 10.48)):
        with pytest.raises(spice.BenchError):
            div.probe_count(low, high)


def test_bisect_ends_within_the_resolution_below_the_chains_limit():
    for limit in (10.5003, 10.7, 10.9987):
        calls = []
        fmax, failed, probes = div.bisect(10.48, 11.0, 5, lambda f: calls.append(f) or f <= limit)
        assert len(calls) == 5 and [f for f, _ in probes] == calls
        assert calls[0] == pytest.approx(10.74)
        assert fmax <= limit < failed
        assert failed - fmax == pytest.approx(0.52 / 32)
        assert all(passed == (f <= limit) for f, passed in probes)


def test_bisect_of_a_chain_that_fails_or_divides_every_probe_stays_at_an_end():
    fmax, failed, _ = div.bisect(10.48, 11.0, 5, lambda f: False)
    assert fmax == 10.48 and failed == pytest.approx(10.48 + 0.52 / 32)
    fmax, failed, _ = div.bisect(10.48, 11.0, 5, lambda f: True)
    assert failed == 11.0 and fmax == pytest.approx(11.0 - 0.52 / 32)


def test_bisect_without_probes_returns_the_bracket():
    assert div.bisect(12.5, None, 0, lambda f: 1 / 0) == (12.5, None, [])


def test_ratio_fmax_stops_below_the_lowest_failure_in_any_order():
    verdicts = [(9.0, False), (9.6, True), (10.48, True), (11.0, False), (10.74, True), (10.87, False),
                (10.805, True)]
    assert div.ratio_fmax(verdicts) == 10.805
    assert div.ratio_fmax(verdicts[::-1]) == 10.805
    # a pass above a failure is not fmax
    assert div.ratio_fmax([(9.6, True), (9.97, False), (10.48, True)]) == 9.6
    assert div.ratio_fmax([(9.6, False), (9.97, True)]) == 0.0
    assert div.ratio_fmax([(9.6, True), (12.5, True)]) == 12.5


class Pool:
    def map(self, function, items):
        return list(map(function, items))


def test_search_judges_both_ratios_at_each_probe(monkeypatch):
    # N = 31 fails from 10.7 GHz up, N = 30 from 10.6 GHz up: the search follows N = 30
    limits = {0: 10.6, 1: 10.7}
    runs = []

    def probe(corner, n31, held, f_ghz, tag):
        runs.append((tag, n31, f_ghz, held))
        return f_ghz <= limits[n31]

    monkeypatch.setattr(div, "probe", probe)
    stairs = {0: (stair(failing=(11.0, 12.5)), {}), 1: (stair(failing=(11.0, 12.5)), {})}
    held = {0: "held30", 1: "held31"}
    fmax, failed, probes, verdicts = div.search(None, Pool(), held, stairs)
    assert len(probes) == 5 and len(runs) == 10
    assert {(n31, h) for _, n31, _, h in runs} == {(0, "held30"), (1, "held31")}
    assert [tag for tag, _, _, _ in runs[::2]] == [f"probe{k}" for k in range(1, 6)]
    assert fmax <= 10.6 < failed and failed - fmax <= div.RESOLUTION
    assert div.ratio_fmax(verdicts[0]) == fmax
    assert div.ratio_fmax(verdicts[1]) > 10.6
    # swapped limits give the same fmax
    limits = {0: 10.7, 1: 10.6}
    assert div.search(None, Pool(), held, stairs)[0] == fmax


def test_search_runs_no_probe_when_the_top_step_divides(monkeypatch):
    monkeypatch.setattr(div, "probe", lambda *args: 1 / 0)
    stairs = {0: (stair(), {}), 1: (stair(), {})}
    fmax, failed, probes, _ = div.search(None, Pool(), {0: {}, 1: {}}, stairs)
    assert (fmax, failed, probes) == (12.5, None, [])


class DeckCorner:
    vdd, vdd33 = 1.2, 3.3

    def deck(self, title, body, parents=()):
        return title + "\n" + body


def test_a_probe_deck_is_one_step_with_the_staircases_time_step():
    held = {"fb": 0.0}
    stair_text, steps, stop = div.main_deck(DeckCorner(), 1, 31, held)
    probe_text, probe_steps, probe_stop = div.main_deck(DeckCorner(), 1, 31, held, (10.74,))
    tran = lambda text: [line for line in text.splitlines() if line.startswith("tran ")][0].split()
    assert tran(probe_text)[1] == tran(stair_text)[1] == tran(probe_text)[4]
    assert float(tran(probe_text)[1]) == pytest.approx(1 / (12.5e9 * 12), rel=1e-3)
    assert len(probe_steps) == 1 and probe_steps[0][1] == pytest.approx(10.74e9)
    assert probe_stop * 10.74e9 == pytest.approx(probe_steps[0][2])
    room = probe_stop - div.START - div.GUARD
    assert room * 10.74e9 >= (div.CHECKED + 1) * 31
    assert len(re.findall(r"sin\(0 ", probe_text)) == 2 and ".ic v(fb)=0" in probe_text
    wrdata = lambda text: [line for line in text.splitlines() if line.startswith("wrdata ")][0].split()[2:]
    assert wrdata(probe_text) == ["v(fb)"]
    assert "v(xdivider.quarter)" in wrdata(stair_text) and len(steps) == len(div.FREQUENCIES)


# delays, edges and the modulus return

def test_chain_delays_walk_back_stage_by_stage():
    stages = [("a", np.array([1.0e-9, 9.6e-9, 20e-9])),
              ("b", np.array([9.5e-9, 9.55e-9])),
              ("c", np.arange(0, 10e-9, 0.1e-9))]
    delays = div.chain_delays(10.0e-9, stages)
    assert delays["a"] == pytest.approx(400.0)
    assert delays["b"] == pytest.approx(50.0)
    assert delays["c"] == pytest.approx(50.0, abs=1e-3)
    assert delays["delay_fb_ps"] == pytest.approx(500.0, abs=1e-3)


def test_chain_delays_fail_without_an_earlier_input_edge():
    with pytest.raises(spice.BenchError):
        div.chain_delays(1e-9, [("a", np.array([2e-9]))])


def trapezoid(t, period, rise, fall, high, vdd):
    phase = t % period
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - rise - high) / fall, 0, 1)
    return vdd * (up - down)


def test_edge_rates_of_unequal_edges():
    t = np.arange(0, 20e-9, 1e-12)
    v = trapezoid(t, 3.2e-9, 100e-12, 50e-12, 1e-9, 1.2)
    rates = div.edge_rates(t, v, 1e-9, 19e-9, 1.2)
    assert rates["fb_rise_ps"] == pytest.approx(60.0, abs=1.0)
    assert rates["fb_fall_ps"] == pytest.approx(30.0, abs=1.0)


def test_edge_rates_fail_on_a_flat_line():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(spice.BenchError):
        div.edge_rates(t, 0 * t, 0, 5e-9, 1.2)


def test_modulus_delay_takes_the_larger_delay_each_way():
    t = np.arange(0, 20e-9, 0.5e-12)
    mo = trapezoid(t, 4e-9, 20e-12, 20e-12, 1.5e-9, 1.2)
    # mi: rising edges 45 ps later, falling ones 70 ps later, 0.36 V a side around zero
    late_up = trapezoid(t - 45e-12, 4e-9, 20e-12, 20e-12, 1.5e-9 + 25e-12, 1.2)
    mi = (late_up / 1.2 - 0.5) * 0.72
    delays = div.modulus_delay(t, mo, mi, 1e-9, 19e-9, 1.2)
    assert delays["modulus_rise_ps"] == pytest.approx(45.0, abs=0.5)
    assert delays["modulus_fall_ps"] == pytest.approx(70.0, abs=0.5)


# raw files

RAW = """Title: state
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\tv(q.x1.q#base)\tvoltage
\t3\ti(vsup)\tcurrent
Values:
 0\t1.0e-9
\t1.5
\t0.7
\t-1e-3
 1\t2.0e-9
\t1.25
\t0.8
\t-2e-3
"""


def test_read_raw_takes_the_last_point_of_node_voltages(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    assert div.read_raw(path) == {"a": 1.25}


def test_read_raw_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(spice.BenchError):
        div.read_raw(tmp_path / "absent.raw")
    path = tmp_path / "state.raw"
    path.write_text(RAW.replace(" 1\t2.0e-9\n", " 1\t2.0e-9\n\t9\n"))
    with pytest.raises(spice.BenchError):
        div.read_raw(path)
    path.write_text("not a raw file")
    with pytest.raises(spice.BenchError):
        div.read_raw(path)


# cml2cmos's coupled input started as running

COUPLED_HELD = {"xdivider.quarter_p": 1.32, "xdivider.quarter_n": 1.62,
                "xdivider.xconvert.gate_p": 0.80, "xdivider.xconvert.gate_n": 0.81,
                "xdivider.xconvert.bias": 0.79, "xdivider.half_p": 1.6}


def test_coupled_gates_start_at_the_bias_plus_the_share_of_the_output_offset():
    started = div.coupled_as_running(COUPLED_HELD)
    # middle 1.47 V: the low output's gate 0.89 * 0.15 V below the bias, the high one's above
    assert started["xdivider.xconvert.gate_p"] == pytest.approx(0.79 - 0.1335, abs=1e-9)
    assert started["xdivider.xconvert.gate_n"] == pytest.approx(0.79 + 0.1335, abs=1e-9)
    assert started["xdivider.half_p"] == 1.6 and started["xdivider.quarter_p"] == 1.32
    assert COUPLED_HELD["xdivider.xconvert.gate_p"] == 0.80


def test_coupled_gates_follow_the_outputs_in_either_order():
    swapped = dict(COUPLED_HELD, **{"xdivider.quarter_p": 1.62, "xdivider.quarter_n": 1.32})
    started = div.coupled_as_running(swapped)
    assert started["xdivider.xconvert.gate_p"] == pytest.approx(0.79 + 0.1335, abs=1e-9)
    assert started["xdivider.xconvert.gate_n"] == pytest.approx(0.79 - 0.1335, abs=1e-9)


@pytest.mark.parametrize("node", ["xdivider.quarter_n", "xdivider.xconvert.gate_p", "xdivider.xconvert.bias"])
def test_coupled_gates_fail_on_a_missing_node(node):
    held = {k: v for k, v in COUPLED_HELD.items() if k != node}
    with pytest.raises(spice.BenchError):
        div.coupled_as_running(held)


def test_coupled_gates_fail_on_a_garbled_value():
    with pytest.raises(spice.BenchError):
        div.coupled_as_running(dict(COUPLED_HELD, **{"xdivider.quarter_p": float("nan")}))


# cml2cmos duty and divbuf load

def quarter_wave(t, f, duty, pattern=(4, 4, 6)):
    """A 0 to 1.2 V wave whose periods last the pattern's input cycles in turn; duty applies
    to the 4-cycle periods, the others are high for half their length."""
    v = np.zeros_like(t)
    start, k = 0.0, 0
    while start < t[-1]:
        length = pattern[k % len(pattern)] / f
        high = duty * length if pattern[k % len(pattern)] == 4 else 0.5 * length
        v[(t >= start) & (t < start + high)] = 1.2
        start += length
        k += 1
    return v


def test_period_duties_read_the_high_share_of_four_cycle_periods_only():
    f = 10.4e9
    t = np.arange(0, 10e-9, 0.2e-12)
    for duty in (0.3, 0.7):
        duties = div.period_duties(t, quarter_wave(t, f, duty), 0.6, f, 0.1e-9, 9.9e-9)
        assert duties.size >= 8
        assert np.allclose(duties, 100 * duty, atol=0.5)


def test_period_duties_fail_without_a_four_cycle_period():
    f = 10.4e9
    t = np.arange(0, 10e-9, 0.2e-12)
    with pytest.raises(spice.BenchError):
        div.period_duties(t, quarter_wave(t, f, 0.5, pattern=(6,)), 0.6, f, 0.1e-9, 9.9e-9)
    with pytest.raises(spice.BenchError):
        div.period_duties(t, 0 * t, 0.6, f, 0.1e-9, 9.9e-9)


def test_load_capacitance_of_a_capacitor_and_of_an_inductor():
    f, ohms = 9.97e9, 100.0
    w = 2 * np.pi * f
    t = np.arange(0, 3e-9, 0.5e-12)
    source = 2.5 + 0.4 * np.sin(w * t)
    for c in (10e-15, 40e-15):
        # the node of a source behind ohms loaded by c
        h = 1 / (1 + 1j * w * ohms * c)
        node = 2.5 + 0.4 * abs(h) * np.sin(w * t + np.angle(h))
        assert div.load_capacitance(t, source, node, ohms, f, 0.5e-9, 2.9e-9) == pytest.approx(c, rel=1e-3)
    # an inductive load reads negative
    h = 1 / (1 + ohms / (1j * w * 1e-9))
    node = 2.5 + 0.4 * abs(h) * np.sin(w * t + np.angle(h))
    assert div.load_capacitance(t, source, node, ohms, f, 0.5e-9, 2.9e-9) < 0


def test_load_capacitance_fails_on_a_short_or_garbled_window():
    f = 9.97e9
    t = np.arange(0, 3e-9, 0.5e-12)
    v = np.sin(2 * np.pi * f * t)
    with pytest.raises(spice.BenchError):
        div.load_capacitance(t, v, v, 100.0, f, 2.95e-9, 3.0e-9)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(spice.BenchError):
        div.load_capacitance(t, bad, v, 100.0, f, 0.5e-9, 2.9e-9)
    with pytest.raises(spice.BenchError):
        div.load_capacitance(t, v[:-1], v, 100.0, f, 0.5e-9, 2.9e-9)


# the worse of the two ratios

def ratio(fmax, duty_min, duty_max, load, current, low=0):
    return fmax, {"duty_min_pct": duty_min, "duty_max_pct": duty_max, "divbuf_load_ff": load,
                  "divider_vdd33_ma": current, "low_failures": low}


def test_summary_takes_the_worse_ratio_in_either_order():
    better = ratio(12.0, 48.0, 53.0, 8.0, 5.0)
    worse = ratio(10.5, 44.0, 57.0, 9.0, 6.0)
    for result30, result31 in ((better, worse), (worse, better)):
        figures = div.summary(10.32, 10.5, result30, result31)
        assert figures["fmax_ghz"] == 10.5
        assert figures["top_margin_ghz"] == pytest.approx(10.5 - 10.32)
        assert figures["duty_min_pct"] == 44.0
        assert figures["duty_max_pct"] == 57.0
        assert figures["divbuf_load_ff"] == 9.0
        # current comes from the n = 31 run only
        assert figures["divider_vdd33_ma"] == result31[1]["divider_vdd33_ma"]
    figures = div.summary(10.32, 10.5, better, worse)
    assert (figures["fmax_n30_ghz"], figures["fmax_n31_ghz"]) == (12.0, 10.5)
    assert div.summary(10.32, 10.5, ratio(12.0, 48.0, 53.0, 8.0, 5.0, 1), ratio(10.5, 44.0, 57.0, 9.0, 6.0, 2))[
        "low_failures"] == 3


def test_summary_holds_fmax_against_the_vco_top_and_goes_negative_below_it():
    result = ratio(10.16, 48.0, 53.0, 8.0, 5.0)
    assert div.summary(10.16, 10.16, result, result)["top_margin_ghz"] == pytest.approx(0.0)
    assert div.summary(10.48, 10.16, result, result)["top_margin_ghz"] == pytest.approx(10.16 - 10.48)
    assert div.summary(9.5, 10.16, result, result)["top_margin_ghz"] == pytest.approx(10.16 - 9.5)
    assert div.summary(10.48, 10.16, result, result)["vco_top_ghz"] == 10.48
    # fmax is the search's, both ratios together, not either ratio's own
    assert div.summary(10.0, 10.3, ratio(11.0, 48.0, 53.0, 8.0, 5.0), result)["fmax_ghz"] == 10.3


def test_summary_fails_on_a_missing_figure():
    with pytest.raises(KeyError):
        div.summary(10.32, 12.0, (12.0, {"duty_min_pct": 50.0}), ratio(12.0, 48.0, 53.0, 8.0, 5.0))


# bias side: a bandgap that did not start is refused

class FakeCorner:
    vdd, vdd33 = 1.2, 3.3

    def __init__(self, folder, vbg):
        self.folder, self.vbg = folder, vbg

    def deck(self, title, body, parents=()):
        return title + "\n" + body

    def run(self, name, text):
        assert "pwl(0 0" in text and "tran " in text
        (self.folder / "state.raw").write_text(RAW.replace("v(a)", "v(vbg)").replace("1.25", f"{self.vbg}"))
        return self.folder


def test_bias_state_takes_a_started_bandgap_and_refuses_a_false_state(tmp_path):
    assert div.bias_state(FakeCorner(tmp_path, 1.2), "bias", 0.0) == {"vbg": 1.2}
    for vbg in (2.1, 0.0):
        with pytest.raises(spice.BenchError):
            div.bias_state(FakeCorner(tmp_path, vbg), "bias", 0.0)


def test_the_bias_power_up_gives_its_largest_step_outright(tmp_path):
    text = div.bias_deck(FakeCorner(tmp_path, 1.2), 25e-6)
    tran = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1 and len(tran[0]) == 5
    step, stop, start, largest = (float(word) for word in tran[0][1:])
    # without the fourth field ngspice takes a fiftieth of the written span, 0.2 ns
    assert largest == pytest.approx(2e-9) and step == pytest.approx(2e-9)
    assert stop == pytest.approx(4e-6) and stop - start == pytest.approx(10e-9)
    assert "idividerload vb_cml 0 pwl(0 0 1e-06 0 2e-06 2.5e-05)" in text


# a transient that ngspice gave up

def test_a_stop_fails_its_step_and_every_later_one():
    steps, stop = div.staircase(31)
    fb = fb_edges(steps, stop, 31)
    stopped = steps[4][0] + 0.6e-9
    results = div.step_counts(fb[fb < stopped], steps, stop, 31, stopped)
    assert [passed for _, passed, _ in results] == [True] * 4 + [False] * (len(div.FREQUENCIES) - 4)
    assert div.highest_passing(results) == div.FREQUENCIES[3]
    # a stop late in a step fails that step even with its periods counted
    stopped = steps[5][0] - 1e-12
    results = div.step_counts(fb, steps, stop, 31, stopped)
    assert div.highest_passing(results) == div.FREQUENCIES[3]


LOG_STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 7.67889e-08, timestep = 8.33337e-24: trouble\n"


def test_stopped_at_reads_the_time_only_with_vectors_written(tmp_path):
    (tmp_path / "ngspice.log").write_text(LOG_STOPPED)
    assert div.stopped_at(tmp_path) is None
    (tmp_path / "out.txt").write_text("time v(fb)\n0 0\n1e-9 1\n")
    assert div.stopped_at(tmp_path) == pytest.approx(7.67889e-08)
    (tmp_path / "ngspice.log").write_text("Error: unknown subckt divider\n")
    assert div.stopped_at(tmp_path) is None
