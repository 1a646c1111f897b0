import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import edges, tie  # noqa: E402

CARRIER = 9.92e9
TONE = 10e6


def modulated(delay_peak, span=130e-9, carrier=CARRIER, tone=TONE, phase=0.3, points=50, wobble=None):
    """A sine at carrier whose edges come late by delay_peak * sin(2 pi tone t + phase), on a
    grid of `points` samples a cycle; wobble(t) adds a further delay common to both runs."""
    t = np.arange(0.0, span, 1 / (carrier * points))
    delay = delay_peak * np.sin(2 * np.pi * tone * t + phase)
    if wobble is not None:
        delay = delay + wobble(t)
    return t, np.sin(2 * np.pi * carrier * (t - delay))


def rising(delay_peak, **kwargs):
    t, v = modulated(delay_peak, **kwargs)
    return edges.crossings(t, v, 0.0)


# tie: mean frequency removed

def test_sinusoidal_delay_gives_its_peak_to_peak_over_a_part_cycle_window():
    up = rising(0.5e-12)
    # 1.3 modulation periods: a plain line fit would tilt; the tone fitted beside it does not
    window = up[(up > 10e-9) & (up < 140e-9)]
    assert tie.peak_to_peak(tie.tie(window, TONE)) == pytest.approx(1.0e-12, rel=0.03)


def test_factor_of_two_in_the_delay_is_seen():
    small = tie.peak_to_peak(tie.tie(rising(0.25e-12), TONE))
    large = tie.peak_to_peak(tie.tie(rising(0.5e-12), TONE))
    assert small == pytest.approx(0.5e-12, rel=0.03)
    assert large == pytest.approx(1.0e-12, rel=0.03)


def test_mean_frequency_offset_is_removed():
    up = rising(0.5e-12, carrier=CARRIER * 1.001)
    assert tie.peak_to_peak(tie.tie(up, TONE)) == pytest.approx(1.0e-12, rel=0.03)


def test_a_late_edge_is_positive():
    times = np.arange(200) / CARRIER
    times[100] += 1e-12
    error = tie.tie(times)
    assert error[100] - np.median(error) == pytest.approx(1e-12, rel=0.02)
    early = np.arange(200) / CARRIER
    early[100] -= 1e-12
    assert tie.tie(early)[100] - np.median(tie.tie(early)) == pytest.approx(-1e-12, rel=0.02)


def test_whole_periods_without_the_tone_agree_with_the_tone_fit():
    up = rising(0.5e-12, span=101e-9)
    one = up[up < 100e-9]
    assert tie.peak_to_peak(tie.tie(one)) == pytest.approx(tie.peak_to_peak(tie.tie(one, TONE)), rel=0.03)


def test_drifting_frequency_is_removed_with_degree_two_and_not_with_a_line():
    # the edges drift by 0.3 ps over the window's middle against its ends
    def drift(t):
        return 1.2e-12 * ((t - 60e-9) / 100e-9) ** 2

    up = rising(0.25e-12, wobble=drift)
    window = up[(up > 10e-9) & (up < 110e-9)]
    assert tie.peak_to_peak(tie.tie(window, TONE, 3, 2)) == pytest.approx(0.5e-12, rel=0.03)
    assert tie.peak_to_peak(tie.tie(window, TONE, 3, 1)) > 0.6e-12


def test_harmonics_are_left_in_the_result():
    t, v = modulated(0.3e-12, span=130e-9)
    second = 0.1e-12 * np.sin(4 * np.pi * TONE * t)
    v = np.sin(2 * np.pi * CARRIER * (t - 0.3e-12 * np.sin(2 * np.pi * TONE * t + 0.3) - second))
    up = edges.crossings(t, v, 0.0)
    window = up[(up > 10e-9) & (up < 110e-9)]
    expected = 0.3e-12 * np.sin(2 * np.pi * TONE * window + 0.3) + 0.1e-12 * np.sin(4 * np.pi * TONE * window)
    assert tie.peak_to_peak(tie.tie(window, TONE, 3, 2)) == pytest.approx(np.ptp(expected), rel=0.03)


@pytest.mark.parametrize("options", [(1, 0), (1, 4), (0, 1), (1.5, 1)])
def test_tie_refuses_an_unknown_fit(options):
    harmonics, degree = options
    with pytest.raises(ValueError):
        tie.tie(np.arange(3000) / CARRIER, TONE, harmonics, degree)


# tie_difference: ripple run less quiet run on the same grid

def test_difference_cancels_an_error_common_to_both_runs():
    def wobble(t):
        return 0.4e-12 * np.sin(2 * np.pi * 27e6 * t) + 2e-21 * (t * 1e9) ** 2

    run = rising(0.5e-12, wobble=wobble)
    quiet = rising(0.0, wobble=wobble)
    difference, at = tie.tie_difference(run, quiet, 20e-9, 120e-9, TONE)
    assert tie.peak_to_peak(difference) == pytest.approx(1.0e-12, rel=0.03)
    # the common wobble alone would read about 0.8 ps
    assert tie.peak_to_peak(tie.tie(quiet[(quiet > 20e-9) & (quiet < 120e-9)], TONE)) > 0.7e-12
    assert at[0] >= 20e-9 and at[-1] <= 120e-9


def test_difference_has_the_sign_of_the_delay():
    run = rising(0.5e-12, phase=0.0)
    quiet = rising(0.0)
    difference, at = tie.tie_difference(run, quiet, 20e-9, 120e-9, TONE)
    expected = 0.5e-12 * np.sin(2 * np.pi * TONE * at)
    assert np.corrcoef(difference, expected)[0, 1] > 0.99
    swapped, _ = tie.tie_difference(quiet, run, 20e-9, 120e-9, TONE)
    assert np.corrcoef(swapped, expected)[0, 1] < -0.99


def test_pairing_fails_on_a_missing_or_extra_edge():
    quiet = np.arange(2000) / CARRIER
    missing = np.delete(quiet.copy(), 1000)
    with pytest.raises(ValueError):
        tie.pair(missing, quiet, 10e-9, 150e-9)
    extra = np.sort(np.append(quiet, quiet[1000] + 0.5 / CARRIER))
    with pytest.raises(ValueError):
        tie.pair(extra, quiet, 10e-9, 150e-9)


def test_pairing_fails_when_the_run_has_slipped_a_period():
    quiet = np.arange(2000) / CARRIER
    with pytest.raises(ValueError):
        tie.pair(quiet + 0.4 / CARRIER, quiet, 10e-9, 150e-9)


# peak_to_peak: maximum and minimum in either order

def test_peak_to_peak_in_both_orders():
    assert tie.peak_to_peak([0.0, 3.0, -1.0, 0.5]) == pytest.approx(4.0)
    assert tie.peak_to_peak([0.0, -1.0, 3.0, 0.5]) == pytest.approx(4.0)


# ripple and rejection

def test_ripple_amplitude_beside_a_carrier_and_a_drift_on_an_uneven_grid():
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(1e-12, 3e-12, 120000))
    v = 2.5 + 1.25e-3 * np.sin(2 * np.pi * TONE * t + 0.7) + 0.05 * np.sin(2 * np.pi * 2 * CARRIER * t) + 1e5 * t * 1e-3
    assert tie.ripple(t, v, TONE, 20e-9, 2) == pytest.approx(1.25e-3, rel=0.01)
    assert tie.ripple(t, 2 * (v - 2.5), TONE, 20e-9, 2) == pytest.approx(2.5e-3, rel=0.01)


def test_rejection_is_positive_for_attenuation():
    assert tie.rejection_db(25e-3, 1.25e-3) == pytest.approx(26.02, abs=0.01)
    assert tie.rejection_db(1.25e-3, 25e-3) == pytest.approx(-26.02, abs=0.01)


# garbled and missing input

@pytest.mark.parametrize("times", [
    [], [1e-10], [0.0, 1e-10, np.nan, 3e-10, 4e-10],
    [0.0, 2e-10, 1e-10, 3e-10], [0.0, 1e-10, 1e-10, 2e-10],
])
def test_tie_refuses_garbled_edges(times):
    with pytest.raises(ValueError):
        tie.tie(times)


def test_tie_refuses_a_tone_longer_than_the_edges():
    with pytest.raises(ValueError):
        tie.tie(np.arange(100) / CARRIER, TONE)
    with pytest.raises(ValueError):
        tie.tie(np.arange(100) / CARRIER, -TONE)


def test_difference_refuses_an_empty_window():
    quiet = np.arange(2000) / CARRIER
    with pytest.raises(ValueError):
        tie.tie_difference(quiet, quiet, 300e-9, 400e-9, TONE)
    with pytest.raises(ValueError):
        tie.tie_difference(quiet, quiet, 100e-9, 50e-9, TONE)


def test_ripple_refuses_a_window_outside_the_wave_and_garbled_input():
    t = np.linspace(0.0, 100e-9, 10001)
    v = np.sin(2 * np.pi * TONE * t)
    with pytest.raises(ValueError):
        tie.ripple(t, v, TONE, 10e-9, 1)
    with pytest.raises(ValueError):
        tie.ripple(t, v, 0.0, 0.0, 1)
    bad = v.copy()
    bad[50] = np.nan
    with pytest.raises(ValueError):
        tie.ripple(t, bad, TONE, 0.0, 1)
    with pytest.raises(ValueError):
        tie.ripple(t[::-1], v, TONE, 0.0, 1)


@pytest.mark.parametrize("pair", [(0.0, 1e-3), (1e-3, 0.0), (np.nan, 1e-3), (1e-3, -1e-3)])
def test_rejection_refuses_a_missing_ripple(pair):
    with pytest.raises(ValueError):
        tie.rejection_db(*pair)
