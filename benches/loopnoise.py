# Loop noise beside the core

import concurrent.futures
import importlib.util
import re
import sys
from dataclasses import dataclass

import numpy as np

import fixtures
import simulate
import tank
from measure import MeasureError, crossings
from simulate import progress

BOLTZMANN = 1.380649e-23
F_OUT = fixtures.F_TARGET
F_REF = fixtures.F_REF
N_DIV = fixtures.N_DIV

# .noise grid of every run
NOISE_FROM = 1e3
NOISE_TO = 1e11
POINTS_PER_DECADE = 5
AC_FREQUENCY = 1e9

# At 50 steps a VCO cycle every edge's jitter came within 1.3 % (tt) and 6.4 % (ff) of a run at
# 200 steps, and each group's within 0.3 %, for about a quarter of the transients' CPU.
STEPS_PER_CYCLE = 50

# The noise bench's loaded-core runs swing the tank by 1.14 (ss) to 1.55 Vppd (ff). The source
# gives a little less at every corner, which slows the buffers' input edges, so it errs high.
TANK_VPPD = 1.1
TANK_SOURCE_OHMS = 50

# T1 and T2 start high and T3 low, so the fourth rising edge of T1's clock carries fb_div up,
# about 2.5 ns in, when D1, D2 and the level converter have settled. The path's first edge must
# come after CHAIN_SETTLED.
CHAIN_STOP = 2.9e-9
CHAIN_SETTLED = 1.5e-9

# The detector's operating point can be a half-reset state, so its first pair of edges only
# clears it. dn rises 0.73 ns after the second reference edge at ss.
DETECTOR_EDGES = (0.3e-9, 1.5e-9)
DETECTOR_HIGH = 0.6e-9
DETECTOR_STOP = 2.5e-9
STATE_EDGE = 50e-12

# span before the last crossing over which a node's swing is read
SWING_SPAN = 1.0e-9

# A frozen state must carry the current that its node's capacitance and slope ask for, and a
# differential edge must agree with the opposite crossing, because .noise at a frozen state can
# return a spurious density.
AGREEMENT = (0.6, 1.6)
PARTNER_AGREEMENT = (0.5, 2.0)

# The filter's noise must agree with 4kTR C1 / (C1 + C2 + s R C1 C2) on the lock's own R, C1
# and C2, which also catches figures from another corner.
RESISTOR_AGREEMENT = 0.1

# band of the white and flicker fit that the report gives for the pump
FIT_BAND = (1e4, 3e7)

LOCK_KEYS = ("band", "v_lock", "kvco", "icp_up", "icp_dn", "r_filter", "c1", "c2", "c2_load", "pfd_reset")


class Spectrum:
    """A one-sided density on a rising frequency grid, read between grid points on log scales."""

    def __init__(self, frequency, density, name="density"):
        frequency = np.asarray(frequency, dtype=float)
        density = np.asarray(density, dtype=float)
        if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 4:
            raise MeasureError(f"{name}: {frequency.size} frequencies for {density.size} values")
        if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
            raise MeasureError(f"{name}: not a number in the spectrum")
        if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise MeasureError(f"{name}: the frequencies do not rise from above 0 Hz")
        if np.any(density <= 0):
            raise MeasureError(f"{name}: a density at or below zero")
        self.frequency, self.density, self.name = frequency, density, name

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        low, high = self.frequency[0] * (1 - 1e-9), self.frequency[-1] * (1 + 1e-9)
        if not np.all(np.isfinite(frequency)) or np.any(frequency < low) or np.any(frequency > high):
            raise MeasureError(f"{self.name}: asked outside {self.frequency[0]:.3g} to "
                               f"{self.frequency[-1]:.3g} Hz")
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(self.density)))


def read_density(path, name=None):
    """The spectrum of a wrdata file of onoise_spectrum, squared to a density a hertz."""
    name = name or path.name
    if not path.is_file():
        raise MeasureError(f"{name}: no noise data written")
    try:
        values = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise MeasureError(f"{name}: the noise data is not numbers") from None
    if values.shape[1] != 2:
        raise MeasureError(f"{name}: {values.shape[1]} columns, expected frequency and density")
    return Spectrum(values[:, 0], values[:, 1] ** 2, name)


# Conversions to phase noise at the output

def edge_density(sigma_t, frequency):
    """Unshaped phase noise of an edge with sigma_t s of white jitter, independent edge to edge."""
    return np.full(np.shape(frequency), (2 * np.pi * F_OUT) ** 2 * 2 * sigma_t ** 2 / F_REF)


def pump_gain(icp):
    """Output phase that a pump noise current gives, (rad / A)^2."""
    return (2 * np.pi * N_DIV / icp) ** 2


def output_floor(density, slope, frequency=F_OUT):
    """Phase noise (rad^2/Hz) of a clock whose crossings carry white noise of density V^2/Hz.

    For a sine of amplitude A the noise near the carrier splits evenly into amplitude and phase,
    so S_phi = 2 S_v / A^2, with A = slope / (2 pi f).
    """
    if not (density >= 0 and slope > 0 and frequency > 0):
        raise MeasureError(f"output floor: density {density:.3g}, slope {slope:.3g}")
    return 2 * density * (2 * np.pi * frequency) ** 2 / slope ** 2


def vco_density(spectrum, kvco):
    """Unshaped phase noise of a voltage noise spectrum at vctrl, through the oscillator's gain (Hz/V)."""
    def unshaped(frequency):
        return spectrum(frequency) * (kvco / np.asarray(frequency, dtype=float)) ** 2
    return unshaped


def dbc(phase_density):
    return 10 * np.log10(np.asarray(phase_density) / 2)


def resistor_density(frequency, resistance, c1, c2, temperature):
    """Voltage noise of the filter's resistor at vctrl with the pump open, V^2/Hz."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    share = c1 / (c1 + c2 + 1j * omega * resistance * c1 * c2)
    return 4 * BOLTZMANN * (temperature + 273.15) * resistance * np.abs(share) ** 2


# Noise charge of a window

def window_weight(frequency, window, relax=np.inf):
    """|W(f)|^2, W the gain from a noise current to the charge that a node holds at the end of a
    window, each part fading with the time constant relax (negative where the node regenerates)."""
    rate = 1 / relax + 2j * np.pi * np.asarray(frequency, dtype=float)
    product = rate * window
    small = np.abs(product) < 1e-9
    gain = np.where(small, window, (1 - np.exp(-product)) / np.where(small, 1, rate))
    return np.abs(gain) ** 2


@dataclass(frozen=True)
class Charge:
    """Noise charge that a window collects once a reference cycle.

    slow is the density times the window's weight (C^2/Hz), which reaches the loop at its own
    offset. fast (C^2) is the variance of the part above half the reference, which changes from
    window to window and so aliases into white noise.
    """

    slow: Spectrum
    fast: float
    rate: float

    def white(self):
        return 2 * self.fast / self.rate

    def density(self, frequency):
        """One-sided density of the charge per cycle against offset frequency, C^2/Hz."""
        return self.slow(frequency) + self.white()


def window_charge(spectrum, window, relax=np.inf, rate=F_REF):
    """Noise charge of a current noise spectrum (A^2/Hz) collected over window seconds."""
    if not (window > 0 and rate > 0 and relax != 0):
        raise MeasureError(f"window {window:.3g} s, relax {relax:.3g} s")
    frequency, density = spectrum.frequency, spectrum.density
    half = rate / 2
    if not frequency[0] < half < frequency[-1]:
        raise MeasureError(f"{spectrum.name}: the grid does not reach across {half:.3g} Hz")
    weight = window_weight(frequency, window, relax)

    # integrate from half the rate up, and continue the grid's end flat under a 1/f^2 weight
    above = frequency > half
    grid = np.concatenate([[half], frequency[above]])
    values = np.concatenate([spectrum([half]) * window_weight([half], window, relax),
                             (density * weight)[above]])
    fast = np.trapezoid(values, grid)
    fast += density[-1] * (1 + np.exp(-2 * window / relax)) / (4 * np.pi ** 2 * frequency[-1])
    return Charge(Spectrum(frequency, density * weight, spectrum.name), float(fast), rate)


def corner(frequency, slow, white):
    """Highest frequency of the grid where the slow part still reaches the white one, or None."""
    above = np.asarray(slow) >= white
    return float(np.asarray(frequency)[above][-1]) if np.any(above) else None


# Runs

def budget():
    """The noise budget's module, which defines Source, loaded once by path."""
    if "noise_budget" not in sys.modules:
        path = simulate.ROOT / "model" / "noise_budget.py"
        if not path.is_file():
            raise simulate.SimulationError(f"{path} is missing")
        spec = importlib.util.spec_from_file_location("noise_budget", path)
        module = importlib.util.module_from_spec(spec)
        sys.modules["noise_budget"] = module
        try:
            spec.loader.exec_module(module)
        except Exception:
            del sys.modules["noise_budget"]
            raise
    return sys.modules["noise_budget"]


def includes(here):
    lines = [f".include {here.header}", f".include {here.netlist}"]
    return lines + [f".include {simulate.ROOT / name}" for name in simulate.MODELS]


def noise_lines(output, source, path):
    return [f"noise {output} {source} dec {POINTS_PER_DECADE} {NOISE_FROM:g} {NOISE_TO:g}",
            "setplot previous", f"wrdata {path} onoise_spectrum"]


def side_by_side(calls):
    """Run (function, arguments) calls side by side; returns {name: result}."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=simulate.jobs()) as pool:
        futures = {name: pool.submit(function, *arguments) for name, (function, arguments) in calls.items()}
        return {name: future.result() for name, future in futures.items()}


def checked(lock):
    missing = [key for key in LOCK_KEYS if key not in lock]
    if missing:
        raise MeasureError(f"lock: {', '.join(missing)} missing")
    bad = [key for key in LOCK_KEYS
           if isinstance(lock[key], bool) or not isinstance(lock[key], (int, float))
           or not np.isfinite(lock[key]) or (key != "band" and lock[key] <= 0)]
    if bad:
        raise MeasureError(f"lock: {', '.join(f'{key} = {lock[key]!r}' for key in bad)}")
    return lock


# Pump and bias

def pump_deck(here, lock, state):
    """Pump and bias with vctrl held at the lock level, both currents on or both off."""
    switches = dict(up=1, upb=0, dn=1, dnb=0) if state == "on" else dict(up=0, upb=1, dn=0, dnb=1)
    text = "\n".join([
        f"* pump noise, both currents {state}",
        *includes(here),
        fixtures.supplies(here, serializer=False),
        fixtures.levels(here, cp_en=1, hold=0, **switches),
        "xmain_bias vbn vbp vhold vlo vhi vdd vss bias",
        "xcp up upb dn dnb vctrl cp_en hold vhold vbn vbp vdd vss cp",
        f"vfix vctrl 0 dc {lock['v_lock']:.6f} ac 0",
        # read the current into vctrl as a voltage
        "hsense sense 0 vfix 1",
        ".control",
        "op",
        "let pump_dc = i(vfix)",
        "print pump_dc",
        *noise_lines("v(sense)", "vfix", f"loop_pump_{state}.dat"),
        ".endc",
        ".end",
        "",
    ])
    return text, ["pump_dc"]


def white_and_corner(spectrum, band=FIT_BAND):
    """Least-squares fit of W (1 + corner / f) over band, each point weighted by its own size."""
    inside = (spectrum.frequency >= band[0]) & (spectrum.frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"{spectrum.name}: fewer than 3 points in the fit band")
    frequency, density = spectrum.frequency[inside], spectrum.density[inside]
    terms = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(terms, np.ones_like(frequency), rcond=None)
    if not white > 0:
        raise MeasureError(f"{spectrum.name}: no white level in the fit band")
    return float(white), float(max(flicker, 0.0) / white)


def pump_source(on, off, t_on, icp):
    """The pump's unshaped phase noise from its current noise on and off, and its figures.

    The on-state noise is collected for t_on a cycle and the off-state noise for the rest, so
    white noise comes in by the duty cycle and slow noise by its square.
    """
    period = 1 / F_REF
    if not (0 < t_on < period / 2 and icp > 0):
        raise MeasureError(f"pump: on-time {t_on:.3g} s, current {icp:.3g} A")
    windows = {"on": t_on, "off": period - t_on}
    charges = {"on": window_charge(on, t_on), "off": window_charge(off, period - t_on)}
    gain = pump_gain(icp)

    def unshaped(frequency):
        return F_REF ** 2 * sum(charge.density(frequency) for charge in charges.values()) * gain

    details = {"t_on": t_on, "duty": t_on * F_REF, "icp": icp}
    for state, charge in charges.items():
        details[state] = dict(fast_white=2 * charge.fast / windows[state],
                              mean_white=F_REF ** 2 * charge.white(),
                              mean_at_100k=F_REF ** 2 * float(charge.density(1e5)))
    return unshaped, details


# Loop filter

def filter_deck(here, lock, lines=("xlf vctrl vss lf",)):
    """The filter with C2's extra load and the pump open, held at the lock level through 1 Tohm
    that adds no noise."""
    text = "\n".join([
        "* loop filter noise",
        f".include {here.header}",
        f".include {here.netlist}",
        "vground vss 0 0",
        *lines,
        f"cload vctrl vss {lock['c2_load']:.6g}",
        "iopen vss vctrl dc 0 ac 1",
        "rset vctrl vset 1e12 noisy=0",
        f"vset vset 0 {lock['v_lock']:.6f}",
        ".control",
        "op",
        "let vctrl_dc = v(vctrl)",
        "print vctrl_dc",
        *noise_lines("v(vctrl)", "iopen", "loop_filter.dat"),
        ".endc",
        ".end",
        "",
    ])
    return text, ["vctrl_dc"]


# Devices of the cells, named as a deck names their nodes

@dataclass(frozen=True)
class Device:
    card: str
    nodes: tuple
    rest: tuple


def substitute(word, values):
    if "{" not in word:
        return word
    for name, value in values.items():
        word = re.sub(rf"\b{re.escape(name)}\b", value, word)
    return word


def cell_netlist(here, cell):
    """A cell from the corner's netlist, or from the models that every deck includes."""
    paths = [here.netlist] + [simulate.ROOT / name for name in simulate.MODELS]
    found = []
    for path in paths:
        try:
            found.append(tank.parse(path, cell))
        except tank.NetlistError as error:
            if "0 subcircuits" not in str(error):
                raise simulate.SimulationError(str(error)) from None
    if len(found) != 1:
        raise simulate.SimulationError(f"{cell}: {len(found)} definitions in {', '.join(map(str, paths))}")
    return found[0]


def flatten(here, line):
    """The devices of one instance line, ports named by the instance's nets and inner nodes as
    instance.node, with the instance's parameters put into every expression."""
    words = line.split()
    plain = [index for index, word in enumerate(words) if "=" not in word]
    name, cell, nets = words[0], words[plain[-1]], words[1:plain[-1]]
    parsed = cell_netlist(here, cell)
    ports = [port for port in parsed.ports if "=" not in port]
    values = dict(word.split("=", 1) for word in parsed.ports if "=" in word)
    values.update(word.split("=", 1) for word in words[plain[-1] + 1:])
    if len(ports) != len(nets):
        raise simulate.SimulationError(f"{name}: {len(nets)} nets for the {len(ports)} ports of {cell}")
    named = dict(zip(ports, nets))
    devices = []
    for card in parsed.cards:
        nodes = tuple(named.get(node, node if node == "0" else f"{name}.{node}") for node in card.nodes)
        rest = tuple(substitute(word, values) for word in card.words[1 + len(card.nodes):])
        devices.append(Device(f"{card.name}_{name}", nodes, rest))
    return devices


def wire(line):
    words = line.split()
    if len(words) != 4 or words[0][0].upper() != "C":
        raise simulate.SimulationError(f"not a wire capacitor: {line!r}")
    return Device(words[0], tuple(words[1:3]), (words[3],))


@dataclass(frozen=True)
class Bench:
    """A transient of some cells: fixed lines, instance lines and wire loads."""

    title: str
    fixed: tuple
    cells: tuple
    wires: tuple
    initial: str
    stop: float

    def devices(self, here):
        found = [device for line in self.cells for device in flatten(here, line)]
        return found + [wire(line) for line in self.wires]

    def deck(self, here):
        nodes = sorted({node for device in self.devices(here) for node in device.nodes} - {"0"})
        probes = [f"v({node})" for node in nodes]
        step = 1 / (F_OUT * STEPS_PER_CYCLE)
        return "\n".join([
            f"* {self.title}",
            *includes(here),
            ".option method=trap reltol=1e-4 rshunt=1e12",
            *self.fixed, *self.cells, *self.wires, self.initial,
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "save " + " ".join(probes),
            f"tran {step:.4g} {self.stop:.6g} 0 {step:.4g}",
            "wrdata {data} " + " ".join(probes),
            ".endc",
            ".end",
            "",
        ])


def tank_source(here):
    amplitude = TANK_VPPD / 4
    return [f"vtank_p tank_p_source 0 sin({here.vdd} {amplitude} {F_OUT})",
            f"vtank_n tank_n_source 0 sin({here.vdd} {-amplitude} {F_OUT})",
            f"rtank_p tank_p_source ti_p {TANK_SOURCE_OHMS}",
            f"rtank_n tank_n_source ti_n {TANK_SOURCE_OHMS}"]


def chain_bench(here):
    """The int I buffer, the feedback divider and the fb buffer, and the out I buffer into its
    serializer load, all from one tank-like source."""
    vdd = here.vdd
    preset = (f".ic v(d1_ip)={vdd} v(d1_in)={vdd - 0.3:.3f} v(d2_ip)={vdd} v(d2_in)={vdd - 0.3:.3f}"
              f" v(xt1.d)=0 v(xt1.s1)=0 v(xt1.s2)={vdd} v(c720)={vdd} v(c720_b)=0"
              f" v(xt2.d)=0 v(xt2.s1)=0 v(xt2.s2)={vdd} v(c360)={vdd} v(c360_b)=0"
              f" v(xt3.d)={vdd} v(xt3.s1)=0 v(xt3.s2)=0 v(fb_div)=0 v(fb_div_b)={vdd}")
    fixed = (fixtures.supplies(here), fixtures.levels(here, core_en=1, full_en=1, seq_en=0),
             "xmain_bias vbn vbp vhold vlo vhi vdd vss bias", *tank_source(here),
             # the int Q buffer's outputs, which only the idle sequence flop sees
             f"vint_qp iq_p 0 {vdd - 0.3:.3f}", f"vint_qn iq_n 0 {vdd - 0.3:.3f}")
    cells = ("xint_i ti_p ti_n ii_p ii_n core_en vbn vdd vss cmlbuf",
             "xout_i ti_p ti_n ck_ip ck_in full_en vbn vdd vss cmlbuf",
             "xser_i ck_ip ck_in sbn vdd_ser vss serload",
             "xseq ii_p ii_n iq_p iq_n seq_en seq vbn vdd vss seqflop",
             "xd1 ii_p ii_n d1_ip d1_in d1_qp d1_qn core_en vbn vdd vss cmldiv2",
             "xd2 d1_ip d1_in d2_ip d2_in d2_qp d2_qn core_en vbn vdd vss cmldiv2",
             "xlevel d2_ip d2_in c1440 core_en vbn vdd vss cml2cmos",
             "xt1 c1440 c720 c720_b vdd vss tspcdiv2",
             "xt2 c720 c360 c360_b vdd vss tspcdiv2",
             "xt3 c360 fb_div fb_div_b vdd vss tspcdiv2",
             "xfbbuf fb_div fb vdd vss clkbuf")
    wires = ("cw_ii_p ii_p vss 15f", "cw_ii_n ii_n vss 15f", "cw_d1_ip d1_ip vss 8f",
             "cw_d1_in d1_in vss 8f", "cw_fb fb vss 10f")
    return Bench("feedback chain edges", fixed, cells, wires, preset, CHAIN_STOP)


def pulses(here, name, node, edges, ramp):
    """A clock with rising edges at edges, high for DETECTOR_HIGH, with ramps of ramp seconds."""
    points = [(0.0, 0.0)]
    for start in edges:
        points += [(start - ramp / 2, 0.0), (start + ramp / 2, here.vdd),
                   (start + DETECTOR_HIGH - ramp / 2, here.vdd), (start + DETECTOR_HIGH + ramp / 2, 0.0)]
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def detector_bench(here, lock):
    """Reference and fb through their buffers into the detector, which drives the pump at the lock
    level. fb_div comes from T3's output stage, driven by a state node that falls as fb_div rises."""
    fixed = (fixtures.supplies(here, serializer=False), fixtures.levels(here, cp_en=1, hold=0),
             "xmain_bias vbn vbp vhold vlo vhi vdd vss bias",
             pulses(here, "vref_source", "ref_pad", DETECTOR_EDGES, fixtures.REF_EDGE),
             f"rref_source ref_pad ref {fixtures.REF_SOURCE_OHMS}",
             pulses(here, "vstate_source", "state_b", DETECTOR_EDGES, STATE_EDGE),
             "estate state 0 vdd state_b 1",
             *fixtures.divider_output("state"),
             f"vfix vctrl 0 {lock['v_lock']:.6f}")
    cells = ("xfbbuf fb_div fb vdd vss clkbuf",
             "xrefbuf ref ref_buf vdd vss clkbuf",
             "xpfd ref_buf fb up upb dn dnb vdd vss pfd",
             "xt4 fb fb2 fb2_b vdd vss tspcdiv2",
             "xt5 ref_buf clk90 clk90_b vdd vss tspcdiv2",
             "xcp up upb dn dnb vctrl cp_en hold vhold vbn vbp vdd vss cp")
    wires = ("cw_fb fb vss 10f", "cw_ref ref_buf vss 10f")
    return Bench("detector edges", fixed, cells, wires, "", DETECTOR_STOP)


# Edges along each path, in order, as (name, nodes, direction); two nodes are a differential pair

FEEDBACK_PATH = (
    ("int I buffer", ("ii_p", "ii_n"), "rise"),
    ("D1", ("d1_ip", "d1_in"), "rise"),
    ("D2", ("d2_ip", "d2_in"), "rise"),
    ("level converter a", ("xlevel.a",), "fall"),
    ("level converter y", ("xlevel.y",), "rise"),
    ("level converter z", ("xlevel.z",), "fall"),
    ("level converter out", ("c1440",), "rise"),
    ("T1 d", ("xt1.d",), "fall"),
    ("T1 q", ("c720",), "rise"),
    ("T2 d", ("xt2.d",), "fall"),
    ("T2 q", ("c360",), "rise"),
    ("T3 d", ("xt3.d",), "fall"),
    ("T3 q", ("fb_div",), "rise"),
)
OUTPUT_PATH = (("out I buffer", ("ck_ip", "ck_in"), "rise"),)
FB_BUFFER_PATH = (("fb buffer mid", ("xfbbuf.mid",), "fall"), ("fb buffer out", ("fb",), "rise"))
REFERENCE_PATH = (("ref buffer mid", ("xrefbuf.mid",), "fall"), ("ref buffer out", ("ref_buf",), "rise"))
# The up current starts as upb falls and the down current as dn rises.
UP_PATH = (("up rb", ("xpfd.rb",), "fall"), ("up rc", ("xpfd.rc",), "rise"),
           ("up us1", ("xpfd.us1",), "fall"), ("up uq", ("xpfd.uq",), "rise"),
           ("up uc", ("xpfd.uc",), "fall"), ("up ub", ("xpfd.ub",), "rise"),
           ("upb", ("upb",), "fall"))
DOWN_PATH = (("dn fbb", ("xpfd.fbb",), "fall"), ("dn fc", ("xpfd.fc",), "rise"),
             ("dn ds1", ("xpfd.ds1",), "fall"), ("dn dq", ("xpfd.dq",), "rise"),
             ("dn dt", ("xpfd.dt",), "rise"), ("dn da", ("xpfd.da",), "fall"),
             ("dn", ("dn",), "rise"))
GROUPS = (("fb divider chain", "cmlbuf cmldiv2 cml2cmos tspcdiv2 clkbuf", FEEDBACK_PATH + FB_BUFFER_PATH),
          ("detector", "pfd", UP_PATH + DOWN_PATH),
          ("reference buffer", "clkbuf", REFERENCE_PATH))


@dataclass(frozen=True)
class Edge:
    name: str
    nodes: tuple
    direction: str
    time: float
    slope: float
    sides: tuple
    swing: float

    def window(self):
        """Time from the rail to the crossing at the crossing's slope."""
        return self.swing / 2 / abs(self.slope)


def slope_at(time, value, at):
    index = int(np.searchsorted(time, at))
    if not 0 < index < time.size:
        raise MeasureError(f"no slope at {at * 1e9:.4f} ns")
    return float((value[index] - value[index - 1]) / (time[index] - time[index - 1]))


def walk(waves, path, after=0.0, span=SWING_SPAN):
    """Each edge of a path as the last crossing of its node before the next edge's crossing,
    starting from the last crossing of the path's end; the first must come after after."""
    time = waves["time"]
    before = time[-1]
    found = []
    for name, nodes, direction in reversed(path):
        missing = [node for node in nodes if node not in waves]
        if missing:
            raise MeasureError(f"{name}: {', '.join(missing)} not in the run")
        value = waves[nodes[0]] - (waves[nodes[1]] if len(nodes) == 2 else 0.0)
        recent = value[time > before - span]
        level = 0.0 if len(nodes) == 2 else (recent.max() + recent.min()) / 2
        times = crossings(time, value, level, direction)
        times = times[times < before]
        if times.size == 0:
            raise MeasureError(f"{name}: no {direction} crossing before {before * 1e9:.3f} ns")
        at = float(times[-1])
        sides = tuple(slope_at(time, waves[node], at) for node in nodes)
        found.append(Edge(name, nodes, direction, at, slope_at(time, value, at), sides,
                          float(recent.max() - recent.min())))
        before = at
    if before <= after:
        raise MeasureError(f"{found[-1].name} crosses at {before * 1e9:.3f} ns, before the run has settled")
    return list(reversed(found))


def partners(waves, edges):
    """For each differential edge, the opposite crossing just before it, where its two nodes have
    swapped roles."""
    found = []
    for edge in edges:
        if len(edge.nodes) == 2:
            earlier = {name: value[waves["time"] < edge.time] for name, value in waves.items()}
            direction = "fall" if edge.direction == "rise" else "rise"
            found += walk(earlier, ((f"{edge.name} partner", edge.nodes, direction),))
    return found


# Frozen states: every device on an edge's nodes, each terminal held at its level at the crossing
#
# The latches of D1 and D2 hold either state at any DC clock level and the TSPC's d node has no
# pull-up while it falls, so these stages have no DC switching point. Every node on a path is
# therefore frozen at its own crossing instead. A node gathers noise charge from leaving the rail
# until it crosses, fading with its own C/G, and that charge over its capacitance and slope is
# the node's jitter.

def frozen_block(index, edge, devices, waves):
    touching = [device for device in devices if set(device.nodes) & set(edge.nodes)]
    nodes = sorted({node for device in touching for node in device.nodes} - {"0"})
    missing = [node for node in nodes if node not in waves]
    if missing:
        raise MeasureError(f"{edge.name}: {', '.join(missing)} not in the run")

    def local(node):
        return node if node == "0" else f"k{index}_{node.replace('.', '_')}"

    lines = [" ".join([f"{device.card}_k{index}", *map(local, device.nodes), *device.rest])
             for device in touching]
    for number, node in enumerate(nodes):
        level = float(np.interp(edge.time, waves["time"], waves[node]))
        if node in edge.nodes:
            side = "pn"[edge.nodes.index(node)]
            phase = 0 if side == "p" else 180
            lines += [f"vt{index}{side} {local(node)} 0 dc {level:.6f} ac 1 {phase}",
                      f"hsense{index}{side} sense{index}{side} 0 vt{index}{side} 1"]
        else:
            lines.append(f"vh{index}_{number} {local(node)} 0 {level:.6f}")
    return lines


def frozen_deck(here, edges, devices, waves, tag, extra=((), (), (), ())):
    """One deck of the frozen states of many edges: held currents, admittances and noise.

    extra adds lines to the body, to the operating point and to the noise runs, and the names of
    the figures it prints.
    """
    body, op, noise, names = (list(lines) for lines in extra)
    ac = []
    for index, edge in enumerate(edges):
        body += frozen_block(index, edge, devices, waves)
        for side in "pn"[:len(edge.nodes)]:
            key = f"{index}{side}"
            # the n side is driven in antiphase, so its admittance takes the other sign
            drive = "-" if side == "p" else ""
            names += [f"current_{key}", f"conductance_{key}", f"capacitance_{key}"]
            op += [f"let current_{key} = i(vt{key})", f"print current_{key}"]
            ac += [f"let conductance_{key} = real({drive}i(vt{key}))",
                   f"let capacitance_{key} = imag({drive}i(vt{key})) / (2 * pi * {AC_FREQUENCY:g})",
                   f"print conductance_{key}", f"print capacitance_{key}"]
            noise += noise_lines(f"v(sense{key})", f"vt{key}", f"{tag}_{key}.dat")
    text = "\n".join([f"* frozen edge states, {tag}", *includes(here), *body,
                      ".control", "op", *op, f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", *ac, *noise,
                      ".endc", ".end", ""])
    return text, names


@dataclass(frozen=True)
class EdgeNoise:
    """An edge's noise charge on each of its nodes, and what it does to the crossing."""

    edge: Edge
    spectra: tuple
    charges: tuple
    capacitances: tuple
    currents: tuple
    relax: tuple

    def _timing(self, part):
        return sum(part(charge) / capacitance ** 2
                   for charge, capacitance in zip(self.charges, self.capacitances)) / self.edge.slope ** 2

    def sigma(self):
        """White jitter of the crossing, s rms, independent edge to edge."""
        return float(np.sqrt(self._timing(lambda charge: charge.fast)))

    def slow(self, frequency):
        """Density of the slow part of the crossing time against offset frequency, s^2/Hz."""
        return self._timing(lambda charge: charge.slow(frequency))

    def corner(self):
        grid = self.spectra[0].frequency
        return corner(grid, self.slow(grid), 2 * self.sigma() ** 2 / F_REF)

    def figures(self):
        return dict(sigma_t=self.sigma(), corner=self.corner(), slope=self.edge.slope,
                    window=self.edge.window(), capacitance=list(self.capacitances),
                    current=list(self.currents), relax=list(self.relax),
                    agreement=[current / (capacitance * slope) for current, capacitance, slope
                               in zip(self.currents, self.capacitances, self.edge.sides)],
                    density_at_1g=[float(spectrum(1e9)) for spectrum in self.spectra])


def edge_noise(here, index, edge, values, tag):
    spectra, charges, capacitances, currents, relax = [], [], [], [], []
    for side, slope in zip("pn", edge.sides):
        key = f"{index}{side}"
        current, conductance, capacitance = (values[f"{name}_{key}"]
                                             for name in ("current", "conductance", "capacitance"))
        if not capacitance > 0:
            raise MeasureError(f"{edge.name}: {capacitance:.3g} F on the held node")
        agreement = current / (capacitance * slope)
        if not AGREEMENT[0] <= agreement <= AGREEMENT[1]:
            raise MeasureError(f"{edge.name}: the frozen state carries {current * 1e6:.1f} uA into the "
                               f"node, against {capacitance * slope * 1e6:.1f} uA from its capacitance "
                               f"and slope")
        tau = capacitance / conductance if conductance != 0 else np.inf
        spectrum = read_density(here.folder / f"{tag}_{key}.dat", f"{edge.name} ({side})")
        spectra.append(spectrum)
        charges.append(window_charge(spectrum, edge.window(), tau))
        capacitances.append(capacitance)
        currents.append(current)
        relax.append(tau)
    return EdgeNoise(edge, *map(tuple, (spectra, charges, capacitances, currents, relax)))


def check_partners(noises):
    for name, noise in noises.items():
        if name.endswith(" partner"):
            own = noises[name.removesuffix(" partner")]
            ratio = own.sigma() / noise.sigma()
            if not PARTNER_AGREEMENT[0] <= ratio <= PARTNER_AGREEMENT[1]:
                raise MeasureError(f"{own.edge.name}: {own.sigma() * 1e15:.1f} fs against "
                                   f"{noise.sigma() * 1e15:.1f} fs at the opposite crossing")


# Output buffer at its crossing

def balanced_lines(here, waves, data):
    """The out I buffer with both inputs at the tank's common mode, into its serializer load."""
    bias = float(waves["vbn"][-1])
    body = ["xbalanced bal_ip bal_in bal_p bal_n bal_en bal_vbn bal_vdd bal_vss cmlbuf",
            "xbalanced_load bal_p bal_n bal_vbn bal_vser bal_vss serload",
            f"vbal_ip bal_ip 0 dc {here.vdd} ac 1",
            f"vbal_in bal_in 0 dc {here.vdd}",
            f"vbal_en bal_en 0 {here.vdd}",
            f"vbal_vbn bal_vbn 0 {bias:.6f}",
            f"vbal_vdd bal_vdd 0 {here.vdd}",
            f"vbal_vser bal_vser 0 {here.vdd}",
            "vbal_vss bal_vss 0 0"]
    op = ["let output_balance = v(bal_p) - v(bal_n)", "print output_balance"]
    noise = noise_lines("v(bal_p, bal_n)", "vbal_ip", data)
    return body, op, noise, ["output_balance"]


# Measurement

def node_waves(waves):
    return {name[2:-1] if name.startswith("v(") else name: value for name, value in waves.items()}


def first_runs(here, lock, chain, detector):
    decks = {f"pump_{state}": pump_deck(here, lock, state) for state in ("on", "off")}
    decks["filter"] = filter_deck(here, lock)
    calls = {"chain": (simulate.run, (here, "loop_chain", chain.deck(here))),
             "detector": (simulate.run, (here, "loop_detector", detector.deck(here)))}
    calls.update({name: (simulate.run_scalars, (here, f"loop_{name}", text, names))
                  for name, (text, names) in decks.items()})
    return side_by_side(calls)


def frozen_runs(here, chain, detector, chain_waves, detector_waves):
    """Every edge frozen at its crossing and the out I buffer balanced; returns each edge's noise,
    the balanced buffer's output spectrum and the CPU seconds."""
    chain_edges = walk(chain_waves, FEEDBACK_PATH, CHAIN_SETTLED) + walk(chain_waves, OUTPUT_PATH, CHAIN_SETTLED)
    chain_edges += partners(chain_waves, chain_edges)
    detector_edges = [edge for path in (FB_BUFFER_PATH, REFERENCE_PATH, UP_PATH, DOWN_PATH)
                      for edge in walk(detector_waves, path, DETECTOR_EDGES[-1] - fixtures.REF_EDGE)]
    balanced = balanced_lines(here, chain_waves, "loop_balanced.dat")
    decks = {"loop_chain_frozen": frozen_deck(here, chain_edges, chain.devices(here), chain_waves,
                                              "loop_chain_frozen", balanced),
             "loop_detector_frozen": frozen_deck(here, detector_edges, detector.devices(here),
                                                 detector_waves, "loop_detector_frozen")}
    runs = side_by_side({name: (simulate.run_scalars, (here, name, text, names))
                         for name, (text, names) in decks.items()})
    cpu = sum(seconds for _, seconds in runs.values())

    noises = {}
    for tag, edges in (("loop_chain_frozen", chain_edges), ("loop_detector_frozen", detector_edges)):
        for index, edge in enumerate(edges):
            noises[edge.name] = edge_noise(here, index, edge, runs[tag][0], tag)
    check_partners(noises)
    balance = runs["loop_chain_frozen"][0]["output_balance"]
    if abs(balance) > 0.01:
        raise MeasureError(f"out I buffer: {balance * 1e3:.1f} mV between its outputs with equal inputs")
    return noises, read_density(here.folder / "loop_balanced.dat", "out I buffer, balanced"), cpu


def edge_source(name, block, noises):
    """An input source from a group of edges: their white jitter added as one sigma_t, and their
    slow parts at their own offsets."""
    sigma_t = float(np.sqrt(sum(noise.sigma() ** 2 for noise in noises)))

    def unshaped(frequency):
        slow = sum(noise.slow(frequency) for noise in noises)
        return edge_density(sigma_t, frequency) + (2 * np.pi * F_OUT) ** 2 * slow

    figures = dict(sigma_t=sigma_t, slow_at_100k=float(sum(noise.slow(1e5) for noise in noises)),
                   edges={noise.edge.name: noise.figures() for noise in noises})
    return budget().Source(name=name, block=block, shaping="input", unshaped=unshaped), figures


def measure(here, lock):
    """Every noise source of the IP but the quadrature core at this corner, as budget Sources,
    from .noise runs and short transients; returns the sources, the figures and the CPU seconds."""
    lock = checked(lock)
    Source = budget().Source
    progress(f"loop noise at {here.name}: pump, filter and edge runs")
    chain, detector = chain_bench(here), detector_bench(here, lock)
    first = first_runs(here, lock, chain, detector)
    cpu = sum(seconds for _, seconds in first.values())
    chain_waves, detector_waves = (node_waves(first[name][0]) for name in ("chain", "detector"))
    noises, balanced, used = frozen_runs(here, chain, detector, chain_waves, detector_waves)
    cpu += used
    details = {}

    # read the pump and bias
    icp = (lock["icp_up"] + lock["icp_dn"]) / 2
    on = read_density(here.folder / "loop_pump_on.dat", "pump on")
    off = read_density(here.folder / "loop_pump_off.dat", "pump off")
    unshaped, details["pump"] = pump_source(on, off, lock["pfd_reset"], icp)
    for state, spectrum in (("on", on), ("off", off)):
        details["pump"][state]["white"], details["pump"][state]["corner"] = white_and_corner(spectrum)
    details["pump"]["net_current_on"] = first["pump_on"][0]["pump_dc"]
    sources = [Source(name="pump", block="cp", shaping="input", unshaped=unshaped)]

    # check the loop resistor against its closed form
    resistor = read_density(here.folder / "loop_filter.dat", "loop filter")
    closed = resistor_density(1e6, lock["r_filter"], lock["c1"], lock["c2"] + lock["c2_load"], here.temp)
    details["resistor"] = dict(at_1m=float(resistor(1e6)), closed_form_at_1m=float(closed))
    if abs(resistor(1e6) / closed - 1) > RESISTOR_AGREEMENT:
        raise MeasureError(f"loop filter: {float(resistor(1e6)):.3g} V^2/Hz at 1 MHz against "
                           f"{float(closed):.3g} from its closed form")
    sources.append(Source(name="loop resistor", block="lf", shaping="vco",
                          unshaped=vco_density(resistor, lock["kvco"])))

    # add the edges by group
    for name, block, path in GROUPS:
        source, details[name] = edge_source(name, block, [noises[member] for member, _, _ in path])
        sources.append(source)
    details["partners"] = {name.removesuffix(" partner"): noise.sigma()
                           for name, noise in noises.items() if name.endswith(" partner")}

    # take the output buffers' floor
    out = noises[OUTPUT_PATH[0][0]]
    floor = output_floor(float(balanced(F_OUT)), out.edge.slope)
    details["output buffers"] = dict(
        density=float(balanced(F_OUT)), slope=out.edge.slope, amplitude=out.edge.swing / 2,
        floor=floor, floor_dbc=float(dbc(floor)), sigma_t=out.sigma(),
        floor_by_charge=(2 * np.pi * F_OUT) ** 2 * out.sigma() ** 2 / F_OUT)
    sources.append(Source(name="output buffers", block="cmlbuf", shaping="output",
                          unshaped=lambda frequency: np.full(np.shape(frequency), floor)))

    details["cpu"] = cpu
    summary(here, details)
    return sources, details, cpu


def summary(here, details):
    """Progress lines with the figures, which are estimates from .noise at frozen states."""
    pump, resistor, out = details["pump"], details["resistor"], details["output buffers"]
    progress(f"estimate at {here.name}: pump on {pump['t_on'] * 1e12:.0f} ps a cycle, "
             f"{pump['on']['white']:.3g} A^2/Hz with a {pump['on']['corner'] / 1e6:.2f} MHz flicker corner "
             f"while on, {pump['off']['white']:.3g} A^2/Hz while off, "
             f"{pump['on']['mean_at_100k'] + pump['off']['mean_at_100k']:.3g} A^2/Hz mean at 100 kHz")
    progress(f"estimate at {here.name}: loop resistor {resistor['at_1m']:.3g} V^2/Hz at 1 MHz, "
             f"closed form {resistor['closed_form_at_1m']:.3g}")
    for name, _, _ in GROUPS:
        group = details[name]
        edges = ", ".join(f"{edge} {figures['sigma_t'] * 1e15:.0f}" for edge, figures in group["edges"].items())
        progress(f"estimate at {here.name}: {name} {group['sigma_t'] * 1e15:.0f} fs rms white an edge "
                 f"({edges} fs)")
    progress(f"estimate at {here.name}: output buffer floor {out['floor_dbc']:.1f} dBc/Hz, "
             f"{details['cpu']:.1f} s of CPU in all")
