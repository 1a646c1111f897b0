"""Measurement code of the drawn cell's bench (benches/cell.py)."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import cell  # noqa: E402
import spice  # noqa: E402


def test_staircase_holds_whole_cycles_and_room_for_the_counted_periods():
    steps, stop = cell.staircase()
    assert [round(f / 1e9, 3) for _, f, _ in steps] == list(cell.FREQUENCIES)
    assert list(cell.FREQUENCIES) == sorted(cell.FREQUENCIES)
    for k, (t0, f, cycles) in enumerate(steps):
        end = steps[k + 1][0] if k + 1 < len(steps) else stop
        assert end - t0 == pytest.approx(cycles / f, rel=1e-12)
        room = end - t0 - cell.GUARD - (cell.START if k == 0 else 0.0)
        assert room * f >= (cell.CHECKED + 1) * cell.N


def pair_edges(steps, stop, n, delay=0.3e-9, slip=None):
    """Output rising edges of a pair dividing by n, each step at its own frequency;
    slip = (step index, cycles) makes one period of that step wrong."""
    times, t = [], steps[0][0] + delay
    starts = [s[0] for s in steps] + [stop]
    for k, (t0, f, _) in enumerate(steps):
        done = False
        while t < starts[k + 1]:
            times.append(t)
            extra = 0
            if slip and slip[0] == k and not done and t > t0 + cell.GUARD + 0.2e-9:
                extra, done = slip[1], True
            t += (n + extra) / f
    return np.array(times)


def test_a_pair_dividing_by_7_passes_every_step():
    steps, stop = cell.staircase()
    results = cell.step_counts(pair_edges(steps, stop, 7), steps, stop)
    assert all(passed for _, passed, _ in results)
    assert cell.highest_passing(results) == cell.FREQUENCIES[-1]


def test_a_pair_dividing_by_6_fails_every_step():
    # the first cell never swallows: 2 + 2 + 2
    steps, stop = cell.staircase()
    results = cell.step_counts(pair_edges(steps, stop, 6), steps, stop)
    assert not any(passed for _, passed, _ in results)
    assert cell.highest_passing(results) == 0.0


def test_one_wrong_period_fails_its_step_and_sets_fmax_below_it():
    steps, stop = cell.staircase()
    for k, cycles in ((6, -1), (3, 1)):
        results = cell.step_counts(pair_edges(steps, stop, 7, slip=(k, cycles)), steps, stop)
        assert [passed for _, passed, _ in results][k] is False
        assert cell.highest_passing(results) == cell.FREQUENCIES[k - 1]


def test_fmax_is_below_the_first_failure_whatever_passes_above_it():
    results = [(9.0, True, []), (9.5, False, []), (10.0, True, [])]
    assert cell.highest_passing(results) == 9.0
    results = [(9.0, True, []), (9.5, True, []), (10.0, False, [])]
    assert cell.highest_passing(results) == 9.5


def test_a_pair_dividing_by_7_fails_the_run_that_expects_6():
    # n31 low: a first cell that swallows anyway
    steps, stop = cell.staircase()
    results = cell.step_counts(pair_edges(steps, stop, 7), steps, stop, n=6)
    assert not any(passed for _, passed, _ in results)
    results = cell.step_counts(pair_edges(steps, stop, 6), steps, stop, n=6)
    assert all(passed for _, passed, _ in results)


def test_the_worse_run_sets_fmax_in_either_order():
    assert cell.worst({1: 11.0, 0: 12.5}) == 11.0
    assert cell.worst({1: 12.5, 0: 11.0}) == 11.0
    with pytest.raises(spice.BenchError):
        cell.worst({1: 11.0})


def test_a_stopped_simulation_fails_from_the_step_it_stopped_in():
    steps, stop = cell.staircase()
    edges_ = pair_edges(steps, stop, 7)
    stopped = steps[4][0] + 0.1e-9
    results = cell.step_counts(edges_[edges_ < stopped], steps, stop, stopped=stopped)
    assert [passed for _, passed, _ in results][:5] == [True, True, True, True, False]
    assert cell.highest_passing(results) == cell.FREQUENCIES[3]


def test_first_cell_ratios_count_input_cycles_per_output_period():
    period = 0.1e-9
    clock = np.arange(0, 100) * period + 0.01e-9
    # output rising edges 2, 2, 3 input cycles apart, repeated
    half, t = [], 0.0
    while t < 9e-9:
        for k in (2, 2, 3):
            half.append(t)
            t += k * period
    ratios = cell.first_cell_ratios(clock, np.array(half), 0.0, 9e-9)
    assert ratios[:6] == [2, 2, 3, 2, 2, 3]
    assert set(ratios) == {2, 3}
    # a cell stuck at 2 shows only 2
    assert set(cell.first_cell_ratios(clock, np.arange(0, 9e-9, 2 * period), 0.0, 9e-9)) == {2}


def test_a_missing_or_garbled_output_fails(tmp_path):
    steps, stop = cell.staircase()
    with pytest.raises(spice.BenchError):
        cell.evaluate(tmp_path, steps, stop)
    (tmp_path / "out.txt").write_text("time v(ckp)\n0 1\n")
    with pytest.raises(spice.BenchError):
        cell.evaluate(tmp_path, steps, stop)
