import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import loop, noise  # noqa: E402

FIRST_ORDER = loop.Filter(r1=2e3, c1=1.0, c2=0.0, r3=0.0, c3=0.0)


# integration

def test_flat_spectrum_integrates_to_height_times_width():
    f = noise.grid()
    s = np.full(f.size, 3e-30)
    assert noise.integrate(f, s) == pytest.approx(3e-30 * (100e6 - 10e3), rel=1e-12)
    assert noise.rms(f, s) == pytest.approx(np.sqrt(3e-30 * (100e6 - 10e3)), rel=1e-12)


def test_band_edges_cut_a_wider_grid():
    f = np.linspace(0.0, 1e9, 1001)
    s = np.full(f.size, 2.0)
    assert noise.integrate(f, s, 1e6, 3e6) == pytest.approx(4e6)


def test_one_over_f_squared_integrates_to_its_closed_form():
    f = noise.grid(per_decade=400)
    s = 1e-12 / f ** 2
    assert noise.integrate(f, s) == pytest.approx(1e-12 * (1 / 10e3 - 1 / 100e6), rel=1e-4)


@pytest.mark.parametrize("f, s", [
    (np.array([1e3, 1e9]), np.array([1.0, np.nan])),
    (np.array([1e9, 1e3]), np.array([1.0, 1.0])),
    (np.array([1e3, 1e9]), np.array([1.0, -1.0])),
    (np.array([1e3, 1e6]), np.array([1.0, 1.0])),
    (np.array([1e3]), np.array([1.0])),
    (np.array([1e3, 1e9, 1e10]), np.array([1.0, 1.0])),
])
def test_integration_refuses_garbled_input(f, s):
    with pytest.raises(ValueError):
        noise.integrate(f, s)


def test_budget_adds_uncorrelated_sources_in_power():
    f = noise.grid()
    width = 100e6 - 10e3
    total, shares = noise.budget(f, {"a": np.full(f.size, 9e-30 / width), "b": np.full(f.size, 16e-30 / width)})
    assert shares["a"] == pytest.approx(3e-15)
    assert shares["b"] == pytest.approx(4e-15)
    assert total == pytest.approx(5e-15)
    with pytest.raises(ValueError):
        noise.budget(f, {})


# sources

def test_resistor_noise_at_room_temperature():
    # 1 kohm at 27 C: 4.07 nV/rtHz
    assert np.sqrt(noise.resistor_density(1e3, 27.0)) == pytest.approx(4.070e-9, rel=1e-3)
    assert noise.resistor_density(2e3, 27.0) == pytest.approx(2 * noise.resistor_density(1e3, 27.0))
    with pytest.raises(ValueError):
        noise.resistor_density(-1.0, 27.0)


def test_sampled_node_noise_folds_into_half_the_reference():
    # white node noise up to 10 GHz sampled at 320 MHz: the timing variance below 160 MHz is
    # the node's whole variance over the slope squared
    f_node = np.logspace(3, 10, 701)
    s0 = 1e-16
    node = np.full(f_node.size, s0)
    slope = 2e10
    f = np.linspace(1e3, 160e6, 20001)
    timing = noise.sampled_edge_density(f_node, node, slope, 320e6, f)
    variance = noise.integrate(f, timing, 1e3, 160e6)
    assert variance == pytest.approx(s0 * (1e10 - 1e3) / slope ** 2, rel=1e-4)
    assert noise.sampled_edge_density(f_node, node, -slope, 320e6, f)[0] == pytest.approx(timing[0])
    with pytest.raises(ValueError):
        noise.sampled_edge_density(f_node[:300], node[:300], slope, 320e6, f)


def test_phase_noise_interpolates_in_log_frequency_and_keeps_its_end_slopes():
    offsets = [1e5, 1e6, 1e7]
    l_dbc = [-80.0, -105.0, -125.0]
    got = noise.phase_noise_density(offsets, l_dbc, [1e5, 1e6, np.sqrt(1e6 * 1e7), 1e8, 1e4])
    assert got == pytest.approx([-80.0, -105.0, -115.0, -145.0, -55.0])


@pytest.mark.parametrize("offsets, l_dbc", [
    ([1e6, 1e5], [-100.0, -80.0]),
    ([1e5, 1e6], [-80.0, 10.0]),
    ([1e5, 1e6], [-80.0, np.nan]),
    ([0.0, 1e6], [-80.0, -100.0]),
    ([1e6], [-100.0]),
])
def test_phase_noise_refuses_garbled_input(offsets, l_dbc):
    with pytest.raises(ValueError):
        noise.phase_noise_density(offsets, l_dbc, [1e6])


def mna_series_source(filt, f, branch):
    """V(vctrl) per volt of a series source in R1 or R3, from modified nodal analysis with the
    source as its own branch (nodes vcp, middle of the branch, zero, vctrl)."""
    s = 2j * np.pi * f
    g1, g3 = 1 / filt.r1, 1 / filt.r3
    # unknowns: vcp, zero, vctrl, x (the node between source and resistor), source current
    y = np.zeros((5, 5), dtype=complex)
    b = np.zeros(5, dtype=complex)
    vcp, zero, vctrl, x, current = range(5)
    y[vcp, vcp] += s * filt.c2
    y[zero, zero] += s * filt.c1
    y[vctrl, vctrl] += s * filt.c_ctrl
    if branch == "r1":
        # vcp -- source -- x -- R1 -- zero ; R3 plain
        ends, far = (vcp, x), zero
        y[vcp, vcp] += g3
        y[vcp, vctrl] -= g3
        y[vctrl, vctrl] += g3
        y[vctrl, vcp] -= g3
        g = g1
    else:
        ends, far = (vcp, x), vctrl
        y[vcp, vcp] += g1
        y[vcp, zero] -= g1
        y[zero, zero] += g1
        y[zero, vcp] -= g1
        g = g3
    y[x, x] += g
    y[x, far] -= g
    y[far, far] += g
    y[far, x] -= g
    # source: v(x) - v(vcp) = 1
    y[ends[0], current] += 1
    y[ends[1], current] -= 1
    y[current, ends[1]] = 1
    y[current, ends[0]] = -1
    b[current] = 1
    return np.linalg.solve(y, b)[vctrl]


@pytest.mark.parametrize("branch", ["r1", "r3"])
@pytest.mark.parametrize("f", [1e4, 3e5, 2e6, 3e7, 1e9])
def test_filter_source_transfer_against_modified_nodal_analysis(branch, f):
    got = noise.filter_source_transfer(f, loop.FIRST_CUT, branch)[0]
    assert abs(got) == pytest.approx(abs(mna_series_source(loop.FIRST_CUT, f, branch)), rel=1e-9)


def test_filter_source_transfer_refuses_an_unknown_branch():
    with pytest.raises(ValueError):
        noise.filter_source_transfer(1e6, loop.FIRST_CUT, "r2")


# through the loop

def test_pump_noise_through_a_first_order_loop():
    # H = K / (s + K): the integral of |H|^2 over all f is K / 4 (K in rad/s)
    icp, kvco, n, f_ref = 100e-6, 300e6, 30, 320e6
    point = noise.Point(icp, kvco, n, FIRST_ORDER, f_ref, 9.6e9)
    k = icp * 2e3 * kvco / n
    f = noise.grid(1.0, 1e13, per_decade=100)
    density = point.pump(f, np.full(f.size, 1e-22))
    expected = 1e-22 / (icp * f_ref) ** 2 * k / 4
    assert noise.integrate(f, density, 1.0, 1e13) == pytest.approx(expected, rel=2e-3)


def test_vco_noise_is_high_passed_and_reference_noise_low_passed():
    point = noise.Point(200e-6, 250e6, 31, loop.FIRST_CUT, 320e6, 9.92e9)
    low, high = 1e3, 1e9
    h2, e2 = point.gains(np.array([low, high]))
    assert h2[0] == pytest.approx(1.0, rel=1e-3) and h2[1] < 1e-4
    assert e2[0] < 1e-4 and e2[1] == pytest.approx(1.0, rel=1e-3)
    # far above the bandwidth the VCO's own phase noise passes as it is
    l_dbc = -120.0
    got = point.vco(np.array([high]), np.array([l_dbc]))[0]
    assert got == pytest.approx(2 * 10 ** (l_dbc / 10) / (2 * np.pi * 9.92e9) ** 2, rel=1e-3)


def test_supply_noise_far_above_the_bandwidth_is_pushing_over_f():
    point = noise.Point(200e-6, 250e6, 31, loop.FIRST_CUT, 320e6, 9.92e9)
    f = np.array([1e9])
    got = point.supply(f, np.array([1e-16]), 50e6)[0]
    assert got == pytest.approx(1e-16 * (50e6 / (2 * np.pi * 1e9 * 9.92e9)) ** 2, rel=1e-3)


def test_point_refuses_nonsense_gain():
    with pytest.raises(ValueError):
        noise.Point(0.0, 250e6, 31, loop.FIRST_CUT, 320e6, 9.92e9)
    with pytest.raises(ValueError):
        noise.Point(200e-6, 250e6, 31, loop.FIRST_CUT, 320e6, np.nan)
