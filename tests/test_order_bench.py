import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import order  # noqa: E402

# 16 codes falling by 80 MHz less 1 MHz a code: the smallest step is the last, 65 MHz
FALLING = 10.4e9 - np.cumsum([0.0] + [80e6 - 1e6 * k for k in range(15)])


def swapped(k):
    f = FALLING.copy()
    f[k], f[k + 1] = f[k + 1], f[k]
    return f


def test_a_falling_bank_has_no_misordered_pair_and_its_smallest_step():
    assert order.misordered(FALLING) == 0
    assert order.smallest_step(FALLING) == pytest.approx(66e6)


def test_one_swapped_pair_counts_once_wherever_it_sits():
    # the pair's own step turns to a rise; its neighbours' steps grow and stay falls
    for k in (0, 7, 14):
        assert order.misordered(swapped(k)) == 1
    assert order.smallest_step(swapped(7)) == pytest.approx(-(80e6 - 7e6))


def test_a_pair_out_of_order_counts_once_whichever_code_moved():
    # code 8 lifted above code 7, as bits 2 and 3 swapped put it, or code 7 dropped below 8
    lifted = FALLING.copy()
    lifted[8] = FALLING[7] + 5e6
    dropped = FALLING.copy()
    dropped[7] = FALLING[8] - 5e6
    assert order.misordered(lifted) == 1
    assert order.misordered(dropped) == 1
    assert order.smallest_step(lifted) == pytest.approx(-5e6)
    assert order.smallest_step(dropped) == pytest.approx(-5e6)
    # a bank run the wrong way round: every pair rises
    assert order.misordered(FALLING[::-1]) == 15


def test_an_equal_pair_does_not_fall():
    f = FALLING.copy()
    f[4] = f[3]
    assert order.misordered(f) == 1
    assert order.smallest_step(f) == 0.0


def test_a_garbled_or_short_input_fails():
    with pytest.raises(ValueError):
        order.misordered(FALLING[:15])
    with pytest.raises(ValueError):
        order.misordered([10e9])
    with pytest.raises(ValueError):
        order.misordered(np.where(np.arange(16) == 5, np.nan, FALLING))
    with pytest.raises(ValueError):
        order.misordered(FALLING.reshape(4, 4))
    with pytest.raises(ValueError):
        order.smallest_step(FALLING[:15])
    with pytest.raises(ValueError):
        order.misordered([])
