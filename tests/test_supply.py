import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import spice  # noqa: E402
import supply  # noqa: E402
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


# the whole reading of a cold start

LEVELS = {"v(vbg)": 1.2, "v(vreg)": 2.5, "v(vb_cml)": 0.95, "v(vb_vco)": 0.9, "i(vicp)": 20e-6,
          "i(vunc)": -254e-6, "i(vunv)": -254e-6, "i(vbgs)": 40e-6, "i(vbis)": 300e-6, "i(vlds)": 6.0e-3,
          "i(vload)": 5.6e-3}
REJECTION_DB = {"v(vreg)": 25.0, "v(vb_vco)": 30.0, "v(vbg)": 40.0}


def cold_start(levels=None, taus=None, tau=150e-9, step=1e-9):
    """Waveforms of a start from the enable edge: each vector rises to its level with its time
    constant (taus, else tau), then carries the 10 MHz ripple at its rejection."""
    levels = dict(LEVELS, **(levels or {}))
    taus = taus or {}
    t = np.arange(0.0, supply.STOP + step / 2, step)
    on = np.clip(t - supply.EN_AT, 0.0, None)
    tone = np.where(t >= supply.RIPPLE_AT, np.sin(2 * np.pi * supply.RIPPLE_HZ * (t - supply.RIPPLE_AT)), 0.0)
    w = {"time": t, "v(vdd33)": 3.3 + supply.RIPPLE_V * tone}
    for key, level in levels.items():
        w[key] = level * (1.0 - np.exp(-on / taus.get(key, tau)))
        if key in REJECTION_DB:
            w[key] = w[key] + supply.RIPPLE_V * 10 ** (-REJECTION_DB[key] / 20) * tone
    return w


def test_a_clean_start_reads_its_levels_times_and_rejection():
    figures = dict(supply.figures(cold_start()))
    assert figures["vbg_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["vreg_v"] == pytest.approx(2.5, abs=1e-3)
    assert figures["start_us"] == pytest.approx(0.15 * np.log(100), rel=0.01)
    assert figures["psrr_10mhz_db"] == pytest.approx(25.0, abs=0.1)
    assert figures["vbg_rejection_10mhz_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["icp_ref_ua"] == pytest.approx(20.0, rel=1e-3)


def test_a_latched_bandgap_reads_its_own_level_though_it_starts_fast():
    # the false state: vbg settles at 2.10 V within 50 ns and drags vreg to the rail
    w = cold_start(levels={"v(vbg)": 2.10, "v(vreg)": 3.05}, taus={"v(vbg)": 50e-9, "v(vreg)": 50e-9})
    figures = dict(supply.figures(w))
    assert figures["vbg_v"] == pytest.approx(2.10, abs=5e-3)
    assert figures["vreg_v"] == pytest.approx(3.05, abs=5e-3)
    assert figures["start_vbg_us"] == pytest.approx(0.05 * np.log(100), rel=0.02)
    assert figures["start_us"] == pytest.approx(0.15 * np.log(100), rel=0.01)


def test_the_start_time_is_the_slowest_output_in_either_order():
    slow_vbg = dict(supply.figures(cold_start(taus={"v(vbg)": 300e-9, "v(vreg)": 100e-9})))
    slow_vreg = dict(supply.figures(cold_start(taus={"v(vbg)": 100e-9, "v(vreg)": 300e-9})))
    for figures in (slow_vbg, slow_vreg):
        assert figures["start_us"] == pytest.approx(0.3 * np.log(100), rel=0.01)
    assert slow_vbg["start_vbg_us"] > slow_vbg["start_vreg_us"]
    assert slow_vreg["start_vreg_us"] > slow_vreg["start_vbg_us"]


def test_a_missing_vector_or_a_short_run_fails():
    w = cold_start()
    del w["v(vbg)"]
    with pytest.raises(spice.BenchError, match="vbg"):
        dict(supply.figures(w))
    w = cold_start()
    keep = w["time"] < 3.5e-6
    with pytest.raises(spice.BenchError, match="before"):
        dict(supply.figures({key: value[keep] for key, value in w.items()}))


def test_an_output_that_never_settles_fails():
    w = cold_start()
    w["v(vreg)"] = w["v(vreg)"] + np.where(w["time"] > 2.9e-6, 0.2, 0.0) * (w["time"] < 3.0e-6)
    with pytest.raises(ValueError, match="outside the band"):
        dict(supply.figures(w))
