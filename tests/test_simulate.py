# Simulation runner tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import simulate  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_read_names_columns():
    waves = simulate.read(CASES / "wrdata_good.dat")
    assert sorted(waves) == ["fb_out", "tank_i", "time"]
    assert waves["tank_i"][2] == pytest.approx(0.3)
    assert waves["time"][3] == pytest.approx(3e-12)


def test_read_garbled_file_fails():
    with pytest.raises((simulate.SimulationError, ValueError)):
        simulate.read(CASES / "wrdata_garbled.dat")


def test_read_missing_file_fails():
    with pytest.raises(simulate.SimulationError):
        simulate.read(CASES / "absent.dat")


def test_corner_outside_signoff_fails(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(simulate.SimulationError):
        simulate.corner()


def test_report_refuses_a_missing_value(capsys):
    simulate.report("lock", 1.0)
    assert capsys.readouterr().out == "lock = 1\n"
    with pytest.raises(simulate.SimulationError):
        simulate.report("lock", float("nan"))
