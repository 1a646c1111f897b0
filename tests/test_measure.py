import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bands, edges, phase, power  # noqa: E402


def sine(f=100e6, delay=0.0, cycles=20, points=200):
    t = np.linspace(0.0, cycles / f, cycles * points + 1)
    return t, np.sin(2 * np.pi * f * (t - delay))


def square(f=100e6, duty_cycle=0.25, cycles=10, points=400):
    t = np.linspace(0.0, cycles / f, cycles * points + 1)
    return t, np.where(((t * f) % 1.0) < duty_cycle, 1.0, 0.0)


# edges

def test_crossings_rising_and_falling_of_a_delayed_sine():
    t, v = sine(f=100e6, delay=1.3e-9)
    up = edges.crossings(t, v, 0.0, rising=True)
    down = edges.crossings(t, v, 0.0, rising=False)
    assert up[0] == pytest.approx(1.3e-9, abs=2e-13)
    assert down[0] == pytest.approx(1.3e-9 + 5e-9, abs=2e-13)
    assert np.allclose(np.diff(up), 10e-9, atol=1e-13)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, -1.0])
    assert edges.crossings(t, v, 0.25) == pytest.approx([0.25])
    assert edges.crossings(t, v, 0.25, rising=False) == pytest.approx([1.75])
    assert edges.crossings(t, v, -0.5, rising=False) == pytest.approx([2.5])


def test_crossing_on_a_sample_counts_once():
    t = np.arange(5.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    assert edges.crossings(t, v, 0.0) == pytest.approx([1.0])
    assert edges.crossings(t, v, 0.0, rising=False) == pytest.approx([3.0])


def test_frequency_of_a_sine_and_a_window():
    t, v = sine(f=320e6, cycles=30)
    assert edges.frequency(t, v, 0.0) == pytest.approx(320e6, rel=1e-6)
    t2 = np.concatenate([t, t[-1] + t[1:]])
    v2 = np.concatenate([v, np.sin(2 * np.pi * 640e6 * t[1:])])
    assert edges.frequency(t2, v2, 0.0, t_start=t[-1] + 1e-12) == pytest.approx(640e6, rel=1e-5)
    assert edges.frequency(t2, v2, 0.0, t_stop=t[-1] - 1e-12) == pytest.approx(320e6, rel=1e-5)


def test_duty_of_a_square_is_not_its_complement():
    t, v = square(duty_cycle=0.25)
    assert edges.duty(t, v, 0.5) == pytest.approx(0.25, abs=1e-3)
    assert edges.duty(t, 1.0 - v, 0.5) == pytest.approx(0.75, abs=1e-3)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
])
def test_crossings_reject_garbled_input(t, v):
    with pytest.raises(ValueError):
        edges.crossings(t, v, 0.5)


def test_frequency_and_duty_need_two_rising_crossings():
    t = np.linspace(0.0, 1.0, 101)
    v = np.where(t > 0.5, 1.0, 0.0)
    with pytest.raises(ValueError):
        edges.frequency(t, v, 0.5)
    with pytest.raises(ValueError):
        edges.duty(t, v, 0.5)
    with pytest.raises(ValueError):
        edges.frequency(t, np.zeros_like(t), 0.5)


# phase

REF = np.arange(100) * 3.125e-9 + 1e-9


def test_phase_error_sign_lagging_and_leading():
    assert phase.phase_error(REF, REF + 40e-12) == pytest.approx(np.full(100, 40e-12))
    assert phase.phase_error(REF, REF - 40e-12) == pytest.approx(np.full(100, -40e-12))


def test_phase_error_pairs_the_nearest_edge_not_the_next():
    fb = REF - 1.0e-9
    err = phase.phase_error(REF, fb)
    assert np.allclose(err, -1.0e-9)
    fb = REF + 1.2e-9
    err = phase.phase_error(REF[1:], fb)
    assert np.allclose(err, 1.2e-9)


def test_phase_error_last_keeps_the_tail():
    fb = REF + np.linspace(100e-12, 1e-12, REF.size)
    err = phase.phase_error(REF, fb, last=10)
    assert err.size == 10
    assert err == pytest.approx((fb - REF)[-10:])


def test_final_reference_edge_without_partner_is_left_out():
    fb = (REF + 10e-12)[:-1]
    err = phase.phase_error(REF, fb)
    assert err.size == REF.size - 1
    assert np.allclose(err, 10e-12)


def test_feedback_that_stops_shows_as_a_large_error():
    fb = (REF + 10e-12)[:-5]
    assert phase.max_abs_error(REF, fb, last=50) > 1e-9


@pytest.mark.parametrize("where", [50, 99])
def test_max_abs_error_finds_the_worst_at_either_end(where):
    offset = np.full(REF.size, 5e-12)
    offset[where] = -30e-12
    offset[75] = 20e-12
    offset[49] = 90e-12
    assert phase.max_abs_error(REF, REF + offset, last=50) == pytest.approx(30e-12)


def test_final_reference_edge_with_a_leading_partner_is_kept():
    err = phase.phase_error(REF, REF - 40e-12)
    assert err.size == REF.size
    fb = REF + 5e-12
    fb[-1] = REF[-1] - 30e-12
    assert phase.max_abs_error(REF, fb, last=50) == pytest.approx(30e-12)


def test_max_abs_error_only_reads_the_last_cycles():
    fb = REF + 5e-12
    fb[:50] += 200e-12
    assert phase.max_abs_error(REF, fb, last=50) == pytest.approx(5e-12)
    assert phase.max_abs_error(REF, fb, last=51) == pytest.approx(205e-12)


@pytest.mark.parametrize("ref, fb, last", [
    ([], REF, None),
    (REF, [], None),
    (REF[::-1], REF, None),
    (REF, np.append(REF[:-1], np.nan), None),
    (REF, REF[::-1], None),
    (REF[:10], REF[:10] + 1e-12, 50),
    (REF, REF, 0),
    (REF, REF, 2.5),
])
def test_phase_rejects_garbled_input(ref, fb, last):
    with pytest.raises(ValueError):
        phase.phase_error(ref, fb, last=last)


def test_max_abs_error_needs_enough_cycles():
    with pytest.raises(ValueError):
        phase.max_abs_error(REF[:49], REF[:49], last=50)


# power

def test_average_power_of_two_supplies_with_sign():
    t = np.linspace(0.0, 1e-6, 1001)
    i33 = np.where(t < 0.5e-6, 2e-3, 4e-3)
    i12 = np.full_like(t, 1e-3)
    p = power.average_power(t, {"vdd33": (3.3, i33), "vdd": (1.2, i12)})
    assert p == pytest.approx(3.3 * 3e-3 + 1.2e-3, rel=2e-3)
    assert power.average_power(t, {"vdd": (1.2, -i12)}) == pytest.approx(-1.2e-3)


def test_average_power_is_trapezoidal_over_uneven_time():
    t = np.array([0.0, 1.0, 3.0])
    i = np.array([0.0, 2.0, 2.0])
    assert power.average_power(t, {"a": (1.0, i)}) == pytest.approx((1.0 + 4.0) / 3.0)
    assert power.average_power(t, {"a": (np.array([1.0, 1.0, 2.0]), i)}) == pytest.approx((1.0 + 6.0) / 3.0)


@pytest.mark.parametrize("t, supplies", [
    ([0.0, 1.0], {}),
    ([0.0, 1.0, 2.0], {"a": (1.0, [1.0, 1.0])}),
    ([0.0, 2.0, 1.0], {"a": (1.0, [1.0, 1.0, 1.0])}),
    ([0.0, 1.0, 2.0], {"a": (1.0, [1.0, np.nan, 1.0])}),
    ([0.0, 1.0, 2.0], {"a": (np.nan, [1.0, 1.0, 1.0])}),
    ([0.0, 0.0], {"a": (1.0, [1.0, 1.0])}),
    ([0.0, 1.0], {"a": [1.0, 2.0, 3.0]}),
    ([], {"a": (1.0, [])}),
])
def test_average_power_rejects_garbled_input(t, supplies):
    with pytest.raises(ValueError):
        power.average_power(t, supplies)


# bands

V7 = np.linspace(0.3, 0.9, 7)


def plan(centres, kvco=0.25):
    return np.array([[c + kvco * (v - 0.6) for v in V7] for c in centres])


def test_band_table_span_centre_step_kvco():
    table = bands.band_table(plan([10.2, 10.13, 10.06], kvco=0.25))
    assert table["span"] == pytest.approx([0.15] * 3)
    assert table["centre"] == pytest.approx([10.2, 10.13, 10.06])
    assert table["step"] == pytest.approx([0.07, 0.07])
    assert table["kvco"].shape == (3, 6)
    assert np.allclose(table["kvco"], 0.25)
    assert table["f_min"] == pytest.approx(10.06 - 0.075)
    assert table["f_max"] == pytest.approx(10.2 + 0.075)
    assert table["kvco_ratio"] == pytest.approx(1.0)


def test_overlap_is_reach_over_step():
    table = bands.band_table(plan([10.2, 10.13], kvco=0.25))
    # highest of code 1 10.205, lowest of code 0 10.125: 0.08 over a 0.07 step
    assert table["overlap_pct"] == pytest.approx([100 * 0.08 / 0.07])


def test_overlap_with_a_gap_is_negative():
    table = bands.band_table(plan([10.3, 10.1], kvco=0.25))
    assert table["overlap_pct"][0] == pytest.approx(100 * (10.175 - 10.225) / 0.2)


@pytest.mark.parametrize("worst", [0, 2])
def test_overlap_min_picks_the_worst_pair_at_either_end(worst):
    steps = [0.07, 0.07, 0.07]
    steps[worst] = 0.12
    centres = np.concatenate([[10.3], 10.3 - np.cumsum(steps)])
    table = bands.band_table(plan(centres, kvco=0.25))
    assert table["overlap_pct"].size == 3
    assert int(np.argmin(table["overlap_pct"])) == worst
    assert table["overlap_min_pct"] == pytest.approx(100 * (0.15 - 0.12) / 0.12)


def test_code_order_not_monotonic_gives_negative_overlap():
    table = bands.band_table(plan([10.2, 10.25, 10.15], kvco=0.25))
    assert table["overlap_pct"][0] < 0
    assert table["overlap_pct"][1] == pytest.approx(50.0)
    assert table["overlap_min_pct"] < 0
    equal = bands.band_table(plan([10.2, 10.2], kvco=0.25))
    assert equal["overlap_min_pct"] == -np.inf


def test_kvco_ratio_worst_band_at_either_end():
    flat = plan([10.0], kvco=0.25)[0]
    bent = np.array([10.0 + (0.2 if v < 0.6 else 0.4) * (v - 0.6) for v in V7])
    for freq in ([bent + 0.3, flat + 0.2, flat + 0.1], [flat + 0.3, flat + 0.2, bent + 0.1]):
        assert bands.band_table(freq)["kvco_ratio"] == pytest.approx(2.0)


def test_kvco_ratio_uses_given_control_points():
    v = np.array([0.3, 0.5, 0.6, 0.9])
    freq = [10.2 + 0.25 * (v - 0.6), 10.1 + 0.25 * (v - 0.6)]
    table = bands.band_table(freq, vctrl=v)
    assert np.allclose(table["kvco"], 0.25)
    assert table["centre"] == pytest.approx([10.2, 10.1])


def test_kvco_not_positive_gives_infinite_ratio():
    freq = plan([10.2, 10.1], kvco=0.25)
    freq[1, 3] = freq[1, 2]
    assert bands.band_table(freq)["kvco_ratio"] == np.inf
    assert bands.band_table(plan([10.2, 10.1], kvco=-0.25))["kvco_ratio"] == np.inf


@pytest.mark.parametrize("freq, vctrl", [
    ([], None),
    (plan([10.2]), None),
    ([[10.0, 10.1], [9.9, 10.0]], None),
    (np.array([10.0, 10.1, 10.2]), None),
    (np.where(plan([10.2, 10.1]) > 10.25, np.nan, plan([10.2, 10.1])), None),
    (plan([10.2, 10.1]), np.linspace(0.3, 0.8, 7)),
    (plan([10.2, 10.1]), V7[::-1]),
    (plan([10.2, 10.1]), V7[:5]),
    (plan([10.2, 10.1])[:, :6], None),
])
def test_band_table_rejects_garbled_input(freq, vctrl):
    with pytest.raises(ValueError):
        bands.band_table(freq, vctrl=vctrl)
