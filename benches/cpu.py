#!/usr/bin/env python3
# CPU seconds of a sign-off run

import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.MULTILINE)


class CpuError(ValueError):
    pass


def totals(folder, required=True):
    """CPU seconds and run count by bench and corner, from each run's cpu_s figure.

    Every run's log must carry exactly one cpu_s figure, since a bench that stopped early has none.
    """
    logs = sorted(Path(folder).glob("spec/*/*/command.log"))
    if not logs and required:
        raise CpuError(f"no bench runs under {folder}")
    seconds = defaultdict(float)
    runs = defaultdict(int)
    for log in logs:
        found = FIGURE.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise CpuError(f"{log}: {len(found)} cpu_s figures")
        bench, run = log.parent.parent.name, log.parent.name
        corner = run.split("_sample_")[0]
        seconds[bench, corner] += float(found[0])
        runs[bench, corner] += 1
    return seconds, runs


def fault_totals(folder):
    """CPU seconds and run count of each fault's own runs, and of a clean rerun where there was one."""
    seconds, runs = {}, {}
    for run in sorted(Path(folder).glob("faults/*/run")):
        fault_seconds, fault_runs = totals(run, required=False)
        seconds[run.parent.name] = sum(fault_seconds.values())
        runs[run.parent.name] = sum(fault_runs.values())
    return seconds, runs


def main(folder):
    try:
        seconds, runs = totals(folder)
        fault_seconds, fault_runs = fault_totals(folder)
    except CpuError as error:
        print(f"CPU seconds: {error}")
        return 1

    # print one row a bench, corners side by side
    corners = sorted({corner for _, corner in seconds})
    benches = sorted({bench for bench, _ in seconds})
    rows = {bench: [seconds.get((bench, corner), 0.0) for corner in corners] for bench in benches}
    rows["total"] = [sum(row[index] for row in rows.values()) for index in range(len(corners))]
    counts = {bench: sum(runs.get((bench, corner), 0) for corner in corners) for bench in benches}
    counts["total"] = sum(runs.values())
    print(f"== CPU seconds of the benches in {folder} (summed over runs)")
    print(f"{'bench':10s} {'runs':>5s} " + " ".join(f"{corner:>8s}" for corner in corners) + f" {'all':>9s}")
    for bench, row in rows.items():
        print(f"{bench:10s} {counts[bench]:5d} " + " ".join(f"{value:8.0f}" for value in row)
              + f" {sum(row):9.0f}")

    # print the faults' own runs and the sum of everything
    for fault, value in fault_seconds.items():
        print(f"fault {fault}: {fault_runs[fault]} runs, {value:.0f} s")
    whole = sum(rows["total"]) + sum(fault_seconds.values())
    print(f"benches and faults of {folder}: {whole:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/nelquad"))
