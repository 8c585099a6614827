#!/usr/bin/env python3
# Window comparator bench: trip points of vwin against its ladder taps

import re
import resource
import sys
from pathlib import Path

import numpy as np

import fixtures
import measure
import simulate
from simulate import progress, report

# vctrl is the filter's ripple capacitor C2 (1 pF), fed through 20 kohm from a ramped source: the
# filter's own C2 sits behind its 9 kohm zero resistor and 55 pF, so this feed is softer than the
# filter, and the comparators' kickback and any charge they leave show on vctrl as they would there.
C_VCTRL = 1.0e-12
R_VCTRL = 20e3
SPAN = 6e-3            # each slow ramp runs from the nominal tap - SPAN to + SPAN (beyond the allowance)
STEP = 0.3e-3          # vctrl moves this much a decision (a reference cycle)
# The source leads the ramp by its lag through R, counting the comparators' 30 to 75 fF on vctrl;
# what is left of the lag is a few percent of 1 mV. The trips use vctrl as simulated.
C_LOAD = 40e-15
EDGE = 4e-9
SETTLE_CYCLES = 10     # cycles at rest after the move, before the low tap's ramps
# The comparators start from their operating point, so 2 cycles at rest after power-up read the high
# trips as 10 did. The move's own settling would show in the kickback after a shorter rest there.
START_CYCLES = 2
MOVE = 120e-9          # the move from the high tap's region to the low tap's, 2.7 mV/ns
FIRST_EDGE = 2e-9      # first rising edge of the reference
SAMPLE_DELAY = 2.0e-9  # lo and hi are read this long after ref falls: the decision must be latched
# 200 ps and trtol 20 read every trip within 0.3 mV of a 50 ps run at tt (67 against 133 CPU s,
# the first cell on the whole bias cell); 500 ps, or reltol 1e-3, moved the high trips by up to
# 3 mV. trtol 20 once stopped one seed (tt, seed 4) with a time step too small where the move began,
# before the source's slope changes took 4 ns. Now every tt seed runs at trtol 20 on 12 % fewer
# points, with every trip within one decision (0.3 mV) of trtol 10. A trap run that still stops so
# is repeated with gear (about 40 % more CPU). 400 ps reads every trip at the same decisions as
# 200 ps on about 17 % fewer points (doc/logic_cells.md).
MAX_STEP = 400e-12
OPTIONS = "trtol=20"
TAPS = {"lo": 11 / 30, "hi": 19 / 30}
ORDER = ("hi", "lo")


def schedule(vdd):
    """The ramp plan: (kind, tap, start, stop, start_v, stop_v) segments, one after another.

    kind is 'rest', 'up', 'down' or 'move'; up and down are the slow ramps that the trips come from.
    The high tap comes first: the move down to the low tap is then driven by the pmos followers
    themselves, where a move up would wait on their 5 uA sources.
    """
    period = 1 / fixtures.F_REF
    ramp = 2 * SPAN / STEP * period
    segments, time = [], 0.0
    level = TAPS[ORDER[0]] * vdd - SPAN
    for index, tap in enumerate(ORDER):
        low, high = TAPS[tap] * vdd - SPAN, TAPS[tap] * vdd + SPAN
        if index:
            segments.append(("move", tap, time, time + MOVE, level, low))
            time += MOVE
        rest = SETTLE_CYCLES * period if index else START_CYCLES * period + FIRST_EDGE
        segments.append(("rest", tap, time, time + rest, low, low))
        time += rest
        segments.append(("up", tap, time, time + ramp, low, high))
        time += ramp
        segments.append(("down", tap, time, time + ramp, high, low))
        time += ramp
        level = low
    return segments


def ideal(time, segments):
    """vctrl as the source current alone would make it."""
    time = np.asarray(time, dtype=float)
    value = np.full(time.shape, segments[0][4])
    for _, _, start, stop, v0, v1 in segments:
        inside = (time >= start) & (time <= stop)
        value[inside] = v0 + (v1 - v0) * (time[inside] - start) / (stop - start)
        value[time > stop] = v1
    return value


def lead():
    """Time by which vctrl lags its source: R times C2 and the comparators' load."""
    return R_VCTRL * (C_VCTRL + C_LOAD)


def source(segments):
    """PWL source behind R that makes vctrl follow the ideal ramp: the ramp led by its slope times
    the lag, with EDGE-long steps where the slope changes (1 ns steps at the move stopped one seed
    with a time step too small)."""
    points = [(0.0, segments[0][4])]
    for _, _, start, stop, v0, v1 in segments:
        slope = (v1 - v0) / (stop - start)
        for time in (start + EDGE / 2, stop - EDGE / 2):
            points.append((time, v0 + slope * (time - start) + slope * lead()))
    points.append((segments[-1][3] + EDGE / 2, segments[-1][5]))
    cleaned = [points[0]]
    for time, value in points[1:]:
        if time > cleaned[-1][0]:
            cleaned.append((time, value))
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in cleaned)


def ladder(netlist):
    """The bias cell's reference ladder and its two tap capacitors, as a subcircuit of their own.

    The rest of the bias cell (amplifier, set divider, mirrors) draws nothing from the taps and took
    about a quarter of the CPU of each run, so the bench keeps the ladder alone, as the netlist has it.
    """
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt bias (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise simulate.SimulationError(f"{netlist}: no bias subcircuit")
    lines = [line for line in found.group(2).split("\n")
             if re.match(r"\s*(XL\d+|XC1|XC2)\s", line, re.I)]
    taps = " ".join(lines)
    if len(lines) != 32 or " vlo " not in taps or " vhi " not in taps:
        raise simulate.SimulationError(f"{netlist}: the bias ladder has {len(lines)} of its 32 parts")
    return "\n".join([".subckt nelquad_ladder vlo vhi vdd vss", *lines, ".ends nelquad_ladder"])


def vwin_deck(here, segments, options=OPTIONS):
    stop = segments[-1][3]
    cycles = int(np.ceil((stop - FIRST_EDGE) * fixtures.F_REF)) + 1
    edges = fixtures.reference_edges(FIRST_EDGE, cycles)
    body = "\n".join([
        fixtures.supplies(here, serializer=False),
        ladder(here.netlist),
        "xladder vlo vhi vdd vss nelquad_ladder",
        f"vwin_supply vdd_win 0 {here.vdd}",
        "xwin vctrl vlo vhi ref lo hi vdd_win vss vwin",
        fixtures.reference(here, edges, stop=stop),
        f"cvctrl vctrl vss {C_VCTRL:.4g}",
        f"rvctrl vctrl_source vctrl {R_VCTRL:.6g}",
        f"vvctrl vctrl_source 0 pwl({source(segments)})",
        f".ic v(vctrl)={segments[0][4]:.6f}",
    ])
    vectors = {"control": "v(vctrl)", "fed": "v(vctrl_source)", "low": "v(vlo)", "high": "v(vhi)", "clock": "v(ref)",
               "lo": "v(lo)", "hi": "v(hi)", "supply": "-i(vwin_supply)"}
    return simulate.deck(here, "window comparators", body, vectors, stop, MAX_STEP, options=options)


# Measurements

def decisions(time, clock, outputs, control, taps, vdd, delay=SAMPLE_DELAY):
    """Each decision: the falling edge of clock, vctrl and the taps there, each output delay later.

    Returns a dict of arrays: edge, control, and for each name in outputs its tap and its bit.
    """
    edges = measure.crossings(time, clock, vdd / 2, "fall")
    edges = edges[edges + delay <= time[-1]]
    if edges.size < 2:
        raise measure.MeasureError(f"{edges.size} falling clock edges")
    found = {"edge": edges, "control": np.interp(edges, time, control)}
    for name, wave in outputs.items():
        found[name] = np.interp(edges + delay, time, wave) > vdd / 2
        found[f"{name}_tap"] = np.interp(edges, time, taps[name])
    return found


def trip(control, bits, tap, rising, active_high):
    """Distance of a trip from its tap over one slow ramp, in the units of control.

    bits are the decisions in ramp order; active_high is the output's level on the far side of the
    tap (hi goes to 1 above vhi, lo goes to 0 above vlo). The trip is the midpoint between the last
    decision that still reads the start side and the one after it, so a chattering output counts
    where it settles. Positive means vctrl had to pass above the tap.
    """
    control, bits = np.asarray(control, float), np.asarray(bits, bool)
    if control.size < 3 or control.size != bits.size:
        raise measure.MeasureError("trip: fewer than 3 decisions")
    above = bits if active_high else ~bits
    start_side = ~above if rising else above
    if not start_side[0]:
        raise measure.MeasureError("trip: the ramp starts on the far side of the tap")
    if start_side[-1]:
        raise measure.MeasureError("trip: the output never changes over the ramp")
    last = np.nonzero(start_side)[0][-1]
    point = (control[last] + control[last + 1]) / 2
    return float(point - np.asarray(tap, float)[last])


def trips(found, segments):
    """The four trips: (tap, direction) -> vctrl minus the tap at the trip (V)."""
    results = {}
    sense = {"lo": False, "hi": True}   # lo reads 1 below vlo; hi reads 1 above vhi
    for kind, tap, start, stop, _, _ in segments:
        if kind not in ("up", "down"):
            continue
        inside = (found["edge"] >= start) & (found["edge"] <= stop)
        results[(tap, kind)] = trip(found["control"][inside], found[tap][inside],
                                    found[f"{tap}_tap"][inside], kind == "up", sense[tap])
    return results


def kickback(time, control, expected, edges, period):
    """Largest excursion of vctrl from its source-made ramp within one reference cycle (V)."""
    deviation = np.asarray(control, float) - np.asarray(expected, float)
    peaks = []
    for edge in edges:
        inside = (time >= edge - 0.1 * period) & (time <= edge + 0.9 * period)
        if np.count_nonzero(inside) < 3:
            continue
        base = np.interp(edge - 0.1 * period, time, deviation)
        peaks.append(np.max(np.abs(deviation[inside] - base)))
    if not peaks:
        raise measure.MeasureError("kickback: no whole cycle")
    return float(np.max(peaks))


def net_charge(time, control, fed, start, stop, period):
    """Mean charge a cycle that the comparators leave on vctrl between start and stop (C).

    The source puts (fed - vctrl) / R into vctrl's node; what C2 did not keep went into the
    comparators. Over a ramp up and back down the comparators' capacitive charge returns, so what
    is left is their net charge.
    """
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError("net charge: fewer than 3 points")
    t, v = time[inside], np.asarray(control, float)[inside]
    delivered = np.trapezoid((np.asarray(fed, float)[inside] - v) / R_VCTRL, t)
    into_comparators = delivered - C_VCTRL * (v[-1] - v[0])
    return float(-into_comparators / ((t[-1] - t[0]) / period))


def main():
    here = simulate.corner()
    progress(f"vwin bench at {here.name}, seed {here.seed}")
    segments = schedule(here.vdd)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        waves, _ = simulate.run(here, "vwin", vwin_deck(here, segments))
    except simulate.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        # trap stops now and then at the ladder's foot; gear ran such a seed with the same trips
        progress("time step too small with trap: the run is repeated with gear")
        waves, _ = simulate.run(here, "vwin_gear", vwin_deck(here, segments, OPTIONS + " method=gear"))
    # every ngspice run of this bench, a stopped one included
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    time = waves["time"]
    found = decisions(time, waves["clock"], {"lo": waves["lo"], "hi": waves["hi"]}, waves["control"],
                      {"lo": waves["low"], "hi": waves["high"]}, here.vdd)
    results = trips(found, segments)
    names = {("lo", "up"): "lo_trip_rising_minus_vlo_mv", ("lo", "down"): "lo_trip_falling_minus_vlo_mv",
             ("hi", "up"): "hi_trip_rising_minus_vhi_mv", ("hi", "down"): "hi_trip_falling_minus_vhi_mv"}
    for key, name in names.items():
        progress(f"{name}: {results[key] * 1e3:+.3f} mV")

    # kickback and net charge, from the slow ramps and the rests
    period = 1 / fixtures.F_REF
    expected = ideal(time, segments)
    slow = [(start, stop) for kind, _, start, stop, _, _ in segments if kind in ("up", "down", "rest")]
    edges = np.array([edge for edge in found["edge"]
                      if any(start + period <= edge <= stop - period for start, stop in slow)])
    kick = kickback(time, waves["control"], expected, edges, period)
    # net charge: over each tap's ramp up and back down, whose end meets its start
    nets = []
    for tap in ORDER:
        ramps = [(start, stop) for kind, name, start, stop, _, _ in segments
                 if name == tap and kind in ("up", "down")]
        nets.append(net_charge(time, waves["control"], waves["fed"], ramps[0][0] + EDGE,
                               ramps[-1][1] - EDGE, period))
    net = max(nets, key=abs)
    supply = mean_current(time, waves["supply"], FIRST_EDGE + period)
    delay = decision_delay(time, waves, found, here.vdd)
    progress(f"kickback {kick * 1e3:.3f} mV on {C_VCTRL * 1e12:.1f} pF, net {net * 1e15:+.4f} fC a cycle "
             f"over the ramps, supply {supply * 1e6:.1f} uA, slowest output {delay * 1e9:.2f} ns after ref falls")

    for key, name in names.items():
        report(name, results[key] * 1e3)
    report("trip_mv", max(abs(value) for value in results.values()) * 1e3)
    report("hysteresis_mv", max(abs(results[(tap, "up")] - results[(tap, "down")]) for tap in ("lo", "hi")) * 1e3)
    report("kickback_mv", kick * 1e3)
    report("net_charge_fc", net * 1e15)
    report("supply_ua", supply * 1e6)
    report("decision_ns", delay * 1e9)
    report("cpu_s", cpu)
    return 0


def mean_current(time, current, start):
    """Mean of a current over time from start to the end of the run.

    The simulator crowds its points at the clock edges, where the latches draw their spikes, so a
    plain mean of the samples reads high.
    """
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < time[-1]:
        raise measure.MeasureError(f"mean current: {start * 1e9:.2f} ns is outside the run")
    return measure.average_power(time, current, 1.0, start, time[-1])


def decision_delay(time, waves, found, vdd):
    """Slowest time from a falling clock edge to an output edge that follows it within half a cycle."""
    slowest = 0.0
    half = 0.5 / fixtures.F_REF
    for name in ("lo", "hi"):
        for edge_kind in ("rise", "fall"):
            for change in measure.crossings(time, waves[name], vdd / 2, edge_kind):
                before = found["edge"][found["edge"] <= change]
                if before.size and change - before[-1] < half:
                    slowest = max(slowest, change - before[-1])
    return slowest


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, measure.MeasureError) as error:
        print(f"vwin bench failed: {error}", file=sys.stderr)
        sys.exit(1)
