"""Cold start of pll_ctrl with the edge model at a fit: python3 -m tb.cold_start --fit FIT.json

Prints cold_start_us, the later of the lock flag and the phase error settling
within 25 ps, from the enable write, at worst over N = 30 and 31. Exits non-zero
when the simulation fails or the loop does not lock.
"""

import argparse
import contextlib
import sys
import tempfile
from pathlib import Path

from model.fit import load_fit
from tb import run


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--fit", required=True, type=Path)
    parser.add_argument("--work", type=Path, help="folder for the build and the log (default: a temporary one)")
    args = parser.parse_args(argv)
    load_fit(args.fit)

    with tempfile.TemporaryDirectory() as scratch, contextlib.redirect_stdout(sys.stderr):
        work = (args.work or Path(scratch)).resolve()
        run.build(work / "sim_build")
        cases, total, failed = run.run(["cold_start_fit"], work / "sim_build", work / "cold_start",
                                       {"LOGIC_FIT": str(args.fit.resolve())})
    for case in cases:
        print(f"{case['case']}: {'pass' if case['passed'] else 'FAIL'} "
              f"{ {k: v for k, v in case.items() if k not in ('case', 'passed')} }", file=sys.stderr)
    result = [case for case in cases if case["case"] == "cold_start"]
    if total != 1 or failed or len(result) != 1:
        print("cold start: the simulation did not finish", file=sys.stderr)
        return 1
    if not result[0]["passed"]:
        print("cold start: no lock within the phase error limit", file=sys.stderr)
        return 1
    print(f"cold_start_us = {result[0]['cold_start_us']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
