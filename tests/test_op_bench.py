import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import op  # noqa: E402
import spice  # noqa: E402


def raw_text(names, values):
    lines = ["Title: operating point", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'voltage' if name.startswith('v(') else 'current'}" for k, name in enumerate(names)]
    lines.append("Values:")
    lines.append(" 0\t" + f"{values[0]:.9e}")
    lines += [f"\t{value:.9e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def device(path, ic, ib):
    return {f"i(@q.{path}.qnpn13g2[ic])": ic, f"i(@q.{path}.qnpn13g2[ib])": ib}


# reversed_devices: the count that the op bench prints

def test_two_percent_reversed_counts_and_half_a_percent_does_not():
    currents = {"xcore.xq1": (1e-3, -20e-6), "xcore.xq2": (1e-3, -5e-6)}
    assert op.reversed_devices(currents) == [("xcore.xq1", 1e-3, -20e-6)]


def test_forward_base_current_never_counts():
    assert op.reversed_devices({"xq": (1e-3, 5e-6)}) == []


def test_a_device_under_one_microampere_does_not_count():
    # gmin leaves picoamperes of reverse base current in an off device
    assert op.reversed_devices({"xoff": (0.9e-6, -7.6e-12 - 0.5e-6)}) == []
    assert op.reversed_devices({"xon": (1.1e-6, -0.5e-6)}) == [("xon", 1.1e-6, -0.5e-6)]


def test_the_offender_is_found_in_either_order():
    offender, clean = ("xa", (2e-3, -60e-6)), ("xb", (2e-3, 6e-6))
    for order in ((offender, clean), (clean, offender)):
        assert [name for name, _, _ in op.reversed_devices(dict(order))] == ["xa"]


def test_the_threshold_is_a_share_of_the_collector_current():
    # -15 uA is 1.5% of 1 mA but 0.75% of 2 mA
    assert len(op.reversed_devices({"xa": (1e-3, -15e-6), "xb": (2e-3, -15e-6)})) == 1


def test_no_devices_or_a_nan_fails():
    with pytest.raises(ValueError):
        op.reversed_devices({})
    with pytest.raises(ValueError):
        op.reversed_devices({"xq": (float("nan"), -1e-6)})


# hbt_currents and read_raw: the saved device currents

def test_currents_are_read_by_device_from_a_raw_file(tmp_path):
    vectors = {"v(tankp)": 2.5}
    vectors.update(device("xvco.xcore.xq1", 1.25e-3, -30e-6))
    vectors.update(device("xbandgap.xq2", 16e-6, 50e-9))
    vectors["i(@q.xbias.xqr.qnpn13g2[ie])"] = -22e-6
    path = tmp_path / "op.raw"
    path.write_text(raw_text(list(vectors), list(vectors.values())))
    currents = op.hbt_currents(op.read_raw(path))
    assert currents == {"xvco.xcore.xq1": pytest.approx((1.25e-3, -30e-6)),
                        "xbandgap.xq2": pytest.approx((16e-6, 50e-9))}
    assert [name for name, _, _ in op.reversed_devices(currents)] == ["xvco.xcore.xq1"]


def test_the_last_point_of_a_transient_is_read(tmp_path):
    text = raw_text(["time", "v(a)"], [0.0, 1.0]) + " 1\t1.000000000e-12\n\t2.000000000e+00\n"
    path = tmp_path / "tran.raw"
    path.write_text(text)
    assert op.read_raw(path) == {"time": pytest.approx(1e-12), "v(a)": pytest.approx(2.0)}


def test_a_device_with_one_current_missing_fails():
    vectors = device("xq1", 1e-3, 1e-6)
    del vectors["i(@q.xq1.qnpn13g2[ib])"]
    with pytest.raises(ValueError):
        op.hbt_currents(vectors)


def test_no_hbt_currents_fails():
    with pytest.raises(ValueError):
        op.hbt_currents({"v(a)": 1.0})


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(spice.BenchError):
        op.read_raw(tmp_path / "absent.raw")


def test_a_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text("Title: x\nVariables:\n\t0\tv(a)\tvoltage\nValues:\n 0\tnot-a-number\n")
    with pytest.raises(spice.BenchError):
        op.read_raw(path)
    path.write_text(raw_text(["v(a)", "v(b)"], [1.0, 2.0]).replace("\t2.000000000e+00\n", ""))
    with pytest.raises(spice.BenchError):
        op.read_raw(path)
    path.write_text("no raw file at all\n")
    with pytest.raises(spice.BenchError):
        op.read_raw(path)


def test_node_voltages_leave_out_currents_and_inner_device_nodes():
    vectors = {"v(vbg)": 1.2, "v(q.xq1.qnpn13g2#collci)": 2.0, "i(vvdd)": -1e-3}
    assert op.node_voltages(vectors) == {"vbg": 1.2}
    with pytest.raises(ValueError):
        op.node_voltages({"i(vvdd)": -1e-3})


def test_the_first_point_is_read_on_request(tmp_path):
    text = raw_text(["time", "v(a)"], [0.0, 1.0]) + " 1\t1.000000000e-12\n\t2.000000000e+00\n"
    path = tmp_path / "tran.raw"
    path.write_text(text)
    assert op.read_raw(path, 0)["v(a)"] == pytest.approx(1.0)
    with pytest.raises(spice.BenchError):
        op.read_raw(path, 2)
