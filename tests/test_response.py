import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import loop, response  # noqa: E402

ICP, KVCO, N = 193e-6, 296e6, 31
FIRST_CUT = loop.FIRST_CUT


# closed forms

def test_phase_step_of_a_resistor_loop_is_first_order():
    # C1 so large that its zero and pole sit far below the loop: Z is R1 alone, a
    # type-1 loop whose vctrl jumps by Icp fref dt R1 and decays with N / (Icp KVCO R1)
    r1 = 5e3
    filt = loop.Filter(r1=r1, c1=1e-3, c2=0.0, r3=0.0, c3=0.0)
    tau = N / (ICP * KVCO * r1)
    t = np.linspace(0.0, 5 * tau, 501)
    dt = 100e-12
    expected = ICP * response.F_REF * dt * r1 * np.exp(-t / tau)
    got = response.phase_step(t, dt, ICP, KVCO, N, filt)
    assert np.max(np.abs(got - expected)) < 1e-3 * expected[0]


def test_frequency_step_of_a_resistor_loop_is_first_order():
    r1 = 5e3
    filt = loop.Filter(r1=r1, c1=1e-3, c2=0.0, r3=0.0, c3=0.0)
    tau = N / (ICP * KVCO * r1)
    t = np.linspace(0.0, 5 * tau, 501)
    df = 640e3
    expected = N * df / KVCO * (1 - np.exp(-t / tau))
    got = response.frequency_step(t, df, ICP, KVCO, N, filt)
    assert np.max(np.abs(got - expected)) < 1e-3 * expected[-1]


def test_phase_step_of_the_second_order_loop():
    # R1 and C1 alone: Q = (1 + s tau) / (C1 ((s + a)^2 + wd^2))
    r1, c1 = 5.2e3, 78e-12
    filt = loop.Filter(r1=r1, c1=c1, c2=0.0, r3=0.0, c3=0.0)
    tau = r1 * c1
    wn2 = ICP * KVCO / (N * c1)
    a = wn2 * tau / 2
    wd = np.sqrt(wn2 - a * a)
    t = np.linspace(0.0, 1e-6, 1001)
    dt = 100e-12
    h = np.exp(-a * t) * (tau * np.cos(wd * t) + (1 - a * tau) / wd * np.sin(wd * t)) / c1
    expected = ICP * response.F_REF * dt * h
    got = response.phase_step(t, dt, ICP, KVCO, N, filt)
    assert np.max(np.abs(got - expected)) < 1e-6 * np.max(np.abs(expected))


def test_frequency_step_settles_at_n_df_over_kvco():
    df = 640e3
    final = response.frequency_step(np.array([50e-6]), df, ICP, KVCO, N, FIRST_CUT)[0]
    assert final == pytest.approx(N * df / KVCO, rel=1e-6)


def test_phase_step_area_is_the_phase_that_the_oscillator_makes_up():
    # feedback late by dt: the oscillator gains N fref dt cycles, KVCO times the area of vctrl
    dt = 100e-12
    t = np.linspace(0.0, 40e-6, 400001)
    area = np.trapezoid(response.phase_step(t, dt, ICP, KVCO, N, FIRST_CUT), t)
    assert area == pytest.approx(N * response.F_REF * dt / KVCO, rel=1e-3)


def test_late_feedback_raises_vctrl_first():
    t = np.linspace(0.0, 20e-9, 21)
    late = response.phase_step(t, 100e-12, ICP, KVCO, N, FIRST_CUT)
    early = response.phase_step(t, -100e-12, ICP, KVCO, N, FIRST_CUT)
    assert np.all(late[1:] > 0)
    assert np.allclose(early, -late)


def test_responses_are_zero_before_the_step():
    t = np.array([-1e-6, -1e-12])
    assert np.all(response.phase_step(t, 100e-12, ICP, KVCO, N, FIRST_CUT) == 0)
    assert np.all(response.frequency_step(t, 640e3, ICP, KVCO, N, FIRST_CUT) == 0)


def test_unstable_or_garbled_loop_is_refused():
    with pytest.raises(ValueError):
        response.phase_step(np.array([0.0]), 100e-12, -ICP, KVCO, N, FIRST_CUT)
    with pytest.raises(ValueError):
        response.phase_step(np.array([np.nan]), 100e-12, ICP, KVCO, N, FIRST_CUT)
    with pytest.raises(TypeError):
        response.phase_step(np.array([0.0]), 100e-12, ICP, KVCO, N, {"r1": 5e3})


# step error

def bump(t, peak):
    return peak * np.sin(np.pi * t / t[-1])


def test_identical_responses_differ_by_nothing():
    t = np.linspace(0.0, 1.0, 101)
    assert response.step_error(bump(t, 2.0), bump(t, 2.0)) == 0.0


def test_offset_is_its_share_of_the_peak():
    t = np.linspace(0.0, 1.0, 101)
    assert response.step_error(bump(t, 2.0) + 0.5, bump(t, 2.0)) == pytest.approx(25.0)


def test_peak_is_the_model_excursion_whatever_its_sign():
    t = np.linspace(0.0, 1.0, 101)
    assert response.step_error(-bump(t, 2.0) - 0.5, -bump(t, 2.0)) == pytest.approx(25.0)


def test_unequal_responses_in_both_orders():
    t = np.linspace(0.0, 1.0, 101)
    small, large = bump(t, 2.0), bump(t, 4.0)
    assert response.step_error(small, large) == pytest.approx(50.0)
    assert response.step_error(large, small) == pytest.approx(100.0)


@pytest.mark.parametrize("measured, model", [
    ([], []),
    ([1.0], [1.0]),
    ([0.0, np.nan, 1.0], [0.0, 1.0, 1.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
    ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0]),
])
def test_missing_or_garbled_responses_fail(measured, model):
    with pytest.raises(ValueError):
        response.step_error(measured, model)


# comparison of a waveform with the model

def test_compare_finds_a_waveform_built_from_the_model():
    t = np.linspace(-50e-9, 600e-9, 6501)
    dt = 80e-12
    vctrl = 0.55 + response.phase_step(t - 10e-9, dt, ICP, KVCO, N, FIRST_CUT)
    error, window, model = response.compare("phase", t, vctrl, 10e-9, 0.55, dt, ICP, KVCO, N, FIRST_CUT)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert window[0] >= 10e-9 and window.size == model.size


def test_compare_reports_a_baseline_error_as_its_share():
    t = np.linspace(0.0, 600e-9, 6001)
    dt = 100e-12
    model = response.phase_step(t, dt, ICP, KVCO, N, FIRST_CUT)
    vctrl = 0.6 + model + 0.1 * np.max(model)
    error, _, _ = response.compare("phase", t, vctrl, 0.0, 0.6, dt, ICP, KVCO, N, FIRST_CUT)
    assert error == pytest.approx(10.0, rel=1e-6)


def test_compare_takes_a_baseline_for_each_point():
    t = np.linspace(0.0, 800e-9, 8001)
    tail = 0.6 + 1e-3 * np.exp(-t / 200e-9)
    df = 640e3
    vctrl = tail + response.frequency_step(t - 100e-9, df, ICP, KVCO, N, FIRST_CUT)
    error, _, _ = response.compare("frequency", t, vctrl, 100e-9, tail, df, ICP, KVCO, N, FIRST_CUT)
    assert error == pytest.approx(0.0, abs=1e-9)
    error, _, _ = response.compare("frequency", t, vctrl, 100e-9, 0.6, df, ICP, KVCO, N, FIRST_CUT)
    assert error > 0.5


@pytest.mark.parametrize("kind, t, vctrl, size", [
    ("phase", [0.0, 1e-9, 2e-9], [0.6, 0.6], 100e-12),
    ("phase", [0.0, 2e-9, 1e-9], [0.6, 0.6, 0.6], 100e-12),
    ("phase", [0.0, 1e-9, 2e-9], [0.6, np.inf, 0.6], 100e-12),
    ("phase", [0.0, 1e-9, 2e-9], [0.6, 0.6, 0.6], 0.0),
    ("phase", [-2e-9, -1e-9], [0.6, 0.6], 100e-12),
    ("ramp", [0.0, 1e-9, 2e-9], [0.6, 0.6, 0.6], 100e-12),
])
def test_compare_refuses_a_garbled_waveform(kind, t, vctrl, size):
    with pytest.raises(ValueError):
        response.compare(kind, t, vctrl, 0.0, 0.6, size, ICP, KVCO, N, FIRST_CUT)
