import importlib.util
import pathlib
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spice  # noqa: E402
from model import loop  # noqa: E402

# the bench script, loaded by path
_spec = importlib.util.spec_from_file_location("loop_model", ROOT / "benches" / "loop_model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CLK80 = 12.5e-9


# filter fit

def test_fit_recovers_a_known_filter():
    true = loop.Filter(r1=4.7e3, c1=70e-12, c2=3.4e-12, r3=4.4e3, c3=0.55e-12)
    f = np.logspace(3, 9, 121)
    fitted, error = bench.fit_filter(f, true.impedance(f), loop.FIRST_CUT)
    for name in ("r1", "c1", "c2", "r3", "c3"):
        assert getattr(fitted, name) == pytest.approx(getattr(true, name), rel=1e-3)
    assert error < 1e-6


def test_fit_reports_what_the_formula_cannot_follow():
    true = loop.Filter(r1=4.7e3, c1=70e-12, c2=3.4e-12, r3=4.4e3, c3=0.55e-12)
    f = np.logspace(3, 9, 121)
    z = true.impedance(f) * (1 + 0.05 * (f > 1e7))
    _, error = bench.fit_filter(f, z, loop.FIRST_CUT)
    assert error > 0.01


@pytest.mark.parametrize("f, z", [
    (np.logspace(3, 9, 5), np.ones(5, dtype=complex)),
    (np.logspace(3, 9, 10), np.full(10, np.nan, dtype=complex)),
    (np.logspace(3, 9, 10), np.zeros(10, dtype=complex)),
    (np.logspace(3, 9, 10), np.ones(9, dtype=complex)),
])
def test_fit_refuses_garbled_input(f, z):
    with pytest.raises(ValueError):
        bench.fit_filter(f, z, loop.FIRST_CUT)


# cold start sum

def test_cold_start_sums_the_sequence():
    # supply under its 2 us wait; bank faster than 16 cycles: 5 x (16 + 256 + 4) cycles
    closure = (1.0e-6, 0.5e-6)
    got = bench.cold_start(1.0e-6, 1.5e-6, 30e-9, closure)
    assert got == pytest.approx(2.75e-6 + 5 * 276 * CLK80 + 0.5e-6 + 64 * CLK80)
    # the later of 25 ps and the lock flag
    got = bench.cold_start(1.0e-6, 1.5e-6, 30e-9, (2.0e-6, 0.5e-6))
    assert got == pytest.approx(2.75e-6 + 5 * 276 * CLK80 + 2.0e-6)


def test_cold_start_waits_for_the_slowest_start_and_bank():
    base = bench.cold_start(1.0e-6, 1.5e-6, 30e-9, (1e-6, 0.1e-6))
    assert bench.cold_start(3.35e-6, 1.5e-6, 30e-9, (1e-6, 0.1e-6)) == pytest.approx(base + 0.6e-6)
    assert bench.cold_start(1.0e-6, 3.35e-6, 30e-9, (1e-6, 0.1e-6)) == pytest.approx(base + 0.6e-6)
    assert bench.cold_start(1.0e-6, 1.5e-6, 300e-9, (1e-6, 0.1e-6)) == pytest.approx(
        base + 5 * (300e-9 - 16 * CLK80))


@pytest.mark.parametrize("args", [(-1e-6, 1e-6, 30e-9), (1e-6, np.nan, 30e-9), (1e-6, 1e-6, np.inf)])
def test_cold_start_refuses_garbled_times(args):
    with pytest.raises(ValueError):
        bench.cold_start(*args, (1e-6, 0.1e-6))


# edge slope

@pytest.mark.parametrize("rising", [True, False])
def test_slope_of_known_edges(rising):
    t = np.linspace(0, 10e-9, 10001)
    # 1.2 V in 50 ps, one edge each way a nanosecond
    phase = (t % 2e-9)
    up = np.clip(phase / 50e-12, 0, 1) * (phase < 1e-9)
    down = np.clip(1 - (phase - 1e-9) / 50e-12, 0, 1) * (phase >= 1e-9)
    v = 1.2 * (up + down)
    got = bench.slope(t, v, 0.24, 0.96, rising)
    assert got == pytest.approx(1.2 / 50e-12, rel=1e-3)


def test_slope_tells_the_slow_edge_from_the_fast_one():
    t = np.linspace(0, 10e-9, 20001)
    phase = (t % 2e-9)
    up = np.clip(phase / 50e-12, 0, 1) * (phase < 1e-9)
    down = np.clip(1 - (phase - 1e-9) / 200e-12, 0, 1) * (phase >= 1e-9)
    v = 1.2 * (up + down)
    assert bench.slope(t, v, 0.24, 0.96, True) == pytest.approx(1.2 / 50e-12, rel=1e-3)
    assert bench.slope(t, v, 0.24, 0.96, False) == pytest.approx(1.2 / 200e-12, rel=1e-3)


def test_slope_without_an_edge_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        bench.slope(t, np.full(100, 0.6), 0.24, 0.96, True)


# files written by ngspice

def test_load_capacitance_from_the_ac_current(tmp_path):
    path = tmp_path / "load.txt"
    c = 250e-15
    path.write_text(f" frequency ir(vcontrol) ii(vcontrol)\n 1e6 1e-9 {-2 * np.pi * 1e6 * c:.9e}\n")
    assert bench.load_capacitance(path) == pytest.approx(c, rel=1e-9)


def test_load_capacitance_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "load.txt"
    path.write_text(" frequency ir(vcontrol)\n 1e6 1e-9\n")
    with pytest.raises(spice.BenchError):
        bench.load_capacitance(path)


def test_noise_file_without_its_vector_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency inoise_spectrum\n 1e3 1e-9\n 1e4 1e-9\n")
    with pytest.raises(spice.BenchError):
        bench.read_noise(path)
    with pytest.raises(spice.BenchError):
        bench.read_noise(tmp_path / "missing.txt")


def test_noise_file_is_read_as_a_density_squared(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-9\n 1e4 3e-9\n")
    f, s = bench.read_noise(path)
    assert f == pytest.approx([1e3, 1e4])
    assert s == pytest.approx([4e-18, 9e-18])


# the vco's phase noise from the vco_pn bench

def test_vco_noise_takes_the_regulator_term_out():
    offsets = [1e5, 1e6, 1e7]
    core = np.array([-85.0, -108.0, -128.0])
    regulator = np.array([-90.0, -112.0, -135.0])
    total = 10 * np.log10(10 ** (core / 10) + 10 ** (regulator / 10))
    got_offsets, got, share = bench.vco_noise((offsets, total, {"core": core, "regulator": regulator}))
    assert got_offsets == pytest.approx(offsets)
    assert got == pytest.approx(core, abs=1e-9)
    assert share == pytest.approx(10 ** (regulator / 10) / 10 ** (total / 10))


def test_vco_noise_keeps_a_total_without_a_regulator_term():
    total = np.array([-85.0, -108.0])
    _, got, share = bench.vco_noise(([1e5, 1e6], total, {"core": total}))
    assert got == pytest.approx(total)
    assert np.all(share == 0)


def test_missing_vco_pn_bench_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "vco_pn", None)
    with pytest.raises(spice.BenchError):
        bench.vco_pn_module()


def test_vco_pn_bench_without_the_loop_estimate_fails(monkeypatch):
    module = types.ModuleType("vco_pn")
    module.vco_phase_noise = lambda corner: None
    monkeypatch.setitem(sys.modules, "vco_pn", module)
    with pytest.raises(spice.BenchError):
        bench.vco_pn_module()


def test_garbled_vco_pn_result_fails():
    with pytest.raises(spice.BenchError):
        bench.vco_noise(([1e5, 1e6, 1e7], [-85.0, -108.0], {}))
    louder = {"regulator": np.array([-80.0, -100.0])}
    with pytest.raises(spice.BenchError):
        bench.vco_noise(([1e5, 1e6], [-85.0, -108.0], louder))


# the logic's cold-start printout

def test_cold_start_printout_is_read_in_seconds():
    assert bench.parse_cold_start("cold_start_n30: pass\ncold_start_us = 21.375\n") == pytest.approx(21.375e-6)


@pytest.mark.parametrize("text", ["", "cold_start_us = nan\n", "cold_start_us = fast\n",
                                  "cold_start_us = 20\ncold_start_us = 21\n", "cold_start_us = -3\n"])
def test_garbled_cold_start_printout_fails(text):
    with pytest.raises(spice.BenchError):
        bench.parse_cold_start(text)


# the logic's pump table

TABLE = """
    always_comb begin
        case (band)
            4'd0, 4'd1:     count = 2'd0;
            4'd2:           count = 2'd1; // one code alone
            4'd15, 4'd14:   count = 2'd3;
            default:        count = 2'd2;
        endcase
    end
"""


def test_pump_table_is_read_code_by_code():
    assert bench.pump_counts(TABLE) == [0, 0, 1] + [2] * 11 + [3, 3]


def test_pump_table_as_the_rtl_holds_it():
    counts = bench.pump_counts(bench.PUMP_TABLE.read_text())
    assert len(counts) == 16
    assert counts == sorted(counts)


@pytest.mark.parametrize("text", [
    "",
    TABLE.replace("default:        count = 2'd2;", ""),
    TABLE.replace("4'd2:", "4'd1:"),
    TABLE.replace("4'd15", "4'd16"),
    TABLE.replace("2'd3", "2'd4"),
])
def test_garbled_pump_table_fails(text):
    with pytest.raises(ValueError):
        bench.pump_counts(text)


# operating-point hints for the noise decks

def test_supply_hints_name_the_bandgap_and_bias_nodes_only():
    state = {"vbg": 1.2, "xbias.ga": 2.1, "xbandgap.x": 0.8, "vreg": 2.5, "xldo.g": 1.0, "icp_ref": 0.7}
    line = bench.supply_hints(state)
    assert line.startswith(".nodeset ")
    assert "v(vbg)=1.200000" in line and "v(xbias.ga)=2.100000" in line
    assert "v(xbandgap.x)=0.800000" in line and "v(icp_ref)=0.700000" in line
    assert "vreg" not in line and "xldo" not in line


def test_supply_hints_without_vbg_fail():
    with pytest.raises(spice.BenchError):
        bench.supply_hints({"xbias.ga": 2.1})


@pytest.mark.parametrize("code, stdout, stderr, expected", [
    (0, "cold_start_us = 21.5\n", "", 21.5e-6),
    (1, "", "cold_start_n31: FAIL\n" + bench.NO_LOCK + "\n", None),
])
def test_cold_start_run_gives_a_time_or_no_lock(monkeypatch, tmp_path, code, stdout, stderr, expected):
    done = types.SimpleNamespace(returncode=code, stdout=stdout, stderr=stderr)
    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: done)
    got = bench.cocotb_cold_start(tmp_path / "fit.json", tmp_path / "work")
    assert got == (None if expected is None else pytest.approx(expected))


def test_cold_start_run_that_cannot_finish_fails(monkeypatch, tmp_path):
    done = types.SimpleNamespace(returncode=1, stdout="", stderr="cold start: the simulation did not finish\n")
    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: done)
    with pytest.raises(spice.BenchError):
        bench.cocotb_cold_start(tmp_path / "fit.json", tmp_path / "work")


def test_stage_delay_takes_the_clock_edge_before_each_output_edge():
    t = np.linspace(0, 20e-9, 200001)
    clock = (np.sin(2 * np.pi * 1e9 * t) > 0).astype(float)
    # output rises 300 ps after every second clock edge, falls half a period later
    output = (((t - 0.3e-9) % 2e-9) < 1e-9) * (t > 0.3e-9)
    assert bench.stage_delay(t, clock, output.astype(float), 0.5, 5e-9) == pytest.approx(0.3e-9, abs=1e-12)
    late = (((t - 0.7e-9) % 2e-9) < 1e-9) * (t > 0.7e-9)
    assert bench.stage_delay(t, clock, late.astype(float), 0.5, 5e-9) == pytest.approx(0.7e-9, abs=1e-12)
    with pytest.raises(ValueError):
        bench.stage_delay(t, clock, np.zeros_like(t), 0.5, 5e-9)


# detector gain over a chord of phase errors

CHARGES = {0.0: 0.3e-15, 10e-12: 2.47e-15, -10e-12: -1.91e-15, 100e-12: 20.05e-15, -100e-12: -19.46e-15}


def test_chord_gain_near_lock_and_at_the_step():
    assert bench.chord_gain(CHARGES, 10e-12) == pytest.approx(219.0e-6, rel=1e-3)
    assert bench.chord_gain(CHARGES, 100e-12) == pytest.approx(197.55e-6, rel=1e-3)


def test_chord_gain_of_a_reversed_pump_fails():
    reversed_pump = {error: -charge for error, charge in CHARGES.items()}
    with pytest.raises(spice.BenchError):
        bench.chord_gain(reversed_pump, 10e-12)


@pytest.mark.parametrize("error", [50e-12, 0.0, -10e-12])
def test_chord_gain_without_both_errors_fails(error):
    with pytest.raises(spice.BenchError):
        bench.chord_gain(CHARGES, error)


def test_chord_gain_of_a_garbled_charge_fails():
    with pytest.raises(spice.BenchError):
        bench.chord_gain(CHARGES | {10e-12: float("nan")}, 10e-12)


# counting the tank: crossings on a cubic, windows, the early offset

def tank_wave(t, f, harmonic=0.3, phase=0.1):
    """A differential tank voltage of frequency f (Hz, constant or one value a sample: the
    phase is its integral) with a third harmonic, which bends it at its zero crossings."""
    f = np.broadcast_to(np.asarray(f, dtype=float), t.shape)
    theta = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))]) + phase
    return np.sin(theta) + harmonic * np.sin(3 * theta + 0.7)


def true_rising_crossings(f, t_end, phase=0.1, harmonic=0.3):
    """Rising zero crossings of tank_wave at a constant f, to 1e-15 s."""
    from scipy.optimize import brentq
    fine = np.linspace(0, t_end, 200001)
    v = tank_wave(fine, f, harmonic, phase)
    out = []
    for i in np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]:
        out.append(brentq(lambda x: tank_wave(np.array([0.0, x]), f, harmonic, phase)[1], fine[i], fine[i + 1],
                          xtol=1e-18))
    return np.array(out)


def test_cubic_crossings_sit_where_the_wave_crosses():
    f = 9.87e9
    t = np.arange(0, 2e-9, 4e-12)
    got = bench.cubic_crossings(t, tank_wave(t, f))
    true = true_rising_crossings(f, t[-1])
    assert got.size == true.size
    # a cubic at 4 ps within 20 fs; a straight line errs five times more on the bent wave
    assert np.max(np.abs(got - true)) < 20e-15
    from measure import edges
    assert np.max(np.abs(edges.crossings(t, tank_wave(t, f), 0.0) - true)) > 5 * np.max(np.abs(got - true))


def test_cubic_crossings_count_rising_edges_only():
    f = 10e9
    t = np.arange(0, 1e-9, 2e-12)
    rising = bench.cubic_crossings(t, tank_wave(t, f))
    falling = bench.cubic_crossings(t, -tank_wave(t, f))
    assert rising.size == 10 and falling.size == 10
    # the inverted wave rises where this one falls: half a period apart
    assert np.all(np.abs(falling - rising) > 0.3 / f)


@pytest.mark.parametrize("t, v", [
    (np.array([0.0, 1.0, 1.0, 2.0]), np.array([-1.0, 1.0, -1.0, 1.0])),
    (np.linspace(0, 1, 4), np.array([-1.0, np.nan, -1.0, 1.0])),
    (np.linspace(0, 1, 4), np.array([-1.0, 1.0, -1.0])),
])
def test_cubic_crossings_refuse_garbled_input(t, v):
    with pytest.raises(ValueError):
        bench.cubic_crossings(t, v)


def test_window_count_reads_a_known_frequency_and_control():
    t = np.arange(0, 1.4e-9, 2e-12)
    for f in (9.2e9, 10.4e9):
        got, control = bench.window_count(t, tank_wave(t, f), 0.6 + 0.01 * (t > 0.7e-9), 0.7e-9, 1.05e-9)
        assert got == pytest.approx(f, rel=2e-6)
        assert control == pytest.approx(0.61)


def test_window_count_needs_two_whole_periods():
    t = np.arange(0, 1.4e-9, 2e-12)
    with pytest.raises(ValueError):
        bench.window_count(t, tank_wave(t, 10e9), np.full(t.size, 0.6), 0.7e-9, 0.85e-9)
    with pytest.raises(ValueError):
        bench.window_count(t, np.full(t.size, 0.2), np.full(t.size, 0.6), 0.0, 1.4e-9)
    with pytest.raises(ValueError):
        bench.window_count(t, tank_wave(t, 10e9), np.full(t.size - 1, 0.6), 0.7e-9, 1.05e-9)


def offset_run(f_early, f_late, control_early=0.6, control_late=0.6, ramp=0.0):
    """A run whose frequency moves from f_early to f_late between 2 and 4 ns (then by `ramp`
    Hz/s), with its control voltage moving the same way."""
    t = np.arange(0, 15.05e-9, 2e-12)
    share = np.clip((t - 2e-9) / 2e-9, 0, 1)
    f = f_early + (f_late - f_early) * share + ramp * np.clip(t - 4e-9, 0, None)
    control = control_early + (control_late - control_early) * share
    return t, tank_wave(t, f), control


@pytest.mark.parametrize("f_early, f_late", [(9.800e9, 9.799e9), (9.799e9, 9.800e9)])
def test_early_offset_is_the_settled_less_the_early_count(f_early, f_late):
    t, tank, control = offset_run(f_early, f_late)
    got = bench.early_offset(t, tank, control, 300e6)
    assert got == pytest.approx(f_late - f_early, abs=20e3)


def test_early_offset_refers_each_count_to_its_control_voltage():
    # 1 mV lower late at 300 MHz/V reads 0.3 MHz lower: referred to 0.6 V, no offset is left
    t, tank, control = offset_run(9.8e9, 9.8e9 - 0.3e6, 0.6, 0.599)
    assert bench.early_offset(t, tank, control, 300e6) == pytest.approx(0.0, abs=20e3)


def test_early_offset_of_a_run_still_moving_fails():
    t, tank, control = offset_run(9.8e9, 9.8e9, ramp=0.5e6 / 1e-9)
    with pytest.raises(ValueError):
        bench.early_offset(t, tank, control, 300e6)
    t, tank, control = offset_run(9.8e9, 9.8e9)
    with pytest.raises(ValueError):
        bench.early_offset(t, tank, control, -300e6)


def test_point_file_takes_the_offset_run_for_its_own_point(tmp_path):
    folders = {"offset_07": tmp_path / "offset_07", "band_07": tmp_path / "band_07", "band_08": tmp_path / "band_08"}
    assert bench.point_file(folders, 7, 0.6) == tmp_path / "offset_07" / "point_0.600.txt"
    assert bench.point_file(folders, 7, 0.45) == tmp_path / "band_07" / "point_0.450.txt"
    assert bench.point_file(folders, 8, 0.6) == tmp_path / "band_08" / "point_0.600.txt"


def test_a_deck_without_the_line_to_shorten_fails():
    assert bench.shortened("a\\ntran 2p 1n\\nb", "tran 2p 1n", "tran 2p 2n") == "a\\ntran 2p 2n\\nb"
    with pytest.raises(spice.BenchError):
        bench.shortened("a\\ntran 2p 1n\\nb", "tran 4p 1n", "tran 2p 2n")


# band settling against the run's own end

def test_windowed_frequency_follows_a_known_step():
    t = np.arange(0, 10e-9, 4e-12)
    f = np.where(t < 5e-9, 9.7e9, 9.71e9)
    centres, got = bench.windowed_frequency(t, tank_wave(t, f), 10)
    early = centres < 4e-9
    late = centres > 6.2e-9
    assert got[early] == pytest.approx(9.7e9, abs=100e3)
    assert got[late] == pytest.approx(9.71e9, abs=100e3)
    with pytest.raises(ValueError):
        bench.windowed_frequency(t[:300], tank_wave(t[:300], 9.7e9), 10)
    with pytest.raises(ValueError):
        bench.windowed_frequency(t, tank_wave(t, f), 2.5)

def band_change_file(path, settle_tau, start=60e6, stop=50e-9):
    """A band-change run at 4 ps: 10 GHz until 1 ns, then f_final + start e^(-t/tau)."""
    t = np.arange(0, stop, 4e-12)
    after = np.clip(t - 1e-9, 0, None)
    f = 9.7e9 + (t >= 1e-9) * start * np.exp(-after / settle_tau) + (t < 1e-9) * 0.3e9
    v = tank_wave(t, f, harmonic=0.02)
    path.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([t, v / 2, -v / 2])
    np.savetxt(path / "out.txt", rows, header=" time v(tankp) v(tankn)", comments="")
    return settle_tau * np.log(start / 2e6)


@pytest.mark.parametrize("tau", [4e-9, 7e-9])
def test_band_settling_against_its_own_end(tmp_path, tau):
    expected = band_change_file(tmp_path / f"settle_{tau}", tau)
    # ten-cycle windows of 1 ns: within a window of the time the exponential takes to 2 MHz
    assert bench.band_settling(tmp_path / f"settle_{tau}") == pytest.approx(expected, abs=1.2e-9)


def test_band_settling_of_a_run_that_has_not_settled_fails(tmp_path):
    band_change_file(tmp_path / "slow", 20e-9)
    with pytest.raises(spice.BenchError):
        bench.band_settling(tmp_path / "slow")


# detector and pump gain

DC = np.array([[170.0, 173.0, 174.0], [190.0, 193.0, 194.0], [209.0, 212.0, 214.0], [228.0, 232.0, 233.0]]) * 1e-6


def test_gain_by_state_keeps_the_measured_states_and_scales_the_others():
    measured = {(0, 0.3): 205e-6, (0, 0.6): 226e-6, (3, 0.9): 307e-6}
    got = bench.gain_by_state(measured, DC)
    assert got[0, 0] == pytest.approx(205e-6) and got[0, 1] == pytest.approx(226e-6)
    assert got[3, 2] == pytest.approx(307e-6)
    # count 2 at 0.3 V: its own dc current times count 0's ratio there
    assert got[2, 0] == pytest.approx(DC[2, 0] * 205 / 170)
    # count 0 at 0.9 V: count 3's ratio there
    assert got[0, 2] == pytest.approx(DC[0, 2] * 307 / 233)


def test_gain_by_state_interpolates_the_ratio_between_measured_counts():
    measured = {(0, 0.3): 1.2 * DC[0, 0], (3, 0.3): 1.5 * DC[3, 0], (1, 0.6): 1.3 * DC[1, 1], (2, 0.9): 1.3 * DC[2, 2]}
    got = bench.gain_by_state(measured, DC)
    assert got[1, 0] / DC[1, 0] == pytest.approx(1.3)
    assert got[2, 0] / DC[2, 0] == pytest.approx(1.4)
    assert got[3, 1] / DC[3, 1] == pytest.approx(1.3)


@pytest.mark.parametrize("measured, dc", [
    ({(0, 0.3): 205e-6, (3, 0.9): 307e-6}, DC),
    ({(0, 0.3): 205e-6, (0, 0.6): 226e-6, (3, 0.9): 307e-6}, DC[:3]),
    ({(0, 0.3): 205e-6, (0, 0.6): -226e-6, (3, 0.9): 307e-6}, DC),
    ({(0, 0.3): 205e-6, (0, 0.6): 226e-6, (3, 0.9): 307e-6}, -DC),
])
def test_gain_by_state_refuses_a_missing_vcp_or_garbled_currents(measured, dc):
    with pytest.raises(ValueError):
        bench.gain_by_state(measured, dc)


def test_model_gain_schedule_is_gain_schedules_own_rule():
    cp = bench.cp_bench
    assert cp.model_gain_schedule(cp.GAIN_STATES, 0) == cp.gain_schedule()


def test_model_gain_schedule_keeps_gain_decks_cycles_up_to_its_dropped_states():
    cp = bench.cp_bench
    ours = cp.model_gain_schedule()
    full = cp.gain_schedule()
    # every count at 0.3 V and count 3 at 0.6 V: the same cycles and reads as gain_deck's
    kept = len([s for s in cp.MODEL_GAIN_STATES if s[1] == 0.3]) + 1
    end = ours[3][kept - 1][1]
    assert ours[3][:kept] == full[3][:kept]
    assert ours[0][:end] == full[0][:end] and ours[2][:end] == full[2][:end]
    assert [ours[2][first] for first, _ in ours[3]] == list(cp.MODEL_GAIN_STATES)
    # the run ends at zero error at the detector's state, after every read
    cycle = cp.model_detector_cycle(ours)
    assert cycle == len(ours[2]) - 1 and ours[2][cycle] == cp.MODEL_DETECTOR_STATE
    tail = slice(len(ours[2]) - cp.MODEL_DETECTOR_CYCLES, None)
    assert set(ours[0][tail]) == {0.0} and set(ours[1][tail]) == {0.0}
    assert max(end for _, end in ours[3]) <= len(ours[2]) - cp.MODEL_DETECTOR_CYCLES


def test_model_gain_schedule_reads_after_the_swap():
    cp = bench.cp_bench
    offsets_a, offsets_b, cycles, reads = cp.model_gain_schedule()
    assert np.allclose(np.array(offsets_a), -np.array(offsets_b))
    for first, end in reads:
        assert end - first == cp.GAIN_READ
        swap = end - cp.STEP_CYCLES
        assert offsets_a[swap:end] == [cp.GAIN_ERROR] * cp.STEP_CYCLES
        assert offsets_a[swap - 1] == -cp.GAIN_ERROR


@pytest.mark.parametrize("states", [(), ((4, 0.3),), ((0, 0.45),)])
def test_model_gain_schedule_refuses_unknown_states(states):
    with pytest.raises(ValueError):
        bench.cp_bench.model_gain_schedule(states)


def test_model_detector_cycle_needs_cycles_at_zero_error_after_the_reads():
    cp = bench.cp_bench
    with pytest.raises(ValueError):
        cp.model_detector_cycle(cp.model_gain_schedule(detector=0))


def test_model_gains_read_the_charge_difference_over_both_errors(monkeypatch):
    cp = bench.cp_bench
    schedule = cp.model_gain_schedule()
    cycles = len(schedule[2])
    q_a = np.full(cycles, 1e-15)
    q_b = np.full(cycles, 1e-15)
    gains = 200e-6 + 10e-6 * np.arange(len(schedule[3]))
    for (first, end), gain in zip(schedule[3], gains):
        q_a[first:end] += gain * cp.GAIN_ERROR
        q_b[first:end] -= gain * cp.GAIN_ERROR
    monkeypatch.setattr(cp, "gain_charges", lambda w, vdd, n: (q_a, q_b))
    got = cp.model_gains(None, 1.2, schedule)
    assert got == pytest.approx(dict(zip(cp.MODEL_GAIN_STATES, gains)))
    # fixtures swapped: a reversed pump
    monkeypatch.setattr(cp, "gain_charges", lambda w, vdd, n: (q_b, q_a))
    with pytest.raises(spice.BenchError):
        cp.model_gains(None, 1.2, schedule)


def pulse(t, starts, width, high=1.2):
    return high * np.any([(t >= s) & (t < s + width) for s in starts], axis=0)


def test_detector_figures_read_the_pulses_of_one_cycle():
    cp = bench.cp_bench
    schedule = cp.model_gain_schedule()
    n = len(schedule[2])
    cycle = cp.model_detector_cycle(schedule)
    t = np.arange(0, cp.FIRST_EDGE + (n + 0.5) * cp.PERIOD, 5e-12)
    edges_at = cp.FIRST_EDGE + np.arange(n + 1) * cp.PERIOD
    square = pulse(t, edges_at, cp.PERIOD / 2)
    # 270 ps up and 290 ps down pulses in the read cycle, wider ones everywhere else
    inside = (t >= edges_at[cycle]) & (t < edges_at[cycle + 1])
    up = np.where(inside, pulse(t, edges_at + 300e-12, 270e-12), pulse(t, edges_at + 300e-12, 400e-12))
    dn = np.where(inside, pulse(t, edges_at + 300e-12, 290e-12), pulse(t, edges_at + 300e-12, 400e-12))
    w = {"time": t, "v(pad_ref_a)": square, "v(ref_a)": pulse(t, edges_at + 150e-12, cp.PERIOD / 2),
         "v(fb_a)": square, "v(up_a)": up, "v(dn_a)": dn, "v(up_b)": up, "v(dn_b)": dn,
         # first stage falls 1.2 V in 60 ps, the pfd's inverter in 30 ps
         "v(xrefbuf_a.first)": 1.2 - 1.2 * np.clip(((t - cp.FIRST_EDGE) % cp.PERIOD) / 60e-12, 0, 1),
         "v(xpfd_a.ref_n)": 1.2 - 1.2 * np.clip((((t - cp.FIRST_EDGE) % cp.PERIOD) - 100e-12) / 30e-12, 0, 1)}
    reset, refbuf, pfd = bench.detector_figures(w, 1.2, n, cycle)
    assert reset == pytest.approx(280e-12, abs=6e-12)
    assert refbuf == pytest.approx(1.2 / 60e-12, rel=0.1)
    assert pfd == pytest.approx(1.2 / 30e-12, rel=0.2)
    assert pfd > refbuf
    with pytest.raises(spice.BenchError):
        bench.detector_figures(w, 1.2, n, n + 3)
    with pytest.raises(spice.BenchError):
        bench.detector_figures({key: value for key, value in w.items() if key != "v(dn_b)"}, 1.2, n, cycle)


def test_model_dc_states_keep_every_up_down_and_steered_state():
    cp = bench.cp_bench
    states = cp.model_dc_states()
    assert {(kind, k, v) for kind, k, v in states if kind in ("up", "dn")} == {
        (kind, k, v) for kind in ("up", "dn") for k in cp.CODES for v in cp.CONTROL}
    assert ("steer_up", 0, cp.NOMINAL) in states and ("steer_dn", 0, cp.NOMINAL) in states
    assert not any(kind in ("hold", "off") for kind, _, _ in states)


# vco_pn's lighter plan

def test_plan_kicks_sit_on_the_grid_and_spread_over_the_cycle():
    import vco_pn
    plan = vco_pn.LOOP_PLAN
    period = 1 / 9.92e9
    centres, charges = vco_pn.plan_kick_times(period, plan)
    assert centres.size == plan.phases + plan.halves
    assert np.allclose(centres / plan.step, np.round(centres / plan.step))
    assert np.all(np.diff(centres) > (plan.kick_cycles - 1) * period)
    assert charges[plan.phases:] == pytest.approx(charges[:plan.phases:plan.phases // plan.halves] / 2)
    fraction = np.sort(((centres[:plan.phases] - plan.kick_start) / period) % 1.0)
    assert np.max(np.diff(fraction)) < 2.5 / plan.phases
    # every corner of the kick source on the grid: both runs share their time points
    values = np.array(vco_pn.plan_kick_source(centres, charges, 1.0, plan).split("pwl(")[1].rstrip(")").split(),
                      dtype=float).reshape(-1, 2)
    assert np.allclose(values[:, 0] / plan.step, np.round(values[:, 0] / plan.step), atol=1e-6)
    charge = np.trapezoid(values[:, 1], values[:, 0])
    assert charge == pytest.approx(charges.sum(), rel=1e-3)
    zero = vco_pn.plan_kick_source(centres, charges, 0.0, plan)
    assert np.all(np.array(zero.split("pwl(")[1].rstrip(")").split(), dtype=float)[1::2] == 0)


@pytest.mark.parametrize("error", [0.97, 1.0, 1.03])
def test_plan_kicks_spread_over_the_true_cycle_from_a_period_off_by_3_percent(error):
    import vco_pn
    plan = vco_pn.LOOP_PLAN
    guess = 1 / 9.76e9
    centres, _ = vco_pn.plan_kick_times(guess, plan)
    fraction = np.sort(((centres[:plan.phases] - centres[0]) / (guess * error)) % 1.0)
    gaps = np.diff(np.concatenate([fraction, [fraction[0] + 1]]))
    assert np.max(gaps) < 0.45


def test_plan_sources_share_their_corners_between_the_runs():
    import vco_pn
    kicked, reference, stop, (centres, charges, push_start) = vco_pn.plan_sources(1 / 9.76e9)
    def corners(lines):
        return [np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float)[0::2] for line in lines.splitlines()]
    assert len(kicked.splitlines()) == len(reference.splitlines()) == 1 + len(vco_pn.LOOP_PLAN.pushes)
    for a, b in zip(corners(kicked), corners(reference)):
        assert np.array_equal(a, b)
    assert centres[-1] < push_start < stop
    assert stop == pytest.approx(push_start + len(vco_pn.LOOP_PLAN.pushes) * vco_pn.LOOP_PLAN.push_gap
                                 + vco_pn.LOOP_PLAN.push_tail)


def test_plan_pushes_leave_vreg_to_the_model():
    import vco_pn
    pushed = [name for name, _, _ in vco_pn.plan_pushes(vco_pn.LOOP_PLAN)]
    assert "vreg" not in pushed and pushed == list(vco_pn.LOOP_PLAN.pushes)
    with pytest.raises(ValueError):
        vco_pn.plan_pushes(vco_pn.LOOP_PLAN._replace(pushes=("vbase", "nowhere")))


@pytest.mark.parametrize("change", [{"kick_cycles": 5}, {"halves": 3}, {"halves": 0}, {"stride": 2}])
def test_a_plan_whose_kicks_overlap_or_do_not_spread_fails(change):
    import vco_pn
    plan = vco_pn.LOOP_PLAN._replace(**change)
    with pytest.raises(ValueError):
        vco_pn.plan_kick_times(1 / 9.92e9, plan)


def test_thinned_keeps_every_fourth_point_of_the_frozen_cycle():
    import vco_pn
    samples = np.arange(vco_pn.POINTS, dtype=float)
    kicked = {"state": {"v(tankp)": (samples, 1.0)}, "gamma_points": -samples, "q_max": 4e-13}
    got = vco_pn.thinned(kicked, 32)
    assert got["state"]["v(tankp)"][0] == pytest.approx(samples[::4])
    assert got["state"]["v(tankp)"][1] == 1.0
    assert got["gamma_points"] == pytest.approx(-samples[::4])
    assert got["q_max"] == 4e-13
    with pytest.raises(ValueError):
        vco_pn.thinned(kicked, 48)
