#!/usr/bin/env python3
# Model bench

import concurrent.futures
import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

import fixtures
import logic
import measure
import oscillator
import simulate
from simulate import progress, report

ROOT = Path(__file__).resolve().parent.parent
TARGETS = (5.62e9, 5.90e9)
OSC_RANGE = (0.35, 0.85)
REFERENCE_BAND = 7
REFERENCE_VCTRL = (0.35, 0.475, 0.60, 0.725, 0.85)
FIRST_ANCHORS = (5, 9)
MODE_VCTRL = 0.60
OSC_STOP = 3.5e-9
OSC_STEPS_PER_CYCLE = 50
PUMP_RAMP = (0.30, 0.90)
PUMP_STOP = 300e-9
LF_LEVEL = 0.60
LF_DROP = 0.10
LF_RAMP = (2e-9, 12e-9)
HOLD_START = 0.85
HOLD_STOP = 400e-9
HOLD_FIT = (60e-9, 400e-9)
RESET_CYCLES = 3
LOAD_FREQUENCY = 1e6
FIT_NAME = "nelquad.fit"
LOCK_PHASES = 4
CORE_START_NS = 3.0
JUDGEMENT = ("freq_error_pct", "phase_settle_ps", "static_error_ps", "lock_ok")


def comparator_allowance(path=ROOT / "signoff" / "nelquad.toml"):
    """The window comparators' offset allowance (V), stated once as the max of the vwin_offset row."""
    try:
        with open(path, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    rows = [row for row in specs if row.get("name") == "vwin_offset"]
    if len(rows) != 1 or rows[0].get("unit") != "mV" or not isinstance(rows[0].get("max"), (int, float)):
        raise measure.MeasureError(f"{path}: no single vwin_offset row with a max in mV")
    allowance = float(rows[0]["max"]) * 1e-3
    if not 0 < allowance < 0.05:
        raise measure.MeasureError(f"{path}: vwin_offset allowance {allowance * 1e3:g} mV")
    return allowance


def linear_model():
    """The linear loop model in model/loop.py, loaded by path because benches/loop.py shares its name."""
    spec = importlib.util.spec_from_file_location("loop_model", ROOT / "model" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Block decks

def pump_deck(here, direction):
    """Pump and bias alone, one current on, vctrl swept slowly across the window by a source."""
    on = dict(up=1, upb=0, dn=0, dnb=1) if direction == "up" else dict(up=0, upb=1, dn=1, dnb=0)
    low, high = PUMP_RAMP
    body = "\n".join([
        fixtures.supplies(here, serializer=False),
        fixtures.levels(here, cp_en=1, hold=0, **on),
        "xmain_bias vbn vbp vhold vlo vhi vdd vss bias",
        "xcp up upb dn dnb vctrl cp_en hold vhold vbn vbp vdd vss cp",
        f"vsweep vctrl 0 pwl(0 {low} {PUMP_STOP} {high})",
    ])
    vectors = {"control": "v(vctrl)", "pump": "i(vsweep)", "low": "v(vlo)", "high": "v(vhi)",
               "level": "v(vhold)"}
    return simulate.deck(here, f"pump {direction} current", body, vectors, PUMP_STOP, 5e-9)


def filter_deck(here):
    """Two filter instances: one with its zero node held 0.1 V below the top, one ramped as a whole.

    Ramping both nodes of the second together keeps R out of its currents, so the top takes C2 and
    the zero node C1. The swing is 0.1 V around mid window.
    """
    start, stop = LF_RAMP
    ramp = f"pwl(0 {LF_LEVEL - LF_DROP / 2} {start} {LF_LEVEL - LF_DROP / 2} {stop} {LF_LEVEL + LF_DROP / 2})"
    body = "\n".join([
        "vground vss 0 0",
        "xlf_r top_r vss lf",
        f"vtop_r top_r 0 {LF_LEVEL}",
        f"vzero_r xlf_r.zn 0 {LF_LEVEL - LF_DROP}",
        "xlf_c top_c vss lf",
        f"vtop_c top_c 0 {ramp}",
        f"vzero_c xlf_c.zn 0 {ramp}",
    ])
    vectors = {"resistor": "-i(vtop_r)", "top": "-i(vtop_c)", "zero": "-i(vzero_c)"}
    return simulate.deck(here, "loop filter", body, vectors, stop + 1e-9, 0.1e-9)


def hold_deck(here):
    """Pump, bias and filter with hold closed, from vctrl and C1 at the top of the window."""
    body = "\n".join([
        fixtures.supplies(here, serializer=False),
        fixtures.levels(here, cp_en=1, hold=1, up=0, upb=1, dn=0, dnb=1),
        "xmain_bias vbn vbp vhold vlo vhi vdd vss bias",
        "xcp up upb dn dnb vctrl cp_en hold vhold vbn vbp vdd vss cp",
        "xlf vctrl vss lf",
        "cw_vctrl vctrl vss 20f",
        f".ic v(vctrl)={HOLD_START} v(xlf.zn)={HOLD_START} v(xlf.r1)={HOLD_START}",
    ])
    return simulate.deck(here, "hold settling", body, {"control": "v(vctrl)"}, HOLD_STOP, 2e-9)


def reset_deck(here):
    """Detector driven on both inputs by the same clock through their buffers, loaded by the pump,
    vctrl held mid window."""
    edges = fixtures.reference_edges(2e-9, RESET_CYCLES)
    stop = edges[-1] + 1 / fixtures.F_REF
    feedback = fixtures.reference(here, edges, node="fb_div", stop=stop)
    feedback = feedback.replace("ref_pad", "fb_pad").replace("vref_source", "vfb_source")
    feedback = feedback.replace("rref_source", "rfb_source")
    body = "\n".join([
        fixtures.supplies(here, serializer=False),
        fixtures.levels(here, cp_en=1, hold=0),
        "xmain_bias vbn vbp vhold vlo vhi vdd vss bias",
        *fixtures.feedback_buffer(),
        *fixtures.detector_inputs(),
        "xcp up upb dn dnb vctrl cp_en hold vhold vbn vbp vdd vss cp",
        f"vmid vctrl 0 {LF_LEVEL}",
        fixtures.reference(here, edges, stop=stop),
        feedback,
    ])
    return simulate.deck(here, "detector reset", body, {"up_out": "v(up)", "dn_out": "v(dn)"},
                         stop, 20e-12)


def oscillator_deck(here, band, vctrl):
    """The loaded core at a fixed vctrl, shorter and coarser than the loop's fits."""
    return oscillator.alone_deck(here, band, vctrl, OSC_STOP, OSC_STEPS_PER_CYCLE)


def half_mode_deck(here, band, vctrl):
    """The oscillator deck in half mode: the out buffers off and D3 on, so the tanks lose the out
    buffers' load."""
    text = oscillator_deck(here, band, vctrl)
    for name, full, half in (("full_en", 1, 0), ("half_en", 0, 1)):
        line = fixtures.levels(here, **{name: full})
        if text.count(line + "\n") != 1:
            raise simulate.SimulationError(f"the oscillator deck no longer sets {name} by {line!r}")
        text = text.replace(line + "\n", fixtures.levels(here, **{name: half}) + "\n")
    title, rest = text.split("\n", 1)
    return f"{title}, half mode\n{rest}"


def mode_shift(full, half, cycles=8):
    """Frequency in half mode less that in full mode, from the I tank of two runs at one band and vctrl."""
    f_full = measure.frequency(full["time"], full["tank_i"], cycles=cycles)
    f_half = measure.frequency(half["time"], half["tank_i"], cycles=cycles)
    shift = f_half - f_full
    if not abs(shift) < 0.05 * f_full:
        raise measure.MeasureError(f"mode shift {shift / 1e6:.1f} MHz from {f_full / 1e9:.4f} GHz")
    return shift


def load_deck(here, band, vctrl):
    """Small-signal capacitance that the loaded core, the idle pump and the comparators put on vctrl."""
    core = fixtures.loaded_core(here, band, vctrl, seq_en=False)
    source = f"vfix vctrl 0 {vctrl}"
    if core.count(source) != 1:
        raise simulate.SimulationError("the loaded core no longer holds vctrl with vfix")
    core = core.replace(source, f"vfix vctrl 0 dc {vctrl} ac 1")
    core = "\n".join(line for line in core.split("\n") if not line.startswith(".ic"))
    includes = [f".include {here.header}", f".include {here.netlist}"]
    includes += [f".include {simulate.ROOT / name}" for name in simulate.MODELS]
    return "\n".join([
        f"* vctrl load, band {band}, vctrl {vctrl:.3f} V",
        *includes,
        ".option reltol=1e-4 rshunt=1e12",
        core,
        fixtures.levels(here, cp_en=1, hold=0, up=0, upb=1, dn=0, dnb=1, ref=0),
        "xcp up upb dn dnb vctrl cp_en hold vhold vbn vbp vdd vss cp",
        # clocked from the reference as the top clocks it, held low (deciding) for the small-signal point
        "xwin vctrl vlo vhi ref lo hi vdd vss vwin",
        ".control",
        f"ac lin 1 {LOAD_FREQUENCY:.6g} {LOAD_FREQUENCY:.6g}",
        f"let c_load = abs(imag(i(vfix))) / (2 * pi * {LOAD_FREQUENCY:.6g})",
        "print c_load",
        ".endc",
        ".end",
        "",
    ])


def vctrl_load(here, band, vctrl):
    """Capacitance on vctrl beside the filter's C2, at one band and level."""
    values, cpu = simulate.run_scalars(here, "load", load_deck(here, band, vctrl), ["c_load"])
    load = values["c_load"]
    if not 0 < load < 10e-12:
        raise measure.MeasureError(f"vctrl load {load:.3g} F")
    progress(f"vctrl load {load * 1e12:.3f} pF at band {band}, {vctrl:.3f} V")
    return load, cpu


# Block figures

def pump_figures(up_waves, down_waves):
    """Pump currents over the window and the bias taps at the operating point."""
    taps = {name: float(up_waves[key][0]) for name, key in
            (("v_lo", "low"), ("v_hi", "high"), ("v_hold", "level"))}
    if not 0 < taps["v_lo"] < taps["v_hold"] < taps["v_hi"]:
        raise measure.MeasureError(f"bias taps out of order: {taps}")
    currents = {}
    for name, waves, sign in (("icp_up", up_waves, 1), ("icp_dn", down_waves, -1)):
        inside = (waves["control"] >= taps["v_lo"]) & (waves["control"] <= taps["v_hi"])
        if np.count_nonzero(inside) < 3:
            raise measure.MeasureError(f"{name}: fewer than 3 points inside the window")
        currents[name] = float(np.mean(sign * waves["pump"][inside]))
        if currents[name] <= 0:
            raise measure.MeasureError(f"{name} is {currents[name]:.3g} A")
    return dict(taps, **currents)


def filter_figures(waves):
    start, stop = LF_RAMP
    time = waves["time"]
    middle = (time > start + 0.2 * (stop - start)) & (time < stop - 0.2 * (stop - start))
    slope = LF_DROP / (stop - start)
    resistance = LF_DROP / float(np.mean(waves["resistor"]))
    c2 = float(np.mean(waves["top"][middle])) / slope
    c1 = float(np.mean(waves["zero"][middle])) / slope
    if not (resistance > 0 and c1 > 0 and c2 > 0):
        raise measure.MeasureError(f"filter: R {resistance:.3g}, C1 {c1:.3g}, C2 {c2:.3g}")
    return dict(r_filter=resistance, c1=c1, c2=c2)


def hold_tau(waves, level):
    """Time constant of vctrl settling to the hold level, from the slope of its log distance."""
    time, control = waves["time"], waves["control"]
    inside = (time >= HOLD_FIT[0]) & (time <= HOLD_FIT[1])
    distance = control[inside] - level
    if np.count_nonzero(inside) < 3 or np.any(distance <= 0):
        raise measure.MeasureError("hold: vctrl does not stay above the hold level")
    slope = np.polyfit(time[inside], np.log(distance), 1)[0]
    if slope >= 0:
        raise measure.MeasureError("hold: vctrl does not settle")
    return float(-1 / slope)


def reset_pulse(waves, vdd):
    """Mean time a cycle that up and dn are both high, over the last two cycles."""
    time = waves["time"]
    both = np.minimum(waves["up_out"], waves["dn_out"])
    rises = measure.crossings(time, both, vdd / 2, "rise")
    falls = measure.crossings(time, both, vdd / 2, "fall")
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if len(widths) < 2:
        raise measure.MeasureError(f"reset pulse: {len(widths)} pulses")
    return float(np.mean(widths[-2:]))


# Oscillator fit

def spline_slope(x, y):
    """Slope of the not-a-knot cubic spline through the points, as a function of x.

    It is exact for a cubic, and follows a peaked curve that a single cubic flattens.
    """
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 4 or x.size != y.size:
        raise measure.MeasureError(f"spline: {x.size} abscissas for {y.size} values, at least 4 needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.any(np.diff(x) <= 0):
        raise measure.MeasureError("spline: abscissas must be finite and rising")
    h = np.diff(x)
    slopes = np.diff(y) / h

    # second-derivative halves c at every point, third-derivative continuity at both ends
    system = np.zeros((x.size, x.size))
    right = np.zeros(x.size)
    for index in range(1, x.size - 1):
        system[index, index - 1:index + 2] = h[index - 1], 2 * (h[index - 1] + h[index]), h[index]
        right[index] = 3 * (slopes[index] - slopes[index - 1])
    system[0, :3] = h[1], -(h[0] + h[1]), h[0]
    system[-1, -3:] = h[-1], -(h[-2] + h[-1]), h[-2]
    c = np.linalg.solve(system, right)
    b = slopes - h * (2 * c[:-1] + c[1:]) / 3
    d = np.diff(c) / (3 * h)

    def slope(v):
        v = np.asarray(v, dtype=float)
        index = np.clip(np.searchsorted(x, v) - 1, 0, x.size - 2)
        offset = v - x[index]
        return b[index] + 2 * c[index] * offset + 3 * d[index] * offset ** 2
    return slope


class Oscillator:
    """1/f^2 = a_band + G(v): the varactor's share G is taken on the reference band, and each measured
    band gets its own offset from one run at the hold level.

    Frequencies and the fit file use a cubic G, which holds every run to about a MHz. The gain uses the
    slope of a spline through the reference runs instead, because the cubic's slope flattens the
    varactor's peak: at ff it read 378 MHz/V on band 6 where runs every 25 mV read 384.
    """

    def __init__(self, reference_band, reference_points):
        volts = np.array([v for v, _ in reference_points])
        inverse = np.array([1 / f ** 2 for _, f in reference_points])
        if volts.size < 5:
            raise measure.MeasureError("oscillator: fewer than 5 reference points")
        order = np.argsort(volts)
        coefficients = np.polyfit(volts, inverse, 3)
        self.g = np.array([coefficients[2], coefficients[1], coefficients[0]])
        self.slope = spline_slope(volts[order], inverse[order])
        self.offsets = {reference_band: float(coefficients[3])}
        self.residual = float(np.max(np.abs(self.frequency(reference_band, volts)
                                            - np.array([f for _, f in reference_points]))))

    def varactor(self, v):
        v = np.asarray(v, dtype=float)
        return self.g[0] * v + self.g[1] * v ** 2 + self.g[2] * v ** 3

    def anchor(self, band, v, frequency):
        self.offsets[band] = float(1 / frequency ** 2 - self.varactor(v))

    def global_fit(self):
        bands = np.array(sorted(self.offsets), dtype=float)
        offsets = np.array([self.offsets[int(band)] for band in bands])
        if bands.size < 2:
            raise measure.MeasureError("oscillator: fewer than two measured bands")
        slope, intercept = np.polyfit(bands, offsets, 1)
        return float(intercept), float(slope)

    def frequency(self, band, v):
        if band in self.offsets:
            offset = self.offsets[band]
        else:
            intercept, slope = self.global_fit()
            offset = intercept + slope * band
        return (offset + self.varactor(v)) ** -0.5

    def gain(self, band, v):
        """Local KVCO (Hz/V): df/dv = -f^3 / 2 * dG/dv."""
        return -0.5 * self.frequency(band, v) ** 3 * self.slope(v)

    def band_cubic(self, band):
        grid = np.linspace(*OSC_RANGE, 51)
        coefficients = np.polyfit(grid, self.frequency(band, grid), 3)
        error = np.max(np.abs(np.polyval(coefficients, grid) - self.frequency(band, grid)))
        if error > 0.5e6:
            raise measure.MeasureError(f"band {band}: cubic misses the curve by {error / 1e6:.2f} MHz")
        return coefficients[::-1]

    def pickable(self, v_lo, v_hi):
        """Bands whose window range meets the target range, so a search can end on them."""
        bands = []
        for band in range(16):
            low, high = sorted(self.frequency(band, np.array([v_lo, v_hi])))
            if low <= TARGETS[1] and high >= TARGETS[0]:
                bands.append(band)
        if not bands:
            raise measure.MeasureError("no band reaches the target range inside the window")
        return bands


def measure_oscillator(here, v_hold):
    """Reference band across the window, then every band the search can pick at the hold level.

    One more run of the reference band in half mode gives the mode shift against the full-mode run
    at the same level. Returns the oscillator, the shift (Hz) and the CPU seconds.
    """
    cpu = 0.0
    decks = {f"osc_b{REFERENCE_BAND}_{index}": oscillator_deck(here, REFERENCE_BAND, v)
             for index, v in enumerate(REFERENCE_VCTRL)}
    decks.update({f"osc_b{band}_hold": oscillator_deck(here, band, v_hold) for band in FIRST_ANCHORS})
    full_name = f"osc_b{REFERENCE_BAND}_{REFERENCE_VCTRL.index(MODE_VCTRL)}"
    decks[f"osc_b{REFERENCE_BAND}_half"] = half_mode_deck(here, REFERENCE_BAND, MODE_VCTRL)
    progress(f"oscillator: band {REFERENCE_BAND} at {len(REFERENCE_VCTRL)} levels and in half mode "
             f"at {MODE_VCTRL:.3f} V, bands {FIRST_ANCHORS} at {v_hold:.3f} V")
    runs = simulate.run_all(here, decks)
    cpu += sum(seconds for _, seconds in runs.values())
    progress("CPU: " + ", ".join(f"{name} {seconds:.1f} s" for name, (_, seconds) in runs.items()))

    def read(name):
        waves = runs[name][0]
        return measure.frequency(waves["time"], waves["tank_i"], cycles=8)

    points = [(v, read(f"osc_b{REFERENCE_BAND}_{index}")) for index, v in enumerate(REFERENCE_VCTRL)]
    for v, frequency in points:
        progress(f"band {REFERENCE_BAND} at {v:.3f} V: {frequency / 1e9:.4f} GHz")
    oscillator = Oscillator(REFERENCE_BAND, points)
    for band in FIRST_ANCHORS:
        oscillator.anchor(band, v_hold, read(f"osc_b{band}_hold"))
    shift = mode_shift(runs[full_name][0], runs[f"osc_b{REFERENCE_BAND}_half"][0])
    progress(f"band {REFERENCE_BAND} at {MODE_VCTRL:.3f} V: half mode {shift / 1e6:+.2f} MHz from full mode")
    return oscillator, shift, cpu


def complete_bands(here, oscillator, taps):
    """Measure any band the search can pick that has no run yet, until none is left."""
    cpu = 0.0
    for _ in range(3):
        missing = [band for band in oscillator.pickable(taps["v_lo"], taps["v_hi"])
                   if band not in oscillator.offsets]
        if not missing:
            return cpu
        progress(f"oscillator: bands {missing} at {taps['v_hold']:.3f} V")
        runs = simulate.run_all(here, {f"osc_b{band}_hold": oscillator_deck(here, band, taps["v_hold"])
                                       for band in missing})
        for band in missing:
            waves, seconds = runs[f"osc_b{band}_hold"]
            cpu += seconds
            oscillator.anchor(band, taps["v_hold"], measure.frequency(waves["time"], waves["tank_i"], cycles=8))
    raise measure.MeasureError("the set of bands the search can pick does not settle")


# Fit file

SCALARS = ("vdd", "f_ref", "n_div", "icp_up", "icp_dn", "pfd_reset", "r_filter", "c1", "c2",
           "v_lo", "v_hi", "v_hold", "hold_tau", "mode_shift_hz")


def write_fit(path, fit):
    comment = "# nelquad fit, generated by the model or loop bench from the block runs in this folder"
    if not fit.get("mode_shift_measured", True):
        comment += "; mode_shift_hz 0 is not measured, because this bench holds one mode"
    lines = [comment, f"corner {fit['corner']}"]
    for key in SCALARS:
        lines.append(f"{key} {fit[key]:.9g}")
    lines.append("osc_range " + " ".join(f"{v:.6g}" for v in fit["osc_range"]))
    lines.append("osc_global " + " ".join(f"{v:.9g}" for v in fit["osc_global"]))
    for band, coefficients in sorted(fit["osc_band"].items()):
        lines.append(f"osc_band {band} " + " ".join(f"{v:.9g}" for v in coefficients))
    Path(path).write_text("\n".join(lines) + "\n")


def read_fit(path):
    """Parse a fit file strictly: every key once, numbers where numbers belong."""
    fit = {"osc_band": {}}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        key, values = fields[0], fields[1:]
        try:
            if key == "corner" and len(values) == 1:
                parsed = values[0]
            elif key in SCALARS and len(values) == 1:
                parsed = float(values[0])
            elif key == "osc_range" and len(values) == 2:
                parsed = tuple(float(v) for v in values)
            elif key == "osc_global" and len(values) == 5:
                parsed = tuple(float(v) for v in values)
            elif key == "osc_band" and len(values) == 5:
                band = int(values[0])
                if not 0 <= band <= 15 or band in fit["osc_band"]:
                    raise ValueError(f"band {band}")
                fit["osc_band"][band] = tuple(float(v) for v in values[1:])
                continue
            else:
                raise ValueError(f"{len(values)} values")
        except ValueError as error:
            raise measure.MeasureError(f"{path}, line {number}: {key}: {error}") from None
        if key in fit:
            raise measure.MeasureError(f"{path}, line {number}: {key} given twice")
        numbers = parsed if isinstance(parsed, tuple) else (parsed,)
        if key != "corner" and not all(np.isfinite(v) for v in numbers):
            raise measure.MeasureError(f"{path}, line {number}: {key} is not finite")
        fit[key] = parsed
    missing = [key for key in ("corner", *SCALARS, "osc_range", "osc_global") if key not in fit]
    if missing:
        raise measure.MeasureError(f"{path}: missing {', '.join(missing)}")
    return fit


# Shared by the model and loop benches

def measure_blocks(here):
    """Pump currents, bias taps, filter, hold settling and detector reset pulse at this corner."""
    decks = {"pump_up": pump_deck(here, "up"), "pump_down": pump_deck(here, "down"),
             "filter": filter_deck(here), "hold": hold_deck(here), "reset": reset_deck(here)}
    progress("blocks: pump currents, filter, hold and reset pulse")
    runs = simulate.run_all(here, decks)
    cpu = sum(seconds for _, seconds in runs.values())
    progress("CPU: " + ", ".join(f"{name} {seconds:.1f} s" for name, (_, seconds) in runs.items()))
    blocks = pump_figures(runs["pump_up"][0], runs["pump_down"][0])
    blocks.update(filter_figures(runs["filter"][0]))
    blocks["hold_tau"] = hold_tau(runs["hold"][0], blocks["v_hold"])
    blocks["pfd_reset"] = reset_pulse(runs["reset"][0], here.vdd)
    progress(f"up {blocks['icp_up'] * 1e6:.1f} uA, down {blocks['icp_dn'] * 1e6:.1f} uA, "
             f"R {blocks['r_filter'] / 1e3:.2f} kohm, C1 {blocks['c1'] * 1e12:.2f} pF, "
             f"C2 {blocks['c2'] * 1e12:.3f} pF, window {blocks['v_lo']:.3f} to {blocks['v_hi']:.3f} V, "
             f"hold {blocks['v_hold']:.3f} V, tau {blocks['hold_tau'] * 1e9:.0f} ns, "
             f"reset {blocks['pfd_reset'] * 1e12:.0f} ps")
    return blocks, cpu


def fit_record(here, blocks, osc_global, osc_band, mode_shift_hz=None):
    """The fit file's records. Without a measured mode shift the record holds 0 and says so, for a
    bench that never changes mode (the loop bench's step run)."""
    return dict(blocks, corner=here.name, vdd=here.vdd, f_ref=fixtures.F_REF, n_div=fixtures.N_DIV,
                osc_range=OSC_RANGE, osc_global=osc_global, osc_band=osc_band,
                mode_shift_hz=0.0 if mode_shift_hz is None else float(mode_shift_hz),
                mode_shift_measured=mode_shift_hz is not None)


def compile_bench(here, bench, controller=True):
    """Compile the model and one of its benches, with the controller's RTL, by Icarus in the run folder."""
    rtl = sorted((ROOT / "rtl").glob("*.sv")) if controller else []
    own = [ROOT / "model" / "nelquad_model.sv", ROOT / "tb" / f"{bench}.sv"]
    if bench == "lock_run":
        own.insert(1, ROOT / "tb" / "lock_judge.sv")
    sources = rtl + own
    missing = [str(path.relative_to(ROOT)) for path in own if not path.is_file()]
    if controller and not rtl:
        missing.append("rtl/*.sv")
    if missing:
        raise simulate.SimulationError(f"{bench}: missing {', '.join(missing)}")
    binary = here.folder / f"{bench}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise simulate.SimulationError(f"{bench}: iverilog failed\n{result.stderr}")
    return binary


def run_vvp(binary, arguments, log):
    """Run a compiled bench; returns its output, exit code and CPU seconds."""
    with open(log, "w") as handle:
        process = subprocess.Popen(["vvp", "-n", str(binary), *arguments], cwd=binary.parent,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return Path(log).read_text(errors="replace"), os.waitstatus_to_exitcode(status), \
        usage.ru_utime + usage.ru_stime


def figure(text, name):
    """The one value printed as 'name = X' by a model bench."""
    values = [line.split("=", 1)[1].split()[0] for line in text.splitlines()
              if line.strip().startswith(f"{name} =")]
    if len(values) != 1:
        raise measure.MeasureError(f"{len(values)} values of {name}")
    try:
        value = float(values[0])
    except ValueError:
        raise measure.MeasureError(f"{name}: {values[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    return value


def lock_targets(oscillator, taps):
    """Targets across the range, and a tie: a middle band's frequency at the hold level."""
    targets = list(np.linspace(*TARGETS, 5))
    bands = oscillator.pickable(taps["v_lo"], taps["v_hi"])
    tie_band = bands[len(bands) // 2]
    targets.append(float(oscillator.frequency(tie_band, taps["v_hold"])))
    return targets, tie_band


def start_delays(target, n_div):
    """Core start delays (ns) a quarter of an fb2 cycle apart at the target, the first the model's own.

    fb2 toggles on every fb rise, so its cycle is 2 n_div VCO cycles.
    """
    if not (target > 0 and n_div >= 2):
        raise measure.MeasureError(f"start phases: target {target:g} Hz, n_div {n_div}")
    quarter = 2 * n_div / target / LOCK_PHASES * 1e9
    return [CORE_START_NS + phase * quarter for phase in range(LOCK_PHASES)]


def judgement(text):
    """The lock judge's figures from a lock run's log; lock_ok must read 0 or 1."""
    figures = {name: figure(text, name) for name in JUDGEMENT}
    if figures["lock_ok"] not in (0.0, 1.0):
        raise measure.MeasureError(f"lock_ok reads {figures['lock_ok']:g}")
    figures["lock_ok"] = bool(figures["lock_ok"])
    return figures


def lock_times(here, fit_path, targets, n_div):
    """Lock from reset at every target and start phase: the worst lock time, the runs judged bad and
    the CPU seconds."""
    binary = compile_bench(here, "lock_run")
    runs = [(index, phase, target, delay) for index, target in enumerate(targets)
            for phase, delay in enumerate(start_delays(target, n_div))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=simulate.jobs()) as pool:
        futures = [pool.submit(run_vvp, binary, [f"+fit={fit_path}", f"+target={target:.6e}",
                                                 f"+start_delay_ns={delay:.4f}"],
                               here.folder / f"lock_run_{index}_{phase}.log")
                   for index, phase, target, delay in runs]
        results = [future.result() for future in futures]

    # Read every run, then give each target's spread over the phases
    times, failures, settle, cpu = {}, 0, 0.0, 0.0
    for (index, phase, target, delay), (text, status, seconds) in zip(runs, results):
        cpu += seconds
        if status != 0:
            raise simulate.SimulationError(f"lock run at {target / 1e9:.4f} GHz, start {delay:.3f} ns failed "
                                           f"(exit {status}); see lock_run_{index}_{phase}.log")
        judged = judgement(text)
        times.setdefault(index, []).append((figure(text, "lock_us"), int(figure(text, "band"))))
        settle = max(settle, judged["phase_settle_ps"])
        if not judged["lock_ok"]:
            failures += 1
            progress(f"target {target / 1e9:.4f} GHz, start {delay:.3f} ns: lock judged bad, frequency "
                     f"{judged['freq_error_pct']:.4f} %, settling {judged['phase_settle_ps']:.3f} ps, "
                     f"static error {judged['static_error_ps']:.2f} ps")
    for index, target in enumerate(targets):
        values = [value for value, _ in times[index]]
        bands = ", ".join(str(band) for band in sorted({band for _, band in times[index]}))
        progress(f"target {target / 1e9:.4f} GHz: lock in {min(values):.2f} to {max(values):.2f} us over "
                 f"{len(values)} start phases, band {bands}")
    worst = max(value for phases in times.values() for value, _ in phases)
    return dict(lock_us=worst, failures=failures, settle_ps=settle, cpu=cpu)


def main():
    here = simulate.corner()
    linear = linear_model()
    progress(f"model bench at {here.name}")
    cpu = 0.0

    blocks, used = measure_blocks(here)
    cpu += used
    oscillator, shift, used = measure_oscillator(here, blocks["v_hold"])
    cpu += used
    cpu += complete_bands(here, oscillator, blocks)
    progress(f"reference band cubic within {oscillator.residual / 1e6:.2f} MHz of its runs")

    # varactors, pump and comparators load vctrl beside C2
    load, used = vctrl_load(here, REFERENCE_BAND, (blocks["v_lo"] + blocks["v_hi"]) / 2)
    cpu += used
    blocks["c2"] += load

    allowance = comparator_allowance()
    progress(f"comparator allowance {allowance * 1e3:.1f} mV: the loop can settle from "
             f"{blocks['v_lo'] - allowance:.4f} to {blocks['v_hi'] + allowance:.4f} V")

    # local gain where the loop can settle, the taps widened by the allowance, on every band the
    # search can pick
    bands = oscillator.pickable(blocks["v_lo"], blocks["v_hi"])
    window = np.linspace(blocks["v_lo"] - allowance, blocks["v_hi"] + allowance, 41)
    gains = {band: oscillator.gain(band, window) for band in bands}
    low_band = min(bands, key=lambda band: gains[band].min())
    high_band = max(bands, key=lambda band: gains[band].max())
    kvco_low, kvco_high = gains[low_band].min(), gains[high_band].max()
    if kvco_low <= 0:
        raise measure.MeasureError(f"band {low_band}: KVCO {kvco_low / 1e6:.0f} MHz/V inside the window")
    progress(f"bands {bands}: KVCO {kvco_low / 1e6:.0f} MHz/V (band {low_band}) to "
             f"{kvco_high / 1e6:.0f} MHz/V (band {high_band})")

    # the same where a target can settle: inside the window and the target range
    settling = np.concatenate([gains[band][(oscillator.frequency(band, window) >= TARGETS[0])
                                           & (oscillator.frequency(band, window) <= TARGETS[1])]
                               for band in bands])

    # closed loop at both ends
    icp = (blocks["icp_up"] + blocks["icp_dn"]) / 2
    loops = {end: linear.Loop(icp=icp, kvco=float(kvco), n_div=fixtures.N_DIV, r=blocks["r_filter"],
                              c1=blocks["c1"], c2=blocks["c2"])
             for end, kvco in (("low", kvco_low), ("high", kvco_high))}
    widths = {end: linear.bandwidth(loop) for end, loop in loops.items()}
    peaks = {end: linear.peaking_db(loop) for end, loop in loops.items()}
    judged, margin = linear.judged_bandwidth([(kvco_low, widths["low"]), (kvco_high, widths["high"])])

    # fit file
    osc_band = {band: oscillator.band_cubic(band) for band in sorted(oscillator.offsets)}
    intercept, slope = oscillator.global_fit()
    fit = fit_record(here, blocks, (intercept, slope, *oscillator.g), osc_band, mode_shift_hz=shift)
    fit_path = here.folder / FIT_NAME
    write_fit(fit_path, fit)
    read_fit(fit_path)
    progress(f"fit written to {fit_path}")

    report("bw_mhz", judged / 1e6)
    report("bw_low_kvco_mhz", widths["low"] / 1e6)
    report("bw_high_kvco_mhz", widths["high"] / 1e6)
    report("bw_margin_mhz", margin / 1e6)
    report("peaking_db", max(peaks.values()))
    report("kvco_min_mhz_per_v", kvco_low / 1e6)
    report("kvco_max_mhz_per_v", kvco_high / 1e6)
    report("kvco_target_min_mhz_per_v", settling.min() / 1e6)
    report("kvco_target_max_mhz_per_v", settling.max() / 1e6)
    report("bw_target_high_kvco_mhz", linear.bandwidth(loops["high"].scaled(kvco=settling.max() / kvco_high)) / 1e6)
    report("icp_r_v", icp * blocks["r_filter"])
    report("vctrl_load_pf", load * 1e12)
    report("mode_shift_mhz", shift / 1e6)
    report("bands_pickable", len(bands))
    report("vwin_allowance_mv", allowance * 1e3)
    # adjacent bands' overlap inside the window narrowed by the allowance, as comparators that trip
    # early leave it
    narrow = np.array([blocks["v_lo"] + allowance, blocks["v_hi"] - allowance])
    report("window_overlap_pct", measure.overlap_pct(
        [sorted(oscillator.frequency(band, narrow)) for band in bands]))

    # lock from reset on the model, judged at every start phase
    targets, tie_band = lock_targets(oscillator, blocks)
    progress(f"lock runs: {len(targets)} targets, the last a tie at band {tie_band}'s hold point, "
             f"each at {LOCK_PHASES} core start phases")
    try:
        lock = lock_times(here, fit_path, targets, fit["n_div"])
        cpu += lock["cpu"]
        report("lock_us", lock["lock_us"])
        report("lock_failures", lock["failures"])
        report("lock_settle_ps", lock["settle_ps"])
        report("lock_cpu_s", lock["cpu"])

        # the controller's cases on this fit
        cpu += logic.model_cases(fit_path, here.folder)
    finally:
        report("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, measure.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
