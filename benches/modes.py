#!/usr/bin/env python3
# Enable and mode-change bench

import os
import sys

import numpy as np

import fixtures
import measure
import simulate
from simulate import progress, report

# The loop bench's lock band and lock point on the extracted core, keyed by the corner's name and its
# temperature in C, because a row can run a corner at another temperature. ss at -40 C comes from the
# loop bench's band estimate and fit at that temperature (doc/bias.md). They are fixed here so that
# the bench needs no fit runs: the counts and dips do not hang on the exact lock point, and the mode
# shift moves little over a few mV of vctrl.
LOCK_POINT = {("tt", 27): (6, 0.5808), ("ss", 105): (3, 0.4624), ("ff", -40): (9, 0.6572),
              ("ss", -40): (3, 0.4316)}
# The band each corner switches to while the core runs, as an override or a band step does: 6 to 9
# turns every bank bit over at once (an override), 3 to 4 three bits (a step to a slower band), and
# 9 to 8 steps down by one bit. Another corner steps one band slower, or faster from band 15.
BAND_CHANGE = {("tt", 27): 9, ("ss", 105): 4, ("ff", -40): 8}
BAND_BITS = ("b0", "b1", "b2", "b3")

# Controller steps, in the sequencer's order and compressed in time. The bias starts settled at its
# operating point with the core off. full_en and half_en follow core_en and mode through gates, so
# they change on the same clock edge as core_en or mode.
START = 1e-9
SEQUENCE = [
    (START, {"core_en": 1, "full_en": 1}, "core_en in full mode"),
    (11e-9, {"seq_en": 1}, "sequence check"),
    (13e-9, {"seq_en": 0}, "check done"),
    (15e-9, "band", "band change"),
    (21e-9, {"full_en": 0, "half_en": 1}, "full to half"),
    (28e-9, {"full_en": 1, "half_en": 0}, "half to full"),
]
# The controller reads the flop only in its check. The bench reads it again after each change, so
# that the sequence is shown to hold through the change.
READS = [
    (18e-9, {"seq_en": 1}, "read after the band change"),
    (20e-9, {"seq_en": 0}, "read done"),
    (25e-9, {"seq_en": 1}, "read after full to half"),
    (27e-9, {"seq_en": 0}, "read done"),
    (32e-9, {"seq_en": 1}, "read after half to full"),
    (34e-9, {"seq_en": 0}, "read done"),
]
# The run ends one fb cycle of the slowest band (5.9 ns) and some margin after the last read, so that
# an fb edge follows every step at any phase of fb.
STOP = 40.5e-9
CONTROLS = ("core_en", "full_en", "half_en", "seq_en")
MODE_CHANGES = ("full to half", "half to full")
CHANGES = ("band change",) + MODE_CHANGES
# The start kick and the divider tips wait for the tails. Behind the enable buffers the supply current
# reaches 90 % of its step 0.92 ns after the controller's edge at ss.
KICK_AFTER = 1.2e-9
# The count starts with the fb cycle open at this time after core_en. fb's first edge comes at most
# one fb cycle after the level converter's first edge, up to 7.5 ns after core_en at tt, ss, ff and
# ss at -40 C with the enable buffers, so an edge has always come before the count starts.
COUNT_AFTER = 9.5e-9
# Time constant of the level converter's tail after its enable (0.14 ns at ss, 1.14 V, -40 C,
# doc/cml.md). The bench runs full mode for at least five of them before its first change.
CONVERTER_TAU = 0.14e-9
# windows for the settled tank amplitude and frequency, ending at a mode change
SETTLED_WINDOW = 3e-9
FREQUENCY_CYCLES = 16
# the half-rate row's swing, for the time the outputs take to appear
HALF_SWING = 0.4
# window of a control change's own step on vbn
STEP_BEFORE = 0.5e-9
STEP_AFTER = 3e-9
ENABLE_EDGE = 100e-12
ENABLE_OHMS = 100
# The flow puts an sg13g2_buf_1 on every controller output, so one drives each enable buffer. Its
# 20 to 80 % output transition at 1 fF, over 0.6, gives a linear rise and fall, and the slope of the
# transition from 1 to 23.4 fF, over ln 4 and averaged over rise and fall, a series resistance. Both
# are read at an input transition of 0.0966 ns from the kit's Liberty: sg13g2_stdcell_typ_1p20V_25C
# for tt, slow_1p08V_125C for ss (weaker than at 1.14 V) and fast_1p32V_m40C for ff. The band bits
# and seq_en keep the 100 ohm source.
CONTROLLER_DRIVE = {"tt": (2.40e3, 30e-12, 29e-12), "ss": (3.88e3, 43e-12, 41e-12),
                    "ff": (1.55e3, 23e-12, 22e-12)}
ENABLES = ("core_en", "full_en", "half_en")
SWITCH_GATES = {"core_en": "xclock.core_sw", "full_en": "xclock.full_sw", "half_en": "xclock.half_sw"}
# 40 steps a VCO cycle at reltol 1e-3 read every figure of a run at 100 steps and reltol 1e-4 within
# 0.1 % and the mode shift within 0.07 MHz, for 17 % fewer points than 50 steps (doc/bias.md). The
# frequencies themselves read about 9 MHz low, alike in both modes.
STEPS_PER_CYCLE = 40
# KLU takes about 12 % off this deck with the same points. Truncation, not the step limit, set the
# points at the default trtol: trtol 20 leaves the counts and reads alone on 13 % fewer points.
# Direct Newton and both gmin steppings fail before source stepping finds the operating point, so
# the deck goes straight to it (doc/bias.md).
OPTIONS = "klu reltol=1e-3 trtol=20 gminsteps=0 noopiter"


class ModesError(measure.MeasureError):
    pass


# Deck

def lock_point(name, temp):
    """The lock band, the held vctrl and the band to change to, at a corner and temperature."""
    key = (name, int(round(temp)))
    if key not in LOCK_POINT:
        raise simulate.SimulationError(f"no lock point for corner {name} at {temp:g} C")
    band, vctrl = LOCK_POINT[key]
    return band, vctrl, BAND_CHANGE.get(key, band + 1 if band < 15 else band - 1)


def schedule(band=None, new_band=None):
    """Every control change in time order, with its name; the band change sets every bank bit."""
    steps = []
    for at, changes, name in SEQUENCE + READS:
        if changes == "band":
            if band is None or new_band is None:
                changes = {}
            else:
                before, after = fixtures.band_bits(band), fixtures.band_bits(new_band)
                changes = {bit: after[bit] for bit in BAND_BITS if after[bit] != before[bit]}
        steps.append((at, changes, name))
    steps = sorted(steps, key=lambda step: step[0])
    times = [step[0] for step in steps]
    if len(set(times)) != len(times):
        raise ModesError("two control steps at the same time")
    if times[1] <= START + max(COUNT_AFTER, 5 * CONVERTER_TAU):
        raise ModesError(f"{steps[1][2]} at {times[1] * 1e9:.2f} ns comes before the count starts or within "
                         f"five of the level converter's time constants of core_en")
    return steps


def control_sources(here, steps, names=CONTROLS, edge=ENABLE_EDGE, ohms=ENABLE_OHMS, initial=None,
                    fall_edge=None):
    """Each control as a CMOS level through a driver's resistance, with real edges, low at first
    unless initial gives its level. A falling edge takes fall_edge where it is given."""
    initial = initial or {}
    fall_edge = edge if fall_edge is None else fall_edge
    lines = []
    for name in names:
        level = int(initial.get(name, 0))
        points = [(0.0, level * here.vdd)]
        for time, changes, _ in steps:
            if name not in changes or changes[name] == level:
                continue
            ramp = edge if changes[name] > level else fall_edge
            points += [(time - ramp / 2, level * here.vdd), (time + ramp / 2, changes[name] * here.vdd)]
            level = changes[name]
        text = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
        lines += [f"vdrive_{name} {name}_drive 0 pwl({text})", f"rdrive_{name} {name}_drive {name} {ohms}"]
    return "\n".join(lines)


def controller_drive(here):
    """Series resistance, rise and fall of the controller's output cell, by the corner's process."""
    process = os.environ.get("SIGNOFF_PROCESS") or here.name
    if process not in CONTROLLER_DRIVE:
        raise ModesError(f"no controller drive for process {process}")
    return CONTROLLER_DRIVE[process]


def tip(node_p, node_n, at, name, charge=5e-15, length=0.2e-9):
    """A small differential charge into a latch pair at a time, because a symmetric divider enabled
    with a running clock can stay balanced in a transient."""
    current = charge / length
    shape = f"pwl(0 0 {at:.6e} 0 {at + length / 4:.6e} {current:.4g} {at + length:.6e} {current:.4g} " \
            f"{at + 1.25 * length:.6e} 0)"
    return f"itip_{name} {node_n} {node_p} {shape}"


def modes_deck(here, band, vctrl, new_band, stop=STOP):
    steps = schedule(band, new_band)
    tank = ("xclock.ti_p", "xclock.ti_n"), ("xclock.tq_p", "xclock.tq_n")
    half_start = next(time for time, _, name in steps if name == "full to half")
    ohms, rise, fall = controller_drive(here)
    others = tuple(name for name in CONTROLS if name not in ENABLES) + BAND_BITS
    body = "\n".join([
        fixtures.supplies(here),
        fixtures.levels(here, cp_en=0, hold=0, up=0, dn=0, upb=1, dnb=1),
        "* enables from the controller's output cells, into the enable buffers",
        control_sources(here, steps, names=ENABLES, edge=rise, fall_edge=fall, ohms=ohms),
        control_sources(here, steps, names=others, initial=fixtures.band_bits(band)),
        f"vfix vctrl 0 {vctrl}",
        fixtures.clock_generator(),
        "* idle pump and its filter, on vbn and vbp as in the top",
        "xcp up upb dn dnb vctrl cp_en hold vhold vbn vbp vdd vss cp",
        "xlf vctrl vss lf",
        "* estimated wire loads, as in the top netlist",
        "cw_vctrl vctrl vss 20f",
        "cw_vbn vbn vss 30f",
        "* start the core with Q ahead of I once its tails are up",
        fixtures.kick(*tank, fixtures.F_TARGET, lead="q", start=START + KICK_AFTER),
        "* tip the dividers as they are enabled",
        tip("xclock.d1_ip", "xclock.d1_in", START + KICK_AFTER, "d1"),
        tip("xclock.d2_ip", "xclock.d2_in", START + KICK_AFTER, "d2"),
        tip("xclock.d3_ip", "xclock.d3_in", half_start + KICK_AFTER, "d3"),
    ])
    vectors = {"tank_i": "v(xclock.ti_p)-v(xclock.ti_n)", "tank_q": "v(xclock.tq_p)-v(xclock.tq_n)",
               "fb": "v(fb)", "seq": "v(seq)", "vbn": "v(vbn)", "vbp": "v(vbp)",
               "half_i": "v(hck_ip)-v(hck_in)"}
    vectors.update({f"{name}_gate": f"v({node})" for name, node in SWITCH_GATES.items()})
    vectors.update({f"{name}_input": f"v({name})" for name in ENABLES})
    step = 1 / (fixtures.F_TARGET * STEPS_PER_CYCLE)
    return simulate.deck(here, f"enables, band and mode changes, band {band} to {new_band}, vctrl {vctrl} V",
                         body, vectors,
                         stop, step, options=OPTIONS)


# Measurements

def _window(time, value, start, stop, name):
    time, value = measure._check(time, value, name)
    if not start < stop:
        raise ModesError(f"{name}: empty window")
    if start < time[0] or stop > time[-1]:
        raise ModesError(f"{name}: window {start * 1e9:.2f} to {stop * 1e9:.2f} ns outside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ModesError(f"{name}: fewer than 3 points in the window")
    return time[inside], value[inside]


def settled_level(time, value, start, stop, name="vbn"):
    """Mean of a bias from start to stop, which must be positive."""
    _, inside = _window(time, value, start, stop, name)
    level = float(np.mean(inside))
    if level <= 0:
        raise ModesError(f"{name}: settled level {level:.4g} V is not positive")
    return level


def excursion(time, value, settled, start, stop, name="vbn"):
    """The deepest fall below the settled level and the highest rise above it, from start to stop.

    Both are in volts, and one that does not happen reads zero or less.
    """
    _, inside = _window(time, value, start, stop, name)
    return settled - float(inside.min()), float(inside.max()) - settled


def enable_edge(time, value, start, stop, vdd, rising):
    """10 to 90 % of the supply on the one edge of an enable between start and stop, in seconds."""
    time, value = _window(time, value, start, stop, "edge")
    direction = "rise" if rising else "fall"
    try:
        edges = measure.transition_times(time, value, 0.1 * vdd, 0.9 * vdd, direction)
    except measure.MeasureError as error:
        raise ModesError(f"edge: no whole {direction} from {start * 1e9:.2f} to {stop * 1e9:.2f} ns "
                         f"({error})") from None
    if edges.size != 1:
        raise ModesError(f"edge: {edges.size} {direction}s from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return float(edges[0])


def enable_changes(steps, name):
    """(time, rising, next step's time) for every change of an enable, from a low start."""
    level, found = 0, []
    times = [at for at, _, _ in steps]
    for index, (at, changes, _) in enumerate(steps):
        if name in changes and changes[name] != level:
            following = times[index + 1] if index + 1 < len(times) else None
            found.append((at, changes[name] > level, following))
            level = changes[name]
    return found


def peaks(time, value):
    """Peak of |value| in each half cycle between zero crossings, with the time of the peak."""
    time, value = measure._check(time, value, "peaks")
    sign = value > 0
    edges = np.nonzero(sign[1:] != sign[:-1])[0] + 1
    if edges.size < 3:
        raise ModesError("peaks: fewer than two whole half cycles")
    found = []
    for first, last in zip(edges[:-1], edges[1:]):
        index = first + int(np.argmax(np.abs(value[first:last])))
        found.append((time[index], abs(value[index])))
    return np.asarray(found)


def smallest_amplitude_pct(time, value, change, stop, settled=SETTLED_WINDOW):
    """The smallest half-cycle peak after a change, as a share of the mean peak before it."""
    before = peaks(*_window(time, value, change - settled, change, "amplitude"))
    after = peaks(*_window(time, value, change, stop, "amplitude"))
    level = float(np.mean(before[:, 1]))
    if level <= 0:
        raise ModesError("amplitude: no settled swing before the change")
    return 100.0 * float(after[:, 1].min()) / level


def first_swing(time, value, start, level):
    """The first time after start at which |value| reaches level."""
    time, value = measure._check(time, value, "swing")
    found = np.nonzero((time >= start) & (np.abs(value) >= level))[0]
    if found.size == 0:
        raise ModesError(f"swing: never reaches {level:.3g} V after {start * 1e9:.2f} ns")
    return float(time[found[0]])


def read_bit(time, value, at, vdd):
    """A CMOS output read at a time: 1 above half the supply, 0 below it."""
    time, value = measure._check(time, value, "read")
    if not time[0] <= at <= time[-1]:
        raise ModesError(f"read: {at * 1e9:.2f} ns is outside the run")
    level = float(np.interp(at, time, value))
    if not -0.1 * vdd <= level <= 1.1 * vdd:
        raise ModesError(f"read: {level:.3f} V is no CMOS level on {vdd} V")
    return int(level > vdd / 2)


def centred_edges(fast, slow):
    """The fast edges moved by one fixed time so that the slow edges fall, on average, midway between them.

    Counted against these, a slow edge that drifts against the fast clock (a divider delay that settles
    or follows the bias) moves a count only when it has drifted by half a fast cycle, where a divider
    that drops or adds a cycle moves it by a whole one.
    """
    fast = np.asarray(fast, dtype=float)
    slow = np.asarray(slow, dtype=float)
    if fast.size < 3 or np.any(np.diff(fast) <= 0):
        raise ModesError("count: fewer than three fast edges, or edges out of order")
    inside = slow[(slow > fast[0]) & (slow < fast[-1])]
    if inside.size == 0:
        raise ModesError("count: no slow edge among the fast ones")
    index = np.searchsorted(fast, inside, side="right") - 1
    phase = (inside - fast[index]) / (fast[index + 1] - fast[index])
    mean = (np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)) % 1.0
    return fast + (mean - 0.5) * float(np.median(np.diff(fast)))


def edge_counts(vco, fb, start, stop):
    """VCO cycles in each fb cycle from the one open at start to stop, and the span they cover.

    vco and fb are rising edge times. The cycle open at start begins at the last fb edge before it.
    Where fb has no edge before start, the stretch from start to its first edge is counted if it
    already holds more than a whole fb cycle, and so is the stretch from the last edge to stop, so
    that an fb that starts late or stops reads as a long cycle. An fb with fewer than two edges from
    start on reads as one cycle from start to stop. The span runs from the first counted edge, or
    start, to the last counted edge, or stop.
    """
    vco = np.asarray(vco, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if not (np.all(np.isfinite(vco)) and np.all(np.isfinite(fb))):
        raise ModesError("count: not a number in the edges")
    if not start < stop:
        raise ModesError("count: the count starts after it stops")
    fb = fb[fb <= stop]
    earlier = fb[fb <= start]
    edges = fb[fb > start]
    if earlier.size:
        edges = np.concatenate([earlier[-1:], edges])
    if edges.size < 2:
        return edges, np.array([np.count_nonzero((vco >= start) & (vco < stop))]), (start, stop)
    vco = centred_edges(vco, edges)
    counts = list(measure.cycle_counts(vco, edges))
    divide = np.median(counts)
    first, last = edges[0], edges[-1]
    stretches = [(start, edges[0])] if earlier.size == 0 else []
    for begin, end in stretches + [(edges[-1], stop)]:
        partial = int(np.count_nonzero((vco >= begin) & (vco < end)))
        if partial > divide:
            counts.append(partial)
            first, last = min(first, begin), max(last, end)
    return edges, np.asarray(counts), (float(first), float(last))


def fb_counts(time, tank, fb, start, vdd):
    """edge_counts on the tank's rising zero crossings and fb's rising crossings of half the supply."""
    time, _ = measure._check(time, tank, "tank")
    vco = measure.crossings(time, tank, 0.0)
    edges = measure.crossings(time, fb, vdd / 2)
    return edge_counts(vco, edges, start, time[-1])


def check_counted(changes, span):
    """Fail unless every (time, name) change lies strictly inside the counted span."""
    first, last = span
    outside = [(at, name) for at, name in changes if not first < at < last]
    if outside:
        listed = ", ".join(f"{name} at {at * 1e9:.2f} ns" for at, name in outside)
        raise ModesError(f"outside the counted fb cycles ({first * 1e9:.2f} to {last * 1e9:.2f} ns): "
                         f"{listed}; move the schedule or the count's start")


def count_range(counts):
    counts = np.asarray(counts)
    if counts.size == 0:
        raise ModesError("count: no fb cycles")
    return int(counts.min()), int(counts.max())


def worst(entries, column):
    """The entry with the largest value in a column, from (name, ...) entries."""
    if not entries:
        raise ModesError("worst: no entries")
    return max(entries, key=lambda entry: entry[column])


def worst_amplitude(amplitudes):
    """The smallest of (name, pct) entries."""
    if not amplitudes:
        raise ModesError("amplitude: no changes")
    return min(amplitudes, key=lambda entry: entry[1])


def mode_shift(full_before, half, full_after):
    """Half-mode frequency less the mean of the full-mode ones on either side, which cancels a
    slow drift of the core over the run."""
    values = np.array([full_before, half, full_after], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ModesError("shift: a frequency is missing")
    return half - (full_before + full_after) / 2


def frequency_before(time, value, at, cycles=FREQUENCY_CYCLES):
    keep = time <= at
    return measure.frequency(time[keep], value[keep], cycles=cycles)


def main():
    here = simulate.corner()
    band, vctrl, new_band = lock_point(here.name, here.temp)
    progress(f"modes bench at {here.name}, {here.temp:g} C: band {band}, then {new_band}, vctrl held at {vctrl} V")
    waves, cpu = simulate.run(here, "modes", modes_deck(here, band, vctrl, new_band))
    time = waves["time"]
    steps = schedule(band, new_band)

    # fb cycles from the one open when the count starts, every change inside them
    edges, counts, span = fb_counts(time, waves["tank_i"], waves["fb"], START + COUNT_AFTER, here.vdd)
    progress(f"fb cycles counted from {span[0] * 1e9:.2f} to {span[1] * 1e9:.2f} ns")
    for edge, count in zip(edges[1:], counts):
        progress(f"fb cycle ending at {edge * 1e9:.2f} ns: {count} VCO cycles")
    for count in counts[max(edges.size - 1, 0):]:
        progress(f"fb missing for {count} VCO cycles at the start or the end of the count")
    lowest, highest = count_range(counts)
    check_counted([(at, name) for at, _, name in steps[1:]], span)

    # vbn and vbp against their operating point, and the step of every control change against the
    # level just before it, which leaves out the slow return from core_en's step
    settled = settled_level(time, waves["vbn"], time[0], START - ENABLE_EDGE)
    settled_vbp = settled_level(time, waves["vbp"], time[0], START - ENABLE_EDGE, "vbp")
    swings, steps_mv = [], []
    for index, (at, _, name) in enumerate(steps):
        until = steps[index + 1][0] if index + 1 < len(steps) else time[-1]
        fall, rise = excursion(time, waves["vbn"], settled, at - ENABLE_EDGE, until)
        swings.append((name, fall, rise))
        local = settled_level(time, waves["vbn"], at - ENABLE_EDGE - STEP_BEFORE, at - ENABLE_EDGE)
        local_fall, local_rise = excursion(time, waves["vbn"], local, at - ENABLE_EDGE,
                                           min(until, at + STEP_AFTER))
        vbp_fall, vbp_rise = excursion(time, waves["vbp"], settled_vbp, at - ENABLE_EDGE, until, "vbp")
        progress(f"{name} at {at * 1e9:.0f} ns: vbn steps {-local_fall * 1e3:+.1f} to {local_rise * 1e3:+.1f} mV "
                 f"from {local:.4f} V; against the operating point vbn {-fall * 1e3:+.1f} to {rise * 1e3:+.1f} mV, "
                 f"vbp {-vbp_fall * 1e3:+.1f} to {vbp_rise * 1e3:+.1f} mV")
        if index > 0:
            steps_mv.append((name, 1e3 * max(local_fall, local_rise)))
    progress(f"vbn {settled:.4f} V and vbp {settled_vbp:.4f} V at the operating point, core off")

    # each enable's edges at its switch gates, and their delay behind the controller's edge
    edges_ps = {}
    for name in ENABLES:
        edges_ps[name] = []
        for at, rising, following in enable_changes(steps, name):
            until = following if following is not None else time[-1]
            edge = enable_edge(time, waves[f"{name}_gate"], at - ENABLE_EDGE, until, here.vdd, rising)
            direction = "rise" if rising else "fall"
            inputs = measure.crossings(time, waves[f"{name}_input"], here.vdd / 2, direction)
            gates = measure.crossings(time, waves[f"{name}_gate"], here.vdd / 2, direction)
            delay = measure.edge_delays(inputs[inputs > at - ENABLE_EDGE][:1], gates)[0]
            progress(f"{name} {direction}s at {at * 1e9:.0f} ns: {edge * 1e12:.0f} ps from 10 to 90 % at its "
                     f"switch gates, {delay * 1e12:.0f} ps after its input")
            edges_ps[name].append(edge * 1e12)

    # tanks through the band and mode changes
    change_times = {name: at for at, _, name in steps}
    amplitudes = []
    for name in CHANGES:
        at = change_times[name]
        following = [later for later, _, _ in steps if later > at]
        until = following[0] if following else time[-1]
        for tank in ("tank_i", "tank_q"):
            pct = smallest_amplitude_pct(time, waves[tank], at, until)
            progress(f"{name}: {tank} falls to {pct:.1f} % of its settled amplitude")
            amplitudes.append((f"{name}, {tank}", pct))

    # half-rate outputs after full to half, reported but not judged
    try:
        appears = first_swing(time, waves["half_i"], change_times["full to half"], HALF_SWING / 2)
        progress(f"half-rate output reaches {HALF_SWING * 1e3:.0f} mVppd "
                 f"{(appears - change_times['full to half']) * 1e9:.2f} ns after full to half")
    except ModesError as error:
        progress(f"half-rate output: {error}")

    # the flop after the start and after each change
    reads = [(at, name) for at, changes, name in steps if changes.get("seq_en") == 0]
    bits = []
    for at, name in reads:
        bit = read_bit(time, waves["seq"], at - ENABLE_EDGE, here.vdd)
        progress(f"seq reads {bit} at {at * 1e9:.1f} ns ({name})")
        bits.append(bit)

    # frequency in each mode at the held vctrl, on the band the run switched to
    old_band = frequency_before(time, waves["tank_i"], change_times["band change"])
    full_before = frequency_before(time, waves["tank_i"], change_times["full to half"])
    half = frequency_before(time, waves["tank_i"], change_times["half to full"])
    full_after = frequency_before(time, waves["tank_i"], time[-1])
    lead = measure.lead_deg(time, waves["tank_i"], waves["tank_q"], cycles=FREQUENCY_CYCLES)
    progress(f"band {band} {old_band / 1e9:.5f} GHz, band {new_band} {full_before / 1e9:.5f} GHz")
    progress(f"full {full_before / 1e9:.5f} and {full_after / 1e9:.5f} GHz, half {half / 1e9:.5f} GHz, "
             f"tanks I leading Q by {lead:.2f} deg at the end")

    name, fall, _ = worst(swings, 1)
    progress(f"deepest vbn dip at {name}")
    report("vbn_dip_mv", fall * 1e3)
    report("vbn_dip_pct", 100 * fall / settled)
    name, _, rise = worst(swings, 2)
    progress(f"highest vbn rise at {name}")
    report("vbn_rise_mv", rise * 1e3)
    report("vbn_rise_pct", 100 * rise / settled)
    name, step_mv = worst(steps_mv, 1)
    progress(f"largest vbn step after the start at {name}")
    report("vbn_step_mv", step_mv)
    name, pct = worst_amplitude([entry for entry in amplitudes if entry[0].startswith("band change")])
    progress(f"smallest tank amplitude at {name}")
    report("band_tank_min_pct", pct)
    for change in MODE_CHANGES:
        name, pct = worst_amplitude([entry for entry in amplitudes if entry[0].startswith(change)])
        progress(f"smallest tank amplitude at {name}")
        report("tank_min_pct", pct)
    for name in ENABLES:
        report(f"{name}_edge_ps", max(edges_ps[name]))
    report("fb_cycles_min", lowest)
    report("fb_cycles_max", highest)
    for bit in bits:
        report("seq", bit)
    report("band_step_mhz", (full_before - old_band) / 1e6)
    report("f_full_mhz", full_before / 1e6)
    report("f_half_mhz", half / 1e6)
    report("mode_shift_mhz", mode_shift(full_before, half, full_after) / 1e6)
    report("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, measure.MeasureError) as error:
        print(f"modes bench failed: {error}", file=sys.stderr)
        sys.exit(1)
