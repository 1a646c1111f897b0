"""Cost of a signoff run: each command bench's wall and CPU time by corner and sample.

Every command bench imports benches/spice.py, which prints one line at its exit,
"# bench cost: wall W s, cpu C s" (CPU: the bench's own process and every child it
reaped, user and system time); signoff keeps a bench's output in
OUT/spec/BENCH/CORNER/command.log, and a fault's reruns under OUT/faults. This
script reads those logs and prints a table: bench, corner, wall, CPU, and the sum of
the CPU of the ngspice runs that the log lists ("# run NAME: W s, cpu C s"). A log
without its cost line (a bench stopped by its time-out, or killed) is listed as
such, with the runs that it finished; it is never counted as zero.

    python3 benches/cost.py build/signoff/mbato_synth
"""

import pathlib
import re
import sys

COST = re.compile(r"^# bench cost: wall ([0-9.]+) s, cpu ([0-9.]+) s$")
RUN = re.compile(r"^# run (\S+): ([0-9]+) s, cpu ([0-9]+) s$")


def read_log(path):
    """(wall s or None, cpu s or None, ngspice CPU s summed, ngspice runs) of one command.log."""
    wall = cpu = None
    runs_cpu = 0.0
    runs = 0
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        found = COST.match(line.strip())
        if found:
            wall, cpu = float(found.group(1)), float(found.group(2))
            continue
        found = RUN.match(line.strip())
        if found:
            runs += 1
            runs_cpu += float(found.group(3))
    return wall, cpu, runs_cpu, runs


def collect(folder):
    """[(phase, bench, corner, wall, cpu, runs_cpu, runs)] for every command.log under folder,
    phase being 'spec' or the fault's folder name."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is not a folder")
    rows = []
    for log in sorted(folder.rglob("command.log")):
        parts = log.relative_to(folder).parts
        if len(parts) < 4 or "spec" not in parts:
            continue
        at = parts.index("spec")
        if at + 3 != len(parts) - 1:
            continue
        phase = "spec" if at == 0 else "/".join(parts[:at])
        bench, corner = parts[at + 1], parts[at + 2]
        rows.append((phase, bench, corner) + read_log(log))
    return rows


def table(rows):
    """Text of the table and the totals line."""
    lines = [f"{'phase':<34} {'bench':<10} {'corner':<16} {'wall min':>9} {'cpu min':>8} {'ngspice cpu min':>16}"]
    total_cpu = 0.0
    stopped = 0
    for phase, bench, corner, wall, cpu, runs_cpu, runs in rows:
        if cpu is None:
            stopped += 1
            lines.append(f"{phase:<34} {bench:<10} {corner:<16} {'no cost line':>18} "
                         f"{runs_cpu / 60:>16.2f} ({runs} runs finished)")
            continue
        total_cpu += cpu
        lines.append(f"{phase:<34} {bench:<10} {corner:<16} {wall / 60:>9.2f} {cpu / 60:>8.2f} {runs_cpu / 60:>16.2f}")
    lines.append(f"benches' CPU in all: {total_cpu / 60:.1f} min over {len(rows) - stopped} bench runs"
                 + (f"; {stopped} without a cost line" if stopped else ""))
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: cost.py SIGNOFF_OUTPUT_FOLDER", file=sys.stderr)
        return 2
    rows = collect(argv[1])
    if not rows:
        print(f"cost.py: no bench log under {argv[1]}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
