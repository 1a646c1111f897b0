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


def test_a_point_is_run_once_a_temperature(monkeypatch):
    corner = FolderCorner()
    hot = drift.AtTemperature(corner, 105)
    cold = drift.AtTemperature(corner, -40)

    def vco_point(place, code, vctrl):
        place.run(f"point_{code:02d}_{vctrl:.3f}", "deck")
        return 9.6e9 + 1e6 * len(corner.runs), vctrl + 0.004

    monkeypatch.setattr(drift.vco_bench, "vco_point", vco_point)
    first = drift.point(hot, 7, 0.6)
    again = drift.point(hot, 7, 0.6)
    other = drift.point(cold, 7, 0.6)
    assert corner.runs == ["t+105_point_07_0.600", "t-40_point_07_0.600"]
    assert first == again == (9.601e9, pytest.approx(0.604)) and other[0] == 9.602e9


def held_band(monkeypatch, curve):
    """A place whose band 5 follows curve(vctrl) (Hz), each point read 4 mV above its control
    voltage; returns the place and the control voltages run."""
    corner = FolderCorner()
    place = drift.AtTemperature(corner, -40)
    asked = []

    def vco_point(where, code, vctrl):
        assert code == 5
        asked.append(vctrl)
        return curve(vctrl + 0.004), vctrl + 0.004

    monkeypatch.setattr(drift.vco_bench, "vco_point", vco_point)
    return place, asked


def test_held_band_runs_the_end_on_the_target_side(monkeypatch):
    # a kink at 0.6 V: 200 MHz/V below, 400 MHz/V above; the wrong side's slope would misplace it
    def curve(v):
        return 9.9e9 + (200e6 if v < 0.6 else 400e6) * (v - 0.6)

    place, asked = held_band(monkeypatch, curve)
    controls, freq = drift.held_curve(place, 5, 9.96e9)
    assert asked == [0.6, drift.HIGH] and controls == (0.6, 0.9)
    assert drift.control_for(freq, controls, 9.96e9) == pytest.approx(0.75, abs=1e-3)
    place, asked = held_band(monkeypatch, curve)
    controls, freq = drift.held_curve(place, 5, 9.86e9)
    assert asked == [0.6, drift.LOW] and controls == (0.3, 0.6)
    assert drift.control_for(freq, controls, 9.86e9) == pytest.approx(0.4, abs=2e-3)


def test_held_band_beyond_its_end_gives_a_negative_margin(monkeypatch):
    place, _ = held_band(monkeypatch, lambda v: 9.9e9 + 300e6 * (v - 0.6))
    controls, freq = drift.held_curve(place, 5, 10.02e9)
    vctrl = drift.control_for(freq, controls, 10.02e9)
    assert vctrl == pytest.approx(1.0, abs=1e-3)
    assert drift.margin(vctrl) == pytest.approx(-0.1, abs=1e-3)


def test_held_band_falling_with_the_control_fails(monkeypatch):
    place, _ = held_band(monkeypatch, lambda v: 9.9e9 - 300e6 * (v - 0.6))
    controls, freq = drift.held_curve(place, 5, 9.95e9)
    with pytest.raises(ValueError, match="does not rise"):
        drift.control_for(freq, controls, 9.95e9)


class TextCorner(FolderCorner):
    def __init__(self):
        super().__init__()
        self.texts = {}

    def run(self, name, text, timeout=1800):
        self.texts[name] = text
        return super().run(name, text, timeout)


SUPPLY_DECK = "title\nvvdd vdd 0 1.2\n.control\nop\nwrite state.raw\n.endc\n.end\n"


def test_the_unloaded_supply_point_starts_from_the_other_temperature(monkeypatch):
    corner = TextCorner()
    monkeypatch.setattr(drift.spice, "read_raw_point", lambda path: {"vbg": 1.2, "vdd": 1.2, "path": str(path)})
    cold = drift.AtTemperature(corner, -40)
    cold.run("supply_state", SUPPLY_DECK)
    assert ".nodeset" not in corner.texts["t-40_supply_state"]
    assert cold.unloaded["path"] == "t-40_supply_state/state.raw"
    hot = drift.AtTemperature(corner, 105, {"vbg": 1.17, "vdd": 1.2, "xbias.ga": 0.9})
    hot.run("supply_state", SUPPLY_DECK)
    text = corner.texts["t+105_supply_state"]
    assert ".nodeset v(vbg)=1.170000 v(xbias.ga)=0.900000\n.control" in text and "v(vdd)=" not in text
    assert hot.unloaded["path"] == "t+105_supply_state/state.raw"
    # loaded points and every other run go as they come; the cold start's end is kept too
    hot.run("supply_state_loaded", SUPPLY_DECK)
    hot.run("band", SUPPLY_DECK)
    assert ".nodeset" not in corner.texts["t+105_supply_state_loaded"] + corner.texts["t+105_band"]
    hot.run("supply_state_powered", SUPPLY_DECK)
    assert ".nodeset" not in corner.texts["t+105_supply_state_powered"]
    assert hot.unloaded["path"] == "t+105_supply_state_powered/state.raw"


def test_hints_need_a_control_section():
    with pytest.raises(drift.spice.BenchError):
        drift.with_nodeset("title\nop\n.end\n", {"vbg": 1.2})
