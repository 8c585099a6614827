#!/usr/bin/env python3
# Quadrature core bench

import sys

import fixtures
import measure
import oscillator
import simulate
from simulate import progress, report

BANDS = (0, 15)
VCTRL = 0.60
STOP = 15e-9
CYCLES = 16


def core_deck(here, band):
    tank = ("xclock.ti_p", "xclock.ti_n"), ("xclock.tq_p", "xclock.tq_n")
    controls = dict(oscillator.enables(band, False), seq_en=1)
    body = "\n".join([
        fixtures.supplies(here),
        fixtures.levels(here, **controls),
        f"vfix vctrl 0 {VCTRL}",
        fixtures.clock_generator(),
        "* second flop with clock and data swapped: reads Q leading I",
        "xseq_swap xclock.iq_p xclock.iq_n xclock.ii_p xclock.ii_n seq_en seq_swap vbn vdd vss seqflop",
        "* kick in the wrong order: Q ahead of I",
        fixtures.kick(*tank, fixtures.F_TARGET, lead="q"),
    ])
    vectors = {"out_i": "v(ck_ip)-v(ck_in)", "out_q": "v(ck_qp)-v(ck_qn)",
               "seq_right": "v(seq)", "seq_swapped": "v(seq_swap)"}
    step = 1 / (fixtures.F_TARGET * 200)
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
