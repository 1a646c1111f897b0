import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import spur  # noqa: E402

PERIOD = 1 / 320e6


def uneven_grid(cycles, points, seed=7):
    """Sorted random sample times over `cycles` periods, both ends included."""
    rng = np.random.default_rng(seed)
    inside = rng.uniform(0, cycles * PERIOD, points)
    return np.sort(np.concatenate([[0.0, cycles * PERIOD], inside]))


# harmonics on an uneven grid

def test_sine_amplitude_on_an_uneven_grid():
    t = uneven_grid(12, 4000)
    x = 0.6 + 40e-6 * np.sin(2 * np.pi * t / PERIOD + 0.4)
    a1, a2 = spur.harmonics(t, x, PERIOD, PERIOD, 10)
    assert a1 == pytest.approx(40e-6, rel=2e-3)
    assert a2 < 0.2e-6


def test_second_harmonic_is_kept_apart_from_the_first():
    t = uneven_grid(12, 6000)
    x = 0.6 + 30e-6 * np.cos(2 * np.pi * t / PERIOD) + 10e-6 * np.sin(4 * np.pi * t / PERIOD)
    a1, a2 = spur.harmonics(t, x, PERIOD, PERIOD, 10)
    assert a1 == pytest.approx(30e-6, rel=3e-3)
    assert a2 == pytest.approx(10e-6, rel=1e-2)


def test_a_piecewise_linear_pulse_train_is_integrated_exactly():
    # a triangle 100 uV high and 0.5 ns wide each period, sampled only at its corners:
    # its fundamental is 2 h w / T * sinc^2(w / (2 T)) with w the full base width
    height, base = 100e-6, 0.5e-9
    t, x = [0.0], [0.0]
    for n in range(10):
        start = n * PERIOD + 1e-9
        t += [start, start + base / 2, start + base]
        x += [0.0, height, 0.0]
    t.append(10 * PERIOD)
    x.append(0.0)
    a1 = spur.harmonics(np.array(t), np.array(x), 0.0, PERIOD, 10, count=1, detrend=False)[0]
    expected = 2 * height * (base / 2) / PERIOD * np.sinc(base / (2 * PERIOD)) ** 2
    assert a1 == pytest.approx(expected, rel=1e-9)


def test_drift_is_removed_before_the_harmonics():
    t = uneven_grid(12, 4000)
    ramp = 5e-6 * t / PERIOD
    x = 0.6 + ramp + 20e-6 * np.sin(2 * np.pi * t / PERIOD)
    a1 = spur.harmonics(t, x, PERIOD, PERIOD, 10, count=1)[0]
    raw = spur.harmonics(t, x, PERIOD, PERIOD, 10, count=1, detrend=False)[0]
    assert a1 == pytest.approx(20e-6, rel=3e-3)
    assert abs(raw - 20e-6) > 0.5e-6


def test_drift_per_cycle_has_its_sign():
    t = uneven_grid(12, 4000)
    for slope in (3e-6, -3e-6):
        x = 0.6 + slope * t / PERIOD + 50e-6 * np.sin(2 * np.pi * t / PERIOD)
        means = spur.cycle_means(t, x, PERIOD, PERIOD, 10)
        assert spur.drift_per_cycle(means) == pytest.approx(slope, rel=1e-3)


def test_cycle_means_of_a_known_wave():
    t = uneven_grid(6, 3000)
    x = np.where((t // PERIOD) % 2 == 0, 1.0, 3.0) + np.sin(2 * np.pi * t / PERIOD)
    means = spur.cycle_means(t, x, 0.0, PERIOD, 4)
    assert means == pytest.approx([1.0, 3.0, 1.0, 3.0], abs=0.01)


def test_window_outside_the_waveform_fails():
    t = uneven_grid(4, 500)
    x = np.sin(2 * np.pi * t / PERIOD)
    with pytest.raises(ValueError):
        spur.harmonics(t, x, PERIOD, PERIOD, 4)
    with pytest.raises(ValueError):
        spur.harmonics(t, x, 0.0, PERIOD, 2.5)


def test_garbled_waveforms_fail():
    t = uneven_grid(4, 500)
    x = np.sin(2 * np.pi * t / PERIOD)
    with pytest.raises(ValueError):
        spur.harmonics(t, x[:-1], 0.0, PERIOD, 2)
    with pytest.raises(ValueError):
        spur.harmonics(t, np.where(t > PERIOD, np.nan, x), 0.0, PERIOD, 2)
    with pytest.raises(ValueError):
        spur.harmonics(t[::-1], x, 0.0, PERIOD, 2)
    with pytest.raises(ValueError):
        spur.harmonics([], [], 0.0, PERIOD, 2)
    with pytest.raises(ValueError):
        spur.drift_per_cycle([1.0])


# the spur formula

def test_spur_of_a_known_kvco_and_ripple():
    # 300 MHz/V and 1 mV: 300 kHz of deviation at 320 MHz, a sideband of beta / 2
    assert spur.spur_dbc(300e6, 1e-3, 320e6) == pytest.approx(20 * np.log10(300e3 / 640e6), abs=1e-9)
    assert spur.spur_dbc(300e6, 1e-3, 320e6) == pytest.approx(-66.581, abs=1e-3)


def test_spur_doubles_with_kvco_and_halves_at_the_second_harmonic():
    base = spur.spur_dbc(250e6, 40e-6, 320e6)
    assert spur.spur_dbc(500e6, 40e-6, 320e6) - base == pytest.approx(6.0206, abs=1e-4)
    assert spur.spur_dbc(250e6, 40e-6, 320e6, harmonic=2) - base == pytest.approx(-6.0206, abs=1e-4)


def test_spur_refuses_nonsense():
    for kvco, amplitude, f_ref in ((0.0, 1e-3, 320e6), (300e6, -1e-3, 320e6), (300e6, 1e-3, np.nan)):
        with pytest.raises(ValueError):
            spur.spur_dbc(kvco, amplitude, f_ref)
    with pytest.raises(ValueError):
        spur.spur_dbc(300e6, 1e-3, 320e6, harmonic=0)


# the zero-charge offset

def test_zero_offset_of_a_known_line_in_either_order():
    slope = 0.22e-15 / 1e-12
    for offsets in ([-10e-12, 20e-12], [20e-12, -10e-12]):
        charges = [slope * (o - 3e-12) for o in offsets]
        zero, gain = spur.zero_charge_offset(offsets, charges)
        assert zero == pytest.approx(3e-12, rel=1e-9)
        assert gain == pytest.approx(slope, rel=1e-9)


def test_zero_offset_outside_the_points_tried():
    slope = 0.2e-15 / 1e-12
    zero, _ = spur.zero_charge_offset([-40e-12, -25e-12], [slope * (o + 5e-12) for o in (-40e-12, -25e-12)])
    assert zero == pytest.approx(-5e-12, rel=1e-9)


def test_a_swapped_sign_is_caught():
    # a later feedback edge must give more charge: a falling line is a sign slip
    with pytest.raises(ValueError):
        spur.zero_charge_offset([-10e-12, 10e-12], [2e-15, -2e-15])
    with pytest.raises(ValueError):
        spur.zero_charge_offset([-10e-12, 10e-12], [1e-15, 1e-15])


def test_zero_offset_refuses_garbled_input():
    with pytest.raises(ValueError):
        spur.zero_charge_offset([1e-12], [1e-15])
    with pytest.raises(ValueError):
        spur.zero_charge_offset([1e-12, 1e-12], [1e-15, 2e-15])
    with pytest.raises(ValueError):
        spur.zero_charge_offset([1e-12, 2e-12], [1e-15])
    with pytest.raises(ValueError):
        spur.zero_charge_offset([1e-12, np.nan], [1e-15, 2e-15])
