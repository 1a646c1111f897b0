"""Phase error between reference and feedback edges at the PFD inputs."""

import numpy as np

from . import _check


def phase_error(t_ref, t_fb, last=None):
    """t_fb - t_ref for each reference edge, paired with its nearest feedback edge.

    The final reference edge is left out when no feedback edge follows it and
    its nearest one is more than half a mean reference period away: the record
    ended before its partner. Every other edge keeps its pairing, so a feedback
    that stops shows as a large error. last: keep only the last `last` pairs;
    fewer than that raises.
    """
    ref = _check.edge_times("t_ref", t_ref)
    fb = _check.edge_times("t_fb", t_fb)
    j = np.searchsorted(fb, ref)
    before = fb[np.clip(j - 1, 0, fb.size - 1)]
    after = fb[np.clip(j, 0, fb.size - 1)]
    use_after = np.abs(after - ref) < np.abs(ref - before)
    err = np.where(use_after, after, before) - ref
    if ref.size >= 2 and ref[-1] > fb[-1]:
        half = 0.5 * (ref[-1] - ref[0]) / (ref.size - 1)
        if abs(err[-1]) > half:
            err = err[:-1]
    if last is not None:
        last = _count(last)
        if err.size < last:
            raise ValueError(f"{err.size} paired reference edges, need {last}")
        err = err[-last:]
    return err


def max_abs_error(t_ref, t_fb, last=50):
    """Largest |t_fb - t_ref| over the last `last` reference edges (s)."""
    return float(np.max(np.abs(phase_error(t_ref, t_fb, last=last))))


def _count(last):
    if isinstance(last, bool) or int(last) != last or last < 1:
        raise ValueError(f"last = {last!r}: need a positive whole number")
    return int(last)
