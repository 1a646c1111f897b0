import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import isf  # noqa: E402

FREQUENCY = 10e9
PERIOD = 1 / FREQUENCY


def tone(t, jumps):
    """A 1 V sine at FREQUENCY whose phase steps by each (time, radians) jump."""
    phase = 2 * np.pi * FREQUENCY * t
    for at, size in jumps:
        phase = phase + size * (t >= at)
    return np.sin(phase)


def kicked(jumps, cycles=60):
    t = np.arange(0, cycles * PERIOD, PERIOD / 50)
    return isf.crossing_delays(t, tone(t, []), t, tone(t, jumps))


# phase shift from crossings

def test_an_advance_gives_its_jump_with_a_positive_sign():
    crossings, delays = kicked([(20.3 * PERIOD, 0.02)])
    shifts = isf.kick_shifts(crossings, delays, [20.3 * PERIOD], 3 * PERIOD, 8 * PERIOD)
    assert shifts == pytest.approx([0.02], rel=0.01)


def test_a_delay_gives_a_negative_shift():
    crossings, delays = kicked([(20.3 * PERIOD, -0.02)])
    shifts = isf.kick_shifts(crossings, delays, [20.3 * PERIOD], 3 * PERIOD, 8 * PERIOD)
    assert shifts == pytest.approx([-0.02], rel=0.01)


@pytest.mark.parametrize("first, second", [(0.03, 0.01), (0.01, 0.03)])
def test_each_kick_gets_its_own_shift_in_either_order(first, second):
    jumps = [(15.2 * PERIOD, first), (35.7 * PERIOD, second)]
    crossings, delays = kicked(jumps)
    shifts = isf.kick_shifts(crossings, delays, [at for at, _ in jumps], 3 * PERIOD, 8 * PERIOD)
    assert shifts == pytest.approx([first, second], rel=0.01)


def test_kick_phase_from_the_rising_crossings():
    crossings = np.arange(10) * PERIOD
    assert isf.kick_phase(crossings, 3.25 * PERIOD) == pytest.approx(np.pi / 2)
    assert isf.kick_phase(crossings, 4.75 * PERIOD) == pytest.approx(1.5 * np.pi)


def test_a_kick_outside_the_crossings_fails():
    with pytest.raises(ValueError):
        isf.kick_phase(np.arange(10) * PERIOD, 12 * PERIOD)


def test_windows_that_run_into_the_next_kick_fail():
    crossings, delays = kicked([(20.3 * PERIOD, 0.02)])
    with pytest.raises(ValueError):
        isf.kick_shifts(crossings, delays, [20.3 * PERIOD, 25.3 * PERIOD], 3 * PERIOD, 8 * PERIOD)


def test_runs_that_do_not_pair_fail():
    t = np.arange(0, 40 * PERIOD, PERIOD / 50)
    with pytest.raises(ValueError):
        isf.crossing_delays(t, tone(t, []), t, np.sin(2 * np.pi * 1.5 * FREQUENCY * t))


def test_a_garbled_waveform_fails():
    t = np.arange(0, 40 * PERIOD, PERIOD / 50)
    v = tone(t, [])
    v[100] = np.nan
    with pytest.raises(ValueError):
        isf.crossing_delays(t, tone(t, []), t, v)
    with pytest.raises(ValueError):
        isf.crossing_delays(t, tone(t, []), t[:-1], v[:-1][::-1] * 0)


# Gamma from samples

def test_fit_recovers_a_known_isf_and_its_rms_and_dc():
    phases = np.linspace(0, 2 * np.pi, 32, endpoint=False) + 0.1
    gamma = 0.1 + np.cos(phases) - 0.3 * np.sin(2 * phases)
    coefficients = isf.fit_isf(phases, gamma, 3)
    assert isf.isf_value(coefficients, [0.0, np.pi / 4]) == pytest.approx([1.1, 0.1 + np.cos(np.pi / 4) - 0.3])
    rms, dc = isf.isf_stats(coefficients)
    assert dc == pytest.approx(0.1)
    assert rms == pytest.approx(np.sqrt(0.01 + 0.5 + 0.045))


def test_too_few_samples_for_the_harmonics_fail():
    with pytest.raises(ValueError):
        isf.fit_isf([0.0, 1.0, 2.0], [1.0, 0.0, -1.0], 2)


# phase noise

def test_hajimiri_value():
    # 0.5^2 x 1e-22 / (2 x (1e-13)^2 x (2 pi 1e6)^2) = 3.166e-11, -105.0 dBc/Hz
    value = isf.hajimiri(0.5, 1e-22, 1e-13, 1e6)
    assert isf.dbc(value) == pytest.approx(-104.995, abs=0.01)


def test_a_stationary_source_over_the_cycle_is_hajimiri():
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    gamma = np.cos(phases)
    value = isf.cyclostationary(gamma, np.full(16, 1e-22), 1e-13, 1e6)
    assert value == pytest.approx(isf.hajimiri(np.sqrt(0.5), 1e-22, 1e-13, 1e6), rel=1e-9)


def test_a_cyclostationary_source_weights_gamma_by_its_density():
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    # mean of cos^2 (1 + cos)^2 over the cycle is 1/2 + 3/8
    value = isf.cyclostationary(np.cos(phases), 1e-22 * (1 + np.cos(phases)) ** 2, 1e-13, 1e6)
    assert value == pytest.approx(isf.hajimiri(np.sqrt(0.875), 1e-22, 1e-13, 1e6), rel=1e-9)


def test_noise_falls_20_db_a_decade():
    value = isf.cyclostationary(np.ones(4), np.full(4, 1e-22), 1e-13, np.array([1e5, 1e6]))
    assert isf.dbc(value[0]) - isf.dbc(value[1]) == pytest.approx(20.0)


def test_fm_noise_value():
    # 100 MHz/V on 10 nV/rtHz: 1 Hz^2/Hz, over 2 x (1 MHz)^2: -123.0 dBc/Hz
    assert isf.dbc(isf.fm_noise((1e8 * 1e-8) ** 2, 1e6)) == pytest.approx(-123.01, abs=0.01)


def test_garbled_noise_inputs_fail():
    with pytest.raises(ValueError):
        isf.cyclostationary(np.ones(4), np.ones(3), 1e-13, 1e6)
    with pytest.raises(ValueError):
        isf.cyclostationary(np.ones(4), -np.ones(4), 1e-13, 1e6)
    with pytest.raises(ValueError):
        isf.cyclostationary(np.ones(4), np.ones(4), 0.0, 1e6)
    with pytest.raises(ValueError):
        isf.hajimiri(0.5, 1e-22, 1e-13, 0.0)
    with pytest.raises(ValueError):
        isf.fm_noise(np.nan, 1e6)
    with pytest.raises(ValueError):
        isf.dbc(0.0)


# pushing

def test_cycle_means_of_a_tone_on_an_offset():
    t = np.arange(0, 20 * PERIOD, PERIOD / 200)
    means, middles = isf.cycle_means(t, 0.7 + np.sin(2 * np.pi * FREQUENCY * t), np.arange(1, 19) * PERIOD)
    assert means == pytest.approx(np.full(17, 0.7), abs=1e-4)
    assert middles[0] == pytest.approx(1.5 * PERIOD)


@pytest.mark.parametrize("order", [("ramp", "step"), ("step", "ramp")])
def test_pushing_gains_sort_out_two_nodes(order):
    times = np.linspace(0, 40e-9, 400)
    waves = {"ramp": np.clip((times - 5e-9) / 20e-9, 0, None) * 0.01,
             "step": 0.004 * (times >= 20e-9)}
    gains = {"ramp": 90e6, "step": -30e6}
    phase = 0.3 + sum(2 * np.pi * gains[name] * np.concatenate(
        [[0.0], np.cumsum(0.5 * (waves[name][1:] + waves[name][:-1]) * np.diff(times))]) for name in waves)
    found, residual = isf.pushing_gains(times, phase, {name: waves[name] for name in order}, 0.0)
    assert found["ramp"] == pytest.approx(90e6, rel=1e-3)
    assert found["step"] == pytest.approx(-30e6, rel=1e-3)
    assert residual < 1e-6


def test_pushing_fails_on_nodes_that_move_together():
    times = np.linspace(0, 40e-9, 400)
    ramp = times / 40e-9
    with pytest.raises(ValueError):
        isf.pushing_gains(times, ramp, {"a": ramp, "b": 2 * ramp}, 0.0)
