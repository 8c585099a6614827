#!/usr/bin/env python3
# Tuning bench
#
# Each band runs at the two ends of the window in which the loop can settle (design review R22): the
# controller steps the band whenever vctrl leaves the window comparators' taps, so the coverage rows
# are judged at the bias cell's vlo and vhi in the same run, each narrowed by the comparators' offset
# allowance (the max of the vwin_offset row).

import sys

import numpy as np

import fixtures
import measure
import simulate
from model import comparator_allowance
from simulate import progress, report

SETTLED = 2.2e-9
SWITCH = 0.1e-9
# The core is already running when vctrl reaches the high end, so its frequency there settles
# sooner than after the start: 1.5 ns moves every band's reading by at most 0.5 MHz (doc/qvco.md).
HIGH_HOLD = 1.5e-9
STOP = SETTLED + SWITCH + HIGH_HOLD
CYCLES = 6
# 40 steps a VCO cycle at reltol 1e-3. The trapezoidal rule then reads about 0.2 % low in every band
# alike, which moves neither the overlap nor the band ends by a share of their margins (doc/qvco.md).
STEPS_PER_CYCLE = 40
OPTIONS = "reltol=1e-3"


def tuning_deck(here, band, allowance):
    tank = ("ti_p", "ti_n"), ("tq_p", "tq_n")
    body = "\n".join([
        fixtures.loaded_core(here, band, fixtures.window_ends(allowance, SETTLED, SWITCH), seq_en=False),
        fixtures.kick(*tank, fixtures.F_TARGET, lead="i"),
    ])
    step = 1 / (fixtures.F_TARGET * STEPS_PER_CYCLE)
    return simulate.deck(here, f"tuning, band {band}", body,
                         {"tank_i": "v(ti_p)-v(ti_n)", "vctrl": "v(vctrl)"}, STOP, step, options=OPTIONS)


def level(waves, segment):
    """vctrl over the span a frequency is read in: the last quarter of that segment."""
    time = waves["time"][segment]
    if time.size < 2:
        raise measure.MeasureError("vctrl: fewer than two points in a segment")
    return float(waves["vctrl"][segment][time >= time[-1] - SETTLED / 4].mean())


def coverage(bands, lows, highs, spread=1e-3):
    """The coverage figures from each band's (f_low, f_high) in Hz and the vctrl levels they were read at.

    Every band reads the same taps, so a spread in either level above spread volts means the bias
    cell had not settled, and the figures are refused.
    """
    if not (len(bands) == len(lows) == len(highs) >= 2):
        raise measure.MeasureError("coverage: bands and levels differ in number, or fewer than two bands")
    levels = np.array([lows, highs], dtype=float)
    if not np.all(np.isfinite(levels)):
        raise measure.MeasureError("coverage: a vctrl level is not a number")
    for name, found in (("low", levels[0]), ("high", levels[1])):
        if found.max() - found.min() > spread:
            raise measure.MeasureError(f"vctrl at the window's {name} end spreads {found.min():.4f} to "
                                       f"{found.max():.4f} V over the bands")
    if not levels[0].max() < levels[1].min():
        raise measure.MeasureError("coverage: the low end's vctrl is not below the high end's")
    overlap = measure.overlap_pct(bands)
    frequencies = np.asarray(bands, dtype=float)
    return dict(vctrl_low_v=float(levels[0].mean()), vctrl_high_v=float(levels[1].mean()),
                f_min_ghz=float(frequencies.min()) / 1e9, f_max_ghz=float(frequencies.max()) / 1e9,
                overlap_pct=overlap)


def main():
    here = simulate.corner()
    allowance = comparator_allowance()
    progress(f"tuning bench at {here.name}: 16 bands at vlo + {allowance * 1e3:.0f} mV, then vhi - "
             f"{allowance * 1e3:.0f} mV")
    decks = {f"band{band:02d}": tuning_deck(here, band, allowance) for band in range(16)}
    runs = simulate.run_all(here, decks)

    bands, lows, highs = [], [], []
    for band in range(16):
        waves = runs[f"band{band:02d}"][0]
        first = waves["time"] <= SETTLED
        last = waves["time"] >= SETTLED + SWITCH
        low = measure.frequency(waves["time"][first], waves["tank_i"][first], cycles=CYCLES)
        high = measure.frequency(waves["time"], waves["tank_i"], cycles=CYCLES)
        lows.append(level(waves, first))
        highs.append(level(waves, last))
        progress(f"band {band:2d}: {low / 1e9:.4f} GHz at {lows[-1]:.4f} V to {high / 1e9:.4f} GHz "
                 f"at {highs[-1]:.4f} V")
        bands.append((low, high))

    for name, value in coverage(bands, lows, highs).items():
        report(name, value)
    report("cpu_s", sum(run[1] for run in runs.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, measure.MeasureError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
