# Tank bench and resistance extraction tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))

import tank  # noqa: E402
import varactors  # noqa: E402
import wiring  # noqa: E402
from tank import NetlistError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def parallel_rlc(frequency, resistance, capacitance, inductance):
    omega = 2 * np.pi * np.asarray(frequency)
    return 1 / resistance + 1j * (omega * capacitance - 1 / (omega * inductance))


# effective resistance

def test_ring_of_four_known_answer():
    ring = [("a", "b", 1.0), ("b", "c", 1.0), ("c", "d", 1.0), ("d", "a", 1.0)]
    ohms = tank.effective_resistance(ring, "a", ["a", "b", "c", "d"])
    assert ohms["a"] == 0.0
    assert ohms["b"] == pytest.approx(0.75, rel=1e-9)
    assert ohms["c"] == pytest.approx(1.0, rel=1e-9)
    assert ohms["d"] == pytest.approx(0.75, rel=1e-9)


def test_ladder_known_answer():
    # 2 ohm, then 3 and 6 ohm side by side, then 4 ohm, with a 14 ohm bypass from the port to the end
    ladder = [("p", "n1", 2.0), ("n1", "n2", 3.0), ("n1", "n2", 6.0), ("n2", "n3", 4.0),
              ("p", "n3", 14.0)]
    ohms = tank.effective_resistance(ladder, "p", ["n2", "n3"])
    assert ohms["n3"] == pytest.approx(8 * 14 / 22, rel=1e-9)
    assert ohms["n2"] == pytest.approx(4 * 18 / 22, rel=1e-9)


def test_target_without_a_path_fails():
    with pytest.raises(NetlistError, match="no resistor path"):
        tank.effective_resistance([("p", "a", 1.0), ("b", "c", 1.0)], "p", ["a", "c"])


def test_resistor_of_no_ohms_fails():
    with pytest.raises(NetlistError):
        tank.effective_resistance([("p", "a", 0.0)], "p", ["a"])


# farthest plate or drain in a small extraction

def test_farthest_device_known_answer():
    extracted = tank.parse(CASES / "tank_rc.spice")
    names = tank.schematic_names(tank.parse(CASES / "tank_schematic.spice"))
    worst = tank.farthest(extracted, names)
    assert worst["i"] == (pytest.approx(8.0, rel=1e-9), "ip", "CbI0p")
    assert worst["q"] == (pytest.approx(0.5, rel=1e-9), "qp", "CfQ")


def test_targets_are_plates_and_pair_drains_only():
    extracted = tank.parse(CASES / "tank_rc.spice")
    found = {(piece, card.name) for piece, card in tank.tank_targets(extracted, "ip", "in")}
    assert found == {("ip__n3", "X0"), ("ip__n2", "X1"), ("ip__n1", "X2")}
    found = {(piece, card.name) for piece, card in tank.tank_targets(extracted, "in", "ip")}
    assert found == {("in__n1", "X2"), ("in__n1", "X3"), ("in__n1", "X4")}


# shorted wiring

def test_shorted_keeps_capacitance_and_ports(tmp_path):
    extracted = tank.parse(CASES / "tank_rc.spice")
    path = tmp_path / "shorted.spice"
    path.write_text(tank.shorted(extracted))
    short = tank.parse(path)
    assert short.ports == extracted.ports
    assert short.resistors() == []
    assert [card.name for card in short.cards if card.name.startswith("Rfloat")] == ["Rfloat0"]
    assert tank.wiring_capacitance(short, "ip") == pytest.approx(15e-15, rel=1e-9)
    assert tank.wiring_capacitance(extracted, "ip") == pytest.approx(15e-15, rel=1e-9)
    cards = {card.name: card.nodes for card in short.cards}
    assert cards["X0"] == ["ip", "xi0p"]
    assert cards["X4"] == ["sin", "ip", "in", "vss"]
    assert "Cw2" not in cards


def test_wiring_between_tank_nodes_known_answer():
    extracted = tank.parse(CASES / "tank_rc.spice")
    assert tank.wiring_capacitance(extracted, "ip", "in") == pytest.approx(5e-15, rel=1e-9)
    assert tank.wiring_capacitance(extracted, "in", "ip") == pytest.approx(5e-15, rel=1e-9)
    assert tank.wiring_capacitance(extracted, "in") == pytest.approx(5e-15, rel=1e-9)


@pytest.mark.parametrize("old, new", [("Cw0 ip__n3 vss 10f", "Cw0 ip__n3 vss 30f"),
                                      ("Cw1 ip__n1 in__n1 5f", "Cw1 ip__n1 in__n1 5.5f")])
def test_same_layout_check_refuses_other_wiring(tmp_path, old, new):
    extracted = tank.parse(CASES / "tank_rc.spice")
    tank.check_same_layout(extracted, extracted)
    other = tmp_path / "other.spice"
    text = (CASES / "tank_rc.spice").read_text()
    assert old in text
    other.write_text(text.replace(old, new))
    with pytest.raises(NetlistError, match="not the same layout"):
        tank.check_same_layout(extracted, tank.parse(other))


# quality factor

def test_quality_at_resonance_is_omega_c_over_g():
    capacitance, resistance = 0.6e-12, 300.0
    inductance = 1 / ((2 * np.pi * tank.F_CENTRE) ** 2 * capacitance)
    frequency = tank.F_CENTRE * np.array([0.99, 1.0, 1.01])
    admittance = parallel_rlc(frequency, resistance, capacitance, inductance)
    expected = resistance * 2 * np.pi * tank.F_CENTRE * capacitance
    assert tank.quality(frequency, admittance) == pytest.approx(expected, rel=1e-3)


def test_quality_off_resonance_is_mean_stored_energy_over_loss():
    capacitance, resistance = 0.6e-12, 300.0
    inductance = 1 / ((2 * np.pi * 5.4e9) ** 2 * capacitance)
    frequency = tank.F_CENTRE * np.array([0.99, 1.0, 1.01])
    admittance = parallel_rlc(frequency, resistance, capacitance, inductance)
    omega = 2 * np.pi * tank.F_CENTRE
    expected = resistance * (omega * capacitance + 1 / (omega * inductance)) / 2
    assert tank.quality(frequency, admittance) == pytest.approx(expected, rel=1e-3)


def test_quality_refuses_falling_frequencies_and_gain():
    frequency = tank.F_CENTRE * np.array([0.99, 1.0, 1.01])
    admittance = parallel_rlc(frequency, 300.0, 0.6e-12, 1.27e-9)
    with pytest.raises(ValueError):
        tank.quality(frequency[::-1], admittance[::-1])
    with pytest.raises(ValueError):
        tank.quality(frequency, -admittance.real + 1j * admittance.imag)
    with pytest.raises(ValueError):
        tank.quality(frequency[:2], admittance[:2])


# missing and garbled netlists

def test_missing_netlist_fails():
    with pytest.raises(NetlistError, match="missing"):
        tank.parse(CASES / "absent.spice")


def test_resistor_without_value_fails():
    with pytest.raises(NetlistError, match="no value"):
        tank.parse(CASES / "tank_rc_no_value.spice")


def test_netlist_without_a_tank_port_fails():
    netlist = tank.parse(CASES / "tank_rc_no_port.spice")
    with pytest.raises(NetlistError, match="qn"):
        tank.check_ports(netlist, "tank_rc_no_port.spice")


def test_resistor_between_two_nets_fails(tmp_path):
    path = tmp_path / "bridged.spice"
    path.write_text((CASES / "tank_rc.spice").read_text().replace("Rw4 in in__n1 1", "Rw4 ip__n1 in__n1 1"))
    with pytest.raises(NetlistError, match="joins"):
        tank.check_wiring(tank.parse(path), path)
    tank.check_wiring(tank.parse(CASES / "tank_rc.spice"), "tank_rc.spice")


def test_netlist_without_wiring_fails(tmp_path):
    path = tmp_path / "capacitance_only.spice"
    lines = (CASES / "tank_rc.spice").read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("Rw")) + "\n")
    with pytest.raises(NetlistError, match="no wiring resistor"):
        tank.check_wiring(tank.parse(path), path)


def test_tank_node_without_devices_fails(tmp_path):
    path = tmp_path / "no_cfq.spice"
    lines = (CASES / "tank_rc.spice").read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("X5 ")) + "\n")
    with pytest.raises(NetlistError, match="no capacitor or pair device on qp"):
        tank.farthest(tank.parse(path), {})


# RF model on varactor fingers only

def test_rf_model_kept_on_varactors_only():
    lines = (CASES / "rf_fingers.spice").read_text().splitlines()
    kept, varactor_count, others = varactors.plain_rf(lines)
    assert (varactor_count, others) == (2, 1)
    fingers = {line.split()[0]: line for line in kept if line.startswith("X")}
    assert "rfmode=1" not in fingers["X0"]
    assert fingers["X0"].endswith("pre_layout=0")
    assert fingers["X1"].count("rfmode=1") == 1
    assert fingers["X2"].endswith("pre_layout=0 rfmode=1")
    assert "rfmode" not in fingers["X3"]


def test_rf_model_needs_a_varactor():
    lines = [line for line in (CASES / "rf_fingers.spice").read_text().splitlines()
             if not line.startswith(("X1", "X2"))]
    with pytest.raises(varactors.NetlistError):
        varactors.plain_rf(lines)


def test_rf_model_refuses_continuation_lines():
    lines = (CASES / "rf_fingers.spice").read_text().splitlines()
    split = [part for line in lines for part in
             ((line.split(" pre_layout")[0], "+ pre_layout" + line.split(" pre_layout")[1])
              if " pre_layout" in line else (line,))]
    with pytest.raises(varactors.NetlistError, match="continuation"):
        varactors.plain_rf(split)


def test_rf_model_missing_extraction_fails(tmp_path):
    with pytest.raises(varactors.NetlistError):
        varactors.main(CASES / "absent.spice", tmp_path / "out.spice")


# tank node wiring for make layout

def test_node_capacitances_known_answer():
    values = wiring.node_capacitances(CASES / "tank_rc.spice", ["ip", "qp"])
    assert values["ip"] == pytest.approx(15e-15, rel=1e-9)
    assert values["qp"] == 0.0


def test_node_capacitances_refuse_unknown_node():
    with pytest.raises(NetlistError):
        wiring.node_capacitances(CASES / "tank_rc.spice", ["ip", "tank"])


# admittances read from a run

def run_values(crosstalk=1e-4, centre=tank.F_CENTRE):
    frequency = np.array([0.99 * tank.F_CENTRE, centre, 1.01 * tank.F_CENTRE])
    admittance = parallel_rlc(frequency, 300.0, 0.6e-12, 1.27e-9)
    values = {}
    for name in tank.TANKS:
        for point in range(tank.POINTS):
            values.update({f"f_{name}_{point}": frequency[point], f"g_{name}_{point}": admittance[point].real,
                           f"b_{name}_{point}": admittance[point].imag, f"x_{name}_{point}": crosstalk})
    return values, frequency, admittance


def test_admittances_read_back():
    values, frequency, admittance = run_values()
    found = tank.admittances(values)
    assert sorted(found) == ["i", "q"]
    assert np.allclose(found["q"][0], frequency)
    assert np.allclose(found["q"][1], admittance)


def test_admittances_refuse_both_tanks_driven():
    values, _, _ = run_values(crosstalk=0.9)
    with pytest.raises(tank.simulate.SimulationError, match="swings"):
        tank.admittances(values)


def test_admittances_refuse_another_centre():
    values, _, _ = run_values(centre=5.7e9)
    with pytest.raises(tank.simulate.SimulationError, match="centred"):
        tank.admittances(values)
