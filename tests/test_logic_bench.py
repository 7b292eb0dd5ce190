import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "logic"))
import logic_bench  # noqa: E402


def test_reads_the_count():
    text = "cleared in READY: 3\nFAIL 10.0 ns: selects 3\nfailures = 7\n"
    assert logic_bench.read_figure(text, "failures") == 7


def test_zero_is_read_as_zero():
    assert logic_bench.read_figure("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_missing_line_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figure("readouts = 284\n", "failures")


def test_garbled_count_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figure("failures = x\n", "failures")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figure("failures = -1\n", "failures")


def test_two_lines_fail():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figure("failures = 0\nfailures = 2\n", "failures")
