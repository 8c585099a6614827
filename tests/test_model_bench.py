# Model bench measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop as loop_bench  # noqa: E402
import model  # noqa: E402
import oscillator  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
# the corner fits' mode shift and hold time constant, as the model bench printed them
MODE_SHIFT_HZ = {"tt": 19.207e6, "ss": 18.343e6, "ff": 19.943e6}
HOLD_TAU = {"tt": 1.1339e-6, "ss": 1.4439e-6, "ff": 0.8908e-6}


def synthetic_oscillator(measured, g=(-2.0e-21, 1.0e-21, -0.3e-21)):
    """Reference band 7 from a known 1/f^2 curve, the measured bands anchored at 0.48 V."""
    def frequency(band, v):
        return (OFFSETS[band] + g[0] * v + g[1] * v ** 2 + g[2] * v ** 3) ** -0.5
    points = [(v, frequency(7, v)) for v in model.REFERENCE_VCTRL]
    built = model.Oscillator(7, points)
    for band in measured:
        if band != 7:
            built.anchor(band, 0.48, frequency(band, 0.48))
    return built, frequency


OFFSETS = {band: 3.05e-20 + 0.067e-20 * (band - 7) for band in range(16)}


# oscillator curves

def test_oscillator_gain_known_answer():
    built, frequency = synthetic_oscillator((5, 7, 9))
    v = 0.6
    numeric = (frequency(9, v + 1e-4) - frequency(9, v - 1e-4)) / 2e-4
    assert built.gain(9, v) == pytest.approx(numeric, rel=1e-5)
    assert built.frequency(5, 0.7) == pytest.approx(frequency(5, 0.7), rel=1e-9)


def test_oscillator_global_curve_reaches_unmeasured_bands():
    built, frequency = synthetic_oscillator((5, 7, 9))
    assert built.frequency(2, 0.5) == pytest.approx(frequency(2, 0.5), rel=1e-9)
    intercept, slope = built.global_fit()
    assert slope == pytest.approx(0.067e-20, rel=1e-6)


def test_band_cubic_follows_the_curve():
    built, frequency = synthetic_oscillator((5, 7, 9))
    c0, c1, c2, c3 = built.band_cubic(5)
    v = np.linspace(*model.OSC_RANGE, 7)
    assert c0 + c1 * v + c2 * v ** 2 + c3 * v ** 3 == pytest.approx(frequency(5, v), abs=0.2e6)


def test_pickable_bands_are_those_reaching_the_targets():
    built, frequency = synthetic_oscillator((5, 7, 9))
    bands = built.pickable(0.40, 0.80)
    for band in range(16):
        low, high = sorted((frequency(band, 0.40), frequency(band, 0.80)))
        assert (band in bands) == (low <= 5.90e9 and high >= 5.62e9)
    assert bands == sorted(bands) and 2 <= len(bands) <= 12


def test_oscillator_needs_five_reference_points():
    with pytest.raises(MeasureError):
        model.Oscillator(7, [(0.4, 5.7e9), (0.6, 5.75e9), (0.8, 5.8e9), (0.5, 5.72e9)])


# block figures

def test_hold_tau_known_answer():
    time = np.linspace(0, 400e-9, 401)
    waves = {"time": time, "control": 0.48 + 0.37 * np.exp(-time / 900e-9)}
    assert model.hold_tau(waves, 0.48) == pytest.approx(900e-9, rel=1e-6)
    assert model.hold_tau(waves, 0.48) != pytest.approx(450e-9, rel=0.2)


def test_hold_tau_fails_when_vctrl_crosses_the_level():
    time = np.linspace(0, 400e-9, 401)
    with pytest.raises(MeasureError):
        model.hold_tau({"time": time, "control": 0.48 - 0.1 * np.exp(-time / 900e-9)}, 0.48)


def pulses(width, vdd=1.2, lag=0.0):
    time = np.arange(0, 30e-9, 1e-12)
    phase = (time - 2e-9) % (1 / 180e6)
    up = np.where((phase > 0) & (phase < width), vdd, 0.0)
    dn = np.where((phase > lag) & (phase < width), vdd, 0.0)
    return {"time": time, "up_out": up, "dn_out": dn}


def test_reset_pulse_known_answer():
    assert model.reset_pulse(pulses(280e-12), 1.2) == pytest.approx(280e-12, abs=2e-12)
    # with dn late the overlap is the reset pulse alone
    assert model.reset_pulse(pulses(280e-12, lag=100e-12), 1.2) == pytest.approx(180e-12, abs=2e-12)


def test_reset_pulse_needs_pulses():
    waves = pulses(280e-12)
    waves["dn_out"] = np.zeros_like(waves["dn_out"])
    with pytest.raises(MeasureError):
        model.reset_pulse(waves, 1.2)


def test_filter_figures_known_answer():
    start, stop = model.LF_RAMP
    time = np.linspace(0, stop + 1e-9, 1301)
    slope = model.LF_DROP / (stop - start)
    ramping = (time > start) & (time < stop)
    waves = {"time": time, "resistor": np.full_like(time, model.LF_DROP / 9e3),
             "top": np.where(ramping, 1e-12 * slope, 0.0), "zero": np.where(ramping, 55e-12 * slope, 0.0)}
    figures = model.filter_figures(waves)
    assert figures["r_filter"] == pytest.approx(9e3)
    assert figures["c1"] == pytest.approx(55e-12)
    assert figures["c2"] == pytest.approx(1e-12)


def sweep(current, sign):
    control = np.linspace(0.3, 0.9, 61)
    return {"control": control, "pump": sign * current * (1 + 0.01 * (control - 0.6)),
            "low": np.full(61, 0.40), "high": np.full(61, 0.80), "level": np.full(61, 0.48)}


def test_pump_figures_take_the_window_mean_and_signs():
    figures = model.pump_figures(sweep(200e-6, 1), sweep(190e-6, -1))
    assert figures["icp_up"] == pytest.approx(200e-6, rel=1e-6)
    assert figures["icp_dn"] == pytest.approx(190e-6, rel=1e-6)
    assert (figures["v_lo"], figures["v_hold"], figures["v_hi"]) == (0.40, 0.48, 0.80)


def test_pump_figures_fail_on_a_swapped_current():
    with pytest.raises(MeasureError):
        model.pump_figures(sweep(200e-6, -1), sweep(190e-6, -1))


# fit file

FIT = dict(corner="tt", vdd=1.2, f_ref=180e6, n_div=32, icp_up=198.9e-6, icp_dn=197.9e-6,
           pfd_reset=272e-12, r_filter=9.0e3, c1=55.38e-12, c2=1.011e-12, v_lo=0.4, v_hi=0.8,
           v_hold=0.48, hold_tau=1.1e-6, mode_shift_hz=19.7e6, osc_range=(0.35, 0.85),
           osc_global=(3.05e-20, 1.26e-22, -2e-21, 1e-21, -3e-22),
           osc_band={7: (5.6e9, 3.2e8, 1e7, -1e6)})


def test_fit_file_round_trip(tmp_path):
    path = tmp_path / "nelquad.fit"
    model.write_fit(path, FIT)
    back = model.read_fit(path)
    for key, value in FIT.items():
        if key == "osc_band":
            assert back[key][7] == pytest.approx(value[7], rel=1e-8)
        elif key == "corner":
            assert back[key] == value
        else:
            assert back[key] == pytest.approx(value, rel=1e-8)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("icp_up", "icp_upp"),
    lambda text: text.replace("c1 5.538e-11", "c1 fifty"),
    lambda text: text + "c2 1e-12\n",
    lambda text: text.replace("osc_band 7", "osc_band 16"),
    lambda text: text.replace("v_hold 0.48", "v_hold nan"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("osc_global")),
])
def test_garbled_fit_file_fails(tmp_path, edit):
    path = tmp_path / "nelquad.fit"
    model.write_fit(path, FIT)
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasureError):
        model.read_fit(path)


@pytest.mark.parametrize("edit", [
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("mode_shift_hz")),
    lambda text: text.replace("mode_shift_hz 19700000", "mode_shift_hz 19.7 MHz"),
    lambda text: text.replace("mode_shift_hz 19700000", "mode_shift_hz 19700000 20100000"),
    lambda text: text.replace("mode_shift_hz 19700000", "mode_shift_hz"),
    lambda text: text.replace("mode_shift_hz 19700000", "mode_shift_hz fast"),
    lambda text: text + "mode_shift_hz 19700000\n",
])
def test_bad_mode_shift_line_fails(tmp_path, edit):
    path = tmp_path / "nelquad.fit"
    model.write_fit(path, FIT)
    assert "mode_shift_hz 19700000\n" in path.read_text()
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasureError, match="mode_shift_hz"):
        model.read_fit(path)


def test_fit_without_a_measured_shift_says_so(tmp_path):
    here = type("Here", (), {"name": "tt", "vdd": 1.2})()
    blocks = {key: FIT[key] for key in ("icp_up", "icp_dn", "pfd_reset", "r_filter", "c1", "c2", "v_lo",
                                        "v_hi", "v_hold", "hold_tau")}
    path = tmp_path / "nelquad.fit"
    model.write_fit(path, model.fit_record(here, blocks, FIT["osc_global"], FIT["osc_band"]))
    assert "mode_shift_hz 0 is not measured" in path.read_text().splitlines()[0]
    assert model.read_fit(path)["mode_shift_hz"] == 0.0
    model.write_fit(path, model.fit_record(here, blocks, FIT["osc_global"], FIT["osc_band"], 19.7e6))
    assert "not measured" not in path.read_text()
    assert model.read_fit(path)["mode_shift_hz"] == pytest.approx(19.7e6)


def tank(frequency, stop=3.5e-9, step=2e-12):
    time = np.arange(0, stop, step)
    return {"time": time, "tank_i": np.sin(2 * np.pi * frequency * time + 0.3)}


def test_mode_shift_known_answer():
    full, half = tank(5.70e9), tank(5.72e9)
    assert model.mode_shift(full, half) == pytest.approx(20e6, abs=0.2e6)
    assert model.mode_shift(half, full) == pytest.approx(-20e6, abs=0.2e6)


def test_mode_shift_refuses_a_dead_or_far_run():
    flat = {"time": np.arange(0, 3.5e-9, 2e-12), "tank_i": np.zeros(1750)}
    with pytest.raises(MeasureError):
        model.mode_shift(tank(5.70e9), flat)
    with pytest.raises(MeasureError):
        model.mode_shift(tank(5.70e9), tank(6.2e9))


def test_loop_fit_curves_keep_the_lock_band():
    fit = {"coefficients": np.array([-2e7, 3.4e8, 5.55e9])}
    osc_global, osc_band = oscillator.fit_curves(7, fit, {7: 5.75e9, 8: 5.69e9})
    c0, c1, c2, c3 = osc_band[7]
    assert (c0, c1, c2, c3) == (5.55e9, 3.4e8, -2e7, 0.0)
    a, b, g1, g2, g3 = osc_global
    for v in (0.4, 0.6, 0.8):
        assert (a + 7 * b + g1 * v + g2 * v ** 2 + g3 * v ** 3) ** -0.5 == pytest.approx(
            np.polyval(fit["coefficients"], v), rel=1e-6)
    assert (a + 8 * b + g1 * 0.6 + g2 * 0.36 + g3 * 0.216) ** -0.5 < np.polyval(fit["coefficients"], 0.6)


# model bench output

def test_model_figure_is_read_once():
    assert model.figure("band = 7\nlock_us = 15.25\n", "lock_us") == 15.25
    for text in ("lock_us = 15\nlock_us = 16\n", "band = 7\n", "lock_us = soon\n"):
        with pytest.raises(MeasureError):
            model.figure(text, "lock_us")


def test_step_run_lines_are_parsed():
    text = "cycle 0 error_ps 1.5 vctrl_v 0.62\ncycle 1 error_ps -98.5 vctrl_v 0.61\ncpu_s = 0.2\n"
    assert loop_bench.model_errors(text) == pytest.approx([1.5e-12, -98.5e-12])


@pytest.mark.parametrize("text", ["", "cycle 0 error_ps x vctrl_v 0.6\n",
                                  "cycle 0 error_ps 1 vctrl_v 0.6\ncycle 2 error_ps 1 vctrl_v 0.6\n",
                                  "cycle 0 err 1 vctrl_v 0.6\n"])
def test_garbled_step_run_fails(text):
    with pytest.raises(MeasureError):
        loop_bench.model_errors(text)


def test_fit_file_of_the_model_reads_here():
    # the real-number model's own test inputs read the same way
    fit = model.read_fit(CASES / "fit_plan_tt.txt")
    assert fit["n_div"] == 32 and fit["c2"] == pytest.approx(1e-12)
    with pytest.raises(MeasureError):
        model.read_fit(CASES / "fit_garbled.txt")


@pytest.mark.parametrize("corner, vdd, mode_shift_hz, hold_tau", [
    ("tt", 1.2, MODE_SHIFT_HZ["tt"], HOLD_TAU["tt"]),
    ("ss", 1.14, MODE_SHIFT_HZ["ss"], HOLD_TAU["ss"]),
    ("ff", 1.26, MODE_SHIFT_HZ["ff"], HOLD_TAU["ff"]),
])
def test_corner_fits_are_the_model_bench_output(corner, vdd, mode_shift_hz, hold_tau):
    # the logic bench runs its cases on them; each first line names the run
    text = (CASES / f"fit_{corner}.txt").read_text()
    assert text.startswith("# Generated by the model bench")
    assert f"model bench at {corner}" in text.splitlines()[0]
    fit = model.read_fit(CASES / f"fit_{corner}.txt")
    assert fit["corner"] == corner and fit["vdd"] == pytest.approx(vdd)
    assert fit["mode_shift_hz"] == pytest.approx(mode_shift_hz, rel=1e-3)
    assert fit["hold_tau"] == pytest.approx(hold_tau, rel=1e-3)


def test_lock_targets_span_the_range_with_a_tie():
    built, frequency = synthetic_oscillator((5, 7, 9))
    taps = {"v_lo": 0.40, "v_hi": 0.80, "v_hold": 0.48}
    targets, tie_band = model.lock_targets(built, taps)
    assert targets[0] == pytest.approx(5.62e9) and targets[4] == pytest.approx(5.90e9)
    assert tie_band in built.pickable(0.40, 0.80)
    assert targets[-1] == pytest.approx(frequency(tie_band, 0.48), rel=1e-9)


# gain of the varactor curve

def test_spline_slope_is_exact_on_a_cubic():
    x = np.array([0.35, 0.475, 0.6, 0.725, 0.85])
    slope = model.spline_slope(x, 2 - 3 * x + 5 * x ** 2 - 7 * x ** 3)
    v = np.linspace(0.35, 0.85, 11)
    assert slope(v) == pytest.approx(-3 + 10 * v - 21 * v ** 2, abs=1e-9)


def test_spline_slope_follows_a_peak():
    x = np.linspace(0, 1, 9)
    y = np.tanh(4 * (x - 0.5))
    slope = model.spline_slope(x, y)
    assert slope(0.5) == pytest.approx(4, rel=0.02)
    assert slope(0.25) == pytest.approx(4 / np.cosh(1) ** 2, rel=0.05)
    # a cubic through the same points reads the peak 15 % low
    assert np.polyder(np.poly1d(np.polyfit(x, y, 3)))(0.5) < 0.9 * 4


def test_spline_slope_refuses_bad_points():
    with pytest.raises(MeasureError):
        model.spline_slope([0.4, 0.5, 0.6], [1, 2, 3])
    with pytest.raises(MeasureError):
        model.spline_slope([0.4, 0.6, 0.5, 0.7], [1, 2, 3, 4])
    with pytest.raises(MeasureError):
        model.spline_slope([0.4, 0.5, 0.6, 0.7], [1, 2, np.nan, 4])


def test_highest_gain_matches_close_runs_at_ff():
    scan = np.loadtxt(CASES / "gain_scan_ff.txt")
    volts, band6, band7 = scan.T
    points = [(v, band7[np.argmin(abs(volts - v))]) for v in model.REFERENCE_VCTRL]
    built = model.Oscillator(7, points)
    hold = int(np.argmin(abs(volts - 0.55)))
    built.anchor(6, volts[hold], band6[hold])
    window = np.linspace(0.462, 0.798, 121)
    highest = built.gain(6, window).max()
    measured = np.max(np.diff(band6) / np.diff(volts))
    assert highest == pytest.approx(measured, rel=0.01)
    # the slope of the cubic alone reads about 1.6 % low
    cubic = -0.5 * built.frequency(6, window) ** 3 * (built.g[0] + 2 * built.g[1] * window
                                                      + 3 * built.g[2] * window ** 2)
    assert cubic.max() < 0.99 * measured


# comparator allowance

def test_allowance_is_the_vwin_row_in_volts():
    assert model.comparator_allowance() == pytest.approx(5e-3)


def test_allowance_fails_without_its_row(tmp_path):
    missing = tmp_path / "none.toml"
    with pytest.raises(MeasureError):
        model.comparator_allowance(missing)
    other = tmp_path / "other.toml"
    other.write_text('[[spec]]\nname = "vwin_offset"\nfigure = "vwin.trip_mv"\nmax = 5\nunit = "V"\n')
    with pytest.raises(MeasureError):
        model.comparator_allowance(other)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[spec]\nname = "vwin_offset"\n')
    with pytest.raises(MeasureError):
        model.comparator_allowance(garbled)
