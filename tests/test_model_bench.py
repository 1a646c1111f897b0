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

def fake_vco_pn(result):
    module = types.ModuleType("vco_pn")
    module.vco_phase_noise = lambda corner: result
    return module


def test_vco_noise_takes_the_regulator_term_out(monkeypatch):
    offsets = [1e5, 1e6, 1e7]
    core = np.array([-85.0, -108.0, -128.0])
    regulator = np.array([-90.0, -112.0, -135.0])
    total = 10 * np.log10(10 ** (core / 10) + 10 ** (regulator / 10))
    monkeypatch.setitem(sys.modules, "vco_pn", fake_vco_pn((offsets, total, {"core": core, "regulator": regulator})))
    got_offsets, got, share = bench.vco_noise(None)
    assert got_offsets == pytest.approx(offsets)
    assert got == pytest.approx(core, abs=1e-9)
    assert share == pytest.approx(10 ** (regulator / 10) / 10 ** (total / 10))


def test_vco_noise_keeps_a_total_without_a_regulator_term(monkeypatch):
    total = np.array([-85.0, -108.0])
    monkeypatch.setitem(sys.modules, "vco_pn", fake_vco_pn(([1e5, 1e6], total, {"core": total})))
    _, got, share = bench.vco_noise(None)
    assert got == pytest.approx(total)
    assert np.all(share == 0)


def test_missing_vco_pn_bench_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "vco_pn", None)
    with pytest.raises(spice.BenchError):
        bench.vco_noise(None)


def test_garbled_vco_pn_result_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "vco_pn", fake_vco_pn(([1e5, 1e6, 1e7], [-85.0, -108.0], {})))
    with pytest.raises(spice.BenchError):
        bench.vco_noise(None)
    louder = {"regulator": np.array([-80.0, -100.0])}
    monkeypatch.setitem(sys.modules, "vco_pn", fake_vco_pn(([1e5, 1e6], [-85.0, -108.0], louder)))
    with pytest.raises(spice.BenchError):
        bench.vco_noise(None)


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
