import sys

import pytest

sys.path.insert(0, "benches")
import crossings_report  # noqa: E402


def test_figures_and_rows_are_kept(tmp_path):
    log = tmp_path / "supply@slow_cold.log"
    log.write_text("supply slow_cold: vbg_v=1.2083, start_us=1.7494\n"
                   "row supply_start, met on the schematic: 1.74941 us (at most 2) at slow_cold\n")
    text = crossings_report.section(log)
    assert "## supply at slow_cold" in text
    assert "vbg_v=1.2083, start_us=1.7494" in text
    assert "- supply_start, met on the schematic: 1.74941 us" in text


def test_a_stopped_bench_shows_its_log(tmp_path):
    log = tmp_path / "div@fast_hot_low.log"
    log.write_text("div: n31: timestep too small\nbench div failed\n")
    text = crossings_report.section(log)
    assert "No figures were printed" in text
    assert "timestep too small" in text


def test_a_stop_in_the_figures_line_is_a_stop(tmp_path):
    log = tmp_path / "op@slow_bcs.log"
    log.write_text("op slow_bcs: the command of bench op exited with 1: Error: Transient op failed, "
                   "timestep too small; see command.log\n"
                   "row hbt_avalanche, not measured: 1 of 1 runs gave no value: at slow_bcs\n")
    text = crossings_report.section(log)
    assert "The bench stopped: the command of bench op exited with 1" in text
    assert "Figures:" not in text
    assert "- hbt_avalanche, not measured" in text


def test_no_logs_fails(tmp_path):
    with pytest.raises(SystemExit):
        crossings_report.main(tmp_path)
