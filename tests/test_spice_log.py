import sys

import pytest

sys.path.insert(0, "benches")
import spice  # noqa: E402


def test_title_echo_is_not_a_message():
    spice.check_log("deck", "Circuit: detector at zero phase error\nNo. of Data Rows : 10\n", 0)


def test_error_line_fails():
    with pytest.raises(spice.BenchError):
        spice.check_log("deck", "Circuit: pump\nError: no such vector v(x)\n", 0)


def test_exit_code_fails():
    with pytest.raises(spice.BenchError):
        spice.check_log("deck", "Circuit: pump\n", 1)
