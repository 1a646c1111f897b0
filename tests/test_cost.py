"""The benches' cost accounting: each ngspice run's CPU, each bench's cost line, the table."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cost  # noqa: E402
import spice  # noqa: E402

BURN = [sys.executable, "-c", "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.4: pass"]


def test_run_counted_counts_the_child_alone(tmp_path):
    out, code, cpu = spice.run_counted(BURN, tmp_path)
    assert code == 0
    # 0.4 s of the child's own CPU: a factor of 2 either way is caught
    assert 0.35 < cpu < 0.8


def test_run_counted_keeps_output_and_exit_code(tmp_path):
    out, code, cpu = spice.run_counted(["sh", "-c", "echo one; echo two >&2; exit 3"], tmp_path)
    assert code == 3
    assert "one" in out and "two" in out
    assert not (tmp_path / ".run_output").exists()


def test_run_counted_stops_at_its_limit(tmp_path):
    with pytest.raises(subprocess.TimeoutExpired):
        spice.run_counted(["sleep", "5"], tmp_path, timeout=0.5)


def test_cost_line_only_under_signoff(tmp_path):
    script = "import sys; sys.path.insert(0, %r); import spice" % str(ROOT / "benches")
    plain = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                           env={"PATH": "/usr/bin:/bin"})
    assert "# bench cost" not in plain.stdout
    under = subprocess.run([sys.executable, "-c", script + "\nimport time\nt = time.time()\n"
                            "while time.time() - t < 0.3: pass"],
                           capture_output=True, text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    found = cost.COST.match(under.stdout.strip().splitlines()[-1])
    assert found
    wall, cpu = float(found.group(1)), float(found.group(2))
    assert 0.25 < cpu < 5 and 0.25 < wall < 3


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_table_by_phase_bench_and_corner(tmp_path):
    write_log(tmp_path / "spec" / "vco" / "typ", "# run band_00: 10 s, cpu 9 s\n# run band_01: 12 s, cpu 11 s\n"
              "f_min_ghz = 9.2\n# bench cost: wall 30.0 s, cpu 120.0 s\n")
    write_log(tmp_path / "spec" / "vco" / "slow", "# run band_00: 20 s, cpu 18 s\n")
    write_log(tmp_path / "faults" / "fault_x" / "spec" / "order" / "fast",
              "# bench cost: wall 6.0 s, cpu 60.0 s\n")
    rows = cost.collect(tmp_path)
    by = {(phase, bench, corner): rest for phase, bench, corner, *rest in rows}
    assert by[("spec", "vco", "typ")] == [30.0, 120.0, 20.0, 2]
    # a log without its cost line is listed with the runs it finished, never as zero cost
    assert by[("spec", "vco", "slow")] == [None, None, 18.0, 1]
    assert by[("faults/fault_x", "order", "fast")] == [6.0, 60.0, 0.0, 0]
    text = cost.table(rows)
    assert "no cost line" in text
    assert "benches' CPU in all: 3.0 min over 2 bench runs; 1 without a cost line" in text


def test_garbled_lines_are_not_counted(tmp_path):
    write_log(tmp_path / "spec" / "cp" / "typ", "# run dc: ten s, cpu 5 s\n# bench cost: wall x s, cpu 1 s\n")
    assert cost.collect(tmp_path) == [("spec", "cp", "typ", None, None, 0.0, 0)]


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cost.collect(tmp_path / "absent")
    assert cost.main(["cost.py", str(tmp_path)]) == 1
    assert cost.main(["cost.py"]) == 2
