import dataclasses
import pathlib
import sys

import numpy as np
import pytest
from scipy.integrate import solve_ivp, trapezoid
from scipy.optimize import brentq

# the project root ahead of benches/, whose model.py would shadow the package
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model.edge import EdgeLoop, _Network, acceptable_bands, settled_at, vco_frequency  # noqa: E402
from model.fit import CornerFit, from_cases  # noqa: E402


def ideal(**changes):
    """The typical first fit with a perfect pump: no mismatch, no leakage."""
    fit = from_cases("typ")
    return dataclasses.replace(fit, **{"cp_mismatch": 0.0, "cp_leak_a": 0.0, **changes})


def locked_vctrl(fit, band, n):
    return brentq(lambda v: vco_frequency(fit, band, v) - n * fit.f_ref_hz, 0.0, 1.2)


def test_table_interpolation():
    fit = from_cases("typ")
    row = fit.freq_hz[4]
    assert vco_frequency(fit, 4, 0.6) == pytest.approx(row[3], rel=1e-12)
    assert vco_frequency(fit, 4, 0.65) == pytest.approx(0.5 * (row[3] + row[4]), rel=1e-12)
    assert vco_frequency(fit, 4, 1.0) == pytest.approx(row[6] + (row[6] - row[5]), rel=1e-12)
    assert vco_frequency(fit, 4, 0.2) == pytest.approx(row[0] - (row[1] - row[0]), rel=1e-12)


def test_constant_vctrl_gives_edges_n_over_f_apart():
    fit = ideal()
    n, band, vctrl = 31, 6, 0.55
    loop = EdgeLoop(fit, n, band, vctrl, cp_en=False)
    loop.run_until(0.5e-6)
    period = n / vco_frequency(fit, band, vctrl)
    gaps = np.diff(loop.fb_edges)
    assert loop.vctrl == pytest.approx(vctrl, abs=1e-12)
    assert np.max(np.abs(gaps - period)) < 1e-15
    assert loop.fb_edges[0] == pytest.approx(period, abs=1e-15)
    # fb_div4 toggles every second feedback edge
    toggles = [e.time for e in loop.events if e.kind == "fb_div4"]
    assert np.diff(toggles) == pytest.approx(2 * period, abs=1e-14)


def test_exact_count():
    fit = ideal()
    loop = EdgeLoop(fit, 30, 3, 0.6, cp_en=False)
    assert loop.exact_count() == pytest.approx(512 * fit.freq_hz[3][3] / (30 * 320e6))


def test_filter_matches_a_numerical_solution():
    fit = ideal()
    f = fit.filter
    c3 = f["c3"] + f["cvar"]
    network = _Network(f, None)
    x0, u, t = (0.2, 0.7, 0.5), 150e-6, 40e-9

    def rates(_, x):
        i1 = (x[1] - x[0]) / f["r1"]
        i3 = (x[1] - x[2]) / f["r3"]
        return [i1 / f["c1"], (u - i1 - i3) / f["c2"], i3 / c3]

    exact = solve_ivp(rates, (0, t), x0, method="Radau", rtol=1e-11, atol=1e-14, dense_output=True)
    x, area = network.step(x0, u, t)
    assert x == pytest.approx(exact.y[:, -1], abs=1e-9)
    times = np.linspace(0, t, 4001)
    assert area == pytest.approx(trapezoid(exact.sol(times)[2], times), rel=1e-6)


@pytest.mark.parametrize("start", [100e-12, -100e-12])
def test_phase_step_decays(start):
    fit = ideal()
    n, band = 30, 9
    loop = EdgeLoop(fit, n, band, locked_vctrl(fit, band, n), phase0_s=start)
    loop.run_until(3e-6)
    errors = loop.phase_errors()
    assert errors[0][1] == pytest.approx(start, abs=1e-15)
    assert max(abs(e) for _, e in errors[-50:]) < 1e-12


def test_mismatch_leaves_a_static_offset():
    fit = ideal(cp_mismatch=0.02)
    n, band = 30, 9
    loop = EdgeLoop(fit, n, band, locked_vctrl(fit, band, n))
    loop.run_until(3e-6)
    offset = np.mean([e for _, e in loop.phase_errors()[-50:]])
    # up stronger by 2%: fb must lead so the net charge is zero over the reset pulse
    assert offset == pytest.approx(-0.02 * fit.pfd_reset_s, rel=0.1)


def test_swapped_pump_sign_diverges():
    fit = ideal()
    n, band = 30, 9
    loop = EdgeLoop(fit, n, band, locked_vctrl(fit, band, n), phase0_s=100e-12, pump_sign=-1.0)
    loop.run_until(3e-6)
    assert max(abs(e) for _, e in loop.phase_errors()[-50:]) > 500e-12


def test_reset_pulse_at_zero_error():
    fit = ideal()
    n, band = 31, 5
    loop = EdgeLoop(fit, n, band, locked_vctrl(fit, band, n))
    loop.run_until(1e-6)
    widths = [end - begin for begin, end in loop.up_pulses[-20:] + loop.dn_pulses[-20:]]
    assert widths == pytest.approx([fit.pfd_reset_s] * 40, abs=0.5e-12)


@pytest.mark.parametrize("start, flagged", [(1e-9, 1), (-1e-9, 1), (100e-12, 0), (-100e-12, 0)])
def test_pherr_threshold(start, flagged):
    fit = ideal()
    n, band = 30, 9
    loop = EdgeLoop(fit, n, band, locked_vctrl(fit, band, n), phase0_s=start, cp_en=False)
    loop.run_until(100e-9)
    assert loop.pherr == flagged


def test_band_change_settles():
    fit = ideal()
    loop = EdgeLoop(fit, 30, 8, 0.6, cp_en=False, hold=True)
    loop.run_until(50e-9)
    loop.drive(band=4)
    start = loop.frequency()
    loop.run_until(50e-9 + 0.9 * fit.band_settle_s)
    early = loop.frequency() - vco_frequency(fit, 4, 0.6)
    loop.run_until(50e-9 + fit.band_settle_s)
    late = loop.frequency() - vco_frequency(fit, 4, 0.6)
    # the vco bench's settling: within 2 MHz of the new band
    assert start == pytest.approx(vco_frequency(fit, 8, 0.6), rel=1e-9)
    assert 2e6 < abs(early) < 4e6
    assert abs(late) == pytest.approx(2e6, rel=1e-3)


def test_supply_start_delays_the_vco():
    fit = ideal()
    loop = EdgeLoop(fit, 30, 8, 0.6, cp_en=False, hold=True, powered=False)
    loop.drive(supply=True)
    loop.run_until(0.9 * fit.supply_start_s)
    assert not loop.fb_edges
    loop.run_until(fit.supply_start_s + 100e-9)
    assert loop.fb_edges


def test_park_holds_vcp():
    fit = ideal()
    loop = EdgeLoop(fit, 30, 8, 0.0, cp_en=False, hold=True)
    loop.run_until(5e-6)
    assert loop.vctrl == pytest.approx(0.6, abs=1e-3)


def test_garbled_fit_or_input_fails():
    fit = from_cases("typ")
    with pytest.raises(ValueError):
        CornerFit(**{**fit.__dict__, "freq_hz": fit.freq_hz[:15]})
    with pytest.raises(ValueError):
        EdgeLoop(fit, 30, 16, 0.6)
    with pytest.raises(ValueError):
        EdgeLoop(fit, 40, 3, 0.6)
    loop = EdgeLoop(fit, 30, 3, 0.6)
    with pytest.raises(ValueError):
        loop.drive(count=4)
    with pytest.raises(ValueError):
        loop.drive(speed=1)


def test_acceptable_bands():
    fit = from_cases("typ")
    points = [vco_frequency(fit, b, 0.6) for b in range(16)]
    assert acceptable_bands(fit, 0.5 * (points[6] + points[7])) == {6, 7}
    assert acceptable_bands(fit, points[6] - 1e6) == {6, 7}
    assert acceptable_bands(fit, points[6] + 1e6) == {5, 6}
    assert acceptable_bands(fit, points[0] + 50e6) == {0}
    assert acceptable_bands(fit, points[15] - 50e6) == {15}


@pytest.mark.parametrize("errors, expected", [
    ([(1e-6, 30e-12), (2e-6, -40e-12), (3e-6, 5e-12)], 2e-6),
    ([(1e-6, -40e-12), (2e-6, 30e-12), (3e-6, 5e-12)], 2e-6),
    ([(1e-6, 5e-12), (2e-6, -26e-12), (3e-6, 24e-12)], 2e-6),
    ([(1e-6, 5e-12), (2e-6, -5e-12)], 0.0),
])
def test_settled_at(errors, expected):
    assert settled_at(errors, 25e-12) == expected


def test_settled_at_needs_errors():
    with pytest.raises(ValueError):
        settled_at([], 25e-12)
    with pytest.raises(ValueError):
        settled_at([(1e-6, float("nan"))], 25e-12)
