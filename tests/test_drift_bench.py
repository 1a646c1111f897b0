import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, "benches")
import drift  # noqa: E402


def test_control_inside_the_curve():
    freq = np.array([9.80e9, 9.86e9, 9.92e9])
    assert drift.control_for(freq, (0.3, 0.6, 0.9), 9.89e9) == pytest.approx(0.75)


def test_control_beyond_the_ends_extends_the_curve():
    freq = np.array([9.80e9, 9.86e9, 9.92e9])
    assert drift.control_for(freq, (0.3, 0.6, 0.9), 9.95e9) == pytest.approx(1.05)
    assert drift.control_for(freq, (0.3, 0.6, 0.9), 9.74e9) == pytest.approx(0.0)


def test_falling_curve_fails():
    with pytest.raises(ValueError):
        drift.control_for(np.array([9.92e9, 9.86e9, 9.80e9]), (0.3, 0.6, 0.9), 9.85e9)


def test_short_or_garbled_curve_fails():
    with pytest.raises(ValueError):
        drift.control_for(np.array([9.9e9]), (0.3,), 9.9e9)
    with pytest.raises(ValueError):
        drift.control_for(np.array([9.8e9, 9.9e9]), (0.3, 0.6, 0.9), 9.85e9)


def test_margin_is_the_nearer_end_and_negative_outside():
    assert drift.margin(0.35) == pytest.approx(0.05)
    assert drift.margin(0.80) == pytest.approx(0.10)
    assert drift.margin(0.95) == pytest.approx(-0.05)
    assert drift.margin(0.25) == pytest.approx(-0.05)


class FakeCorner:
    name = "typ"

    def __init__(self):
        self.runs = []

    def deck(self, title, body, parents=()):
        return f"{title}\n.include header\n{body}\n.end\n"

    def run(self, name, text, timeout=1800):
        self.runs.append(name)
        return name


def test_temperature_follows_the_header_and_folders_differ():
    corner = FakeCorner()
    hot = drift.AtTemperature(corner, 105)
    cold = drift.AtTemperature(corner, -40)
    text = hot.deck("t", "r1 a 0 1k")
    assert text.index(".include header") < text.index(".temp 105")
    hot.run("band", text)
    cold.run("band", text)
    assert corner.runs == ["t+105_band", "t-40_band"]
    assert hot.name == "typ"


class FolderCorner(FakeCorner):
    def run(self, name, text, timeout=1800):
        return pathlib.PurePath(super().run(name, text, timeout))


def test_a_band_is_run_once_a_temperature(monkeypatch):
    corner = FolderCorner()
    hot = drift.AtTemperature(corner, 105)
    cold = drift.AtTemperature(corner, -40)
    monkeypatch.setattr(drift.vco_bench, "deck", lambda place, code, controls: f"band {code}")
    monkeypatch.setattr(drift.vco_bench, "frequency", lambda path: (9.6e9 + 1e6 * len(corner.runs), 0.6))
    first = drift.points(hot, 7, (0.6,))
    again = drift.points(hot, 7, (0.6,))
    other = drift.points(cold, 7, (0.6,))
    assert corner.runs == ["t+105_band_07_1", "t-40_band_07_1"]
    assert list(first) == list(again) == [9.601e9] and list(other) == [9.602e9]
    # what a caller does with the figures leaves the measured ones as they were
    again[0] = 0.0
    assert list(drift.points(hot, 7, (0.6,))) == [9.601e9]
