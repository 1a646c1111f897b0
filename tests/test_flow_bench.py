import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import bench  # noqa: E402

TIMING = """\
Found 0 unannotated drivers.
Startpoint: band_search.state[1]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk80)
              9.8213   slack (MET)
== setup
worst slack max 7.2345
== hold
worst slack min 0.1180
"""


def test_worst_slack_known_answer():
    assert bench.parse_worst_slack(TIMING) == {"setup": 7.2345, "hold": 0.118}


def test_worst_slack_negative_and_exponent():
    text = TIMING.replace("7.2345", "-1.5e-01").replace("0.1180", "-0.0042")
    assert bench.parse_worst_slack(text) == {"setup": -0.15, "hold": -0.0042}


@pytest.mark.parametrize("text", [
    TIMING.replace("== hold\n", ""),                       # section missing
    TIMING.replace("worst slack max 7.2345\n", ""),            # setup section without its slack
    TIMING.replace("worst slack min 0.1180", "worst slack min INF"),  # nothing timed
    TIMING.replace("worst slack max 7.2345", "worst slack max 7.2x"),  # garbled number
    TIMING + "== setup\nworst slack max 1.0\n",                 # two setup sections
    TIMING.replace("worst slack min", "worst slack max"),   # hold section with a setup figure
    "",
])
def test_worst_slack_bad_input_fails(text):
    with pytest.raises(bench.FlowError):
        bench.parse_worst_slack(text)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_both_orders(order):
    values = {"slow": {"setup": 2.0, "hold": 0.9}, "fast": {"setup": 6.0, "hold": 0.3}}
    per_corner = {corner: values[corner] for corner in order}
    assert bench.worst_over_corners(per_corner) == {"setup": 2.0, "hold": 0.3}


def test_worst_over_corners_needs_both():
    with pytest.raises(bench.FlowError):
        bench.worst_over_corners({"slow": {"setup": 1.0, "hold": 1.0}})


DRC = """\
violation type: Short
\tsrcs: net12 net40
\tbbox = ( 30.24, 51.66 ) - ( 30.44, 51.87 ) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net7 PIN/VDD
\tbbox = ( 12.0, 9.1 ) - ( 12.2, 9.3 ) on Layer Metal1
"""

ROUTE_LOG = """\
[INFO DRT-0194] Start detail routing.
[INFO DRT-0199]   Number of violations = 120.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""


def test_route_violations_known_answer():
    assert bench.route_violations(DRC, ROUTE_LOG) == 2


def test_route_violations_clean():
    clean = ROUTE_LOG.replace("= 2.", "= 0.")
    assert bench.route_violations("", clean) == 0
    assert bench.route_violations(None, clean) == 0


@pytest.mark.parametrize("report,log", [
    (DRC, ROUTE_LOG.replace("= 2.", "= 0.")),          # report and log disagree
    (None, ROUTE_LOG),                                 # no report with violations logged
    (DRC + "garbage line\n", ROUTE_LOG),               # unread line in the report
    (DRC, "[INFO DRT-0194] Start detail routing.\n"),  # no count in the log
    (DRC, ""),                                         # empty log
])
def test_route_violations_bad_input_fails(report, log):
    with pytest.raises(bench.FlowError):
        bench.route_violations(report, log)


METRICS = {
    "finish__design__die__area": 64483,
    "finish__design__core__area": 47056.5,
    "finish__design__instance__area__stdcell": 21012.3,
}


def test_area_known_answer():
    assert bench.parse_area(METRICS) == {
        "die_area_um2": 64483.0, "core_area_um2": 47056.5, "cell_area_um2": 21012.3}


@pytest.mark.parametrize("change", [
    {"finish__design__core__area": None},
    {"finish__design__die__area": "N/A"},
    {"finish__design__instance__area__stdcell": 0},
    {"finish__design__core__area": 70000.0},   # core larger than the die
])
def test_area_bad_input_fails(change):
    metrics = dict(METRICS)
    metrics.update(change)
    with pytest.raises(bench.FlowError):
        bench.parse_area(metrics)


def test_area_missing_key_fails():
    metrics = dict(METRICS)
    del metrics["finish__design__die__area"]
    with pytest.raises(bench.FlowError):
        bench.parse_area(metrics)


ANNOTATION = """\
Found 3 unannotated drivers.
 pwdata[7]
 clkload0/Y
 _1921_/Y
Found 0 partially unannotated drivers.
"""

NETLIST = """\
module pll_ctrl (clk80, pwdata);
 input clk80;
 input [7:0] pwdata;
 sg13g2_inv_1 clkload0 (.A(clknet_5_1__leaf_clk80));
 sg13g2_a22oi_1 _1921_ (.A1(_0290_),
    .B1(\\band_counter.rise_count[0] ),
    .Y(_0296_));
 sg13g2_buf_1 input3 (.A(pwdata[3]),
    .X(net3));
endmodule
"""


def test_unannotated_drivers_known_answer():
    assert bench.unannotated_drivers(ANNOTATION) == ["pwdata[7]", "clkload0/Y", "_1921_/Y"]


@pytest.mark.parametrize("text", [
    ANNOTATION.replace("Found 3", "Found 4"),  # count and list disagree
    "Found 0 partially unannotated drivers.\n",  # no report
])
def test_unannotated_drivers_bad_input_fails(text):
    with pytest.raises(bench.FlowError):
        bench.unannotated_drivers(text)


def test_loaded_drivers():
    assert not bench.loaded("pwdata[7]", NETLIST)   # input that no cell reads
    assert bench.loaded("pwdata[3]", NETLIST)
    assert not bench.loaded("clkload0/Y", NETLIST)  # dummy load, output open
    assert bench.loaded("_1921_/Y", NETLIST)


@pytest.mark.parametrize("name", ["nosuch/Y", "nosuch_port"])
def test_loaded_unknown_driver_fails(name):
    with pytest.raises(bench.FlowError):
        bench.loaded(name, NETLIST)
