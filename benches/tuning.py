#!/usr/bin/env python3
# Tuning bench

import sys

import fixtures
import measure
import simulate
from simulate import progress, report

WINDOW_ENDS = (0.35, 0.85)
SETTLED = 2.2e-9
SWITCH = 0.1e-9
STOP = 2 * SETTLED + SWITCH
CYCLES = 6
# 50 steps a VCO cycle at reltol 1e-3. The trapezoidal rule then reads a few MHz low in every band
# alike, which moves neither the overlap nor the band ends by a share of their margins (doc/qvco.md).
STEPS_PER_CYCLE = 50
OPTIONS = "reltol=1e-3"


def tuning_deck(here, band, sweep):
    tank = ("ti_p", "ti_n"), ("tq_p", "tq_n")
    body = "\n".join([
        fixtures.loaded_core(here, band, sweep, seq_en=False),
        fixtures.kick(*tank, fixtures.F_TARGET, lead="i"),
    ])
    step = 1 / (fixtures.F_TARGET * STEPS_PER_CYCLE)
    return simulate.deck(here, f"tuning, band {band}", body, {"tank_i": "v(ti_p)-v(ti_n)"}, STOP, step,
                         options=OPTIONS)


def main():
    here = simulate.corner()
    progress(f"tuning bench at {here.name}: 16 bands, vctrl {WINDOW_ENDS[0]} V then {WINDOW_ENDS[1]} V")
    low, high = WINDOW_ENDS
    sweep = f"pwl(0 {low} {SETTLED} {low} {SETTLED + SWITCH} {high})"
    decks = {f"band{band:02d}": tuning_deck(here, band, sweep) for band in range(16)}
    runs = simulate.run_all(here, decks)

    bands = []
    for band in range(16):
        waves = runs[f"band{band:02d}"][0]
        first = waves["time"] <= SETTLED
        low = measure.frequency(waves["time"][first], waves["tank_i"][first], cycles=CYCLES)
        high = measure.frequency(waves["time"], waves["tank_i"], cycles=CYCLES)
        progress(f"band {band:2d}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
        bands.append((low, high))

    report("f_min_ghz", min(min(pair) for pair in bands) / 1e9)
    report("f_max_ghz", max(max(pair) for pair in bands) / 1e9)
    report("overlap_pct", measure.overlap_pct(bands))
    report("cpu_s", sum(run[1] for run in runs.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, measure.MeasureError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
