"""Device areas of the datasheet: known answers, and refusal of what the sum can't read."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))
import areas  # noqa: E402

HBT = {"le": 0.9e-6, "we": 0.07e-6}


def test_each_class_has_its_known_area():
    assert areas.device_area("sg13_lv_nmos", {"w": 2e-6, "l": 0.5e-6, "m": 3}, HBT) == ("mos", pytest.approx(3.0))
    assert areas.device_area("rppd", {"w": 1e-6, "l": 4e-6, "b": 1}, HBT) == ("resistor", pytest.approx(8.0))
    assert areas.device_area("cap_cmim", {"w": 10e-6, "l": 5e-6}, HBT) == ("mim", pytest.approx(50.0))
    assert areas.device_area("npn13G2", {"nx": 4}, HBT) == ("hbt_emitter", pytest.approx(4 * 0.9 * 0.07))


def test_a_block_sums_its_devices_and_its_own_subcircuits():
    subcircuits = {
        "stage": ({"fingers": "2"}, ["xm1 a b c c sg13_lv_pmos w={fingers*1u} l=1u",
                                     "cw_a a 0 2f"]),
        "block": ({}, ["xs1 a b c stage fingers=3", "xs2 a b c stage", "xc1 a 0 cap_cmim w=2u l=2u"]),
    }
    found = {}
    areas.walk("block", {}, subcircuits, HBT, found, "block", set())
    assert found["block"]["mos"] == pytest.approx(3.0 + 2.0)
    assert found["block"]["mim"] == pytest.approx(4.0)


def test_unknown_devices_and_m_on_own_cells_are_refused():
    with pytest.raises(areas.AreaError, match="neither a kit device"):
        areas.walk("b", {}, {"b": ({}, ["x1 a b mystery w=1u"])}, HBT, {}, "b", set())
    with pytest.raises(areas.AreaError, match="m= on the project's own"):
        areas.walk("b", {}, {"b": ({}, ["x1 a s m=2"]), "s": ({}, [])}, HBT, {}, "b", set())
    with pytest.raises(areas.AreaError, match="has no l"):
        areas.walk("b", {}, {"b": ({}, ["x1 a b c c sg13_lv_nmos w=1u"])}, HBT, {}, "b", set())
    with pytest.raises(areas.AreaError, match="cannot evaluate"):
        areas.number("{1u*}", {})
