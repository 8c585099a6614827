# Linear loop model

from dataclasses import dataclass

import numpy as np

HALF_POWER = 1 / np.sqrt(2)
LIMIT_LOW = 2.0e6
LIMIT_HIGH = 4.5e6


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    """Charge-pump loop: pump current (A), oscillator gain (Hz/V), divide ratio and filter."""

    icp: float
    kvco: float
    n_div: float
    r: float
    c1: float
    c2: float

    def __post_init__(self):
        for name in ("icp", "kvco", "n_div", "r", "c1", "c2"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise LoopError(f"{name} is not a number: {value!r}")
            if not np.isfinite(value) or value < 0:
                raise LoopError(f"{name} must be finite and not negative, got {value!r}")
        for name in ("icp", "kvco", "n_div", "r", "c1"):
            if getattr(self, name) == 0:
                raise LoopError(f"{name} must be above zero")

    def scaled(self, **factors):
        values = {name: getattr(self, name) for name in ("icp", "kvco", "n_div", "r", "c1", "c2")}
        for name, factor in factors.items():
            values[name] *= factor
        return Loop(**values)


def impedance(loop, s):
    """Filter impedance seen by the pump: R in series with C1, all across C2."""
    return (1 + s * loop.r * loop.c1) / (s * (loop.c1 + loop.c2 + s * loop.r * loop.c1 * loop.c2))


def open_loop(loop, frequency):
    """Loop gain from reference phase round to feedback phase.

    The detector gives icp / (2 pi) amperes a radian and the oscillator 2 pi kvco radians a second a
    volt, so the two factors of 2 pi cancel.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return loop.icp * impedance(loop, s) * loop.kvco / (s * loop.n_div)


def closed_loop(loop, frequency):
    """Jitter transfer phi_out / (N phi_ref)."""
    gain = open_loop(loop, frequency)
    return gain / (1 + gain)


def _grid(loop):
    natural = np.sqrt(loop.icp * loop.kvco / (loop.n_div * (loop.c1 + loop.c2))) / (2 * np.pi)
    return np.logspace(np.log10(natural) - 3, np.log10(natural) + 3, 3001)


def bandwidth(loop):
    """Closed-loop -3 dB frequency (Hz), the highest frequency where |H| falls through 1 / sqrt(2)."""
    grid = _grid(loop)
    magnitude = np.abs(closed_loop(loop, grid))
    above = np.nonzero(magnitude >= HALF_POWER)[0]
    if above.size == 0 or above[-1] == grid.size - 1:
        raise LoopError("the closed loop has no -3 dB point inside the grid")

    # refine by bisection on log frequency
    low, high = np.log(grid[above[-1]]), np.log(grid[above[-1] + 1])
    for _ in range(60):
        middle = (low + high) / 2
        if abs(closed_loop(loop, np.exp(middle))) >= HALF_POWER:
            low = middle
        else:
            high = middle
    return float(np.exp((low + high) / 2))


def peaking_db(loop):
    """Largest jitter transfer above 0 dB; 0 when the loop does not peak."""
    grid = _grid(loop)
    magnitude = np.abs(closed_loop(loop, grid))
    index = int(np.argmax(magnitude))
    lower, upper = grid[max(index - 1, 0)], grid[min(index + 1, grid.size - 1)]
    fine = np.geomspace(lower, upper, 2001)
    peak = float(np.max(np.abs(closed_loop(loop, fine))))
    return max(0.0, 20 * np.log10(peak))


def phase_step(loop, step, times):
    """Phase error (fb less ref, s) after the reference is delayed by step at time 0.

    Continuous-time response, which stands for the sampled loop while the bandwidth is far below
    the reference. The error opens at -step and closes to zero.
    """
    times = np.asarray(times, dtype=float)
    gain = loop.icp * loop.kvco / (loop.n_div * (loop.c1 + loop.c2))
    zero = loop.r * loop.c1
    pole = loop.r * loop.c1 * loop.c2 / (loop.c1 + loop.c2)

    # E(s) / (-step) = s (1 + s pole) / (pole s^3 + s^2 + gain zero s + gain)
    numerator = np.array([pole, 1.0, 0.0])
    denominator = np.array([pole, 1.0, gain * zero, gain]) if pole > 0 else np.array([1.0, gain * zero, gain])
    roots = np.roots(denominator)
    if np.unique(np.round(roots, 6)).size < roots.size:
        raise LoopError("repeated closed-loop poles")
    derivative = np.polyder(denominator)
    response = np.zeros_like(times, dtype=complex)
    for root in roots:
        residue = np.polyval(numerator, root) / np.polyval(derivative, root)
        response += residue * np.exp(root * times)
    return -step * response.real


def judged_bandwidth(ends, low=LIMIT_LOW, high=LIMIT_HIGH):
    """The bandwidth that both rows judge, from (kvco, bandwidth) at the lowest and highest KVCO.

    The lowest KVCO is held to the low limit and the highest to the high one. The end with the
    smaller signed margin is returned with that margin, so a miss at either end shows.
    """
    ends = [(float(kvco), float(value)) for kvco, value in ends]
    if len(ends) != 2:
        raise LoopError(f"need the two KVCO ends, got {len(ends)}")
    if not all(np.isfinite(number) and number > 0 for pair in ends for number in pair):
        raise LoopError(f"bandwidth ends must be finite and positive: {ends}")
    (_, at_low), (_, at_high) = sorted(ends)
    margins = [(at_low - low, at_low), (high - at_high, at_high)]
    margin, value = min(margins)
    return value, margin
