# Impulse sensitivity tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import isf  # noqa: E402
import simulate  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
OMEGA = 2 * np.pi / isf.PERIOD

# ideal tank at the core's frequency, Q of 10, limited by a tanh negative conductance
TANK_C = 1e-12
TANK_L = 1 / (OMEGA ** 2 * TANK_C)
TANK_R = 10 / (OMEGA * TANK_C)
LIMIT_VOLTS = 0.1


def ideal_tank():
    # The start-up pulse puts about the final swing on the tank, so it settles before the first kick.
    return "\n".join([
        f"ctank ti_p 0 {TANK_C}",
        f"ltank ti_p 0 {TANK_L}",
        f"rtank ti_p 0 {TANK_R}",
        f"bnegative ti_p 0 i=-{3 / TANK_R}*{LIMIT_VOLTS}*tanh(v(ti_p)/{LIMIT_VOLTS})",
        "vreference ti_n 0 0",
        "istart 0 ti_p pwl(0 0 10p 36m 20p 0)",
    ])


def ideal_corner(folder):
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* nothing for the ideal tank\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=12\n")
    return simulate.Corner(name="ideal", vdd=1.2, temp=27.0, seed=0, header=folder / "header.spice",
                           netlist=folder / "cells.spice", folder=folder)


def synthetic(kicks, shifts, stop, common=0.0, opposite=0.0, multiplier=0.6, opposite_multiplier=0.85):
    """Sine tanks whose phase steps by shifts (rad) at the kick times.

    Each step first overshoots by common of itself in both tanks, which dies by multiplier a cycle,
    and by opposite of itself with opposite signs in the two tanks, which dies by
    opposite_multiplier.
    """
    time = np.arange(0, stop, isf.PERIOD / isf.STEPS_PER_CYCLE)
    phase_i = OMEGA * time + 0.3
    phase_q = phase_i - np.pi / 2
    for kick, shift in zip(kicks, shifts):
        after = time >= kick.time
        cycles = (time[after] - kick.time) / isf.PERIOD
        both = common * multiplier ** cycles
        either = opposite * opposite_multiplier ** cycles
        phase_i[after] += shift * (1 + both + either)
        phase_q[after] += shift * (1 + both - either)
    return {"time": time, "tank_i": 0.6 * np.sin(phase_i), "tank_q": 0.6 * np.sin(phase_q),
            "ti_p": 0.9 + 0.3 * np.sin(phase_i), "ti_n": 0.9 - 0.3 * np.sin(phase_i)}


def known_shifts(count):
    return 2e-3 * np.cos(2 * np.pi * np.arange(count) / count + 0.4) + 3e-4


# ideal tank through ngspice

def test_ideal_tank_follows_cosine(tmp_path):
    print("ideal LC tank with a tanh negative conductance, kicked on ti_p")
    here = ideal_corner(tmp_path)
    kicks = isf.main_train()
    waves, cpu = isf.run_trains(here, "ideal tank", ideal_tank(), {"isf_kicked": kicks}, ("ti_p", "ti_n"))
    result, _, multiplier = isf.sensitivity(waves["isf_kicked"], waves["isf_twin"], kicks, ("ti_p", "ti_n"))
    amplitude = np.ptp(result.states["ti_p"]) / 2
    gamma = result.values * TANK_C * amplitude
    print(f"{cpu:.1f} s of CPU, {result.frequency / 1e9:.4f} GHz, amplitude {amplitude:.3f} V, "
          f"settling {multiplier:.2f}, Gamma rms {result.rms() * TANK_C * amplitude:.3f}")

    # Hajimiri's Gamma of a sine tank, with q_max = C times the amplitude, has rms 1/sqrt(2)
    assert result.rms() * TANK_C * amplitude == pytest.approx(1 / np.sqrt(2), rel=0.1)

    # charge at the rising zero crossing advances the phase most, at the positive peak hardly at all
    def normalised(phase):
        return result.at("ti_p", phase) * TANK_C * amplitude

    assert normalised(0.0) > 0.9
    assert abs(normalised(np.pi / 2)) < 0.1
    assert normalised(np.pi) < -0.9
    assert np.corrcoef(gamma, np.cos(result.phase))[0, 1] > 0.99
    assert abs(result.mean() * TANK_C * amplitude) < 0.05


# phase reading on synthetic crossings

def test_reader_recovers_settling_shifts():
    print("shifts that overshoot in both tanks and settle by 0.6 a cycle")
    kicks = isf.main_train()
    shifts = known_shifts(len(kicks))
    stop = isf.train_stop(kicks)
    kicked = synthetic(kicks, shifts, stop, common=0.8)
    twin = synthetic(kicks, np.zeros(len(kicks)), stop)
    phases, found, multiplier, frequency = isf.train_shifts(kicked, twin, kicks)
    assert multiplier == pytest.approx(0.6, abs=0.01)
    assert frequency == pytest.approx(1 / isf.PERIOD, rel=1e-6)
    np.testing.assert_allclose(found, shifts, rtol=0, atol=2e-3 * 1e-3)
    expected = (2 * np.pi * (np.arange(len(kicks)) * (isf.SPACING_CYCLES + 1 / len(kicks))
                             + 0.5 / len(kicks) + isf.START_CYCLES) + 0.3) % (2 * np.pi)
    np.testing.assert_allclose(phases, expected, atol=1e-6)


def test_iq_mode_cancels_between_tanks():
    print("shifts whose I/Q overshoot has opposite signs in the two tanks")
    kicks = isf.main_train()
    shifts = known_shifts(len(kicks))
    stop = isf.train_stop(kicks)
    kicked = synthetic(kicks, shifts, stop, common=0.8, opposite=1.0)
    twin = synthetic(kicks, np.zeros(len(kicks)), stop)
    _, found, multiplier, _ = isf.train_shifts(kicked, twin, kicks)
    error = np.sqrt(np.mean((found - shifts) ** 2)) / np.sqrt(np.mean(shifts ** 2))
    print(f"both tanks: settling {multiplier:.3f}, {100 * error:.2f} % rms off")
    assert error < 0.01

    # the I tank alone still carries the overshoot
    del kicked["tank_q"], twin["tank_q"]
    _, alone, multiplier, _ = isf.train_shifts(kicked, twin, kicks)
    error = np.sqrt(np.mean((alone - shifts) ** 2)) / np.sqrt(np.mean(shifts ** 2))
    print(f"I tank alone: settling {multiplier:.3f}, {100 * error:.2f} % rms off")
    assert error > 0.05


def test_advance_reads_positive():
    print("one kick that makes every later crossing early")
    kicks = isf.main_train()
    shifts = np.zeros(len(kicks))
    shifts[3] = 1e-3
    stop = isf.train_stop(kicks)
    twin = synthetic(kicks, np.zeros(len(kicks)), stop)
    _, found, _, _ = isf.train_shifts(synthetic(kicks, shifts, stop), twin, kicks)
    assert found[3] == pytest.approx(1e-3, rel=1e-3)
    assert np.max(np.abs(np.delete(found, 3))) < 1e-7


def test_sensitivity_per_coulomb_and_sorted():
    print("sensitivity from a synthetic train of 4 fC kicks")
    kicks = isf.main_train()
    shifts = known_shifts(len(kicks))
    stop = isf.train_stop(kicks)
    result, found, _ = isf.sensitivity(synthetic(kicks, shifts, stop, common=0.5),
                                       synthetic(kicks, shifts * 0, stop), kicks, ("ti_p", "ti_n"))
    assert np.all(np.diff(result.phase) > 0)
    assert np.sort(result.values) == pytest.approx(np.sort(shifts / isf.CHARGE), rel=1e-3)
    assert result.mean() == pytest.approx(3e-4 / isf.CHARGE, rel=0.02)
    assert result.rms() == pytest.approx(np.sqrt(2e-3 ** 2 / 2 + 3e-4 ** 2) / isf.CHARGE, rel=0.01)


# node shifts and states

def test_nodes_follow_ti_p():
    print("ti_n half a cycle, tq_p a quarter and tq_n three quarters behind ti_p")
    phase = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    state_phase = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    result = isf.Sensitivity(5.76e9, phase, np.cos(phase), state_phase,
                             {"ti_p": 0.9 + 0.3 * np.sin(state_phase)})
    x = np.array([0.1, 1.7, 4.0])
    assert result.at("ti_p", x) == pytest.approx(np.cos(x), abs=0.01)
    assert result.at("ti_n", x) == pytest.approx(-np.cos(x), abs=0.01)
    assert result.at("tq_p", x) == pytest.approx(np.sin(x), abs=0.01)
    assert result.at("tq_n", x) == pytest.approx(-np.sin(x), abs=0.01)
    assert result.voltages(np.pi / 2 + 2 * np.pi)["ti_p"] == pytest.approx(1.2, abs=1e-3)
    with pytest.raises(MeasureError):
        result.at("vctrl", x)


def test_check_figures():
    print("doubling ratio and Q agreement on known values")
    assert isf.doubling_ratio(np.array([1e-3, 2e-3]), np.array([2.1e-3])) == pytest.approx(2.1)
    phase = np.linspace(0, 2 * np.pi, 40, endpoint=False)
    result = isf.Sensitivity(5.76e9, phase, np.cos(phase), phase, {})
    kicked = np.array([0.3, 1.9, 3.5, 5.1])
    assert isf.q_agreement(result, kicked, np.sin(kicked)) < 0.01
    assert isf.q_agreement(result, kicked, 1.1 * np.sin(kicked)) == pytest.approx(0.1, abs=0.01)
    assert isf.q_agreement(result, kicked, np.cos(kicked)) > 1.0
    with pytest.raises(MeasureError):
        isf.doubling_ratio(np.array([0.0]), np.array([1e-3]))


# missing or garbled runs

def test_missing_kick_run_raises(tmp_path):
    print("kick run that wrote no data")
    with pytest.raises(simulate.SimulationError, match="no data"):
        simulate.read(tmp_path / "isf_kicked.dat")


def test_short_kick_run_raises():
    print("kick run that stops one cycle after its last kick")
    kicks = isf.main_train()
    stop = isf.train_stop(kicks)
    kicked = synthetic(kicks, known_shifts(len(kicks)), kicks[-1].time + isf.PERIOD)
    with pytest.raises(MeasureError, match="cycles between kicks"):
        isf.train_shifts(kicked, synthetic(kicks, np.zeros(len(kicks)), stop), kicks)


def test_garbled_kick_run_raises():
    print("kick run with a number missing")
    waves = simulate.read(CASES / "isf_garbled.dat")
    kicks = [isf.Kick("ti_p", 0.5e-9, isf.CHARGE)]
    with pytest.raises(MeasureError, match="not a number"):
        isf.train_shifts(waves, waves, kicks)


def test_lost_crossing_and_unsettled_train_raise():
    print("kick run that loses a cycle, and a train that never settles")
    kicks = isf.main_train()
    stop = isf.train_stop(kicks)
    twin = synthetic(kicks, np.zeros(len(kicks)), stop)
    slipped = synthetic(kicks, np.where(np.arange(len(kicks)) == 5, np.pi, 0.0), stop)
    with pytest.raises(MeasureError, match="quarter cycle"):
        isf.train_shifts(slipped, twin, kicks)
    drifting = synthetic(kicks, known_shifts(len(kicks)), stop, common=2.0, multiplier=0.97)
    with pytest.raises(MeasureError, match="does not settle"):
        isf.train_shifts(drifting, twin, kicks)


def test_unequal_train_raises():
    print("sensitivity train with two charges")
    kicks = isf.main_train()
    kicks[2] = isf.Kick("ti_p", kicks[2].time, 2 * isf.CHARGE)
    stop = isf.train_stop(kicks)
    twin = synthetic(kicks, np.zeros(len(kicks)), stop)
    with pytest.raises(MeasureError, match="one positive charge"):
        isf.sensitivity(twin, twin, kicks, ("ti_p", "ti_n"))
