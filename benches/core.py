#!/usr/bin/env python3
# Quadrature core bench

import sys

import fixtures
import measure
import simulate
from simulate import progress, report

BANDS = (0, 15)
VCTRL = 0.60
KICK = 1e-9
# On the extracted core every corner and seed read band 15 at 10 ns within 0.05 deg and 0.1 % of
# 12 ns. Band 0 keeps 10 ns, because at ff, seed 6, it still moved 0.5 deg in the ns before 9 ns.
STOP = 10e-9
CYCLES = 12
SWING_CYCLES = 4
SETTLE_CHECK = 1e-9
# 35 steps a cycle at reltol 1e-3 and trtol 20 read within 0.008 deg and 0.14 % of swing of 200 steps
# at reltol 1e-4, on 30 % fewer points than 50 steps at the default trtol (doc/qvco.md)
STEPS_PER_CYCLE = 35
OPTIONS = "reltol=1e-3 trtol=20"


def core_deck(here, band, stop=None, swapped_flop=True, includes=()):
    """The loaded core at a band, started Q ahead of I.

    includes are cell files that the corner's netlist does not hold.
    """
    tank = ("ti_p", "ti_n"), ("tq_p", "tq_n")
    lines = [f".include {simulate.ROOT / name}" for name in includes]
    lines.append(fixtures.loaded_core(here, band, VCTRL, seq_en=True))
    vectors = {"out_i": "v(ck_ip)-v(ck_in)", "out_q": "v(ck_qp)-v(ck_qn)", "seq_right": "v(seq)"}
    if swapped_flop:
        lines += ["* second flop with clock and data swapped: reads Q leading I",
                  "xseq_swap iq_p iq_n ii_p ii_n seq_en seq_swap vbn vdd vss seqflop"]
        vectors["seq_swapped"] = "v(seq_swap)"
    lines += ["* drive the tanks in the wrong order, Q ahead of I, then release",
              fixtures.kick(*tank, fixtures.F_TARGET, lead="q", amplitude=3e-3, stop=KICK)]
    step = 1 / (fixtures.F_TARGET * STEPS_PER_CYCLE)
    return simulate.deck(here, f"core from Q-leads-I start, band {band}", "\n".join(lines), vectors,
                         stop or STOP, step, options=OPTIONS)


def settled_figures(waves, band):
    """Phase and swing at the end of a run, after printing how far they moved in its last ns."""
    end = waves["time"][-1]
    lead, swing = window_figures(waves, end)
    earlier_lead, earlier_swing = window_figures(waves, end - SETTLE_CHECK)
    progress(f"band {band}: over the last {SETTLE_CHECK * 1e9:.0f} ns the phase moved "
             f"{lead - earlier_lead:+.3f} deg and the swing {100 * (swing / earlier_swing - 1):+.2f} %")
    return lead, swing


def window_figures(waves, end):
    """Phase and the smaller output swing in the windows that close at end."""
    keep = waves["time"] <= end
    time = waves["time"][keep]
    outputs = waves["out_i"][keep], waves["out_q"][keep]
    lead = measure.lead_deg(time, *outputs, cycles=CYCLES)
    period = 1 / measure.frequency(time, outputs[0], cycles=CYCLES)
    swing = min(measure.swing_ppd(time, wave, start=time[-1] - SWING_CYCLES * period)
                for wave in outputs)
    return lead, swing


def main():
    here = simulate.corner()
    progress(f"core bench at {here.name}, seed {here.seed}: bands {BANDS}, started Q ahead of I")
    runs = simulate.run_all(here, {f"band{band:02d}": core_deck(here, band) for band in BANDS})

    sequence_right = True
    leads, swings = [], []
    for band in BANDS:
        waves = runs[f"band{band:02d}"][0]
        lead, swing = settled_figures(waves, band)
        right = waves["seq_right"][-1] > here.vdd / 2
        swapped = waves["seq_swapped"][-1] > here.vdd / 2
        frequency = measure.frequency(waves["time"], waves["out_i"], cycles=CYCLES)
        progress(f"band {band}: {frequency / 1e9:.4f} GHz, I leads Q by {lead:.2f} deg, "
                 f"{swing * 1e3:.0f} mVppd, flop reads {int(right)} and swapped {int(swapped)}")

        sequence_right = sequence_right and right and not swapped
        leads.append(lead)
        swings.append(swing)

    for lead in leads:
        report("i_lead_deg", lead)
    for swing in swings:
        report("swing_mvppd", swing * 1e3)
    report("seq_ok", float(sequence_right))
    report("cpu_s", sum(run[1] for run in runs.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, measure.MeasureError) as error:
        print(f"core bench failed: {error}", file=sys.stderr)
        sys.exit(1)
