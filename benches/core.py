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
# At ss, band 15, the right mode regrows at about 27 % a ns from the wrong-order drive, so the
# run must be long enough for the swing to settle.
STOP = 14e-9
CYCLES = 12
# 100 steps a cycle gave the same phase as 200 to 0.001 deg (band 15, tt)
STEPS_PER_CYCLE = 100


def core_deck(here, band):
    tank = ("ti_p", "ti_n"), ("tq_p", "tq_n")
    body = "\n".join([
        fixtures.loaded_core(here, band, VCTRL, seq_en=True),
        "* second flop with clock and data swapped: reads Q leading I",
        "xseq_swap iq_p iq_n ii_p ii_n seq_en seq_swap vbn vdd vss seqflop",
        "* drive the tanks in the wrong order, Q ahead of I, then release",
        fixtures.kick(*tank, fixtures.F_TARGET, lead="q", amplitude=3e-3, stop=KICK),
    ])
    vectors = {"out_i": "v(ck_ip)-v(ck_in)", "out_q": "v(ck_qp)-v(ck_qn)",
               "seq_right": "v(seq)", "seq_swapped": "v(seq_swap)"}
    step = 1 / (fixtures.F_TARGET * STEPS_PER_CYCLE)
    return simulate.deck(here, f"core from Q-leads-I start, band {band}", body, vectors, STOP, step)


def main():
    here = simulate.corner()
    progress(f"core bench at {here.name}, seed {here.seed}: bands {BANDS}, started Q ahead of I")
    runs = simulate.run_all(here, {f"band{band:02d}": core_deck(here, band) for band in BANDS})

    sequence_right = True
    leads, swings = [], []
    for band in BANDS:
        waves = runs[f"band{band:02d}"][0]
        time = waves["time"]
        lead = measure.lead_deg(time, waves["out_i"], waves["out_q"], cycles=CYCLES)
        period = 1 / measure.frequency(time, waves["out_i"], cycles=CYCLES)
        swing = min(measure.swing_ppd(time, waves[name], start=time[-1] - 4 * period)
                    for name in ("out_i", "out_q"))
        right = waves["seq_right"][-1] > here.vdd / 2
        swapped = waves["seq_swapped"][-1] > here.vdd / 2
        progress(f"band {band}: I leads Q by {lead:.2f} deg, {swing * 1e3:.0f} mVppd, "
                 f"flop reads {int(right)} and swapped {int(swapped)}")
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
