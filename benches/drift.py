#!/usr/bin/env python3
# Drift and pushing bench

import dataclasses
import re
import sys

import numpy as np

import fixtures
import measure
import simulate
from simulate import progress, report

# The loop bench's lock band and lock point at each corner (doc/loop.md, Results).
LOCK_POINT = {"tt": (6, 0.5801), "ss": (3, 0.4618), "ff": (9, 0.6566)}
TEMPERATURES = (-40.0, 105.0)
SUPPLIES = (1.14, 1.26)
# The core settles within the tuning bench's 2.2 ns, and 16 cycles after it read the frequency.
STOP = 5e-9
CYCLES = 16
# The tuning bench's step and tolerance, which read a few MHz low alike at every condition.
STEPS_PER_CYCLE = 50
OPTIONS = "reltol=1e-3"
# A run far off the target has left its band or mode, so it is not a drift.
OFF_TARGET = 0.1


class DriftError(ValueError):
    pass


def conditions(temperature, vdd):
    """Temperature and supply of every run: both ends of the temperature range at the corner's
    supply, and both ends of the supply range at the corner's temperature, each once."""
    wanted = [(value, vdd) for value in TEMPERATURES] + [(temperature, value) for value in SUPPLIES]
    unique = []
    for pair in wanted:
        if pair not in unique:
            unique.append(pair)
    return unique


def temperature_drift(frequencies, vdd):
    """Frequency at the hot end less that at the cold end, from frequencies by (temperature, vdd)."""
    cold = _frequency(frequencies, (min(TEMPERATURES), vdd))
    hot = _frequency(frequencies, (max(TEMPERATURES), vdd))
    return hot - cold


def pushing(frequencies, temperature):
    """Frequency change over the supply change, Hz/V, at the corner's temperature."""
    low, high = min(SUPPLIES), max(SUPPLIES)
    f_low = _frequency(frequencies, (temperature, low))
    f_high = _frequency(frequencies, (temperature, high))
    return (f_high - f_low) / (high - low)


def _frequency(frequencies, key):
    if key not in frequencies:
        raise DriftError(f"no run at {key[0]:g} C and {key[1]:g} V")
    value = frequencies[key]
    if value is None or not np.isfinite(value) or value <= 0:
        raise DriftError(f"no frequency at {key[0]:g} C and {key[1]:g} V")
    if abs(value / fixtures.F_TARGET - 1) > OFF_TARGET:
        raise DriftError(f"{value / 1e9:.4f} GHz at {key[0]:g} C and {key[1]:g} V is far off the target")
    return value


def moved_header(here, temperature, vdd):
    """A copy of the corner's header with another temperature and supply parameter."""
    text = here.header.read_text()
    for pattern, line in ((r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temperature:g}"),
                          (r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}")):
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise simulate.SimulationError(f"{here.header}: {count} lines match {pattern}")
    path = here.folder / f"header_{temperature:+.0f}c_{vdd * 1e3:.0f}mv.spice"
    path.write_text(text)
    return path


def drift_deck(here, band, vctrl, temperature, vdd):
    # move the IP's supply alone, so the serializer loads stay at the corner's supply
    moved = dataclasses.replace(here, vdd=vdd, header=moved_header(here, temperature, vdd))
    body = fixtures.loaded_core(moved, band, vctrl, seq_en=False)
    body, count = re.subn(r"^vserial vdd_ser 0 \S+$", f"vserial vdd_ser 0 {here.vdd}", body,
                          flags=re.MULTILINE)
    if count != 1:
        raise simulate.SimulationError("the serializer supply is not in the loaded core")
    tank = ("ti_p", "ti_n"), ("tq_p", "tq_n")
    body += "\n" + fixtures.kick(*tank, fixtures.F_TARGET, lead="i")
    step = 1 / (fixtures.F_TARGET * STEPS_PER_CYCLE)
    title = f"drift, band {band}, vctrl {vctrl} V, {temperature:g} C, {vdd:g} V"
    return simulate.deck(moved, title, body, {"tank_i": "v(ti_p)-v(ti_n)"}, STOP, step, options=OPTIONS)


def main():
    here = simulate.corner()
    if here.name not in LOCK_POINT:
        raise simulate.SimulationError(f"no lock point for corner {here.name}")
    band, vctrl = LOCK_POINT[here.name]
    runs = conditions(here.temp, here.vdd)
    progress(f"drift bench at {here.name}: band {band}, vctrl {vctrl} V, {len(runs)} runs")

    # run every temperature and supply
    names = {pair: f"drift_{pair[0]:+.0f}c_{pair[1] * 1e3:.0f}mv" for pair in runs}
    results = simulate.run_all(here, {names[pair]: drift_deck(here, band, vctrl, *pair) for pair in runs})

    # read each frequency
    frequencies = {}
    for pair in runs:
        waves = results[names[pair]][0]
        frequencies[pair] = measure.frequency(waves["time"], waves["tank_i"], cycles=CYCLES)
        progress(f"{pair[0]:g} C, {pair[1]:g} V: {frequencies[pair] / 1e9:.5f} GHz")

    drift = temperature_drift(frequencies, here.vdd)
    push = pushing(frequencies, here.temp)
    report("band", band)
    report("vctrl_v", vctrl)
    report("f_cold_ghz", frequencies[(min(TEMPERATURES), here.vdd)] / 1e9)
    report("f_hot_ghz", frequencies[(max(TEMPERATURES), here.vdd)] / 1e9)
    report("drift_mhz", drift / 1e6)
    report("pushing_mhz_per_v", push / 1e6)
    report("cpu_s", sum(run[1] for run in results.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, measure.MeasureError, DriftError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
