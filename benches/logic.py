#!/usr/bin/env python3
"""Controller logic bench"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIT = ROOT / "tests" / "cases" / "fit_tt.txt"
# band and mode changes while locked, on the slow corner's band step and mode shift
RELOCK_FIT = ROOT / "tests" / "cases" / "fit_ss.txt"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


def figures(text, names):
    """Return the named figures printed as 'name = number'; each must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            found[name] = int(value)
        except ValueError:
            raise BenchError(f"{name} is not a count: {value!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing figure: " + ", ".join(missing))
    return found


def run(command, workdir):
    print("run:", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        # pass progress through, keep the bench's own figures for the summary
        if not FIGURE.match(line):
            print("  " + line, flush=True)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    if result.stderr.strip():
        sys.stderr.write(result.stderr)
    return result.stdout


def sweep(workdir, rtl, model):
    image = workdir / "logic_tb.vvp"
    run(["iverilog", "-g2012", "-o", image, *rtl, model, ROOT / "tb" / "logic_tb.sv"], workdir)
    found = figures(run(["vvp", "-n", image, f"+fit={FIT}", "+only=sweep"], workdir), ["failures"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sweep failures {found['failures']}, {usage.ru_utime + usage.ru_stime:.1f} CPU seconds")
    return found["failures"] == 0


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    workdir.mkdir(parents=True, exist_ok=True)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    model = ROOT / "model" / "nelquad_model.sv"
    if not rtl:
        raise BenchError("no controller sources in rtl/")
    for fit in (FIT, RELOCK_FIT):
        if not fit.is_file():
            raise BenchError(f"no fit file {fit}")
    if sys.argv[1:] == ["--sweep"]:
        return 0 if sweep(workdir, rtl, model) else 1
    if sys.argv[1:]:
        raise BenchError("the only option is --sweep")

    # compile both benches from source
    logic_image = workdir / "logic_tb.vvp"
    reset_image = workdir / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", logic_image, *rtl, model, ROOT / "tb" / "logic_tb.sv"], workdir)
    run(["iverilog", "-g2012", "-o", reset_image, *rtl, ROOT / "tb" / "reset_tb.sv"], workdir)

    # run the cases, the relock cases on the ss fit, then the reset test
    logic = figures(run(["vvp", "-n", logic_image, f"+fit={FIT}"], workdir),
                    ["failures", "oob_flagged"])
    relock = figures(run(["vvp", "-n", logic_image, f"+fit={RELOCK_FIT}", "+only=relock"], workdir),
                     ["failures"])
    reset = figures(run(["vvp", "-n", reset_image], workdir), ["unknown_outputs"])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {logic['failures'] + relock['failures']}")
    print(f"oob_flagged = {logic['oob_flagged']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as problem:
        print(f"logic bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
