# Logic bench figure tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_reads_counts():
    found = logic.figures(read("logic_output_good.txt"), ["failures", "oob_flagged"])
    assert found == {"failures": 1, "oob_flagged": 1}


def test_case_lines_are_not_figures():
    with pytest.raises(logic.BenchError):
        logic.figures(read("logic_output_good.txt"), ["lock_us"])


def test_missing_figure_fails():
    with pytest.raises(logic.BenchError, match="unknown_outputs"):
        logic.figures(read("logic_output_good.txt"), ["failures", "unknown_outputs"])


def test_garbled_figure_fails():
    with pytest.raises(logic.BenchError, match="not a count"):
        logic.figures(read("logic_output_garbled.txt"), ["failures", "oob_flagged"])


def test_figure_printed_twice_fails():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.figures(read("logic_output_twice.txt"), ["failures", "oob_flagged"])
