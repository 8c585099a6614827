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


def test_faults_sum_their_own_runs():
    seconds, runs = cpu.fault_totals(CASES / "cpu_run")
    assert seconds["fault_slow"] == pytest.approx(300.0)
    assert runs["fault_slow"] == 2
    assert seconds["fault_none"] == 0.0


def test_fault_run_without_a_figure_fails():
    with pytest.raises(cpu.CpuError):
        cpu.fault_totals(CASES / "cpu_broken_fault")
    assert cpu.main(CASES / "cpu_broken_fault") == 1


def test_whole_sum_counts_benches_and_faults(capsys):
    assert cpu.main(CASES / "cpu_run") == 0
    assert capsys.readouterr().out.splitlines()[-1].endswith(": 2170 s")
