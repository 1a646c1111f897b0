"""Generates the datasheet's PNGs in doc/ (not run in CI; needs doc/requirements.txt):
tuning.png from tests/cases/vco_table_{typ,slow,fast}.csv (vco bench tables, their first
line names the run), lock_transient.png from a lock bench run's folder (its lock_closed_n31 and
lock_closed_n30 cycles.csv), and
phase_noise_sources.png from the printed figures of a vco_pn bench run (its command.log).

    python3 doc/plots.py tuning
    python3 doc/plots.py lock PATH/spec/lock/typ --run "NAME OF THE RUN"
    python3 doc/plots.py phase-noise PATH/command.log --run "NAME OF THE RUN"
"""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DOC = pathlib.Path(__file__).resolve().parent
ROOT = DOC.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import lock as lock_bench  # noqa: E402
import vco_pn as vco_pn_bench  # noqa: E402

CORNERS = ("typ", "slow", "fast")
BANDS = 16
F_LOW_GHZ = 9.55
F_HIGH_GHZ = 9.97
OUTPUTS_GHZ = (9.60, 9.92)
LOCK_LIMIT_PS = 25
PN_LIMIT_DBC = -102
DPI = 100
LIMIT_BYTES = 150_000


class PlotError(Exception):
    pass


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > LIMIT_BYTES:
        raise PlotError(f"{path.name} is {size} bytes, over {LIMIT_BYTES}")
    print(f"{path.relative_to(ROOT)}: {size} bytes")


def read_table(corner):
    """(run line, code, vctrl, frequency in GHz) of one corner's vco table."""
    path = ROOT / "tests" / "cases" / f"vco_table_{corner}.csv"
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise PlotError(f"{path.name}: no first line naming its run")
    if lines[1].strip() != "code,vctrl_v,freq_ghz":
        raise PlotError(f"{path.name}: columns '{lines[1]}', expected code,vctrl_v,freq_ghz")
    data = np.loadtxt(path, delimiter=",", skiprows=2, ndmin=2)
    codes = data[:, 0].astype(int)
    if sorted(set(codes)) != list(range(BANDS)):
        raise PlotError(f"{path.name}: codes {sorted(set(codes))}, expected 0 to {BANDS - 1}")
    return lines[0].lstrip("# ").strip(), codes, data[:, 1], data[:, 2]


def tuning():
    tables = {corner: read_table(corner) for corner in CORNERS}
    runs = set()
    for corner, table in tables.items():
        match = re.search(r"signoff run on commit \w+", table[0])
        if not match:
            raise PlotError(f"vco_table_{corner}.csv: its first line names no signoff run")
        runs.add(match.group(0))
    figure, axes = plt.subplots(1, 3, figsize=(10, 4), sharey=True)
    colours = plt.cm.viridis(np.linspace(0, 0.95, BANDS))
    for axis, corner in zip(axes, CORNERS):
        _, codes, vctrl, frequency = tables[corner]
        for code in range(BANDS):
            chosen = codes == code
            order = np.argsort(vctrl[chosen])
            axis.plot(vctrl[chosen][order], frequency[chosen][order], color=colours[code], lw=1.2,
                      label=f"{code}" if code in (0, 5, 10, 15) else None)
        for level in (F_LOW_GHZ, F_HIGH_GHZ):
            axis.axhline(level, color="0.4", ls="--", lw=0.8)
        for level in OUTPUTS_GHZ:
            axis.axhline(level, color="tab:red", ls=":", lw=0.8)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("output frequency (GHz)")
    axes[0].legend(title="band code", fontsize=7, title_fontsize=7, loc="lower left")
    figure.suptitle("VCO tuning, 16 bands (schematic, vco bench, " + "; ".join(sorted(runs)) + ")\n"
                    "dashed: 9.55 and 9.97 GHz range, dotted: 9.60 and 9.92 GHz outputs", fontsize=9)
    figure.tight_layout()
    save(figure, "tuning.png")


CYCLE_HEADER = "t_ref,t_fb_minus_t_ref,vctrl_cycle_mean,c1_cycle_mean"


def read_cycles(path):
    """(time ns, error ps, vctrl V, C1 V) of a closed run's cycles.csv."""
    path = pathlib.Path(path)
    if not path.exists():
        raise PlotError(f"{path} not found")
    header = path.read_text().splitlines()[0].strip()
    if header != CYCLE_HEADER:
        raise PlotError(f"{path}: header '{header}', expected {CYCLE_HEADER}")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != 4 or data.shape[0] <= lock_bench.HELD_CYCLES or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: {data.shape[0]} rows of {data.shape[1]} finite columns, "
                        f"expected more than {lock_bench.HELD_CYCLES} rows of 4")
    return data[:, 0] * 1e9, data[:, 1] * 1e12, data[:, 2], data[:, 3]


def lock(folder, run):
    """Both modes' closed runs of one lock bench run (lock_closed_n31, lock_closed_n30 in folder)."""
    folder = pathlib.Path(folder)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    # cycles.csv leaves out the run's last reference edge (its vctrl mean has no cycle after it),
    # so the bench's last 50 errors are the table's last 49 and that edge: the legend gives the
    # bench's own figure from its command.log
    held = slice(-(lock_bench.HELD_CYCLES - 1), None)
    printed = read_figures(folder / "command.log")
    for n, color in ((31, "tab:blue"), (30, "tab:orange")):
        time_ns, error_ps, vctrl, c1 = read_cycles(folder / f"lock_closed_n{n}" / "cycles.csv")
        name = f"phase_err_n{n}_ps"
        if name not in printed:
            raise PlotError(f"{folder / 'command.log'}: no {name}")
        # the first cycle is the open loop's, before closure: the plot starts at closure
        shown = time_ns >= lock_bench.T_CLOSE * 1e9
        top.plot(time_ns[shown], error_ps[shown], ".-", ms=2.5, lw=0.8, color=color,
                 label=f"N = {n}: {printed[name]:.2f} ps")
        bottom.plot(time_ns[shown], (vctrl[shown] - c1[shown][-1]) * 1e3, color=color, lw=1)
        bottom.plot(time_ns[shown], (c1[shown] - c1[shown][-1]) * 1e3, color=color, lw=1, ls="--")
        start, end = time_ns[held][0], time_ns[-1]
    for level in (-LOCK_LIMIT_PS, LOCK_LIMIT_PS):
        top.axhline(level, color="tab:red", ls="--", lw=0.8)
    for axis in (top, bottom):
        axis.axvspan(start, end, color="0.88")
        axis.grid(alpha=0.3)
    top.set_ylabel("t_fb - t_ref (ps)")
    top.legend(fontsize=8, title="largest over the last 50 cycles (shaded)", title_fontsize=8)
    top.set_title("Whole loop on transistors: phase error per reference cycle from closure\n"
                  f"{run}; limit {LOCK_LIMIT_PS} ps over the last {lock_bench.HELD_CYCLES} cycles", fontsize=9)
    bottom.set_ylabel("mV from final C1")
    bottom.set_xlabel("time (ns); solid: vctrl, dashed: C1 node (cycle means)")
    figure.tight_layout()
    save(figure, "lock_transient.png")


def read_figures(path):
    """{name: value} of the 'name = value' lines a bench printed."""
    path = pathlib.Path(path)
    if not path.exists():
        raise PlotError(f"{path} not found")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: unread figure '{line.strip()}'") from None
    return figures


def phase_noise(path, run):
    figures = read_figures(path)
    names = {"pn_100khz_dbc": 1e5, "pn_1mhz_dbc": 1e6, "pn_10mhz_dbc": 1e7}
    missing = [name for name in names if name not in figures]
    missing += [f"share_{source}_pct" for source in vco_pn_bench.SOURCES
                if f"share_{source}_pct" not in figures]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    shares = {source: figures[f"share_{source}_pct"] for source in vco_pn_bench.SOURCES}
    if abs(sum(shares.values()) - 100) > 1:
        raise PlotError(f"{path}: shares add up to {sum(shares.values()):.2f}%, not 100%")
    total = figures["pn_1mhz_dbc"]
    order = sorted(shares, key=shares.get)

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 4), gridspec_kw={"width_ratios": [3, 2]})
    values = [shares[source] for source in order]
    left.barh(order, values, color="tab:blue")
    for row, source in enumerate(order):
        share = shares[source]
        label = f"{share:.1f}%" + (f", {total + 10 * np.log10(share / 100):.1f} dBc/Hz" if share > 0 else "")
        left.text(share + 1, row, label, va="center", fontsize=7)
    left.set_xlim(0, max(values) * 1.6 + 5)
    left.set_xlabel("share of L at 1 MHz (%)")
    left.set_title(f"by source at 1 MHz: total {total:.2f} dBc/Hz", fontsize=9)
    left.grid(axis="x", alpha=0.3)

    offsets = np.array(list(names.values()))
    levels = np.array([figures[name] for name in names])
    right.semilogx(offsets, levels, "o-", color="tab:blue")
    for offset, level in zip(offsets, levels):
        right.annotate(f"{level:.1f}", (offset, level), textcoords="offset points", xytext=(5, 5), fontsize=7)
    right.plot([1e6], [PN_LIMIT_DBC], "v", color="tab:red", label=f"limit {PN_LIMIT_DBC} dBc/Hz")
    right.set_xlabel("offset (Hz)")
    right.set_ylabel("L (dBc/Hz)")
    right.set_title("total", fontsize=9)
    right.legend(fontsize=7)
    right.grid(alpha=0.3, which="both")
    figure.suptitle("VCO phase noise at 9.92 GHz, estimate from the ISF and .noise (schematic)\n" + run,
                    fontsize=9)
    figure.tight_layout()
    save(figure, "phase_noise_sources.png")


def main():
    parser = argparse.ArgumentParser(description="the datasheet's plots")
    commands = parser.add_subparsers(dest="plot", required=True)
    commands.add_parser("tuning")
    for name in ("lock", "phase-noise"):
        command = commands.add_parser(name)
        command.add_argument("path")
        command.add_argument("--run", required=True, help="the run that made the input, as the plot names it")
    arguments = parser.parse_args()
    try:
        if arguments.plot == "tuning":
            tuning()
        elif arguments.plot == "lock":
            lock(arguments.path, arguments.run)
        else:
            phase_noise(arguments.path, arguments.run)
    except (PlotError, OSError, ValueError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
