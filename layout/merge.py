#!/usr/bin/env python3
# Extracted core with merged fingers

import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from tank import cards, number as value  # noqa: E402

PORTS = "ip in qp qn vctrl b0 b1 b2 b3 en vbn vdd vss"
MOS = re.compile(r"sg13_lv_[np]mos")


def node(name):
    return re.sub(r"\W", "_", name)


def main(source, target):
    fingers = defaultdict(list)
    others, capacitors = [], []
    for line in cards(Path(source).read_text()):
        words = line.split()
        if words[0][0] in "Xx" and len(words) > 5 and MOS.fullmatch(words[5]):
            drain, gate, source_net, bulk = map(node, words[1:5])
            sizes = dict(word.split("=", 1) for word in words[6:])
            fingers[(words[5], gate, bulk, tuple(sorted((drain, source_net))), sizes["l"])].append(sizes)
        elif words[0][0] in "Xx":
            others.append(" ".join([words[0]] + [node(word) for word in words[1:-3]] + words[-3:]))
        elif words[0][0] in "Cc":
            capacitors.append((node(words[1]), node(words[2]), value(words[3])))

    # merge parallel fingers into one device with ng fingers
    # Magic gives a net's whole junction to one finger, often of another device on the net, and
    # its split between the nets of a device differs from I to Q, so the areas are left to the
    # models, as in the schematic. A device whose drain and source are one net is a varactor, which
    # the schematic runs on the kit's RF model card (rfmode=1).
    devices = []
    for number, ((model, gate, bulk, (drain, source_net), length), parts) in enumerate(sorted(fingers.items())):
        width = sum(value(part["w"]) for part in parts)
        radio = " rfmode=1" if drain == source_net else ""
        devices.append(f"XM{number} {drain} {gate} {source_net} {bulk} {model} w={width * 1e6:.6g}u "
                       f"l={length} ng={len(parts)} pre_layout=0{radio}")

    # split each resistor body's capacitance between the resistor's ends
    # Magic gives the rppd body a node of its own, which no device touches. Its resistor is the one
    # whose two ends couple to it most.
    resistors = [tuple(line.split()[1:3]) for line in others if line.split()[4] == "rppd"]
    touched = defaultdict(lambda: defaultdict(float))
    for a, b, farads in capacitors:
        touched[a][b] += farads
        touched[b][a] += farads
    used = {word for line in devices + others for word in line.split()[1:5]}
    ends = {}
    for net in set(touched) - used - set(PORTS.split()):
        found = [pair for pair in resistors if set(pair) <= set(touched[net])]
        if found:
            ends[net] = max(found, key=lambda pair: sum(touched[net][end] for end in pair))

    def spread(net):
        return ends.get(net, [net])

    split = []
    for a, b, farads in capacitors:
        pairs = [(x, y) for x in spread(a) for y in spread(b)]
        split += [(x, y, farads / len(pairs)) for x, y in pairs]
    merged = defaultdict(float)
    for a, b, farads in split:
        if a != b:
            merged[tuple(sorted((a, b)))] += farads
    capacitors = [(a, b, farads) for (a, b), farads in sorted(merged.items())]

    # tie floating metal to ground for ngspice's DC solution
    loose = sorted({net for a, b, _ in capacitors for net in (a, b)} - used - set(PORTS.split()))
    lines = ["* qvco, extracted by Magic with parallel fingers merged (layout/merge.py)",
             f".subckt qvco {PORTS}", *devices, *others]
    lines += [f"Cw{number} {a} {b} {farads:.6g}" for number, (a, b, farads) in enumerate(capacitors)]
    lines += [f"Rfloat{number} {net} 0 1e15" for number, net in enumerate(loose)]
    lines += [".ends qvco", ""]
    with open(target, "w") as handle:
        handle.write("\n".join(lines))
    fingers_total = sum(len(parts) for parts in fingers.values())
    print(f"merge: {fingers_total} MOS fingers into {len(devices)} devices, {len(others)} other devices, "
          f"{len(capacitors)} capacitors, {sum(c for *_, c in capacitors) * 1e15:.0f} fF")
    return 0 if devices else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
