"""The drawn first CML 2/3 cell: the highest input frequency at which it divides by 2 and by 3.

The cell under test is the extracted div23_cml (signoff's netlist) in the first divider
position: divbuf clocks it from a differential sine of 0.4 V a side through 100 ohm a side,
bandgap and bias make vb_cml, as in the loop. Its outputs clock a second div23_cml (the
same extracted cell, as at position 2 of the divider), whose modulus output returns to the
first cell's modulus input and whose outputs drive cml2cmos. p of the first cell comes from
cmos2cml with n31 through 1 kohm, as in the divider; p of the second cell is tied high
through 1 kohm as in the divider; the second cell's modulus input comes from cmos2cml with
its input held high, so the second cell divides by 3 on every cycle. Two runs, one at each
level of n31: with n31 high the pair divides by 7 (the first cell by 2, 2 and 3 in turn, its
swallow timed by the second cell's modulus edges), with n31 low by 6 (the modulus arrives
and the first cell must not swallow). Each run steps the input frequency upward without a
phase jump; a step passes when every period of the pair's output after the guard time is N
input cycles. fmax_ghz is the lower of the two runs' highest passing steps.

The cells have no operating point of their own (AC-coupled clock, latches resting in their
metastable middle), so the run starts from node voltages held by .ic and released at t = 0,
taken from three short runs as the div bench does: the bias side alone, the cells powered up
with their clock held apart, and the bias side again with the cells' vb_cml current.
"""

import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import div  # noqa: E402
import spice  # noqa: E402
from measure import edges  # noqa: E402
from measure.steps import step_counts as steps_counted  # noqa: E402

CELLS = ("divbuf", "bandgap", "bias", "cmos2cml", "cml2cmos")
FREQUENCIES = (9.0, 9.5, 9.97, 10.25, 10.5, 10.75, 11.0, 11.5, 12.0, 12.5, 13.0, 14.0)  # GHz
RATIOS = {1: 7, 0: 6}    # n31 -> the pair's ratio: the first cell 2 + 2 + 3 or 2 + 2 + 2
N = max(RATIOS.values())  # the longest ratio sets the steps' dwell
STEPS_A_CYCLE = 12       # transient steps a cycle of the highest frequency
START = 3e-9             # first step: release of the held nodes and the pair's first cycles
GUARD = 0.5e-9           # after a frequency step, about the pair's delay
CHECKED = 2              # output periods counted at each frequency
TOLERANCE = 0.25         # input cycles
CLOCK_APART = 0.1        # V each side, clock held apart for the operating point
DRIVEN = ("vdd33", "vdd", "vdd33_cells", "vdd_cells", "tank_middle", "n31_source", "back_source", "0")


class Corner(spice.Corner):
    """The corner of this configuration: supplies and temperature, no coil. Its decks hold
    the extracted cell (signoff's netlist) and the schematics of the blocks around it."""

    def deck(self, title, body, parents=()):
        includes = "\n".join(f".include {HERE.parent / 'cells' / (name + '.spice')}" for name in CELLS)
        return super().deck(title, includes + "\n" + body, parents)


def staircase():
    """(start time, frequency, whole input cycles) of each step, and the stop time; each step
    holds a whole number of input cycles, so every step starts at phase zero."""
    steps, t = [], 0.0
    for k, f_ghz in enumerate(FREQUENCIES):
        f = f_ghz * 1e9
        dwell = (START if k == 0 else 0.0) + GUARD + (CHECKED + 1.1) * N / f
        cycles = int(np.ceil(dwell * f))
        steps.append((t, f, cycles))
        t += cycles / f
    return steps, t


def cells_block(vdd, n31, ramp=None):
    """Both cells, their level shifters and loads, as at positions 1 and 2 of the divider."""
    level = f"{vdd:g}"
    source = f"pwl(0 0 {ramp} {level})" if ramp else level
    program = f"pwl(0 0 {ramp} {vdd if n31 else 0:g})" if ramp else f"{vdd if n31 else 0:g}"
    return f"""
vn31 n31_source 0 {program}
rn31 n31_source n31 1k
xprogram vdd33_cells vdd_cells 0 n31 program program_unused vb_cml cmos2cml
xfirst vdd33_cells 0 ckp ckn modulus_first_p modulus_first_n program half_p half_n modulus_out_p modulus_out_n vb_cml div23_cml
xsecond vdd33_cells 0 half_p half_n modulus_second_p modulus_second_n high quarter_p quarter_n modulus_first_p modulus_first_n vb_cml div23_cml
xhigh vdd33_cells high 0 rppd w=1u l=4u
vback back_source 0 {source}
rback back_source modulus_back 1k
xreturn vdd33_cells vdd_cells 0 modulus_back modulus_second_p modulus_second_n vb_cml cmos2cml
xconvert vdd33_cells vdd_cells 0 quarter_p quarter_n quarter cml2cmos
* wires between the cells, as in the divider
cw_half_p half_p 0 5f
cw_half_n half_n 0 5f
cw_quarter_p quarter_p 0 3f
cw_quarter_n quarter_n 0 3f
cw_modulus_first_p modulus_first_p 0 5f
cw_modulus_first_n modulus_first_n 0 5f
cw_modulus_second_p modulus_second_p 0 5f
cw_modulus_second_n modulus_second_n 0 5f
cw_quarter quarter 0 3f
"""


def state_deck(corner, n31, vb, level):
    """The cells and their loads powered up, clock held apart."""
    ramp = "1n"
    body = "\n".join([
        f"vvdd33 vdd33 0 pwl(0 0 {ramp} {corner.vdd33:g})",
        f"vvdd vdd 0 pwl(0 0 {ramp} {corner.vdd:g})",
        f"vvdd33_cells vdd33_cells 0 pwl(0 0 {ramp} {corner.vdd33:g})",
        f"vvdd_cells vdd_cells 0 pwl(0 0 {ramp} {corner.vdd:g})",
        f"vvb vb_cml 0 pwl(0 0 {ramp} {vb:.6g})",
        f"vckp ckp 0 pwl(0 0 {ramp} {level + CLOCK_APART:.6g})",
        f"vckn ckn 0 pwl(0 0 {ramp} {level - CLOCK_APART:.6g})",
        cells_block(corner.vdd, n31, ramp),
        ".control", "set filetype=ascii", "tran 10p 12n 11.9n 10p", "write state.raw",
        "meas tran vb_current find i(vvb) at=11.95n", ".endc"])
    return corner.deck("cell bench: cells' state", body)


def bias_state(corner, name, load_amps):
    state = div.read_raw(corner.run(name, div.bias_deck(corner, load_amps)) / "state.raw")
    if not div.VBG_RANGE[0] < state.get("vbg", 0.0) < div.VBG_RANGE[1]:
        raise spice.BenchError(f"{name}: vbg {state.get('vbg')} V after power-up")
    return state


def prepare(corner, n31, bias):
    """Node voltages for the operating point of the run at this n31; bias: the bias side's
    state without the cells."""
    vb, level = bias["vb_cml"], 0.5 * (bias["ckp"] + bias["ckn"])
    folder = corner.run(f"prepare_state_n31_{n31}", state_deck(corner, n31, vb, level))
    cells = div.read_raw(folder / "state.raw")
    match = re.search(r"^vb_current\s*=\s*(\S+)", (folder / "ngspice.log").read_text(), re.M)
    if not match:
        raise spice.BenchError("prepare: the cells' vb_cml current was not printed")
    bias = bias_state(corner, f"prepare_bias_loaded_n31_{n31}", -float(match.group(1)))
    held = {k: v for k, v in bias.items() if k not in DRIVEN}
    held.update({k: v for k, v in cells.items() if k not in DRIVEN and k not in bias})
    held["ckp"] = bias["ckp"] + CLOCK_APART
    held["ckn"] = bias["ckn"] - CLOCK_APART
    return held


def main_deck(corner, n31, held):
    steps, stop = staircase()
    step = 1.0 / (max(FREQUENCIES) * 1e9 * STEPS_A_CYCLE)
    hold = ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in held.items())
    body = "\n".join([
        f"vvdd33 vdd33 0 {corner.vdd33:g}", f"vvdd vdd 0 {corner.vdd:g}",
        f"vvdd33_cells vdd33_cells 0 {corner.vdd33:g}", f"vvdd_cells vdd_cells 0 {corner.vdd:g}",
        div.bias_block(), cells_block(corner.vdd, n31),
        div.tank_sources(steps, "p", 1), div.tank_sources(steps, "n", -1),
        hold,
        spice.control(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}\nrusage traniter tranpoints trantime",
                      ["v(ckp)", "v(ckn)", "v(half_p)", "v(half_n)", "v(quarter_p)", "v(quarter_n)",
                       "v(modulus_first_p)", "v(modulus_first_n)", "v(vb_cml)"])])
    return corner.deck(f"cell bench: N = {RATIOS[n31]}", body), steps, stop


def step_counts(t_out, steps, stop, n=N, stopped=None):
    """(frequency in GHz, passed, counts) of each step: the periods of the output whose edges
    fall after the step's guard time, in input cycles; a step passes with at least CHECKED
    periods, each n within TOLERANCE. A step that the simulation did not finish fails."""
    return steps_counted(t_out, steps, stop, n, GUARD, START, CHECKED, TOLERANCE, stopped)


def highest_passing(results):
    """The highest step below the first failing one; 0 when the first step fails."""
    fmax = 0.0
    for f_ghz, passed, _ in results:
        if not passed:
            break
        fmax = f_ghz
    return fmax


def first_cell_ratios(t_in, t_half, begin, end):
    """Input cycles in each period of the first cell's output between begin and end, counted
    as input rising edges: a working cell shows only 2 and 3."""
    t_half = t_half[(t_half >= begin) & (t_half <= end)]
    return [int(np.count_nonzero((t_in >= a) & (t_in < b))) for a, b in zip(t_half[:-1], t_half[1:])]


def evaluate(folder, steps, stop, stopped=None, n=7):
    """The highest passing step of a run whose pair divides by n (7: the first cell divides
    by 2 and 3; 6: by 2 alone)."""
    data = spice.read_wrdata(folder / "out.txt")
    t = data["time"]
    out = edges.crossings(t, data["v(quarter_p)"] - data["v(quarter_n)"], 0.0)
    results = step_counts(out, steps, stop, n, stopped)
    if stopped is not None:
        print(f"ngspice stopped at {stopped * 1e9:.3f} ns (timestep too small); the step it stopped "
              "in and every later one count as failed", file=sys.stderr)
    clock = edges.crossings(t, data["v(ckp)"] - data["v(ckn)"], 0.0)
    half = edges.crossings(t, data["v(half_p)"] - data["v(half_n)"], 0.0)
    bounds = [s[0] for s in steps[1:]] + [stop]
    for (f_ghz, passed, counts), (t0, _, _), t1 in zip(results, steps, bounds):
        ratios = first_cell_ratios(clock, half, t0 + GUARD, t1)
        print(f"N = {n}, {f_ghz:.3f} GHz: {'pass' if passed else 'FAIL'}, pair periods "
              f"{np.round(counts, 3).tolist()}, first cell {ratios}", file=sys.stderr)
    fmax = highest_passing(results)
    if all(passed for _, passed, _ in results):
        print(f"N = {n}: no failure up to {FREQUENCIES[-1]} GHz; fmax is a lower bound", file=sys.stderr)
    # at every passing step the first cell must have divided by 2 and 3 (n = 7) or by 2 (n = 6)
    expected = {2, 3} if n == 7 else {2}
    for (f_ghz, passed, _), (t0, _, _), t1 in zip(results, steps, bounds):
        if passed and f_ghz <= fmax:
            ratios = set(first_cell_ratios(clock, half, t0 + GUARD, t1))
            if ratios != expected:
                raise spice.BenchError(f"{f_ghz} GHz: the pair divides by {n} but the first cell by {sorted(ratios)}")
    return fmax


def run(corner, n31, bias):
    """One run at this n31: its highest passing step in GHz."""
    held = prepare(corner, n31, bias)
    text, steps, stop = main_deck(corner, n31, held)
    tag = f"n{RATIOS[n31]}"
    for name in ("out.txt", "ngspice.log"):
        (corner.dir / tag / name).unlink(missing_ok=True)
    try:
        folder, stopped = corner.run(tag, text, timeout=1500), None
    except spice.BenchError:
        # near the cell's limit ngspice can give up on the time step; the steps it finished
        # still count and the rest fail, so a stop can only lower fmax
        folder = corner.dir / tag
        stopped = div.stopped_at(folder)
        if stopped is None:
            raise
    return evaluate(folder, steps, stop, stopped, RATIOS[n31])


def worst(fmax):
    """The lower of the runs' highest passing steps: {n31: GHz}."""
    if set(fmax) != set(RATIOS):
        raise spice.BenchError(f"runs at n31 = {sorted(fmax)}, not {sorted(RATIOS)}")
    return min(fmax.values())


def main():
    corner = Corner()
    bias = bias_state(corner, "prepare_bias", 0.0)
    fmax = {n31: run(corner, n31, bias) for n31 in (1, 0)}
    spice.figure("fmax_n7_ghz", fmax[1])
    spice.figure("fmax_n6_ghz", fmax[0])
    spice.figure("fmax_ghz", worst(fmax))


if __name__ == "__main__":
    try:
        main()
    except spice.BenchError as exc:
        print(f"cell bench: {exc}", file=sys.stderr)
        sys.exit(1)
