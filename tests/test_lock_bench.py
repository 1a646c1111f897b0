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


# loaded supply point

SUPPLY_DECK = """supply operating point, every node
xldo vdd33 0 vbg vdd vreg ldo
iload_0 vreg 0 5.346571e-03
iload_1 vb_cml 0 2.8e-05
.control
set filetype=ascii
op
write state.raw
.endc
.end
"""


def test_the_loaded_supply_point_settles_from_the_unloaded_one():
    unloaded = {"vdd33": 3.3, "vdd": 1.2, "vbg": 1.21, "xload.dt": 0.0, "xldo.a": 0.5}
    text = lock.settled_supply(SUPPLY_DECK, unloaded)
    assert "iload_0 vreg 0 pwl(0 0 1.000e-07 5.346571e-03)\n" in text
    assert "iload_1 vb_cml 0 pwl(0 0 1.000e-07 2.8e-05)\n" in text
    assert "\ntran 1n 1.500e-06\n" in text and "\nop\n" not in text
    assert text.index(".ic v(vbg)=1.210000 v(xldo.a)=0.500000\n") < text.index(".control")
    assert "v(vdd33)" not in text and "xload" not in text


def test_the_loaded_supply_point_needs_its_parts():
    unloaded = {"vbg": 1.21}
    with pytest.raises(spice.BenchError):
        lock.settled_supply(SUPPLY_DECK, {})
    with pytest.raises(spice.BenchError):
        lock.settled_supply(SUPPLY_DECK.replace("iload_0", "rload_0").replace("iload_1", "rload_1"), unloaded)
    with pytest.raises(spice.BenchError):
        lock.settled_supply(SUPPLY_DECK.replace("\nop\n", "\n"), unloaded)
    with pytest.raises(spice.BenchError):
        lock.settled_supply(SUPPLY_DECK.replace("5.346571e-03", "5.3e-03 extra"), unloaded)


def test_only_the_loaded_supply_runs_are_changed(monkeypatch):
    monkeypatch.setattr(spice.Corner, "run", lambda self, name, text, timeout=1800: text)
    corner = object.__new__(lock.LoopCorner)
    corner.unloaded = {"vbg": 1.21, "vreg": 2.52}
    assert "tran 1n" in corner.run("supply_state_loaded", SUPPLY_DECK)
    assert "tran 1n" in corner.run("supply_state_loaded_n30", SUPPLY_DECK)
    assert corner.run("supply_state", SUPPLY_DECK) == SUPPLY_DECK
    assert corner.run("lock_start_loop_n31", SUPPLY_DECK) == SUPPLY_DECK


# first guess of the partial loop

GUESS_DECK = """lock start: loop without supply and divider
vsupply vdd 0 {vdd}
cload_p outp 0 100f
.subckt pll_open vdd vss outp outn
xvco vreg vss vctrl b0 b1 b2 b3 vb_vco tankp tankn vco
xoutbuf vdd33 vss tankp tankn outp outn vb_cml outbuf
xdivbuf vdd33 vss tankp tankn ckp ckn vb_cml divbuf
xpfd vdd vss ref fb up upb dn dnb pfd
cw_ckp ckp vss 8f
.ends pll_open
xtop vdd 0 outp outn pll_open
vpin_fb xtop.fb 0 0.000000
.control
set filetype=ascii
op
write state.raw
.endc
.end
"""

DETECTOR_STATE = {"xtop.xpfd.a": 0.6, "xtop.up": 1.2, "xtop.fb": 0.0, "xtop.ckp": 0.0, "vdd": 1.2}


def write_state(folder, state):
    """An ASCII raw file of one point with the given node voltages."""
    folder.mkdir(parents=True, exist_ok=True)
    names = "".join(f"\t{k}\tv({node})\tvoltage\n" for k, node in enumerate(state))
    values = "".join(f"\t{value}\n" for value in state.values())
    (folder / "state.raw").write_text(f"Title: test\nVariables:\n{names}Values:\n 0{values}")
    return folder


def test_the_detector_deck_leaves_out_the_oscillator_side():
    text = lock.detector_deck(GUESS_DECK)
    for name in ("xvco", "xoutbuf", "xdivbuf"):
        assert f"\n{name} " not in text
    assert "\nxpfd vdd vss ref fb up upb dn dnb pfd\n" in text and "\ncw_ckp ckp vss 8f\n" in text
    held = text.index("vheld_0 xtop.ckp 0 0\nvheld_1 xtop.ckn 0 0\nvheld_2 outp 0 0\nvheld_3 outn 0 0\n")
    assert held < text.index(".control")


def test_the_detector_deck_needs_the_whole_oscillator_side_and_a_control_section():
    with pytest.raises(spice.BenchError):
        lock.detector_deck(GUESS_DECK.replace("xdivbuf vdd33", "xbuffer vdd33"))
    with pytest.raises(spice.BenchError):
        lock.detector_deck(GUESS_DECK.replace(".control\n", "").replace(".endc\n", ""))


def test_detector_hints_leave_out_driven_nodes():
    text = lock.detector_hints(GUESS_DECK, DETECTOR_STATE)
    hints = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert hints == [".nodeset v(xtop.xpfd.a)=0.600000 v(xtop.up)=1.200000"]
    assert text.index(".nodeset") < text.index(".control")
    assert text.replace(hints[0] + "\n", "") == GUESS_DECK
    with pytest.raises(spice.BenchError):
        lock.detector_hints(GUESS_DECK, {"xtop.fb": 0.0, "vdd": 1.2})


def guess_runs(monkeypatch, tmp_path, fails):
    """Corner.run of the base class recording (name, text); fails(name, text) says which raise."""
    runs = []

    def run(self, name, text, timeout=1800):
        runs.append((name, text))
        if fails(name, text):
            raise spice.BenchError("ngspice exited 1")
        return write_state(tmp_path / f"{name}_{len(runs)}", DETECTOR_STATE)

    monkeypatch.setattr(spice.Corner, "run", run)
    return runs


def test_the_guess_starts_from_the_detector_side(monkeypatch, tmp_path):
    runs = guess_runs(monkeypatch, tmp_path, lambda name, text: False)
    lock.first_guess(object.__new__(spice.Corner), GUESS_DECK, "n31")
    assert [name for name, _ in runs] == ["lock_start_detector_n31", "lock_start_loop_guess_n31_detector"]
    assert "\nxvco " not in runs[0][1]
    assert runs[1][1] == lock.detector_hints(GUESS_DECK, DETECTOR_STATE)


def test_a_failed_hinted_guess_is_tried_plain_then_shunted(monkeypatch, tmp_path):
    runs = guess_runs(monkeypatch, tmp_path, lambda name, text: "detector_n" not in name and "rshunt" not in text)
    lock.first_guess(object.__new__(spice.Corner), GUESS_DECK, "n31")
    names = [name for name, _ in runs]
    assert names == ["lock_start_detector_n31"] + [f"lock_start_loop_guess_n31_{label}"
                                                  for label in ("detector", "plain", "shunted")]
    assert ".nodeset" in runs[1][1] and runs[2][1] == GUESS_DECK
    assert runs[3][1].index("\n.option rshunt=1e+09\n") < runs[3][1].index(".control")
    assert runs[3][1].replace(".option rshunt=1e+09\n", "") == GUESS_DECK


def test_a_failed_detector_run_leaves_the_plain_guess(monkeypatch, tmp_path):
    runs = guess_runs(monkeypatch, tmp_path, lambda name, text: "detector_n" in name)
    lock.first_guess(object.__new__(spice.Corner), GUESS_DECK, "n30")
    assert runs[1:] == [("lock_start_loop_guess_n30_plain", GUESS_DECK)]


def test_a_guess_that_fails_every_way_fails(monkeypatch, tmp_path):
    runs = guess_runs(monkeypatch, tmp_path, lambda name, text: True)
    corner = object.__new__(spice.Corner)
    with pytest.raises(spice.BenchError):
        lock.first_guess(corner, GUESS_DECK, "n31")
    assert len(runs) == 3
    # a deck with no control section can't take the shunt: that fails
    with pytest.raises(spice.BenchError):
        lock.first_guess(corner, "title\nop\n.end\n", "n31")


def test_model_frequency_settling_of_a_resistor_loop():
    # C1 so large that Z is R1 alone: vctrl rises as 1 - exp(-t / tau), tau = N / (Icp KVCO R1),
    # and enters 10% of its step at tau ln 10 (108.5 ns and 250 ns here)
    from model import loop
    icp, kvco, r1 = 193e-6, 296e6, 5e3
    filt = loop.Filter(r1=r1, c1=1e-3, c2=0.0, r3=0.0, c3=0.0)
    step, settle = lock.model_frequency_settling(icp, kvco, filt)
    assert step == pytest.approx(lock.FREQ_STEP * lock.F_REF * lock.N_DIV / kvco, rel=1e-9)
    tau = lock.N_DIV / (icp * kvco * r1)
    assert settle == pytest.approx(tau * np.log(10), abs=2 * lock.MODEL_SETTLE_STEP)
    # twice the pump current settles in half the time
    _, faster = lock.model_frequency_settling(2 * icp, kvco, filt)
    assert faster == pytest.approx(settle / 2, abs=2 * lock.MODEL_SETTLE_STEP)


def test_model_frequency_settling_refuses_a_loop_that_has_not_settled():
    from model import loop
    filt = loop.Filter(r1=1.0, c1=1e-3, c2=0.0, r3=0.0, c3=0.0)
    with pytest.raises(ValueError, match="not its settled"):
        lock.model_frequency_settling(193e-6, 296e6, filt)
    with pytest.raises(ValueError):
        lock.model_frequency_settling(193e-6, 0.0, loop.FIRST_CUT)
