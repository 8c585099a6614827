#!/usr/bin/env python3
# Drawn core bench

import sys

import core
import measure
import simulate
from simulate import progress, report

# The configuration of the drawn core holds only qvco, so the stages around it come from their
# schematics here.
AROUND = ("cells/cmlbuf.spice", "cells/cmldiv2.spice", "cells/seqflop.spice", "cells/bias.spice")
# The nominal phase at 10 ns lies within 0.03 deg of a 20 ns run at every corner
STOP = 10e-9


def main():
    here = simulate.corner()
    progress(f"drawn core bench at {here.name}: bands {core.BANDS}, started Q ahead of I")
    decks = {f"band{band:02d}": core.core_deck(here, band, stop=STOP, swapped_flop=False,
                                               includes=AROUND)
             for band in core.BANDS}
    runs = simulate.run_all(here, decks)

    # print each band's lead, so the row holds the worse one
    leads = []
    for band in core.BANDS:
        lead, swing = core.settled_figures(runs[f"band{band:02d}"][0], band)
        progress(f"band {band}: I leads Q by {lead:.2f} deg, {swing * 1e3:.0f} mVppd")
        leads.append(lead)
    for lead in leads:
        report("i_lead_deg", lead)
    report("cpu_s", sum(run[1] for run in runs.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, measure.MeasureError) as error:
        print(f"drawn core bench failed: {error}", file=sys.stderr)
        sys.exit(1)
