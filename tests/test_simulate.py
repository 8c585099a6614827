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


def test_deck_puts_bench_options_on_their_own_line(tmp_path):
    here = simulate.Corner(name="tt", vdd=1.2, temp=27, seed=0, header=tmp_path / "header.spice",
                           netlist=tmp_path / "cells.spice", folder=tmp_path)
    text = simulate.deck(here, "options", "r1 a 0 1k", {"out": "v(a)"}, 1e-9, 1e-12,
                         options="reltol=1e-3")
    lines = text.splitlines()
    base = lines.index(".option method=trap reltol=1e-4 rshunt=1e12")
    assert lines[base + 1] == ".option reltol=1e-3"
    plain = simulate.deck(here, "options", "r1 a 0 1k", {"out": "v(a)"}, 1e-9, 1e-12)
    assert sum(line.startswith(".option") for line in plain.splitlines()) == 1


def test_progress_goes_to_the_watched_file(tmp_path, monkeypatch, capsys):
    watched = tmp_path / "progress.log"
    monkeypatch.setenv("NQ_PROGRESS", str(watched))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    simulate.progress("fit0: started")
    simulate.progress("fit0: ended")
    lines = watched.read_text().splitlines()
    assert len(lines) == 2
    assert lines[0].endswith("ss seed 3: fit0: started")
    assert capsys.readouterr().err == "# fit0: started\n# fit0: ended\n"


def test_progress_without_a_watched_file(monkeypatch, capsys):
    monkeypatch.delenv("NQ_PROGRESS", raising=False)
    simulate.progress("band7: started")
    assert capsys.readouterr().err == "# band7: started\n"


def test_slots_are_counted(tmp_path):
    held = [simulate.try_slot(tmp_path, 2), simulate.try_slot(tmp_path, 2)]
    assert all(held)
    assert simulate.try_slot(tmp_path, 2) is None
    held[0].close()
    again = simulate.try_slot(tmp_path, 2)
    assert again is not None
    again.close()
    held[1].close()


def test_slot_count_reads_the_environment(monkeypatch):
    monkeypatch.setenv("NQ_SLOTS", "3")
    assert simulate.slot_count() == 3
    monkeypatch.setenv("NQ_SLOTS", "0")
    assert simulate.slot_count() == 1
    monkeypatch.delenv("NQ_SLOTS")
    assert simulate.slot_count() >= 1
