# Lock point and gain from three runs of the core alone

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import fixtures  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = oscillator.CLOSE_VCTRL
TARGET = fixtures.F_TARGET


def oscillator_curve(v_true, gain=330e6, curvature=-262e6):
    """A quadratic oscillator that meets the target at v_true with the given gain there."""
    def frequency(v):
        v = np.asarray(v, dtype=float)
        return TARGET + gain * (v - v_true) + curvature * (v - v_true) ** 2
    return frequency


def test_first_guess_from_bands_7_and_8():
    frequency = {7: 5.7134e9, 8: 5.6673e9}
    guess = oscillator.first_guess(6, frequency)
    expected = 0.6 + (TARGET - (5.6673e9 + 2 * 46.1e6)) / oscillator.GUESS_GAIN
    assert guess == pytest.approx(expected, abs=1e-9)
    assert guess == pytest.approx(0.6017, abs=1e-4)
    with pytest.raises(MeasureError):
        oscillator.first_guess(6, {7: 5.6673e9, 8: 5.7134e9})


@pytest.mark.parametrize("v_true, mirrored", [(0.583, 0.625), (0.617, 0.575), (0.54, 0.575), (0.66, 0.625)])
def test_third_run_mirrors_a_run_about_the_lock_point(v_true, mirrored):
    frequency = oscillator_curve(v_true)
    levels = [0.6 - STEP, 0.6 + STEP]
    third = oscillator.mirror_level(levels, list(frequency(levels)))
    # the pair's straight line misses the lock point by its curvature term
    assert (mirrored + third) / 2 == pytest.approx(v_true, abs=4e-3)
    assert abs(third - mirrored) >= 2 * STEP


def test_third_run_refuses_a_falling_curve_and_a_missing_run():
    frequency = oscillator_curve(0.59)
    levels = [0.6 - STEP, 0.6 + STEP]
    with pytest.raises(MeasureError):
        oscillator.mirror_level(levels, list(frequency(levels))[::-1])
    with pytest.raises(MeasureError):
        oscillator.mirror_level(levels, [0.0, float(frequency(levels[1]))])


@pytest.mark.parametrize("v_true", [0.583, 0.617, 0.54, 0.66])
def test_three_runs_give_the_lock_point_and_the_gain_there(v_true):
    frequency = oscillator_curve(v_true)
    levels = [0.6 - STEP, 0.6 + STEP]
    levels.append(oscillator.mirror_level(levels, list(frequency(levels))))
    coefficients, v_lock, gain = oscillator.three_point_curve(levels, frequency(levels))
    assert v_lock == pytest.approx(v_true, abs=1e-9)
    assert gain == pytest.approx(330e6, rel=1e-9)
    v = np.array([0.55, v_true, 0.65])
    assert np.polyval(coefficients, v) == pytest.approx(frequency(v), rel=1e-12)


def test_three_runs_refuse_a_target_outside_them_and_garbled_input():
    frequency = oscillator_curve(0.70)
    levels = [0.55, 0.60, 0.65]
    with pytest.raises(MeasureError):
        oscillator.three_point_curve(levels, frequency(levels))
    frequency = oscillator_curve(0.60)
    with pytest.raises(MeasureError):
        oscillator.three_point_curve(levels, [float(frequency(0.55)), np.nan, float(frequency(0.65))])
    with pytest.raises(MeasureError):
        oscillator.three_point_curve([0.55, 0.55, 0.65], frequency([0.55, 0.55, 0.65]))
    with pytest.raises(MeasureError):
        oscillator.three_point_curve(levels[:2], frequency(levels[:2]))


def trapezoidal_tank(frequency, step, cycles=40):
    """An LC tank integrated by the trapezoidal rule at a fixed step, as (time, voltage)."""
    omega = 2 * np.pi * frequency
    a = np.array([[0.0, 1.0], [-omega ** 2, 0.0]])
    identity = np.eye(2)
    update = np.linalg.solve(identity - a * step / 2, identity + a * step / 2)
    count = int(cycles / (frequency * step))
    states = np.empty((count, 2))
    states[0] = (1.0, 0.0)
    for index in range(1, count):
        states[index] = update @ states[index - 1]
    return np.arange(count) * step, states[:, 0]


@pytest.mark.parametrize("steps", [50, 100])
def test_trapezoidal_frequency_undoes_the_rules_period_error(steps):
    step = 1 / (TARGET * steps)
    time, voltage = trapezoidal_tank(5.8e9, step)
    read = measure.frequency(time, voltage, cycles=16)
    assert read < 5.8e9 * (1 - 0.5 * (2 * np.pi / steps) ** 2 / 12)
    assert oscillator.trapezoidal_frequency(read, step) == pytest.approx(5.8e9, rel=2e-5)


def test_trapezoidal_frequency_refuses_a_step_too_coarse_or_missing():
    with pytest.raises(MeasureError):
        oscillator.trapezoidal_frequency(5.8e9, 1 / (5.76e9 * 3))
    with pytest.raises(MeasureError):
        oscillator.trapezoidal_frequency(np.nan, 1 / (5.76e9 * 50))
    with pytest.raises(MeasureError):
        oscillator.trapezoidal_frequency(5.8e9, 0.0)
