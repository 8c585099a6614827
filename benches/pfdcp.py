#!/usr/bin/env python3
# Phase detector and charge pump bench

import sys

import fixtures
import measure
import oscillator
import simulate
from simulate import progress, report

# The stop leaves 8 cycles to settle ahead of the 64 measured. A 200 ps step with trtol 20 reads the
# spur within 0.05 dB of a 100 ps step, which read it within 0.35 dB of 50 ps at the default trtol
# (doc/pump.md).
LOCK_STOP = 0.4e-6
LOCK_STEP = 200e-12
LOCK_OPTIONS = "trtol=20"
SPUR_CYCLES = 64
# The held pump current is flat once the detector has turned over: a window of 20 to 40 ns reads
# both currents within 0.05 uA of 20 to 60 ns (doc/pump.md).
PUMP_STOP = 40e-9
PUMP_EDGE = 5e-9
PUMP_WINDOW = (20e-9, 40e-9)
PUMP_VCTRL = 0.6
PROBE_DROP = 0.1

def locked_deck(here, fit):
    first_fb = 2e-9
    cycles = int(LOCK_STOP * fixtures.F_REF) + 1
    body = "\n".join([
        fixtures.supplies(here, serializer=False),
        fixtures.levels(here, cp_en=1, hold=0),
        fixtures.pump_path(),
        fixtures.reference(here, fixtures.reference_edges(first_fb, cycles), stop=LOCK_STOP),
        oscillator.behavioural(here, fit, first_fb),
    ])
    return simulate.deck(here, "pump in lock", body, {"control": "v(vctrl)", "ref_in": "v(ref_buf)"},
                         LOCK_STOP, LOCK_STEP, options=LOCK_OPTIONS)

def current_deck(here, direction):
    """One detector input clocks, the other stays low, so one pump current flows into vctrl.

    Both inputs pass through their buffers. vctrl is held at mid window by a source, whose current
    is the pump's. A second filter instance between two sources gives its resistance.
    """
    cycles = int(PUMP_STOP * fixtures.F_REF) + 2
    clock = "ref" if direction == "up" else "fb_div"
    quiet = "fb_div" if direction == "up" else "ref"
    source = fixtures.reference(here, fixtures.reference_edges(PUMP_EDGE, cycles), node=clock,
                                stop=PUMP_STOP)
    source = source.replace("ref_pad", f"{clock}_pad").replace("vref_source", f"v{clock}_source")
    source = source.replace("rref_source", f"r{clock}_source")
    body = "\n".join([
        fixtures.supplies(here, serializer=False),
        fixtures.levels(here, cp_en=1, hold=0),
        fixtures.pump_path(),
        source,
        f"r{quiet}_source {quiet} 0 {fixtures.REF_SOURCE_OHMS}",
        f"vhold_vctrl vctrl 0 {PUMP_VCTRL}",
        "xlf_probe probe_top vss lf",
        f"vprobe_top probe_top 0 {PUMP_VCTRL}",
        f"vprobe_zero xlf_probe.zn 0 {PUMP_VCTRL - PROBE_DROP}",
    ])
    vectors = {"pump": "i(vhold_vctrl)", "probe": "-i(vprobe_top)"}
    return simulate.deck(here, f"pump current {direction}", body, vectors, PUMP_STOP, 50e-12)


def main():
    here = simulate.corner()
    progress(f"pfdcp bench at {here.name}")
    cpu = 0.0
    band, frequency, used = oscillator.band_estimate(here, False, alone=True,
                                                     steps_per_cycle=oscillator.LOCK_FIT_STEPS_PER_CYCLE)
    cpu += used
    fit, used = oscillator.lock_fit(here, band, frequency)
    cpu += used
    progress(f"band {band}, gain {fit['gain'] / 1e6:.0f} MHz/V at {fit['v_lock']:.3f} V")

    decks = {"locked": locked_deck(here, fit), "pump_up": current_deck(here, "up"),
             "pump_down": current_deck(here, "down")}
    runs = simulate.run_all(here, decks)
    cpu += sum(run[1] for run in runs.values())

    waves = runs["locked"][0]
    spur, ripple = measure.fm_spur_dbc(waves["time"], waves["control"], fit["gain"],
                                       fixtures.F_REF, SPUR_CYCLES)
    currents = {}
    for direction in ("up", "down"):
        waves = runs[f"pump_{direction}"][0]
        # current into the holding source: positive while the pump sources
        currents[direction] = measure.average_power(waves["time"], waves["pump"], 1.0, *PUMP_WINDOW)
    waves = runs["pump_up"][0]
    resistance = PROBE_DROP / measure.average_power(waves["time"], waves["probe"], 1.0, *PUMP_WINDOW)
    up, down = currents["up"], -currents["down"]
    if up <= 0 or down <= 0 or resistance <= 0:
        raise simulate.SimulationError(f"pump currents {up:.3g}, {down:.3g} A or R {resistance:.3g} ohm")
    mismatch = (up - down) / ((up + down) / 2)
    progress(f"ripple {ripple * 1e6:.1f} uV at 180 MHz, up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA, "
             f"R {resistance / 1e3:.2f} kohm")

    report("spur_dbc", spur)
    report("icp_up_ua", up * 1e6)
    report("icp_down_ua", down * 1e6)
    report("icp_r_v", (up + down) / 2 * resistance)
    report("icp_mismatch_pct", 100 * mismatch)
    report("cpu_s", cpu)
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, measure.MeasureError) as error:
        print(f"pfdcp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
