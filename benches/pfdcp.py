#!/usr/bin/env python3
# Phase detector and charge pump bench

import sys

import fixtures
import measure
import oscillator
import simulate
from simulate import progress, report

LOCK_STOP = 0.8e-6
SPUR_CYCLES = 64
RAMP_STOP = 120e-9
RAMP_FIT = (40e-9, 120e-9)
RAMP_EDGE = 5e-9
RAMP_START = {"up": 0.35, "down": 0.85}

def locked_deck(here, fit):
    first_fb = 2e-9
    cycles = int(LOCK_STOP * fixtures.F_REF) + 1
    body = "\n".join([
        fixtures.supplies(here),
        fixtures.levels(here, cp_en=1, hold=0),
        fixtures.pump_path(),
        fixtures.reference(here, fixtures.reference_edges(first_fb, cycles), stop=LOCK_STOP),
        oscillator.behavioural(here, fit, first_fb),
    ])
    return simulate.deck(here, "pump in lock", body, {"control": "v(vctrl)", "ref_in": "v(ref)"},
                         LOCK_STOP, 20e-12)

def ramp_deck(here, direction):
    """One detector input clocks, the other stays low, so one pump current flows all the time."""
    cycles = int(RAMP_STOP * fixtures.F_REF) + 2
    clock = "ref" if direction == "up" else "fb"
    quiet = "fb" if direction == "up" else "ref"
    source = fixtures.reference(here, fixtures.reference_edges(RAMP_EDGE, cycles), node=clock,
                                stop=RAMP_STOP)
    source = source.replace("ref_pad", f"{clock}_pad").replace("vref_source", f"v{clock}_source")
    source = source.replace("rref_source", f"r{clock}_source")
    body = "\n".join([
        fixtures.supplies(here),
        fixtures.levels(here, cp_en=1, hold=0),
        fixtures.pump_path(),
        source,
        f"r{quiet}_source {quiet} 0 {fixtures.REF_SOURCE_OHMS}",
        f".ic v(vctrl)={RAMP_START[direction]}",
    ])
    return simulate.deck(here, f"pump ramp {direction}", body, {"control": "v(vctrl)"},
                         RAMP_STOP, 50e-12)

def main():
    here = simulate.corner()
    progress(f"pfdcp bench at {here.name}")
    cpu = 0.0
    band, used = oscillator.choose_band(here, False)
    cpu += used
    fit, used = oscillator.fit(here, band, False)
    cpu += used
    progress(f"band {band}, gain {fit['gain'] / 1e6:.0f} MHz/V at {fit['v_lock']:.3f} V")

    decks = {"locked": locked_deck(here, fit), "ramp_up": ramp_deck(here, "up"),
             "ramp_down": ramp_deck(here, "down")}
    runs = simulate.run_all(here, decks)
    cpu += sum(run[1] for run in runs.values())

    waves = runs["locked"][0]
    spur, ripple = measure.fm_spur_dbc(waves["time"], waves["control"], fit["gain"],
                                       fixtures.F_REF, SPUR_CYCLES)
    up_slope, up_step = measure.ramp_step(runs["ramp_up"][0]["time"], runs["ramp_up"][0]["control"],
                                          RAMP_FIT, RAMP_EDGE, RAMP_START["up"])
    down_slope, down_step = measure.ramp_step(runs["ramp_down"][0]["time"],
                                              runs["ramp_down"][0]["control"],
                                              RAMP_FIT, RAMP_EDGE, RAMP_START["down"])
    if up_slope <= 0 or down_slope >= 0:
        raise simulate.SimulationError(f"pump ramps the wrong way: {up_slope:.3g}, {down_slope:.3g} V/s")
    mismatch = (up_slope + down_slope) / ((up_slope - down_slope) / 2)
    progress(f"ripple {ripple * 1e6:.1f} uV at 180 MHz, up step {up_step * 1e3:.1f} mV, "
             f"down step {down_step * 1e3:.1f} mV")

    report("spur_dbc", spur)
    report("icp_r_v", (up_step - down_step) / 2)
    report("icp_mismatch_pct", 100 * mismatch)
    report("cpu_s", cpu)
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, measure.MeasureError) as error:
        print(f"pfdcp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
