#!/usr/bin/env python3
# Tank quality factor bench

import concurrent.futures
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import simulate
from simulate import progress, report

EXTRACTION = simulate.ROOT / "build/layout/qvco_rc.spice"
SCHEMATIC = simulate.ROOT / "cells/qvco.spice"
CELL = "qvco"
PORTS = ("ip", "in", "qp", "qn", "vctrl", "b0", "b1", "b2", "b3", "en", "vbn", "vdd", "vss")
TANKS = {"i": ("ip", "in"), "q": ("qp", "qn")}
CODES = (0b0000, 0b1111)
VCTRL = 0.60
F_CENTRE = 5.76e9
F_SPREAD = 0.01
POINTS = 3
# signoff's resistance extraction and the judged one give a tank node up to 10 % apart to vss, but
# agree within 2 % between the two nodes of a tank.
TOTAL_AGREE = 0.2
PAIR_AGREE = 0.05
# the other tank's swing over the driven tank's, where alter left both sources on
CROSSTALK = 0.1
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


class NetlistError(RuntimeError):
    pass


@dataclass
class Card:
    name: str
    nodes: list
    model: str
    value: float
    words: list


@dataclass
class Netlist:
    ports: list
    cards: list

    def resistors(self):
        """Wiring resistors: every resistor card between two nodes of the cell."""
        return [card for card in self.cards if card.name[0] in "Rr" and "0" not in card.nodes]


def net(node):
    """The net of an extracted node: a net's other pieces are NET__*."""
    return node.split("__", 1)[0]


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def cards(text):
    """SPICE cards with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(" $ ", 1)[0].strip()
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def parse(path, cell=CELL):
    """One subcircuit of a netlist, with R, C and X cards only."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    lines = cards(path.read_text(errors="replace"))
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise NetlistError(f"{path}: {len(heads)} subcircuits named {cell}")
    start = heads[0]
    ports = lines[start].split()[2:]
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line)
    else:
        raise NetlistError(f"{path}: {cell} has no .ends")

    parsed = []
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        try:
            if kind in "RC":
                if len(words) < 4 or "=" in words[3]:
                    raise ValueError("no value")
                value = number(words[3])
                if value < 0 or (kind == "R" and value == 0):
                    raise ValueError(f"value {words[3]}")
                parsed.append(Card(words[0], words[1:3], kind, value, words))
            elif kind == "X":
                plain = [index for index, word in enumerate(words) if "=" not in word]
                model = plain[-1]
                if model < 2:
                    raise ValueError("no nodes")
                parsed.append(Card(words[0], words[1:model], words[model], 0.0, words))
            else:
                raise ValueError(f"element {kind} not expected")
        except ValueError as error:
            raise NetlistError(f"{path}: {error} in '{line}'") from None
    return Netlist(ports, parsed)


def check_ports(netlist, path):
    missing = [port for port in PORTS if port not in netlist.ports]
    if missing:
        raise NetlistError(f"{path}: ports {', '.join(missing)} missing from {CELL}")


def check_wiring(netlist, path):
    """Fail unless there is wiring resistance and each resistor stays within one net."""
    resistors = netlist.resistors()
    if not resistors:
        raise NetlistError(f"{path} holds no wiring resistor")
    for card in resistors:
        if net(card.nodes[0]) != net(card.nodes[1]):
            raise NetlistError(f"{path}: {card.name} joins {card.nodes[0]} to {card.nodes[1]}")


def shorted(netlist):
    """The subcircuit's text with every wiring resistor shorted and every capacitor kept.

    A capacitor whose two ends fall on one node is dropped, since it no longer holds charge.
    """
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    # join the pieces, a port naming its piece
    for card in netlist.resistors():
        first, second = root(card.nodes[0]), root(card.nodes[1])
        if first != second:
            if second in netlist.ports:
                first, second = second, first
            parent[second] = first

    wiring = {id(card) for card in netlist.resistors()}
    lines = [f".subckt {CELL} {' '.join(netlist.ports)}"]
    for card in netlist.cards:
        if id(card) in wiring:
            continue
        nodes = [root(node) for node in card.nodes]
        if card.model == "C" and nodes[0] == nodes[1]:
            continue
        words = [card.name, *nodes, *card.words[1 + len(nodes):]]
        lines.append(" ".join(words))
    lines += [f".ends {CELL}", ""]
    return "\n".join(lines)


def effective_resistance(resistors, port, targets):
    """DC resistance from port to each target node through the resistor network.

    resistors is a list of (node, node, ohms). The network is grounded at the port and a unit
    current is driven into each target in turn, so the target's voltage is its resistance.
    """
    neighbours = {}
    for first, second, ohms in resistors:
        if not ohms > 0:
            raise NetlistError(f"resistor of {ohms} ohm between {first} and {second}")
        neighbours.setdefault(first, []).append((second, 1.0 / ohms))
        neighbours.setdefault(second, []).append((first, 1.0 / ohms))

    # keep the piece of network that holds the port
    reached, queue = {port}, [port]
    while queue:
        for other, _ in neighbours.get(queue.pop(), []):
            if other not in reached:
                reached.add(other)
                queue.append(other)
    apart = sorted({target for target in targets if target not in reached})
    if apart:
        raise NetlistError(f"no resistor path from {port} to {', '.join(apart[:5])}")

    inner = sorted(reached - {port})
    index = {node: position for position, node in enumerate(inner)}
    laplacian = np.zeros((len(inner), len(inner)))
    for node in inner:
        row = index[node]
        for other, conductance in neighbours[node]:
            laplacian[row, row] += conductance
            if other != port:
                laplacian[row, index[other]] -= conductance
    wanted = sorted({target for target in targets if target != port})
    result = {port: 0.0} if port in targets else {}
    if wanted:
        currents = np.zeros((len(inner), len(wanted)))
        for column, target in enumerate(wanted):
            currents[index[target], column] = 1.0
        voltages = np.linalg.solve(laplacian, currents)
        for column, target in enumerate(wanted):
            result[target] = float(voltages[index[target], column])
    return result


def wiring_capacitance(netlist, node, other=None):
    """Capacitance from every piece of a net to other nets, or to the net other alone."""
    total = 0.0
    for card in netlist.cards:
        if card.model == "C":
            nets = [net(end) for end in card.nodes]
            if nets.count(node) == 1 and (other is None or other in nets):
                total += card.value
    return total


def check_same_layout(extracted, judged):
    """Fail unless both extractions give each tank node the same wiring capacitance.

    The resistance extraction is made beside the netlist that signoff judges, and a stale one from
    another layout would differ here first.
    """
    for node, other in ((node, other) for pair in TANKS.values() for node, other in (pair, pair[::-1])):
        for limit, partner, what in ((TOTAL_AGREE, None, "in all"), (PAIR_AGREE, other, f"to {other}")):
            ours = wiring_capacitance(extracted, node, partner)
            theirs = wiring_capacitance(judged, node, partner)
            progress(f"{node}: {ours * 1e15:.1f} fF {what} in the resistance extraction, "
                     f"{theirs * 1e15:.1f} fF in the judged netlist")
            if not abs(ours - theirs) <= limit * theirs:
                raise NetlistError(f"{node} carries {ours * 1e15:.1f} fF {what} in {EXTRACTION.name} against "
                                   f"{theirs * 1e15:.1f} fF in the judged netlist: not the same layout")


def schematic_names(schematic):
    """Schematic instance names by the nets of their capacitor plates or MOS terminals."""
    names = {}
    for card in schematic.cards:
        key = device_key(card)
        if key:
            names[key] = card.name[1:] if card.name[0] in "Xx" else card.name
    return names


def device_key(card):
    nodes = [net(node).lower() for node in card.nodes]
    if card.model == "cap_cmim":
        return ("cap_cmim", frozenset(nodes))
    if card.model.startswith("sg13_lv_") and len(nodes) == 4:
        return (card.model, nodes[1], frozenset((nodes[0], nodes[2])))
    return None


def tank_targets(netlist, node, other):
    """Extracted nodes of the capacitor plates and pair drains on a tank node, by device.

    A pair device has its drain on node and its gate on the tank's other node.
    """
    targets = []
    for card in netlist.cards:
        if card.model == "cap_cmim":
            targets += [(piece, card) for piece in card.nodes if net(piece) == node]
        elif card.model.startswith("sg13_lv_") and len(card.nodes) == 4:
            drain, gate, source, _ = card.nodes
            if net(gate) == other:
                targets += [(piece, card) for piece in (drain, source) if net(piece) == node]
    if not targets:
        raise NetlistError(f"no capacitor or pair device on {node}")
    return targets


def farthest(netlist, names):
    """The largest resistance from each tank's coil ports, and the device it reaches."""
    resistors = [(*card.nodes, card.value) for card in netlist.resistors()]
    worst = {}
    for tank, (positive, negative) in TANKS.items():
        for node, other in ((positive, negative), (negative, positive)):
            targets = tank_targets(netlist, node, other)
            ohms = effective_resistance(resistors, node, [piece for piece, _ in targets])
            piece, card = max(targets, key=lambda target: ohms[target[0]])
            device = names.get(device_key(card), f"{card.model} {card.name}")
            if ohms[piece] >= worst.get(tank, (-1.0,))[0]:
                worst[tank] = (ohms[piece], node, device)
    return worst


# Q at 5.76 GHz from the differential admittance Y = G + jB at the coil port, coil included:
# Q = omega (dB/domega) / (2 G), the usual omega C / G at resonance, and the mean stored energy
# over the loss away from it.
def quality(frequency, admittance):
    """Q at the middle of an odd number of rising frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 3 or frequency.size % 2 == 0:
        raise ValueError(f"{frequency.size} frequencies, not an odd number of at least 3")
    if frequency.shape != admittance.shape:
        raise ValueError(f"{frequency.size} frequencies for {admittance.size} admittances")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise ValueError("a frequency or admittance is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies do not rise")
    omega = 2 * np.pi * frequency
    middle = frequency.size // 2
    slope = np.gradient(admittance.imag, omega)[middle]
    conductance = admittance.real[middle]
    if not conductance > 0:
        raise ValueError(f"conductance {conductance:.3g} S at the centre is not a loss")
    return omega[middle] * slope / (2 * conductance)


def tank_deck(here, netlist, code, title):
    """AC from each coil port in turn, the core off, both coils on."""
    bits = [here.vdd * ((code >> bit) & 1) for bit in range(4)]
    lines = [f"* {title}",
             f".include {here.header}",
             f".include {netlist}",
             # KLU read the same admittances to nine digits as the default solver in a tenth of its
             # CPU time. It must not be taken to a .noise run.
             ".option reltol=1e-4 rshunt=1e12 klu",
             f"vsupply vdd 0 {here.vdd}",
             "vground vss 0 0",
             "ven en 0 0",
             "vbias vbn 0 0",
             f"vfix vctrl 0 {VCTRL}",
             *(f"vband{bit} b{bit} 0 {level}" for bit, level in enumerate(bits)),
             f"xcore ip in qp qn vctrl b0 b1 b2 b3 en vbn vdd vss {CELL}",
             "xcoil_i ip in vdd coil",
             "xcoil_q qp qn vdd coil",
             "* a unit current into the positive port",
             "idrive_i in ip dc 0 ac 1",
             "idrive_q qn qp dc 0 ac 0",
             ".control"]
    low, high = F_CENTRE * (1 - F_SPREAD), F_CENTRE * (1 + F_SPREAD)
    for tank, (positive, negative) in TANKS.items():
        (other,) = set(TANKS) - {tank}
        if tank == "q":
            lines += ["alter idrive_i acmag=0", "alter idrive_q acmag=1"]
        lines += [f"ac lin {POINTS} {low:.6g} {high:.6g}",
                  f"let y = 1 / (v({positive}) - v({negative}))",
                  f"let swing = abs(v({TANKS[other][0]}) - v({TANKS[other][1]})) * abs(y)"]
        for point in range(POINTS):
            for kind, expression in (("f", "real(frequency)"), ("g", "real(y)"), ("b", "imag(y)"),
                                     ("x", "swing")):
                lines += [f"let {kind}_{tank}_{point} = {expression}[{point}]", f"print {kind}_{tank}_{point}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def admittances(values):
    """Frequencies and admittances of each tank, after checking that one tank was driven at a time."""
    result = {}
    for tank in TANKS:
        frequency = np.array([values[f"f_{tank}_{point}"] for point in range(POINTS)])
        if not abs(frequency[POINTS // 2] / F_CENTRE - 1) < 1e-9:
            raise simulate.SimulationError(f"tank {tank} centred on {frequency[POINTS // 2]:.6g} Hz")
        crosstalk = max(values[f"x_{tank}_{point}"] for point in range(POINTS))
        if not crosstalk < CROSSTALK:
            raise simulate.SimulationError(f"the other tank swings {crosstalk:.3g} of tank {tank}'s")
        result[tank] = frequency, np.array([complex(values[f"g_{tank}_{point}"], values[f"b_{tank}_{point}"])
                                            for point in range(POINTS)])
    return result


def run_decks(here, decks):
    names = [f"{kind}_{tank}_{point}" for tank in TANKS for point in range(POINTS) for kind in "fgbx"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=simulate.jobs()) as pool:
        futures = {name: pool.submit(simulate.run_scalars, here, name, text, names)
                   for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def main():
    here = simulate.corner()
    progress(f"tank bench at {here.name}: Q at {F_CENTRE / 1e9:.2f} GHz from each coil port, "
             f"codes {', '.join(f'{code:04b}' for code in CODES)}, with and without wiring resistance")

    # check the resistance extraction against the judged netlist
    extracted = parse(EXTRACTION)
    check_ports(extracted, EXTRACTION)
    check_wiring(extracted, EXTRACTION)
    judged = parse(here.netlist)
    check_ports(judged, here.netlist)
    check_same_layout(extracted, judged)

    # find the farthest plate or drain from each coil port
    worst = farthest(extracted, schematic_names(parse(SCHEMATIC)))
    for tank, (ohms, node, device) in worst.items():
        progress(f"{tank.upper()} tank: {ohms:.2f} ohm from {node} to {device}")

    # short the wiring, keeping every capacitor
    short = here.folder / "qvco_shorted.spice"
    short.write_text(f"* {CELL}, wiring resistors of {EXTRACTION.name} shorted\n" + shorted(extracted))
    netlists = {"rc": EXTRACTION, "shorted": short}

    # run both netlists at both codes
    decks = {f"{kind}_{code:04b}": tank_deck(here, path, code, f"tank admittance, {kind}, code {code:04b}")
             for kind, path in netlists.items() for code in CODES}
    runs = run_decks(here, decks)

    # compare Q with and without the wiring's resistance
    ratios = []
    for tank in TANKS:
        for code in CODES:
            with_r = quality(*admittances(runs[f"rc_{code:04b}"][0])[tank])
            shorted_r = quality(*admittances(runs[f"shorted_{code:04b}"][0])[tank])
            progress(f"{tank.upper()} tank, code {code:04b}: Q {with_r:.2f} with the wiring's resistance, "
                     f"{shorted_r:.2f} with it shorted, ratio {with_r / shorted_r:.3f}")
            report(f"q_rc_{tank}_{code:04b}", with_r)
            report(f"q_shorted_{tank}_{code:04b}", shorted_r)
            ratios.append(with_r / shorted_r)

    # print every ratio, so the row holds the worst
    for ratio in ratios:
        report("q_ratio", ratio)
    for tank, (ohms, _, _) in worst.items():
        report(f"r_max_{tank}_ohm", ohms)
    report("cpu_s", sum(cpu for _, cpu in runs.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, NetlistError, ValueError) as error:
        print(f"tank bench failed: {error}", file=sys.stderr)
        sys.exit(1)
