"""Mean power drawn from the supplies."""

import numpy as np

from . import _check


def average_power(t, currents_by_supply):
    """Mean power (W) over t, trapezoidal, summed over the supplies.

    currents_by_supply: name -> (volts, i_array); volts a number or an array
    like t; current drawn from the supply counts positive (pass -i(vsource)).
    """
    t = _check.time_axis("t", t)
    if not currents_by_supply:
        raise ValueError("no supply given")
    total = 0.0
    for name, pair in currents_by_supply.items():
        try:
            volts, current = pair
        except (TypeError, ValueError) as exc:
            raise ValueError(f"{name}: expected (volts, i_array)") from exc
        i = _check.series(f"{name} current", current, 2)
        if i.size != t.size:
            raise ValueError(f"{name}: {i.size} current points for {t.size} time points")
        v = np.asarray(volts, dtype=float)
        if v.ndim == 0:
            v = np.full(t.size, float(v))
        v = _check.series(f"{name} volts", v, 2)
        if v.size != t.size:
            raise ValueError(f"{name}: {v.size} voltage points for {t.size} time points")
        total += np.trapezoid(v * i, t) if hasattr(np, "trapezoid") else np.trapz(v * i, t)
    return float(total / (t[-1] - t[0]))
