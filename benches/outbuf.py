import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spice
import vco
from measure import edges

TARGET = 9.97e9
# a band's gain near its middle, for the first guess of the control voltage
GAIN_GUESS = 280e6


def harmonic(t, v, start, stop, cycles):
    """Peak amplitude of the component of v that makes `cycles` whole periods from start to
    stop, by the Fourier integral over that window."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise ValueError("t and v must be equal 1-D arrays of three points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ValueError("t must rise and both must be finite")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("window outside the waveform")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a whole number of periods")
    grid = np.linspace(start, stop, 400 * int(cycles) + 1)
    sample = np.interp(grid, t, v)
    phase = 2 * np.pi * cycles * (grid - start) / (stop - start)
    return abs(2 * np.trapezoid(sample * np.exp(-1j * phase), grid) / (stop - start))


def point(corner, code, vctrl, outputs=False):
    """Tank frequency (Hz) at one band and control voltage and, with outputs, the first
    harmonic of each buffer output (V peak)."""
    vectors = ["v(tankp)", "v(tankn)", "v(vctrl)"] + (["v(outp)", "v(outn)"] if outputs else [])
    folder = corner.run(f"outbuf_{code:02d}_{vctrl:.3f}", vco.deck(corner, code, (vctrl,), vectors))
    path = folder / f"point_{vctrl:.3f}.txt"
    frequency, _ = vco.frequency(path)
    if not outputs:
        return frequency, None
    data = spice.read_wrdata(path)
    t = data["time"]
    up = edges.crossings(t, data["v(tankp)"] - data["v(tankn)"], 0.0)
    up = up[(up >= vco.SETTLE) & (up <= vco.STOP)]
    return frequency, [harmonic(t, data[side], up[0], up[-1], up.size - 1)
                       for side in ("v(outp)", "v(outn)")]


def band_for(corner, target):
    """The band whose 0.6 V point lies nearest target, and its frequency there.

    The bank adds equal capacitance a code, so 1/f^2 is close to linear in the code: the
    ends give the first guess, then the neighbour on the target's side is tried."""
    low, _ = point(corner, 15, 0.6)
    high, _ = point(corner, 0, 0.6)
    slope = (low ** -2 - high ** -2) / 15
    code = int(np.clip(round((target ** -2 - high ** -2) / slope), 0, 15))
    tried = {0: high, 15: low}
    while code not in tried:
        tried[code], _ = point(corner, code, 0.6)
        side = code + (1 if tried[code] > target else -1)
        if 0 <= side <= 15 and side not in tried:
            code = side
    best = min(tried, key=lambda k: abs(tried[k] - target))
    return best, tried[best]


def main():
    corner = spice.Corner()
    vco.PINS.update(vco.start_pins(corner))
    code, middle = band_for(corner, TARGET)
    vctrl = float(np.clip(0.6 + (TARGET - middle) / GAIN_GUESS, 0.3, 0.9))
    frequency, amplitude = point(corner, code, round(vctrl, 3), outputs=True)
    spice.figure("freq_ghz", frequency / 1e9)
    spice.figure("swing_mv", min(amplitude) * 1e3)


if __name__ == "__main__":
    main()
