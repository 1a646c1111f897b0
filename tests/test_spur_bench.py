import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spice  # noqa: E402
import spur as bench  # noqa: E402
from measure import spur  # noqa: E402

VDD = 1.2
PERIOD = bench.PERIOD
REF_DELAY = 220e-12
FB_DELAY = 25e-12


def pwl(body):
    """(times, values) of a PWL body as square() writes it."""
    words = body.split()
    return (np.array([float(w[:-1]) * 1e-12 for w in words[0::2]]), np.array([float(w) for w in words[1::2]]))


def clock(t, first, offsets, delay, edge=20e-12):
    """A 0 to VDD square wave with rising edges at first + n T + offsets[n] + delay."""
    times, values = pwl(bench.square(first + delay, offsets, edge, high=VDD))
    return np.interp(t, times, values)


def grid(cycles, step=5e-12):
    return np.arange(0.0, bench.FIRST_EDGE + (cycles - 0.5) * PERIOD, step)


# sources and codes

def test_square_edges_follow_the_offsets():
    times, values = pwl(bench.square(10e-9, [0.0, 5e-12, -5e-12], 50e-12, rest=0.6))
    assert values[0] == pytest.approx(0.6)
    rises = times[1:][(values[1:] == bench.REF_HIGH) & (np.diff(values) > 0)]
    assert rises - 50e-12 == pytest.approx(10e-9 + PERIOD * np.arange(3) + [0.0, 5e-12, -5e-12], abs=1e-15)


def test_square_refuses_edges_out_of_order():
    with pytest.raises(ValueError):
        bench.square(10e-9, [0.0, -0.6 * PERIOD], 50e-12)


def test_pump_count_is_the_band_codes_b3_b2():
    assert bench.pump_bits(5, VDD) == (VDD, 0.0, 1)
    assert bench.pump_bits(8, VDD) == (0.0, VDD, 2)
    assert bench.pump_bits(15, VDD)[2] == 3
    assert bench.pump_bits(3, VDD)[2] == 0
    with pytest.raises(ValueError):
        bench.pump_bits(16, VDD)


def test_a_missing_vector_fails():
    with pytest.raises(spice.BenchError):
        bench.need({"time": np.arange(3.0)}, ["time", "v(vctrl)"])


# offset search readings

def search_wave(offsets, zero, gain):
    """Clocks with the given source offsets and a pump whose charge a cycle is
    gain * (t_fb - t_ref - zero), delivered as a smooth 100 ps pulse after the reference edge."""
    cycles = len(offsets)
    t = grid(cycles)
    meter = np.zeros_like(t)
    for n in range(1, cycles - 1):
        start = bench.FIRST_EDGE + n * PERIOD + REF_DELAY
        detector = offsets[n] + FB_DELAY - REF_DELAY
        inside = (t >= start) & (t < start + 100e-12)
        meter[inside] = gain * (detector - zero) / 50e-12 * np.sin(np.pi * (t[inside] - start) / 100e-12) ** 2
    return {"time": t, "v(ref)": clock(t, bench.FIRST_EDGE, [0.0] * cycles, REF_DELAY),
            "v(fb)": clock(t, bench.FIRST_EDGE, offsets, FB_DELAY), "i(vmeter)": meter}


def test_search_finds_a_known_zero_from_either_side():
    gain = 0.2e-3
    for center, zero in ((200e-12, 2e-12), (200e-12, -20e-12), (160e-12, 10e-12)):
        offsets, windows = bench.search_offsets(center)
        wave = search_wave(offsets, zero, gain)
        at_detector, at_source, charge = bench.search_readings(wave, VDD, offsets, windows)
        assert at_detector - at_source == pytest.approx(FB_DELAY - REF_DELAY, abs=0.1e-12)
        found, slope = spur.zero_charge_offset(at_detector, charge)
        assert found == pytest.approx(zero, abs=0.2e-12)
        assert slope == pytest.approx(gain, rel=0.02)


def test_search_catches_a_pump_of_the_wrong_sign():
    offsets, windows = bench.search_offsets(200e-12)
    wave = search_wave(offsets, 2e-12, -0.2e-3)
    at_detector, _, charge = bench.search_readings(wave, VDD, offsets, windows)
    with pytest.raises(ValueError):
        spur.zero_charge_offset(at_detector, charge)


def test_search_windows_are_even_and_inside_the_run():
    offsets, windows = bench.search_offsets(200e-12)
    for first, end in windows:
        assert (end - first) % 2 == 0
        assert 1 <= first < end <= len(offsets) - 1
    assert offsets[windows[1][0]] - offsets[windows[0][0]] == pytest.approx(bench.SEARCH_STEP)


def test_missing_feedback_edges_fail():
    offsets, windows = bench.search_offsets(200e-12)
    wave = search_wave(offsets, 0.0, 0.2e-3)
    wave["v(fb)"] = np.where(wave["time"] > bench.FIRST_EDGE + 10 * PERIOD, 0.0, wave["v(fb)"])
    with pytest.raises(spice.BenchError):
        bench.search_readings(wave, VDD, offsets, windows)


def test_search_without_the_meter_fails():
    offsets, windows = bench.search_offsets(200e-12)
    wave = search_wave(offsets, 0.0, 0.2e-3)
    del wave["i(vmeter)"]
    with pytest.raises(spice.BenchError):
        bench.search_readings(wave, VDD, offsets, windows)


# ripple readings

def ripple_wave(amplitude, drift, enable_at=None, cycles=None):
    cycles = cycles or bench.DISABLED_CYCLES + bench.SETTLE_CYCLES + bench.MEASURED_CYCLES + 1
    t = grid(cycles, step=3e-12)
    enable_at = bench.enable_time() if enable_at is None else enable_at
    phase = 2 * np.pi * (t - bench.FIRST_EDGE) / PERIOD
    vctrl = 0.674 + drift * (t - bench.FIRST_EDGE) / PERIOD + amplitude * np.sin(phase + 0.7) \
        + 0.5 * amplitude * np.cos(2 * phase) + 0.2 * amplitude * np.sin(phase / 2)
    return cycles, {"time": t, "v(ref)": clock(t, bench.FIRST_EDGE, [0.0] * cycles, REF_DELAY),
                    "v(fb)": clock(t, bench.FIRST_EDGE, [REF_DELAY - FB_DELAY + 3e-12] * cycles, FB_DELAY),
                    "v(en)": np.where(t > enable_at, VDD, 0.0), "v(vctrl)": vctrl}


def test_ripple_reads_a_known_wave():
    cycles, wave = ripple_wave(40e-6, -2e-6)
    drift, (a1, a2), (quarter, half), level, offset = bench.ripple_readings(wave, VDD, cycles)
    assert a1 == pytest.approx(40e-6, rel=5e-3)
    assert a2 == pytest.approx(20e-6, rel=5e-3)
    assert half == pytest.approx(8e-6, rel=1e-2)
    assert quarter < 0.1e-6
    assert drift == pytest.approx(-2e-6, rel=1e-2)
    assert offset == pytest.approx(3e-12, abs=0.1e-12)
    assert level == pytest.approx(0.674 - 2e-6 * (cycles - 1 - bench.MEASURED_CYCLES / 2 - 0.5), abs=1e-6)


def test_ripple_refuses_an_enable_in_the_wrong_cycle():
    cycles, wave = ripple_wave(40e-6, 0.0, enable_at=bench.enable_time() + PERIOD)
    with pytest.raises(spice.BenchError):
        bench.ripple_readings(wave, VDD, cycles)


def test_ripple_without_vctrl_fails():
    cycles, wave = ripple_wave(40e-6, 0.0)
    del wave["v(vctrl)"]
    with pytest.raises(spice.BenchError):
        bench.ripple_readings(wave, VDD, cycles)


def test_ripple_of_a_run_cut_short_fails():
    cycles, wave = ripple_wave(40e-6, 0.0)
    keep = wave["time"] < bench.FIRST_EDGE + (cycles - 4) * PERIOD
    short = {name: values[keep] for name, values in wave.items()}
    with pytest.raises((spice.BenchError, ValueError)):
        bench.ripple_readings(short, VDD, cycles)


def test_offset_correction_cancels_the_drift_in_both_signs():
    # 3.7 uV a cycle on 82 pF at 178 uA of charge gain: about 1.7 ps
    assert bench.offset_correction(3.7e-6, 178e-6, 82e-12) == pytest.approx(1.705e-12, rel=1e-3)
    assert bench.offset_correction(-3.7e-6, 178e-6, 82e-12) == pytest.approx(-1.705e-12, rel=1e-3)
    assert bench.offset_correction(3.7e-6, -178e-6, 82e-12) == pytest.approx(-1.705e-12, rel=1e-3)
    # the filter's own capacitance by default
    assert bench.offset_correction(3.7e-6, 178e-6) == pytest.approx(bench.FILTER_C * 3.7e-6 / 178e-6)
    with pytest.raises(ValueError):
        bench.offset_correction(float("nan"), 178e-6)
    with pytest.raises(ValueError):
        bench.offset_correction(3.7e-6, 0.0)


def test_the_first_pair_moves_from_the_search_point_by_the_typical_gain():
    assert bench.first_guess(9.92e9 - 28e6) == pytest.approx(0.7)
    assert bench.first_guess(9.92e9 + 28e6) == pytest.approx(0.5)
    # held inside the control range either way
    assert bench.first_guess(9.0e9) == pytest.approx(0.9)
    assert bench.first_guess(11.0e9) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        bench.first_guess(float("nan"))
