import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spice  # noqa: E402
import tx10  # noqa: E402

VDD = 1.2
HALF = VDD / 2
PERIOD = 3.125e-9
FIRST_FB = 2e-9
PULSE = 280e-12
STEP = 1e-12


def pulses(t, starts, widths, edge=20e-12):
    """Trapezoids from 0 to VDD that cross VDD/2 exactly at each start and start + width."""
    points = [(t[0], 0.0)]
    for start, width in zip(starts, widths):
        points += [(start - edge / 2, 0.0), (start + edge / 2, VDD),
                   (start + width - edge / 2, VDD), (start + width + edge / 2, 0.0)]
    points.append((t[-1], 0.0))
    x, y = zip(*points)
    return np.interp(t, x, y)


def loop_wave(errors, per_cycle=None, swap=(), offset=0.37):
    """Whole-loop vectors of 12 feedback edges one reference period apart.

    errors: t_fb - t_ref of each cycle; per_cycle: tank cycles between feedback edges
    (31 each by default); swap: cycles whose up and dn pulses trade widths; offset: the
    tank's phase in cycles at the first feedback edge."""
    edges = 12
    per_cycle = list(per_cycle or [31] * (edges - 1))
    errors = np.resize(np.asarray(errors, dtype=float), edges)
    t = np.arange(0.0, FIRST_FB + edges * PERIOD, STEP)
    t_fb = FIRST_FB + PERIOD * np.arange(edges)
    t_ref = t_fb - errors
    # tank phase: an integer at each rising zero crossing
    phase = offset + np.concatenate([[0.0], np.cumsum(per_cycle)])
    phase = np.interp(t, t_fb, phase, left=None, right=None)
    slope = per_cycle[0] / PERIOD
    phase = np.where(t < t_fb[0], offset - (t_fb[0] - t) * slope, phase)
    phase = np.where(t > t_fb[-1], phase[t <= t_fb[-1]][-1] + (t - t_fb[-1]) * slope, phase)
    up_width = PULSE + np.maximum(errors, 0.0)
    dn_width = PULSE + np.maximum(-errors, 0.0)
    for k in swap:
        up_width[k], dn_width[k] = dn_width[k], up_width[k]
    return {
        "time": t,
        "v(xtop.ref)": pulses(t, t_ref, [PERIOD / 2] * edges),
        "v(xtop.fb)": pulses(t, t_fb, [PERIOD / 2] * edges),
        "v(xtop.tankp)": 0.4 * np.sin(2 * np.pi * phase),
        "v(xtop.tankn)": -0.4 * np.sin(2 * np.pi * phase),
        "v(xtop.up)": pulses(t, t_ref, up_width),
        "v(xtop.dn)": pulses(t, t_fb, dn_width),
    }


def measure(wave):
    return tx10.measure_cycles(wave, HALF, FIRST_FB - PERIOD / 2)


# count, error and correction of each cycle

def test_late_feedback_counts_31_with_a_positive_correction():
    counts, errors, corrections = measure(loop_wave([40e-12]))
    assert list(counts) == [31] * 10
    assert errors == pytest.approx([40e-12] * 10, abs=0.5e-12)
    assert corrections == pytest.approx([40e-12] * 10, abs=0.5e-12)
    assert tx10.bad(counts, errors, corrections, 31) == 0


def test_early_feedback_gives_a_negative_error_and_correction():
    counts, errors, corrections = measure(loop_wave([-70e-12]))
    assert list(counts) == [31] * 10
    assert errors == pytest.approx([-70e-12] * 10, abs=0.5e-12)
    assert corrections == pytest.approx([-70e-12] * 10, abs=0.5e-12)
    assert tx10.bad(counts, errors, corrections, 31) == 0


def test_errors_of_each_cycle_keep_their_order():
    errors = [40e-12, 90e-12, -30e-12, 55e-12]
    _, measured, corrections = measure(loop_wave(errors))
    expected = np.resize(errors, 10)
    assert measured == pytest.approx(expected, abs=0.5e-12)
    assert corrections == pytest.approx(expected, abs=0.5e-12)


def test_a_missing_tank_cycle_reads_30_and_is_bad():
    per_cycle = [31] * 11
    per_cycle[3] = 30
    counts, errors, corrections = measure(loop_wave([40e-12], per_cycle))
    assert list(counts) == [31, 31, 31, 30, 31, 31, 31, 31, 31, 31]
    assert tx10.bad(counts, errors, corrections, 31) == 1


def test_an_extra_tank_cycle_reads_32_and_is_bad():
    per_cycle = [31] * 11
    per_cycle[7] = 32
    counts, errors, corrections = measure(loop_wave([40e-12], per_cycle))
    assert counts[7] == 32 and counts[6] == 31
    assert tx10.bad(counts, errors, corrections, 31) == 1


def test_feedback_edges_just_before_tank_crossings_still_count_31():
    # 31.01 tank cycles a feedback period, the first edge 0.005 cycle before a crossing:
    # the crossings alone number 32 in the first period (the fault this count replaced)
    counts, errors, corrections = measure(loop_wave([40e-12], [31.01] * 11, offset=0.995))
    assert list(counts) == [31] * 10
    assert tx10.bad(counts, errors, corrections, 31) == 0


def test_tank_periods_of_a_short_and_a_long_period():
    crossings = np.arange(0.0, 40.0) * 100e-12
    assert tx10.tank_periods(crossings, 0.05e-9, 0.05e-9 + 31 * 100e-12) == 31
    assert tx10.tank_periods(crossings, 0.05e-9, 0.05e-9 + 30 * 100e-12) == 30
    assert tx10.tank_periods(crossings, 0.0, 31.01 * 100e-12) == 31


def test_tank_periods_need_two_crossings_inside():
    with pytest.raises(spice.BenchError):
        tx10.tank_periods(np.array([1e-9, 5e-9]), 0.5e-9, 4e-9)


def test_a_correction_of_the_wrong_sign_is_counted():
    counts, errors, corrections = measure(loop_wave([40e-12], swap=[5]))
    assert corrections[5] == pytest.approx(-40e-12, abs=0.5e-12)
    assert tx10.bad(counts, errors, corrections, 31) == 1


def test_swapped_pump_inputs_make_every_cycle_bad():
    for error in (40e-12, -40e-12):
        wave = loop_wave([error])
        wave["v(xtop.up)"], wave["v(xtop.dn)"] = wave["v(xtop.dn)"], wave["v(xtop.up)"]
        assert tx10.bad(*measure(wave), 31) == 10


# judging the cycles

def test_bad_counts_wrong_counts_and_signs_in_either_order():
    assert tx10.bad([31, 30, 32], [4e-11, 4e-11, -4e-11], [4e-11, 4e-11, -4e-11], 31) == 2
    assert tx10.bad([32, 30, 31], [-4e-11, 4e-11, 4e-11], [-4e-11, 4e-11, 4e-11], 31) == 2
    assert tx10.bad([31, 31], [4e-11, -4e-11], [-4e-11, 4e-11], 31) == 2
    assert tx10.bad([31, 31], [-4e-11, 4e-11], [-4e-11, 4e-11], 31) == 0


def test_no_error_or_no_correction_has_no_sign():
    assert tx10.bad([31], [0.0], [4e-11], 31) == 1
    assert tx10.bad([31], [4e-11], [0.0], 31) == 1


def test_bad_refuses_garbled_figures():
    with pytest.raises(ValueError):
        tx10.bad([31, 31], [4e-11], [4e-11, 4e-11], 31)
    with pytest.raises(ValueError):
        tx10.bad([], [], [], 31)
    with pytest.raises(ValueError):
        tx10.bad([31], [np.nan], [4e-11], 31)


# start errors and the open-loop drift

def test_the_drift_picks_which_run_starts_far_in_either_order():
    late, early = tx10.start_errors(4e-12, error=40e-12)
    assert late == pytest.approx(40e-12) and early == pytest.approx(-94e-12)
    late, early = tx10.start_errors(-4e-12, error=40e-12)
    assert late == pytest.approx(94e-12) and early == pytest.approx(-40e-12)
    late, early = tx10.start_errors(-0.5e-12, error=40e-12)
    assert late == pytest.approx(85e-12) and early == pytest.approx(-40e-12)
    late, early = tx10.start_errors(0.5e-12, error=40e-12)
    assert late == pytest.approx(40e-12) and early == pytest.approx(-85e-12)
    assert tx10.start_errors(-100e-12, error=40e-12) == (pytest.approx(300e-12), pytest.approx(-40e-12))
    assert tx10.start_errors(0.0) == (pytest.approx(50e-12), pytest.approx(-95e-12))
    with pytest.raises(ValueError):
        tx10.start_errors(np.nan)


def test_open_edges_read_the_drift_with_its_sign():
    t = np.arange(0.0, 11e-9, STEP)
    fb = FIRST_FB + np.array([0.0, 3.130e-9, 6.260e-9])
    ref = FIRST_FB - 40e-12 + np.array([0.0, 3.125e-9, 6.250e-9])
    wave = {"time": t, "v(xtop.fb)": pulses(t, fb, [1e-9] * 3), "v(xtop.ref)": pulses(t, ref, [1e-9] * 3)}
    edge, nearest, drift, period = tx10.open_edges(wave, HALF)
    assert edge == pytest.approx(fb[2], abs=0.1e-12)
    assert nearest == pytest.approx(ref[2], abs=0.1e-12)
    assert drift == pytest.approx(5e-12, abs=0.1e-12)
    assert period == pytest.approx(3.130e-9, abs=0.1e-12)
    wave["v(xtop.fb)"], wave["v(xtop.ref)"] = wave["v(xtop.ref)"], wave["v(xtop.fb)"]
    assert tx10.open_edges(wave, HALF)[2] == pytest.approx(-5e-12, abs=0.1e-12)


def test_open_edges_need_three_feedback_edges():
    t = np.arange(0.0, 11e-9, STEP)
    edges = FIRST_FB + np.array([0.0, PERIOD])
    wave = {"time": t, "v(xtop.fb)": pulses(t, edges, [1e-9] * 2), "v(xtop.ref)": pulses(t, edges, [1e-9] * 2)}
    with pytest.raises(spice.BenchError):
        tx10.open_edges(wave, HALF)


def test_the_reference_moves_by_under_half_a_period_either_way():
    base = tx10.OPEN_REF_DELAY
    assert tx10.reference_delay(10.0e-9, 9.9e-9, 40e-12) == pytest.approx(base + 60e-12)
    assert tx10.reference_delay(9.9e-9, 10.0e-9, -40e-12) == pytest.approx(base - 60e-12)
    assert tx10.reference_delay(10.0e-9, 8.5e-9, 40e-12) == pytest.approx(base + 1.46e-9)
    assert tx10.reference_delay(10.0e-9, 8.3e-9, 40e-12) == pytest.approx(base + 1.66e-9 - PERIOD)
    assert tx10.reference_delay(8.3e-9, 10.0e-9, -40e-12) == pytest.approx(base - 1.66e-9 + PERIOD)


# time high within a window

def test_time_high_clips_a_pulse_at_the_window():
    t = np.arange(0.0, 2e-9, STEP)
    v = pulses(t, [0.5e-9], [0.3e-9])
    assert tx10.time_high(t, v, HALF, 0.1e-9, 1.5e-9) == pytest.approx(0.3e-9, abs=0.1e-12)
    assert tx10.time_high(t, v, HALF, 0.6e-9, 1.5e-9) == pytest.approx(0.2e-9, abs=0.1e-12)
    assert tx10.time_high(t, v, HALF, 0.1e-9, 0.7e-9) == pytest.approx(0.2e-9, abs=0.1e-12)
    assert tx10.time_high(t, v, HALF, 1.0e-9, 1.5e-9) == 0.0
    with pytest.raises(ValueError):
        tx10.time_high(t, v, HALF, 1.0e-9, 3e-9)


# missing or garbled input

@pytest.mark.parametrize("name", ["time", "v(xtop.tankn)", "v(xtop.up)", "v(xtop.fb)"])
def test_a_missing_vector_fails(name):
    wave = loop_wave([40e-12])
    del wave[name]
    with pytest.raises(spice.BenchError):
        measure(wave)


def test_a_garbled_vector_fails():
    wave = loop_wave([40e-12])
    wave["v(xtop.dn)"][500] = np.nan
    with pytest.raises(ValueError):
        measure(wave)
    wave = loop_wave([40e-12])
    wave["v(xtop.tankp)"] = wave["v(xtop.tankp)"][:-3]
    with pytest.raises(ValueError):
        measure(wave)


def test_a_run_too_short_for_ten_cycles_fails():
    wave = loop_wave([40e-12])
    with pytest.raises(spice.BenchError):
        tx10.measure_cycles(wave, HALF, FIRST_FB + 2 * PERIOD)
    keep = wave["time"] < FIRST_FB + 9.5 * PERIOD
    short = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(spice.BenchError):
        measure(short)
