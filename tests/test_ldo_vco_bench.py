import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import ldo_vco as bench  # noqa: E402
import spice  # noqa: E402

CARRIER = 9.92e9
STEP = 2e-12
VSAT = f"@{bench.PASS}[vsat]"


def runs(delay_out=0.5e-12, delay_tank=0.4e-12, ripple_in=25e-3, ripple_vreg=1.25e-3, bend=0.0):
    """Waveforms of a ripple run and a quiet run on one grid: the ripple run's output edges
    come late by delay_out * sin(2 pi 10 MHz t), its tank edges by delay_tank *
    sin(...); both runs share a slow frequency drift, as a settling oscillator has, and the
    ripple run's frequency alone drifts linearly, its edges `bend` late at the window's
    ends against its middle."""
    t = np.arange(0.0, bench.STOP + STEP / 2, STEP)
    tone = np.sin(2 * np.pi * bench.RIPPLE_HZ * t)
    drift = 2e-21 * (t * 1e9) ** 2
    middle = bench.START + 0.5 / bench.RIPPLE_HZ
    settling = bend * ((t - middle) * 2 * bench.RIPPLE_HZ) ** 2

    def wave(delay, ripple):
        drift_run = drift + ripple * settling
        out = np.sin(2 * np.pi * CARRIER * (t - drift_run - delay * tone))
        tank = np.sin(2 * np.pi * CARRIER * (t - drift_run - delay_tank * tone * ripple))
        return {
            "time": t,
            "v(outp)": 3.0 + 0.25 * out, "v(outn)": 3.0 - 0.25 * out,
            "v(tankp)": 2.5 + 0.8 * tank, "v(tankn)": 2.5 - 0.8 * tank,
            "v(vdd33)": 3.3 + ripple * ripple_in * tone,
            "v(vreg)": 2.5 + ripple * ripple_vreg * tone + 2e-3 * np.sin(4 * np.pi * CARRIER * t),
            "v(vb_vco)": 0.966 + ripple * 0.1e-3 * tone,
            VSAT: 0.45 + ripple * 0.02 * tone,
        }

    return wave(delay_out, 1.0), wave(0.0, 0.0)


# figures from known waveforms

def test_known_delay_and_ripple_give_their_figures():
    ripple, quiet = runs()
    figures = bench.measure(ripple, quiet)
    assert figures["dj_pp_ps"] == pytest.approx(1.0, rel=0.03)
    assert figures["dj_tank_pp_ps"] == pytest.approx(0.8, rel=0.03)
    assert figures["psrr_10mhz_db"] == pytest.approx(20 * np.log10(25 / 1.25), abs=0.1)
    assert figures["ripple_in_mv_pp"] == pytest.approx(50.0, rel=0.01)
    assert figures["vreg_ripple_mv_pp"] == pytest.approx(2.5, rel=0.01)
    assert figures["vb_vco_ripple_mv_pp"] == pytest.approx(0.2, rel=0.01)
    assert figures["ldo_headroom_mv"] == pytest.approx(430.0, abs=0.1)
    # the trough takes the carrier's 2 mV on vreg too
    assert figures["ldo_vsd_trough_mv"] == pytest.approx(800.0 - 23.75 - 2.0, abs=0.1)
    assert figures["vdd33_v"] == pytest.approx(3.3)
    assert figures["freq_ghz"] == pytest.approx(CARRIER / 1e9, rel=1e-4)


def test_a_drifting_frequency_of_the_ripple_run_is_removed():
    figures = bench.measure(*runs(bend=0.5e-12))
    assert figures["dj_pp_ps"] == pytest.approx(1.0, rel=0.03)
    assert figures["dj_tank_pp_ps"] == pytest.approx(0.8, rel=0.03)
    assert figures["dj_line_pp_ps"] > 1.1


def test_twice_the_delay_reads_twice_the_jitter():
    one = bench.measure(*runs(delay_out=0.3e-12))["dj_pp_ps"]
    two = bench.measure(*runs(delay_out=0.6e-12))["dj_pp_ps"]
    assert one == pytest.approx(0.6, rel=0.03)
    assert two == pytest.approx(1.2, rel=0.03)


def test_rejection_falls_as_the_output_ripple_grows():
    low = bench.measure(*runs(ripple_vreg=0.5e-3))["psrr_10mhz_db"]
    high = bench.measure(*runs(ripple_vreg=5e-3))["psrr_10mhz_db"]
    assert low == pytest.approx(20 * np.log10(25 / 0.5), abs=0.1)
    assert high == pytest.approx(20 * np.log10(25 / 5), abs=0.1)


def test_a_missing_vector_fails():
    ripple, quiet = runs()
    del ripple[VSAT]
    with pytest.raises(spice.BenchError):
        bench.measure(ripple, quiet)
    ripple, quiet = runs()
    del quiet["v(outn)"]
    with pytest.raises(spice.BenchError):
        bench.measure(ripple, quiet)


def test_a_stopped_output_fails():
    ripple, quiet = runs()
    ripple["v(outp)"] = np.full_like(ripple["time"], 3.0)
    ripple["v(outn)"] = np.full_like(ripple["time"], 2.9)
    with pytest.raises(ValueError):
        bench.measure(ripple, quiet)


# the source

def sine_cards(text):
    """(dc, amplitude, frequency, delay, phase) of each sin() source."""
    cards = []
    for match in re.finditer(r"sin\(([^)]*)\)", text):
        words = [float(w) for w in match.group(1).split()]
        words += [0.0] * (6 - len(words))
        cards.append((words[0], words[1], words[2], words[3], words[5]))
    return cards


def source_wave(text, t):
    """The source's open-circuit voltage at t, by ngspice's sin() definition."""
    total = np.zeros_like(t)
    for dc, amplitude, frequency, delay, phase in sine_cards(text):
        later = t >= delay
        total += dc + np.where(later, amplitude * np.sin(2 * np.pi * frequency * (t - delay) + np.radians(phase)), 0.0)
    return total


def test_source_carries_50_mv_pp_at_10_mhz_and_makes_up_the_drop():
    text = bench.source(3.3, 12e-3, 50e-3)
    t = np.arange(0.0, bench.STOP, 1e-11)
    wave = source_wave(text, t)
    level = 3.3 + bench.SOURCE_OHM * 12e-3
    assert np.ptp(wave) == pytest.approx(50e-3, rel=1e-3)
    assert np.mean(wave[t < 100e-9]) == pytest.approx(level, abs=1e-5)
    # rising from its zero crossing at t = 0, where the presettled state left it
    assert wave[0] == pytest.approx(level)
    assert wave[np.searchsorted(t, 25e-9)] == pytest.approx(level + 25e-3, abs=1e-5)
    assert "rsource33 source33 vdd33" in text


def test_soft_source_starts_with_half_a_cycle_at_half_the_amplitude():
    text = bench.source(3.3, 12e-3, 50e-3, soft=True)
    t = np.arange(0.0, 500e-9, 1e-11)
    wave = source_wave(text, t)
    level = 3.3 + bench.SOURCE_OHM * 12e-3
    half = 0.5 / bench.RIPPLE_HZ
    assert np.ptp(wave[t < half]) == pytest.approx(12.5e-3, rel=1e-2)
    full = t >= half
    assert np.ptp(wave[full]) == pytest.approx(50e-3, rel=1e-3)
    # the running integral swings about zero from the first half cycle on
    integral = np.cumsum(wave - level) * 1e-11
    assert abs(np.mean(integral[full])) < 0.01 * np.ptp(integral[full])
    hard = np.cumsum(source_wave(bench.source(3.3, 12e-3, 50e-3), t) - level) * 1e-11
    assert abs(np.mean(hard[full])) > 0.4 * np.ptp(hard[full])


def test_quiet_source_is_flat():
    for soft in (False, True):
        text = bench.source(3.3, 12e-3, 0.0, soft=soft)
        wave = source_wave(text, np.arange(0.0, bench.STOP, 1e-11))
        assert np.ptp(wave) == 0.0


# the held operating point

def test_held_nodes_are_the_supply_blocks_less_the_refused():
    state = {"vbg": 1.2, "vreg": 2.5, "xbias.e1": 0.1, "xbias.c": 1.6, "xldo.g": 2.1, "tankp": 2.5,
             "xvco.xcore.basep": 1.3, "vdd33": 3.3}
    text = bench.held(state, {"xbias.e1"})
    held = set(re.findall(r"v\(([^)]+)\)=", text))
    assert held == {"vbg", "vreg", "xbias.c", "xldo.g"}
    assert all(line.startswith(".ic ") for line in text.splitlines())


def test_held_refuses_a_state_without_vbg():
    with pytest.raises(spice.BenchError):
        bench.held({"vreg": 2.5, "xldo.g": 2.1}, set())


# the load deck's currents

def test_loads_are_read_as_currents_drawn(tmp_path):
    path = tmp_path / "loads.txt"
    path.write_text("vreg -5.9e-03\nvb_cml 1.0e-06\nvb_vco -2.0e-06\nvdd33 -6.3e-03\n")
    drawn = bench.read_loads(path)
    assert drawn["vreg"] == pytest.approx(5.9e-3)
    assert drawn["vb_cml"] == pytest.approx(-1.0e-6)
    assert drawn["vdd33"] == pytest.approx(6.3e-3)


@pytest.mark.parametrize("text", ["", "vreg -5.9e-03\nvb_cml 1e-6\nvb_vco 2e-6\n",
                                  "vreg -5.9e-03\nvb_cml 1e-6\nvb_vco 2e-6\nvdd33 nan\n",
                                  "vreg -5.9e-03 extra\nvb_cml 1e-6\nvb_vco 2e-6\nvdd33 1e-3\n",
                                  "vreg x\nvb_cml 1e-6\nvb_vco 2e-6\nvdd33 1e-3\n"])
def test_garbled_loads_fail(tmp_path, text):
    path = tmp_path / "loads.txt"
    path.write_text(text)
    with pytest.raises(spice.BenchError):
        bench.read_loads(path)


def test_missing_loads_fail(tmp_path):
    with pytest.raises(spice.BenchError):
        bench.read_loads(tmp_path / "loads.txt")


# regulator figures from the regulator deck's files

def write_wave(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]))


def regulator_files(folder, noise=70e-9):
    frequency = np.logspace(4, 8, 81)
    write_wave(folder / "noise.txt", {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, noise)})


def test_regulator_noise_of_a_known_spectrum(tmp_path):
    regulator_files(tmp_path)
    figures = bench.regulator_figures(tmp_path)
    assert figures["vreg_noise_1mhz_nv"] == pytest.approx(70.0, rel=1e-6)
    assert figures["vreg_noise_uv_rms"] == pytest.approx(70e-9 * np.sqrt(1e8 - 1e4) * 1e6, rel=1e-3)
    regulator_files(tmp_path, noise=140e-9)
    assert bench.regulator_figures(tmp_path)["vreg_noise_1mhz_nv"] == pytest.approx(140.0, rel=1e-6)


def test_regulator_noise_fails_without_its_file(tmp_path):
    with pytest.raises(spice.BenchError):
        bench.regulator_figures(tmp_path)
    write_wave(tmp_path / "noise.txt", {"frequency": np.logspace(4, 8, 81)})
    with pytest.raises(spice.BenchError):
        bench.regulator_figures(tmp_path)
