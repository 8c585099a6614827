#!/usr/bin/env python3
# Half-rate divider and buffer bench

import sys

import fixtures
import measure
import simulate
from simulate import progress, report

# At 5 ns every corner and seed read the lead within 0.005 deg and the swing within 1.8 mV of 8 ns
STOP = 5e-9
CYCLES = 8
# 50 steps a 5.76 GHz cycle keep the lead within 0.005 deg of a 400-step run, because it is taken
# from two driven edges and no oscillator phase builds up over the run
STEPS_PER_CYCLE = 50
SOURCE_OHMS = 50
SWING = 0.7


def halfrate_deck(here):
    common = here.vdd - 0.15
    amplitude = SWING / 4
    frequency = fixtures.F_TARGET
    body = "\n".join([
        fixtures.supplies(here),
        fixtures.levels(here, half_en=1),
        "xmain_bias vbn vbp vhold vlo vhi vdd vss bias",
        "* tank-like 5.76 GHz source",
        f"vtank_p tank_p_source 0 sin({common} {amplitude} {frequency})",
        f"vtank_n tank_n_source 0 sin({common} {-amplitude} {frequency})",
        f"rtank_p tank_p_source tank_p {SOURCE_OHMS}",
        f"rtank_n tank_n_source tank_n {SOURCE_OHMS}",
        "* int Q buffer, D3 and the two half-rate output buffers",
        "xint tank_p tank_n iq_p iq_n half_en vbn vdd vss cmlbuf",
        "xd3 iq_p iq_n d3_ip d3_in d3_qp d3_qn half_en vbn vdd vss cmldiv2 scale=3",
        "xhout_i d3_ip d3_in hck_ip hck_in half_en vbn vdd vss cmlbuf pair=3.5",
        "xhout_q d3_qp d3_qn hck_qp hck_qn half_en vbn vdd vss cmlbuf pair=3.5",
        "xser_hi hck_ip hck_in sbn vdd_ser vss serload",
        "xser_hq hck_qp hck_qn sbn vdd_ser vss serload",
        "* estimated wire loads, as in the top netlist",
        "cw_iq_p iq_p vss 15f",
        "cw_iq_n iq_n vss 15f",
        "cw_d3_ip d3_ip vss 8f",
        "cw_d3_in d3_in vss 8f",
        "cw_d3_qp d3_qp vss 8f",
        "cw_d3_qn d3_qn vss 8f",
        "* tip the symmetric divider so it cannot stay balanced",
        f".ic v(d3_ip)={here.vdd} v(d3_in)={here.vdd - 0.3:.3f}",
    ])
    vectors = {"half_i": "v(hck_ip)-v(hck_in)", "half_q": "v(hck_qp)-v(hck_qn)"}
    step = 1 / (fixtures.F_TARGET * STEPS_PER_CYCLE)
    return simulate.deck(here, "half-rate path", body, vectors, STOP, step)


def main():
    here = simulate.corner()
    progress(f"halfrate bench at {here.name}, seed {here.seed}")
    waves, cpu = simulate.run(here, "halfrate", halfrate_deck(here))
    time = waves["time"]
    lead = measure.lead_deg(time, waves["half_i"], waves["half_q"], cycles=CYCLES)
    frequency = measure.frequency(time, waves["half_i"], cycles=CYCLES)
    swing = min(measure.swing_ppd(time, waves[name], start=time[-1] - 4 / frequency)
                for name in ("half_i", "half_q"))
    progress(f"{frequency / 1e9:.4f} GHz, I leads Q by {lead:.2f} deg, {swing * 1e3:.0f} mVppd")
    if abs(frequency - fixtures.F_TARGET / 2) > 0.01 * fixtures.F_TARGET:
        raise simulate.SimulationError(f"D3 runs at {frequency / 1e9:.4f} GHz, not half the input")
    report("i_lead_deg", lead)
    report("swing_mvppd", swing * 1e3)
    report("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, measure.MeasureError) as error:
        print(f"halfrate bench failed: {error}", file=sys.stderr)
        sys.exit(1)
