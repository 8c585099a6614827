# Loop noise tests

import sys
import types
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loopnoise  # noqa: E402
import simulate  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
KT = loopnoise.BOLTZMANN * 300.15
F_OUT = 5.76e9
F_REF = 180e6


@dataclass(frozen=True)
class Source:
    name: str
    block: str
    shaping: str
    unshaped: Callable


@pytest.fixture
def stand_in(monkeypatch):
    """The budget's Source until model/noise_budget.py is there."""
    module = types.ModuleType("noise_budget")
    module.Source = Source
    monkeypatch.setitem(sys.modules, "noise_budget", module)


def flat(level, start=1e3, stop=1e11):
    frequency = np.logspace(np.log10(start), np.log10(stop), 5 * int(round(np.log10(stop / start))) + 1)
    return loopnoise.Spectrum(frequency, np.full(frequency.size, level))


# conversions

def test_edge_density_known_answer():
    # (2 pi 5.76 GHz)^2 * 2 * (1 ps)^2 / 180 MHz
    assert loopnoise.edge_density(1e-12, [1e4, 1e6])[1] == pytest.approx(1.45533e-11, rel=1e-4)
    assert loopnoise.edge_density(2e-12, 1e6) == pytest.approx(4 * 1.45533e-11, rel=1e-4)


def test_pump_gain_known_answer():
    # (2 pi 32 / 160 uA)^2
    assert loopnoise.pump_gain(160e-6) == pytest.approx(1.5791e12, rel=1e-4)


def test_vco_density_known_answer():
    unshaped = loopnoise.vco_density(flat(1e-16), 3e8)
    assert unshaped(1e6) == pytest.approx(9e-12, rel=1e-6)
    assert unshaped(1e5) == pytest.approx(9e-10, rel=1e-6)


def test_output_floor_of_a_sine_known_answer():
    amplitude = 0.5
    slope = 2 * np.pi * F_OUT * amplitude
    floor = loopnoise.output_floor(1e-17, slope)
    assert floor == pytest.approx(2 * 1e-17 / amplitude ** 2, rel=1e-9)
    assert loopnoise.dbc(floor) == pytest.approx(-163.98, abs=0.01)


def test_output_floor_matches_a_noisy_sine():
    # a sine with white noise, its phase read once a cycle by mixing and averaging over the cycle
    rng = np.random.default_rng(7)
    samples, cycles, amplitude, sigma = 16, 40000, 0.5, 0.02
    phase = 2 * np.pi * np.arange(samples * cycles) / samples
    signal = amplitude * np.cos(phase) + rng.normal(0, sigma, phase.size)
    mixed = (signal * 2 * np.exp(-1j * phase)).reshape(cycles, samples).mean(axis=1)
    measured = 2 * np.var(np.angle(mixed))          # one-sided, white, frequency 1 and rate 1
    density = 2 * sigma ** 2 / samples               # one-sided density of the added noise
    expected = loopnoise.output_floor(density, 2 * np.pi * amplitude, frequency=1.0)
    assert measured == pytest.approx(expected, rel=0.03)


def test_output_floor_refuses_no_slope():
    with pytest.raises(MeasureError):
        loopnoise.output_floor(1e-17, 0.0)


def test_resistor_density_known_answer():
    # 4kTR at low frequency, C1 / (C1 + C2) squared
    low = loopnoise.resistor_density(1e3, 9e3, 55e-12, 1e-12, 27.0)
    assert low == pytest.approx(4 * KT * 9e3 * (55 / 56) ** 2, rel=1e-4)
    # well above the third pole the density falls as 1/f^2 through C2 alone
    high = loopnoise.resistor_density(1e9, 9e3, 55e-12, 1e-12, 27.0)
    assert high == pytest.approx(4 * KT * 9e3 / (2 * np.pi * 1e9 * 9e3 * 1e-12) ** 2, rel=0.01)


# noise charge of a window

def test_white_charge_of_a_window():
    charge = loopnoise.window_charge(flat(1e-23), 30e-12)
    assert charge.fast == pytest.approx(1e-23 * 30e-12 / 2, rel=0.03)
    assert charge.white() == pytest.approx(2 * charge.fast / F_REF)


def test_relaxing_node_settles_at_kt_over_c():
    resistance, capacitance = 1e3, 10e-15
    charge = loopnoise.window_charge(flat(4 * KT / resistance), 100e-12, resistance * capacitance)
    assert charge.fast / capacitance ** 2 == pytest.approx(KT / capacitance, rel=0.03)


def test_regenerating_node_collects_more():
    relax, window = 30e-12, 30e-12
    growing = loopnoise.window_charge(flat(1e-23), window, -relax)
    expected = 1e-23 / 2 * relax / 2 * (np.exp(2 * window / relax) - 1)
    assert growing.fast == pytest.approx(expected, rel=0.03)


def test_slow_charge_takes_the_window_squared():
    charge = loopnoise.window_charge(flat(1e-20), 40e-12)
    assert charge.slow(1e5) == pytest.approx(1e-20 * 40e-12 ** 2, rel=1e-3)


def test_window_needs_a_grid_across_half_the_reference():
    with pytest.raises(MeasureError):
        loopnoise.window_charge(flat(1e-23, stop=5e7), 30e-12)
    with pytest.raises(MeasureError):
        loopnoise.window_charge(flat(1e-23), 0.0)


# pump duty scaling

def test_pump_white_noise_comes_in_by_the_duty_cycle():
    t_on, icp = 250e-12, 160e-6
    duty = t_on * F_REF
    unshaped, details = loopnoise.pump_source(flat(1e-22), flat(1e-30), t_on, icp)
    mean = unshaped(np.array([1e5, 1e6])) / loopnoise.pump_gain(icp)
    assert mean == pytest.approx(np.full(2, duty * 1e-22), rel=0.1)
    assert details["duty"] == pytest.approx(0.045)
    assert details["on"]["fast_white"] == pytest.approx(1e-22, rel=0.03)


def test_pump_slow_noise_comes_in_by_the_duty_cycle_squared():
    t_on, icp = 250e-12, 160e-6
    duty = t_on * F_REF
    frequency = np.logspace(3, 11, 41)
    slow = 1e-18 * (1e4 / frequency) / (1 + (frequency / 1e6) ** 4)
    unshaped, details = loopnoise.pump_source(loopnoise.Spectrum(frequency, slow), flat(1e-30), t_on, icp)
    mean = unshaped(1e4) / loopnoise.pump_gain(icp)
    assert mean == pytest.approx(duty ** 2 * 1e-18, rel=0.05)


def test_pump_off_noise_comes_in_for_the_rest_of_the_cycle():
    t_on, icp = 250e-12, 160e-6
    unshaped, _ = loopnoise.pump_source(flat(1e-30), flat(1e-26), t_on, icp)
    assert unshaped(1e6) / loopnoise.pump_gain(icp) == pytest.approx((1 - t_on * F_REF) * 1e-26, rel=0.1)


def test_white_and_flicker_fit_known_answer():
    frequency = np.logspace(3, 11, 41)
    spectrum = loopnoise.Spectrum(frequency, 1e-22 * (1 + 2e6 / frequency))
    white, corner = loopnoise.white_and_corner(spectrum)
    assert white == pytest.approx(1e-22, rel=1e-6)
    assert corner == pytest.approx(2e6, rel=1e-6)


def test_pump_refuses_an_on_time_past_half_the_cycle():
    with pytest.raises(MeasureError):
        loopnoise.pump_source(flat(1e-22), flat(1e-30), 3e-9, 160e-6)


# the loop resistor on an ideal filter

def test_resistor_noise_of_an_ideal_filter_against_the_closed_form(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* empty header\n")
    netlist.write_text("* no cells\n")
    here = simulate.Corner(name="tt", vdd=1.2, temp=27.0, seed=0, header=header, netlist=netlist,
                           folder=tmp_path)
    lock = dict(c2_load=0.5e-12, v_lock=0.6)
    text, names = loopnoise.filter_deck(here, lock, lines=("r1 vctrl zn 9k", "c1 zn vss 55p",
                                                           "c2 vctrl vss 1p"))
    values, _ = simulate.run_scalars(here, "filter", text, names)
    assert values["vctrl_dc"] == pytest.approx(0.6, abs=1e-6)
    spectrum = loopnoise.read_density(tmp_path / "loop_filter.dat")
    frequency = np.array([1e4, 1e6, 1e7, 3e7, 1e8])
    expected = loopnoise.resistor_density(frequency, 9e3, 55e-12, 1.5e-12, 27.0)
    assert spectrum(frequency) == pytest.approx(expected, rel=0.02)


# .noise output

def test_read_density_squares_the_amplitudes():
    spectrum = loopnoise.read_density(CASES / "loopnoise_spectrum.dat")
    assert spectrum(1e6) == pytest.approx(2e-22, rel=1e-3)
    assert spectrum(1e10) == pytest.approx(1e-22, rel=1e-3)


def test_missing_noise_output_fails():
    with pytest.raises(MeasureError, match="no noise data"):
        loopnoise.read_density(CASES / "loopnoise_absent.dat")


def test_garbled_noise_output_fails():
    with pytest.raises(MeasureError):
        loopnoise.read_density(CASES / "loopnoise_garbled.dat")
    with pytest.raises(MeasureError, match="columns"):
        loopnoise.read_density(CASES / "loopnoise_one_column.dat")


def test_spectrum_refuses_bad_values_and_frequencies_off_its_grid():
    with pytest.raises(MeasureError):
        loopnoise.Spectrum([1, 2, 3, 4], [1, 0, 1, 1])
    with pytest.raises(MeasureError):
        loopnoise.Spectrum([1, 3, 2, 4], [1, 1, 1, 1])
    with pytest.raises(MeasureError):
        flat(1e-20)(1e12)


def test_lock_with_a_missing_or_garbled_figure_fails():
    lock = dict(band=6, v_lock=0.58, kvco=3.2e8, icp_up=1.6e-4, icp_dn=1.6e-4, r_filter=9e3, c1=5.5e-11,
                c2=1e-12, c2_load=8e-13, pfd_reset=2.7e-10)
    assert loopnoise.checked(lock) is lock
    with pytest.raises(MeasureError, match="pfd_reset"):
        loopnoise.checked({key: value for key, value in lock.items() if key != "pfd_reset"})
    with pytest.raises(MeasureError, match="kvco"):
        loopnoise.checked(dict(lock, kvco="fast"))
    with pytest.raises(MeasureError, match="c2_load"):
        loopnoise.checked(dict(lock, c2_load=float("nan")))


# edges

def ramps():
    time = np.arange(0, 1001) * 1e-12
    falling = np.clip(1.2 - (time - 0.3e-9) * 10e9, 0, 1.2)
    rising = np.clip((time - 0.5e-9) * 10e9, 0, 1.2)
    return {"time": time, "a": falling, "b": rising, "c": 1.2 - rising}


def test_walk_finds_each_edge_before_the_next():
    path = (("a", ("a",), "fall"), ("b", ("b",), "rise"))
    first, second = loopnoise.walk(ramps(), path)
    assert second.time == pytest.approx(0.56e-9, abs=1e-13)
    assert second.slope == pytest.approx(10e9, rel=1e-6)
    assert second.window() == pytest.approx(60e-12, rel=1e-6)
    assert first.time == pytest.approx(0.36e-9, abs=1e-13)
    assert first.slope == pytest.approx(-10e9, rel=1e-6)


def test_walk_reads_a_differential_pair():
    (edge,) = loopnoise.walk(ramps(), (("pair", ("b", "c"), "rise"),))
    assert edge.time == pytest.approx(0.56e-9, abs=1e-13)
    assert edge.slope == pytest.approx(20e9, rel=1e-6)
    assert edge.sides == pytest.approx((10e9, -10e9), rel=1e-6)
    assert edge.window() == pytest.approx(60e-12, rel=1e-6)


def test_walk_fails_without_the_node_or_the_crossing():
    with pytest.raises(MeasureError, match="not in the run"):
        loopnoise.walk(ramps(), (("d", ("d",), "rise"),))
    # b does not fall before a falls
    with pytest.raises(MeasureError, match="no fall crossing"):
        loopnoise.walk(ramps(), (("b", ("b",), "fall"), ("a", ("a",), "fall")))
    with pytest.raises(MeasureError, match="settled"):
        loopnoise.walk(ramps(), (("a", ("a",), "fall"), ("b", ("b",), "rise")), after=0.4e-9)


def test_flatten_puts_the_instance_parameters_in(tmp_path):
    here = simulate.Corner(name="tt", vdd=1.2, temp=27.0, seed=0, header=tmp_path / "header.spice",
                           netlist=ROOT / "cells" / "cmlbuf.spice", folder=tmp_path)
    devices = loopnoise.flatten(here, "xhout d3_ip d3_in o_p o_n en vbn vdd vss cmlbuf pair=3.5")
    pair = devices[0]
    assert pair.card == "XM1_xhout"
    assert pair.nodes == ("o_n", "d3_ip", "xhout.src", "vss")
    assert "w={16u*3.5}" in pair.rest and "ng={8*3.5}" in pair.rest


def test_frozen_block_holds_every_terminal_of_the_devices_on_the_node():
    devices = [loopnoise.Device("XM1_x", ("out", "in", "vss", "vss"), ("sg13_lv_nmos", "w=1u", "l=0.13u")),
               loopnoise.Device("cw", ("out", "vss"), ("10f",)),
               loopnoise.Device("XM2_x", ("other", "in", "vss", "vss"), ("sg13_lv_nmos", "w=1u", "l=0.13u"))]
    time = np.array([0.0, 1e-9, 2e-9])
    waves = {"time": time, "out": np.array([0.0, 0.6, 1.2]), "in": np.array([1.2, 0.2, 0.0]),
             "vss": np.zeros(3), "other": np.zeros(3)}
    edge = loopnoise.Edge("out", ("out",), "rise", 1e-9, 6e8, (6e8,), 1.2)
    lines = loopnoise.frozen_block(3, edge, devices, waves)
    assert "XM1_x_k3 k3_out k3_in k3_vss k3_vss sg13_lv_nmos w=1u l=0.13u" in lines
    assert "cw_k3 k3_out k3_vss 10f" in lines
    assert "vt3p k3_out 0 dc 0.600000 ac 1 0" in lines
    assert any(line.startswith("vh3_") and line.endswith("k3_in 0 0.200000") for line in lines)
    assert not any("XM2" in line for line in lines)


def edge_noise(fast, capacitance, slope=1e10):
    spectrum = flat(1e-23)
    charge = loopnoise.Charge(spectrum, fast, F_REF)
    edge = loopnoise.Edge("edge", ("p", "n"), "rise", 0.0, slope, (slope / 2, -slope / 2), 1.0)
    return loopnoise.EdgeNoise(edge, (spectrum, spectrum), (charge, charge), (capacitance, capacitance),
                               (1e-4, -1e-4), (np.inf, np.inf))


def test_differential_edge_adds_both_sides():
    noise = edge_noise(1e-34, 10e-15)
    assert noise.sigma() == pytest.approx(np.sqrt(2e-34) / 10e-15 / 1e10, rel=1e-9)


def test_edge_source_adds_white_jitter_as_one_sigma(stand_in):
    first, second = edge_noise(1e-34, 10e-15), edge_noise(4e-34, 10e-15)
    source, figures = loopnoise.edge_source("chain", "cells", [first, second])
    assert source.shaping == "input"
    assert figures["sigma_t"] == pytest.approx(np.hypot(first.sigma(), second.sigma()), rel=1e-9)
    slow = (2 * np.pi * F_OUT) ** 2 * (first.slow(1e6) + second.slow(1e6))
    white = loopnoise.edge_density(figures["sigma_t"], 1e6)
    assert source.unshaped(1e6) == pytest.approx(white + slow, rel=1e-9)


def test_partners_must_agree_in_either_order():
    loopnoise.check_partners({"D1": edge_noise(1e-34, 10e-15), "D1 partner": edge_noise(1.5e-34, 10e-15)})
    with pytest.raises(MeasureError, match="opposite crossing"):
        loopnoise.check_partners({"D1": edge_noise(1e-34, 10e-15), "D1 partner": edge_noise(9e-34, 10e-15)})
    with pytest.raises(MeasureError, match="opposite crossing"):
        loopnoise.check_partners({"D1": edge_noise(9e-34, 10e-15), "D1 partner": edge_noise(1e-34, 10e-15)})
