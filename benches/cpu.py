#!/usr/bin/env python3
# CPU seconds of each bench run

import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.MULTILINE)


def main(folder):
    totals = defaultdict(float)
    runs = defaultdict(int)
    logs = sorted(Path(folder).glob("*/spec/*/*/command.log"))
    for log in logs:
        found = FIGURE.search(log.read_text(errors="replace"))
        if found:
            bench = log.parent.parent.name
            totals[bench] += float(found.group(1))
            runs[bench] += 1
    if not totals:
        print(f"no bench reported its CPU time under {folder}")
        return 1
    print("== CPU seconds of the benches (ngspice, summed over runs)")
    for bench in sorted(totals):
        print(f"{bench:10s} {runs[bench]:3d} runs {totals[bench]:9.0f} s")
    print(f"{'total':10s} {sum(runs.values()):3d} runs {sum(totals.values()):9.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
