# Impulse sensitivity of the quadrature core

from dataclasses import dataclass

import numpy as np

import fixtures
import measure as waveform
import simulate
from simulate import progress

PERIOD = 1 / fixtures.F_TARGET
STEPS_PER_CYCLE = 200
NODES = ("ti_p", "ti_n", "tq_p", "tq_n")
STATE_NODES = NODES + ("vctrl",)
# delay of each node's sensitivity behind ti_p's, in cycles (I leads Q)
DELAY = {"ti_p": 0.0, "ti_n": 0.5, "tq_p": 0.25, "tq_n": 0.75}
STATE_POINTS = 64
TANKS = {"tank_i": ("ti_p", "ti_n"), "tank_q": ("tq_p", "tq_n")}

# The tank swing is 0.46 % short of its final value 14 cycles after the start-up kick at ss, the
# slowest corner (0.18 % at tt), and 1.2 % short after 12 cycles.
START_CYCLES = 14
SWING_TOLERANCE = 0.01
# 20 kicks at this spacing held the kicked run and its twin to 80 to 100 CPU seconds each.
KICKS = 20
# After a kick the phase settles by about 0.6 a cycle, and the I/Q phase difference more slowly.
# Read plainly on the I tank alone, 5 cycles apart were 6 % rms off a reference train spaced 16
# cycles at tt. Both tanks and the extrapolation in read_shifts make 4 cycles 0.7 % rms off (2 %
# at worst).
SPACING_CYCLES = 4
# 4 fC is 0.45 % of ti_p's charge swing (about 1.27 pF, from the 1.2 nH coil, times 0.70 Vpp at tt)
# and moves the phase by 51 fs rms, against 0.01 fs of timing noise on the same time points.
CHARGE = 4e-15
PULSE_EDGE = 1e-12
PULSE_TOP = 1e-12
# A crossing closer than this to a kick's centre is moved by the pulse itself.
GUARD = 3e-12
# the last 3 cycles before a kick, from the second after the kick before it
WINDOW_CYCLES = 3
MULTIPLIER_LIMIT = 0.9
# Below this share of the shifts the windows move by timing noise alone, so they are read as they are.
SETTLED_SHARE = 1e-3
# The checks take a run of their own, the doubled kick and then 8 tq_p kicks 45 deg apart. Its 49
# cycles took 48 to 56 s at tt, against 37 more cycles in both main runs (about 74 s at 1 s a cycle).
Q_KICKS = 8


@dataclass(frozen=True)
class Kick:
    node: str
    time: float
    charge: float


@dataclass
class Sensitivity:
    frequency: float
    phase: np.ndarray
    values: np.ndarray
    state_phase: np.ndarray
    states: dict

    def at(self, node, phase):
        """Sensitivity (rad/C) of charge into node at the phase (rad) of ti_p's cycle."""
        if node not in DELAY:
            raise waveform.MeasureError(f"no sensitivity for node {node}")
        shifted = np.asarray(phase, dtype=float) - 2 * np.pi * DELAY[node]
        return np.interp(shifted, self.phase, self.values, period=2 * np.pi)

    def voltages(self, phase):
        return {node: np.interp(phase, self.state_phase, values, period=2 * np.pi)
                for node, values in self.states.items()}

    def mean(self):
        return cycle_average(self.phase, self.values)

    def rms(self):
        return float(np.sqrt(cycle_average(self.phase, self.values ** 2)))


def cycle_average(phase, values):
    """Average over one cycle of samples at sorted phases (rad), by the trapezoid rule."""
    closed_phase = np.append(phase, phase[0] + 2 * np.pi)
    closed = np.append(values, values[0])
    return float(np.trapezoid(closed, closed_phase) / (2 * np.pi))


# Kick trains

def main_train(charge=CHARGE, count=KICKS):
    """count kicks into ti_p, SPACING_CYCLES and a count-th of a cycle apart, so they step through
    one cycle."""
    steps = np.arange(count) * (SPACING_CYCLES + 1 / count) + 0.5 / count
    return [Kick("ti_p", (START_CYCLES + step) * PERIOD, charge) for step in steps]


def check_train(main, charge=CHARGE, count=Q_KICKS):
    """Twice the charge into ti_p at the main train's first kick, then count kicks into tq_p from its
    second kick on, a count-th of a cycle apart."""
    kicks = [Kick("ti_p", main[0].time, 2 * charge)]
    kicks += [Kick("tq_p", main[1].time + index * (SPACING_CYCLES + 1 / count) * PERIOD, charge)
              for index in range(count)]
    return kicks


def train_stop(kicks):
    return kicks[-1].time + (SPACING_CYCLES + 0.1) * PERIOD


def pulses(times, charges):
    """PWL text of trapezoid current pulses centred on times, each carrying its charge."""
    span = 2 * PULSE_EDGE + PULSE_TOP
    times = np.asarray(times, dtype=float)
    if np.any(np.diff(times) <= span) or times[0] <= span:
        raise simulate.SimulationError("kick pulses overlap or start before time 0")
    # add four corners for each pulse
    points = ["0 0"]
    for time, charge in zip(times, charges):
        current = charge / (PULSE_EDGE + PULSE_TOP)
        start = time - span / 2
        for at, value in ((start, 0.0), (start + PULSE_EDGE, current),
                          (start + PULSE_EDGE + PULSE_TOP, current), (start + span, 0.0)):
            points.append(f"{at:.9e} {value:.6g}")
    return " ".join(points)


def sources(kicks, times):
    """One current source for each kicked node, with a pulse at every time of every run.

    Pulses of no charge keep the breakpoints, and so the time points, the same in every run: a twin
    without them moved by 0.1 to 0.4 fs at each kick of the other run.
    """
    nodes = sorted({kick.node for kick in kicks} | {"ti_p"})
    lines = []
    for node in nodes:
        charges = [sum(kick.charge for kick in kicks if kick.node == node and kick.time == time)
                   for time in times]
        lines.append(f"ikick_{node} 0 {node} pwl({pulses(times, charges)})")
    return lines


def deck(here, title, body, kicks, times, stop, nodes):
    step = PERIOD / STEPS_PER_CYCLE
    vectors = {name: f"v({positive})-v({negative})" for name, (positive, negative) in TANKS.items()
               if positive in nodes and negative in nodes}
    vectors.update({node: f"v({node})" for node in nodes})
    text = "\n".join([body, *sources(kicks, times)])
    return simulate.deck(here, title, text, vectors, stop, step)


def core_body(here, band, vctrl):
    """The loaded core of the oscillator fits, started by a quadrature kick with I leading."""
    tank = ("ti_p", "ti_n"), ("tq_p", "tq_n")
    return "\n".join([fixtures.loaded_core(here, band, vctrl, seq_en=False),
                      fixtures.kick(*tank, fixtures.F_TARGET, lead="i")])


def run_trains(here, title, body, trains, nodes):
    """Each kicked run of trains and their unkicked twin, side by side; returns waves and CPU seconds.

    The twin runs to the latest stop and carries every train's pulses at no charge.
    """
    times = sorted({kick.time for kicks in trains.values() for kick in kicks})
    stop = max(train_stop(kicks) for kicks in trains.values())
    decks = {name: deck(here, f"{title} ({name})", body, kicks, times, train_stop(kicks), nodes)
             for name, kicks in trains.items()}
    decks["isf_twin"] = deck(here, f"{title} (unkicked twin)", body, [], times, stop, nodes)
    runs = simulate.run_all(here, decks)
    return {name: waves for name, (waves, _) in runs.items()}, sum(cpu for _, cpu in runs.values())


# Phase reading

def paired_offsets(edges, later):
    """Each rising crossing of the kicked run less the twin's of the same cycle, while both run."""
    count = min(edges.size, later.size)
    if count < 2:
        raise waveform.MeasureError(f"kicked run: {later.size} crossings against the twin's {edges.size}")
    offsets = later[:count] - edges[:count]
    if np.max(np.abs(offsets)) > np.min(np.diff(edges[:count])) / 4:
        raise waveform.MeasureError("kicked run: a crossing moved by more than a quarter cycle")
    return edges[:count], offsets


def cycle_offsets(kicked, twin):
    """The offset of each cycle, averaged over the tanks that both runs hold, and its span.

    A cycle starts at a rising crossing of the twin's I tank and ends at the Q tank's next one, a
    quarter cycle later, so the I/Q phase mode cancels in the average.
    """
    if "tank_i" not in twin or "tank_i" not in kicked:
        raise waveform.MeasureError("a run holds no I tank")
    edges = {name: paired_offsets(waveform.crossings(twin["time"], twin[name]),
                                  waveform.crossings(kicked["time"], kicked[name]))
             for name in TANKS if name in twin and name in kicked}
    starts, offsets = edges["tank_i"]
    if "tank_q" not in edges:
        return starts, starts, offsets
    # pair each I crossing with the next Q crossing
    ends, later = edges["tank_q"]
    index = np.searchsorted(ends, starts)
    keep = index < ends.size
    starts, offsets, index = starts[keep], offsets[keep], index[keep]
    if np.any(ends[index] - starts > np.diff(starts).max() / 2):
        raise waveform.MeasureError("the Q tank does not follow the I tank by a quarter cycle")
    return starts, ends[index], (offsets + later[index]) / 2


def window(cycles, after, before):
    """Offsets of the last cycles before a kick (or the end), none of them before the last kick."""
    starts, ends, offsets = cycles
    inside = (starts > after + GUARD) & (ends < before - GUARD)
    if np.count_nonzero(inside) < WINDOW_CYCLES:
        raise waveform.MeasureError(f"{np.count_nonzero(inside)} cycles between kicks at "
                                    f"{after * 1e9:.4f} and {before * 1e9:.4f} ns")
    return offsets[inside][-WINDOW_CYCLES:]


def read_shifts(cycles, times, stop, frequency, multiplier=None):
    """Phase shift (rad) of each kick, positive when it advances, and the settling multiplier.

    cycles holds the start, end and offset of each cycle. Each window's level is its last offset
    extrapolated by one geometric mode, whose multiplier a cycle is fitted over every window unless
    given. The shift is the level before the next kick less that before this one.
    """
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise waveform.MeasureError("kick times missing or out of order")
    # take a window before every kick and one at the end
    bounds = np.concatenate([[-np.inf], times, [stop]])
    windows = np.array([window(cycles, bounds[index], bounds[index + 1])
                        for index in range(bounds.size - 1)])

    # fit the settling multiplier
    early = windows[1:, -2] - windows[1:, -3]
    late = windows[1:, -1] - windows[1:, -2]
    plain = np.diff(windows[:, -1])
    if multiplier is None:
        if np.sqrt(np.mean(early ** 2)) <= SETTLED_SHARE * np.sqrt(np.mean(plain ** 2)):
            multiplier = 0.0
        else:
            multiplier = float(np.sum(early * late) / np.sum(early ** 2))
    if not abs(multiplier) < MULTIPLIER_LIMIT:
        raise waveform.MeasureError(f"the phase does not settle between kicks (multiplier {multiplier:.3f})")

    # extrapolate each window to its settled level
    levels = windows[:, -1] + multiplier / (1 - multiplier) * (windows[:, -1] - windows[:, -2])
    return -2 * np.pi * frequency * np.diff(levels), multiplier


def kick_phases(edges, times):
    """Phase (rad) of each kick after the twin's last rising crossing."""
    phases = []
    for time in times:
        index = np.searchsorted(edges, time) - 1
        if index < 0 or index + 1 >= edges.size:
            raise waveform.MeasureError(f"no twin cycle around the kick at {time * 1e9:.4f} ns")
        phases.append(2 * np.pi * (time - edges[index]) / (edges[index + 1] - edges[index]))
    return np.asarray(phases)


def swing(twin, start, stop):
    inside = (twin["time"] >= start) & (twin["time"] <= stop)
    return float(np.ptp(twin["tank_i"][inside]))


def one_cycle(twin, edges, nodes):
    """Node voltages on a uniform phase grid over the twin's last whole cycle."""
    grid = np.linspace(0, 2 * np.pi, STATE_POINTS, endpoint=False)
    times = edges[-2] + grid / (2 * np.pi) * (edges[-1] - edges[-2])
    return grid, {node: np.interp(times, twin["time"], twin[node]) for node in nodes}


def train_shifts(kicked, twin, kicks, multiplier=None):
    """Phases, shifts (rad), the settling multiplier and the twin's frequency for one kicked run."""
    cycles = cycle_offsets(kicked, twin)
    frequency = waveform.frequency(twin["time"], twin["tank_i"], cycles=16)
    times = [kick.time for kick in kicks]
    shifts, multiplier = read_shifts(cycles, times, train_stop(kicks), frequency, multiplier)
    return kick_phases(cycles[0], times), shifts, multiplier, frequency


def sensitivity(kicked, twin, kicks, nodes):
    """The sensitivity of one node from a train of equal kicks, its shifts and settling multiplier."""
    charges = {kick.charge for kick in kicks}
    if len(charges) != 1 or not charges.pop() > 0:
        raise waveform.MeasureError("a sensitivity train needs kicks of one positive charge")

    # check that the tank has settled by the first kick
    edges = waveform.crossings(twin["time"], twin["tank_i"])
    before = edges[edges < kicks[0].time - GUARD]
    if before.size < 2:
        raise waveform.MeasureError("no whole cycle before the first kick")
    first, last = swing(twin, before[-2], before[-1]), swing(twin, edges[-2], edges[-1])
    if not abs(first / last - 1) <= SWING_TOLERANCE:
        raise waveform.MeasureError(f"the tank swings {first:.4f} V at the first kick and {last:.4f} V "
                                    f"at the end")

    # read the shifts and sort them by phase
    phases, shifts, multiplier, frequency = train_shifts(kicked, twin, kicks)
    values = shifts / kicks[0].charge
    if not np.all(np.isfinite(values)):
        raise waveform.MeasureError("a kick's shift is not a number")
    order = np.argsort(phases)
    state_phase, states = one_cycle(twin, edges, nodes)
    return Sensitivity(frequency, phases[order], values[order], state_phase, states), shifts, multiplier


# Checks

def doubling_ratio(main_shifts, check_shifts):
    """Shift of the doubled kick over the main train's first shift, at the same time and phase."""
    if main_shifts[0] == 0:
        raise waveform.MeasureError("the main train's first kick moved nothing")
    return float(check_shifts[0] / main_shifts[0])


def q_agreement(result, phases, values):
    """rms of the Q kicks' sensitivity less ti_p's a quarter cycle later, over the latter's rms."""
    expected = result.at("tq_p", phases)
    scale = np.sqrt(np.mean(expected ** 2))
    if scale == 0:
        raise waveform.MeasureError("no Q sensitivity expected at the kicked phases")
    return float(np.sqrt(np.mean((values - expected) ** 2)) / scale)


# Measurement

def measure(here, band, vctrl, checks=False):
    """The sensitivity of the loaded core at a band and a fixed vctrl, the checks and CPU seconds.

    The figures are estimates: ngspice's devices are silent, and the sensitivity is read from
    charge kicks.
    """
    # run the trains and their twin
    main = main_train()
    trains = {"isf_kicked": main}
    if checks:
        trains["isf_checks"] = check_train(main)
    progress(f"isf: {len(main)} kicks of {CHARGE * 1e15:.0f} fC into ti_p, {SPACING_CYCLES} cycles "
             f"apart, band {band}, vctrl {vctrl:.4f} V" + (", with checks" if checks else ""))
    waves, cpu = run_trains(here, f"impulse sensitivity, band {band}, vctrl {vctrl:.4f} V",
                            core_body(here, band, vctrl), trains, STATE_NODES)

    # read the main train
    result, main_shifts, multiplier = sensitivity(waves["isf_kicked"], waves["isf_twin"], main,
                                                  STATE_NODES)
    progress(f"isf: {result.frequency / 1e9:.4f} GHz, settling {multiplier:.3f} a cycle, sensitivity "
             f"rms {result.rms():.4g} rad/C, mean {result.mean():.4g} rad/C (estimate)")

    # read the checks with the main train's settling
    found = {}
    if checks:
        phases, shifts, _, _ = train_shifts(waves["isf_checks"], waves["isf_twin"], trains["isf_checks"],
                                            multiplier)
        found["doubling_ratio"] = doubling_ratio(main_shifts, shifts)
        found["q_agreement"] = q_agreement(result, phases[1:], shifts[1:] / CHARGE)
        progress(f"isf: twice the charge moves the phase {found['doubling_ratio']:.3f} times as far, "
                 f"tq_p kicks differ from ti_p's a quarter cycle later by "
                 f"{100 * found['q_agreement']:.1f} % rms")
    progress(f"isf: {cpu:.0f} s of CPU")
    return result, found, cpu
