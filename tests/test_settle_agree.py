# Settling agreement tests

import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
# the recorded run's band, preset and first fb edge (tests/cases/settle_tt.txt)
BAND = 6
V_START = 0.57999
FIRST_FB = 2.163333e-9


def limit():
    with open(ROOT / "signoff" / "nelquad.toml", "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == "settle_agree"]
    assert len(rows) == 1 and rows[0]["figure"] == "loop.settle_agree_pct"
    return float(rows[0]["max"])


def recorded():
    table = np.loadtxt(CASES / "settle_tt.txt", comments="#")
    assert np.array_equal(table[:, 0], np.arange(table.shape[0]))
    return table[:, 1] * 1e-12


# known answers

def test_identical_records_read_zero():
    print("identical records")
    errors = recorded()
    assert measure.settle_agree_pct(errors, errors.copy()) == pytest.approx(0, abs=1e-12)


def test_scaled_record_in_both_orders():
    print("model at 1.1 times the transistors, and the other way round")
    errors = recorded()
    assert measure.settle_agree_pct(errors, 1.1 * errors) == pytest.approx(10.0, rel=1e-9)
    assert measure.settle_agree_pct(1.1 * errors, errors) == pytest.approx(100 * 0.1 / 1.1, rel=1e-9)


def test_shifted_record_in_both_orders():
    # rms of -30 and 40 ps is sqrt(1250) ps, of -25 and 45 ps sqrt(1325) ps
    print("model 5 ps behind the transistors, and the other way round")
    transistor = np.array([-30e-12, 40e-12])
    model = transistor + 5e-12
    assert measure.settle_agree_pct(transistor, model) == pytest.approx(500 / np.sqrt(1250))
    assert measure.settle_agree_pct(model, transistor) == pytest.approx(500 / np.sqrt(1325))


def test_flipped_record_reads_twice_its_size():
    print("model that settles from the other side")
    errors = recorded()
    assert measure.settle_agree_pct(errors, -errors) == pytest.approx(200.0)


def test_gap_counts_wherever_it_lies():
    print("one 20 ps gap early or late in the run")
    transistor = np.full(100, -10e-12)
    for cycle in (0, 99):
        model = transistor.copy()
        model[cycle] += 20e-12
        assert measure.settle_agree_pct(transistor, model) == pytest.approx(100 * 2 / np.sqrt(100))


# garbled input

@pytest.mark.parametrize("transistor, model", [
    (np.full(5, -1e-9), np.full(4, -1e-9)),
    (np.full(1, -1e-9), np.full(1, -1e-9)),
    (np.array([-1e-9, np.nan, 0.0]), np.full(3, -1e-9)),
    (np.full(3, -1e-9), np.array([-1e-9, np.inf, 0.0])),
    (np.zeros(4), np.full(4, 1e-12)),
    (np.full((2, 3), -1e-9), np.full((2, 3), -1e-9)),
])
def test_garbled_records_fail(transistor, model):
    print("records that cannot be compared")
    with pytest.raises(MeasureError):
        measure.settle_agree_pct(transistor, model)


def test_settle_start_takes_the_nearest_fb_edge():
    print("first fb edge and error of a settling run")
    ref_edges = np.array([3.1e-9, 8.6e-9])
    fb_edges = np.array([2.1e-9, 7.7e-9])
    errors = measure.phase_errors(ref_edges, fb_edges)
    first_fb, first_error = loop.settle_start(ref_edges, fb_edges, errors)
    assert first_fb == pytest.approx(2.1e-9, abs=1e-18)
    assert first_error == pytest.approx(-1.0e-9, abs=1e-18)
    with pytest.raises(MeasureError):
        loop.settle_start(ref_edges, fb_edges, errors[:1])
    with pytest.raises(MeasureError):
        loop.settle_start(ref_edges, fb_edges, -errors)


def test_settle_capacitance_adds_the_wire():
    print("C2 of the settling run")
    assert loop.settle_capacitance(1.0e-12) == pytest.approx(1.02e-12, abs=1e-18)


# the recorded transistor settling against the real-number model

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("settle_agree")
    print("compiling the model's settling run")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "settle_run.vvp"),
                    str(ROOT / "model" / "nelquad_model.sv"), str(ROOT / "tb" / "step_run.sv")], check=True)
    return folder


def fit_with_c1(folder, scale):
    """The recorded settling fit with C1 scaled."""
    lines = []
    for line in (CASES / "settle_fit_tt.txt").read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["c1"]:
            line = f"c1 {float(fields[1]) * scale:.9g}"
        lines.append(line)
    path = folder / f"settle_c1_{scale:g}.fit"
    path.write_text("\n".join(lines) + "\n")
    return path


def model_run(folder, fit, first_error, cycles, icp_scale):
    arguments = [f"+fit={fit}", f"+band={BAND}", f"+v_start={V_START:.5f}", f"+fb_ns={FIRST_FB * 1e9:.6f}",
                 f"+error_ps={first_error * 1e12:.4f}", f"+cycles={cycles}", f"+icp_scale={icp_scale:g}"]
    text, status, _ = loop.model.run_vvp(folder / "settle_run.vvp", arguments, folder / "run.log")
    assert status == 0, text
    return loop.model_errors(text)


@pytest.mark.parametrize("c1_scale, icp_scale, passes", [
    (1.0, 1.0, True),
    (0.5, 1.0, False),
    (2.0, 1.0, False),
    (1.0, 1.3, False),
])
def test_recorded_settling_against_the_model(bench, c1_scale, icp_scale, passes):
    transistor = recorded()
    model = model_run(bench, fit_with_c1(bench, c1_scale), transistor[0], transistor.size, icp_scale)
    figure = measure.settle_agree_pct(transistor, model)
    print(f"C1 times {c1_scale:g}, Icp times {icp_scale:g}: settle_agree {figure:.2f} %")
    assert model[0] == pytest.approx(transistor[0], abs=1e-15)
    assert (figure <= limit()) == passes


def test_model_run_without_a_fit_fails(bench, monkeypatch):
    print("model settling run with a fit file that is not there")
    monkeypatch.setattr(loop.model, "compile_bench", lambda here, name, controller: bench / "settle_run.vvp")
    here = SimpleNamespace(folder=bench)
    with pytest.raises(simulate.SimulationError):
        loop.model_settle(here, BAND, V_START, bench / "missing.fit", FIRST_FB, -0.95e-9, 10)


def test_model_run_that_misses_the_first_error_fails(bench, monkeypatch):
    print("model settling run whose first error is not the transistors'")
    monkeypatch.setattr(loop.model, "compile_bench", lambda here, name, controller: bench / "settle_run.vvp")
    monkeypatch.setattr(loop.model, "run_vvp", lambda binary, arguments, log: (
        "cycle 0 error_ps -900.0 vctrl_v 0.5\ncycle 1 error_ps -800.0 vctrl_v 0.5\n", 0, 0.1))
    here = SimpleNamespace(folder=bench)
    with pytest.raises(MeasureError):
        loop.model_settle(here, BAND, V_START, CASES / "settle_fit_tt.txt", FIRST_FB, -0.95e-9, 2)
