import csv
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spice
from measure import bands, edges

CODES = tuple(range(16))
CONTROL = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
MIDDLE = CONTROL.index(0.6)
STEP = 2e-12
SETTLE = 0.7e-9
STOP = 1.4e-9
# largest change of frequency between the two halves of the counting window
DRIFT_MAX = 8e6


def supply():
    """Bandgap, bias and regulator from the pins, with the pump's reference diode on icp_ref."""
    return """
vvdd33 vdd33 0 {vdd33}
vvdd vdd 0 {vdd}
xbandgap vdd33 0 vdd vbg bandgap
xbias vdd33 0 vbg vdd icp_ref vb_cml vb_vco vpark bias
xldo vdd33 0 vbg vdd vreg ldo
xpumpref icp_ref icp_ref vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
"""


def loads():
    """Output buffer into 100 fF a side; divider buffer into the first CML cell's clock input.

    The clock input is the cell's four clock pairs (tails of 2, 2, 1 and 1 units) lumped into
    one pair of four emitters on a 6-unit tail. Their collectors go to vdd33: the base-collector
    capacitance is a small part of the input, and a follower there made the operating point
    fragile."""
    return """
xoutbuf vdd33 0 tankp tankn outp outn vb_cml outbuf
cloadp outp 0 100f
cloadn outn 0 100f
xdivbuf vdd33 0 tankp tankn ckp ckn vb_cml divbuf
xclockp vdd33 ckp clocktail 0 npn13G2 Nx=4
xclockn vdd33 ckn clocktail 0 npn13G2 Nx=4
xclocktail clocktail vb_cml clockemit 0 npn13G2 Nx=6
xclockemit clockemit 0 0 rppd w=6u l=2u
cw_ckp ckp 0 20f ; divider input route
cw_ckn ckn 0 20f ; divider input route
"""


def control_source(vctrl):
    """The loop filter's last section: 4 kohm and 0.5 pF ahead of the varactor."""
    return f"""
vcontrol control 0 {vctrl}
xrfilter control vctrl 0 rppd w=1u l=15.3u
xcfilter vctrl 0 cap_cmim w=18.2u l=18.2u
"""


# bias outputs for the operating point, from spice.supply_point at this corner
PINS = {}


def bits(code):
    return "\n".join(f"vb{k} b{k} 0 {{{'vdd' if (code >> k) & 1 else 0}}}" for k in range(4))


def deck(corner, code, controls, vectors=("v(tankp)", "v(tankn)", "v(vctrl)")):
    """One band: a transient at each control voltage, each from its own operating point.

    The tank starts from a 40 ps current pulse of 2 mA, and the source is open afterwards.
    An initial condition on an inner node leaves a bias offset that lasts for tens of
    nanoseconds; the pulse does not."""
    # reset before each point: without it a second transient in the same run starts from a
    # stale operating point and reads tens of MHz off
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for vctrl in controls:
        lines += ["reset",
                  f"alter vcontrol dc = {vctrl}",
                  f"tran {STEP} {STOP} 0 {STEP}",
                  f"wrdata point_{vctrl:.3f}.txt " + " ".join(vectors),
                  "destroy all"]
    lines.append(".endc")
    body = "\n".join([
        supply(),
        control_source(controls[0]),
        bits(code),
        "xvco vreg 0 vctrl b0 b1 b2 b3 vb_vco tankp tankn vco",
        loads(),
        "ikick tankp tankn pwl(0 0 5p 2m 45p 2m 50p 0)",
        ".ic " + " ".join(f"v({name})={value:.6f}" for name, value in PINS.items()) if PINS else "",
        ".option klu",
        "\n".join(lines),
    ])
    return corner.deck(f"vco band {code}", body, parents=["vco"])


def frequency(path):
    """Mean frequency of the differential tank voltage over the counting window, in Hz, and
    the control voltage averaged over the same whole periods.

    The varactors rectify part of the swing, so the control node moves by some millivolts
    while the oscillation builds up and settles back through the filter resistor over a few
    nanoseconds; the frequency is referred to the mean control voltage of its own window."""
    data = spice.read_wrdata(path)
    t = data["time"]
    tank = data["v(tankp)"] - data["v(tankn)"]
    up = edges.crossings(t, tank, 0.0)
    up = up[(up >= SETTLE) & (up <= STOP)]
    if up.size < 5:
        raise spice.BenchError(f"{path}: {up.size} tank edges, the oscillator is not running")
    middle = up[up.size // 2]
    first = edges.frequency(t, tank, 0.0, up[0], middle)
    second = edges.frequency(t, tank, 0.0, middle, up[-1])
    if abs(second - first) > DRIFT_MAX:
        raise spice.BenchError(f"{path}: frequency still moving by {(second - first) / 1e6:.2f} MHz")
    window = (t >= up[0]) & (t <= up[-1])
    control = np.trapezoid(data["v(vctrl)"][window], t[window]) / (t[window][-1] - t[window][0])
    return edges.frequency(t, tank, 0.0, up[0], up[-1]), control


def refer(measured, controls):
    """Frequencies at the nominal control points from (mean control, frequency) pairs,
    linear between the two nearest measured points."""
    volts = np.array([v for v, _ in measured])
    freq = np.array([f for _, f in measured])
    order = np.argsort(volts)
    volts, freq = volts[order], freq[order]
    result = []
    for vctrl in controls:
        k = int(np.clip(np.searchsorted(volts, vctrl), 1, len(volts) - 1))
        slope = (freq[k] - freq[k - 1]) / (volts[k] - volts[k - 1])
        result.append(freq[k - 1] + slope * (vctrl - volts[k - 1]))
    return np.array(result)


def sweep(corner, codes=CODES, controls=CONTROL):
    """Frequencies in GHz, [code][control], one ngspice job a band."""
    jobs = [(f"band_{code:02d}", deck(corner, code, controls)) for code in codes]
    folders = corner.run_many(jobs)
    table = []
    for folder in folders:
        measured = []
        for vctrl in controls:
            f, control = frequency(folder / f"point_{vctrl:.3f}.txt")
            measured.append((control, f / 1e9))
        table.append(refer(measured, controls))
    return np.array(table)


def vco_point(corner, code, vctrl):
    """Frequency in Hz of the loaded VCO at one band and control voltage, and the mean
    control voltage that it belongs to."""
    folder = corner.run(f"point_{code:02d}_{vctrl:.3f}", deck(corner, code, (vctrl,)))
    return frequency(folder / f"point_{vctrl:.3f}.txt")


def tune(freq, target_ghz, controls=CONTROL):
    """Band and control voltage that put the VCO at target_ghz, from a sweep's table.

    The band is the one whose middle point lies nearest the target; the control voltage
    is interpolated on that band's curve and held inside the control range."""
    freq = np.asarray(freq)
    code = int(np.argmin(np.abs(freq[:, MIDDLE] - target_ghz)))
    curve = freq[code]
    order = np.argsort(curve)
    vctrl = float(np.interp(target_ghz, curve[order], np.asarray(controls)[order]))
    return code, vctrl


def main():
    corner = spice.Corner()
    PINS.update(spice.supply_point(corner))
    freq = sweep(corner)
    table = bands.band_table(freq, CONTROL)
    with open(corner.dir / "vco_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl_v", "freq_ghz"])
        for code in CODES:
            for k, vctrl in enumerate(CONTROL):
                writer.writerow([code, f"{vctrl:.2f}", f"{freq[code][k]:.6f}"])
    kvco = table["kvco"] * 1e3
    spice.figure("f_min_ghz", table["f_min"])
    spice.figure("f_max_ghz", table["f_max"])
    spice.figure("overlap_min_pct", table["overlap_min_pct"])
    spice.figure("kvco_ratio", table["kvco_ratio"])
    spice.figure("kvco_min_mhz_v", kvco.min())
    spice.figure("kvco_max_mhz_v", kvco.max())
    for code in CODES:
        spice.figure(f"span_mhz_k{code}", table["span"][code] * 1e3)
    for code in CODES[:-1]:
        spice.figure(f"step_mhz_k{code}", table["step"][code] * 1e3)
    for code in CODES:
        middle = (freq[code][MIDDLE + 1] - freq[code][MIDDLE - 1]) / (CONTROL[MIDDLE + 1] - CONTROL[MIDDLE - 1])
        spice.figure(f"kvco_mhz_v_k{code}", middle * 1e3)


if __name__ == "__main__":
    main()
