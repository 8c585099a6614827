#!/usr/bin/env python3
# RF model on varactor fingers only

# signoff's resistance extraction gives rfmode=1 to every finger gated by a tank node, so the pair and
# coupling fingers go back to the plain card here, as in the schematic and in the netlist that the
# drawn bench simulates.

import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_lv_[np]mos")


class NetlistError(RuntimeError):
    pass


def net(node):
    """The net of an extracted node: a net's other pieces are NET__*."""
    return node.split("__", 1)[0]


def plain_rf(lines):
    """The netlist lines with rfmode=1 on varactor fingers only, and the two counts."""
    varactors = others = 0
    kept = []
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("a continuation line, which this script does not join")
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and MOS.fullmatch(words[5]):
            drain, source = words[1], words[3]
            if net(drain) == net(source):
                if "rfmode=1" not in words:
                    line = " ".join(words + ["rfmode=1"])
                varactors += 1
            elif "rfmode=1" in words:
                line = " ".join(word for word in words if word != "rfmode=1")
                others += 1
        kept.append(line)
    if varactors == 0:
        raise NetlistError("no varactor finger (drain and source on one net)")
    return kept, varactors, others


def main(source, target):
    source = Path(source)
    if not source.is_file():
        raise NetlistError(f"{source} is missing")
    lines, varactors, others = plain_rf(source.read_text().splitlines())
    Path(target).write_text("\n".join(lines) + "\n")
    print(f"varactors: rfmode=1 on {varactors} varactor fingers, "
          f"taken off {others} other fingers, {target} written")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: varactors.py EXTRACTED.spice TARGET.spice")
    try:
        sys.exit(main(*sys.argv[1:]))
    except NetlistError as error:
        sys.exit(f"varactors: {error}")
