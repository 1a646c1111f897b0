import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import outbuf  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402


def write_wave(path, t, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([t] + [columns[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


# refer: frequency at the nominal control points from the measured means

def test_refer_undoes_a_control_offset_on_a_straight_line():
    controls = vco.CONTROL
    measured = [(v + 0.008, 9.0 + 0.3 * (v + 0.008)) for v in controls]
    assert vco.refer(measured, controls) == pytest.approx([9.0 + 0.3 * v for v in controls], abs=1e-12)


def test_refer_uses_the_nearest_pair_on_a_bent_curve():
    measured = [(0.3, 1.0), (0.4, 2.0), (0.5, 4.0)]
    # 0.45 lies between 0.4 and 0.5: 3.0, not the 2.5 of the outer pair
    assert vco.refer(measured, (0.45,)) == pytest.approx([3.0])
    # outside the measured range the end segment is extended
    assert vco.refer(measured, (0.29, 0.51)) == pytest.approx([0.9, 4.2])


def test_refer_sorts_its_input():
    measured = [(0.5, 4.0), (0.3, 1.0), (0.4, 2.0)]
    assert vco.refer(measured, (0.35,)) == pytest.approx([1.5])


# tune: band and control voltage for a target

def bands_like_the_vco():
    controls = np.array(vco.CONTROL)
    centre = 10.2 - 0.067 * np.arange(16)
    return centre[:, None] + 0.28 * (controls[None, :] - 0.6)


def test_tune_picks_the_band_and_interpolates_the_control():
    freq = bands_like_the_vco()
    code, vctrl = vco.tune(freq, 10.2 - 0.067 * 5 + 0.028)
    assert code == 5
    assert vctrl == pytest.approx(0.7, abs=1e-9)


def test_tune_takes_the_nearer_of_two_bands_in_either_order():
    freq = bands_like_the_vco()
    below = 10.2 - 0.067 * 7 - 0.030
    above = 10.2 - 0.067 * 7 + 0.030
    assert vco.tune(freq, below)[0] == 7
    assert vco.tune(freq, above)[0] == 7
    assert vco.tune(freq, 10.2 - 0.067 * 7 - 0.040)[0] == 8


def test_tune_holds_the_control_inside_the_range():
    freq = bands_like_the_vco()
    code, vctrl = vco.tune(freq, 12.0)
    assert code == 0
    assert vctrl == pytest.approx(0.9)


# frequency: tank edges and the mean control voltage of the window

def test_frequency_of_a_sine_and_its_mean_control(tmp_path):
    t = np.arange(0, vco.STOP + 1e-12, 1e-12)
    tank = 0.5 * np.sin(2 * np.pi * 9.8e9 * t)
    control = 0.6 + 0.01 * np.exp(-t / 2e-9)
    path = tmp_path / "wave.txt"
    write_wave(path, t, {"v(tankp)": 2.5 + tank, "v(tankn)": 2.5 - tank, "v(vctrl)": control})
    freq, mean = vco.frequency(path)
    assert freq == pytest.approx(9.8e9, rel=1e-6)
    inside = (t >= vco.SETTLE) & (t <= vco.STOP)
    assert mean == pytest.approx(control[inside].mean(), abs=2e-4)


def test_frequency_fails_on_a_dead_oscillator(tmp_path):
    t = np.arange(0, vco.STOP + 1e-12, 1e-12)
    path = tmp_path / "wave.txt"
    write_wave(path, t, {"v(tankp)": 2.5 + 0 * t, "v(tankn)": 2.5 + 0 * t, "v(vctrl)": 0.6 + 0 * t})
    with pytest.raises(spice.BenchError):
        vco.frequency(path)


def test_frequency_fails_on_a_missing_file(tmp_path):
    with pytest.raises(spice.BenchError):
        vco.frequency(tmp_path / "absent.txt")


def test_frequency_fails_while_the_frequency_still_moves(tmp_path):
    t = np.arange(0, vco.STOP + 1e-12, 1e-12)
    # 9.8 GHz sweeping up by 100 MHz a nanosecond
    phase = 2 * np.pi * (9.8e9 * t + 0.5 * 1e17 * t ** 2)
    path = tmp_path / "wave.txt"
    write_wave(path, t, {"v(tankp)": 2.5 + np.sin(phase), "v(tankn)": 2.5 - np.sin(phase),
                         "v(vctrl)": 0.6 + 0 * t})
    with pytest.raises(spice.BenchError):
        vco.frequency(path)


# harmonic: first-harmonic amplitude of the buffer outputs

def test_harmonic_of_a_sine_with_offset_and_second_harmonic():
    f = 9.97e9
    t = np.arange(0, 12 / f, 0.5e-12)
    v = 3.0 + 0.21 * np.sin(2 * np.pi * f * t + 0.4) + 0.05 * np.sin(4 * np.pi * f * t)
    assert outbuf.harmonic(t, v, 1 / f, 11 / f, 10) == pytest.approx(0.21, rel=2e-3)


def test_harmonic_of_a_square_wave_is_four_over_pi():
    f = 10e9
    t = np.linspace(0, 8 / f, 8001)
    v = np.where((t * f) % 1.0 < 0.5, 0.1, -0.1)
    assert outbuf.harmonic(t, v, 0.0, 8 / f, 8) == pytest.approx(0.4 / np.pi, rel=1e-2)


def test_harmonic_rejects_garbled_input():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        outbuf.harmonic(t, t[:-1], 0.0, 1e-9, 10)
    with pytest.raises(ValueError):
        outbuf.harmonic(t[::-1], t, 0.0, 1e-9, 10)
    with pytest.raises(ValueError):
        outbuf.harmonic(t, np.full(t.size, np.nan), 0.0, 1e-9, 10)
    with pytest.raises(ValueError):
        outbuf.harmonic(t, t, 0.0, 2e-9, 10)
    with pytest.raises(ValueError):
        outbuf.harmonic(t, t, 0.0, 1e-9, 2.5)


# band settling: windowed frequency against a reference run

def tank_of(t, freq):
    """Differential tank voltage whose instantaneous frequency is freq(t), by its phase integral."""
    f = freq(t)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    return 0.4 * np.sin(2 * np.pi * phase + 0.3)


def settle_of(freq, reference, stop=60e-9, step=2e-12):
    t = np.arange(0.0, stop, step)
    times, f = vco.windowed_frequency(t, tank_of(t, freq))
    reference_times, f_ref = vco.windowed_frequency(t, tank_of(t, reference))
    return vco.settle_time(times, f, reference_times, f_ref, switch_at=1e-9)


def test_windowed_frequency_of_a_steady_sine():
    t = np.arange(0.0, 5e-9, 1e-12)
    times, f = vco.windowed_frequency(t, tank_of(t, lambda t: np.full(t.size, 9.6e9)), cycles=10)
    assert f == pytest.approx(9.6e9, rel=1e-5)
    assert np.diff(times) == pytest.approx(10 / 9.6e9, rel=1e-4)


def test_exponential_approach_settles_in_its_log_ratio_of_time_constants():
    tau = 5e-9
    final = lambda t: np.full(t.size, 9.6e9)
    moving = lambda t: 9.6e9 + np.where(t < 1e-9, -470e6, 500e6 * np.exp(-(t - 1e-9) / tau))
    # 500 MHz down to 2 MHz: tau ln 250 = 27.6 ns, to within a window
    assert settle_of(moving, final) == pytest.approx(tau * np.log(250), abs=1.2e-9)


def test_a_late_dip_below_the_reference_counts_as_well_as_one_above():
    final = lambda t: np.full(t.size, 9.6e9)
    below = lambda t: 9.6e9 - 5e6 * ((t > 20e-9) & (t < 25e-9))
    above = lambda t: 9.6e9 + 5e6 * ((t > 10e-9) & (t < 15e-9))
    assert settle_of(below, final) == pytest.approx(24e-9, abs=1.5e-9)
    assert settle_of(above, final) == pytest.approx(14e-9, abs=1.5e-9)


def test_the_start_up_drift_of_both_runs_cancels():
    drift = lambda t: 9.6e9 + 30e6 * np.exp(-t / 20e-9)
    step = lambda t: drift(t) + np.where(t < 1e-9, 0.0, 200e6 * np.exp(-(t - 1e-9) / 2e-9))
    # 200 MHz down to 2 MHz: 2 ns ln 100 = 9.2 ns, though the drift itself is 2 MHz only at 54 ns
    assert settle_of(step, drift) == pytest.approx(2e-9 * np.log(100), abs=1.2e-9)


def test_a_change_that_has_not_settled_by_the_end_fails():
    final = lambda t: np.full(t.size, 9.6e9)
    slow = lambda t: 9.6e9 + 500e6 * np.exp(-t / 20e-9)
    with pytest.raises(ValueError):
        settle_of(slow, final)


def test_no_difference_settles_at_once():
    final = lambda t: np.full(t.size, 9.6e9)
    assert settle_of(final, final) == 0.0


def test_settle_time_rejects_garbled_input():
    times = np.linspace(1e-9, 50e-9, 50)
    freq = np.full(50, 9.6e9)
    with pytest.raises(ValueError):
        vco.settle_time(times, freq[:-1], times, freq, 1e-9)
    with pytest.raises(ValueError):
        vco.settle_time(times[::-1], freq, times, freq, 1e-9)
    with pytest.raises(ValueError):
        vco.settle_time(times, np.full(50, np.nan), times, freq, 1e-9)
    with pytest.raises(ValueError):
        vco.settle_time(times, freq, times, freq, 1e-9, tolerance=0)
    with pytest.raises(ValueError):
        vco.settle_time(times, freq, times, freq, 60e-9)


def test_windowed_frequency_fails_without_an_oscillation():
    t = np.linspace(0.0, 5e-9, 5001)
    with pytest.raises(ValueError):
        vco.windowed_frequency(t, 0.0 * t + 0.1)


def test_the_worst_change_is_printed_in_either_order(capsys):
    for order in (((7, 8), (8, 7)), ((8, 7), (7, 8))):
        times = {(7, 8): 31e-9, (8, 7): 44e-9}
        settling = {change: times[change] for change in order}
        vco.print_settling(settling)
        out = capsys.readouterr().out
        assert "band_settle_ns = 44\n" in out


def test_nearest_band_picks_the_nearer_neighbour():
    # band k at 10.3 GHz - 70 MHz * k: 9.92 GHz lies between code 5 (9.95) and 6 (9.88)
    import vco
    table = {k: 10.3e9 - 70e6 * k for k in range(16)}
    code, found = vco.nearest_band(table.get, 9.92e9)
    assert code == 5
    code, _ = vco.nearest_band(table.get, 9.90e9)
    assert code == 6
    assert set(found) <= set(range(16)) and len(found) <= 5


def test_nearest_band_rails_at_the_ends():
    import vco
    table = {k: 10.3e9 - 70e6 * k for k in range(16)}
    assert vco.nearest_band(table.get, 11e9)[0] == 0
    assert vco.nearest_band(table.get, 9e9)[0] == 15


# early offset: the settled count less the early one, in one run on one grid

def long_run(f_early, f_late, control_early=0.6, step=4e-12, stop=60.1e-9, extra=()):
    """A tank at f_early until 5 ns, moving linearly to f_late by 10 ns, on a uniform grid
    with extra time points; the control voltage at control_early until 2 ns, then 0.6 V."""
    t = np.union1d(np.arange(0.0, stop, step), np.asarray(extra, dtype=float))
    freq = lambda t: f_early + (f_late - f_early) * np.clip((t - 5e-9) / 5e-9, 0.0, 1.0)
    control = np.where(t < 2e-9, control_early, 0.6)
    return t, tank_of(t, freq), control


def test_early_offset_of_a_settling_step_is_settled_less_early():
    t, tank, control = long_run(9.800e9, 9.796e9)
    assert vco.early_offset(t, tank, control, 300e6) == pytest.approx(-4e6, abs=0.1e6)
    t, tank, control = long_run(9.796e9, 9.800e9)
    assert vco.early_offset(t, tank, control, 300e6) == pytest.approx(4e6, abs=0.1e6)


def test_early_offset_refers_each_count_to_its_own_mean_control():
    # early at 0.61 V: 3 MHz of the 4 MHz fall is the control, 1 MHz the oscillator
    t, tank, control = long_run(9.800e9, 9.796e9, control_early=0.61)
    assert vco.early_offset(t, tank, control, 300e6) == pytest.approx(-1e6, abs=0.1e6)


def test_early_offset_with_no_change_is_zero():
    t, tank, control = long_run(9.6e9, 9.6e9)
    assert vco.early_offset(t, tank, control, 300e6) == pytest.approx(0.0, abs=0.05e6)


def test_early_offset_refuses_counts_on_different_grids():
    # a breakpoint's cut steps inside the early window
    t, tank, control = long_run(9.8e9, 9.796e9, extra=(1.0004e-9, 1.0012e-9))
    with pytest.raises(ValueError, match="grid"):
        vco.early_offset(t, tank, control, 300e6)
    # a cut between the windows or past the late one is no count's step
    t, tank, control = long_run(9.8e9, 9.796e9, extra=(1.5004e-9, 20.0004e-9, 60.0504e-9))
    assert vco.early_offset(t, tank, control, 300e6) == pytest.approx(-4e6, abs=0.1e6)


def test_early_offset_fails_while_the_late_count_still_moves():
    t = np.arange(0.0, 60.1e-9, 4e-12)
    # 1 MHz more every 10 ns
    tank = tank_of(t, lambda t: 9.8e9 + 1e6 * t / 10e-9)
    with pytest.raises(ValueError, match="moving"):
        vco.early_offset(t, tank, 0.6 + 0 * t, 300e6)


def test_early_offset_rejects_garbled_input():
    t, tank, control = long_run(9.8e9, 9.796e9)
    with pytest.raises(ValueError):
        vco.early_offset(t, tank[:-1], control, 300e6)
    with pytest.raises(ValueError):
        vco.early_offset(t, tank, control[:-1], 300e6)
    with pytest.raises(ValueError):
        vco.early_offset(t, np.where(t > 45e-9, np.nan, tank), control, 300e6)
    with pytest.raises(ValueError):
        vco.early_offset(t, tank, control, 0.0)
    with pytest.raises(ValueError):
        vco.early_offset(t, tank, control, np.nan)
    # a run that ends before the late window
    short = t < 30e-9
    with pytest.raises(ValueError):
        vco.early_offset(t[short], tank[short], control[short], 300e6)
    # a dead oscillator late
    with pytest.raises(ValueError):
        vco.early_offset(t, np.where(t > 30e-9, 0.0, tank), control, 300e6)


def test_worst_offset_keeps_the_sign_in_either_order():
    assert vco.worst_offset({0: 2e6, 7: -1e6, 15: -5e6}) == -5e6
    assert vco.worst_offset({15: -5e6, 7: -1e6, 0: 2e6}) == -5e6
    assert vco.worst_offset({0: 5e6, 15: -2e6}) == 5e6
    assert vco.worst_offset({15: -2e6, 0: 5e6}) == 5e6


def test_worst_offset_rejects_garbled_input():
    with pytest.raises(ValueError):
        vco.worst_offset({})
    with pytest.raises(ValueError):
        vco.worst_offset({0: 1e6, 7: np.nan})


def test_offset_by_code_is_linear_between_codes_and_held_beyond():
    shift = vco.offset_by_code({0: -4e6, 7: -3e6, 15: -1e6})
    assert shift[0] == -4e6 and shift[7] == -3e6 and shift[15] == -1e6
    assert shift[3] == pytest.approx(-4e6 + 3 / 7 * 1e6)
    assert shift[11] == pytest.approx(-2e6)
    # listed in any order
    assert vco.offset_by_code({15: -1e6, 0: -4e6, 7: -3e6}) == pytest.approx(shift)
    assert vco.offset_by_code({2: 1e6, 5: 4e6})[[0, 15]] == pytest.approx([1e6, 4e6])


def test_offset_by_code_rejects_garbled_input():
    with pytest.raises(ValueError):
        vco.offset_by_code({7: 1e6})
    with pytest.raises(ValueError):
        vco.offset_by_code({0: 1e6, 15: np.inf})


def test_early_offsets_from_the_runs_and_a_missing_run(tmp_path):
    freq = bands_like_the_vco()
    folders = {}
    for code, change in ((0, -4e6), (7, 2e6), (15, -1e6)):
        t, tank, control = long_run(9.6e9, 9.6e9 + change)
        folders[f"offset_{code:02d}"] = tmp_path / str(code)
        folders[f"offset_{code:02d}"].mkdir()
        write_wave(folders[f"offset_{code:02d}"] / "point_0.600.txt", t,
                   {"v(tankp)": 2.5 + tank / 2, "v(tankn)": 2.5 - tank / 2, "v(vctrl)": control})
    found = vco.early_offsets(folders, freq)
    assert found == pytest.approx({0: -4e6, 7: 2e6, 15: -1e6}, abs=0.1e6)
    (folders["offset_07"] / "point_0.600.txt").unlink()
    with pytest.raises(spice.BenchError):
        vco.early_offsets(folders, freq)


def test_early_offsets_fail_without_the_control_voltage(tmp_path):
    t, tank, _ = long_run(9.6e9, 9.6e9)
    folders = {f"offset_{code:02d}": tmp_path for code in vco.OFFSET_CODES}
    write_wave(tmp_path / "point_0.600.txt", t, {"v(tankp)": 2.5 + tank / 2, "v(tankn)": 2.5 - tank / 2})
    with pytest.raises(spice.BenchError):
        vco.early_offsets(folders, bands_like_the_vco())


def test_the_largest_offset_is_printed_with_its_sign_in_either_order(capsys):
    for offsets in ({0: 2e6, 7: 1e6, 15: -3.5e6}, {15: -3.5e6, 7: 1e6, 0: 2e6}):
        vco.print_offsets(offsets)
        out = capsys.readouterr().out
        assert "early_offset_mhz = -3.5\n" in out
        assert "early_offset_mhz_k0 = 2\n" in out and "early_offset_mhz_k15 = -3.5\n" in out


def test_the_long_runs_are_the_sweep_deck_at_its_middle_point_run_on():
    class Corner:
        vdd = 1.2

        def deck(self, title, body, parents=()):
            return body

    jobs = dict(vco.offset_jobs(Corner()))
    assert sorted(jobs) == ["offset_00", "offset_07", "offset_15"]
    for code in vco.OFFSET_CODES:
        text = jobs[f"offset_{code:02d}"]
        short = vco.deck(Corner(), code, (vco.OFFSET_AT,))
        assert text == short.replace(f"tran {vco.STEP} {vco.STOP} ", f"tran {vco.STEP} {vco.OFFSET_STOP} ")
        assert f"tran {vco.STEP} {vco.OFFSET_STOP} 0 {vco.STEP}" in text
    assert vco.OFFSET_STOP > vco.LATE[1]


def test_write_table_writes_every_code_and_point(tmp_path):
    freq = bands_like_the_vco()
    vco.write_table(tmp_path / "table.csv", freq)
    lines = (tmp_path / "table.csv").read_text().splitlines()
    assert lines[0] == "code,vctrl_v,freq_ghz"
    assert len(lines) == 1 + 16 * len(vco.CONTROL)
    assert lines[1] == f"0,0.30,{freq[0][0]:.6f}" and lines[-1] == f"15,0.90,{freq[15][-1]:.6f}"
