import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

from supply import settle_time, tone_amplitude  # noqa: E402


def exponential(tau=100e-9, t0=50e-9, final=2.5, stop=2e-6, points=20001):
    t = np.linspace(0.0, stop, points)
    v = np.where(t < t0, 0.0, final * (1.0 - np.exp(-(t - t0) / tau)))
    return t, v


def test_first_order_rise_settles_in_ln100_time_constants():
    t, v = exponential(tau=100e-9, t0=50e-9)
    assert settle_time(t, v, 50e-9, final=2.5) == pytest.approx(100e-9 * np.log(100), rel=0.01)


def test_time_is_counted_from_t0_not_from_zero():
    t, v = exponential(tau=100e-9, t0=300e-9)
    assert settle_time(t, v, 300e-9, final=2.5) == pytest.approx(460.5e-9, rel=0.01)


def test_late_excursion_sets_the_time():
    t, v = exponential(tau=50e-9, t0=0.0)
    v = v.copy()
    v[(t > 1.0e-6) & (t < 1.1e-6)] = 2.3
    assert settle_time(t, v, 0.0, final=2.5) == pytest.approx(1.1e-6, abs=2e-9)


def test_undershoot_and_overshoot_both_count():
    t = np.linspace(0.0, 1e-6, 1001)
    low = np.full_like(t, 1.0)
    high = np.full_like(t, 1.0)
    low[(t > 0.2e-6) & (t < 0.3e-6)] = 0.95
    high[(t > 0.4e-6) & (t < 0.5e-6)] = 1.05
    assert settle_time(t, low, 0.0) == pytest.approx(0.3e-6, abs=2e-9)
    assert settle_time(t, high, 0.0) == pytest.approx(0.5e-6, abs=2e-9)


def test_negative_final_value_uses_its_magnitude():
    t, v = exponential(tau=100e-9, t0=0.0, final=-20e-6)
    assert settle_time(t, v, 0.0) > 400e-9


def test_waveform_still_moving_at_the_end_fails():
    t = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(ValueError):
        settle_time(t, t * 1e6, 0.0, final=2.0)


@pytest.mark.parametrize("t, v, t0", [
    (np.linspace(0, 1, 10), np.ones(9), 0.0),
    (np.array([0.0, 1.0, 0.5]), np.ones(3), 0.0),
    (np.linspace(0, 1, 10), np.full(10, np.nan), 0.0),
    (np.array([0.0]), np.array([1.0]), 0.0),
    (np.linspace(0, 1, 10), np.ones(10), 2.0),
    (np.linspace(0, 1, 10), np.zeros(10), 0.0),
])
def test_garbled_input_fails(t, v, t0):
    with pytest.raises(ValueError):
        settle_time(t, v, t0)


def ripple(amplitude=3e-3, frequency=10e6, offset=2.5, drift=0.0, stop=1e-6, points=4001, jitter=False):
    t = np.linspace(0.0, stop, points)
    if jitter:
        t = np.sort(np.concatenate([t, np.random.default_rng(1).uniform(0, stop, 500)]))
    return t, offset + drift * t + amplitude * np.sin(2 * np.pi * frequency * t + 0.7)


def test_tone_amplitude_known_sine():
    t, v = ripple(amplitude=3e-3)
    assert tone_amplitude(t, v, 10e6, 0.1e-6, 0.9e-6) == pytest.approx(3e-3, rel=1e-3)


def test_tone_amplitude_ignores_offset_drift_and_uneven_steps():
    t, v = ripple(amplitude=1e-3, drift=2e3, jitter=True)
    assert tone_amplitude(t, v, 10e6, 0.1e-6, 0.9e-6) == pytest.approx(1e-3, rel=0.01)


def test_tone_amplitude_rejects_another_frequency():
    t, v = ripple(amplitude=5e-3, frequency=20e6)
    assert tone_amplitude(t, v, 10e6, 0.1e-6, 0.9e-6) < 1e-4


def test_tone_amplitude_ratio_in_both_orders():
    t, big = ripple(amplitude=25e-3)
    _, small = ripple(amplitude=1.25e-3)
    ratio = tone_amplitude(t, big, 10e6, 0.1e-6, 0.9e-6) / tone_amplitude(t, small, 10e6, 0.1e-6, 0.9e-6)
    assert 20 * np.log10(ratio) == pytest.approx(26.02, abs=0.05)
    assert tone_amplitude(t, small, 10e6, 0.1e-6, 0.9e-6) < tone_amplitude(t, big, 10e6, 0.1e-6, 0.9e-6)


@pytest.mark.parametrize("t, v, f, start, stop", [
    (np.linspace(0, 1e-6, 10), np.ones(9), 10e6, 0.0, 1e-6),
    (np.linspace(0, 1e-6, 10), np.full(10, np.nan), 10e6, 0.0, 1e-6),
    (np.linspace(0, 1e-6, 100), np.ones(100), 10e6, 0.0, 0.05e-6),
    (np.linspace(0, 1e-6, 100), np.ones(100), 10e6, 0.0, 2e-6),
    (np.linspace(0, 1e-6, 100), np.ones(100), -10e6, 0.0, 1e-6),
    (np.linspace(1e-6, 0, 100), np.ones(100), 10e6, 0.0, 1e-6),
])
def test_tone_amplitude_garbled_input_fails(t, v, f, start, stop):
    with pytest.raises(ValueError):
        tone_amplitude(t, v, f, start, stop)
