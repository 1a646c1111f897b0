#!/usr/bin/env python3
"""Logic bench: the cocotb tests of pll_ctrl against the edge model, and the Icarus reset test.

Prints failures (failed, missing and crashed cases of the cocotb tests, listed
misses included) and reset_unknown_outputs. Exits non-zero when a simulator
cannot run.
"""

import concurrent.futures
import contextlib
import os
import pathlib
import re
import shutil
import subprocess
import sys

import spice

ROOT = spice.ROOT
sys.path.insert(0, str(ROOT))

from tb import run as cocotb_run  # noqa: E402

# two groups of about equal length, run BENCH_JOBS at a time
GROUPS = (
    {"tests": ("sweep_typ", "sweep_slow", "sweep_fast", "loss_of_lock", "n31_change", "manual_band"),
     "part": "0/2"},
    {"tests": ("sweep_typ", "sweep_slow", "sweep_fast", "unreachable", "cold_start_corners"),
     "part": "1/2"},
)

# failing cases kept in the bench: name and reason (each still counts as a failure)
KNOWN_MISSES = {}


def reset_test(work):
    """Icarus reset test: the number of output checks that read X or Z."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise spice.BenchError("iverilog is not installed")
    image = work / "reset_tb.vvp"
    sources = [str(ROOT / "tb" / "reset_tb.sv")] + [str(p) for p in cocotb_run.sources()]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, capture_output=True, text=True)
    if build.returncode != 0:
        raise spice.BenchError(f"reset test does not compile:\n{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    (work / "reset_tb.log").write_text(result.stdout + result.stderr)
    unknown = re.search(r"^reset_unknown_outputs = (\d+)$", result.stdout, re.M)
    checks = re.search(r"^reset_checks = (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or not unknown or not checks or int(checks.group(1)) == 0:
        raise spice.BenchError(f"reset test did not finish:\n{result.stdout}{result.stderr}")
    for line in result.stdout.splitlines():
        if line.startswith("unknown output"):
            print(line)
    return int(unknown.group(1))


def run_group(index, build_dir, work):
    group = GROUPS[index]
    cases, total, failed = cocotb_run.run(group["tests"], build_dir, work / f"group{index}",
                                          {"LOGIC_SWEEP_PART": group["part"]})
    if total != len(group["tests"]):
        raise spice.BenchError(f"group {index}: {total} of {len(group['tests'])} cocotb tests ran")
    return cases, failed


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    jobs = max(1, int(os.environ.get("BENCH_JOBS", "1")))

    unknown = reset_test(work)

    # the cocotb runner's messages go to stderr, so stdout carries this bench's lines only
    build_dir = work / "sim_build"
    with contextlib.redirect_stdout(sys.stderr):
        cocotb_run.build(build_dir)
        with concurrent.futures.ThreadPoolExecutor(min(jobs, len(GROUPS))) as pool:
            results = list(pool.map(lambda i: run_group(i, build_dir, work), range(len(GROUPS))))

    cases = [case for group_cases, _ in results for case in group_cases]
    crashed = sum(failed for _, failed in results)
    if not cases:
        raise spice.BenchError("the cocotb tests recorded no case")
    names = [case["case"] for case in cases]
    if len(set(names)) != len(names):
        raise spice.BenchError("a case was recorded twice")

    misses = [case for case in cases if not case["passed"]]
    for case in misses:
        reason = KNOWN_MISSES.get(case["case"], "")
        detail = {k: v for k, v in case.items() if k not in ("case", "passed")}
        print(f"miss {case['case']} {detail} {reason}".rstrip())
    for name in KNOWN_MISSES:
        if name not in names:
            print(f"miss {name} not recorded")
    cold = [case["cold_start_us"] for case in cases
            if case["case"].startswith("cold_start_") and case.get("cold_start_us") is not None]
    print(f"cases: {len(cases)} recorded, {len(misses)} failed, {crashed} cocotb tests crashed or failed")
    if cold:
        print(f"cold start at the first-value fits: {max(cold):.2f} us at worst")

    spice.figure("failures", len(misses) + crashed + sum(1 for name in KNOWN_MISSES if name not in names))
    spice.figure("reset_unknown_outputs", unknown)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, RuntimeError, SystemExit, subprocess.SubprocessError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
