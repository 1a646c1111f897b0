"""Supply and bias bench: bandgap, bias and ldo with their real loads.

The ldo carries a vco-like load of 20 unit tails biased from vb_vco (5 mA,
collectors behind 200 ohm as in the core) plus 0.5 mA of rppd. vb_cml drives
37 unit tails as the cml cells will. icp_ref sinks from the pump's
diode-connected pmos at vdd.

One transient from all nodes and capacitors at zero: vdd33 ramps up in
200 ns, enable at 300 ns, steady values read just before 3 us, then 50 mV pp
at 10 MHz on vdd33 for the supply rejection.
The operating point is never solved, since a cold start is what the chip does
and Newton needs help at the slow corner (failure notes, supply and bias).
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import spice  # noqa: E402

RAMP = 200e-9
EN_AT = 300e-9
RIPPLE_AT = 3e-6
RIPPLE_HZ = 10e6
RIPPLE_V = 0.025
STOP = 4e-6
SETTLED = ("vbg", "vreg", "vb_cml", "vb_vco", "icp")

CIRCUIT = """
vsup ramp 0 pwl(0 0 %(ramp)g {vdd33})
vrip vdd33 ramp sin(0 %(ripple_v)g %(ripple_hz)g %(ripple_at)g)
vbgs vdd33 sbg 0
vbis vdd33 sbi 0
vlds vdd33 sld 0
vdd vdd 0 {vdd}
ven enp 0 pwl(0 0 %(en_at)g 0 %(en_rise)g {vdd})
ren enp en 1k
xbandgap sbg 0 en vbg bandgap
xbias sbi 0 vbg en icp_ref vb_cml vb_vco vpark bias
xldo sld 0 vbg en vreg ldo

* pump reference diode at vdd
vicp vdd icps 0
xpref icp_ref icp_ref icps icps sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* unit tails, collectors at a cml tail's 1.8 v
vunc unc 0 1.8
xunc unc vb_cml eunc 0 npn13G2 Nx=1
xrunc eunc 0 0 rppd w=1u l=2u
vunv unv 0 1.5
xunv unv vb_vco eunv 0 npn13G2 Nx=1
xrunv eunv 0 0 rppd w=1u l=2u

* cml load: 37 units behind 160 ohm from vdd33
xrcl vdd33 cl 0 rppd w=10u l=6u
xcl1 cl vb_cml ecl1 0 npn13G2 Nx=10
xrcl1 ecl1 0 0 rppd w=10u l=2u
xcl2 cl vb_cml ecl2 0 npn13G2 Nx=10
xrcl2 ecl2 0 0 rppd w=10u l=2u
xcl3 cl vb_cml ecl3 0 npn13G2 Nx=10
xrcl3 ecl3 0 0 rppd w=10u l=2u
xcl4 cl vb_cml ecl4 0 npn13G2 Nx=7
xrcl4 ecl4 0 0 rppd w=7u l=2u

* ldo load: vco tail, 20 units behind 200 ohm, and 0.5 mA of rppd
vload vreg vl 0
xrvt vl vt 0 rppd w=10u l=7.5u
xvt1 vt vb_vco evt1 0 npn13G2 Nx=10
xrvt1 evt1 0 0 rppd w=10u l=2u
xvt2 vt vb_vco evt2 0 npn13G2 Nx=10
xrvt2 evt2 0 0 rppd w=10u l=2u
xrvl vl 0 0 rppd w=2u l=38u
"""

VECTORS = ["v(vbg)", "v(vreg)", "v(vb_cml)", "v(vb_vco)", "i(vicp)", "i(vunc)", "i(vunv)",
           "i(vbgs)", "i(vbis)", "i(vlds)", "i(vload)", "v(vdd33)"]

# the cells carry .nodeset hints for the operating point; this cold start from
# zero overrides them, else the first time point starts from the hints
COLD = [("xbandgap", "en33 s x pg b e e2 k c1 c2"), ("xbias", "c vr vref nr nd ga gb og pd"),
        ("xldo", "en33 vc vcf nb tail m y x g fb vref dmp")]
COLD_PORTS = "vbg vreg vb_cml vb_vco"


def cold_start():
    nodes = [f"{inst}.{node}" for inst, names in COLD for node in names.split()]
    nodes += COLD_PORTS.split()
    return ".ic " + " ".join(f"v({node})=0" for node in nodes)


def settle_time(t, v, t0, tol=0.01, final=None):
    """Time from t0 until v last leaves the band final*(1 +- tol).

    final defaults to the last sample. Raises ValueError on a garbled input
    or a waveform still outside the band at its end.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if t.size < 2:
        raise ValueError("need at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t or v holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    if not t[0] <= t0 < t[-1]:
        raise ValueError(f"t0 = {t0:g} lies outside the waveform")
    if not tol > 0:
        raise ValueError("tol must be positive")
    final = v[-1] if final is None else float(final)
    if final == 0:
        raise ValueError("the final value is zero, a relative band is undefined")
    after = t >= t0
    outside = np.abs(v[after] - final) > tol * abs(final)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times = t[after]
    if last == times.size - 1:
        raise ValueError("the waveform is still outside the band at its end")
    return times[last + 1] - t0


def tone_amplitude(t, v, frequency, t_start, t_stop):
    """Peak amplitude of the tone at frequency in v over whole cycles of [t_start, t_stop].

    The waveform is resampled uniformly and fitted with an offset, a linear
    drift and the sine and cosine of the tone. Raises ValueError on a garbled
    input or a window shorter than one cycle.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size or t.size < 2:
        raise ValueError("t and v must be 1-D arrays of equal length, at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t or v holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    if not frequency > 0:
        raise ValueError("frequency must be positive")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError("the window lies outside the waveform")
    cycles = int(np.floor((t_stop - t_start) * frequency + 1e-9))
    if cycles < 1:
        raise ValueError("the window is shorter than one cycle")
    grid = t_start + np.arange(cycles * 64) / (64 * frequency)
    x = np.interp(grid, t, v)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), grid - grid.mean(), np.sin(phase), np.cos(phase)])
    coef = np.linalg.lstsq(basis, x, rcond=None)[0]
    return float(np.hypot(coef[2], coef[3]))


NAMES = {"vbg": "v(vbg)", "vreg": "v(vreg)", "vb_cml": "v(vb_cml)", "vb_vco": "v(vb_vco)", "icp": "i(vicp)"}


def figures(w):
    """(name, value) of each figure of the cold start w (time and VECTORS). The levels are
    read as they are, so a bandgap latched in its false state reads its own level; the start
    times are taken against each output's own steady value."""
    missing = [key for key in ["time"] + VECTORS if key not in w]
    if missing:
        raise spice.BenchError(f"vectors missing: {missing}")
    t = w["time"]
    if t.size < 2 or t[-1] < STOP * 0.999:
        raise spice.BenchError(f"the run ends at {t[-1]:g} s, before {STOP:g} s")

    # steady values just before the ripple starts
    steady = (t > RIPPLE_AT - 200e-9) & (t < RIPPLE_AT)
    if steady.sum() < 10:
        raise spice.BenchError("too few samples before the ripple")
    mean = {name: float(np.mean(w[name][steady])) for name in VECTORS}
    yield "vbg_v", mean["v(vbg)"]
    yield "vreg_v", mean["v(vreg)"]
    yield "vb_cml_v", mean["v(vb_cml)"]
    yield "vb_vco_v", mean["v(vb_vco)"]
    yield "icp_ref_ua", mean["i(vicp)"] * 1e6
    yield "i_unit_cml_ua", -mean["i(vunc)"] * 1e6
    yield "i_unit_vco_ua", -mean["i(vunv)"] * 1e6
    load = mean["i(vload)"]
    yield "i_load_ma", load * 1e3
    yield "iq_ua", (mean["i(vlds)"] - load) * 1e6
    yield "i_bandgap_ua", mean["i(vbgs)"] * 1e6
    yield "i_bias_ua", mean["i(vbis)"] * 1e6

    # cold start from the enable edge, against the steady values
    window = t < RIPPLE_AT
    worst = 0.0
    for label in SETTLED:
        key = NAMES[label]
        value = settle_time(t[window], w[key][window], EN_AT, final=mean[key])
        worst = max(worst, value)
        yield f"start_{label}_us", value * 1e6
    yield "start_us", worst * 1e6

    # supply rejection: the last 0.7 us of the 10 MHz ripple
    begin, end = STOP - 700e-9, STOP
    ripple_in = tone_amplitude(t, w["v(vdd33)"], RIPPLE_HZ, begin, end)
    for name, key in (("psrr_10mhz_db", "v(vreg)"), ("vb_vco_rejection_10mhz_db", "v(vb_vco)"),
                      ("vbg_rejection_10mhz_db", "v(vbg)")):
        ripple_out = tone_amplitude(t, w[key], RIPPLE_HZ, begin, end)
        yield name, 20 * np.log10(ripple_in / ripple_out)


def main():
    corner = spice.Corner()
    circuit = CIRCUIT % {"ramp": RAMP, "en_at": EN_AT, "en_rise": EN_AT + 100e-12, "ripple_v": RIPPLE_V,
                         "ripple_hz": RIPPLE_HZ, "ripple_at": RIPPLE_AT}
    deck = corner.deck("supply start and ripple", circuit + cold_start() + "\n" + spice.control(
        f"tran 0.5n {STOP:g} uic", VECTORS, out="tran.txt"))
    folder = corner.run("start", deck)
    w = spice.read_wrdata(folder / "tran.txt")
    try:
        for key, value in figures(w):
            spice.figure(key, value)
    except ValueError as exc:
        raise spice.BenchError(str(exc)) from exc


if __name__ == "__main__":
    main()
