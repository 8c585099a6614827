# Lock judgement tests

import re
import shutil
import subprocess
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import simulate  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
JUDGE = ROOT / "tb" / "lock_judge.sv"
# the ss fit of 21 December 2026 (schematic core), on which the recorded ss logs were made
FIT_SS = CASES / "lock_fit_ss.txt"


def figures(text):
    return {name: value.split()[0] for name, value in re.findall(r"^(\w+) = (.+)$", text, re.M)}


# Judge on synthetic edges

@pytest.fixture(scope="module")
def judge_bench(tmp_path_factory):
    binary = tmp_path_factory.mktemp("lock_judge") / "lock_judge_tb"
    print("compiling the lock judge on synthetic edges")
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(JUDGE), str(CASES / "lock_judge_tb.sv")],
                   check=True)
    return binary


def judge(binary, **settings):
    arguments = [f"+{name}={value}" for name, value in settings.items()]
    print("judge", " ".join(arguments))
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


def test_settled_lock_passes(judge_bench):
    read = judge(judge_bench)
    assert read["lock_ok"] == "1"
    assert float(read["phase_settle_ps"]) == 0.0
    assert float(read["static_error_ps"]) == 0.0
    assert float(read["freq_error_pct"]) == 0.0
    assert read["phase_samples"] == "180"


def test_settling_known_answer_and_sign(judge_bench):
    # fb lagging by 20 ps less 1.5 ps over the judged microsecond, then leading
    read = judge(judge_bench, static_ps=20, drift_ps=-1.5)
    assert read["lock_ok"] == "1"
    assert float(read["phase_settle_ps"]) == pytest.approx(1.5, abs=0.02)
    assert float(read["static_error_ps"]) == pytest.approx(18.5, abs=0.02)
    read = judge(judge_bench, static_ps=-20, drift_ps=1.5)
    assert float(read["static_error_ps"]) == pytest.approx(-18.5, abs=0.02)


@pytest.mark.parametrize("drift", [3.0, -3.0])
def test_drift_beyond_two_ps_fails(judge_bench, drift):
    read = judge(judge_bench, drift_ps=drift)
    assert read["lock_ok"] == "0"
    assert float(read["phase_settle_ps"]) == pytest.approx(3.0, abs=0.03)


@pytest.mark.parametrize("error, good", [(60, "0"), (-60, "0"), (45, "1"), (-45, "1")])
def test_static_error_limit(judge_bench, error, good):
    read = judge(judge_bench, static_ps=error)
    assert float(read["static_error_ps"]) == pytest.approx(error, abs=0.01)
    assert read["lock_ok"] == good


@pytest.mark.parametrize("when", ["freq_pct", "late_freq_pct"])
@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_frequency_off_fails(judge_bench, when, offset):
    read = judge(judge_bench, **{when: offset})
    assert float(read["freq_error_pct"]) == pytest.approx(0.2, abs=1e-4)
    assert read["lock_ok"] == "0"


@pytest.mark.parametrize("early, late", [(0.05, 0.08), (0.08, -0.05)])
def test_frequency_takes_the_worst_read(judge_bench, early, late):
    read = judge(judge_bench, freq_pct=early, late_freq_pct=late)
    assert float(read["freq_error_pct"]) == pytest.approx(0.08, abs=1e-4)
    assert read["lock_ok"] == "1"


def test_missing_fb_edge_fails(judge_bench):
    # edge 360 lies 2.0 us after time 0, inside the judged microsecond
    read = judge(judge_bench, skip_edge=360)
    assert read["phase_samples"] == "179"
    assert read["lock_ok"] == "0"


def test_dropped_flag_fails(judge_bench):
    assert judge(judge_bench, drop_lock=1)["lock_ok"] == "0"


# Lock run with the controller, as built and with its lock windows cut

@pytest.fixture(scope="module")
def lock_benches(tmp_path_factory):
    build = tmp_path_factory.mktemp("lock_run")
    shutil.copytree(ROOT / "rtl", build / "rtl")
    result = subprocess.run(["patch", "-p1", "-d", str(build), "-i", str(CASES / "lock_windows_cut.patch")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    binaries = {}
    for name, rtl in (("built", ROOT / "rtl"), ("cut", build / "rtl")):
        print(f"compiling the lock run, {name}")
        binaries[name] = build / f"lock_run_{name}"
        subprocess.run(["iverilog", "-g2012", "-o", str(binaries[name]), *map(str, sorted(rtl.glob("*.sv"))),
                        str(ROOT / "model" / "nelquad_model.sv"), str(JUDGE), str(ROOT / "tb" / "lock_run.sv")],
                       check=True)
    return binaries


def lock_run(binary, *arguments):
    command = ["vvp", "-n", str(binary), f"+fit={FIT_SS}", "+target=5.62e9", *arguments]
    print(" ".join(command[2:]))
    return subprocess.run(command, capture_output=True, text=True)


def test_lock_windows_cut_fails(lock_benches):
    built = lock_run(lock_benches["built"])
    cut = lock_run(lock_benches["cut"])
    assert built.returncode == 0 and cut.returncode == 0, built.stdout + cut.stdout
    built, cut = model.judgement(built.stdout), model.judgement(cut.stdout)
    assert built["lock_ok"] and built["phase_settle_ps"] < 0.5
    assert not cut["lock_ok"] and cut["phase_settle_ps"] > 10


def test_start_delay_moves_the_lock(lock_benches):
    # half an fb2 cycle later at 5.62 GHz
    first = lock_run(lock_benches["built"])
    later = lock_run(lock_benches["built"], "+start_delay_ns=8.694")
    assert model.figure(later.stdout, "start_delay_ns") == pytest.approx(8.694)
    assert model.figure(first.stdout, "start_delay_ns") == pytest.approx(3.0)
    assert model.figure(first.stdout, "lock_us") - model.figure(later.stdout, "lock_us") > 1.0
    assert model.judgement(later.stdout)["lock_ok"]


def test_negative_start_delay_fails(lock_benches):
    result = lock_run(lock_benches["built"], "+start_delay_ns=-1")
    assert result.returncode != 0


# Recorded lock runs

def test_recorded_runs():
    good = model.judgement((CASES / "lock_run_ss_good.log").read_text())
    cut = model.judgement((CASES / "lock_run_ss_windows_cut.log").read_text())
    assert good["lock_ok"] is True and good["phase_settle_ps"] == pytest.approx(0.166)
    assert cut["lock_ok"] is False and cut["phase_settle_ps"] == pytest.approx(20.482)


@pytest.mark.parametrize("name", model.JUDGEMENT)
def test_missing_figure_fails(name):
    text = (CASES / "lock_run_ss_good.log").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(MeasureError):
        model.judgement(text)


@pytest.mark.parametrize("line", ["lock_ok = 2", "lock_ok = yes", "phase_settle_ps = nan",
                                  "static_error_ps = -2.505\nstatic_error_ps = -2.505"])
def test_garbled_figure_fails(line):
    name = line.split()[0]
    text = (CASES / "lock_run_ss_good.log").read_text()
    text = "\n".join(row for row in text.splitlines() if not row.startswith(f"{name} ="))
    text += "\n" + line + "\n"
    with pytest.raises(MeasureError):
        model.judgement(text)


# Start phases and the worst over them

def test_start_delays_known_answer():
    delays = model.start_delays(5.76e9, 32)
    assert delays == pytest.approx([3.0, 5.7778, 8.5556, 11.3333], abs=1e-4)
    with pytest.raises(MeasureError):
        model.start_delays(5.76e9, 0)


def run_log(lock_us, ok=1, band=6):
    return (f"freq_error_pct = 0.001\nphase_settle_ps = {0.1 if ok else 4.0}\nstatic_error_ps = -2.4\n"
            f"lock_ok = {ok}\nlock_us = {lock_us}\nband = {band}\ndrift = 0\n")


def bench_with(monkeypatch, tmp_path, logs):
    """lock_times over two targets with the runs' logs taken from logs(target index, start delay)."""
    monkeypatch.setattr(model, "compile_bench", lambda here, bench: tmp_path / bench)

    def fake_run(binary, arguments, log):
        target = float(arguments[1].split("=")[1])
        delay = float(arguments[2].split("=")[1])
        return (*logs(0 if target < 5.7e9 else 1, delay), 0.5)
    monkeypatch.setattr(model, "run_vvp", fake_run)
    return model.lock_times(types.SimpleNamespace(folder=tmp_path), tmp_path / "fit", [5.62e9, 5.90e9], 32)


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_over_phases_and_failures(monkeypatch, tmp_path, slow_first):
    def logs(index, delay):
        slow = (delay == 3.0) == slow_first
        return run_log(17.5 if slow and index == 1 else 14.0, ok=0 if index == 0 and delay > 10 else 1), 0
    result = bench_with(monkeypatch, tmp_path, logs)
    assert result["lock_us"] == 17.5
    assert result["failures"] == 1
    assert result["settle_ps"] == 4.0
    assert result["cpu"] == pytest.approx(4.0)


def test_failed_run_fails(monkeypatch, tmp_path):
    with pytest.raises(simulate.SimulationError):
        bench_with(monkeypatch, tmp_path, lambda index, delay: (run_log(14.0), 1 if index else 0))


def test_run_without_judgement_fails(monkeypatch, tmp_path):
    def logs(index, delay):
        text = run_log(14.0)
        return (text.replace("lock_ok = 1\n", "") if index == 1 else text), 0
    with pytest.raises(MeasureError):
        bench_with(monkeypatch, tmp_path, logs)
