# Tuning bench: vctrl at the window's ends and the coverage figures read there

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import fixtures  # noqa: E402
import tuning  # noqa: E402
from measure import MeasureError  # noqa: E402


def evaluate(line, vlo, vhi, time):
    """The value of a window_ends source line, with its taps and time put in."""
    expression = line.split("v=", 1)[1]
    expression = expression.replace("v(vlo)", repr(vlo)).replace("v(vhi)", repr(vhi))
    expression = re.sub(r"\btime\b", repr(time), expression)
    return eval(expression, {"min": min, "max": max})


def test_window_ends_narrows_each_tap_by_the_allowance():
    line = fixtures.window_ends(5e-3, 2.2e-9, 0.1e-9)
    assert line.startswith("bvctrl vctrl 0 v=")
    assert evaluate(line, 0.44, 0.76, 0.0) == pytest.approx(0.445)
    assert evaluate(line, 0.44, 0.76, 2.2e-9) == pytest.approx(0.445)
    assert evaluate(line, 0.44, 0.76, 2.25e-9) == pytest.approx(0.60)
    assert evaluate(line, 0.44, 0.76, 4.5e-9) == pytest.approx(0.755)


def test_window_ends_refuses_a_negative_allowance_or_no_ramp():
    with pytest.raises(ValueError):
        fixtures.window_ends(-1e-3, 2.2e-9, 0.1e-9)
    with pytest.raises(ValueError):
        fixtures.window_ends(5e-3, 2.2e-9, 0.0)


def test_loaded_core_takes_a_source_line_or_a_level():
    class Here:
        vdd = 1.2
    line = fixtures.window_ends(5e-3, 2.2e-9, 0.1e-9)
    assert line in fixtures.loaded_core(Here, 3, line, seq_en=False).splitlines()
    assert "vfix vctrl 0 0.6" in fixtures.loaded_core(Here, 3, 0.6, seq_en=False).splitlines()


BANDS = [(5.90e9, 6.00e9), (5.85e9, 5.95e9), (5.80e9, 5.90e9)]


def test_coverage_known_answer():
    found = tuning.coverage(BANDS, [0.445] * 3, [0.755] * 3)
    assert found["f_min_ghz"] == pytest.approx(5.80)
    assert found["f_max_ghz"] == pytest.approx(6.00)
    # each band spans two steps of 50 MHz and overlaps the next by one step
    assert found["overlap_pct"] == pytest.approx(100.0)
    assert found["vctrl_low_v"] == pytest.approx(0.445)
    assert found["vctrl_high_v"] == pytest.approx(0.755)


def test_coverage_worst_overlap_in_both_orders():
    # the middle band reaches 10 MHz into the upper band's 50 MHz step
    bands = [(5.90e9, 6.00e9), (5.85e9, 5.91e9), (5.80e9, 5.90e9)]
    assert tuning.coverage(bands, [0.4] * 3, [0.8] * 3)["overlap_pct"] == pytest.approx(20.0)
    assert tuning.coverage(bands[::-1], [0.4] * 3, [0.8] * 3)["overlap_pct"] == pytest.approx(20.0)


def test_coverage_refuses_taps_that_spread_or_cross():
    with pytest.raises(MeasureError, match="low end"):
        tuning.coverage(BANDS, [0.445, 0.445, 0.447], [0.755] * 3)
    with pytest.raises(MeasureError, match="high end"):
        tuning.coverage(BANDS, [0.445] * 3, [0.755, 0.753, 0.755])
    with pytest.raises(MeasureError, match="not below"):
        tuning.coverage(BANDS, [0.755] * 3, [0.445] * 3)


def test_coverage_refuses_missing_or_garbled_input():
    with pytest.raises(MeasureError):
        tuning.coverage(BANDS, [0.445] * 2, [0.755] * 3)
    with pytest.raises(MeasureError):
        tuning.coverage(BANDS, [0.445, np.nan, 0.445], [0.755] * 3)
    with pytest.raises(MeasureError):
        tuning.coverage([(5.9e9, np.nan), (5.8e9, 5.9e9)], [0.4] * 2, [0.8] * 2)
    with pytest.raises(MeasureError):
        tuning.coverage([], [], [])


def test_level_reads_the_last_quarter_of_a_segment():
    time = np.linspace(0, tuning.SETTLED, 221)
    waves = {"time": time, "vctrl": np.where(time < 0.5 * tuning.SETTLED, 0.3, 0.445)}
    assert tuning.level(waves, time <= tuning.SETTLED) == pytest.approx(0.445)
    with pytest.raises(MeasureError):
        tuning.level(waves, time < 0)
