# Window comparator bench: trip detection and the ramp plan

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import fixtures  # noqa: E402
import vwin  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1 / fixtures.F_REF


def ramp(start, stop, count=41):
    return np.linspace(start, stop, count)


# trip: one ramp's decisions

def test_hi_rising_trip_known_answer():
    control = ramp(0.754, 0.766)               # 0.3 mV a decision
    tap = np.full(control.size, 0.760)
    bits = control > 0.7622                    # hi reads 1 above 0.7622 V: 2.2 mV late
    found = vwin.trip(control, bits, tap, rising=True, active_high=True)
    # the last decision still 0 is 0.7621 V, the next 0.7624 V: the trip is their midpoint
    assert found == pytest.approx(0.76225 - 0.760, abs=1e-9)
    assert found > 0                           # a late trip reads positive


def test_hi_falling_trip_reads_negative_when_early():
    control = ramp(0.766, 0.754)
    tap = np.full(control.size, 0.760)
    bits = control > 0.7571                    # releases 2.9 mV below the tap
    found = vwin.trip(control, bits, tap, rising=False, active_high=True)
    # the last decision still 1 is 0.7573 V, the next 0.7570 V
    assert found == pytest.approx(0.75715 - 0.760, abs=1e-9)
    assert found < 0


def test_lo_rising_and_falling_trips_have_the_tap_sign():
    tap = np.full(41, 0.440)
    up = ramp(0.434, 0.446)
    down = ramp(0.446, 0.434)
    # lo reads 1 below its trip; the part trips 1.0 mV above the tap going up, 0.5 mV above going down
    rising = vwin.trip(up, up < 0.4410, tap, rising=True, active_high=False)
    falling = vwin.trip(down, down < 0.4405, tap, rising=False, active_high=False)
    assert rising == pytest.approx(0.44085 + 0.00015 - 0.440, abs=2e-4)
    assert 0.0008 < rising < 0.0012
    assert 0.0003 < falling < 0.0007


def test_trip_counts_where_a_chattering_output_settles():
    control = np.array([0.10, 0.11, 0.12, 0.13, 0.14, 0.15, 0.16])
    bits = np.array([0, 0, 1, 0, 1, 1, 1], bool)
    tap = np.full(control.size, 0.12)
    assert vwin.trip(control, bits, tap, rising=True, active_high=True) == pytest.approx(0.135 - 0.12)


def test_trip_uses_the_tap_as_it_moves():
    control = ramp(0.754, 0.766)
    tap = np.linspace(0.7600, 0.7610, control.size)   # the tap drifts by 1 mV over the ramp
    bits = control > 0.7605
    last = np.nonzero(~bits)[0][-1]
    expected = (control[last] + control[last + 1]) / 2 - tap[last]
    assert vwin.trip(control, bits, tap, rising=True, active_high=True) == pytest.approx(expected)


def test_trip_refuses_a_ramp_that_starts_past_the_tap():
    control = ramp(0.754, 0.766)
    with pytest.raises(MeasureError, match="far side"):
        vwin.trip(control, control > 0.70, np.full(control.size, 0.76), rising=True, active_high=True)


def test_trip_refuses_a_ramp_that_never_trips():
    control = ramp(0.754, 0.766)
    with pytest.raises(MeasureError, match="never changes"):
        vwin.trip(control, control > 0.80, np.full(control.size, 0.76), rising=True, active_high=True)


# decisions from waveforms

def square_clock(cycles, vdd=1.2, points=200):
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    clock = np.where((time % PERIOD) < PERIOD / 2, vdd, 0.0)
    return time, clock


def test_decisions_sample_each_output_after_the_falling_edge():
    vdd = 1.2
    time, clock = square_clock(10)
    control = 0.75 + 1e3 * time                # 1 mV a us
    tap = np.full(time.size, 0.76)
    # hi rises 1 ns after the fifth falling edge: decisions 0 to 3 read 0, 4 on read 1
    fifth = 4.5 * PERIOD
    hi = np.where(time > fifth + 1e-9, vdd, 0.0)
    found = vwin.decisions(time, clock, {"hi": hi}, control, {"hi": tap}, vdd)
    assert found["edge"][:3] == pytest.approx([0.5 * PERIOD, 1.5 * PERIOD, 2.5 * PERIOD], abs=PERIOD / 200)
    assert list(found["hi"][:6]) == [False, False, False, False, True, True]
    assert found["control"][0] == pytest.approx(0.75 + 1e3 * 0.5 * PERIOD, rel=1e-6)
    assert found["hi_tap"][0] == pytest.approx(0.76)


def test_decisions_miss_an_output_that_settles_after_the_sample():
    vdd = 1.2
    time, clock = square_clock(10)
    late = np.where(time > 4.5 * PERIOD + vwin.SAMPLE_DELAY + 0.2e-9, vdd, 0.0)
    found = vwin.decisions(time, clock, {"hi": late}, np.zeros(time.size), {"hi": np.zeros(time.size)}, vdd)
    assert found["hi"][4] == np.False_ and found["hi"][5] == np.True_


# the ramp plan and its source

def test_schedule_moves_about_0_3_mV_a_decision_through_each_tap():
    vdd = 1.14
    segments = vwin.schedule(vdd)
    slow = [segment for segment in segments if segment[0] in ("up", "down")]
    assert [(kind, tap) for kind, tap, *_ in slow] == [("up", "hi"), ("down", "hi"), ("up", "lo"), ("down", "lo")]
    for kind, tap, start, stop, v0, v1 in slow:
        per_decision = abs(v1 - v0) / (stop - start) * PERIOD
        assert per_decision == pytest.approx(vwin.STEP) and per_decision <= 0.3e-3 + 1e-12
        centre = vwin.TAPS[tap] * vdd
        assert min(v0, v1) < centre - vwin.SPAN / 2 and max(v0, v1) > centre + vwin.SPAN / 2
    for before, after in zip(segments[:-1], segments[1:]):
        assert after[2] == pytest.approx(before[3]) and after[4] == pytest.approx(before[5])


def test_ideal_follows_the_segments():
    segments = [("rest", "lo", 0.0, 1.0, 0.4, 0.4), ("up", "lo", 1.0, 3.0, 0.4, 0.5)]
    values = vwin.ideal([0.5, 1.0, 2.0, 3.0, 4.0], segments)
    assert values == pytest.approx([0.4, 0.4, 0.45, 0.5, 0.5])


def test_source_leads_the_ramp_by_its_lag():
    segments = vwin.schedule(1.2)
    pairs = np.array([[float(x) for x in pair] for pair in
                      zip(*[iter(vwin.source(segments).split())] * 2)])
    time, value = pairs[:, 0], pairs[:, 1]
    assert np.all(np.diff(time) > 0)
    lag = vwin.R_VCTRL * (vwin.C_VCTRL + vwin.C_LOAD)
    for _, _, start, stop, v0, v1 in segments:
        slope = (v1 - v0) / (stop - start)
        inside = np.linspace(start + vwin.EDGE, stop - vwin.EDGE, 7)
        ahead = np.interp(inside, time, value) - vwin.ideal(inside, segments)
        assert ahead == pytest.approx(slope * lag, abs=1e-6)   # written to the uV


def test_lagged_ramp_follows_the_ideal_one():
    """vctrl through R onto C from the led source: after a few lags it sits on the ideal ramp."""
    segments = vwin.schedule(1.2)
    pairs = np.array([[float(x) for x in pair] for pair in
                      zip(*[iter(vwin.source(segments).split())] * 2)])
    tau = vwin.R_VCTRL * (vwin.C_VCTRL + vwin.C_LOAD)
    step = 0.05e-9
    time = np.arange(0, segments[-1][3], step)
    drive = np.interp(time, pairs[:, 0], pairs[:, 1])
    control = np.empty(time.size)
    control[0] = segments[0][4]
    for index in range(1, time.size):
        control[index] = control[index - 1] + (drive[index - 1] - control[index - 1]) * step / tau
    for kind, _, start, stop, _, _ in segments:
        if kind in ("up", "down"):
            inside = (time > start + 5 * tau) & (time < stop - vwin.EDGE / 2)
            error = control[inside] - vwin.ideal(time[inside], segments)
            assert np.max(np.abs(error)) < 0.02e-3


# kickback and net charge

def test_kickback_known_answer():
    time = np.linspace(0, 10 * PERIOD, 10 * 400 + 1)
    edges = (np.arange(9) + 0.5) * PERIOD
    # a 0.6 mV kick at each falling edge that decays within the cycle, on a slow drift
    since = (time % PERIOD) - 0.5 * PERIOD
    kick = np.where(since >= 0, 0.6e-3 * np.exp(-since / 0.3e-9), 0.0)
    control = 0.5 + kick + 0.02e-3 * time / PERIOD
    expected = np.full(time.size, 0.5)
    assert vwin.kickback(time, control, expected, edges, PERIOD) == pytest.approx(0.6e-3, rel=0.05)


def test_net_charge_known_answer():
    """0.1 fC a cycle left on vctrl, beside a capacitive load that returns its charge."""
    time = np.linspace(0, 40 * PERIOD, 40 * 400 + 1)
    control = 0.5 + 2e-3 * np.sin(np.pi * time / time[-1])           # up and back down
    load = 40e-15
    current_in = (vwin.C_VCTRL + load) * np.gradient(control, time) - 0.1e-15 / PERIOD
    fed = control + current_in * vwin.R_VCTRL
    found = vwin.net_charge(time, control, fed, 0.0, time[-1], PERIOD)
    assert found == pytest.approx(0.1e-15, rel=0.02)



# supply current

def test_mean_current_weighs_time_not_samples():
    """70 uA with a 1 mA triangular spike 0.2 ns wide each cycle, sampled densely in the spikes."""
    spike = np.linspace(0, 0.2e-9, 51)
    quiet = np.linspace(0.2e-9, PERIOD, 29)[1:-1]
    phase = np.concatenate([spike, quiet])
    time = np.concatenate([cycle * PERIOD + phase for cycle in range(20)] + [[20 * PERIOD]])
    current = 70e-6 + 0.93e-3 * np.maximum(0, 1 - np.abs(time % PERIOD - 0.1e-9) / 0.1e-9)
    expected = 70e-6 + 0.93e-3 * 0.1e-9 / PERIOD
    assert vwin.mean_current(time, current, 0.0) == pytest.approx(expected, rel=1e-3)
    assert np.mean(current) > 2 * expected


def test_mean_current_refuses_a_start_outside_the_run_and_garbled_data():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        vwin.mean_current(time, np.full(101, 1e-6), 12e-9)
    current = np.full(101, 1e-6)
    current[50] = np.nan
    with pytest.raises(MeasureError):
        vwin.mean_current(time, current, 0.0)


# the ladder taken from the bias cell

def test_ladder_takes_the_thirty_units_and_two_tap_capacitors(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "bias.spice").read_text())
    text = vwin.ladder(netlist)
    assert text.count("rppd w=1u l=5u") == 30
    assert "XC1 vlo vss" in text and "XC2 vhi vss" in text and "XC3" not in text
    assert text.startswith(".subckt nelquad_ladder vlo vhi vdd vss")


def test_ladder_refuses_a_short_ladder(tmp_path):
    netlist = tmp_path / "cells.spice"
    text = (ROOT / "cells" / "bias.spice").read_text().replace("XL30 l29 vdd", "* XL30 l29 vdd")
    netlist.write_text(text)
    with pytest.raises(Exception, match="31 of its 32"):
        vwin.ladder(netlist)
