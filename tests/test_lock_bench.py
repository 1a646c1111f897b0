import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lock  # noqa: E402
import spice  # noqa: E402

CELLS = """
.subckt inner a b vss
xr1 a mid vss rppd w=1u l=2u ; only resistors at mid
xr2 mid b vss rppd w=1u l=2u
xc b vss cap_cmim w=5u l=5u
.ends inner
.subckt outer top vss
xone top low vss inner
r3 low chain 1k
+ $ continued card
r4 chain vss 1k
xq top low e vss npn13G2 Nx=1
.ends outer
"""

RAW = """Title: test
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(xtop.a)\tvoltage
\t1\tv(xtop.xq.n#b)\tvoltage
\t2\ti(vpin)\tcurrent
\t3\tv(xtop.b)\tvoltage
Values:
 0\t1.25
\t0.5
\t-2e-06
\t0.75
"""


def test_resistor_only_nodes_follow_the_hierarchy():
    nodes = spice.resistor_only_nodes([CELLS], "xtop", "outer")
    assert nodes == {"xtop.xone.mid", "xtop.chain"}


def test_resistor_only_nodes_need_the_cell():
    with pytest.raises(spice.BenchError):
        spice.resistor_only_nodes([CELLS], "xtop", "missing")


def test_read_raw_point_keeps_node_voltages_only(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    assert spice.read_raw_point(path) == {"xtop.a": 1.25, "xtop.b": 0.75}
    assert spice.read_raw_current(path, "vpin") == pytest.approx(-2e-6)


@pytest.mark.parametrize("text", ["", "Variables:\nValues:\n", RAW.replace("\t0.75", ""),
                                  RAW.replace("0.75", "nan"), RAW.replace("1.25", "x")])
def test_read_raw_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "state.raw"
    path.write_text(text)
    with pytest.raises(spice.BenchError):
        spice.read_raw_point(path)


def test_read_raw_rejects_a_missing_file_or_source(tmp_path):
    with pytest.raises(spice.BenchError):
        spice.read_raw_point(tmp_path / "none.raw")
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    with pytest.raises(spice.BenchError):
        spice.read_raw_current(path, "vother")


def test_loop_without_leaves_out_the_named_instances_only():
    text = lock.loop_without(lock.SUPPLY_BLOCKS + lock.DIVIDER_PARTS)
    words = [line.split()[0] for line in text.splitlines() if line.split()]
    assert ".subckt" in words and "pll_open" in text and "pll_top" not in text
    for name in lock.SUPPLY_BLOCKS + lock.DIVIDER_PARTS:
        assert name not in words
    assert "xvco" in words and "xcp" in words
    with pytest.raises(spice.BenchError):
        lock.loop_without(("xmissing",))


def test_self_heating_goes_off_on_npn13g2_only():
    text = "\n".join(["xq c b e vss npn13G2 Nx=1 ; 15 uA", "xr a b vss rppd w=1u l=2u",
                      "xq2 c b e vss npn13G2 Nx=8", "* xq3 c b e vss npn13G2"])
    lines = lock.without_self_heating(text).splitlines()
    assert lines[0] == "xq c b e vss npn13G2 Nx=1 selft=0 ; 15 uA"
    assert lines[1] == "xr a b vss rppd w=1u l=2u"
    assert lines[2] == "xq2 c b e vss npn13G2 Nx=8 selft=0"
    assert lines[3] == "* xq3 c b e vss npn13G2"


def tank_wave(f, t_stop=40e-9, step=2e-12, vctrl=None):
    t = np.arange(0.0, t_stop, step)
    wave = {"time": t, "v(xtop.tankp)": 0.3 * np.sin(2 * np.pi * f * t) + 1.2,
            "v(xtop.tankn)": -0.3 * np.sin(2 * np.pi * f * t) + 1.2,
            "v(xtop.vctrl)": np.full(t.size, 0.6) if vctrl is None else vctrl(t)}
    return wave


def test_tank_window_counts_the_differential_tank():
    f, v = lock.tank_window(tank_wave(9.92e9))
    assert f == pytest.approx(9.92e9, rel=1e-5)
    assert v == pytest.approx(0.6)
    f, _ = lock.tank_window(tank_wave(4.96e9))
    assert f == pytest.approx(4.96e9, rel=1e-5)


def test_tank_window_reads_only_the_late_window():
    # vctrl and frequency move before the window: only the last TRIM_WINDOW before T_CLOSE counts
    early = lock.T_CLOSE - lock.TRIM_WINDOW
    wave = tank_wave(9.6e9, vctrl=lambda t: np.where(t < early - 1e-9, 0.3, 0.7))
    f, v = lock.tank_window(wave)
    assert v == pytest.approx(0.7, abs=1e-3)


def test_tank_window_needs_a_running_tank():
    wave = tank_wave(9.6e9)
    wave["v(xtop.tankp)"] = wave["v(xtop.tankn)"].copy()
    with pytest.raises(ValueError):
        lock.tank_window(wave)
    with pytest.raises(ValueError):
        lock.tank_window(tank_wave(9.6e9, t_stop=20e-9))


def test_flags_between_counts_whole_periods_and_the_largest_error():
    errors = np.array([0, 0, 0, 0, 200, -300, 10, 0, 0, 0, 0, 0], dtype=float) * 1e-12
    readings = {0: 0, 4: 1, 8: 0}
    assert lock.flags_between(readings, errors, 0, 12) == (1, pytest.approx(300e-12))
    assert lock.flags_between(readings, errors, 8, 12) == (0, pytest.approx(0.0))
    # a period that reaches past the end is left out
    assert lock.flags_between(readings, errors, 0, 7) == (0, pytest.approx(0.0))
    with pytest.raises(ValueError):
        lock.flags_between(readings, errors, 9, 12)


def frequency_run(before, after, tail):
    middles = lock.T_FREQ_STEP + lock.T_REF * (np.arange(-5, lock.HELD_CYCLES + tail) + 0.5)
    vctrl = np.where(middles < lock.T_FREQ_STEP, before, after)
    return {"middles": middles, "vctrl": vctrl}


def test_frequency_run_figures_give_the_step_with_its_sign():
    run = frequency_run(0.60, 0.66, 20)
    run["vctrl"][5:9] = 0.70
    step, settle = lock.frequency_run_figures(run)
    assert step == pytest.approx(0.06)
    # the first cycle mean back inside the band is the fifth after the step
    assert settle == pytest.approx(4.5 * lock.T_REF, rel=0.01)
    step, _ = lock.frequency_run_figures(frequency_run(0.66, 0.60, 20))
    assert step == pytest.approx(-0.06)


def test_frequency_run_figures_say_when_not_settled():
    run = frequency_run(0.60, 0.66, 20)
    run["vctrl"][-1] = 0.70
    step, settle = lock.frequency_run_figures(run)
    assert settle is None
    with pytest.raises(spice.BenchError):
        lock.frequency_run_figures(frequency_run(0.60, 0.66, -10))
