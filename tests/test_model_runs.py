# Model run bench tests

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIT = CASES / "fit_plan_tt.txt"
BAND = 7
STEP = 100e-12
LINE = re.compile(r"^cycle (\d+) error_ps (\S+) vctrl_v (\S+)$")


def fit_records(path):
    records = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            records.setdefault(fields[0], []).append(fields[1:])
    return records


def scalar(records, key):
    return float(records[key][0][0])


def band_curve(records, band):
    for fields in records["osc_band"]:
        if int(fields[0]) == band:
            return [float(value) for value in fields[1:]]
    raise KeyError(band)


def lock_point(records, band):
    """Control voltage where the band's curve gives n_div times f_ref, and the gain there."""
    c0, c1, c2, c3 = band_curve(records, band)
    target = scalar(records, "f_ref") * scalar(records, "n_div")
    roots = np.roots([c3, c2, c1, c0 - target])
    v_lock = min((root.real for root in roots if abs(root.imag) < 1e-9), key=lambda root: abs(root - 0.6))
    return v_lock, c1 + 2 * c2 * v_lock + 3 * c3 * v_lock ** 2


def linear_errors(records, gain, step, cycles=10, scale=1.0):
    """The same loop made linear: the pump's charge Icp e lands on C2 at each reference edge,
    the filter moves exactly between edges, and the VCO shifts fb by its gain times the integral
    of the vctrl deviation."""
    icp = scale * scalar(records, "icp_up")
    r, c1, c2 = scalar(records, "r_filter"), scalar(records, "c1"), scalar(records, "c2")
    period = 1 / scalar(records, "f_ref")
    f_vco = scalar(records, "f_ref") * scalar(records, "n_div")
    tau = r * c1 * c2 / (c1 + c2)
    share = c1 / (c1 + c2)
    error, mean, split, errors = 0.0, 0.0, 0.0, []
    for cycle in range(1, cycles + 1):
        if cycle == 2:
            error -= step
        errors.append(error)
        charge = icp * error
        mean += charge / (c1 + c2)
        split += charge / c2
        integral = mean * period + share * split * tau * (1 - np.exp(-period / tau))
        split *= np.exp(-period / tau)
        error -= gain / f_vco * integral
    return np.array(errors)


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    build = tmp_path_factory.mktemp("model_runs")
    step_run = build / "step_run"
    lock_run = build / "lock_run"
    print("compiling the step run and the lock run")
    subprocess.run(["iverilog", "-g2012", "-o", str(step_run), str(ROOT / "model" / "nelquad_model.sv"),
                    str(ROOT / "tb" / "step_run.sv")], check=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(lock_run), *map(str, sorted((ROOT / "rtl").glob("*.sv"))),
                    str(ROOT / "model" / "nelquad_model.sv"), str(ROOT / "tb" / "lock_judge.sv"),
                    str(ROOT / "tb" / "lock_run.sv")], check=True)
    return {"step": step_run, "lock": lock_run}


def step_run(benches, fit=FIT, step=STEP, v_start=None, scale=None, cycles=10, shift=None, half=False):
    records = fit_records(FIT)
    if v_start is None:
        v_start, _ = lock_point(records, BAND)
    command = ["vvp", "-n", str(benches["step"]), f"+fit={fit}", f"+band={BAND}", f"+v_start={v_start:.10f}",
               f"+step_ps={step * 1e12:g}", f"+cycles={cycles}"]
    if scale is not None:
        command.append(f"+icp_scale={scale}")
    if shift is not None:
        command.append(f"+f_shift={shift}")
    if half:
        command.append("+half=1")
    print(" ".join(command[2:]))
    return subprocess.run(command, capture_output=True, text=True)


def errors_of(result):
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [LINE.match(line) for line in result.stdout.splitlines()]
    rows = [row for row in rows if row]
    assert [int(row.group(1)) for row in rows] == list(range(1, len(rows) + 1))
    assert re.search(r"^cpu_s = [0-9.]+$", result.stdout, re.M)
    return (np.array([float(row.group(2)) for row in rows]) * 1e-12,
            np.array([float(row.group(3)) for row in rows]))


# Phase-step run

def test_no_step_holds_lock(benches):
    errors, control = errors_of(step_run(benches, step=0.0))
    assert errors.size == 10
    assert np.all(np.abs(errors) < 0.1e-12)
    assert np.all(np.abs(np.diff(errors)) < 0.1e-12)


def test_step_is_corrected_the_right_way(benches):
    errors, control = errors_of(step_run(benches))
    assert errors[0] == pytest.approx(0.0, abs=0.1e-12)
    assert errors[1] == pytest.approx(-STEP, abs=0.1e-12)
    assert np.all(np.diff(errors[1:]) > 0)
    assert control[-1] < control[0]


def test_negative_step_is_corrected_the_other_way(benches):
    errors, control = errors_of(step_run(benches, step=-STEP))
    assert errors[1] == pytest.approx(STEP, abs=0.1e-12)
    assert np.all(np.diff(errors[1:]) < 0)
    assert control[-1] > control[0]


def test_step_follows_the_linear_loop(benches):
    records = fit_records(FIT)
    _, gain = lock_point(records, BAND)
    errors, _ = errors_of(step_run(benches))
    expected = linear_errors(records, gain, STEP)
    assert np.max(np.abs(errors - expected)) < 1e-12
    # about half the step is left after nine cycles, as for the plan's third-order loop
    assert 0.35 * STEP < -errors[-1] < 0.55 * STEP


def test_twice_the_pump_corrects_faster(benches):
    records = fit_records(FIT)
    _, gain = lock_point(records, BAND)
    single, _ = errors_of(step_run(benches))
    double, _ = errors_of(step_run(benches, scale=2.0))
    assert -double[-1] < 0.5 * -single[-1]
    assert np.max(np.abs(double - linear_errors(records, gain, STEP, scale=2.0))) < 1e-12


def test_frequency_shift_moves_fb_early(benches):
    records = fit_records(FIT)
    shift = 1e6
    errors, control = errors_of(step_run(benches, step=0.0, shift=shift))
    # two reference cycles at f + shift before the pump has acted on any error
    f_vco = scalar(records, "f_ref") * scalar(records, "n_div")
    expected = -2 * shift / f_vco / scalar(records, "f_ref")
    assert errors[0] == pytest.approx(expected, abs=0.05e-12)
    assert control[-1] < control[0]


def fit_with_shift(tmp_path, line):
    """The tt fit with its mode_shift_hz record replaced by line, or dropped for None."""
    lines = [text for text in FIT.read_text().splitlines() if not text.startswith("mode_shift_hz")]
    if line is not None:
        lines.append(line)
    fit = tmp_path / "fit_shift.txt"
    fit.write_text("\n".join(lines) + "\n")
    return fit


def test_half_mode_takes_the_fit_shift(benches, tmp_path):
    records = fit_records(FIT)
    shift = 1e6
    fit = fit_with_shift(tmp_path, f"mode_shift_hz {shift:g}")
    half, _ = errors_of(step_run(benches, fit=fit, step=0.0, half=True))
    full, _ = errors_of(step_run(benches, fit=fit, step=0.0))
    # the same as f_shift, in half mode only
    f_vco = scalar(records, "f_ref") * scalar(records, "n_div")
    assert half[0] == pytest.approx(-2 * shift / f_vco / scalar(records, "f_ref"), abs=0.05e-12)
    assert abs(full[0]) < 0.05e-12
    lower, _ = errors_of(step_run(benches, fit=fit_with_shift(tmp_path, "mode_shift_hz -1e6"), step=0.0,
                                  half=True))
    assert lower[0] == pytest.approx(-half[0], abs=0.05e-12)


@pytest.mark.parametrize("line, message", [
    (None, "no mode_shift_hz record"),
    ("mode_shift_hz 19.7 MHz", "mode_shift_hz needs one number"),
    ("mode_shift_hz", "mode_shift_hz needs one number"),
    ("mode_shift_hz 1e9", "mode_shift_hz beyond 5 %"),
])
def test_bad_mode_shift_fails(benches, tmp_path, line, message):
    result = step_run(benches, fit=fit_with_shift(tmp_path, line), step=0.0)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_garbled_fit_fails(benches):
    result = step_run(benches, fit=CASES / "fit_garbled.txt")
    assert result.returncode != 0
    assert "c2 needs one number" in result.stdout + result.stderr


def test_missing_fit_fails(benches, tmp_path):
    result = step_run(benches, fit=tmp_path / "no_fit.txt")
    assert result.returncode != 0
    assert "cannot be opened" in result.stdout + result.stderr


def test_fit_without_a_record_fails(benches, tmp_path):
    text = "\n".join(line for line in FIT.read_text().splitlines() if not line.startswith("hold_tau"))
    fit = tmp_path / "fit_short.txt"
    fit.write_text(text + "\n")
    result = step_run(benches, fit=fit)
    assert result.returncode != 0
    assert "no hold_tau record" in result.stdout + result.stderr


# Lock run with the controller

def test_lock_from_reset(benches):
    command = ["vvp", "-n", str(benches["lock"]), f"+fit={FIT}", "+target=5.76e9", "+stop_us=16", "+after_lock_us=1"]
    print(" ".join(command[2:]))
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert 5.0 < float(figures["lock_us"]) < 16.0
    assert figures["band"] == str(BAND)
    assert figures["drift"] == "0"


def test_target_outside_every_band_fails(benches):
    command = ["vvp", "-n", str(benches["lock"]), f"+fit={FIT}", "+target=6.5e9", "+stop_us=10"]
    print(" ".join(command[2:]))
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "error raised" in result.stdout + result.stderr
