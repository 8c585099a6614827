# Enable and mode-change bench: its measurements and its control plan

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import modes  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F_VCO = 5.76e9
VDD = 1.2


def steps_of(level_before, level_after, change=10e-9, stop=20e-9, points=2001):
    time = np.linspace(0, stop, points)
    return time, np.where(time < change, level_before, level_after)


def tank(amplitude, frequency=F_VCO, stop=20.5e-9, points_per_cycle=100):
    """A sine whose amplitude is a function of time."""
    time = np.arange(0, stop, 1 / (frequency * points_per_cycle))
    return time, amplitude(time) * np.sin(2 * np.pi * frequency * time)


# settled level and excursions of a bias

def test_settled_level_known_answer():
    time, value = steps_of(0.540, 0.600)
    assert modes.settled_level(time, value, 0, 9e-9) == pytest.approx(0.540)
    assert modes.settled_level(time, value, 11e-9, 20e-9) == pytest.approx(0.600)


def test_excursion_known_answer():
    time = np.linspace(0, 20e-9, 2001)
    value = np.full(time.size, 0.540)
    value[(time > 11e-9) & (time < 12e-9)] = 0.486      # 54 mV dip
    value[(time > 15e-9) & (time < 16e-9)] = 0.567      # 27 mV rise
    fall, rise = modes.excursion(time, value, 0.540, 10e-9, 20e-9)
    assert fall == pytest.approx(0.054)
    assert rise == pytest.approx(0.027)
    # outside the window neither counts
    fall, rise = modes.excursion(time, value, 0.540, 0, 10e-9)
    assert fall == pytest.approx(0) and rise == pytest.approx(0)


def test_excursion_tells_a_fall_from_a_rise():
    time, value = steps_of(0.54, 0.50)
    fall, rise = modes.excursion(time, value, 0.54, 10e-9, 20e-9)
    assert fall == pytest.approx(0.04)
    assert rise == pytest.approx(-0.04)                 # the level only falls
    time, value = steps_of(0.54, 0.58)
    fall, rise = modes.excursion(time, value, 0.54, 10e-9, 20e-9)
    assert rise == pytest.approx(0.04)
    assert fall == pytest.approx(-0.04)


def test_excursion_window_outside_the_run_fails():
    time, value = steps_of(0.54, 0.50)
    with pytest.raises(MeasureError):
        modes.excursion(time, value, 0.54, 9e-9, 25e-9)
    with pytest.raises(MeasureError):
        modes.excursion(time, value, 0.54, 9e-9, 9e-9)


def test_garbled_or_missing_bias_fails():
    time, value = steps_of(0.54, 0.50)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        modes.excursion(time, value, 0.54, 9e-9, 20e-9)
    with pytest.raises(MeasureError):
        modes.settled_level(time, np.zeros(time.size), 0, 9e-9)   # no bias at all


# tank amplitude

def test_peaks_known_answer():
    time, value = tank(lambda time: 0.4 + 0 * time)
    found = modes.peaks(time, value)
    assert found[:, 1] == pytest.approx(0.4, rel=1e-3)
    # two peaks a cycle, half a cycle apart
    assert np.median(np.diff(found[:, 0])) == pytest.approx(0.5 / F_VCO, rel=1e-2)


def test_peaks_need_whole_half_cycles():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        modes.peaks(time, 0.4 + 0 * time)


def test_smallest_amplitude_known_answer():
    # 0.5 V settled, halved for 2 ns after the change at 10 ns
    time, value = tank(lambda time: np.where((time > 11e-9) & (time < 13e-9), 0.25, 0.5))
    assert modes.smallest_amplitude_pct(time, value, 10e-9, 20e-9) == pytest.approx(50, abs=0.5)


def test_smallest_amplitude_reads_a_growth_above_100():
    time, value = tank(lambda time: np.where(time > 10e-9, 0.6, 0.5))
    assert modes.smallest_amplitude_pct(time, value, 10e-9, 20e-9) == pytest.approx(120, abs=0.5)
    time, value = tank(lambda time: np.where(time > 10e-9, 0.25, 0.5))
    assert modes.smallest_amplitude_pct(time, value, 10e-9, 20e-9) == pytest.approx(50, abs=0.5)


def test_smallest_amplitude_without_swing_before_fails():
    time, value = tank(lambda time: np.where(time > 10e-9, 0.5, 0.0))
    with pytest.raises(MeasureError):
        modes.smallest_amplitude_pct(time, value, 10e-9, 20e-9)


# half-rate output start

def test_first_swing_known_answer():
    time, value = tank(lambda time: np.where(time > 12e-9, 0.3, 0.0))
    found = modes.first_swing(time, value, 10e-9, 0.2)
    # the first peak above 0.2 V comes within a quarter cycle after 12 ns
    assert 12e-9 < found < 12e-9 + 0.25 / F_VCO + 1e-12
    with pytest.raises(MeasureError):
        modes.first_swing(time, value, 10e-9, 0.4)


# sequence flop read

def test_read_bit_known_answer():
    time, value = steps_of(0.0, VDD)
    assert modes.read_bit(time, value, 5e-9, VDD) == 0
    assert modes.read_bit(time, value, 15e-9, VDD) == 1


def test_read_bit_outside_the_run_or_off_the_rails_fails():
    time, value = steps_of(0.0, VDD)
    with pytest.raises(MeasureError):
        modes.read_bit(time, value, 25e-9, VDD)
    with pytest.raises(MeasureError):
        modes.read_bit(time, 3 * value, 15e-9, VDD)


# VCO cycles in each fb cycle

def edges(first, period, count):
    return first + period * np.arange(count)


def test_centred_edges_put_slow_edges_midway():
    fast = edges(0.0, 1.0, 200)
    slow = edges(0.1, 32.0, 6)                          # just after a fast edge
    moved = modes.centred_edges(fast, slow)
    # the slow edges now sit half a fast cycle from the moved fast edges
    assert (moved[0] - 0.1) % 1.0 == pytest.approx(0.5)


def test_counts_hold_32_through_a_delay_drift():
    fast = edges(0.0, 1.0, 200)
    # fb edges right at a VCO crossing that drift by -0.1 and +0.1 of a cycle
    slow = np.array([0.02, 32.0 - 0.08, 64.0 + 0.1, 96.0, 128.0 - 0.05])
    assert list(measure.cycle_counts(fast, slow)) != [32, 32, 32, 32]
    assert list(measure.cycle_counts(modes.centred_edges(fast, slow), slow)) == [32, 32, 32, 32]


def test_counts_catch_a_dropped_and_an_added_cycle():
    fast = edges(0.0, 1.0, 200)
    slow = np.array([0.3, 32.3, 65.3, 97.3, 128.3])   # one cycle of 33, then one of 31
    counts = measure.cycle_counts(modes.centred_edges(fast, slow), slow)
    assert list(counts) == [32, 33, 32, 31]
    assert modes.count_range(counts) == (31, 33)


def test_counts_of_a_recorded_drift():
    # fb from a bench run while the divider delay settles: counted against the raw crossings, the
    # second cycle reads 33, against the centred ones 32
    rows = dict(line.split(None, 1) for line in (CASES / "modes_fb_drift_ss.txt").read_text().splitlines()
                if line and not line.startswith("#"))
    fb = np.array(rows["fb"].split(), dtype=float) * 1e-9
    vco = np.array(rows["vco"].split(), dtype=float) * 1e-9
    assert list(measure.cycle_counts(vco, fb)) == [32, 33, 32, 32]
    assert list(measure.cycle_counts(modes.centred_edges(vco, fb), fb)) == [32, 32, 32, 32]


def test_edge_counts_take_the_cycle_open_at_the_start():
    fast = edges(0.0, 1.0, 200)
    slow = edges(0.3, 32.0, 6)
    found, counts, span = modes.edge_counts(fast, slow, 40.0, 161.0)
    assert found[0] == pytest.approx(32.3)              # open at 40
    assert list(counts) == [32, 32, 32, 32]
    assert span == (pytest.approx(32.3), pytest.approx(160.3))


def test_edge_counts_see_a_cycle_gained_in_the_open_cycle():
    fast = edges(0.0, 1.0, 200)
    # fb delayed by one fast cycle from 40 on, inside the cycle open when the count starts
    slow = np.array([0.3, 32.3, 65.3, 97.3, 129.3])
    _, counts, _ = modes.edge_counts(fast, slow, 40.0, 130.0)
    assert list(counts) == [33, 32, 32]
    # counted only from the next edge on, as the former rule did, the gain is missed
    assert list(measure.cycle_counts(modes.centred_edges(fast, slow[2:]), slow[2:])) == [32, 32]


def test_edge_counts_without_an_edge_before_the_start():
    fast = edges(0.0, 1.0, 200)
    slow = edges(20.3, 32.0, 5)
    found, counts, span = modes.edge_counts(fast, slow, 10.0, 149.0)
    # ten cycles before the first edge are less than a whole fb cycle, so the span starts at it
    assert found[0] == pytest.approx(20.3) and span[0] == pytest.approx(20.3)
    assert list(counts) == [32, 32, 32, 32]
    # an fb that starts 40 cycles late reads a long first cycle and the span starts with the count
    _, counts, span = modes.edge_counts(fast, slow + 30.0, 10.0, 179.0)
    assert max(counts) == 40 and span[0] == 10.0


def test_edge_counts_garbled_or_reversed_input_fails():
    fast = edges(0.0, 1.0, 200)
    slow = edges(0.3, 32.0, 6)
    garbled = slow.copy()
    garbled[2] = np.nan
    with pytest.raises(MeasureError):
        modes.edge_counts(fast, garbled, 40.0, 161.0)
    with pytest.raises(MeasureError):
        modes.edge_counts(fast, slow, 161.0, 40.0)


def test_check_counted_names_a_change_outside_the_span():
    modes.check_counted([(50.0, "band change"), (150.0, "read done")], (32.3, 160.3))
    with pytest.raises(MeasureError, match="sequence check at 20.00 ns"):
        modes.check_counted([(20e-9, "sequence check"), (50e-9, "band change")], (32.3e-9, 160.3e-9))
    with pytest.raises(MeasureError, match="read done"):
        modes.check_counted([(160.3e-9, "read done")], (32.3e-9, 160.3e-9))


def recorded_edges(name):
    rows = dict(line.split(None, 1) for line in (CASES / name).read_text().splitlines()
                if line and not line.startswith("#"))
    return {key: np.array(value.split(), dtype=float) * 1e-9 for key, value in rows.items()}


def test_recorded_tt_edges_read_33_with_a_cycle_added_at_the_band_change():
    case = recorded_edges("modes_edges_tt.txt")
    start, change = case["start"][0], case["band_change"][0]
    vco, fb = case["vco"], case["fb"]
    _, counts, span = modes.edge_counts(vco, fb, start, fb[-1])
    assert list(counts) == [32] * 5
    assert span == (fb[0], fb[-1]) and span[0] < start < change < span[1]
    # a divider that gains one VCO cycle at the band change delays every later fb edge by one
    period = np.median(np.diff(vco))
    gained = np.where(fb > change, fb + period, fb)
    _, counts, _ = modes.edge_counts(vco, gained, start, gained[-1])
    assert list(counts) == [32, 33, 32, 32, 32]
    # and one that drops a cycle reads 31
    dropped = np.where(fb > change, fb - period, fb)
    _, counts, _ = modes.edge_counts(vco, dropped, start, dropped[-1])
    assert list(counts) == [32, 31, 32, 32, 32]


def test_recorded_tt_edges_missing_rows_fail():
    case = recorded_edges("modes_edges_tt.txt")
    with pytest.raises(MeasureError):
        modes.edge_counts(case["vco"][:2], case["fb"], case["start"][0], case["fb"][-1])


def test_fb_counts_from_waveforms():
    time = np.arange(0, 40e-9, 1 / (F_VCO * 50))
    vco = np.sin(2 * np.pi * F_VCO * time)
    fb = np.where((time * F_VCO / 32) % 1.0 < 0.5, VDD, 0.0)   # divide by 32, rising on a VCO crossing
    found, counts, span = modes.fb_counts(time, vco, fb, 1e-9, VDD)
    assert found.size == counts.size + 1
    # fb first rises at 32 VCO cycles, and the count from 7 ns takes the cycle open then
    sample = 1 / (F_VCO * 50)
    assert span == (pytest.approx(32 / F_VCO, abs=sample), pytest.approx(found[-1]))
    found, counts, span = modes.fb_counts(time, vco, fb, 7e-9, VDD)
    assert found[0] == pytest.approx(32 / F_VCO, abs=sample) and span[0] == found[0]
    assert list(counts) == [32] * counts.size
    # half the rate reads 64
    fb = np.where((time * F_VCO / 64) % 1.0 < 0.5, VDD, 0.0)
    _, counts, _ = modes.fb_counts(time, vco, fb, 1e-9, VDD)
    assert list(counts) == [64] * counts.size


def test_fb_counts_catch_an_fb_that_stops_or_starts_late():
    time = np.arange(0, 40e-9, 1 / (F_VCO * 50))
    vco = np.sin(2 * np.pi * F_VCO * time)
    fb = np.where((time * F_VCO / 32) % 1.0 < 0.5, VDD, 0.0)
    stopped = np.where(time < 25e-9, fb, 0.0)           # no edge for the last 15 ns
    _, counts, _ = modes.fb_counts(time, vco, stopped, 1e-9, VDD)
    assert max(counts) > 64                             # about 18 ns without an edge
    assert min(counts) == 32
    late = np.where(time > 15e-9, fb, 0.0)               # the first edge 14 ns after start
    _, counts, _ = modes.fb_counts(time, vco, late, 1e-9, VDD)
    assert max(counts) > 64 and min(counts) == 32


def test_fb_counts_without_fb_edges_read_one_long_cycle():
    time = np.arange(0, 20e-9, 1 / (F_VCO * 50))
    vco = np.sin(2 * np.pi * F_VCO * time)
    _, counts, _ = modes.fb_counts(time, vco, np.zeros(time.size), 1e-9, VDD)
    assert list(counts) == [pytest.approx(F_VCO * 19e-9, abs=1)]
    # neither the tank nor fb runs: a count of zero
    _, counts, _ = modes.fb_counts(time, 0 * vco + 1e-3, np.zeros(time.size), 1e-9, VDD)
    assert list(counts) == [0]
    assert modes.count_range(counts) == (0, 0)


def test_fb_counts_garbled_input_fails():
    time = np.arange(0, 20e-9, 1 / (F_VCO * 50))
    vco = np.sin(2 * np.pi * F_VCO * time)
    fb = np.where((time * F_VCO / 32) % 1.0 < 0.5, VDD, 0.0)
    fb[50] = np.nan
    with pytest.raises(MeasureError):
        modes.fb_counts(time, vco, fb, 1e-9, VDD)
    with pytest.raises(MeasureError):
        modes.fb_counts(time[:-1], vco, fb, 1e-9, VDD)
    with pytest.raises(MeasureError):
        modes.centred_edges(edges(0.0, 1.0, 10), np.array([20.0]))
    with pytest.raises(MeasureError):
        modes.count_range([])


# worst of several

def test_worst_excursion_in_both_orders():
    small = ("seq_en", 0.002, 0.010)
    large = ("full to half", 0.020, 0.001)
    assert modes.worst([small, large], 1) is large
    assert modes.worst([large, small], 1) is large
    assert modes.worst([small, large], 2) is small
    assert modes.worst([large, small], 2) is small
    with pytest.raises(MeasureError):
        modes.worst([], 2)


def test_worst_amplitude_in_both_orders():
    assert modes.worst_amplitude([("a", 97.0), ("b", 91.0)]) == ("b", 91.0)
    assert modes.worst_amplitude([("b", 91.0), ("a", 97.0)]) == ("b", 91.0)
    with pytest.raises(MeasureError):
        modes.worst_amplitude([])


def test_count_range_in_both_orders():
    assert modes.count_range([32, 33, 32]) == (32, 33)
    assert modes.count_range([31, 32, 32]) == (31, 32)


# mode shift

def test_mode_shift_known_answer_and_sign():
    # half less the mean of the two full-mode readings
    assert modes.mode_shift(5760e6, 5776e6, 5764e6) == pytest.approx(14e6)
    assert modes.mode_shift(5776e6, 5760e6, 5772e6) == pytest.approx(-14e6)


def test_mode_shift_missing_frequency_fails():
    with pytest.raises(MeasureError):
        modes.mode_shift(5760e6, np.nan, 5764e6)
    with pytest.raises(MeasureError):
        modes.mode_shift(5760e6, 0.0, 5764e6)


def test_frequency_before_reads_the_mode_before_a_change():
    time = np.arange(0, 20e-9, 1 / (F_VCO * 100))
    frequency = np.where(time < 10e-9, F_VCO, F_VCO * 1.01)
    phase = 2 * np.pi * np.cumsum(frequency) * (time[1] - time[0])
    value = np.sin(phase)
    assert modes.frequency_before(time, value, 10e-9) == pytest.approx(F_VCO, rel=2e-4)
    assert modes.frequency_before(time, value, 20e-9) == pytest.approx(1.01 * F_VCO, rel=2e-4)


# lock points

def test_lock_point_follows_the_temperature():
    assert modes.lock_point("ss", 105) == (3, 0.4624, 4)
    assert modes.lock_point("tt", 27.0) == (6, 0.5808, 9)
    cold = modes.lock_point("ss", -40)
    assert cold[:2] != (3, 0.4624) and cold[2] != cold[0]
    with pytest.raises(modes.simulate.SimulationError):
        modes.lock_point("ss", 27)
    with pytest.raises(modes.simulate.SimulationError):
        modes.lock_point("ss_cold", -40)


# control plan

def test_schedule_follows_the_sequencer():
    names = [name for _, _, name in modes.schedule()]
    times = [time for time, _, _ in modes.schedule()]
    assert times == sorted(times)
    # core_en first, then the check opens and closes, then the mode changes
    assert names.index("core_en in full mode") < names.index("sequence check") < names.index("check done")
    assert names.index("check done") < names.index("full to half") < names.index("half to full")
    first = modes.schedule()[0][1]
    assert first["core_en"] == 1 and first["full_en"] == 1


def test_control_sources_edges():
    class Corner:
        vdd = 1.2

    steps = [(1e-9, {"core_en": 1, "full_en": 1}, "start"), (5e-9, {"full_en": 0}, "change")]
    text = modes.control_sources(Corner(), steps, names=("core_en", "full_en"), edge=100e-12, ohms=100)
    lines = text.splitlines()
    assert lines[0] == "vdrive_core_en core_en_drive 0 pwl(0.000000e+00 0 9.500000e-10 0 1.050000e-09 1.2)"
    assert lines[1] == "rdrive_core_en core_en_drive core_en 100"
    # full_en rises at 1 ns and falls at 5 ns
    assert "4.950000e-09 1.2 5.050000e-09 0)" in lines[2]


def test_band_change_sets_only_the_bits_that_turn():
    steps = {name: changes for _, changes, name in modes.schedule(7, 8)}
    assert steps["band change"] == {"b0": 0, "b1": 0, "b2": 0, "b3": 1}
    steps = {name: changes for _, changes, name in modes.schedule(9, 8)}
    assert steps["band change"] == {"b0": 0}
    steps = {name: changes for _, changes, name in modes.schedule(5, 6)}
    assert steps["band change"] == {"b0": 0, "b1": 1}


def test_every_change_comes_after_the_count_starts_and_the_converter_settles():
    steps = modes.schedule(7, 8)
    names = [name for _, _, name in steps]
    times = [time for time, _, _ in steps]
    assert names[0] == "core_en in full mode"
    assert min(times[1:]) > modes.START + modes.COUNT_AFTER
    assert min(times[1:]) >= modes.START + 5 * modes.CONVERTER_TAU
    change = names.index("band change")
    # the flop is read and closed again before full to half
    assert names[change + 1:change + 4] == ["read after the band change", "read done", "full to half"]
    # an fb cycle of the slowest band fits after the last step
    assert modes.STOP - times[-1] > 5.9e-9


def test_schedule_with_a_change_before_the_count_fails(monkeypatch):
    monkeypatch.setattr(modes, "SEQUENCE", modes.SEQUENCE[:1] + [(5e-9, {"seq_en": 1}, "early check")])
    monkeypatch.setattr(modes, "READS", [])
    with pytest.raises(MeasureError, match="early check"):
        modes.schedule(7, 8)


def test_control_sources_start_from_the_initial_level():
    class Corner:
        vdd = 1.2

    steps = modes.schedule(7, 8)
    text = modes.control_sources(Corner(), steps, names=("b0", "b3"), edge=100e-12, ohms=100,
                                 initial={"b0": 1, "b3": 0})
    lines = text.splitlines()
    # b0 starts high and falls at 15 ns, b3 starts low and rises then
    assert lines[0] == "vdrive_b0 b0_drive 0 pwl(0.000000e+00 1.2 1.495000e-08 1.2 1.505000e-08 0)"
    assert lines[2] == "vdrive_b3 b3_drive 0 pwl(0.000000e+00 0 1.495000e-08 0 1.505000e-08 1.2)"
