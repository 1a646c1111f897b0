import json
import math
import pathlib
import sys

import pytest

# the project root ahead of benches/, whose model.py would shadow the package
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model.fit import (CORNERS, CornerFit, from_cases, load_fit, read_figures, read_filter,  # noqa: E402
                       read_vco_table, save_fit)


def test_typ_first_values():
    fit = from_cases("typ")
    assert fit.f_ref_hz == 320e6
    assert fit.vctrl_v == pytest.approx([0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
    assert fit.freq_hz[0][0] == pytest.approx(10.165679e9)
    assert fit.freq_hz[1][3] == pytest.approx(10.190461e9)
    assert fit.icp_a == pytest.approx([173.241e-6, 193.025e-6, 212.551e-6, 231.658e-6])
    assert fit.cp_mismatch == pytest.approx(0.0114478)
    assert fit.cp_leak_a == pytest.approx(1.1346e-9)
    assert fit.pfd_reset_s == pytest.approx(0.5 * (278.596 + 282.68) * 1e-12)


def test_filter_follows_the_corner():
    typ, slow, fast = (read_filter(c) for c in ("typ", "slow", "fast"))
    assert typ["r1"] == pytest.approx(4.16e3)
    assert typ["r3"] == pytest.approx(3978.0)
    assert typ["c1"] == pytest.approx(13 * 7.776e-12 + 50e-15)
    assert typ["c2"] == pytest.approx(1.5e-3 * 32.2e-6 ** 2 + 30e-15)
    assert slow["r1"] == pytest.approx(4.16e3 * 1.1)
    assert fast["r1"] == pytest.approx(4.16e3 * 0.9)
    assert slow["c1"] == pytest.approx(13 * 7.776e-12 * 1.1 + 50e-15)
    assert fast["c1"] == pytest.approx(13 * 7.776e-12 * 0.9 + 50e-15)


@pytest.mark.parametrize("corner", CORNERS)
def test_every_corner_builds(corner):
    fit = from_cases(corner)
    assert fit.corner == corner
    assert len(fit.freq_hz) == 16 and all(len(row) == 7 for row in fit.freq_hz)
    # code 0 is the highest band
    assert all(fit.freq_hz[c][3] > fit.freq_hz[c + 1][3] for c in range(15))


def test_round_trip(tmp_path):
    fit = from_cases("slow")
    save_fit(fit, tmp_path / "fit.json")
    assert load_fit(tmp_path / "fit.json") == fit


def garbled(tmp_path, change):
    data = json.loads(json.dumps(from_cases("typ").__dict__))
    change(data)
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    lambda d: d.pop("icp_a"),
    lambda d: d.update(extra=1),
    lambda d: d["freq_hz"].pop(),
    lambda d: d["freq_hz"][3].append(1e10),
    lambda d: d["icp_a"].__setitem__(2, -1e-6),
    lambda d: d["vctrl_v"].reverse(),
    lambda d: d.update(cp_mismatch="1%"),
    lambda d: d["filter"].pop("r3"),
    lambda d: d.update(pfd_reset_s=280.0),
    lambda d: d.update(band_settle_s=0.0),
    lambda d: d.update(vctrl_v=d["vctrl_v"][:2], freq_hz=[row[:2] for row in d["freq_hz"]]),
    lambda d: d.update(vctrl_v=d["vctrl_v"][::2]),
])
def test_garbled_fit_fails(tmp_path, change):
    with pytest.raises(ValueError):
        load_fit(garbled(tmp_path, change))


def test_five_control_points_load(tmp_path):
    def five(d):
        keep = [0, 2, 3, 4, 6]
        d["vctrl_v"] = [d["vctrl_v"][k] for k in keep]
        d["freq_hz"] = [[row[k] for k in keep] for row in d["freq_hz"]]
    fit = load_fit(garbled(tmp_path, five))
    assert len(fit.vctrl_v) == 5 and all(len(row) == 5 for row in fit.freq_hz)


def test_not_a_number_fails():
    fit = from_cases("typ")
    with pytest.raises(ValueError):
        CornerFit(**{**fit.__dict__, "cp_leak_a": math.nan})


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "fit.json"
    save_fit(from_cases("typ"), path)
    path.write_text(path.read_text()[:200])
    with pytest.raises(ValueError):
        load_fit(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_fit(tmp_path / "none.json")
    with pytest.raises(FileNotFoundError):
        from_cases("typ", cases=tmp_path)


def test_garbled_cases_fail(tmp_path):
    table = tmp_path / "table.csv"
    table.write_text("code,vctrl_v,freq_ghz\n0,0.3,10.1\n")
    with pytest.raises(ValueError):
        read_vco_table(table)
    figures = tmp_path / "figures.txt"
    figures.write_text("icp_ua_k0 = 173\nicp_ua_k1 is 190\n")
    with pytest.raises(ValueError):
        read_figures(figures)
    with pytest.raises(ValueError):
        from_cases("worst")
