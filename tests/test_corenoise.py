# Core phase noise tests

import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import corenoise  # noqa: E402
import simulate  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
F_TEST = 1e9
SCALE = 1e12
FLICKER_KF = 1e-12


@dataclass(frozen=True)
class Source:
    """Stand-in for the budget's noise source, with the same fields."""

    name: str
    block: str
    shaping: str
    unshaped: Callable[[np.ndarray], np.ndarray]


def corner(folder):
    return simulate.Corner(name="tt", vdd=1.2, temp=27, seed=0, header=folder / "header.spice",
                           netlist=folder / "cells.spice", folder=folder)


def held_points(folder, body, weights_at, count=8):
    """Held decks of a small circuit at count phases, run through the bench's own reading."""
    here = corner(folder)
    points = []
    for index, phase in enumerate(corenoise.bias_points(count)):
        weights = weights_at(phase)
        outputs, analyses = corenoise.weighted_outputs(weights, F_TEST)
        holds = [f"vhold_{node} {node} 0 dc 1" for node in corenoise.TANK]
        text = "\n".join(["* held test", *body, *holds, *outputs, ".control",
                          *corenoise.noise_control(analyses), ".endc", ".end", ""])
        densities, anchors, _, _ = corenoise.run_point(here, f"held{index}", text, F_TEST, True)
        points.append(corenoise.Point(phase=float(phase), frequency=corenoise.sweep(F_TEST), densities=densities,
                                      anchors=anchors, scale=corenoise.weight_scale(weights)))
    print(f"ran {count} held decks")
    return points


# weighting and averaging, through ngspice

def test_resistor_into_a_held_node_gives_its_thermal_noise(tmp_path):
    points = held_points(tmp_path, ["r1 ti_p 0 1k"], lambda phase: [SCALE, 0, 0, 0])
    core = corenoise.estimate(points, {}, "extracted")
    expected = SCALE ** 2 * 4 * BOLTZMANN * KELVIN / 1e3 / (2 * np.pi) ** 2
    assert core.white == pytest.approx(expected, rel=0.01)
    assert core.phase_noise(1e6) == pytest.approx(expected / 1e12, rel=0.01)
    assert core.flicker == pytest.approx(0, abs=1e-6 * expected * 1e6)


def test_flicker_enters_through_the_signed_mean(tmp_path):
    body = [f".model flicker r kf={FLICKER_KF} af=2", "r1 ti_p 0 flicker 1k", "r2 ti_n 0 flicker 1k"]

    # ti_n's sensitivity is ti_p's half a cycle later, so each pair of states agrees
    def pair(sensitivity):
        return lambda phase: [sensitivity(phase), sensitivity(phase + np.pi), 0, 0]

    # the sensitivity swings about a mean of SCALE, so the mean carries each resistor's flicker
    offset = held_points(tmp_path, body, pair(lambda phase: SCALE * (1 + 0.5 * np.cos(phase))))
    core = corenoise.estimate(offset, {}, "extracted")
    current = 1 / 1e3
    expected = 2 * SCALE ** 2 * FLICKER_KF * current ** 2 / (2 * np.pi) ** 2
    assert core.flicker == pytest.approx(expected, rel=0.03)
    assert core.bounded == 0

    # a sensitivity of zero mean upconverts nothing, though its magnitude is as large
    centred = held_points(tmp_path, body, pair(lambda phase: SCALE * np.cos(phase + 0.3)))
    core = corenoise.estimate(centred, {}, "extracted")
    assert core.flicker < 1e-3 * expected
    assert core.white > 0


# flicker and white apart

def test_flicker_fit_finds_a_known_corner():
    frequency = corenoise.sweep(5.76e9)
    white, corner_frequency = 3.0, 2e5
    density = np.array([white * (1 + corner_frequency / frequency), white * corner_frequency / frequency,
                        np.full_like(frequency, white)])
    flicker = corenoise.flicker_fit(frequency, density)
    assert flicker[0] == pytest.approx(white * corner_frequency, rel=1e-3)
    assert flicker[1] == pytest.approx(white * corner_frequency, rel=1e-3)
    assert flicker[2] == pytest.approx(0, abs=1e-6 * white * corner_frequency)


def test_flicker_fit_refuses_bad_densities():
    frequency = corenoise.sweep(5.76e9)
    with pytest.raises(MeasureError):
        corenoise.flicker_fit(frequency, np.full((1, frequency.size), np.nan))
    with pytest.raises(MeasureError):
        corenoise.flicker_fit(frequency, -np.ones((1, frequency.size)))
    with pytest.raises(MeasureError):
        corenoise.flicker_fit(frequency[-3:], np.ones((1, 3)))


def test_core_noise_in_dbc_and_its_corner():
    core = corenoise.CoreNoise(white=2e-3, flicker=2e2, groups={}, netlist="extracted", pair_ratios=(),
                               phases=(), point_white=(), bounded=0.0)
    # at 1 MHz: white 2e-15 and flicker 2e-16 rad^2/Hz, L is half of it
    assert float(core.dbc(1e6)) == pytest.approx(10 * np.log10(2.2e-15 / 2), abs=1e-6)
    assert core.corner() == pytest.approx(1e5)
    with pytest.raises(MeasureError):
        core.dbc(0)


def test_sources_one_a_group_shaped_as_the_oscillator():
    groups = {name: (0.0, 0.0) for name in corenoise.GROUPS}
    groups["tails"] = (1e-3, 0.0)
    groups["bias cell"] = (0.0, 5e3)
    core = corenoise.CoreNoise(white=1e-3, flicker=5e3, groups=groups, netlist="extracted", pair_ratios=(),
                               phases=(), point_white=(), bounded=0.0)
    found = {source.name: source for source in core.sources(Source)}
    assert sorted(found) == ["core bias cell", "core tails"]
    assert {source.shaping for source in found.values()} == {"vco"}
    assert found["core bias cell"].block == "bias"
    assert found["core tails"].block == "qvco"
    assert found["core tails"].unshaped(np.array([1e6]))[0] == pytest.approx(1e-15)
    assert found["core bias cell"].unshaped(np.array([1e4]))[0] == pytest.approx(5e-9)


# pairs half a cycle apart

def test_pair_check_leaves_out_a_spurious_pair():
    white = np.array([1.0, 1.1, 300.0, 0.9, 1.02, 1.08, 1.0, 0.91])
    ratios, _, kept = corenoise.pair_check(white, np.ones(8))
    assert ratios[2] == pytest.approx(300.0)
    assert kept.tolist() == [True, True, False, True] * 2


def test_pair_check_fails_when_pairs_disagree():
    white = np.array([1.0, 50.0, 300.0, 0.9, 1.0, 1.0, 1.0, 1.0])
    with pytest.raises(MeasureError):
        corenoise.pair_check(white, np.ones(8))
    with pytest.raises(MeasureError):
        corenoise.pair_check(np.ones(8), np.array([1, 1, 1, 1, 1, 1, 1, np.nan]))
    with pytest.raises(MeasureError):
        corenoise.pair_check(np.ones(7), np.ones(7))


def test_wiring_correction_scales_the_white_part():
    def core(netlist, phases, point_white, tails):
        groups = {name: (0.0, 0.0) for name in corenoise.GROUPS}
        groups["tails"] = tails
        return corenoise.CoreNoise(white=float(np.mean(point_white)), flicker=1.0, groups=groups,
                                   netlist=netlist, pair_ratios=(1.0,), phases=tuple(phases),
                                   point_white=tuple(point_white), bounded=0.0)

    extracted = core("extracted", corenoise.bias_points(8), [1, 2, 1, 2, 1, 2, 1, 2], (1.5, 1.0))
    rc = core("rc", corenoise.bias_points(2, 2), [1.15, 1.15], (1.15, 0.3))
    combined = corenoise.with_wiring(extracted, rc)
    assert combined.correction == pytest.approx(1.15)
    assert combined.white == pytest.approx(1.5 * 1.15)
    assert combined.groups["tails"] == pytest.approx((1.5 * 1.15, 1.0))
    with pytest.raises(MeasureError):
        corenoise.with_wiring(rc, extracted)


# reading ngspice's noise output

def test_device_densities_name_each_device_once():
    frequency, densities = corenoise.device_densities(CASES / "corenoise_good.raw", 2)
    assert frequency.tolist() == [1e4, 1e6]
    assert sorted(densities) == ["n.xm1.nsg13_lv_nmos", "r.r1"]
    assert densities["n.xm1.nsg13_lv_nmos"] == pytest.approx([4e-6, 1e-8])
    assert densities["r.r1"] == pytest.approx([1e-8, 1e-8])


@pytest.mark.parametrize("name", ["corenoise_garbled.raw", "corenoise_nan.raw", "corenoise_short.raw",
                                  "corenoise_unbalanced.raw", "corenoise_absent.raw"])
def test_bad_noise_output_fails(name):
    with pytest.raises(MeasureError):
        corenoise.device_densities(CASES / name, 2)


def test_wrong_frequency_count_fails():
    with pytest.raises(MeasureError):
        corenoise.device_densities(CASES / "corenoise_good.raw", 3)


# device groups

def test_core_kinds_from_nets():
    text = (CASES / "corenoise_qvco.spice").read_text()
    kinds = corenoise.core_kinds(text)
    assert kinds == {"xcross": "cross pairs", "xcouple": "coupling pairs", "xmirror": "tails",
                     "xswitch": "tails", "xvar": "varactors", "xbank": "bank switches",
                     "xbias": "bank switches", "xladder": "varactors", "rw1": "wiring",
                     "xcap": "other"}
    assert corenoise.group_of("n.xtank.xcore.xcross.nsg13_lv_nmos", kinds) == "cross pairs"
    assert corenoise.group_of("r.xtank.xcoil_i.rp", kinds) == "coils"
    assert corenoise.group_of("n.xtank.xint_q.xr1.nr1", kinds) == "tank buffers"
    assert corenoise.group_of("n.xmain_bias.xm8.nsg13_lv_nmos", kinds) == "bias cell"
    assert corenoise.group_of("n.xd1.xm1.nsg13_lv_nmos", kinds) == "other"
    with pytest.raises(MeasureError):
        corenoise.group_of("n.xtank.xcore.xabsent.nsg13_lv_nmos", kinds)


def test_rails_joined_keeps_the_tank_wiring():
    lines = [".subckt qvco ip in vss vdd", "Rw1 vss vss__a1 70", "Rw2 ip ip__a2 0.5",
             "X1 ip__a2 in vss__a1 vss__a3 sg13_lv_nmos w=2u l=0.13u", ".ends qvco"]
    joined = corenoise.rails_joined(lines)
    assert joined == [".subckt qvco ip in vss vdd", "Rw2 ip ip__a2 0.5",
                      "X1 ip__a2 in vss vss sg13_lv_nmos w=2u l=0.13u", ".ends qvco"]
    with pytest.raises(MeasureError):
        corenoise.rails_joined(["Rw3 vss__a1 vdd__b2 1"])


def test_bias_points_come_in_pairs():
    assert corenoise.bias_points(8)[4] == pytest.approx(np.pi)
    for count in (6, 9, 18):
        with pytest.raises(MeasureError):
            corenoise.bias_points(count)
    assert len(corenoise.bias_points(2, 2)) == 2


def test_pushing_check_scales_the_tail_fed_flicker():
    groups = {name: (1.0, 0.0) for name in corenoise.GROUPS}
    groups["bias cell"] = (0.0, 8.0)
    groups["cross pairs"] = (1.0, 2.0)
    core = corenoise.CoreNoise(white=10.0, flicker=10.0, groups=groups, netlist="extracted", pair_ratios=(),
                               phases=(), point_white=(), bounded=0.0, pushing=(-2e12,))
    scaled = corenoise.pushed(core, -1e12)
    assert scaled.groups["bias cell"] == pytest.approx((0.0, 2.0))
    assert scaled.groups["cross pairs"] == pytest.approx((1.0, 2.0))
    assert scaled.flicker == pytest.approx(4.0)
    assert scaled.pushing == (-2e12, -1e12)
    with pytest.raises(MeasureError):
        corenoise.pushed(core, 1e12)
    with pytest.raises(MeasureError):
        corenoise.pushed(core, float("nan"))
