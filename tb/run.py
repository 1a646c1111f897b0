"""Build pll_ctrl for Icarus and run cocotb tests against the edge model.

The cocotb runner prints its commands on stdout: callers that print figures run
these under contextlib.redirect_stdout(sys.stderr), from one thread.
"""

import json
import os
import shutil
import warnings
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "pll_ctrl"
TIMESCALE = ("1ns", "1fs")


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise RuntimeError(f"no RTL in {RTL}")
    return files


def _runner():
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", UserWarning)
        from cocotb import runner
    return runner


def build(build_dir):
    get_runner = _runner().get_runner
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("iverilog is not installed")
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir, timescale=TIMESCALE, always=True)


def run(tests, build_dir, work_dir, environment=None):
    """Run the named cocotb tests; returns the recorded cases and the results of the cocotb run."""
    get_runner, get_results = _runner().get_runner, _runner().get_results

    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    cases = work_dir / "cases.jsonl"
    cases.unlink(missing_ok=True)
    results_xml = work_dir / "results.xml"
    results_xml.unlink(missing_ok=True)
    path = [str(ROOT)] + [p for p in os.environ.get("PYTHONPATH", "").split(os.pathsep) if p]
    env = {"LOGIC_RESULTS": str(cases), "PYTHONPATH": os.pathsep.join(path), **(environment or {})}
    runner = get_runner("icarus")
    runner.test(test_module="tb.pll_ctrl_tests", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                testcase=list(tests), build_dir=build_dir, test_dir=work_dir, results_xml=str(results_xml),
                extra_env=env, seed=1, log_file=work_dir / "sim.log")
    total, failed = get_results(results_xml)
    recorded = [json.loads(line) for line in cases.read_text().splitlines()] if cases.exists() else []
    return recorded, total, failed
