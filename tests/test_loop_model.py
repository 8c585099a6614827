# Linear loop model tests

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("loop_model", ROOT / "model" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

PLAN = dict(icp=200e-6, kvco=270e6, n_div=32, r=9e3, c1=55e-12, c2=1e-12)


def second_order(icp, kvco, n_div, r, c1):
    """Natural frequency (rad/s) and damping of the loop without C2."""
    natural = np.sqrt(icp * kvco / (n_div * c1))
    damping = r / 2 * np.sqrt(icp * kvco * c1 / n_div)
    return natural, damping


# known answers

def test_second_order_bandwidth_matches_closed_form():
    values = dict(PLAN, c2=0.0)
    natural, damping = second_order(**{k: v for k, v in values.items() if k != "c2"})
    b = 1 + 2 * damping ** 2
    expected = natural / (2 * np.pi) * np.sqrt(b + np.sqrt(b ** 2 + 1))
    assert loop.bandwidth(loop.Loop(**values)) == pytest.approx(expected, rel=1e-6)


def test_second_order_peaking_matches_closed_form():
    values = dict(PLAN, c2=0.0, r=4e3)
    _, damping = second_order(**{k: v for k, v in values.items() if k != "c2"})
    root = np.sqrt(1 + 8 * damping ** 2)
    peak = 8 * damping ** 4 / (8 * damping ** 4 - 4 * damping ** 2 - 1 + root)
    assert loop.peaking_db(loop.Loop(**values)) == pytest.approx(10 * np.log10(peak), rel=1e-5)


def test_double_pump_current_moves_the_bandwidth():
    base = loop.bandwidth(loop.Loop(**PLAN))
    doubled = loop.bandwidth(loop.Loop(**PLAN).scaled(icp=2))
    assert doubled / base > 1.5


def test_third_order_plan_figures():
    # the architecture's loop table: 3.07 MHz and 0.83 dB with C2 included
    plan = loop.Loop(**PLAN)
    assert loop.bandwidth(plan) / 1e6 == pytest.approx(3.07, abs=0.01)
    assert loop.peaking_db(plan) == pytest.approx(0.83, abs=0.01)


def test_c2_raises_bandwidth_and_peaking():
    # C2 costs phase margin, so the third-order loop peaks more and reaches further
    third, second = loop.Loop(**PLAN), loop.Loop(**dict(PLAN, c2=0.0))
    assert loop.bandwidth(third) > 1.1 * loop.bandwidth(second)
    assert loop.peaking_db(third) > loop.peaking_db(second)


def test_closed_loop_is_one_in_band_and_falls_out_of_band():
    plan = loop.Loop(**PLAN)
    assert abs(loop.closed_loop(plan, 1e3)) == pytest.approx(1, abs=1e-3)
    assert abs(loop.closed_loop(plan, 1e9)) < 1e-3


def test_impedance_limits():
    plan = loop.Loop(**PLAN)
    # low frequency: C1 + C2; high frequency: C2
    low = 2j * np.pi * 1e2
    high = 2j * np.pi * 1e11
    assert loop.impedance(plan, low) * low == pytest.approx(1 / (PLAN["c1"] + PLAN["c2"]), rel=1e-3)
    assert loop.impedance(plan, high) * high == pytest.approx(1 / PLAN["c2"], rel=1e-3)


def test_phase_step_matches_second_order_closed_form():
    values = dict(PLAN, c2=0.0)
    natural, damping = second_order(**{k: v for k, v in values.items() if k != "c2"})
    times = np.array([0.0, 20e-9, 50e-9, 100e-9])
    damped = natural * np.sqrt(1 - damping ** 2 + 0j)
    expected = -100e-12 * np.exp(-damping * natural * times) * (
        np.cos(damped * times) - damping * natural / damped * np.sin(damped * times))
    response = loop.phase_step(loop.Loop(**values), 100e-12, times)
    assert response == pytest.approx(expected.real, abs=1e-15)
    assert response[0] == pytest.approx(-100e-12)


# the bandwidth both rows judge

@pytest.mark.parametrize("ends", [[(250e6, 1.9e6), (400e6, 3.9e6)], [(400e6, 3.9e6), (250e6, 1.9e6)]])
def test_judged_bandwidth_shows_a_miss_at_the_low_end(ends):
    value, margin = loop.judged_bandwidth(ends)
    assert value == pytest.approx(1.9e6)
    assert margin == pytest.approx(-0.1e6)


@pytest.mark.parametrize("ends", [[(250e6, 2.5e6), (400e6, 4.7e6)], [(400e6, 4.7e6), (250e6, 2.5e6)]])
def test_judged_bandwidth_shows_a_miss_at_the_high_end(ends):
    value, margin = loop.judged_bandwidth(ends)
    assert value == pytest.approx(4.7e6)
    assert margin == pytest.approx(-0.2e6)


def test_judged_bandwidth_takes_the_tighter_end_when_both_pass():
    assert loop.judged_bandwidth([(250e6, 2.2e6), (400e6, 3.5e6)])[0] == pytest.approx(2.2e6)
    assert loop.judged_bandwidth([(250e6, 3.0e6), (400e6, 4.4e6)])[0] == pytest.approx(4.4e6)


# garbled input

@pytest.mark.parametrize("ends", [[(250e6, 2.2e6)], [(250e6, np.nan), (400e6, 3e6)],
                                  [(250e6, -2e6), (400e6, 3e6)], []])
def test_judged_bandwidth_rejects_garbled_ends(ends):
    with pytest.raises(loop.LoopError):
        loop.judged_bandwidth(ends)


@pytest.mark.parametrize("change", [dict(icp="200u"), dict(kvco=np.nan), dict(c1=0.0), dict(c2=-1e-12),
                                    dict(r=np.inf), dict(n_div=None), dict(icp=True)])
def test_loop_rejects_garbled_values(change):
    with pytest.raises(loop.LoopError):
        loop.Loop(**dict(PLAN, **change))
