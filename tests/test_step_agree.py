# Step agreement tests

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop as loop_bench  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

_spec = importlib.util.spec_from_file_location("loop_model", ROOT / "model" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

CASES = Path(__file__).resolve().parent / "cases"
STEP = 100e-12
PERIOD = 1 / 180e6
CYCLES = 9
# the loop of the recorded case (tests/cases/step_tt_half.txt)
RECORDED = loop.Loop(icp=198.4e-6, kvco=330.464e6, n_div=32, r=9.00e3, c1=55.38e-12, c2=1.011e-12)


def linear_response(scale=1.0, cycles=CYCLES):
    """Stepped less twin from the linear model, one value a reference cycle from the step on."""
    return loop.phase_step(RECORDED.scaled(icp=scale), STEP, np.arange(cycles) * PERIOD)


def recorded():
    table = np.loadtxt(CASES / "step_tt_half.txt", comments="#")
    return measure.stepped_cycles(table[:, 1] * 1e-12, table[:, 2] * 1e-12, STEP)


# responses of the linear model on both sides

def test_same_model_agrees_exactly():
    assert measure.step_agree_pct(linear_response(), linear_response(), STEP) == pytest.approx(0, abs=1e-9)


def test_pure_drift_gives_zero():
    # a drift common to the step run and its twin leaves the difference alone
    drift = 6.9e-12 * np.arange(CYCLES + 1)
    response = np.concatenate([[0.0], linear_response()])
    transistor = measure.stepped_cycles(response + drift, drift, STEP)
    model = measure.stepped_cycles(response - 2 * drift, -2 * drift, STEP)
    assert measure.step_agree_pct(transistor, model, STEP) == pytest.approx(0, abs=1e-9)


def flipped(response):
    """The same correction taken the wrong way: the error grows from -step instead of closing."""
    return -2 * STEP - response


def test_flipped_model_fails():
    assert measure.step_agree_pct(linear_response(), flipped(linear_response()), STEP) > 20


def test_flipped_transistors_fail():
    with pytest.raises(MeasureError):
        measure.step_agree_pct(flipped(linear_response()), linear_response(), STEP)


@pytest.mark.parametrize("scale", [1.3, 1 / 1.3])
def test_model_with_pump_current_off_by_thirty_percent_fails(scale):
    assert measure.step_agree_pct(linear_response(), linear_response(scale), STEP) > 20


def test_model_within_ten_percent_passes():
    assert measure.step_agree_pct(linear_response(), linear_response(1.1), STEP) < 20


@pytest.mark.parametrize("cycle, share", [(1, 0.0), (2, 50.0), (3, 25.0), (5, 100 / 6)])
def test_share_is_taken_cycle_by_cycle(cycle, share):
    # the last four corrections are 20, 40, 50 and 60 ps, and a 10 ps gap is shared by its own cycle
    transistor = np.array([-100, -90, -80, -60, -50, -40]) * 1e-12
    model = transistor.copy()
    model[cycle] += 10e-12
    assert measure.step_agree_pct(transistor, model, STEP) == pytest.approx(share)


# the recorded transistor response against the linear model

def test_recorded_response_starts_at_the_step():
    response = recorded()
    assert response[0] == pytest.approx(-STEP, abs=1e-15)
    assert response.size == CYCLES


def test_recorded_response_agrees_with_the_linear_model():
    assert measure.step_agree_pct(recorded(), linear_response(), STEP) < 20


@pytest.mark.xfail(strict=True, reason="listed miss: the continuous-time linear model corrects more slowly "
                   "than the recorded loop, which matches it best at about 1.15 times its pump current, "
                   "so the model at 1.3 times reads 12.4 % against the record")
def test_recorded_response_against_scaled_model_fails():
    assert measure.step_agree_pct(recorded(), linear_response(1.3), STEP) > 20


# garbled input

@pytest.mark.parametrize("transistor, model", [
    (np.zeros(5), np.zeros(4)),
    (np.full(3, -50e-12), np.full(3, -50e-12)),
    (np.array([-90, -80, np.nan, -60]) * 1e-12, np.full(4, -70e-12)),
])
def test_garbled_responses_fail(transistor, model):
    with pytest.raises(MeasureError):
        measure.step_agree_pct(transistor, model, STEP)


def test_zero_step_fails():
    with pytest.raises(MeasureError):
        measure.step_agree_pct(linear_response(), linear_response(), 0.0)


def test_twin_without_step_fails():
    errors = np.linspace(0, 10e-12, 10)
    with pytest.raises(MeasureError):
        measure.stepped_cycles(errors, errors, STEP)


# the recorded transistor response against the real-number model's step run

@pytest.fixture(scope="module")
def step_run_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("step_agree") / "step_run.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "nelquad_model.sv"),
                    str(ROOT / "tb" / "step_run.sv")], check=True)
    return image


def real_model(image, scale):
    """The model's stepped less twin response on the recorded run's band, lock point and fit."""
    errors = {}
    for step_ps in (100, 0):
        text = subprocess.run(["vvp", "-n", str(image), f"+fit={CASES / 'fit_loop_tt.txt'}", "+band=7",
                               "+v_start=0.6900", f"+step_ps={step_ps}", "+cycles=12",
                               f"+icp_scale={scale}"], capture_output=True, text=True, check=True).stdout
        errors[step_ps] = loop_bench.model_errors(text)
    return measure.stepped_cycles(errors[100], errors[0], STEP)


def recorded_full():
    table = np.loadtxt(CASES / "step_tt_full.txt", comments="#")
    return table[:, 1] * 1e-12


def test_real_model_agrees_with_the_recorded_transistors(step_run_image):
    transistor = recorded_full()
    response = real_model(step_run_image, 1.0)[:transistor.size]
    assert measure.step_agree_pct(transistor, response, STEP) < 10


@pytest.mark.parametrize("scale", [1.3, 1 / 1.3])
def test_real_model_off_by_thirty_percent_fails(step_run_image, scale):
    transistor = recorded_full()
    response = real_model(step_run_image, scale)[:transistor.size]
    assert measure.step_agree_pct(transistor, response, STEP) > 20
