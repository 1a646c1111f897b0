import dataclasses
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import loop  # noqa: E402

SECOND = loop.Filter(r1=5e3, c1=100e-12, c2=0.0, r3=0.0, c3=0.0, cvar=0.0)


def second_order(icp, kvco, n, filt=SECOND):
    """Closed forms of the loop with R1 and C1 alone."""
    wn = np.sqrt(icp * kvco / (n * filt.c1))
    tau = filt.r1 * filt.c1
    zeta = tau * wn / 2
    wc = np.sqrt((wn ** 4 * tau ** 2 + np.sqrt(wn ** 8 * tau ** 4 + 4 * wn ** 4)) / 2)
    pm = np.degrees(np.arctan(wc * tau))
    a = 1 + 2 * zeta ** 2
    w3 = wn * np.sqrt(a + np.sqrt(a ** 2 + 1))
    return wc / (2 * np.pi), pm, w3 / (2 * np.pi)


def nodal_impedance(filt, f):
    """V(vctrl)/I(vcp) from the nodal matrix of vcp, the R1-C1 node and vctrl."""
    s = 2j * np.pi * f
    g1, g3 = 1 / filt.r1, 1 / filt.r3
    y = np.array([
        [g1 + s * filt.c2 + g3, -g1, -g3],
        [-g1, g1 + s * filt.c1, 0],
        [-g3, 0, g3 + s * filt.c_ctrl],
    ])
    return np.linalg.solve(y, np.array([1.0, 0.0, 0.0]))[2]


@pytest.mark.parametrize("icp, kvco, n", [(200e-6, 200e6, 31), (100e-6, 340e6, 30), (400e-6, 250e6, 30)])
def test_second_order_loop_matches_closed_form(icp, kvco, n):
    fc, pm, f3 = second_order(icp, kvco, n)
    assert loop.crossover(icp, kvco, n, SECOND) == pytest.approx(fc, rel=1e-6)
    assert loop.phase_margin(icp, kvco, n, SECOND) == pytest.approx(pm, abs=1e-4)
    assert loop.bandwidth(icp, kvco, n, SECOND) == pytest.approx(f3, rel=1e-6)


def test_doubling_icp_moves_the_crossover_as_the_closed_form():
    low, _, _ = second_order(100e-6, 250e6, 30)
    high, _, _ = second_order(200e-6, 250e6, 30)
    ratio = loop.crossover(200e-6, 250e6, 30, SECOND) / loop.crossover(100e-6, 250e6, 30, SECOND)
    assert ratio == pytest.approx(high / low, rel=1e-6)
    assert 1.8 < ratio < 2.0


def test_doubling_icp_nearly_doubles_the_first_cut_crossover():
    low = loop.crossover(100e-6, 250e6, 30, loop.FIRST_CUT)
    high = loop.crossover(200e-6, 250e6, 30, loop.FIRST_CUT)
    # above the R1C1 zero |G| falls at 20 dB/dec: crossover about Icp R1 KVCO / (2 pi N)
    assert high == pytest.approx(200e-6 * 5.2e3 * 250e6 / (2 * np.pi * 30), rel=0.1)
    assert 1.8 < high / low < 2.1


def test_g_is_icp_z_kvco_over_n_s():
    f = 1e6
    g = loop.open_loop(f, 200e-6, 300e6, 30, loop.FIRST_CUT)
    z = loop.FIRST_CUT.impedance(f)
    assert g == pytest.approx(200e-6 * z * 300e6 / (30 * 2j * np.pi * f))


@pytest.mark.parametrize("f", [1e3, 4e5, 2e6, 1e7, 1e8, 1e9])
def test_filter_impedance_against_nodal_solution(f):
    assert loop.FIRST_CUT.impedance(f) == pytest.approx(nodal_impedance(loop.FIRST_CUT, f), rel=1e-9)


def test_filter_impedance_at_dc_and_high_frequency():
    filt = loop.FIRST_CUT
    total = filt.c1 + filt.c2 + filt.c3 + filt.cvar
    s = 2j * np.pi * 10.0
    assert filt.impedance(10.0) * s * total == pytest.approx(1.0, rel=1e-4)
    s = 2j * np.pi * 1e11
    assert filt.impedance(1e11) * s ** 2 * filt.c2 * filt.r3 * filt.c_ctrl == pytest.approx(1.0, rel=1e-2)
    # between the zero and the poles the filter reads as R1
    assert abs(filt.impedance(3e6)) == pytest.approx(filt.r1, rel=0.3)


def test_r4_first_cut():
    check = loop.r4_check()
    assert check["cap_ratio"] == pytest.approx(78 / (3.1 + 0.5 + 0.2))
    assert check["cap_ratio_ok"]
    assert 61.0 < check["pm_min"] < 62.0
    assert 63.5 < check["pm_max"] < 64.5
    assert 1.5e6 < check["bw_min"] < 1.65e6
    assert 2.65e6 < check["bw_max"] < 2.8e6


def test_r4_fails_with_c1_at_a_tenth():
    weak = dataclasses.replace(loop.FIRST_CUT, c1=7.8e-12)
    check = loop.r4_check(weak)
    assert not check["cap_ratio_ok"]
    assert check["pm_min"] < 45


@pytest.mark.parametrize("slow_first", [True, False])
def test_sweep_picks_extremes_in_either_order(slow_first):
    points = [(200e-6, 200e6, 31), (200e-6, 340e6, 30)]
    if not slow_first:
        points.reverse()
    result = loop.sweep(points, loop.FIRST_CUT)
    assert result["bw_min"] == pytest.approx(loop.bandwidth(200e-6, 200e6, 31, loop.FIRST_CUT))
    assert result["bw_max"] == pytest.approx(loop.bandwidth(200e-6, 340e6, 30, loop.FIRST_CUT))
    assert result["pm_min"] == pytest.approx(loop.phase_margin(200e-6, 200e6, 31, loop.FIRST_CUT))


def test_band_loop_spread_uses_the_count_of_b3_b2():
    kvco = np.full((16, 7), 250e6)
    kvco[15, 3] = 200e6
    kvco[0, 0] = 340e6
    icp = np.array([200e-6, 224e-6, 250e-6, 280e-6])
    result = loop.band_loop(kvco, icp, loop.FIRST_CUT)
    assert result["spread"] == pytest.approx((280e-6 * 250e6) / (200e-6 * 250e6))
    assert result["worst_high"][0] >= 12
    kvco_flat = np.full((16, 7), 250e6)
    kvco_flat[:4] = 340e6
    kvco_flat[12:] = 200e6
    result = loop.band_loop(kvco_flat, icp, loop.FIRST_CUT)
    assert result["spread"] == pytest.approx(340 * 200 / (200 * 280))
    assert tuple(result["worst_high"]) == (0, 0)
    assert tuple(result["worst_low"]) == (12, 0)
    assert len(result["points"]) == 16 * 7 * 2


@pytest.mark.parametrize("kvco, icp", [
    (np.full((16, 7), 250e6), [200e-6, 224e-6, 250e-6]),
    (np.full((16, 7), np.nan), [200e-6] * 4),
    (np.full((16, 7), -250e6), [200e-6] * 4),
    (np.full((16, 7), 250e6), [200e-6, 0.0, 250e-6, 280e-6]),
    (np.full(7, 250e6), [200e-6] * 4),
    (np.empty((0, 7)), [200e-6] * 4),
])
def test_band_loop_rejects_garbled_input(kvco, icp):
    with pytest.raises(ValueError):
        loop.band_loop(kvco, icp, loop.FIRST_CUT)


@pytest.mark.parametrize("icp, kvco, n", [(0.0, 250e6, 30), (200e-6, np.nan, 30), (200e-6, 250e6, -1)])
def test_loop_rejects_nonsense_gain(icp, kvco, n):
    with pytest.raises(ValueError):
        loop.open_loop(1e6, icp, kvco, n, loop.FIRST_CUT)


def test_empty_sweep_raises():
    with pytest.raises(ValueError):
        loop.sweep([], loop.FIRST_CUT)


def test_phase_step_settling_of_a_critically_damped_loop():
    icp, kvco, n, c1 = 100e-6, 250e6, 30, 100e-12
    wn = np.sqrt(icp * kvco / (n * c1))
    filt = loop.Filter(r1=2 / (c1 * wn), c1=c1, c2=0.0, r3=0.0, c3=0.0)
    # zeta = 1: e(t) = start (1 - wn t) exp(-wn t), whose undershoot is 13.5% of the start
    from scipy.optimize import brentq
    x = brentq(lambda x: (1 - x) * np.exp(-x) - 0.25, 0.0, 1.0)
    assert loop.phase_settling(icp, kvco, n, filt, start=100e-12, bound=25e-12) == pytest.approx(
        x / wn, rel=1e-3)
    # a bound below the undershoot is left on its far side
    y = brentq(lambda x: (1 - x) * np.exp(-x) + 0.10, 2.0, 10.0)
    assert loop.phase_settling(icp, kvco, n, filt, start=100e-12, bound=10e-12) == pytest.approx(
        y / wn, rel=1e-3)


def test_phase_settling_that_does_not_finish_raises():
    with pytest.raises(ValueError):
        loop.phase_settling(200e-6, 200e6, 31, loop.FIRST_CUT, t_stop=50e-9)


def test_type_two_third_order_phase_margin_by_hand():
    # R1 C1 with C2 across, no R3: G = K (1 + s tz) / (s^2 (C1 + C2) (1 + s tp)),
    # tz = R1 C1, tp = R1 C1 C2 / (C1 + C2). With the crossover at 1 / sqrt(tz tp)
    # the margin is the peak asin((b - 1) / (b + 1)), b = 1 + C1 / C2 = 11: 56.44 degrees
    filt = loop.Filter(r1=5e3, c1=100e-12, c2=10e-12, r3=0.0, c3=0.0)
    tz = 5e3 * 100e-12
    tp = 5e3 * 100e-12 * 10e-12 / 110e-12
    wc = 1 / np.sqrt(tz * tp)
    k = wc ** 2 * 110e-12 / np.sqrt(11.0)
    icp, n = 200e-6, 30
    kvco = k * n / icp
    assert loop.crossover(icp, kvco, n, filt) == pytest.approx(wc / (2 * np.pi), rel=1e-6)
    assert loop.phase_margin(icp, kvco, n, filt) == pytest.approx(56.443, abs=1e-3)
    assert loop.phase_margin(icp, kvco, n, filt) == pytest.approx(np.degrees(np.arcsin(10 / 12)), abs=1e-6)
    # away from the optimum the margin is lower on both sides
    assert loop.phase_margin(icp, 4 * kvco, n, filt) < 56.0
    assert loop.phase_margin(icp, kvco / 4, n, filt) < 56.0


def test_first_order_loop_bandwidth():
    # a resistor alone (C1 so large that its zero is far below the band): G = Icp R KVCO / (N s),
    # H = K / (s + K), -3 dB at K / (2 pi)
    filt = loop.Filter(r1=2e3, c1=1.0, c2=0.0, r3=0.0, c3=0.0)
    icp, kvco, n = 100e-6, 300e6, 30
    expected = icp * 2e3 * kvco / (2 * np.pi * n)
    assert loop.bandwidth(icp, kvco, n, filt) == pytest.approx(expected, rel=1e-5)
    assert loop.phase_margin(icp, kvco, n, filt) == pytest.approx(90.0, abs=1e-3)


def test_frequency_settling_of_a_critically_damped_loop():
    # zeta = 1: E = s^2 / (s + wn)^2, so the error after a frequency offset is
    # offset / (N f_ref) * t exp(-wn t), largest at t = 1 / wn
    icp, kvco, n, c1, f_ref = 100e-6, 250e6, 30, 100e-12, 320e6
    wn = np.sqrt(icp * kvco / (n * c1))
    filt = loop.Filter(r1=2 / (c1 * wn), c1=c1, c2=0.0, r3=0.0, c3=0.0)
    offset = 20e6
    scale = offset / (n * f_ref)
    bound = 25e-12
    from scipy.optimize import brentq
    t_end = brentq(lambda t: scale * t * np.exp(-wn * t) - bound, 1 / wn, 50 / wn)
    settle, peak = loop.frequency_settling(icp, kvco, n, filt, offset, f_ref, bound=bound)
    assert peak == pytest.approx(scale / (np.e * wn), rel=1e-3)
    assert settle == pytest.approx(t_end, rel=1e-3)
    # a negative offset mirrors the error
    settle_neg, peak_neg = loop.frequency_settling(icp, kvco, n, filt, -offset, f_ref, bound=bound)
    assert settle_neg == pytest.approx(settle, rel=1e-6)
    assert peak_neg == pytest.approx(peak, rel=1e-6)


def test_frequency_settling_refuses_a_cycle_slip():
    with pytest.raises(ValueError):
        loop.frequency_settling(200e-6, 250e6, 30, loop.FIRST_CUT, 2e9, 320e6)


def test_band_loop_takes_one_filter_a_control_point():
    kvco = np.full((16, 7), 250e6)
    icp = [200e-6] * 4
    heavy = dataclasses.replace(loop.FIRST_CUT, cvar=2e-12)
    filters = [loop.FIRST_CUT] * 6 + [heavy]
    result = loop.band_loop(kvco, icp, filters, divides=(30,))
    worst = min(result["points"], key=lambda row: row["pm"])
    assert worst["point"] == 6
    assert result["pm_min"] == pytest.approx(loop.phase_margin(200e-6, 250e6, 30, heavy))
    reverse = loop.band_loop(kvco, icp, [heavy] + [loop.FIRST_CUT] * 6, divides=(30,))
    assert min(reverse["points"], key=lambda row: row["pm"])["point"] == 0
    with pytest.raises(ValueError):
        loop.band_loop(kvco, icp, filters[:5])


def test_band_loop_follows_a_pump_table():
    kvco = np.full((16, 7), 250e6)
    kvco[0] = 340e6
    icp = np.array([200e-6, 224e-6, 250e-6, 280e-6])
    # code 0 at the largest count: the spread grows to 340 x 280 / (250 x 200)
    counts = [3] + [0] * 15
    result = loop.band_loop(kvco, icp, loop.FIRST_CUT, divides=(30,), counts=counts)
    assert result["spread"] == pytest.approx(340 * 280 / (250 * 200))
    assert result["bw_max"] == pytest.approx(loop.bandwidth(280e-6, 340e6, 30, loop.FIRST_CUT))
    for bad in ([0] * 15, [4] * 16, [-1] + [0] * 15, [0.5] * 16):
        with pytest.raises(ValueError):
            loop.band_loop(kvco, icp, loop.FIRST_CUT, counts=bad)


@pytest.mark.parametrize("high_point", [0, 6])
def test_band_loop_takes_a_gain_a_count_and_control_point(high_point):
    kvco = np.full((16, 7), 250e6)
    gain = np.full((4, 7), 200e-6)
    gain[1, high_point] = 300e-6
    counts = [1] + [0] * 15
    result = loop.band_loop(kvco, gain, loop.FIRST_CUT, divides=(30,), counts=counts)
    top = max(result["points"], key=lambda row: row["bw"])
    assert (top["code"], top["point"]) == (0, high_point)
    assert result["bw_max"] == pytest.approx(loop.bandwidth(300e-6, 250e6, 30, loop.FIRST_CUT))
    assert result["spread"] == pytest.approx(1.5)
    # the same gain at every point as one value a count
    flat = loop.band_loop(kvco, np.full((4, 7), 200e-6), loop.FIRST_CUT, divides=(30,), counts=counts)
    assert flat["bw_max"] == pytest.approx(loop.band_loop(kvco, [200e-6] * 4, loop.FIRST_CUT, divides=(30,),
                                                          counts=counts)["bw_max"])


@pytest.mark.parametrize("gain", [
    np.full((4, 5), 200e-6),
    np.full((4, 7, 1), 200e-6),
    np.where(np.eye(4, 7) > 0, -200e-6, 200e-6),
    np.where(np.eye(4, 7) > 0, np.nan, 200e-6),
])
def test_band_loop_refuses_a_garbled_gain_table(gain):
    with pytest.raises(ValueError):
        loop.band_loop(np.full((16, 7), 250e6), gain, loop.FIRST_CUT)
