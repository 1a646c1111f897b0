"""Band order: the loaded VCO of the vco bench at each of the 16 codes at vctrl 0.6 V, the
search's control voltage, each counted over the vco bench's early window on its 2 ps grid.
The frequency must fall with the code; the count of adjacent codes where it does not is the
figure. Each count is the sweep's own count at 0.6 V, at its window's mean control voltage
(the varactors rectify some of the swing: 607 to 610 mV at typical, under 1 MHz apart by KVCO
against steps of over 50 MHz), not referred to 0.6 V from neighbouring points. One point a
code, not the vco bench's five: the tuning curves are not run here."""

import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spice
import vco
from measure import _check

AT = 0.6


def _by_code(freq, codes):
    f = _check.series("frequency by code", freq, 2)
    if f.size != codes:
        raise ValueError(f"{f.size} frequencies, expected one for each of {codes} codes")
    return f


def misordered(freq, codes=len(vco.CODES)):
    """Adjacent codes k, k+1 whose frequency does not fall with the code (an equal pair
    counts), from the frequencies by code."""
    return int(np.count_nonzero(np.diff(_by_code(freq, codes)) >= 0))


def smallest_step(freq, codes=len(vco.CODES)):
    """Smallest fall of frequency from code k to k+1, negative where it rises."""
    return float(-np.diff(_by_code(freq, codes)).max())


def main():
    corner = spice.Corner()
    vco.PINS.update(vco.start_pins(corner))
    jobs = [(f"code_{code:02d}", vco.deck(corner, code, (AT,))) for code in vco.CODES]
    folders = corner.run_many(jobs)
    freq = np.array([vco.frequency(folder / f"point_{AT:.3f}.txt")[0] for folder in folders])
    spice.figure("misordered", misordered(freq))
    spice.figure("step_min_mhz", smallest_step(freq) / 1e6)
    for code, value in zip(vco.CODES, freq):
        spice.figure(f"f_ghz_k{code}", value / 1e9)


if __name__ == "__main__":
    main()
