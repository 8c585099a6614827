#!/usr/bin/env python3
"""Controller logic bench"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# fits the model bench wrote at each corner, copied from its run folders
FITS = {corner: CASES / f"fit_{corner}.txt" for corner in ("tt", "ss", "ff")}
SWEEP_FIT = FITS["tt"]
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


def fit_corner(path):
    """The corner named by a fit file's corner record; a missing file or record fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no fit file {path}")
    corners = [line.split()[1:] for line in path.read_text().splitlines()
               if line.split()[:1] == ["corner"]]
    if len(corners) != 1 or len(corners[0]) != 1:
        raise BenchError(f"{path}: needs one corner record with one name")
    return corners[0][0]


def cpu_used():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, workdir, log=None):
    """Run a command; its output goes to log if given, else through to stdout but for figures."""
    print("run:", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if log is not None:
        Path(log).write_text(result.stdout + result.stderr)
    else:
        for line in result.stdout.splitlines():
            # pass progress through, keep the bench's own figures for the summary
            if not FIGURE.match(line):
                print("  " + line, flush=True)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    if result.stderr.strip() and log is None:
        sys.stderr.write(result.stderr)
    return result.stdout


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError("no controller sources in rtl/")
    return rtl


def compile_logic(workdir):
    image = Path(workdir) / "logic_tb.vvp"
    run(["iverilog", "-g2012", "-o", image, *sources(), ROOT / "model" / "nelquad_model.sv",
         ROOT / "tb" / "lock_judge.sv", ROOT / "tb" / "logic_tb.sv"], workdir)
    return image


def fit_cases(image, fit, workdir, log_stem=None):
    """All cases, then the relock cases, on one fit: failures of both and the first run's flag."""
    logs = (None, None)
    if log_stem is not None:
        logs = (Path(workdir) / f"{log_stem}.log", Path(workdir) / f"{log_stem}_relock.log")
    cases = figures(run(["vvp", "-n", image, f"+fit={fit}"], workdir, logs[0]), ["failures", "oob_flagged"])
    relock = figures(run(["vvp", "-n", image, f"+fit={fit}", "+only=relock"], workdir, logs[1]), ["failures"])
    return {"failures": cases["failures"] + relock["failures"], "oob_flagged": cases["oob_flagged"]}


def combine(results):
    """Failures summed over the fits; the out-of-band flag counts only when every fit raised it."""
    if not results:
        raise BenchError("no fit was run")
    return {"failures": sum(found["failures"] for found in results),
            "oob_flagged": min(found["oob_flagged"] for found in results)}


def model_cases(fit, folder):
    """The controller's cases on the fit a model bench run has just written, reported as
    logic_failures and logic_oob_flagged. Returns the CPU seconds they took."""
    start = cpu_used()
    fit_corner(fit)
    image = compile_logic(folder)
    found = fit_cases(image, fit, folder, log_stem="logic")
    used = cpu_used() - start
    print(f"# logic cases on {fit}: failures {found['failures']}, out-of-band flag {found['oob_flagged']}, "
          f"{used:.1f} CPU seconds", file=sys.stderr, flush=True)
    print(f"logic_failures = {found['failures']}", flush=True)
    print(f"logic_oob_flagged = {found['oob_flagged']}", flush=True)
    return used


def sweep(workdir):
    image = compile_logic(workdir)
    found = figures(run(["vvp", "-n", image, f"+fit={SWEEP_FIT}", "+only=sweep"], workdir), ["failures"])
    print(f"sweep failures {found['failures']}, {cpu_used():.1f} CPU seconds")
    return found["failures"] == 0


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    workdir.mkdir(parents=True, exist_ok=True)
    for corner, fit in FITS.items():
        if fit_corner(fit) != corner:
            raise BenchError(f"{fit} holds the fit of {fit_corner(fit)}, not {corner}")
    if sys.argv[1:] == ["--sweep"]:
        return 0 if sweep(workdir) else 1
    if sys.argv[1:]:
        raise BenchError("the only option is --sweep")

    # compile both benches from source
    logic_image = compile_logic(workdir)
    reset_image = workdir / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", reset_image, *sources(), ROOT / "tb" / "reset_tb.sv"], workdir)

    # run every case on each corner's fit, then the reset test
    results = []
    for corner, fit in FITS.items():
        print(f"== {corner} fit ({fit.name})", flush=True)
        results.append(fit_cases(logic_image, fit, workdir))
        print(f"{corner} fit: failures {results[-1]['failures']}, out-of-band flag {results[-1]['oob_flagged']}",
              flush=True)
    found = combine(results)
    # the watchdog's cases run on their own clocks and bear on no fit
    print("== watchdog", flush=True)
    watchdog = figures(run(["vvp", "-n", logic_image, f"+fit={FITS['tt']}", "+only=watchdog"], workdir),
                       ["failures", "watchdog_false_flags"])
    reset = figures(run(["vvp", "-n", reset_image], workdir), ["unknown_outputs"])

    print(f"failures = {found['failures'] + watchdog['failures']}")
    print(f"oob_flagged = {found['oob_flagged']}")
    print(f"watchdog_false_flags = {watchdog['watchdog_false_flags']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"cpu_s = {cpu_used():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as problem:
        print(f"logic bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
