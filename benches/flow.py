#!/usr/bin/env python3
"""Controller flow bench"""

import math
import re
import resource
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = Path("ihp-sg13g2") / "nelquad_ctrl" / "base"
CORNERS = ("slow", "fast")
ENABLES = ("core_en", "full_en", "half_en")
ENABLE_FIELDS = ("load", "max_load", "slew", "max_slew")


class BenchError(RuntimeError):
    pass


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: {text!r}") from None


def count(text, what):
    try:
        return int(text.replace(",", ""))
    except ValueError:
        raise BenchError(f"{what} is not a count: {text!r}") from None


def read_slack(text):
    """Return the worst setup and hold slack over both corners from flow/report.tcl's report."""
    slack = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in ("setup_slack", "hold_slack"):
            raise BenchError(f"unexpected line in the timing report: {line!r}")
        kind, corner, value = fields
        if corner not in CORNERS:
            raise BenchError(f"unknown corner in the timing report: {corner!r}")
        if (kind, corner) in slack:
            raise BenchError(f"{kind} at {corner} reported twice")
        value = number(value, f"{kind} at {corner}")
        # OpenSTA reports an infinite slack where a corner has no constrained path
        if not math.isfinite(value) or abs(value) > 1e6:
            raise BenchError(f"{kind} at {corner} is not the slack of a timed path: {value}")
        slack[kind, corner] = value
    missing = [f"{kind} at {corner}" for kind in ("setup_slack", "hold_slack")
               for corner in CORNERS if (kind, corner) not in slack]
    if missing:
        raise BenchError("timing report lacks " + ", ".join(missing))
    return {kind: min(slack[kind, corner] for corner in CORNERS)
            for kind in ("setup_slack", "hold_slack")}


def read_enables(text):
    """Return each enable output's load and slew at slow, in pF and ns, with their limits."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 10 or fields[0] != "enable" or tuple(fields[2::2]) != ENABLE_FIELDS:
            raise BenchError(f"unexpected line in the enable report: {line!r}")
        port = fields[1]
        if port not in ENABLES:
            raise BenchError(f"unknown enable in the enable report: {port!r}")
        if port in found:
            raise BenchError(f"{port} reported twice")
        values = {key: number(value, f"{key} of {port}") for key, value in zip(fields[2::2], fields[3::2])}
        if not all(math.isfinite(value) and value > 0 for value in values.values()):
            raise BenchError(f"{port}: a load, slew or limit is not a positive number")
        found[port] = values
    missing = [port for port in ENABLES if port not in found]
    if missing:
        raise BenchError("enable report lacks " + ", ".join(missing))
    return found


def enable_violations(values):
    """Slew and capacitance limits that an enable output exceeds, 0 to 2."""
    return int(values["slew"] > values["max_slew"]) + int(values["load"] > values["max_load"])


def read_checks(text):
    """Fail on any finding of check_setup, which leaves its report empty when the SDC covers every path."""
    findings = [line.strip() for line in text.splitlines() if line.strip()]
    if findings:
        warnings = [line for line in findings if line.startswith(("Warning", "Error"))]
        raise BenchError("check_setup reports incomplete constraints: "
                         + "; ".join(warnings or findings[:3]))


def read_route_violations(text):
    """Return the detailed router's violation count after its last iteration."""
    found = re.findall(r"Number of violations = (\S+?)\.?$", text, re.MULTILINE)
    if not found:
        raise BenchError("the routing log gives no violation count")
    if "Complete detail routing." not in text:
        raise BenchError("the routing log does not show a finished detailed routing")
    return count(found[-1], "routing violations")


def read_antennas(text):
    """Return the net and pin violations of the last antenna check in a routing log."""
    nets = re.findall(r"Found (\S+) net violations", text)
    pins = re.findall(r"Found (\S+) pin violations", text)
    if not nets or not pins:
        raise BenchError("the routing log gives no antenna check")
    return count(nets[-1], "antenna net violations") + count(pins[-1], "antenna pin violations")


def read_drc_count(text):
    """Return the number of markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"the DRC report is not readable: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise BenchError("the DRC report has no list of items")
    markers = 0
    for item in items.iter("item"):
        multiplicity = item.findtext("multiplicity", "1")
        markers += count(multiplicity, "DRC marker multiplicity")
    return markers


def read_die_area(text):
    """Return the die area in um2 from the corners that flow/report.tcl writes."""
    found = re.findall(r"^die (\S+) (\S+) (\S+) (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the die report does not give the die's corners once")
    left, bottom, right, top = (number(value, "die corner") for value in found[0])
    if right <= left or top <= bottom:
        raise BenchError(f"the die's corners enclose no area: {found[0]}")
    return (right - left) * (top - bottom)


def read_cell_area(text):
    """Return the standard cells' area in um2 from the flow's final report."""
    found = re.findall(r"^Design area (\S+) um\^2 (\S+)% utilization", text, re.MULTILINE)
    if not found:
        raise BenchError("the final report gives no design area")
    return number(found[-1][0], "design area")


def read_cells(text):
    """Return the cell count without fill and tap cells from report_cell_usage."""
    total = re.findall(r"^\s*Total\s+(\d+)\s+\S+", text, re.MULTILINE)
    if not total:
        raise BenchError("the final report gives no cell total")
    cells = count(total[-1], "cells")
    for kind in ("Fill cell", "Tap cell"):
        found = re.findall(rf"^\s*{kind}\s+(\d+)\s+\S+", text, re.MULTILINE)
        if found:
            cells -= count(found[-1], kind)
    return cells


def read_file(path):
    if not path.is_file():
        raise BenchError(f"missing report {path.relative_to(ROOT)}")
    return path.read_text(errors="replace")


def run_flow():
    print("run: flow/run.sh", flush=True)
    WORK.parent.mkdir(parents=True, exist_ok=True)
    tail = []
    # keep the whole log beside the work folder, which run.sh empties first
    with open(WORK.parent / "flow.log", "w") as log:
        process = subprocess.Popen([ROOT / "flow" / "run.sh"], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            tail = (tail + [line])[-40:]
            if line.startswith("== "):
                print(line, end="", flush=True)
        status = process.wait()
    if status != 0:
        sys.stdout.write("".join(tail))
        raise BenchError(f"the flow exited with {status}, log in build/flow.log")


def main():
    if sys.argv[1:] not in ([], ["--read"]):
        raise BenchError("the only option is --read, which reads the last run in build/flow")
    if not sys.argv[1:]:
        run_flow()

    # read the reports
    logs = WORK / "logs" / DESIGN
    read_checks(read_file(WORK / "checks.rpt"))
    slack = read_slack(read_file(WORK / "timing.rpt"))
    route_log = read_file(logs / "5_2_route.log")
    routing = read_route_violations(route_log)
    antennas = read_antennas(route_log)
    drc = read_drc_count(read_file(WORK / "drc.lyrdb"))
    final = read_file(logs / "6_report.log")
    print(f"routing violations {routing}, antenna violations {antennas}, DRC violations {drc}")

    enables = read_enables(read_file(WORK / "enables.rpt"))
    for port, values in enables.items():
        print(f"{port}_load_pf = {values['load']:.4f}")
        print(f"{port}_slew_ns = {values['slew']:.4f}")
        print(f"{port}_violations = {enable_violations(values)}")
    print(f"enable_violations = {sum(enable_violations(values) for values in enables.values())}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {slack['setup_slack']:.4f}")
    print(f"hold_slack_ns = {slack['hold_slack']:.4f}")
    print(f"violations = {routing + antennas + drc}")
    print(f"area_um2 = {read_die_area(read_file(WORK / 'die.rpt')):.0f}")
    print(f"cell_area_um2 = {read_cell_area(final):.0f}")
    print(f"cells = {read_cells(final)}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
