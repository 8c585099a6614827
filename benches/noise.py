#!/usr/bin/env python3
# Jitter budget bench

import json
import re
import sys

import corenoise
import fixtures
import isf
import loopnoise
import measure
import model
import oscillator
import simulate
from simulate import progress, report

# the lock band's frequency must meet the target to this in the unkicked run
LOCK_TOLERANCE = 5e6
# the doubled kick and the Q kicks run at this corner only
CHECK_CORNER = "tt"
OFFSETS = {1e5: "100khz", 1e6: "1mhz", 1e7: "10mhz"}
ESTIMATE = ("rj_ps and every phase-noise figure here are estimates from simulated impulse sensitivity "
            "and device noise (ngspice has no periodic noise analysis and its devices are silent in "
            "transient), not a measurement")


def lock_point(here):
    """The band nearest the target at 0.60 V, and the level and local gain where it meets the target.

    The pfdcp bench's fit of the core alone gives them: two band runs and three close runs at 50
    steps a cycle, each reading corrected for the trapezoidal rule.
    """
    steps = oscillator.LOCK_FIT_STEPS_PER_CYCLE
    band, frequency, cpu = oscillator.band_estimate(here, False, alone=True, steps_per_cycle=steps)
    fit, used = oscillator.lock_fit(here, band, frequency)
    return dict(band=band, v_lock=fit["v_lock"], kvco=fit["gain"]), cpu + used


def loop_of(lock, budget):
    """The loop at the lock point, with C2 carrying the vctrl load."""
    return budget.loop_model.Loop(icp=(lock["icp_up"] + lock["icp_dn"]) / 2, kvco=lock["kvco"],
                                  n_div=fixtures.N_DIV, r=lock["r_filter"], c1=lock["c1"],
                                  c2=lock["c2"] + lock["c2_load"])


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

        # impulse sensitivity at the lock point
        checks = here.name == CHECK_CORNER
        sensitivity, found, used = isf.measure(here, lock["band"], lock["v_lock"], checks=checks)
        cpu += used
        if abs(sensitivity.frequency - fixtures.F_TARGET) > LOCK_TOLERANCE:
            raise measure.MeasureError(f"the unkicked run gives {sensitivity.frequency / 1e9:.4f} GHz "
                                       f"at the lock point")

        # device noise of the core
        core, used = corenoise.figure(here, lock["band"], lock["v_lock"], sensitivity)
        cpu += used

        # the other blocks
        sources, details, used = loopnoise.measure(here, lock)
        cpu += used

        # budget
        budget = loopnoise.budget()
        loop = loop_of(lock, budget)
        core_sources = core.sources(budget.Source)
        sources = core_sources + sources
        names = [source.name for source in core_sources]
        result = budget.budget(loop, sources, core=names)
        reference = budget.reference_source(budget.ASSUMED_REFERENCE, fixtures.N_DIV)
        referenced = budget.budget(loop, sources + [reference], core=names)
        lines = budget.table(result)
        lines.append(f"with the assumed reference profile: {referenced.rj * 1e12:.3f} ps")
        lines.append("core netlist: capacitance-only extraction, white part scaled by the resistance "
                     "extraction's on the same held states")
        (here.folder / "budget.txt").write_text("\n".join(lines) + "\n")
        for line in lines:
            progress(line)
        budget.plot(result, here.folder / "phase_noise.png", here.name)
        print(ESTIMATE, flush=True)

        report("rj_ps", result.rj * 1e12)
        report("rj_reference_ps", referenced.rj * 1e12)
        for contribution in result.contributions:
            key = re.sub(r"[^a-z0-9]+", "_", contribution.source.name.lower()).strip("_")
            report(f"share_{key}_pct", contribution.share * 100)
        report("core_pn_1mhz_dbc", result.core_dbc[1e6])
        report("core_pn_10mhz_dbc", result.core_dbc[1e7])
        for offset, name in OFFSETS.items():
            report(f"pn_{name}_dbc", result.output_dbc[offset])
        report("core_flicker_corner_mhz", core.corner() / 1e6)
        report("core_rc_ratio", core.correction)
        report("isf_rms_per_fc", sensitivity.rms() * 1e-15)
        if checks:
            report("isf_doubling_ratio", found["doubling_ratio"])
            report("isf_q_agreement", found["q_agreement"])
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
