#!/usr/bin/env python3
"""Flow bench: pll_ctrl through the kit's stock ORFS flow, timed at its slow and fast corners.

Runs flow/run.sh (or reuses its outputs in build/flow when the RTL and the flow's files are
unchanged since), then times the routed netlist with its extracted parasitics in OpenSTA, one
session for each corner with that corner's Liberty alone, the clocks propagated and a 5% derate,
early and late, on cells and nets. Prints, as name = number:

    setup_slack_ns, hold_slack_ns   worst over the slow and fast corners
    setup_slack_CORNER_ns, hold_slack_CORNER_ns
    route_violations                from the detailed router's report, checked against its log
    die_area_um2, core_area_um2, cell_area_um2   of the routed design, from the flow's final report

The parasitics are the flow's one extraction (its RC rules); the slow and fast corners differ in
their Liberty only. Any missing or unreadable report, a failed flow or a failed timing run
exits non-zero.
"""

import hashlib
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402,F401  (its exit line gives this bench's wall and CPU, as every bench's)
WORK = ROOT / "build" / "flow"
DESIGN = "pll_ctrl"
PLATFORM = "ihp-sg13g2"
RESULTS = WORK / "results" / PLATFORM / DESIGN / "base"
REPORTS = WORK / "reports" / PLATFORM / DESIGN / "base"
LOGS = WORK / "logs" / PLATFORM / DESIGN / "base"
SDC = ROOT / "flow" / "constraint.sdc"
STAMP = WORK / "inputs.sha256"

# each corner's Liberty, loaded alone: slow 1.08 V 125 C, fast 1.32 V -40 C
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE = 0.05

# outputs of the flow that the bench reads
NEEDED = (
    RESULTS / "6_final.v",
    RESULTS / "6_final.spef",
    LOGS / "5_2_route.log",
    LOGS / "6_report.json",
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------- parsing

def parse_worst_slack(text):
    """Setup and hold worst slack (ns) from the timing script's output.

    The script prints a line '== setup' and then OpenSTA's 'worst slack max X', and '== hold'
    with 'worst slack min X'.
    Each section must appear once with one finite number.
    """
    found = {}
    for section, side in (("setup", "max"), ("hold", "min")):
        match = re.findall(rf"^== {section}\s*\n(?:(?!== ).*\n)*?worst slack {side} (\S+)\s*$", text, re.M)
        if len(match) != 1:
            raise FlowError(f"timing output has {len(match)} '{section}' sections with a worst slack")
        value = match[0]
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"{section} worst slack is not a number: {value!r}")
        found[section] = float(value)
    return found


def unannotated_drivers(text):
    """Driver pins that OpenSTA lists as having no parasitics (report_parasitic_annotation)."""
    match = re.search(r"^Found (\d+) unannotated drivers\.\s*\n((?:^ \S+\n)*)", text, re.M)
    if not match:
        raise FlowError("timing output has no parasitic annotation report")
    names = match.group(2).split()
    if len(names) != int(match.group(1)):
        raise FlowError(f"parasitic annotation report lists {len(names)} of {match.group(1)} drivers")
    return names


def loaded(name, netlist):
    """Whether a driver (INSTANCE/PIN or a top-level port) connects to anything in the netlist.

    Drivers that connect to nothing, such as the clock tree's dummy loads (whose outputs are left
    open) and inputs that no cell reads, have no wire to extract.
    """
    if "/" in name:
        instance, pin = name.rsplit("/", 1)
        block = re.search(rf"^\s*\S+\s+\\?{re.escape(instance)}\s*\((.*?)\);", netlist, re.M | re.S)
        if not block:
            raise FlowError(f"driver {name} is not in the routed netlist")
        return re.search(rf"\.{re.escape(pin)}\s*\(\s*\S", block.group(1)) is not None
    port = re.escape(name.split("[")[0])
    if not re.search(rf"^\s*(input|inout)\b.*\b{port}\s*;", netlist, re.M):
        raise FlowError(f"driver {name} is neither a pin nor an input of the routed netlist")
    return re.search(rf"\(\s*\\?{re.escape(name)}\s*\)|\bassign\b.*=\s*\\?{re.escape(name)}\s*;",
                     netlist) is not None


def worst_over_corners(per_corner):
    """{corner: {'setup': s, 'hold': h}} -> {'setup': min, 'hold': min}, each over every corner."""
    if set(per_corner) != set(LIBERTY):
        raise FlowError(f"timing corners {sorted(per_corner)} are not {sorted(LIBERTY)}")
    return {kind: min(per_corner[c][kind] for c in per_corner) for kind in ("setup", "hold")}


def parse_drc_report(text):
    """Violations listed in the detailed router's report (one 'violation type:' entry each)."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not re.match(r"^\s+(srcs|bbox|comment)\b", line):
            raise FlowError(f"unread line in the router's report: {line!r}")
    return count


def parse_route_log(text):
    """The detailed router's final violation count from its log.

    The router logs 'Number of violations = N' after each of its iterations; the last
    one before the run's end is the count of the routed design.
    """
    if "Start detail routing" not in text:
        raise FlowError("the route log has no detailed routing")
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", text, re.M)
    if not counts:
        raise FlowError("the route log has no violation count")
    return int(counts[-1])


def route_violations(report_text, log_text):
    """Violations of the routed design: the router's report, which must agree with its log.

    report_text is None when the router wrote no report; that is read as clean only when
    the log's final count is 0.
    """
    logged = parse_route_log(log_text)
    if report_text is None:
        if logged != 0:
            raise FlowError(f"the router logs {logged} violations and wrote no report")
        return 0
    listed = parse_drc_report(report_text)
    if listed != logged:
        raise FlowError(f"the router's report lists {listed} violations, its log {logged}")
    return listed


def parse_area(metrics):
    """Die, core and standard-cell area (um2) from the flow's final-report metrics (a dict)."""
    keys = {
        "die_area_um2": "finish__design__die__area",
        "core_area_um2": "finish__design__core__area",
        "cell_area_um2": "finish__design__instance__area__stdcell",
    }
    found = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise FlowError(f"final report has no usable {key}: {value!r}")
        found[name] = float(value)
    if not found["cell_area_um2"] < found["core_area_um2"] < found["die_area_um2"]:
        raise FlowError(f"areas out of order: {found}")
    return found


# ---------------------------------------------------------------- running

def inputs_digest():
    """Digest of everything the flow reads from the project: the RTL and the flow's own files."""
    files = sorted((ROOT / "rtl").glob("*.sv")) + sorted(
        p for p in (ROOT / "flow").iterdir() if p.suffix in (".mk", ".sdc", ".tcl", ".sh"))
    digest = hashlib.sha256()
    for path in files:
        digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def run_flow():
    digest = inputs_digest()
    if STAMP.is_file() and STAMP.read_text().strip() == digest and all(p.is_file() for p in NEEDED):
        print(f"# reusing the flow's outputs in {WORK.relative_to(ROOT)} (inputs unchanged)")
        return
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    log = WORK / "run.log"
    with log.open("w") as out:
        result = subprocess.run([str(ROOT / "flow" / "run.sh"), "finish"], cwd=ROOT,
                                stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(True)[-30:])
        raise FlowError(f"the flow failed (exit {result.returncode}); end of {log}:\n{tail}")
    missing = [str(p) for p in NEEDED if not p.is_file()]
    if missing:
        raise FlowError(f"the flow left no {', '.join(missing)}")
    STAMP.write_text(digest + "\n")


def timing_script(liberty):
    return f"""\
set_cmd_units -time ns -capacitance pF
read_liberty {liberty}
read_verilog {RESULTS / '6_final.v'}
link_design {DESIGN}
read_spef {RESULTS / '6_final.spef'}
read_sdc {SDC}
set_propagated_clock [all_clocks]
set_timing_derate -early {1 - DERATE:.2f}
set_timing_derate -late {1 + DERATE:.2f}
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -digits 4 -fields {{slew cap fanout}}
report_checks -path_delay min -group_path_count 3 -digits 4 -fields {{slew cap fanout}}
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
exit
"""


def run_timing(corner, folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    liberty = pathlib.Path(flow_home) / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    if not liberty.is_file():
        raise FlowError(f"no Liberty {liberty}")
    if shutil.which("sta") is None:
        raise FlowError("OpenSTA (sta) is not installed")
    script = folder / f"timing_{corner}.tcl"
    script.write_text(timing_script(liberty))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    (folder / f"timing_{corner}.log").write_text(text)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA failed at {corner} (exit {result.returncode}):\n{text[-2000:]}")
    if re.search(r"^Error", text, re.M):
        raise FlowError(f"OpenSTA reported an error at {corner}; see {folder / f'timing_{corner}.log'}")
    netlist = (RESULTS / "6_final.v").read_text()
    missing = [name for name in unannotated_drivers(text) if loaded(name, netlist)]
    if missing:
        raise FlowError(f"loaded drivers with no parasitics at {corner}: {' '.join(missing)}")
    return parse_worst_slack(text)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or WORK / "timing")
    run_flow()
    folder.mkdir(parents=True, exist_ok=True)
    per_corner = {corner: run_timing(corner, folder) for corner in LIBERTY}
    worst = worst_over_corners(per_corner)

    drc = REPORTS / "5_route_drc.rpt"
    violations = route_violations(drc.read_text() if drc.is_file() else None,
                                  (LOGS / "5_2_route.log").read_text())
    area = parse_area(json.loads((LOGS / "6_report.json").read_text()))

    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    for corner, values in per_corner.items():
        print(f"setup_slack_{corner}_ns = {values['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold']:.4f}")
    print(f"route_violations = {violations}")
    for name, value in area.items():
        print(f"{name} = {value:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
