# Waveform measurements

import numpy as np


class MeasureError(ValueError):
    pass


def _check(time, value, name="signal"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"{name}: time and value differ in shape")
    if time.size < 3:
        raise MeasureError(f"{name}: fewer than 3 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{name}: not a number in the data")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time does not increase")
    return time, value


def crossings(time, value, level=0.0, edge="rise"):
    """Interpolated times where value crosses level, rising or falling."""
    time, value = _check(time, value)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def transition_times(time, value, low, high, edge="rise"):
    """Time from low to high on each rising edge (high to low on a falling one), for 20 to 80 %."""
    if not low < high:
        raise MeasureError("transition: low must lie below high")
    if edge == "rise":
        starts, ends = crossings(time, value, low, "rise"), crossings(time, value, high, "rise")
    elif edge == "fall":
        starts, ends = crossings(time, value, high, "fall"), crossings(time, value, low, "fall")
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    times = []
    for index, start in enumerate(starts):
        following = ends[ends > start]
        limit = starts[index + 1] if index + 1 < starts.size else np.inf
        if following.size and following[0] < limit:
            times.append(following[0] - start)
    if not times:
        raise MeasureError("transition: no whole edge")
    return np.asarray(times)


def edge_delays(edges, later):
    """Delay from each edge to the first of the later crossings after it, before the next edge."""
    edges = np.asarray(edges, dtype=float)
    later = np.asarray(later, dtype=float)
    if edges.size == 0 or not np.all(np.isfinite(edges)) or not np.all(np.isfinite(later)):
        raise MeasureError("delay: no edges, or not a number in them")
    delays = []
    for index, edge in enumerate(edges):
        following = later[later > edge]
        limit = edges[index + 1] if index + 1 < edges.size else np.inf
        if following.size == 0 or following[0] >= limit:
            raise MeasureError(f"delay: nothing follows the edge at {edge * 1e9:.3f} ns")
        delays.append(following[0] - edge)
    return np.asarray(delays)


def _last(edges, count, name):
    if edges.size < count + 1:
        raise MeasureError(f"{name}: {edges.size} edges, need {count + 1}")
    return edges[-(count + 1):]


def frequency(time, value, cycles=8, level=0.0):
    """Mean frequency over the last cycles, from rising crossings."""
    edges = _last(crossings(time, value, level), cycles, "frequency")
    return cycles / (edges[-1] - edges[0])


def lead_deg(time, lead, lag, cycles=8, level=0.0):
    """Phase by which lead is ahead of lag, in degrees (0 to 360), averaged over the last cycles.

    Each rising edge of lead is paired with the next rising edge of lag.
    """
    lead_edges = crossings(time, lead, level)
    lag_edges = crossings(time, lag, level)
    lead_edges = _last(lead_edges[lead_edges < (lag_edges[-1] if lag_edges.size else -np.inf)],
                       cycles, "lead")
    period = np.diff(lead_edges)
    phases = []
    for start, length in zip(lead_edges[:-1], period):
        following = lag_edges[lag_edges >= start]
        if following.size == 0:
            raise MeasureError("lead: no lagging edge after a leading one")
        phases.append(360.0 * (following[0] - start) / length)
    phases = np.asarray(phases) % 360.0
    # unwrap around the mean so a phase near 0/360 does not average to 180
    reference = phases[-1]
    phases = reference + (phases - reference + 180.0) % 360.0 - 180.0
    return float(np.mean(phases) % 360.0)


def swing_ppd(time, value, start):
    """Peak-to-peak of a differential signal after start."""
    time, value = _check(time, value)
    window = value[time >= start]
    if window.size < 3:
        raise MeasureError("swing: window holds fewer than 3 points")
    return float(window.max() - window.min())


def overlap_pct(bands):
    """Worst overlap of adjacent bands, as a share of their step.

    bands: (f_low, f_high) of each band, in any order. The step of a pair is the distance between
    their low ends.
    """
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[0] < 2 or bands.shape[1] != 2:
        raise MeasureError("overlap: need at least two (f_low, f_high) pairs")
    if not np.all(np.isfinite(bands)):
        raise MeasureError("overlap: not a number in the bands")
    if np.any(bands[:, 1] <= bands[:, 0]):
        raise MeasureError("overlap: a band whose high end is not above its low end")
    bands = bands[np.argsort(bands[:, 0])]
    worst = np.inf
    for lower, upper in zip(bands[:-1], bands[1:]):
        step = upper[0] - lower[0]
        if step <= 0:
            raise MeasureError("overlap: two bands with the same low end")
        worst = min(worst, 100.0 * (lower[1] - upper[0]) / step)
    return float(worst)


def phase_errors(ref_edges, fb_edges):
    """fb edge less the nearest ref edge, one value a ref edge (positive: fb lags)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("phase error: no edges")
    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        errors.append(nearest - edge)
    return np.asarray(errors)


def lock_decision(errors, cycles=32, spread=10e-12, offset=50e-12):
    """Locked when the last cycles' errors stay within spread of their mean, and the mean within offset."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasureError(f"lock: {errors.size} cycles, need {cycles}")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("lock: not a number in the errors")
    last = errors[-cycles:]
    mean = float(np.mean(last))
    deviation = float(np.max(np.abs(last - mean)))
    locked = deviation <= spread and abs(mean) <= offset
    return locked, mean, deviation


def average_power(time, current, volts, start, stop):
    """Mean power drawn from a supply between start and stop; current flows out of the supply."""
    time, current = _check(time, current, "power")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("power: window outside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("power: window holds fewer than 3 points")
    charge = np.trapezoid(current[inside], time[inside])
    return float(volts * charge / (time[inside][-1] - time[inside][0]))


def cycle_counts(fast_edges, slow_edges):
    """Fast edges in each interval between successive slow edges."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if slow_edges.size < 2:
        raise MeasureError("count: fewer than two slow edges")
    return np.array([np.count_nonzero((fast_edges >= a) & (fast_edges < b))
                     for a, b in zip(slow_edges[:-1], slow_edges[1:])])


def step_response(stepped, twin, step):
    """The step run's phase errors less its twin's, and the loop's correction in each cycle.

    step is the delay added to the reference (positive: later), so the error fb less ref first
    jumps by -step. The twin starts from the same preset without the step, so a preset slightly off
    frequency drifts out of the difference. The correction is the part of the step that the loop has
    removed, positive when the loop moves the right way.
    """
    stepped = np.asarray(stepped, dtype=float)
    twin = np.asarray(twin, dtype=float)
    if stepped.shape != twin.shape or stepped.size == 0:
        raise MeasureError("step: the two runs differ in cycles")
    if step == 0:
        raise MeasureError("step: a zero step has no response")
    difference = stepped - twin
    correction = np.sign(step) * (difference + step)
    return difference, correction


def ten_cycle_checks(counts, correction, vctrl_difference, step, divide=32):
    """The ten-cycle run counts divide VCO cycles in every fb cycle, and corrects the right way.

    A delayed reference (positive step) must pull vctrl down against the twin run.
    """
    counts = np.asarray(counts)
    correction = np.asarray(correction, dtype=float)
    if counts.size == 0 or correction.size == 0:
        raise MeasureError("ten-cycle: no cycles")
    if not np.isfinite(vctrl_difference) or step == 0:
        raise MeasureError("ten-cycle: no vctrl difference or no step")
    count_ok = bool(np.all(counts == divide))
    sign_ok = bool(correction[-1] > 0 and np.sign(vctrl_difference) == -np.sign(step))
    return count_ok, sign_ok


def fm_spur_dbc(time, control, gain, frequency, cycles=64):
    """Sideband of a control voltage ripple at frequency, through an oscillator gain in Hz/V.

    Narrowband FM: the sideband is beta / 2 below the carrier, with beta = gain * ripple / frequency.
    The last cycles are used, with the mean and any slope removed. The ripple is integrated on the
    simulator's own points, because the pump's reset pulse is far shorter than a resampling grid.
    """
    time, control = _check(time, control, "spur")
    period = 1 / frequency
    start = time[-1] - cycles * period
    if start < time[0]:
        raise MeasureError(f"spur: the run is shorter than {cycles} cycles")
    inside = time > start
    grid = np.concatenate([[start], time[inside]])
    ripple = np.concatenate([[np.interp(start, time, control)], control[inside]])

    # remove mean and slope, weighting each point by the time it stands for
    weights = np.zeros_like(grid)
    weights[:-1] += np.diff(grid) / 2
    weights[1:] += np.diff(grid) / 2
    ripple = ripple - np.polyval(np.polyfit(grid, ripple, 1, w=np.sqrt(weights)), grid)

    phasor = np.trapezoid(ripple * np.exp(-2j * np.pi * frequency * grid), grid)
    amplitude = 2 * abs(phasor) / (grid[-1] - grid[0])
    beta = abs(gain) * amplitude / frequency
    return float(20 * np.log10(max(beta / 2, 1e-15))), float(amplitude)


def step_agree_pct(transistor, model, step, cycles=4):
    """Largest per-cycle gap between two step responses, as a share of the transistors' correction.

    transistor and model are the stepped run less its twin, one value a reference cycle from the
    first stepped cycle on, in seconds. Over the last cycles each gap is divided by the transistors'
    correction in that cycle (step less error), and the largest share is returned in percent.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape:
        raise MeasureError("step agreement: the two responses differ in cycles")
    if transistor.size < cycles or cycles < 1:
        raise MeasureError(f"step agreement: {transistor.size} cycles, need {cycles}")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasureError("step agreement: not a number in the responses")
    if step == 0 or not np.isfinite(step):
        raise MeasureError("step agreement: no step")
    correction = np.sign(step) * (transistor[-cycles:] + step)
    if np.any(correction <= 0):
        raise MeasureError("step agreement: the transistors do not correct the step")
    gap = np.abs(transistor[-cycles:] - model[-cycles:])
    return float(100 * np.max(gap / correction))


def stepped_cycles(stepped, twin, step):
    """The stepped run less its twin, from the first cycle that carries the step."""
    stepped = np.asarray(stepped, dtype=float)
    twin = np.asarray(twin, dtype=float)
    cycles = min(stepped.size, twin.size)
    if cycles == 0 or step == 0:
        raise MeasureError("stepped cycles: no cycles or no step")
    difference = stepped[:cycles] - twin[:cycles]
    carrying = np.nonzero(np.sign(step) * difference < -abs(step) / 2)[0]
    if carrying.size == 0:
        raise MeasureError("stepped cycles: no cycle carries the step")
    return difference[carrying[0]:]


def settle_agree_pct(transistor, model):
    """rms of the model's phase error less the transistors' over a settling run, as a share of the
    transistors' own rms error.

    Both records hold fb less ref at every reference edge of the same run, in seconds, from the
    first edge on. The transistors' record is the reference, so the order of the two matters.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape:
        raise MeasureError("settle agreement: the two records differ in cycles")
    if transistor.size < 2:
        raise MeasureError(f"settle agreement: {transistor.size} cycles, need 2")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasureError("settle agreement: not a number in the records")
    scale = np.sqrt(np.mean(transistor ** 2))
    if scale == 0:
        raise MeasureError("settle agreement: the transistors' record holds no error")
    return float(100 * np.sqrt(np.mean((model - transistor) ** 2)) / scale)
