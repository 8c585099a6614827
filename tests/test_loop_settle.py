# Settling run repeat tests

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import simulate  # noqa: E402

HERE = SimpleNamespace(vdd=1.2, temp=27.0, header=Path("header.spice"), netlist=Path("cells.spice"))
FIT = {"coefficients": (-1.3e8, 4.8e8, 5.52e9), "v_lock": 0.57999}


def max_step(deck):
    return float(re.search(r"^tran (\S+) ", deck, re.MULTILINE).group(1))


def fake_run(failures):
    """simulate.run that raises the given errors in turn, then returns the deck's maximum step."""
    calls = []

    def run(here, name, text):
        calls.append(max_step(text))
        if len(calls) <= len(failures):
            error = simulate.SimulationError(failures[len(calls) - 1])
            error.cpu = 9.0
            raise error
        return {"step": calls[-1]}, 1.0
    return run, calls


def test_step_too_small_repeats_at_half_the_step(monkeypatch):
    print("settling run stops once on a step too small")
    run, calls = fake_run(["settle: ngspice failed (Timestep too small); see settle.log"])
    monkeypatch.setattr(simulate, "run", run)
    waves, cpu = loop.settle_run(HERE, FIT)
    assert calls == pytest.approx([200e-12, 100e-12])
    assert waves["step"] == pytest.approx(100e-12)
    # the stopped run's 9 s count beside the repeat's 1 s
    assert cpu == pytest.approx(10.0)


def test_clean_run_is_not_repeated(monkeypatch):
    print("settling run that runs through")
    run, calls = fake_run([])
    monkeypatch.setattr(simulate, "run", run)
    _, cpu = loop.settle_run(HERE, FIT)
    assert calls == pytest.approx([200e-12])
    assert cpu == pytest.approx(1.0)


def test_other_failure_and_second_stop_are_not_hidden(monkeypatch):
    print("settling run with another error, and one that stops twice")
    run, calls = fake_run(["settle: ngspice failed (no such vector); see settle.log"])
    monkeypatch.setattr(simulate, "run", run)
    with pytest.raises(simulate.SimulationError, match="no such vector"):
        loop.settle_run(HERE, FIT)
    assert len(calls) == 1
    run, calls = fake_run(["settle: ngspice failed (Timestep too small)"] * 2)
    monkeypatch.setattr(simulate, "run", run)
    with pytest.raises(simulate.SimulationError, match="Timestep too small"):
        loop.settle_run(HERE, FIT)
    assert len(calls) == 2
