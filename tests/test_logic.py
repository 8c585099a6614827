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


# fits of the corners

def test_every_corner_has_its_own_fit():
    assert set(logic.FITS) == {"tt", "ss", "ff"}
    for corner, fit in logic.FITS.items():
        assert logic.fit_corner(fit) == corner


def test_plan_fit_is_not_a_corner_fit():
    assert CASES / "fit_plan_tt.txt" not in logic.FITS.values()
    assert read("fit_plan_tt.txt").startswith("# Own test input, made from the plan's figures")


def test_missing_fit_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="no fit file"):
        logic.fit_corner(tmp_path / "fit_tt.txt")


@pytest.mark.parametrize("records", ["vdd 1.2\n", "corner tt\ncorner ss\n", "corner\n", "corner tt ss\n"])
def test_fit_without_one_corner_fails(tmp_path, records):
    fit = tmp_path / "fit.txt"
    fit.write_text("# test fit\n" + records)
    with pytest.raises(logic.BenchError, match="one corner record"):
        logic.fit_corner(fit)


def test_bench_stops_on_a_missing_fit(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "FITS", dict(logic.FITS, ff=tmp_path / "fit_ff.txt"))
    monkeypatch.setattr(sys, "argv", ["logic.py"])
    with pytest.raises(logic.BenchError, match="no fit file"):
        logic.main()


def test_bench_stops_on_a_fit_of_another_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "FITS", dict(logic.FITS, ss=logic.FITS["ff"]))
    monkeypatch.setattr(sys, "argv", ["logic.py"])
    with pytest.raises(logic.BenchError, match="not ss"):
        logic.main()


def test_model_cases_stop_on_a_missing_fit(tmp_path):
    with pytest.raises(logic.BenchError, match="no fit file"):
        logic.model_cases(tmp_path / "nelquad.fit", tmp_path)


# figures over the fits

def test_failures_add_over_the_fits():
    found = logic.combine([{"failures": 2, "oob_flagged": 1}, {"failures": 0, "oob_flagged": 1},
                           {"failures": 1, "oob_flagged": 1}])
    assert found == {"failures": 3, "oob_flagged": 1}


@pytest.mark.parametrize("order", [0, 1])
def test_flag_counts_only_when_every_fit_raised_it(order):
    results = [{"failures": 0, "oob_flagged": 1}, {"failures": 0, "oob_flagged": 0}]
    if order:
        results.reverse()
    assert logic.combine(results)["oob_flagged"] == 0


def test_no_fit_run_fails():
    with pytest.raises(logic.BenchError, match="no fit"):
        logic.combine([])
