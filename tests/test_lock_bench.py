import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lock  # noqa: E402
import spice  # noqa: E402

CELLS = """
.subckt inner a b vss
xr1 a mid vss rppd w=1u l=2u ; only resistors at mid
xr2 mid b vss rppd w=1u l=2u
xc b vss cap_cmim w=5u l=5u
.ends inner
.subckt outer top vss
xone top low vss inner
r3 low chain 1k
+ $ continued card
r4 chain vss 1k
xq top low e vss npn13G2 Nx=1
.ends outer
"""

RAW = """Title: test
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(xtop.a)\tvoltage
\t1\tv(xtop.xq.n#b)\tvoltage
\t2\ti(vpin)\tcurrent
\t3\tv(xtop.b)\tvoltage
Values:
 0\t1.25
\t0.5
\t-2e-06
\t0.75
"""


def test_resistor_only_nodes_follow_the_hierarchy():
    nodes = spice.resistor_only_nodes([CELLS], "xtop", "outer")
    assert nodes == {"xtop.xone.mid", "xtop.chain"}


def test_resistor_only_nodes_need_the_cell():
    with pytest.raises(spice.BenchError):
        spice.resistor_only_nodes([CELLS], "xtop", "missing")


def test_read_raw_point_keeps_node_voltages_only(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    assert spice.read_raw_point(path) == {"xtop.a": 1.25, "xtop.b": 0.75}
    assert spice.read_raw_current(path, "vpin") == pytest.approx(-2e-6)


@pytest.mark.parametrize("text", ["", "Variables:\nValues:\n", RAW.replace("\t0.75", ""),
                                  RAW.replace("0.75", "nan"), RAW.replace("1.25", "x")])
def test_read_raw_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "state.raw"
    path.write_text(text)
    with pytest.raises(spice.BenchError):
        spice.read_raw_point(path)


def test_read_raw_rejects_a_missing_file_or_source(tmp_path):
    with pytest.raises(spice.BenchError):
        spice.read_raw_point(tmp_path / "none.raw")
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    with pytest.raises(spice.BenchError):
        spice.read_raw_current(path, "vother")


def test_loop_without_leaves_out_the_named_instances_only():
    text = lock.loop_without(lock.SUPPLY_BLOCKS + lock.DIVIDER_PARTS)
    words = [line.split()[0] for line in text.splitlines() if line.split()]
    assert ".subckt" in words and "pll_open" in text and "pll_top" not in text
    for name in lock.SUPPLY_BLOCKS + lock.DIVIDER_PARTS:
        assert name not in words
    assert "xvco" in words and "xcp" in words
    with pytest.raises(spice.BenchError):
        lock.loop_without(("xmissing",))


def test_self_heating_goes_off_on_npn13g2_only():
    text = "\n".join(["xq c b e vss npn13G2 Nx=1 ; 15 uA", "xr a b vss rppd w=1u l=2u",
                      "xq2 c b e vss npn13G2 Nx=8", "* xq3 c b e vss npn13G2"])
    lines = lock.without_self_heating(text).splitlines()
    assert lines[0] == "xq c b e vss npn13G2 Nx=1 selft=0 ; 15 uA"
    assert lines[1] == "xr a b vss rppd w=1u l=2u"
    assert lines[2] == "xq2 c b e vss npn13G2 Nx=8 selft=0"
    assert lines[3] == "* xq3 c b e vss npn13G2"
