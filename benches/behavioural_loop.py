"""Settling of the behavioural reference loop from a phase error.

Runs benches/behavioural_loop.cir with the given KVCO and start error and
prints the largest phase error at the PFD inputs over the last 50 reference
cycles and the time from which every edge stays within the settling bound.
A development bench: plain ngspice, no kit.
"""

import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges, phase  # noqa: E402

DECK = ROOT / "benches" / "behavioural_loop.cir"
LEVEL = 0.6
HELD = 50


def deck(params):
    text = DECK.read_text()
    for name, value in params.items():
        pattern = re.compile(rf"^\.param {name}=.*$", re.MULTILINE)
        if not pattern.search(text):
            raise SystemExit(f"{DECK.name} has no .param {name}")
        text = pattern.sub(f".param {name}={value!r}", text)
    return text


def read_raw(path):
    """Real vectors of an ngspice binary raw file."""
    blob = pathlib.Path(path).read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise SystemExit(f"{path}: not a binary raw file")
    header = blob[:mark].decode().splitlines()
    count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
    start = header.index("Variables:") + 1
    names = [header[start + i].split()[1] for i in range(count)]
    data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=mark + len("Binary:\n"))
    data = data.reshape(points, count)
    return {name: data[:, i] for i, name in enumerate(names)}


def settling(t_ref, err, bound):
    """Time of the first reference edge from which every |error| stays within bound."""
    outside = np.nonzero(np.abs(err) > bound)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if err.size - first < HELD:
        raise SystemExit(f"the error stays within {bound * 1e12:.0f} ps for only {err.size - first} cycles")
    return t_ref[first]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kvco", type=float, default=200e6, help="Hz/V")
    parser.add_argument("--perr", type=float, default=100e-12, help="start phase error t_fb - t_ref (s)")
    parser.add_argument("--df", type=float, default=0.0, help="vco preset error (Hz) at vctrl 0.6 V")
    parser.add_argument("--n", type=int, default=31)
    parser.add_argument("--tstop", type=float, default=4e-6)
    parser.add_argument("--tmax", type=float, default=2e-12)
    parser.add_argument("--bound", type=float, default=25e-12)
    parser.add_argument("--dir", type=pathlib.Path, default=pathlib.Path.cwd())
    args = parser.parse_args()
    args.dir.mkdir(parents=True, exist_ok=True)
    params = {"kvco": args.kvco, "perr": args.perr, "n": args.n, "f0": args.n * 320e6 + args.df,
              "tstop": args.tstop, "tmax": args.tmax}
    (args.dir / "deck.cir").write_text(deck(params))
    done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=args.dir, capture_output=True, text=True,
                          timeout=3600)
    (args.dir / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise SystemExit(f"ngspice failed, see {args.dir / 'ngspice.log'}")
    wave = read_raw(args.dir / "behavioural_loop.raw")
    t = wave["time"]
    t_ref = edges.crossings(t, wave["v(ref)"], LEVEL)
    t_fb = edges.crossings(t, wave["v(fb)"], LEVEL)
    err = phase.phase_error(t_ref, t_fb)
    t_ref = t_ref[:err.size]
    np.savetxt(args.dir / "phase_error.txt", np.column_stack([t_ref, err]), header="t_ref err")
    up = edges.crossings(t, wave["v(up)"], 0.5)
    up_fall = edges.crossings(t, wave["v(up)"], 0.5, rising=False)
    tail = t > t[-1] - HELD / 320e6
    print(f"phase_err_ps = {phase.max_abs_error(t_ref, t_fb, last=HELD) * 1e12:.4g}")
    print(f"first_err_ps = {err[0] * 1e12:.4g}")
    print(f"peak_err_ps = {np.max(np.abs(err)) * 1e12:.4g}")
    rises = up[up < t[-1] - 1e-9][-HELD:]
    falls = up_fall[np.searchsorted(up_fall, rises)]
    print(f"up_pulse_ps = {np.median(falls - rises) * 1e12:.4g}")
    print(f"vctrl_end = {np.mean(wave['v(vctrl)'][tail]):.5g}")
    print(f"settle_us = {settling(t_ref, err, args.bound) * 1e6:.4g}")


if __name__ == "__main__":
    main()
