# Drift and pushing bench: its conditions, figures and header

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import drift  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402
from drift import DriftError  # noqa: E402

F_VCO = 5.76e9


def sine(frequency, stop=drift.STOP, points_per_cycle=drift.STEPS_PER_CYCLE):
    time = np.arange(0, stop, 1 / (F_VCO * points_per_cycle))
    return time, 0.4 * np.sin(2 * np.pi * frequency * time)


# conditions

def test_typical_corner_runs_four_conditions():
    runs = drift.conditions(27.0, 1.2)
    assert runs == [(-40.0, 1.2), (105.0, 1.2), (27.0, 1.14), (27.0, 1.26)]


def test_slow_corner_shares_its_own_condition():
    runs = drift.conditions(105.0, 1.14)
    assert runs == [(-40.0, 1.14), (105.0, 1.14), (105.0, 1.26)]


# temperature drift

def test_drift_known_answer_and_sign():
    rising = {(-40.0, 1.2): 5.760e9, (105.0, 1.2): 5.768e9}
    falling = {(-40.0, 1.2): 5.768e9, (105.0, 1.2): 5.760e9}
    assert drift.temperature_drift(rising, 1.2) == pytest.approx(8e6, rel=1e-9)
    assert drift.temperature_drift(falling, 1.2) == pytest.approx(-8e6, rel=1e-9)


def test_drift_reads_the_corner_supply():
    frequencies = {(-40.0, 1.14): 5.70e9, (105.0, 1.14): 5.71e9, (-40.0, 1.2): 5.80e9}
    assert drift.temperature_drift(frequencies, 1.14) == pytest.approx(10e6, rel=1e-9)


def test_drift_from_measured_waves():
    readings = {}
    for key, frequency in (((-40.0, 1.2), 5.7600e9), ((105.0, 1.2), 5.7679e9)):
        time, value = sine(frequency)
        readings[key] = measure.frequency(time, value, cycles=drift.CYCLES)
    assert drift.temperature_drift(readings, 1.2) / 1e6 == pytest.approx(7.9, abs=0.05)


# supply pushing

def test_pushing_known_answer_and_sign():
    falling = {(27.0, 1.14): 5.7700e9, (27.0, 1.26): 5.7427e9}
    rising = {(27.0, 1.14): 5.7427e9, (27.0, 1.26): 5.7700e9}
    assert drift.pushing(falling, 27.0) == pytest.approx(-227.5e6, rel=1e-6)
    assert drift.pushing(rising, 27.0) == pytest.approx(227.5e6, rel=1e-6)


# missing or garbled runs

@pytest.mark.parametrize("frequencies", [
    {(-40.0, 1.2): 5.76e9},
    {(-40.0, 1.2): 5.76e9, (105.0, 1.2): float("nan")},
    {(-40.0, 1.2): 5.76e9, (105.0, 1.2): None},
    {(-40.0, 1.2): 5.76e9, (105.0, 1.2): 2.88e9},
    {(-40.0, 1.2): -5.76e9, (105.0, 1.2): 5.76e9},
])
def test_drift_refuses_a_missing_or_wrong_run(frequencies):
    with pytest.raises(DriftError):
        drift.temperature_drift(frequencies, 1.2)


def test_pushing_refuses_a_missing_supply():
    with pytest.raises(DriftError):
        drift.pushing({(27.0, 1.14): 5.76e9}, 27.0)


# moved header

def corner_with_header(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    return simulate.Corner(name="tt", vdd=1.2, temp=27.0, seed=0, header=header,
                           netlist=tmp_path / "cells.spice", folder=tmp_path)


def test_moved_header_sets_temperature_and_supply(tmp_path):
    here = corner_with_header(tmp_path, "* tt\n.lib models mos_tt\n.temp 27\n.param vdd=1.2\n")
    text = drift.moved_header(here, 105.0, 1.14).read_text()
    assert ".temp 105\n" in text and ".param vdd=1.14\n" in text
    assert ".temp 27" not in text and ".lib models mos_tt" in text


@pytest.mark.parametrize("text", ["* tt\n.param vdd=1.2\n", "* tt\n.temp 27\n.temp 27\n.param vdd=1.2\n",
                                  "* tt\n.temp 27\n"])
def test_moved_header_refuses_an_odd_header(tmp_path, text):
    here = corner_with_header(tmp_path, text)
    with pytest.raises(simulate.SimulationError):
        drift.moved_header(here, 105.0, 1.14)
