# Lock point and gain from the close runs

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import fixtures  # noqa: E402
import oscillator  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = oscillator.CLOSE_VCTRL


def close_case(v_true=0.616, gain=360e6, curvature=-400e6):
    """A quadratic oscillator, and a coarse wide fit with its curvature but a 30 % low slope."""
    def frequency(v):
        return fixtures.F_TARGET + gain * (v - v_true) + curvature * (v - v_true) ** 2
    wide = np.array([curvature, 250e6, fixtures.F_TARGET - 250e6 * 0.6 - curvature * 0.36])
    return frequency, wide


def test_close_runs_give_the_gain_and_lock_point():
    frequency, wide = close_case()
    coefficients, v_lock, gain = oscillator.local_curve(wide, 0.60, frequency(0.60 - STEP),
                                                        frequency(0.60 + STEP))
    assert gain == pytest.approx(360e6, rel=1e-9)
    assert v_lock == pytest.approx(0.616, abs=1e-9)
    v = np.array([0.58, 0.616, 0.65])
    assert np.polyval(coefficients, v) == pytest.approx(frequency(v), rel=1e-12)


def test_close_runs_refuse_a_falling_curve():
    frequency, wide = close_case()
    with pytest.raises(MeasureError):
        oscillator.local_curve(wide, 0.60, frequency(0.60 + STEP), frequency(0.60 - STEP))


def test_close_runs_refuse_a_far_lock_point_and_a_missing_run():
    frequency, wide = close_case()
    with pytest.raises(MeasureError):
        oscillator.local_curve(wide, 0.50, frequency(0.50 - STEP), frequency(0.50 + STEP))
    with pytest.raises(MeasureError):
        oscillator.local_curve(wide, 0.60, 0.0, frequency(0.60 + STEP))
