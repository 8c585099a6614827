# Oscillator and divider fits shared by the loop benches

import numpy as np

import fixtures
import measure
import simulate
from simulate import progress

FIT_VCTRL = (0.40, 0.60, 0.80)
# The quadratic through the three wide runs read the gain at the ff lock point 12 % low, against runs
# 25 mV either side, so the gain and the lock point come from two such runs. The wide runs then only
# find the region, and the core alone does that in full mode: at ff, band 9, the close runs then put
# the lock point at 0.6142 against 0.6143 V and the gain at 366 against 365 MHz/V, for 73 instead of
# 214 CPU seconds of wide runs.
CLOSE_VCTRL = 0.025
# A first guess of the gain places the pfdcp bench's first pair of close runs. Its band runs and
# close runs take 50 steps a cycle, and each reading is corrected for the trapezoidal rule's period
# error, which brings them within 0.5 MHz of 100-step runs so corrected (doc/pump.md).
GUESS_GAIN = 300e6
LOCK_FIT_STEPS_PER_CYCLE = 50
WINDOW = (0.35, 0.85)
FB_EDGE_GAIN = 20
FB_SOURCE_OHMS = 200
FIT_STOP = 6e-9
# The anchor run's two reference edges come at 2 ns and one period later, so the run stops at 8 ns
# instead of 11 ns. The anchor and the reference's delay read the same to 0.002 ps (doc/loop.md).
ANCHOR_STOP = 8e-9
ANCHOR_AFTER = 4e-9
ANCHOR_REFERENCE = 2e-9
# At reltol 1e-4 truncation control takes about 125 points a cycle. reltol 1e-3 with 100 steps a
# cycle reads the same frequency to 0.6 MHz and the anchor edge to 0.2 ps at a third less CPU.
FIT_STEPS_PER_CYCLE = 100
FIT_OPTIONS = "reltol=1e-3"
# The core with its tank buffers alone, for a bench that needs the gain but no fb edge: at tt, band 7,
# it read 1.5 to 2.1 MHz above the whole clock generator at 0.40, 0.60 and 0.80 V, and the gain
# over the window within 0.5 %, in about a third of the CPU.
ALONE_STOP = 4.5e-9


def enables(band, half):
    return dict(fixtures.band_bits(band), core_en=1, full_en=int(not half), half_en=int(half),
                seq_en=0)


def divider_preset(prefix, vdd):
    """The CML dividers tipped one way, because a symmetric divider can stay balanced in a transient.

    The tip is small, so the level converter's coupling capacitor starts near its running charge.
    """
    tipped = [f"v({prefix}.{stage}_ip)={vdd} v({prefix}.{stage}_in)={vdd - 0.05:.3f}"
              for stage in ("d1", "d2", "d3")]
    return " ".join(tipped)


# Fits of the oscillator and dividers

def clock_deck(here, band, vctrl, stop, half, with_divider=True, reference=None):
    """The clock generator at a band, with vctrl a fixed level or a pwl text.

    reference gives rising edges of a reference through its buffer into the detector, which with
    T4 and T5 then loads fb and ref_buf as in the top.
    """
    tank = ("xclock.ti_p", "xclock.ti_n"), ("xclock.tq_p", "xclock.tq_n")
    lines = [
        fixtures.supplies(here),
        fixtures.levels(here, **enables(band, half)),
        f"vfix vctrl 0 {vctrl}",
        fixtures.clock_generator(),
        fixtures.kick(*tank, fixtures.F_TARGET, lead="i"),
        f".ic {divider_preset('xclock', here.vdd)}",
    ]
    vectors = {"tank_i": "v(xclock.ti_p)-v(xclock.ti_n)"}
    if reference is not None:
        lines += [*fixtures.detector_inputs(), fixtures.reference(here, reference, stop=stop)]
        vectors["ref_out"] = "v(ref_buf)"
    body = "\n".join(lines)
    if with_divider:
        vectors["fb_out"] = "v(fb)"
    step = 1 / (fixtures.F_TARGET * FIT_STEPS_PER_CYCLE)
    return simulate.deck(here, f"oscillator fit, band {band}, vctrl {vctrl}", body, vectors,
                         stop, step, options=FIT_OPTIONS)


def alone_deck(here, band, vctrl, stop=ALONE_STOP, steps_per_cycle=FIT_STEPS_PER_CYCLE):
    """The core, its tank buffers and the stages they drive, at a band and a fixed vctrl (full mode)."""
    tank = ("ti_p", "ti_n"), ("tq_p", "tq_n")
    body = "\n".join([fixtures.loaded_core(here, band, vctrl, seq_en=False),
                      fixtures.kick(*tank, fixtures.F_TARGET, lead="i")])
    step = 1 / (fixtures.F_TARGET * steps_per_cycle)
    return simulate.deck(here, f"oscillator alone, band {band}, vctrl {vctrl:.3f} V", body,
                         {"tank_i": "v(ti_p)-v(ti_n)"}, stop, step, options=FIT_OPTIONS)


def fit_deck(here, band, vctrl, stop, half, alone):
    if alone:
        if half:
            raise simulate.SimulationError("the core alone runs in full mode only")
        return alone_deck(here, band, vctrl)
    return clock_deck(here, band, vctrl, stop, half, False)


def band_estimate(here, half, alone=False, steps_per_cycle=None):
    """Two short runs at mid window give the band step; the band nearest the target is taken.

    alone runs the core without its dividers. steps_per_cycle runs the core alone at that step
    instead, and corrects each reading for it as lock_fit does. Returns the band, the frequencies of
    bands 7 and 8 at 0.60 V and the CPU seconds.
    """
    progress("band estimate: bands 7 and 8 at 0.60 V")
    if steps_per_cycle is None:
        decks = {f"band{band}": fit_deck(here, band, 0.6, 4e-9, half, alone) for band in (7, 8)}
    else:
        decks = {f"band{band}": alone_deck(here, band, 0.6, steps_per_cycle=steps_per_cycle)
                 for band in (7, 8)}
    runs = simulate.run_all(here, decks)
    frequency = {band: measure.frequency(runs[f"band{band}"][0]["time"],
                                         runs[f"band{band}"][0]["tank_i"], cycles=8)
                 for band in (7, 8)}
    if steps_per_cycle is not None:
        time_step = 1 / (fixtures.F_TARGET * steps_per_cycle)
        frequency = {band: float(trapezoidal_frequency(value, time_step)) for band, value in frequency.items()}
    step = frequency[7] - frequency[8]
    if step <= 0:
        raise simulate.SimulationError(f"band 7 is not above band 8: {frequency}")
    band = int(np.clip(np.rint(8 + (frequency[8] - fixtures.F_TARGET) / step), 0, 15))
    progress(f"band {band} (band 8 at {frequency[8] / 1e9:.4f} GHz, step {step / 1e6:.1f} MHz)")
    return band, frequency, sum(run[1] for run in runs.values())


def fit_curves(band, fit, frequency):
    """The lock band's curve and a global curve for the fit file, from the loop bench's own fits.

    The lock band's quadratic becomes its osc_band cubic. The global curve takes the varactor's
    share from the lock band and the band step from bands 7 and 8 at 0.60 V.
    """
    a2, a1, a0 = fit["coefficients"]
    grid = np.linspace(FIT_VCTRL[0], FIT_VCTRL[-1], 21)
    inverse = np.polyfit(grid, np.polyval(fit["coefficients"], grid) ** -2.0, 3)
    step = frequency[8] ** -2.0 - frequency[7] ** -2.0
    intercept = inverse[3] - step * band
    return (intercept, step, inverse[2], inverse[1], inverse[0]), {band: (a0, a1, a2, 0.0)}


def local_curve(wide, v_wide, low, high, step=CLOSE_VCTRL, target=fixtures.F_TARGET):
    """The lock point and a quadratic about it from two runs at v_wide -+ step.

    wide is the quadratic through the wide runs, which gives the curvature alone. The two runs give
    the slope at v_wide (their secant, for any quadratic) and the frequency there, and the lock point
    is where the local curve meets the target.
    """
    if not (low > 0 and high > 0 and step > 0):
        raise measure.MeasureError(f"close runs: {low:.6g} and {high:.6g} Hz, {step:.3g} V apart")
    curvature = float(wide[0])
    secant = (high - low) / (2 * step)
    if secant <= 0:
        raise measure.MeasureError(f"close runs: the frequency falls from {low / 1e9:.4f} to "
                                   f"{high / 1e9:.4f} GHz as vctrl rises")
    middle = (high + low) / 2 - curvature * step ** 2
    coefficients = np.array([curvature, secant - 2 * curvature * v_wide,
                             middle - secant * v_wide + curvature * v_wide ** 2])
    roots = [root.real for root in np.roots(coefficients - [0, 0, target]) if abs(root.imag) < 1e-12]
    if not roots:
        raise measure.MeasureError("close runs: the local curve never meets the target")
    v_lock = min(roots, key=lambda root: abs(root - v_wide))
    if abs(v_lock - v_wide) > 2 * step:
        raise measure.MeasureError(f"close runs put the lock point at {v_lock:.4f} V, "
                                   f"{abs(v_lock - v_wide) * 1e3:.0f} mV from the wide fit's")
    gain = float(np.polyval(np.polyder(coefficients), v_lock))
    return coefficients, float(v_lock), gain


def fit(here, band, half, anchor=True):
    """Frequency against vctrl, the lock point and its gain, and the anchor fb edge there.

    Three wide runs find the region, two runs close to it give the lock point and its gain, and the
    anchor is the first fb rise after ANCHOR_AFTER in a run at the lock point, at the detector's input
    with the top's loads. The same run gives the delay from a reference edge to ref_buf, so a
    transistor run started from the same preset puts its reference edges that much ahead of the
    anchor.
    """
    def frequencies(levels, prefix, alone):
        decks = {f"{prefix}{index}": fit_deck(here, band, vctrl, FIT_STOP, half, alone)
                 for index, vctrl in enumerate(levels)}
        runs = simulate.run_all(here, decks)
        found = [measure.frequency(runs[f"{prefix}{index}"][0]["time"], runs[f"{prefix}{index}"][0]["tank_i"],
                                   cycles=16)
                 for index in range(len(levels))]
        for vctrl, frequency in zip(levels, found):
            progress(f"fit: {vctrl:.3f} V gives {frequency / 1e9:.4f} GHz")
        return found, sum(run[1] for run in runs.values())

    # wide runs for the lock point, on the core alone in full mode
    wide_frequencies, cpu = frequencies(FIT_VCTRL, "fit", not half)
    wide = np.polyfit(FIT_VCTRL, wide_frequencies, 2)
    roots = [root.real for root in np.roots(wide - [0, 0, fixtures.F_TARGET])
             if abs(root.imag) < 1e-9 and WINDOW[0] - 0.2 <= root.real <= WINDOW[1] + 0.2]
    if not roots:
        raise simulate.SimulationError(
            f"band {band}: the target is not reached, f = {np.round(np.array(wide_frequencies) / 1e9, 4)} GHz")
    v_wide = float(min(roots, key=lambda root: abs(root - 0.6)))

    # close runs for the gain
    (low, high), used = frequencies((v_wide - CLOSE_VCTRL, v_wide + CLOSE_VCTRL), "close", False)
    cpu += used
    coefficients, v_lock, gain = local_curve(wide, v_wide, low, high)
    wide_gain = float(np.polyval(np.polyder(wide), v_lock))
    progress(f"lock point {v_lock:.4f} V (wide fit {v_wide:.4f} V), gain {gain / 1e6:.0f} MHz/V "
             f"(wide fit {wide_gain / 1e6:.0f} MHz/V)")

    result = dict(coefficients=coefficients, v_lock=v_lock, gain=gain, wide_gain=wide_gain)
    if not anchor:
        return result, cpu
    reference = fixtures.reference_edges(ANCHOR_REFERENCE, 2)
    waves, anchor_cpu = simulate.run(here, "anchor", clock_deck(here, band, v_lock, ANCHOR_STOP, half,
                                                                reference=reference))
    edges = measure.crossings(waves["time"], waves["fb_out"], here.vdd / 2)
    edges = edges[edges > ANCHOR_AFTER]
    if edges.size < 1:
        raise simulate.SimulationError(f"anchor run: fb does not rise after {ANCHOR_AFTER * 1e9} ns")
    delay = measure.edge_delays(reference, measure.crossings(waves["time"], waves["ref_out"], here.vdd / 2))
    at_lock = measure.frequency(waves["time"], waves["tank_i"], cycles=16)
    progress(f"lock point {v_lock:.4f} V gives {at_lock / 1e9:.4f} GHz, "
             f"reference to ref_buf {np.mean(delay) * 1e12:.1f} ps")
    return dict(result, anchor=float(edges[0]), ref_delay=float(np.mean(delay))), cpu + anchor_cpu


# Lock point of the core alone

def first_guess(band, frequency, target=fixtures.F_TARGET):
    """vctrl where a band should meet the target, from bands 7 and 8 at 0.60 V and GUESS_GAIN."""
    step = frequency[7] - frequency[8]
    if not step > 0:
        raise measure.MeasureError(f"band 7 is not above band 8: {frequency}")
    return 0.6 + (target - (frequency[8] - (band - 8) * step)) / GUESS_GAIN


def mirror_level(levels, frequencies, target=fixtures.F_TARGET):
    """The third run's level: a run of the pair mirrored about the pair's own lock point.

    The secant of a quadratic over two levels is its slope midway between them, so that run and the
    third one read the gain at the lock point. The nearer run is mirrored where it lies at least
    CLOSE_VCTRL from the lock point, the farther one otherwise, which keeps the runs close to it.
    """
    (low, high), (f_low, f_high) = levels, frequencies
    if not (high > low and f_low > 0 and f_high > 0):
        raise measure.MeasureError(f"close pair: {f_low:.6g} and {f_high:.6g} Hz at {low:.4f} and "
                                   f"{high:.4f} V")
    secant = (f_high - f_low) / (high - low)
    if secant <= 0:
        raise measure.MeasureError(f"close pair: the frequency falls from {f_low / 1e9:.4f} to "
                                   f"{f_high / 1e9:.4f} GHz as vctrl rises")
    estimate = (low + high) / 2 + (target - (f_low + f_high) / 2) / secant
    near, far = sorted((low, high), key=lambda level: abs(level - estimate))
    mirrored = near if abs(near - estimate) >= CLOSE_VCTRL else far
    return 2 * estimate - mirrored


def three_point_curve(levels, frequencies, target=fixtures.F_TARGET):
    """The quadratic through three runs, its lock point between them and its gain there."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.shape != (3,) or frequencies.shape != (3,) or not np.all(np.isfinite(frequencies)):
        raise measure.MeasureError("three-point fit: three levels and three frequencies needed")
    if np.any(frequencies <= 0) or np.min(np.diff(np.sort(levels))) < 1e-3:
        raise measure.MeasureError(f"three-point fit: {frequencies} Hz at {levels} V")
    coefficients = np.polyfit(levels, frequencies, 2)
    roots = [root.real for root in np.roots(coefficients - [0, 0, target])
             if abs(root.imag) < 1e-12 and levels.min() <= root.real <= levels.max()]
    if len(roots) != 1:
        raise measure.MeasureError(f"three-point fit: {len(roots)} lock points between "
                                   f"{levels.min():.4f} and {levels.max():.4f} V")
    v_lock = float(roots[0])
    gain = float(np.polyval(np.polyder(coefficients), v_lock))
    if gain <= 0:
        raise measure.MeasureError(f"three-point fit: gain {gain / 1e6:.0f} MHz/V at {v_lock:.4f} V")
    return coefficients, v_lock, gain


def trapezoidal_frequency(frequency, step):
    """An oscillator's frequency from the one that a trapezoidal run at a fixed step reads.

    The rule turns a tank's phase by 2 atan(omega h / 2) a step instead of omega h, so it reads about
    (2 pi f h)^2 / 12 low.
    """
    phase = np.pi * np.asarray(frequency, dtype=float) * step
    if not (step > 0 and np.all(np.isfinite(phase)) and np.all(phase > 0) and np.all(phase < np.pi / 4)):
        raise measure.MeasureError(f"trapezoidal frequency: {frequency} Hz at a {step:.4g} s step")
    return np.tan(phase) / (np.pi * step)


def alone_frequencies(here, band, levels, prefix):
    """Frequencies of the core alone at each level, corrected for the step, and their CPU seconds."""
    decks = {f"{prefix}{index}": alone_deck(here, band, vctrl, steps_per_cycle=LOCK_FIT_STEPS_PER_CYCLE)
             for index, vctrl in enumerate(levels)}
    runs = simulate.run_all(here, decks)
    step = 1 / (fixtures.F_TARGET * LOCK_FIT_STEPS_PER_CYCLE)
    found = [float(trapezoidal_frequency(measure.frequency(runs[name][0]["time"], runs[name][0]["tank_i"],
                                                           cycles=16), step))
             for name in decks]
    for vctrl, frequency in zip(levels, found):
        progress(f"band {band} at {vctrl:.4f} V gives {frequency / 1e9:.4f} GHz")
    return found, sum(run[1] for run in runs.values())


def lock_fit(here, band, frequency):
    """Lock point, gain and a local quadratic of the core alone, from three runs at a band.

    A pair of runs CLOSE_VCTRL either side of the first guess places the third (mirror_level).
    frequency holds bands 7 and 8 at 0.60 V from band_estimate.
    """
    centre = first_guess(band, frequency)
    levels = [centre - CLOSE_VCTRL, centre + CLOSE_VCTRL]
    found, cpu = alone_frequencies(here, band, levels, "close")

    third = mirror_level(levels, found)
    extra, used = alone_frequencies(here, band, [third], "third")
    coefficients, v_lock, gain = three_point_curve(levels + [third], found + extra)
    progress(f"lock point {v_lock:.4f} V, gain {gain / 1e6:.0f} MHz/V (first guess {centre:.4f} V)")
    return dict(coefficients=coefficients, v_lock=v_lock, gain=gain), cpu + used


def behavioural(here, fit, first_fb):
    """Fitted oscillator and divider by 32 into T3's output stage, which drives fb_div.

    The divider's state falls at first_fb and every 32 VCO cycles after, so fb_div rises one
    inverter later, and fb after the fb buffer.
    """
    a2, a1, a0 = fit["coefficients"]
    f0 = fixtures.F_TARGET
    offset = f0 * first_fb
    return "\n".join([
        "* fitted oscillator: phase in VCO cycles, relative to the target frequency",
        f"bphase 0 phase i=({a2}*v(vctrl)*v(vctrl)+{a1}*v(vctrl)+{a0})-{f0}",
        "cphase phase 0 1",
        "* fitted divider by 32 with real edges, inverted like T3's state node",
        f"bdivider fb_drive 0 v={here.vdd}/2*(1-tanh({FB_EDGE_GAIN}*"
        f"sin(2*pi*({f0}*time+v(phase)-{offset})/{fixtures.N_DIV})))",
        f"rdivider fb_drive fb_state {FB_SOURCE_OHMS}",
        *fixtures.divider_output("fb_state"),
        f".ic v(phase)=0 v(vctrl)={fit['v_lock']:.5f}",
    ])
