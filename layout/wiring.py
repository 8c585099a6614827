#!/usr/bin/env python3
# Tank node wiring capacitance

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from tank import NetlistError, parse, wiring_capacitance  # noqa: E402


def node_capacitances(path, nodes):
    """Wiring capacitance of each port node of the core in an extraction, in farads."""
    netlist = parse(path)
    missing = [node for node in nodes if node not in netlist.ports]
    if missing:
        raise NetlistError(f"{path}: {', '.join(missing)} not among the ports")
    return {node: wiring_capacitance(netlist, node) for node in nodes}


def main(path, *nodes):
    if not nodes:
        raise NetlistError("no node named")
    values = node_capacitances(path, nodes)
    print("wiring capacitance: " + ", ".join(f"{node} {farads * 1e15:.1f} fF" for node, farads in values.items())
          + f" ({path})")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: wiring.py EXTRACTED.spice NODE...")
    try:
        sys.exit(main(*sys.argv[1:]))
    except NetlistError as error:
        sys.exit(f"wiring: {error}")
