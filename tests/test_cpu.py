# CPU summary tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cpu  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_sums_by_bench_and_corner():
    seconds, runs = cpu.totals(CASES / "cpu_run")
    assert seconds["core", "tt"] == pytest.approx(370.5)
    assert runs["core", "tt"] == 2
    assert seconds["loop", "ss"] == pytest.approx(1500.0)
    assert ("loop", "tt") not in seconds


def test_run_without_a_figure_fails():
    with pytest.raises(cpu.CpuError):
        cpu.totals(CASES / "cpu_broken")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(cpu.CpuError):
        cpu.totals(tmp_path)
    assert cpu.main(tmp_path) == 1
