"""Held nodes: the kit devices' own inner nodes are left out, the circuit's nodes kept."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402

CELLS = """
.subckt core vdd vss t out
xq1 out t e vss npn13G2 Nx=1
xr1 e vss vss rppd w=1u l=2u
xinner vdd vss out t stage
.ends core
.subckt stage vdd vss a t
xm1 a t vss vss sg13_lv_nmos w=1u l=0.13u
xc1 a vss cap_cmim w=5u l=5u
.ends stage
"""


def test_kit_instances_are_the_devices_not_our_cells():
    found = spice.kit_instances([CELLS])
    assert found == {"xq1", "xr1", "xm1", "xc1"}


def test_inner_nodes_of_devices_are_dropped_and_circuit_nodes_kept():
    values = {"xcore.t": 0.5, "xcore.xq1.t": 0.16, "xcore.xq1.s1": 0.0, "xcore.xr1.dt": 0.0,
              "xcore.xinner.xc1.1": 0.3, "xcore.xinner.t": 0.7, "out": 1.0, "xcore.e": 0.2}
    kept = spice.circuit_nodes(values, [CELLS])
    assert kept == {"xcore.t": 0.5, "xcore.xinner.t": 0.7, "out": 1.0, "xcore.e": 0.2}


def test_a_cell_defined_elsewhere_counts_as_a_device():
    # without the text that defines stage, its instance is taken for a kit device
    assert "xinner" in spice.kit_instances([CELLS.split(".subckt stage")[0]])


def test_garbled_netlist_gives_no_instances():
    assert spice.kit_instances(["this is not a netlist"]) == set()
    with pytest.raises(AttributeError):
        spice.circuit_nodes({1: 0.0}, [CELLS])


class FakeCorner:
    """Runs nothing: fails the decks whose text names a failing start."""

    def __init__(self, failing):
        self.failing = failing
        self.names = []

    def run(self, name, text):
        self.names.append(name)
        if text in self.failing:
            raise spice.BenchError(f"{name}: Error: Transient op failed, timestep too small\nmore")
        return name


def test_start_holds_order_and_contents():
    values = {"xcore.xq1.t": 0.16, "out": 1.0}
    holds = spice.start_holds(values, [CELLS])
    assert [label for label, _ in holds] == ["held", "circuit", "free", "shunted"]
    assert holds[0][1] == values and holds[1][1] == {"out": 1.0} and holds[2][1] == {}
    assert holds[3][1] is None


def test_run_started_takes_the_first_start_that_runs():
    holds = [("held", {"a": 1}), ("circuit", {"b": 2}), ("free", {})]
    corner = FakeCorner(failing={"{'a': 1}"})
    assert spice.run_started(corner, "deck", str, holds) == "deck_circuit"
    assert corner.names == ["deck", "deck_circuit"]
    corner = FakeCorner(failing=set())
    assert spice.run_started(corner, "deck", str, holds) == "deck"


def test_run_started_raises_every_failure_when_none_runs():
    holds = [("held", {"a": 1}), ("free", {})]
    corner = FakeCorner(failing={"{'a': 1}", "{}"})
    with pytest.raises(spice.BenchError, match="held: .*free: "):
        spice.run_started(corner, "deck", str, holds)


class ShuntCorner:
    """Fails every deck without a held out node; answers a shunted operating point with out at 0.7 V."""

    def __init__(self, folder):
        self.folder = folder
        self.texts = []

    def run(self, name, text):
        self.texts.append(text)
        if "rshunt=1e9" in text:
            folder = self.folder / name
            folder.mkdir()
            (folder / "state.raw").write_text("Title: op\nVariables:\n\t0\tv(out)\tvoltage\n"
                                              "\t1\tv(xcore.xq1.t)\tvoltage\nValues:\n0\t0.7\t0.2\n")
            return folder
        if "out=0.7" not in text:
            raise spice.BenchError(f"{name}: Error: Transient op failed, timestep too small")
        return name


def build(start):
    ics = " ".join(f"{node}={value}" for node, value in start.items())
    return f"title\nr1 out 0 1k\n.ic {ics}\n.control\ntran 1p 1n\n.endc\n.end\n"


def test_the_shunted_start_solves_the_previous_deck_and_holds_its_answer(tmp_path):
    corner = ShuntCorner(tmp_path)
    holds = [("held", {"out": 0.1}), ("free", {}), ("shunted", None)]
    assert spice.run_started(corner, "deck", build, holds) == "deck_shunted"
    op = corner.texts[2]
    assert ".option rshunt=1e9" in op and "\nop\n" in op and "tran" not in op
    assert "out=0.7" in corner.texts[3] and ".option rshunt=1e+12" in corner.texts[3]
    assert corner.texts[3].index("rshunt") < corner.texts[3].index(".control")


def test_a_shunted_start_first_solves_the_deck_with_no_start_held(tmp_path):
    corner = ShuntCorner(tmp_path)
    assert spice.run_started(corner, "deck", build, [("shunted", None)]) == "deck_shunted"
    assert ".ic \n" in corner.texts[0] and "rshunt=1e9" in corner.texts[0]
    assert "out=0.7" in corner.texts[1]


def test_the_start_that_ran_is_tried_first_at_the_next_run():
    holds = [("held", {"a": 1}), ("circuit", {"b": 2}), ("free", {})]
    corner = FakeCorner(failing={"{'a': 1}"})
    assert spice.run_started(corner, "one", str, holds) == "one_circuit"
    assert corner.start_ran == "circuit"
    corner.names.clear()
    assert spice.run_started(corner, "two", str, holds) == "two_circuit"
    assert corner.names == ["two_circuit"]
    # it stays first only while it runs: the others follow in their own order
    corner.failing = {"{'a': 1}", "{'b': 2}"}
    corner.names.clear()
    assert spice.run_started(corner, "three", str, holds) == "three_free"
    assert corner.names == ["three_circuit", "three", "three_free"]
    assert corner.start_ran == "free"


def test_start_order_moves_one_label_and_keeps_the_rest():
    holds = [("held", 1), ("circuit", 2), ("free", 3), ("shunted", None)]
    assert [h[0] for h in spice.start_order(holds, "free")] == ["free", "held", "circuit", "shunted"]
    assert [h[0] for h in spice.start_order(holds, "shunted")] == ["shunted", "held", "circuit", "free"]
    assert spice.start_order(holds, None) == holds
    assert spice.start_order(holds, "nokit") == holds


SUPPLY_CELLS = """
.subckt bandgap vdd33 vss en vbg
xq1 c1 b e vss npn13G2 Nx=1
.nodeset v(c1)=1.17 v(b)=1.04 v(vbg)=1.2
.ends bandgap
.subckt bias vdd33 vss vbg en icp_ref vb_cml vb_vco vpark
.nodeset v(vr)=1.2 v(vb_cml)=0.9
.ends bias
.subckt ldo vdd33 vss vbg en vreg
.nodeset v(g)=2.05 v(vreg)=2.5 v(dmp)=0
.ends ldo
.subckt other a b
.nodeset v(z)=1
.ends other
"""


def test_nodeset_nodes_are_the_cells_inner_hints_without_its_ports():
    assert spice.nodeset_nodes(SUPPLY_CELLS, "bandgap") == ["c1", "b"]
    assert spice.nodeset_nodes(SUPPLY_CELLS, "ldo") == ["g", "dmp"]
    assert "z" not in spice.nodeset_nodes(SUPPLY_CELLS, "bias")


def test_nodeset_nodes_of_a_missing_cell_fails():
    with pytest.raises(spice.BenchError):
        spice.nodeset_nodes(SUPPLY_CELLS, "nokit_cell")


def test_power_up_holds_inner_nodes_and_outputs_at_zero_and_ramps_the_loads_in():
    text = spice.power_up_cards(SUPPLY_CELLS, {"vreg": 5.3e-3, "vb_cml": 2e-4})
    held = " ".join(line for line in text.splitlines() if line.startswith(".ic"))
    for node in ("xbandgap.c1", "xbandgap.b", "xbias.vr", "xldo.g", "xldo.dmp", "vbg", "vreg", "vb_cml"):
        assert f"v({node})=0" in held
    assert "xbandgap.vbg" not in held and "xldo.vreg" not in held
    assert "iload_0 vreg 0 pwl(0 0 3u 0 4u 5.300000e-03)" in text
    assert "iload_1 vb_cml 0 pwl(0 0 3u 0 4u 2.000000e-04)" in text
    assert "pwl(0 0 0.2u {vdd33})" in text and "xload" not in text
    assert "xbias vdd33 0 vbg en icp_ref" in text and "ren enp en 1k" in text
    assert "xload vreg 0 0 rppd" in spice.power_up_cards(SUPPLY_CELLS)
