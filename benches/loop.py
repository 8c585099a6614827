#!/usr/bin/env python3
# Closed-loop bench

import concurrent.futures
import os
import re
import sys

import numpy as np

import fixtures
import measure
import model
import oscillator
import simulate
from simulate import progress, report

MODES = ("full", "half")
# Every corner is within 10 ps of its final error by 1.41 us, so 1.6 us leaves the 32 cycles that the
# lock figure reads settled (doc/loop.md)
SETTLE_STOP = 1.6e-6
SETTLE_ERROR = 1e-9
# A 200 ps step held the lock figures within 0.15 ps (mean) and 0.85 ps (spread) of 100 ps at every
# corner, on 10 to 12 % fewer points. trtol 20 moved the spread by up to 2 ps (doc/loop.md).
SETTLE_MAX_STEP = 200e-12
STEP = 100e-12
TRAN_CYCLES = 10
# The run stops this long after the tenth counted reference edge, once fb's edge and the pump pulse
# are past. The half cycle after it that the run used to hold was read only by the final vctrl.
TRAN_TAIL = 0.5e-9
STEPS_PER_VCO_CYCLE = 50
# trtol 20 moved the step-minus-twin difference by at most 0.53 ps against trtol 15 at tt and ff
# (doc/loop.md), inside the 1 ps that the comparison with the model can take, for 12 % fewer points.
# reltol 1e-3 with trtol 2 keeps that truncation tolerance, and so the points, and loosens only
# Newton's tolerance: at tt the difference moved by at most 0.14 ps, for about 6 % less CPU.
# KLU takes about 10 % off a run of the whole loop with the same points, though it slows the small
# decks of the fits.
TRAN_OPTIONS = "klu reltol=1e-3 trtol=2 gminsteps=0 noopiter"
AGREE_CYCLES = 4
SETTLE_FIT_NAME = "settle.fit"
# the model's first error must sit on the transistors' to this, or the preset went wrong
SETTLE_START_TOLERANCE = 1e-12


def mode():
    name = os.environ.get("NQ_MODE", "full")
    if name not in MODES:
        raise simulate.SimulationError(f"mode {name!r}: valid modes are {', '.join(MODES)}")
    return name


# Detector flops and reset chain idle, neither output high
# dm1 low and dm2 high match fb high, as in the ten-cycle runs. Where fb starts low, the master's
# precharge overrides them at the first step and dq stays low.
PFD_IDLE = {"us1": 1, "uq": 0, "um1": 1, "um2": 0, "ds1": 1, "dq": 0, "dm1": 0, "dm2": 1,
            "r0": 1, "rst": 0, "rstb": 1}


def pfd_idle(here, instance):
    """Node presets that start the detector idle, where its operating point could hold either flop set."""
    return " ".join(f"v({instance}.{node})={here.vdd * level:.3f}" for node, level in PFD_IDLE.items())


# Settling run: transistor pfd, cp, lf and bias, fitted oscillator and dividers

def settle_deck(here, fit, max_step=SETTLE_MAX_STEP):
    first_fb = 2e-9
    cycles = int(SETTLE_STOP * fixtures.F_REF) + 1
    edges = fixtures.reference_edges(first_fb + SETTLE_ERROR, cycles)
    body = "\n".join([
        fixtures.supplies(here, serializer=False),
        fixtures.levels(here, cp_en=1, hold=0),
        fixtures.pump_path(),
        fixtures.reference(here, edges, stop=SETTLE_STOP),
        oscillator.behavioural(here, fit, first_fb),
        ".ic " + pfd_idle(here, "xpfd"),
    ])
    vectors = {"ref_in": "v(ref_buf)", "fb_in": "v(fb)", "control": "v(vctrl)"}
    return simulate.deck(here, "settling run", body, vectors, SETTLE_STOP, max_step)


def settle_run(here, fit):
    """The settling run, repeated once at half the maximum step where ngspice stops on a step too small.

    A 200 ps step can land on the fitted divider's edge, about 90 ps wide, and in rare runs ngspice
    then stops (tt, the start at 0.57999 V, where 0.57998 and 0.58000 V run through). 100 ps reads the
    lock figures within 0.15 ps of 200 ps. The CPU of both runs is returned.
    """
    try:
        return simulate.run(here, "settle", settle_deck(here, fit))
    except simulate.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        progress(f"settle stopped on a step too small, repeated at {SETTLE_MAX_STEP / 2 * 1e12:.0f} ps")
        waves, cpu = simulate.run(here, "settle", settle_deck(here, fit, SETTLE_MAX_STEP / 2))
        return waves, cpu + error.cpu


# Ten reference cycles on transistors, from lock, with and without a phase step

# Filter at tt, for a check without the corner's own figures
CAPACITANCE = {"zn": 55.4e-12, "vctrl": 1.02e-12}
AGREE_CHARGE = 3e-15
# the lock row's limit on the mean phase error, held by the twin's static error as well
STATIC_LIMIT = 50e-12


def tran_deck(here, band, fit, half, step):
    """Every block as transistors, with the pump enabled and the detector idle from the operating point.

    The first reference edge reaches ref_buf at the anchor fb edge of the fit, and fb has no rising
    edge before it, so the detector's first event is a locked one. The cycles are counted from half
    a cycle after the anchor, and the step delays the reference from the second of them.
    """
    tank = ("xpll.xclock.ti_p", "xpll.xclock.ti_n"), ("xpll.xclock.tq_p", "xpll.xclock.tq_n")
    period = 1 / fixtures.F_REF
    start = fit["anchor"] + period / 2
    edges = fixtures.reference_edges(fit["anchor"] - fit["ref_delay"], TRAN_CYCLES + 2)
    edges[edges > start + period] += step
    stop = fit["anchor"] + TRAN_CYCLES * period + TRAN_TAIL
    controls = oscillator.enables(band, half)
    body = "\n".join([
        fixtures.supplies(here, bias="xpll.vbn"),
        fixtures.levels(here, hold=0, cp_en=1, **controls),
        "xpll ref fb fb2 clk90 seq lo hi ck_ip ck_in ck_qp ck_qn hck_ip hck_in hck_qp hck_qn",
        "+ b0 b1 b2 b3 core_en cp_en hold full_en half_en seq_en vdd vss nelquad",
        *fixtures.serializer_loads(),
        fixtures.reference(here, edges, stop=stop),
        fixtures.kick(*tank, fixtures.F_TARGET, lead="i"),
        f".ic v(xpll.vctrl)={fit['v_lock']:.5f} {oscillator.divider_preset('xpll.xclock', here.vdd)}",
        ".ic " + pfd_idle(here, "xpll.xpfd"),
    ])
    vectors = {"tank_i": "v(xpll.xclock.ti_p)-v(xpll.xclock.ti_n)", "ref_in": "v(xpll.ref_buf)",
               "fb_in": "v(fb)", "control": "v(xpll.vctrl)", "integral": "v(xpll.xlf.zn)",
               "supply": "-i(vsupply)"}
    step_time = 1 / (fixtures.F_TARGET * STEPS_PER_VCO_CYCLE)
    deck = simulate.deck(here, f"ten-cycle run, step {step * 1e12:.0f} ps", body, vectors, stop,
                         step_time, options=TRAN_OPTIONS)
    return deck, start


def filter_charges(time, control, integral, ref_edges, capacitance=CAPACITANCE):
    """Charge that the pump leaves on the filter in each reference cycle.

    The filter is read half a cycle after each reference edge, when the pump is idle, and the
    charge is C1 times the change on its plate plus C2 times the change on vctrl, so the
    sharing through R does not move it.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2:
        raise measure.MeasureError("filter charge: fewer than two reference edges")
    reads = np.concatenate([ref_edges[:1] - 0.5 / fixtures.F_REF, ref_edges + 0.5 / fixtures.F_REF])
    if reads[0] < time[0]:
        raise measure.MeasureError("filter charge: the first edge comes within half a cycle of the start")
    reads = reads[reads <= time[-1]]
    if reads.size < 2:
        raise measure.MeasureError("filter charge: the run holds no whole cycle")
    stored = (capacitance["zn"] * np.interp(reads, time, integral)
              + capacitance["vctrl"] * np.interp(reads, time, control))
    return np.diff(stored)


def tran_figures(here, waves, start, blocks):
    time = waves["time"]
    all_ref = measure.crossings(time, waves["ref_in"], here.vdd / 2)
    ref_edges = all_ref[all_ref > start]
    fb_edges = measure.crossings(time, waves["fb_in"], here.vdd / 2)
    fb_edges = fb_edges[fb_edges > start - 0.2e-9]
    vco_edges = measure.crossings(time, waves["tank_i"], 0.0)
    counts = measure.cycle_counts(vco_edges, fb_edges)
    errors = measure.phase_errors(ref_edges, fb_edges)

    # charge each cycle against what its phase error asks, from the anchor edge on
    all_fb = measure.crossings(time, waves["fb_in"], here.vdd / 2)
    capacitance = {"zn": blocks["c1"], "vctrl": blocks["c2"]}
    charged = filter_charges(time, waves["control"], waves["integral"], all_ref, capacitance)
    asked = (blocks["icp_up"] + blocks["icp_dn"]) / 2 * measure.phase_errors(all_ref, all_fb)[:charged.size]
    power = measure.average_power(time, waves["supply"], here.vdd, start, time[-1])

    # rising edges at the detector, 20 to 80 %
    after = time > start
    rises = {name: measure.transition_times(time[after], waves[name][after], 0.2 * here.vdd,
                                            0.8 * here.vdd)
             for name in ("ref_in", "fb_in")}
    return dict(counts=counts, errors=errors, power=power, vctrl=float(waves["control"][-1]),
                charged=charged, asked=asked, edges=all_ref[:charged.size],
                ref_rise=float(np.max(rises["ref_in"])), fb_rise=float(np.max(rises["fb_in"])))


def _before_step(twin, start):
    before = twin["edges"] <= start + 1 / fixtures.F_REF
    if not np.any(before) or np.all(before):
        raise measure.MeasureError("pump start: the twin needs cycles before and after the step")
    return before


def steady_gap(twin, start):
    """The twin's charge gap a cycle from the step's time on (median).

    The gap is the filter's charge less the charge that the phase error asks for.
    """
    before = _before_step(twin, start)
    gaps = np.asarray(twin["charged"]) - np.asarray(twin["asked"])
    if not np.all(np.isfinite(gaps)):
        raise measure.MeasureError("charge gap: not a number in the charges")
    return float(np.median(gaps[~before]))


def static_error(gap, current):
    """Phase error (fb less ref) at which the pump leaves no charge, from the steady gap a cycle.

    A gap into vctrl that the error does not ask for must be cancelled in lock by fb leading ref,
    so a positive gap gives a negative error.
    """
    if not np.isfinite(gap) or not np.isfinite(current) or current <= 0:
        raise measure.MeasureError(f"static error: gap {gap!r} C, pump current {current!r} A")
    return -gap / current


def lock_verdict(settle_locked, count_ok, sign_ok, static):
    """lock: the settling run locked, the ten-cycle checks hold and the static error is in bounds."""
    if not np.isfinite(static):
        raise measure.MeasureError("lock: the static error is not a number")
    return bool(settle_locked and count_ok and sign_ok and abs(static) <= STATIC_LIMIT)


def pump_start(twin, start):
    """Largest departure, before the step, of the twin's charge gap from its steady value after it.

    A steady gap is a current into vctrl that the pump does not carry, or a detection offset, and a
    settled pump keeps it the same every cycle.
    """
    before = _before_step(twin, start)
    gaps = twin["charged"] - twin["asked"]
    steady = steady_gap(twin, start)
    for edge, charged, asked, early in zip(twin["edges"], twin["charged"], twin["asked"], before):
        progress(f"twin edge at {edge * 1e9:.3f} ns: filter took {charged * 1e15:+.2f} fC, "
                 f"its error asks {asked * 1e15:+.2f} fC" + (", before the step" if early else ""))
    departure = float(np.max(np.abs(gaps[before] - steady)))
    verdict = "settled" if departure <= AGREE_CHARGE else "not settled"
    progress(f"steady gap {steady * 1e15:+.2f} fC a cycle ({steady * fixtures.F_REF * 1e6:+.2f} uA "
             f"into vctrl), pump {verdict} before the step, largest departure {departure * 1e15:.2f} fC")
    return departure


# Model comparison

def model_errors(text):
    """Phase error a reference cycle from the lines 'cycle K error_ps E vctrl_v V' of step_run."""
    cycles = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["cycle"]:
            continue
        if len(fields) != 6 or fields[2] != "error_ps" or fields[4] != "vctrl_v":
            raise measure.MeasureError(f"step run: garbled line {line!r}")
        try:
            cycles.append((int(fields[1]), float(fields[3]) * 1e-12))
        except ValueError:
            raise measure.MeasureError(f"step run: garbled line {line!r}") from None
    numbers = [number for number, _ in cycles]
    if not cycles or numbers != list(range(numbers[0], numbers[0] + len(numbers))):
        raise measure.MeasureError(f"step run: cycles {numbers} are not in sequence")
    errors = np.array([error for _, error in cycles])
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("step run: an error is not finite")
    return errors


def model_step(here, band, v_start, fit_path, cycles):
    """The model's stepped less twin response, from the same band and preset as the transistors."""
    binary = model.compile_bench(here, "step_run", controller=False)
    errors, cpu = {}, 0.0
    for name, step in (("model_step", STEP), ("model_twin", 0.0)):
        arguments = [f"+fit={fit_path}", f"+band={band}", f"+v_start={v_start:.6f}",
                     f"+step_ps={step * 1e12:.3f}", f"+cycles={cycles}"]
        text, status, seconds = model.run_vvp(binary, arguments, here.folder / f"{name}.log")
        cpu += seconds
        if status != 0:
            raise simulate.SimulationError(f"{name}: step run failed (exit {status}); see {name}.log")
        errors[name] = model_errors(text)
    return measure.stepped_cycles(errors["model_step"], errors["model_twin"], STEP), cpu


def settle_capacitance(filter_c2):
    """C2 of the settling run: the filter's own and the wire that the pump path puts on vctrl.

    The settling run's oscillator is behavioural and puts no varactor load on vctrl, so the fit's
    C2, which carries the core's load, would give the model a slower fast pole than the run has.
    """
    wires = re.findall(r"^cw_vctrl vctrl vss (\d+(?:\.\d*)?)f$", fixtures.pump_path(), re.MULTILINE)
    if len(wires) != 1:
        raise simulate.SimulationError("the pump path no longer holds one cw_vctrl wire in fF")
    return filter_c2 + float(wires[0]) * 1e-15


def settle_start(ref_edges, fb_edges, errors):
    """First fb edge and the first phase error of the settling run, for the model's preset."""
    if ref_edges.size == 0 or fb_edges.size == 0 or errors.size != ref_edges.size:
        raise measure.MeasureError("settling start: no edges, or errors that do not match them")
    first_fb = float(fb_edges[np.argmin(np.abs(fb_edges - ref_edges[0]))])
    first_error = float(errors[0])
    if not np.isclose(first_fb - ref_edges[0], first_error, rtol=0, atol=1e-15):
        raise measure.MeasureError("settling start: the first error is not the nearest fb edge's")
    return first_fb, first_error


def model_settle(here, band, v_start, fit_path, first_fb, first_error, cycles):
    """The model's phase error at every reference edge of the settling run, from the same preset."""
    binary = model.compile_bench(here, "step_run", controller=False)
    arguments = [f"+fit={fit_path}", f"+band={band}", f"+v_start={v_start:.5f}",
                 f"+fb_ns={first_fb * 1e9:.6f}", f"+error_ps={first_error * 1e12:.4f}",
                 f"+cycles={cycles}"]
    text, status, seconds = model.run_vvp(binary, arguments, here.folder / "model_settle.log")
    if status != 0:
        raise simulate.SimulationError(f"model_settle: settle run failed (exit {status}); "
                                       "see model_settle.log")
    errors = model_errors(text)
    if errors.size != cycles:
        raise measure.MeasureError(f"model_settle: {errors.size} cycles, the transistors {cycles}")
    if abs(errors[0] - first_error) > SETTLE_START_TOLERANCE:
        raise measure.MeasureError(f"model_settle: first error {errors[0] * 1e12:.2f} ps, "
                                   f"the transistors {first_error * 1e12:.2f} ps")
    return errors, seconds


def main():
    here = simulate.corner()
    half = mode() == "half"
    progress(f"loop bench at {here.name}, {mode()} mode")
    cpu = 0.0

    band, frequency, used = oscillator.band_estimate(here, half, alone=not half)
    cpu += used
    fit, used = oscillator.fit(here, band, half)
    cpu += used
    progress(f"lock point {fit['v_lock']:.4f} V, gain {fit['gain'] / 1e6:.0f} MHz/V, "
             f"anchor fb edge {fit['anchor'] * 1e9:.3f} ns")

    blocks, used = model.measure_blocks(here)
    cpu += used
    load, used = model.vctrl_load(here, band, fit["v_lock"])
    cpu += used
    filter_c2 = blocks["c2"]
    blocks["c2"] += load
    osc_global, osc_band = oscillator.fit_curves(band, fit, frequency)
    record = model.fit_record(here, blocks, osc_global, osc_band)
    record["osc_range"] = (oscillator.FIT_VCTRL[0], oscillator.FIT_VCTRL[-1])
    fit_path = here.folder / model.FIT_NAME
    model.write_fit(fit_path, record)
    model.read_fit(fit_path)
    settle_fit_path = here.folder / SETTLE_FIT_NAME
    model.write_fit(settle_fit_path, dict(record, c2=settle_capacitance(filter_c2)))
    model.read_fit(settle_fit_path)

    progress("settling run and the two ten-cycle runs, side by side")
    step_deck, enable = tran_deck(here, band, fit, half, STEP)
    twin_deck, _ = tran_deck(here, band, fit, half, 0.0)
    with concurrent.futures.ThreadPoolExecutor(max_workers=simulate.jobs()) as pool:
        futures = {"settle": pool.submit(settle_run, here, fit),
                   "tran_step": pool.submit(simulate.run, here, "tran_step", step_deck),
                   "tran_twin": pool.submit(simulate.run, here, "tran_twin", twin_deck)}
        runs = {name: future.result() for name, future in futures.items()}
    cpu += sum(run[1] for run in runs.values())
    for name, (_, seconds) in runs.items():
        progress(f"{name}: {seconds:.0f} s of CPU")

    waves = runs["settle"][0]
    ref_edges = measure.crossings(waves["time"], waves["ref_in"], here.vdd / 2)
    fb_edges = measure.crossings(waves["time"], waves["fb_in"], here.vdd / 2)
    settle_errors = measure.phase_errors(ref_edges, fb_edges)
    settle_locked, settle_mean, settle_spread = measure.lock_decision(settle_errors)

    stepped = tran_figures(here, runs["tran_step"][0], enable, blocks)
    twin = tran_figures(here, runs["tran_twin"][0], enable, blocks)
    cycles = min(stepped["errors"].size, twin["errors"].size)
    difference, correction = measure.step_response(stepped["errors"][:cycles],
                                                   twin["errors"][:cycles], STEP)
    drift = float(np.polyfit(np.arange(twin["errors"].size), twin["errors"], 1)[0])
    counts = np.concatenate([stepped["counts"], twin["counts"]])
    count_ok, sign_ok = measure.ten_cycle_checks(counts, correction,
                                                 stepped["vctrl"] - twin["vctrl"], STEP,
                                                 fixtures.N_DIV)
    start_gap = pump_start(twin, enable)
    gap = steady_gap(twin, enable)
    static = static_error(gap, (blocks["icp_up"] + blocks["icp_dn"]) / 2)
    progress(f"twin: static phase error {static * 1e12:+.1f} ps, rising edges at the detector "
             f"ref_buf {twin['ref_rise'] * 1e12:.0f} ps, fb {twin['fb_rise'] * 1e12:.0f} ps (20 to 80 %)")
    locked = lock_verdict(settle_locked, count_ok, sign_ok, static)

    report("lock", float(locked))
    report("settle_band", band)
    report("settle_gain_mhz_per_v", fit["gain"] / 1e6)
    report("settle_wide_gain_mhz_per_v", fit["wide_gain"] / 1e6)
    report("settle_vctrl_v", float(waves["control"][-1]))
    report("settle_error_mean_ps", settle_mean * 1e12)
    report("settle_error_spread_ps", settle_spread * 1e12)
    report("settle_lock", float(settle_locked))
    report("tran_count_min", float(counts.min()))
    report("tran_count_max", float(counts.max()))
    report("tran_correction_ps", float(correction[-1]) * 1e12)
    report("tran_vctrl_step_mv", (stepped["vctrl"] - twin["vctrl"]) * 1e3)
    report("tran_twin_drift_ps", drift * 1e12)
    report("tran_twin_start_gap_fc", start_gap * 1e15)
    report("tran_twin_gap_fc", gap * 1e15)
    report("tran_static_error_ps", static * 1e12)
    report("tran_ref_rise_ps", twin["ref_rise"] * 1e12)
    report("tran_fb_rise_ps", twin["fb_rise"] * 1e12)
    report("power_mw", twin["power"] * 1e3)

    # the model from the same band and preset
    transistor = measure.stepped_cycles(stepped["errors"][:cycles], twin["errors"][:cycles], STEP)
    try:
        response, used = model_step(here, band, fit["v_lock"], fit_path, TRAN_CYCLES + 2)
        cpu += used
        if response.size < transistor.size:
            raise measure.MeasureError(f"the model gives {response.size} stepped cycles, "
                                       f"the transistors {transistor.size}")
        response = response[:transistor.size]
        for index, (ours, theirs) in enumerate(zip(transistor, response)):
            progress(f"stepped cycle {index}: transistors {ours * 1e12:.2f} ps, model {theirs * 1e12:.2f} ps")
        report("step_agree_pct", measure.step_agree_pct(transistor, response, STEP, AGREE_CYCLES))
        report("step_model_correction_ps", float(response[-1] + STEP) * 1e12)

        # the model over the whole settling run, from its first fb edge and error
        first_fb, first_error = settle_start(ref_edges, fb_edges, settle_errors)
        progress(f"model settling from fb at {first_fb * 1e9:.4f} ns, error {first_error * 1e12:.2f} ps, "
                 f"{settle_errors.size} cycles")
        settled, used = model_settle(here, band, fit["v_lock"], settle_fit_path, first_fb, first_error,
                                     settle_errors.size)
        cpu += used
        gaps = settled - settle_errors
        worst = int(np.argmax(np.abs(gaps)))
        progress(f"settling, largest gap at cycle {worst}: transistors {settle_errors[worst] * 1e12:.2f} ps, "
                 f"model {settled[worst] * 1e12:.2f} ps")
        report("settle_agree_pct", measure.settle_agree_pct(settle_errors, settled))
        report("settle_largest_gap_ps", float(gaps[worst]) * 1e12)
    finally:
        report("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
