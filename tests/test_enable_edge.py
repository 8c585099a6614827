# Enable edge measurement and the enables' sources in the modes bench

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import modes  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2


def ramp(start, length, rising=True, stop=5e-9, points=5001):
    time = np.linspace(0, stop, points)
    share = np.clip((time - start) / length, 0, 1)
    return time, VDD * (share if rising else 1 - share)


def rc(start, tau, rising=True, stop=5e-9, points=5001):
    time = np.linspace(0, stop, points)
    share = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0)
    return time, VDD * (share if rising else 1 - share)


# known edges

def test_linear_ramp_reads_eight_tenths_of_its_length():
    print("linear rise over 500 ps")
    time, value = ramp(1e-9, 500e-12)
    assert modes.enable_edge(time, value, 0.5e-9, 4e-9, VDD, True) == pytest.approx(400e-12, rel=1e-3)


def test_rc_edge_reads_ln9_tau():
    print("RC rise and fall, tau 150 ps")
    time, value = rc(1e-9, 150e-12)
    assert modes.enable_edge(time, value, 0.5e-9, 4e-9, VDD, True) == pytest.approx(np.log(9) * 150e-12, rel=1e-2)
    time, value = rc(1e-9, 150e-12, rising=False)
    assert modes.enable_edge(time, value, 0.5e-9, 4e-9, VDD, False) == pytest.approx(np.log(9) * 150e-12, rel=1e-2)


def test_falling_edge_is_not_read_as_a_rise():
    print("falling ramp read as a rise and as a fall")
    time, value = ramp(1e-9, 300e-12, rising=False)
    assert modes.enable_edge(time, value, 0.5e-9, 4e-9, VDD, False) == pytest.approx(240e-12, rel=1e-3)
    with pytest.raises(MeasureError, match="no whole rise"):
        modes.enable_edge(time, value, 0.5e-9, 4e-9, VDD, True)


def test_edge_outside_the_window_is_missing():
    print("edge after the window")
    time, value = ramp(3e-9, 300e-12)
    with pytest.raises(MeasureError, match="no whole rise"):
        modes.enable_edge(time, value, 0.5e-9, 2.5e-9, VDD, True)


def test_edge_short_of_the_rail_fails():
    print("rise that stops at 85 % of the supply")
    time, value = ramp(1e-9, 300e-12)
    with pytest.raises(MeasureError, match="no whole rise"):
        modes.enable_edge(time, 0.85 * value, 0.5e-9, 4e-9, VDD, True)


def test_second_edge_in_the_window_fails():
    print("rise, fall and rise again in one window")
    time, first = ramp(1e-9, 200e-12)
    _, again = ramp(2e-9, 200e-12)
    value = np.where(time < 1.6e-9, first, VDD - first + again)
    value = np.where((time > 1.6e-9) & (time < 1.9e-9), 0, value)
    with pytest.raises(MeasureError, match="2 rises"):
        modes.enable_edge(time, value, 0.5e-9, 4e-9, VDD, True)


def test_garbled_waveform_fails():
    print("not a number in the waveform, and times out of order")
    time, value = ramp(1e-9, 300e-12)
    value[2000] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        modes.enable_edge(time, value, 0.5e-9, 4e-9, VDD, True)
    time, value = ramp(1e-9, 300e-12)
    with pytest.raises(MeasureError, match="time does not increase"):
        modes.enable_edge(time[::-1], value, 0.5e-9, 4e-9, VDD, True)
    with pytest.raises(MeasureError, match="shape"):
        modes.enable_edge(time, value[:-1], 0.5e-9, 4e-9, VDD, True)


# the enables' changes and sources

def test_enable_changes_follow_the_schedule():
    print("changes of core_en, full_en and half_en in the bench's schedule")
    steps = modes.schedule(6, 9)
    core = modes.enable_changes(steps, "core_en")
    full = modes.enable_changes(steps, "full_en")
    half = modes.enable_changes(steps, "half_en")
    assert [(at, rising) for at, rising, _ in core] == [(modes.START, True)]
    assert [rising for _, rising, _ in full] == [True, False, True]
    assert [rising for _, rising, _ in half] == [True, False]
    for at, _, following in core + full + half:
        assert following is None or following > at


def test_sources_take_their_own_rise_and_fall():
    print("pwl points of a rise over 30 ps and a fall over 60 ps through 2.4 kohm")
    here = SimpleNamespace(vdd=VDD)
    steps = [(1e-9, {"full_en": 1}, "on"), (3e-9, {"full_en": 0}, "off")]
    text = modes.control_sources(here, steps, names=("full_en",), edge=30e-12, fall_edge=60e-12, ohms=2.4e3)
    source, resistor = text.splitlines()
    points = [float(value) for value in source.split("pwl(")[1].rstrip(")").split()]
    times, levels = points[0::2], points[1::2]
    assert times == pytest.approx([0, 0.985e-9, 1.015e-9, 2.97e-9, 3.03e-9])
    assert levels == pytest.approx([0, 0, VDD, VDD, 0])
    assert resistor.split()[-1] == "2400.0"


def test_controller_drive_by_process(monkeypatch):
    print("controller drive at ss, and a process without one")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert modes.controller_drive(SimpleNamespace(name="ss_cold")) == (3.88e3, 43e-12, 41e-12)
    monkeypatch.delenv("SIGNOFF_PROCESS")
    ohms, rise, fall = modes.controller_drive(SimpleNamespace(name="tt"))
    assert ohms < 3.88e3 and rise < 43e-12 and fall < 41e-12
    monkeypatch.setenv("SIGNOFF_PROCESS", "sf")
    with pytest.raises(MeasureError, match="no controller drive"):
        modes.controller_drive(SimpleNamespace(name="sf"))
