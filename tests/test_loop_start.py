# Ten-cycle run start tests

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import fixtures  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402
import simulate  # noqa: E402

PERIOD = 1 / fixtures.F_REF


def staircase(edges, steps, stop):
    """A plate voltage that moves by steps[k] 200 ps after edge k and holds between."""
    time = np.linspace(0.0, stop, 20001)
    level = np.zeros_like(time)
    for edge, step in zip(edges, steps):
        level += step * (time > edge + 200e-12)
    return time, level


def test_filter_charge_reads_each_cycle():
    edges = 10e-9 + PERIOD * np.arange(4)
    steps = [1e-3, -2e-3, 0.5e-3, 0.0]
    time, plate = staircase(edges, steps, edges[-1] + PERIOD)
    control = np.full_like(time, 0.6)
    charges = loop.filter_charges(time, control, plate, edges)
    expected = loop.CAPACITANCE["zn"] * np.array(steps)
    assert charges == pytest.approx(expected, abs=1e-18)


def test_filter_charge_counts_c2():
    edges = 10e-9 + PERIOD * np.arange(3)
    time, control = staircase(edges, [10e-3, 0.0, 0.0], edges[-1] + PERIOD)
    plate = np.zeros_like(time)
    charges = loop.filter_charges(time, control, plate, edges)
    assert charges[0] == pytest.approx(loop.CAPACITANCE["vctrl"] * 10e-3)
    assert charges[1:] == pytest.approx([0.0, 0.0])


def test_filter_charge_needs_edges():
    time = np.linspace(0.0, 50e-9, 101)
    with pytest.raises(measure.MeasureError):
        loop.filter_charges(time, time, time, [10e-9])


def test_filter_charge_refuses_an_edge_near_the_start():
    time = np.linspace(0.0, 50e-9, 101)
    with pytest.raises(measure.MeasureError):
        loop.filter_charges(time, time, time, [1e-9, 1e-9 + PERIOD])


def test_pump_start_takes_the_worst_departure_before_the_step():
    start = 10e-9
    edges = start + PERIOD * np.array([-0.5, 0.5, 1.5, 2.5, 3.5])
    asked = np.array([2e-15, -3e-15, 20e-15, 0.0, 1e-15])
    for gaps in ([7e-15, 10e-15, 6e-15, 6e-15, 6e-15], [10e-15, 7e-15, 6e-15, 6e-15, 6e-15]):
        twin = dict(edges=edges, asked=asked, charged=asked + np.array(gaps))
        assert loop.pump_start(twin, start) == pytest.approx(4e-15)


def test_pump_start_catches_a_departure_of_either_sign():
    start = 10e-9
    edges = start + PERIOD * np.array([-0.5, 0.5, 1.5, 2.5])
    twin = dict(edges=edges, asked=np.zeros(4), charged=np.array([-5e-15, 1e-15, 1e-15, 1e-15]))
    assert loop.pump_start(twin, start) == pytest.approx(6e-15)


def test_pump_start_ignores_a_steady_leak():
    start = 10e-9
    edges = start + PERIOD * np.array([-0.5, 0.5, 1.5, 2.5])
    twin = dict(edges=edges, asked=np.array([4e-15, 3e-15, 2e-15, 1e-15]),
                charged=np.array([4e-15, 3e-15, 2e-15, 1e-15]) + 6.5e-15)
    assert loop.pump_start(twin, start) == pytest.approx(0.0, abs=1e-20)


def test_pump_start_without_a_cycle_before_the_step_fails():
    start = 10e-9
    edges = start + PERIOD * np.array([1.5, 2.5])
    twin = dict(edges=edges, asked=np.zeros(2), charged=np.zeros(2))
    with pytest.raises(measure.MeasureError):
        loop.pump_start(twin, start)


def test_pump_start_without_a_cycle_after_the_step_fails():
    start = 10e-9
    edges = start + PERIOD * np.array([-0.5, 0.5])
    twin = dict(edges=edges, asked=np.zeros(2), charged=np.zeros(2))
    with pytest.raises(measure.MeasureError):
        loop.pump_start(twin, start)


def test_steady_gap_and_static_error_known_answer():
    start = 10e-9
    edges = start + PERIOD * np.array([-0.5, 0.5, 1.5, 2.5, 3.5])
    asked = np.array([2e-15, -3e-15, 20e-15, 0.0, 1e-15])
    twin = dict(edges=edges, asked=asked, charged=asked + np.array([9e-15, 3e-15, 6.6e-15, 6.6e-15, 7e-15]))
    gap = loop.steady_gap(twin, start)
    assert gap == pytest.approx(6.6e-15)
    # a steady gap into vctrl is cancelled in lock by fb leading ref
    assert loop.static_error(gap, 165e-6) == pytest.approx(-40e-12)
    assert loop.static_error(-gap, 165e-6) == pytest.approx(40e-12)
    assert loop.static_error(gap, 82.5e-6) == pytest.approx(-80e-12)


def test_static_error_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        loop.static_error(6e-15, 0.0)
    with pytest.raises(measure.MeasureError):
        loop.static_error(np.nan, 165e-6)
    start = 10e-9
    twin = dict(edges=start + PERIOD * np.array([1.5, 2.5]), asked=np.zeros(2), charged=np.zeros(2))
    with pytest.raises(measure.MeasureError):
        loop.steady_gap(twin, start)
    twin = dict(edges=start + PERIOD * np.array([-0.5, 1.5]), asked=np.zeros(2),
                charged=np.array([0.0, np.nan]))
    with pytest.raises(measure.MeasureError):
        loop.steady_gap(twin, start)


def test_lock_holds_the_static_error_of_either_sign():
    assert loop.lock_verdict(True, True, True, -40e-12)
    assert loop.lock_verdict(True, True, True, 40e-12)
    assert not loop.lock_verdict(True, True, True, -70e-12)
    assert not loop.lock_verdict(True, True, True, 70e-12)
    assert not loop.lock_verdict(False, True, True, 0.0)
    assert not loop.lock_verdict(True, True, False, 0.0)
    with pytest.raises(measure.MeasureError):
        loop.lock_verdict(True, True, True, np.nan)


def corner(tmp_path):
    return simulate.Corner(name="tt", vdd=1.2, temp=27, seed=0, header=tmp_path / "header.spice",
                           netlist=tmp_path / "cells.spice", folder=tmp_path)


def tran_line(deck):
    found = re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", deck, re.MULTILINE)
    assert found, "no tran line"
    return float(found.group(2))


def test_ten_cycle_run_stops_just_after_its_tenth_counted_edge(tmp_path):
    fit = dict(anchor=5.7457e-9, ref_delay=115.6e-12, v_lock=0.6585)
    deck, start = loop.tran_deck(corner(tmp_path), 7, fit, False, loop.STEP)
    # the deck prints the stop to six digits
    stop = tran_line(deck)
    assert start == pytest.approx(fit["anchor"] + PERIOD / 2)
    assert stop == pytest.approx(fit["anchor"] + 10 * PERIOD + 0.5e-9, abs=1e-12)
    # the delayed tenth edge and its fb edge fit inside, the read half a cycle later does not
    assert stop > fit["anchor"] + 10 * PERIOD + loop.STEP + 0.2e-9
    assert stop < fit["anchor"] + 10.5 * PERIOD


def test_anchor_run_holds_both_reference_edges_and_the_anchor():
    edges = fixtures.reference_edges(oscillator.ANCHOR_REFERENCE, 2)
    latest_anchor = 6.37e-9
    assert edges[0] < oscillator.ANCHOR_AFTER < latest_anchor
    assert edges[1] == pytest.approx(oscillator.ANCHOR_REFERENCE + PERIOD)
    # the slowest reference buffer (155 ps at ss) crosses before the stop
    assert edges[1] + 0.2e-9 < oscillator.ANCHOR_STOP
    assert latest_anchor + 0.5e-9 < oscillator.ANCHOR_STOP
