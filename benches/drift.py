"""The VCO's drift after calibration, across the temperature range at one process corner.

The band and control voltage for each output are found at one end of the range (-40 or
105 C), as the band search and the loop would find them; the code is then held and the
control voltage that the same output needs is read at the other end. The loop can follow
the drift only while that voltage stays inside the control range, so the figure is the
smallest distance from it to 0.3 or 0.9 V, negative when outside.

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
# control points of the held band at the other end: the range's ends and its middle
HELD_POINTS = (LOW, 0.6, HIGH)
SEARCH_POINT = 0.6


class AtTemperature:
    """The corner's process and supplies at another temperature: decks get a .temp line after
    the corner's header, runs get folders of their own."""

    def __init__(self, corner, temp):
        self.corner = corner
        self.temp = temp
        self.prefix = f"t{temp:+.0f}_"
        # frequencies measured at this temperature in this run, by band and control points:
        # the two outputs' band searches start from the same bands
        self.measured = {}

    def __getattr__(self, name):
        return getattr(self.corner, name)

    def deck(self, title, body, parents=()):
        return self.corner.deck(title, f".temp {self.temp:g}\n{body}", parents)

    def run(self, name, text, timeout=None):
        return self.corner.run(self.prefix + name, text, timeout)

    def run_many(self, jobs):
        return self.corner.run_many([(self.prefix + name, text) for name, text in jobs])


def points(place, code, controls):
    """Frequencies (Hz) of one band at the given control voltages, referred to them (a lone
    point is taken at its own mean control voltage, a few millivolts off). A band already
    run at the same points and temperature in this run is not run again."""
    key = (code, tuple(controls))
    if key in place.measured:
        return place.measured[key].copy()
    folder = place.run(f"band_{code:02d}_{len(controls)}", vco_bench.deck(place, code, controls))
    measured = [vco_bench.frequency(folder / f"point_{v:.3f}.txt") for v in controls]
    if len(controls) == 1:
        result = np.array([measured[0][0]])
    else:
        result = vco_bench.refer([(c, f) for f, c in measured], controls)
    place.measured[key] = result
    return result.copy()


def search(place, target):
    """Band for target as the logic picks it (binary search at 0.6 V, then the nearer of
    the two neighbours), and its control voltage from two points of that band."""
    code, found = vco_bench.nearest_band(lambda k: points(place, k, (SEARCH_POINT,))[0], target)
    return code, found[code]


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
    for temp in TEMPS:
        place = AtTemperature(corner, temp)
        vco_bench.PINS.clear()
        vco_bench.PINS.update(vco_bench.start_pins(place))
        places[temp] = (place, dict(vco_bench.PINS))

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
            curve = points(place, code, HELD_POINTS)
            vctrl = control_for(curve, HELD_POINTS, target)
            room = margin(vctrl)
            tag = f"n{n}_{'cold' if chosen < other else 'hot'}"
            spice.figure(f"code_{tag}", code)
            spice.figure(f"vctrl_{tag}_v", vctrl)
            spice.figure(f"drift_{tag}_mhz", (curve[1] - f_search) / 1e6)
            spice.figure(f"margin_{tag}_mv", room * 1e3)
            worst = room if worst is None else min(worst, room)
    spice.figure("margin_min_mv", worst * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as exc:
        print(f"drift: {exc}", file=sys.stderr)
        sys.exit(1)
