"""The VCO's drift after calibration, across the temperature range at one process corner.

The band for each output is found at one end of the range (-40 or 105 C), as the band
search finds it (binary search at 0.6 V, then the nearer of the two neighbours); the code is
then held and the control voltage that the same output needs is read at the other end. The
loop can follow the drift only while that voltage stays inside the control range, so the
figure is the smallest distance from it to 0.3 or 0.9 V, negative when outside.

At the other end the held band's curve is taken through two points: its 0.6 V point (which
that end's own search has run, or runs, for the same band) and the end of the control range
on the target's side of it, 0.3 or 0.9 V. The control voltage lies on the line through them,
extended beyond the end when the target lies past it: the same segment, and so the same
figure, as a curve through 0.3, 0.6 and 0.9 V would give, without running the third point.

Every deck is the vco bench's loaded VCO at the corner's process and supplies, with the
temperature of the deck set after the corner's header.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import spice  # noqa: E402
import vco as vco_bench  # noqa: E402

TEMPS = (-40.0, 105.0)
TARGETS = {30: 9.60e9, 31: 9.92e9}
LOW, HIGH = 0.3, 0.9
SEARCH_POINT = 0.6


# the supply's unloaded operating point, solved at each temperature in turn: at 105 C (typical)
# Newton missed it from its own guess (12 CPU seconds) and the blocks' cold start then found it
# (23 s); from the -40 C point as .nodeset it converged in under a second to the same point
# (within 40 uV of the cold start's end)
UNLOADED = ("supply_state", "supply_state_powered")


def with_nodeset(text, guide):
    """The deck with guide's node voltages (supplies left out) as .nodeset ahead of its
    control section."""
    if "\n.control" not in text:
        raise spice.BenchError("the supply deck has no control section to put hints ahead of")
    items = [f"v({node})={value:.6f}" for node, value in guide.items() if node not in ("vdd33", "vdd")]
    hints = "\n".join(".nodeset " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6))
    return text.replace("\n.control", f"\n{hints}\n.control", 1)


class AtTemperature:
    """The corner's process and supplies at another temperature: decks get a .temp line after
    the corner's header, runs get folders of their own. guide: the supply's unloaded operating
    point at another temperature, the .nodeset of this temperature's own; unloaded: this
    temperature's, once solved."""

    def __init__(self, corner, temp, guide=None):
        self.corner = corner
        self.temp = temp
        self.prefix = f"t{temp:+.0f}_"
        self.guide = guide
        self.unloaded = None
        # (frequency, mean control voltage) measured at this temperature in this run, by band
        # and control point: the two outputs' searches start from the same bands, and a held
        # band's 0.6 V point is one that this end's search runs
        self.measured = {}

    def __getattr__(self, name):
        return getattr(self.corner, name)

    def deck(self, title, body, parents=()):
        return self.corner.deck(title, f".temp {self.temp:g}\n{body}", parents)

    def run(self, name, text, timeout=None):
        if name == UNLOADED[0] and self.guide:
            text = with_nodeset(text, self.guide)
        folder = self.corner.run(self.prefix + name, text, timeout)
        if name in UNLOADED:
            self.unloaded = spice.read_raw_point(folder / "state.raw")
        return folder

    def run_many(self, jobs):
        return self.corner.run_many([(self.prefix + name, text) for name, text in jobs])


def point(place, code, vctrl):
    """Frequency (Hz) of one band at one control voltage and the mean control voltage that it
    belongs to (a few millivolts off vctrl), as vco.vco_point gives them. A point already run
    at this temperature in this run is not run again."""
    key = (code, round(vctrl, 4))
    if key not in place.measured:
        place.measured[key] = vco_bench.vco_point(place, code, vctrl)
    return place.measured[key]


def search(place, target):
    """Band for target as the logic picks it (binary search at 0.6 V, then the nearer of
    the two neighbours), and that band's frequency at the search point."""
    code, found = vco_bench.nearest_band(lambda k: point(place, k, SEARCH_POINT)[0], target)
    return code, found[code]


def held_curve(place, code, target):
    """Control points and the held band's frequencies there (Hz), referred to them: the
    search point and the end of the control range on the target's side of it."""
    middle = point(place, code, SEARCH_POINT)
    end = LOW if target <= middle[0] else HIGH
    measured = sorted([middle, point(place, code, end)], key=lambda pair: pair[1])
    controls = (LOW, SEARCH_POINT) if end == LOW else (SEARCH_POINT, HIGH)
    return controls, vco_bench.refer([(control, f) for f, control in measured], controls)


def control_for(freq, controls, target):
    """Control voltage that gives target on a measured curve, extended linearly beyond its
    ends (a voltage outside the range is the answer there, not an error)."""
    freq = np.asarray(freq, dtype=float)
    controls = np.asarray(controls, dtype=float)
    if freq.shape != controls.shape or freq.size < 2:
        raise ValueError("need at least two points of frequency and control, equal in shape")
    if not np.all(np.diff(freq) > 0):
        raise ValueError("frequency does not rise with the control voltage")
    if target <= freq[0]:
        k = 0
    elif target >= freq[-1]:
        k = freq.size - 2
    else:
        k = int(np.searchsorted(freq, target)) - 1
    slope = (controls[k + 1] - controls[k]) / (freq[k + 1] - freq[k])
    return float(controls[k] + slope * (target - freq[k]))


def margin(vctrl, low=LOW, high=HIGH):
    """Distance (V) of vctrl inside [low, high]; negative outside."""
    return float(min(vctrl - low, high - vctrl))


def main():
    corner = spice.Corner()
    places = {}
    guide = None
    for temp in TEMPS:
        place = AtTemperature(corner, temp, guide)
        vco_bench.PINS.clear()
        vco_bench.PINS.update(vco_bench.start_pins(place))
        places[temp] = (place, dict(vco_bench.PINS))
        guide = place.unloaded

    worst = None
    for n, target in TARGETS.items():
        for chosen, other in (TEMPS, TEMPS[::-1]):
            place, pins = places[chosen]
            vco_bench.PINS.clear()
            vco_bench.PINS.update(pins)
            code, f_search = search(place, target)
            place, pins = places[other]
            vco_bench.PINS.clear()
            vco_bench.PINS.update(pins)
            controls, curve = held_curve(place, code, target)
            vctrl = control_for(curve, controls, target)
            room = margin(vctrl)
            tag = f"n{n}_{'cold' if chosen < other else 'hot'}"
            spice.figure(f"code_{tag}", code)
            spice.figure(f"vctrl_{tag}_v", vctrl)
            spice.figure(f"drift_{tag}_mhz", (curve[controls.index(SEARCH_POINT)] - f_search) / 1e6)
            spice.figure(f"margin_{tag}_mv", room * 1e3)
            worst = room if worst is None else min(worst, room)
    spice.figure("margin_min_mv", worst * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as exc:
        print(f"drift: {exc}", file=sys.stderr)
        sys.exit(1)
