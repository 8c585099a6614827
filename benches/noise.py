#!/usr/bin/env python3
# Jitter budget bench

import json
import sys

import numpy as np

import fixtures
import measure
import model
import oscillator
import simulate
from simulate import progress, report

# first guess of the gain, only to place the two close runs
GUESS_GAIN = 300e6
CLOSE_VCTRL = oscillator.CLOSE_VCTRL
CLOSE_ROUNDS = 3
# the lock point must give the target to this in the kicked run's own frequency
LOCK_TOLERANCE = 5e6


def close_runs(here, band, centre):
    """Frequencies of the loaded core at centre -+ the close step, and their CPU seconds."""
    levels = (centre - CLOSE_VCTRL, centre + CLOSE_VCTRL)
    decks = {f"close{index}": oscillator.alone_deck(here, band, vctrl, oscillator.FIT_STOP)
             for index, vctrl in enumerate(levels)}
    runs = simulate.run_all(here, decks)
    found = [measure.frequency(runs[name][0]["time"], runs[name][0]["tank_i"], cycles=16)
             for name in sorted(decks)]
    for vctrl, frequency in zip(levels, found):
        progress(f"band {band} at {vctrl:.4f} V: {frequency / 1e9:.4f} GHz")
    return found, sum(seconds for _, seconds in runs.values())


def lock_point(here):
    """The band nearest the target at 0.60 V, and the level and local gain where it meets the target.

    Two short runs give the band, and pairs of runs 25 mV either side of the estimate give the
    local gain as their secant, as the loop bench's close runs do.
    """
    band, frequency, cpu = oscillator.band_estimate(here, False, alone=True)
    step = frequency[7] - frequency[8]
    centre = 0.6 + (fixtures.F_TARGET - (frequency[8] - (band - 8) * step)) / GUESS_GAIN
    for _ in range(CLOSE_ROUNDS):
        (low, high), used = close_runs(here, band, centre)
        cpu += used
        gain = (high - low) / (2 * CLOSE_VCTRL)
        if gain <= 0:
            raise measure.MeasureError(f"band {band}: the frequency falls as vctrl rises near {centre:.3f} V")
        v_lock = centre + (fixtures.F_TARGET - (low + high) / 2) / gain
        if abs(v_lock - centre) <= CLOSE_VCTRL:
            return dict(band=band, v_lock=float(v_lock), kvco=float(gain)), cpu
        centre = v_lock
    raise measure.MeasureError(f"band {band}: no lock point within {CLOSE_ROUNDS} pairs of close runs")


def main():
    here = simulate.corner()
    progress(f"noise bench at {here.name}")
    cpu = 0.0
    try:
        lock, used = lock_point(here)
        cpu += used
        progress(f"lock point band {lock['band']}, {lock['v_lock']:.4f} V, "
                 f"gain {lock['kvco'] / 1e6:.0f} MHz/V")
        blocks, used = model.measure_blocks(here)
        cpu += used
        load, used = model.vctrl_load(here, lock["band"], lock["v_lock"])
        cpu += used
        lock.update(blocks, c2_load=load)
        (here.folder / "lock.json").write_text(json.dumps(lock, indent=1) + "\n")

        report("noise_band", lock["band"])
        report("noise_vctrl_v", lock["v_lock"])
        report("noise_kvco_mhz_per_v", lock["kvco"] / 1e6)
    finally:
        report("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, measure.MeasureError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
