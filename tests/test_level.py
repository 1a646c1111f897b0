import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import level  # noqa: E402

T = np.linspace(0.0, 100e-9, 1001)


def test_largest_deviation_of_a_step_and_a_spike():
    v = np.full_like(T, 0.96)
    v[T > 50e-9] = 0.972
    v[200] = 0.95
    assert level.largest_deviation(T, v, 0.96) == pytest.approx(0.012, abs=1e-9)
    assert level.largest_deviation(T, v, 0.96, t_stop=40e-9) == pytest.approx(0.010, abs=1e-9)


@pytest.mark.parametrize("up, down", [(0.020, 0.005), (0.005, 0.020)])
def test_largest_deviation_takes_the_worst_side_in_either_order(up, down):
    v = np.full_like(T, 1.0)
    v[300] = 1.0 + up
    v[700] = 1.0 - down
    assert level.largest_deviation(T, v, 1.0) == pytest.approx(max(up, down), abs=1e-12)
    assert level.largest_deviation(T, v[::-1], 1.0) == pytest.approx(max(up, down), abs=1e-12)


def test_largest_deviation_counts_a_stray_that_returns():
    v = 0.96 + 0.3 * np.exp(-((T - 30e-9) / 5e-9) ** 2)
    assert level.largest_deviation(T, v, 0.96) == pytest.approx(0.3, rel=1e-3)
    assert level.largest_deviation(T, v, 0.96, t_start=80e-9) < 1e-6


@pytest.mark.parametrize("t, v, reference, window", [
    ([], [], 1.0, {}),
    (T, T[:-1], 1.0, {}),
    (T[::-1], T, 1.0, {}),
    (T, np.append(T[:-1], np.nan), 1.0, {}),
    (T, T, float("nan"), {}),
    (T, T, "garbled", {}),
    (T, T, 1.0, {"t_start": 60e-9, "t_stop": 50e-9}),
    (T, T, 1.0, {"t_start": -1e-9}),
    (T, T, 1.0, {"t_stop": 200e-9}),
    (T, T, 1.0, {"t_start": 10.01e-9, "t_stop": 10.02e-9}),
])
def test_largest_deviation_rejects_garbled_input(t, v, reference, window):
    with pytest.raises(ValueError):
        level.largest_deviation(t, v, reference, **window)
