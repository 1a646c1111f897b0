import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lockdet  # noqa: E402
import spice  # noqa: E402

VDD = 1.2
STEP = 5e-12
SLOPE = 40e-12


def square(t, rises, width):
    """0 to VDD pulses with linear edges of SLOPE rising at `rises`, each `width` long."""
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / SLOPE + 0.5, 0.0, 1.0)
        down = np.clip((t - rise - width) / SLOPE + 0.5, 0.0, 1.0)
        v += VDD * (up - down)
    return v


def levels(t, changes, values):
    """Piecewise-constant 0/1 level, values[k] from changes[k] on, linear edges of SLOPE."""
    v = np.full_like(t, VDD * values[0])
    for at, before, after in zip(changes[1:], values[:-1], values[1:]):
        v += VDD * (after - before) * np.clip((t - at) / SLOPE + 0.5, 0.0, 1.0)
    return v


PFD_DELAY = 260e-12
RESET = 280e-12
SAMPLE = 130e-12


def detector_run(late, early, phase=1, delay=150e-12, clock_delay=120e-12, output_delay=1.0e-9,
                 sample=(SAMPLE, SAMPLE), reset=(RESET, RESET)):
    """Waveforms of an ideal detector: a cycle is flagged when its error exceeds `late` or is below
    -`early`; the flags of the four cycles that end with the one raising a clk80 edge appear on
    pherr output_delay after that cycle's reference edge. up and dn come as a three-state pfd's,
    each delayed copy `sample` (up, dn) after its own rising edge, each pulse at least `reset` wide."""
    errors, spans = lockdet.offsets()
    errors = np.asarray(errors)
    cycles = errors.size + 2
    t = np.arange(0.0, lockdet.FIRST_EDGE + (cycles + 1) * lockdet.PERIOD, STEP)
    source = lockdet.FIRST_EDGE + lockdet.EDGE / 2 + lockdet.PERIOD * np.arange(cycles)
    ref = source + delay
    fb = ref[:errors.size] + errors
    clock_edges = np.arange(phase, cycles, lockdet.CYCLE_EDGES)
    flagged = (errors > late) | (errors < -early)
    changes, values = [0.0], [0]
    for last in clock_edges:
        if lockdet.CYCLE_EDGES - 1 <= last < errors.size:
            period = flagged[last - lockdet.CYCLE_EDGES + 1:last + 1]
            changes.append(ref[last] + output_delay)
            values.append(int(period.any()))
    up_rise = ref[:errors.size] + PFD_DELAY
    dn_rise = fb + PFD_DELAY
    up_fall = np.maximum(up_rise, dn_rise) + reset[0]
    dn_fall = np.maximum(up_rise, dn_rise) + reset[1]
    w = {
        "time": t,
        "v(ref)": square(t, ref, lockdet.PERIOD / 2),
        "v(fb)": square(t, fb, lockdet.PERIOD / 2),
        "v(clk80)": square(t, ref[clock_edges] + clock_delay, 2 * lockdet.PERIOD),
        "v(pherr)": levels(t, changes, values),
        "i(vsupply_lockdet)": np.full_like(t, -50e-6),
        "v(up)": pulses(t, up_rise, up_fall),
        "v(dn)": pulses(t, dn_rise, dn_fall),
        "v(xlockdet.up_late)": pulses(t, up_rise + sample[0], up_fall + sample[0]),
        "v(xlockdet.dn_late)": pulses(t, dn_rise + sample[1], dn_fall + sample[1]),
    }
    return w, errors, spans


def pulses(t, rises, falls):
    """0 to VDD pulses with linear edges of SLOPE from each rise to its fall."""
    v = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        up = np.clip((t - rise) / SLOPE + 0.5, 0.0, 1.0)
        down = np.clip((t - fall) / SLOPE + 0.5, 0.0, 1.0)
        v += VDD * (up - down)
    return v


# the whole reading on an ideal detector of known threshold

@pytest.mark.parametrize("phase", [0, 1, 2, 3])
def test_ideal_detector_reads_quiet_and_detect_at_every_clk80_phase(phase):
    w, errors, spans = detector_run(250e-12, 250e-12, phase=phase)
    figures = dict(lockdet.analyse(w, VDD, errors, spans))
    assert figures["false_flags"] == 0
    assert figures["missed_flags"] == 0
    assert figures["pherr_zero_1"] == 0 and figures["pherr_p100_2"] == 0 and figures["pherr_m100_1"] == 0
    assert figures["pherr_p400_1"] == 1 and figures["pherr_p400_2"] == 1 and figures["pherr_m400_1"] == 1
    assert "pherr_p200_1" not in figures and "threshold_late_ps" not in figures
    assert figures["idd_lockdet_ua"] == pytest.approx(50, rel=1e-6)
    assert figures["error_skew_ps"] < 1
    assert figures["sample_delay_ps"] == pytest.approx(SAMPLE * 1e12, abs=1)
    assert figures["reset_pulse_ps"] == pytest.approx(RESET * 1e12, abs=1)
    assert figures["sample_margin_ps"] == pytest.approx((RESET - SAMPLE) * 1e12, abs=2)


def test_unequal_thresholds_miss_on_their_own_side():
    # late threshold above 400 ps, early below: only the late case is missed, and the other way round
    w, errors, spans = detector_run(450e-12, 350e-12)
    figures = dict(lockdet.analyse(w, VDD, errors, spans))
    assert (figures["false_flags"], figures["missed_flags"]) == (0, 2)
    assert (figures["pherr_p400_1"], figures["pherr_p400_2"], figures["pherr_m400_1"]) == (0, 0, 1)
    w, errors, spans = detector_run(350e-12, 450e-12)
    figures = dict(lockdet.analyse(w, VDD, errors, spans))
    assert (figures["false_flags"], figures["missed_flags"]) == (0, 2)
    assert (figures["pherr_p400_1"], figures["pherr_m400_1"], figures["pherr_m400_2"]) == (1, 0, 0)


def test_a_detector_blind_to_an_early_feedback_misses():
    # only up sampled: a leading feedback edge is never seen
    w, errors, spans = detector_run(250e-12, 1.0)
    figures = dict(lockdet.analyse(w, VDD, errors, spans))
    assert (figures["false_flags"], figures["missed_flags"]) == (0, 2)
    results = {-400e-12: [0, 0], 400e-12: [1, 1], 0.0: [0, 0], 100e-12: [0, 0], -100e-12: [0, 0]}
    assert lockdet.case_counts(results) == (0, 2)


def test_a_detector_flagging_a_locked_loop_is_counted():
    w, errors, spans = detector_run(40e-12, 40e-12)
    figures = dict(lockdet.analyse(w, VDD, errors, spans))
    assert figures["false_flags"] == 4 and figures["missed_flags"] == 0
    assert figures["pherr_zero_1"] == 0 and figures["pherr_p100_1"] == 1 and figures["pherr_m100_2"] == 1
    results = {0.0: [0, 0], 100e-12: [1, 1], -100e-12: [1, 0], 400e-12: [1, 1], -400e-12: [1, 1]}
    assert lockdet.case_counts(results) == (3, 0)


def test_a_missing_vector_fails():
    w, errors, spans = detector_run(250e-12, 250e-12)
    del w["v(pherr)"]
    with pytest.raises(spice.BenchError, match="pherr"):
        dict(lockdet.analyse(w, VDD, errors, spans))


def test_a_missing_reference_edge_fails():
    w, errors, spans = detector_run(250e-12, 250e-12)
    w["v(ref)"][w["time"] > 200e-9] = 0.0
    with pytest.raises(spice.BenchError, match="edges missing"):
        dict(lockdet.analyse(w, VDD, errors, spans))


# the pieces

def test_levels_are_read_before_the_edge():
    t = np.arange(0, 10e-9, STEP)
    v = levels(t, [0.0, 3e-9, 6e-9], [0, 1, 0])
    assert list(lockdet.read_levels(t, v, [2e-9, 3.05e-9, 5e-9, 6.05e-9, 9e-9], VDD)) == [0, 0, 1, 1, 0]


def test_a_level_between_rails_fails():
    t = np.arange(0, 10e-9, STEP)
    v = np.full_like(t, 0.6)
    with pytest.raises(ValueError, match="not a logic level"):
        lockdet.read_levels(t, v, [5e-9], VDD)
    with pytest.raises(ValueError, match="outside"):
        lockdet.read_levels(t, np.zeros_like(t), [20e-9], VDD)
    with pytest.raises(ValueError):
        lockdet.read_levels(t, v[:-1], [5e-9], VDD)


def test_periods_start_at_the_edge_that_raised_clk80():
    ref = np.arange(20) * 3.125e-9
    clock = ref[2::4] + 150e-12
    assert list(lockdet.period_starts(ref, clock)) == [2, 6, 10, 14, 18]
    with pytest.raises(ValueError, match="apart"):
        lockdet.period_starts(ref, ref[2::3] + 150e-12)
    with pytest.raises(ValueError):
        lockdet.period_starts(ref, clock[:2])


def test_a_reading_belongs_to_the_four_cycles_ending_with_the_previous_edge():
    readings = lockdet.period_readings([2, 6, 10, 14], [0, 0, 1, 0])
    assert readings == {-1: 0, 3: 1, 7: 0}
    with pytest.raises(ValueError):
        lockdet.period_readings([2, 6, 10], [0, 1])


def test_sample_timing_takes_the_later_copy_and_the_narrower_pulse_either_side():
    for sample, reset in (((130e-12, 170e-12), (280e-12, 240e-12)), ((170e-12, 130e-12), (240e-12, 280e-12))):
        w, errors, spans = detector_run(250e-12, 250e-12, sample=sample, reset=reset)
        figures = dict(lockdet.analyse(w, VDD, errors, spans))
        assert figures["sample_delay_ps"] == pytest.approx(170, abs=1)
        assert figures["reset_pulse_ps"] == pytest.approx(240, abs=1)
        assert figures["sample_margin_ps"] == pytest.approx(70, abs=2)


def test_a_missing_delayed_copy_fails():
    w, errors, spans = detector_run(250e-12, 250e-12)
    w["v(xlockdet.dn_late)"] = np.zeros_like(w["time"])
    with pytest.raises(ValueError, match="delayed copy"):
        dict(lockdet.analyse(w, VDD, errors, spans))
    del w["v(xlockdet.dn_late)"]
    with pytest.raises(spice.BenchError, match="dn_late"):
        dict(lockdet.analyse(w, VDD, errors, spans))


def test_inside_keeps_whole_periods_and_the_sign_of_the_largest_error():
    errors = [0, 0, -300, 100, 0, 0, 300, -100, 0, 0, 0, 0]
    readings = {0: 1, 4: 0, 8: 1}
    assert lockdet.inside(readings, (0, 12), errors) == [(-300, 1), (300, 0), (0, 1)]
    assert lockdet.inside(readings, (1, 12), errors) == [(300, 0), (0, 1)]
    assert lockdet.inside(readings, (0, 11), errors) == [(-300, 1), (300, 0)]


def test_case_counts_need_every_case():
    results = {0.0: [0, 0], 100e-12: [0, 0], -100e-12: [0, 0], 400e-12: [1, 1]}
    with pytest.raises(ValueError, match="-400"):
        lockdet.case_counts(results)
    results[-400e-12] = [1]
    with pytest.raises(ValueError, match="-400"):
        lockdet.case_counts(results)


def test_feedback_late_is_positive():
    points = [float(word[:-1]) * 1e-12 for word in lockdet.square_pwl([100e-12], 1.2).split()[0::2]]
    assert points[1] == pytest.approx(lockdet.FIRST_EDGE + 100e-12)
    errors, spans = lockdet.offsets()
    first, end = spans["p400"]
    assert all(error == pytest.approx(400e-12) for error in errors[first:end])
    first, end = spans["m400"]
    assert all(error == pytest.approx(-400e-12) for error in errors[first:end])
    assert [label for label, _ in lockdet.segments()] == ["zero", "p100", "m100", "p400", "m400", "tail"]
