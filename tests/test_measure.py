# Measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

F_VCO = 5.76e9
CASES = Path(__file__).resolve().parent / "cases"


def sine(frequency=F_VCO, phase_deg=0.0, amplitude=0.4, cycles=20, points=200):
    time = np.linspace(0, cycles / frequency, cycles * points + 1)
    return time, amplitude * np.cos(2 * np.pi * frequency * time + np.radians(phase_deg))


# frequency and crossings

def test_frequency_known_answer():
    time, value = sine()
    assert measure.frequency(time, value) == pytest.approx(F_VCO, rel=1e-5)


def test_frequency_catches_half_rate():
    time, value = sine(frequency=F_VCO / 2)
    assert measure.frequency(time, value) == pytest.approx(F_VCO / 2, rel=1e-5)


def test_rising_and_falling_edges_differ_by_half_a_cycle():
    time, value = sine()
    rise = measure.crossings(time, value, edge="rise")
    fall = measure.crossings(time, value, edge="fall")
    # cos rises through zero at 3/4 of a cycle and falls at 1/4
    assert rise[0] * F_VCO == pytest.approx(0.75, abs=1e-4)
    assert fall[0] * F_VCO == pytest.approx(0.25, abs=1e-4)


def test_frequency_fails_without_enough_edges():
    time, value = sine(cycles=3)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, cycles=8)


def test_garbled_waveform_fails():
    time, value = sine()
    value[100] = np.nan
    with pytest.raises(MeasureError):
        measure.frequency(time, value)
    with pytest.raises(MeasureError):
        measure.crossings(time[::-1], value)
    with pytest.raises(MeasureError):
        measure.crossings(time, value[:-1])


# quadrature phase

def test_lead_known_answer_and_swapped_order():
    time, i_wave = sine(phase_deg=0.0)
    _, q_wave = sine(phase_deg=-90.0)
    assert measure.lead_deg(time, i_wave, q_wave) == pytest.approx(90.0, abs=0.05)
    assert measure.lead_deg(time, q_wave, i_wave) == pytest.approx(270.0, abs=0.05)


def test_lead_sees_a_three_degree_error():
    time, i_wave = sine()
    _, q_wave = sine(phase_deg=-93.0)
    assert measure.lead_deg(time, i_wave, q_wave) == pytest.approx(93.0, abs=0.05)


def test_lead_near_zero_does_not_average_to_half_a_turn():
    time, i_wave = sine()
    _, q_wave = sine(phase_deg=0.2)
    lead = measure.lead_deg(time, i_wave, q_wave)
    assert min(lead, 360 - lead) < 1.0


# swing

def test_swing_known_answer():
    time, value = sine(amplitude=0.4)
    assert measure.swing_ppd(time, value, start=time[-1] / 2) == pytest.approx(0.8, rel=1e-3)


def test_swing_window_after_the_run_fails():
    time, value = sine()
    with pytest.raises(MeasureError):
        measure.swing_ppd(time, value, start=time[-1] * 2)


# band overlap

def test_overlap_known_answer():
    # step 68 MHz, each band spans 136 MHz: one step of overlap
    bands = [(5.00 + 0.068 * k, 5.136 + 0.068 * k) for k in range(4)]
    assert measure.overlap_pct(bands) == pytest.approx(100.0, rel=1e-6)


def test_overlap_picks_the_worst_pair_in_either_order():
    good = [(5.000, 5.136), (5.068, 5.204)]
    poor = [(5.136, 5.210), (5.200, 5.300)]
    bands = good + poor
    expected = 100 * (5.204 - 5.136) / (5.136 - 5.068)
    worst = min(expected, 100 * (5.210 - 5.200) / (5.200 - 5.136))
    assert measure.overlap_pct(bands) == pytest.approx(worst)
    assert measure.overlap_pct(bands[::-1]) == pytest.approx(worst)


def test_overlap_gap_is_negative():
    bands = [(5.0, 5.05), (5.1, 5.2)]
    assert measure.overlap_pct(bands) == pytest.approx(-50.0)


def test_overlap_garbled_bands_fail():
    with pytest.raises(MeasureError):
        measure.overlap_pct([(5.0, 5.1)])
    with pytest.raises(MeasureError):
        measure.overlap_pct([(5.0, 4.9), (5.1, 5.2)])
    with pytest.raises(MeasureError):
        measure.overlap_pct([(5.0, np.nan), (5.1, 5.2)])


# lock decision

def test_lock_decision_known_answers():
    settled = np.full(40, 20e-12) + 5e-12 * np.sin(np.arange(40))
    locked, mean, spread = measure.lock_decision(settled)
    assert locked and mean == pytest.approx(20e-12, abs=2e-12) and spread < 6e-12
    assert not measure.lock_decision(settled + 40e-12)[0]
    assert not measure.lock_decision(np.linspace(0, 40e-12, 40))[0]


def test_lock_decision_needs_32_cycles():
    with pytest.raises(MeasureError):
        measure.lock_decision(np.zeros(31))


def test_phase_error_sign():
    ref = np.arange(5) * 5.5e-9
    assert np.allclose(measure.phase_errors(ref, ref + 30e-12), 30e-12)
    assert np.allclose(measure.phase_errors(ref, ref - 30e-12), -30e-12)


# power

def test_power_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, 10e-3)
    assert measure.average_power(time, current, 1.2, 1e-9, 9e-9) == pytest.approx(12e-3)


def test_power_window_outside_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.ones_like(time), 1.2, 5e-9, 20e-9)


# ten-cycle run

def test_cycle_counts():
    vco = np.arange(200) / F_VCO
    fb = vco[::32][:5]
    assert list(measure.cycle_counts(vco, fb)) == [32, 32, 32, 32]
    assert list(measure.cycle_counts(vco, vco[::16][:3])) == [16, 16]


def test_pure_drift_gives_no_step_response():
    cycles = np.arange(10)
    drift = 7e-12 * cycles
    difference, correction = measure.step_response(drift, drift, 100e-12)
    assert np.allclose(difference, 0) and np.allclose(correction, 100e-12)
    # with the step: the drift cancels and the correction is what the loop removed
    removed = np.where(cycles >= 1, 50e-12 * (1 - np.exp(-(cycles - 1) / 8)), 0)
    stepped = drift + np.where(cycles >= 1, -100e-12, 0) + removed
    _, correction = measure.step_response(stepped[1:], drift[1:], 100e-12)
    assert np.allclose(correction, removed[1:])


def test_flipped_correction_fails_the_sign_check():
    counts = np.full(9, 32)
    right = np.linspace(0, 40e-12, 9)
    assert measure.ten_cycle_checks(counts, right, -3e-3, 100e-12) == (True, True)
    assert measure.ten_cycle_checks(counts, -right, -3e-3, 100e-12) == (True, False)
    assert measure.ten_cycle_checks(counts, right, +3e-3, 100e-12) == (True, False)
    assert measure.ten_cycle_checks(counts, right, +3e-3, -100e-12) == (True, True)


def test_wrong_count_fails():
    counts = np.array([32, 32, 31, 32])
    assert measure.ten_cycle_checks(counts, [1e-12], -1e-3, 100e-12)[0] is False


def test_step_response_garbled_input_fails():
    with pytest.raises(MeasureError):
        measure.step_response(np.zeros(5), np.zeros(4), 100e-12)
    with pytest.raises(MeasureError):
        measure.step_response(np.zeros(5), np.zeros(5), 0.0)
    with pytest.raises(MeasureError):
        measure.ten_cycle_checks([], [], 0.0, 100e-12)


# reference spur

def test_spur_known_answer_and_factor_of_two():
    time = np.linspace(0, 64 / 180e6, 64 * 400 + 1)
    ripple = 1e-3 * np.sin(2 * np.pi * 180e6 * time)
    spur, amplitude = measure.fm_spur_dbc(time, 0.6 + ripple, 270e6, 180e6)
    expected = 20 * np.log10(270e6 * 1e-3 / 180e6 / 2)
    assert amplitude == pytest.approx(1e-3, rel=1e-3)
    assert spur == pytest.approx(expected, abs=0.05)
    doubled, _ = measure.fm_spur_dbc(time, 0.6 + 2 * ripple, 270e6, 180e6)
    assert doubled - spur == pytest.approx(6.02, abs=0.05)


def test_spur_ignores_a_slope_and_another_frequency():
    time = np.linspace(0, 64 / 180e6, 64 * 400 + 1)
    control = 0.6 + 1e4 * time + 1e-3 * np.sin(2 * np.pi * 360e6 * time)
    spur, _ = measure.fm_spur_dbc(time, control, 270e6, 180e6)
    assert spur < -100


def pulse_train(shift, width=150e-12, height=2e-3, period=1 / 180e6, cycles=72):
    """Ripple pulses with dense points on each pulse and coarse points between, as ngspice writes."""
    coarse = np.arange(0, cycles * period, period / 100)
    starts = shift + np.arange(cycles) * period
    dense = (starts[:, None] + np.linspace(0, width - 1e-13, 16)[None, :]).ravel()
    time = np.unique(np.concatenate([coarse, dense, starts - 1e-13, starts + width + 1e-13]))
    time = time[time < cycles * period]
    offset = (time - shift) % period
    offset[offset > period - 1e-12] -= period
    inside = (offset > -1e-15) & (offset < width)
    return time, 0.6 + height * inside


def test_spur_of_a_short_pulse_known_answer_at_any_window_phase():
    period, width, height = 1 / 180e6, 150e-12, 2e-3
    expected = 2 * height / np.pi * np.sin(np.pi * width / period)
    readings = []
    for shift in (0.3e-9, 1.7e-9, 4.1e-9):
        time, control = pulse_train(shift)
        spur, amplitude = measure.fm_spur_dbc(time, control, 300e6, 180e6)
        assert amplitude == pytest.approx(expected, rel=0.005)
        readings.append(spur)
    assert max(readings) - min(readings) < 0.02


def test_spur_short_run_fails():
    time = np.linspace(0, 10 / 180e6, 1001)
    with pytest.raises(MeasureError):
        measure.fm_spur_dbc(time, np.zeros_like(time), 270e6, 180e6)



# detector input edges

def trapezoid_clock(rise, fall, period=1 / 180e6, cycles=4, vdd=1.2, points=40001):
    """A clock with linear edges of the given 0 to 100 % times, rising at a quarter period."""
    time = np.linspace(0, cycles * period, points)
    phase = (time % period) / period * period
    up = np.clip((phase - period / 4) / rise, 0, 1)
    down = np.clip((phase - 3 * period / 4) / fall, 0, 1)
    return time, vdd * (up - down)


def test_transition_known_answer_for_each_edge():
    time, value = trapezoid_clock(rise=100e-12, fall=50e-12)
    rises = measure.transition_times(time, value, 0.24, 0.96)
    falls = measure.transition_times(time, value, 0.24, 0.96, edge="fall")
    assert rises == pytest.approx(np.full(rises.size, 60e-12), abs=0.5e-12)
    assert falls == pytest.approx(np.full(falls.size, 30e-12), abs=0.5e-12)
    assert rises.size == 4 and falls.size == 4


def test_transition_sees_twice_the_edge():
    slow = measure.transition_times(*trapezoid_clock(rise=200e-12, fall=50e-12), 0.24, 0.96)
    fast = measure.transition_times(*trapezoid_clock(rise=100e-12, fall=50e-12), 0.24, 0.96)
    assert np.max(slow) == pytest.approx(2 * np.max(fast), rel=0.02)


def test_transition_bad_input_fails():
    time, value = trapezoid_clock(rise=100e-12, fall=50e-12)
    with pytest.raises(MeasureError):
        measure.transition_times(time, value, 0.96, 0.24)
    with pytest.raises(MeasureError):
        measure.transition_times(time, np.full_like(time, 0.5), 0.24, 0.96)
    with pytest.raises(MeasureError):
        measure.transition_times(time, value, 0.24, 0.96, edge="both")
    garbled = value.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        measure.transition_times(time, garbled, 0.24, 0.96)


def test_edge_delays_known_answer():
    edges = np.array([4e-9, 9e-9])
    later = np.array([1e-9, 4.115e-9, 9.12e-9, 12e-9])
    assert measure.edge_delays(edges, later) == pytest.approx([115e-12, 120e-12])


def test_edge_delays_miss_fails():
    with pytest.raises(MeasureError):
        measure.edge_delays([4e-9, 9e-9], [4.1e-9, 4.2e-9])
    with pytest.raises(MeasureError):
        measure.edge_delays([4e-9, 9e-9], [9.1e-9])
    with pytest.raises(MeasureError):
        measure.edge_delays([], [1e-9])
    with pytest.raises(MeasureError):
        measure.edge_delays([4e-9], [np.nan])
