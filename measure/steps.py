"""Counting a divider's output over a staircase of input frequencies."""

import numpy as np


def step_counts(edges, steps, stop, n, guard, start, checked, tolerance, stopped=None):
    """(frequency in GHz, passed, counts) of each step of (t0, f, cycles) until stop: the
    output periods whose edges fall after the step's guard time (and, in the first step,
    start more), in input cycles. A step passes with at least `checked` periods, each within
    `tolerance` of n; a step that the simulation did not finish (it stopped at `stopped`)
    fails."""
    edges = np.asarray(edges, dtype=float)
    bounds = [s[0] for s in steps[1:]] + [stop]
    results = []
    for k, ((t0, f, _), t1) in enumerate(zip(steps, bounds)):
        begin = t0 + guard + (start if k == 0 else 0.0)
        inside = edges[(edges >= begin) & (edges <= t1)]
        counts = np.diff(inside) * f
        passed = counts.size >= checked and bool(np.all(np.abs(counts - n) <= tolerance))
        if stopped is not None and stopped < t1:
            passed = False
        results.append((f / 1e9, passed, counts))
    return results
