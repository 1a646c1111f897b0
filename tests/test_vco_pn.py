import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spice  # noqa: E402
import vco_pn  # noqa: E402
from measure import isf  # noqa: E402


def printout(path, devices, total=None):
    """A .noise printout as ngspice's print all writes it, densities in V/rtHz."""
    lines = ["frequency = 1.000000e+06", "inoise_spectrum = 1.0e-09"]
    for name, value in devices.items():
        lines.append(f"onoise_{name} = {value:.6e}")
        lines.append(f"onoise_{name}_thermal = {value:.6e}")
    if total is None:
        total = np.sqrt(sum(v ** 2 for v in devices.values()))
    lines.append(f"onoise_spectrum = {total:.6e}")
    path.write_text("\n".join(lines) + "\n")


# reading .noise printouts

def test_read_noise_keeps_device_totals_only(tmp_path):
    devices = {"r.xcoil.rp": 3e-12, "q.xcore.xq1.qnpn13g2": 4e-12}
    printout(tmp_path / "n.txt", devices)
    assert vco_pn.read_noise(tmp_path / "n.txt") == pytest.approx(devices)


def test_read_noise_fails_when_devices_miss_the_total(tmp_path):
    printout(tmp_path / "n.txt", {"r.xcoil.rp": 3e-12}, total=6e-12)
    with pytest.raises(spice.BenchError):
        vco_pn.read_noise(tmp_path / "n.txt")


def test_read_noise_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(spice.BenchError):
        vco_pn.read_noise(tmp_path / "none.txt")
    (tmp_path / "g.txt").write_text("onoise_r.xcoil.rp = 3e-1x\nonoise_spectrum = 3e-12\n")
    with pytest.raises(spice.BenchError):
        vco_pn.read_noise(tmp_path / "g.txt")
    (tmp_path / "h.txt").write_text("onoise_r.xcoil.rp = 3e-12\n")
    with pytest.raises(spice.BenchError):
        vco_pn.read_noise(tmp_path / "h.txt")


@pytest.mark.parametrize("device, source", [
    ("r.xcoil.rp", "coil"), ("q.xcore.xq2.qnpn13g2", "core"), ("r.xcore.xq1.rsub", "core"),
    ("n.xcore.xrb1.nr1", "base"), ("q.xcore.xqt1.qnpn13g2", "tail"), ("n.xcore.xrfilter.nr1", "tail"),
    ("n.xvaractor.xslice2.xrgp.nr1", "varactor"), ("n.xbank.xsw1.nsg13_hv_nmos", "bank"),
    ("q.xclockp.qnpn13g2", "loads"), ("n.xldo.xm1.nsg13_hv_nmos", "regulator"),
    ("q.xbandgap.xq1.qnpn13g2", "bandgap"), ("n.xbias.xr.nr1", "bias"), ("n.xrfilter.nr1", "control")])
def test_each_device_goes_to_its_block(device, source):
    assert vco_pn.source_of(device) == source


def test_a_device_of_no_block_fails():
    with pytest.raises(spice.BenchError):
        vco_pn.source_of("r.xstray.r1")


# kicks

def test_kick_source_carries_the_charge_into_tankp():
    centres, charges = vco_pn.kick_times(1 / 9.92e9)
    card = vco_pn.kick_source(centres[:2], charges[:2], 1.0)
    words = card.split("pwl(")[0].split()
    # ngspice drives an I source's current from its first node to its second
    assert words[1:3] == ["tankn", "tankp"]
    values = np.array(card.split("pwl(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    charge = np.trapezoid(values[:, 1], values[:, 0])
    assert charge == pytest.approx(charges[0] + charges[1], rel=1e-3)
    assert charges[1] == pytest.approx(charges[0] / 2)


def test_kicks_spread_over_the_cycle_on_the_grid():
    period = 1 / 9.92e9
    centres, _ = vco_pn.kick_times(period)
    assert np.allclose(centres / vco_pn.STEP, np.round(centres / vco_pn.STEP))
    fraction = np.sort(((centres - vco_pn.KICK_START) / period) % 1.0)
    assert np.max(np.diff(fraction)) < 2.5 / vco_pn.PHASES


def test_a_reference_deck_kick_is_zero():
    centres, charges = vco_pn.kick_times(1 / 9.92e9)
    values = np.array(vco_pn.kick_source(centres, charges, 0.0).split("pwl(")[1].rstrip(")").split(), dtype=float)
    assert np.all(values[1::2] == 0)


# combination

def sources(carrier=1e-24, baseband=0.0):
    return ({source: np.full(16, carrier) for source in vco_pn.SOURCES},
            {source: np.full(3, baseband) for source in vco_pn.SOURCES})


def test_combine_gives_hajimiri_for_a_known_gamma_and_noise():
    phases = 2 * np.pi * np.arange(16) / 16
    q_max = 2e-13
    carrier, baseband = sources(1e-22)
    linear = vco_pn.combine(np.cos(phases) / q_max, carrier, {}, np.array([1e6]))
    expected = isf.hajimiri(np.sqrt(0.5), 1e-22, q_max, 1e6)
    assert linear["coil"] == pytest.approx([expected], rel=1e-9)


def test_combine_adds_the_baseband_fm_noise():
    carrier, baseband = sources(0.0, 1.0)
    linear = vco_pn.combine(np.ones(16), carrier, baseband, np.array([1e5, 1e6, 1e7]))
    assert linear["regulator"] == pytest.approx([5e-11, 5e-13, 5e-15])


def test_combine_fails_on_a_missing_or_unknown_source():
    carrier, baseband = sources()
    del carrier["coil"], baseband["coil"]
    with pytest.raises(spice.BenchError):
        vco_pn.combine(np.ones(16), carrier, baseband, np.array([1e6]))
    carrier, baseband = sources()
    carrier["stray"] = np.ones(16)
    with pytest.raises(spice.BenchError):
        vco_pn.combine(np.ones(16), carrier, baseband, np.array([1e6]))


# transfer magnitudes printed by ngspice

def test_read_magnitude_takes_either_print_layout(tmp_path):
    (tmp_path / "a.txt").write_text("vm(frequency) = 1.250000e+08\n")
    (tmp_path / "b.txt").write_text("Index   frequency       vm(frequency)\n---\n0\t1.000000e+06\t3.5e+07\n")
    assert vco_pn.read_magnitude(tmp_path / "a.txt") == pytest.approx(1.25e8)
    assert vco_pn.read_magnitude(tmp_path / "b.txt") == pytest.approx(3.5e7)


def test_read_magnitude_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(spice.BenchError):
        vco_pn.read_magnitude(tmp_path / "none.txt")
    (tmp_path / "g.txt").write_text("vm(frequency) = nan\n")
    with pytest.raises(spice.BenchError):
        vco_pn.read_magnitude(tmp_path / "g.txt")
    (tmp_path / "e.txt").write_text("Error: no such vector\n")
    with pytest.raises(spice.BenchError):
        vco_pn.read_magnitude(tmp_path / "e.txt")
