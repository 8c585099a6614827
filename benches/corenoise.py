# Phase noise of the quadrature core

import concurrent.futures
import re
from dataclasses import dataclass

import numpy as np

import fixtures
import measure as waveform
import oscillator
import simulate
from measure import MeasureError
from simulate import progress

TANK = ("ti_p", "ti_n", "tq_p", "tq_n")
NETLISTS = ("extracted", "rc")
RC_NETLIST = simulate.ROOT / "build" / "layout" / "qvco_rc.spice"
RAILS = ("vss", "vdd")
GROUPS = ("cross pairs", "coupling pairs", "tails", "varactors", "bank switches", "coils",
          "tank buffers", "bias cell", "wiring", "other")
BLOCKS = {"coils": "coil", "tank buffers": "cmlbuf", "bias cell": "bias"}

# The sweep runs two points a decade from f0 / 10^5.5 (18 kHz) up to f0 itself. The points up to
# 1 MHz give the flicker, f0 gives the white part, and the second point (58 kHz) the flicker's sign.
SWEEP_START = 10 ** -5.5
SWEEP_POINTS = 12
FLICKER_TOP = 1.1e6
SIGN_POINT = 1

# Fixed weightings of the held currents, whose product with a device's weighted output gives its
# sign. The tail current always comes out of its tank, and at low offsets a pair device's noise
# moves current from one side of its tank to the other, since the tail holds the sum. So the common
# anchor keeps its sign over the cycle for the tails, the bias cell and the coils, and the anchor of
# the device's own tank for the pairs.
ANCHORS = {"common": (1, 1, 1, 1), "i": (1, -1, 0, 0), "q": (0, 0, 1, -1)}
COMMON_GROUPS = ("tails", "bias cell", "coils", "other")
PAIR_GROUPS = ("cross pairs", "coupling pairs")
SIGN_COSINE = 0.9
SIGN_FLOOR = 0.05

# A pair whose densities differ by more than this has a spurious member, and is left out
PAIR_LIMIT = 2.0
PAIRS_NEEDED = 0.75

# The held states predict 2.2 to 3.0 times the running core's frequency shift for a current drawn
# out of vbn (tt 1.36 against 0.57 MHz/uA). They put the series nodes and tails at their static
# levels, which the running core need not follow. Such a current moves both tails, as the bias
# cell's slow noise does, so the ratio squared scales the flicker of the groups fed by the tail current.
PUSH_NODE = "vbn"
PUSH_CURRENT = 5e-6
PUSHED_GROUPS = ("bias cell", "tails")

# Bias points: the rc netlist only corrects the extracted one's white part, which one pair can give
FEWEST = {"extracted": 8, "rc": 2}
POINTS = {"extracted": 12, "rc": 2}
RC_AGREEMENT = 2.0


@dataclass(frozen=True)
class CoreNoise:
    """Free-running phase noise of the core: S_phi(f) = white / f^2 + flicker / f^3 (rad^2/Hz).

    bounded is the part of flicker that comes from magnitudes alone, an upper bound.
    """

    white: float
    flicker: float
    groups: dict
    netlist: str
    pair_ratios: tuple
    phases: tuple
    point_white: tuple
    bounded: float
    correction: float = 1.0
    pushing: tuple = ()

    def phase_noise(self, offset):
        offset = np.asarray(offset, dtype=float)
        if np.any(~np.isfinite(offset)) or np.any(offset <= 0):
            raise MeasureError("core noise: offsets must be positive")
        return self.white / offset ** 2 + self.flicker / offset ** 3

    def dbc(self, offset):
        """L(f) in dBc/Hz, half the one-sided S_phi."""
        return 10 * np.log10(self.phase_noise(offset) / 2)

    def corner(self):
        """Offset where the flicker part meets the white part (Hz)."""
        return self.flicker / self.white

    def sources(self, source):
        """One budget source a device group, shaped as the oscillator's own noise; source is the
        budget's Source class."""
        found = []
        for name in GROUPS:
            white, flicker = self.groups.get(name, (0.0, 0.0))
            if white <= 0 and flicker <= 0:
                continue
            found.append(source(name=f"core {name}", block=BLOCKS.get(name, "qvco"), shaping="vco",
                                unshaped=lambda f, w=white, k=flicker: w / np.asarray(f) ** 2
                                + k / np.asarray(f) ** 3))
        return found


# Netlists

def subcircuit(text, name):
    """The lines of one subcircuit, continuation lines joined."""
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text,
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not found:
        raise MeasureError(f"no subcircuit {name}")
    return re.sub(r"\n\+", " ", found.group(0)).splitlines()


def net(node):
    """A node of an extraction named after its net: ip__label0xt18 is on ip."""
    return node.split("__")[0].lower()


def rails_joined(lines):
    """The rc subcircuit with every vss and vdd node joined to its port and the rail resistors dropped.

    The extraction feeds each rail from its single label, which puts the tail mirror's sources 67 to
    100 ohm from vss and starves the tails (1.07 mA against 3.45 mA at tt), although the IP's grid
    meets the rails along their length. The tank and signal wiring keeps its resistance.
    """
    joined = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Rr" and len(words) >= 4 and {net(words[1]), net(words[2])} <= set(RAILS):
            if net(words[1]) != net(words[2]):
                raise MeasureError(f"rc netlist: {words[0]} joins vss and vdd")
            continue
        if words and words[0][0] in "RrCcXx":
            words = [words[0]] + [net(word) if net(word) in RAILS and "=" not in word else word
                                  for word in words[1:]]
        joined.append(" ".join(words))
    return joined


def rc_cells(here):
    """The resistance extraction as qvco_rc, and a copy of nelquad_core that uses it, in the run folder."""
    if not RC_NETLIST.is_file():
        raise simulate.SimulationError(f"{RC_NETLIST} is missing; run make layout-build")
    core = "\n".join(rails_joined(subcircuit(RC_NETLIST.read_text(), "qvco")))
    core = re.sub(r"^\.subckt\s+qvco\s", ".subckt qvco_rc ", core, flags=re.IGNORECASE)
    core = re.sub(r"^\.ends\b.*$", ".ends qvco_rc", core, flags=re.MULTILINE | re.IGNORECASE)
    top = "\n".join(subcircuit((simulate.ROOT / "cells" / "nelquad.spice").read_text(), "nelquad_core"))
    top = top.replace(".subckt nelquad_core ", ".subckt nelquad_core_rc ", 1)
    top = re.sub(r"^\.ends\b.*$", ".ends nelquad_core_rc", top, flags=re.MULTILINE)
    top, count = re.subn(r"^(xcore\s.*)\sqvco\s*$", r"\1 qvco_rc", top, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError("nelquad_core: no single xcore instance of qvco")
    path = here.folder / "core_rc.spice"
    path.write_text(core + "\n\n" + top + "\n")
    return path


def core_kinds(text):
    """Device group of every noisy instance in a qvco subcircuit, by lower-case instance name.

    Devices are told apart by their nets, so the same rules serve the schematic and both extractions.
    """
    devices = []
    for line in subcircuit(text, r"qvco\w*")[1:-1]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        name = words[0].lower()
        if name[0] == "r":
            devices.append((name, "wiring", [], {}))
            continue
        if name[0] != "x":
            continue
        model = next((index for index, word in enumerate(words)
                      if index > 1 and word.startswith(("sg13_", "rppd", "cap_"))), None)
        if model is None:
            raise MeasureError(f"qvco: no kit device in {line!r}")
        params = dict(word.split("=", 1) for word in words[model + 1:] if "=" in word)
        devices.append((name, words[model], [net(node) for node in words[1:model]], params))

    # the bank's resistors sit on the switch nodes, the tuning's on the varactor gates and ladder
    bank_nodes = set()
    for name, model, nodes, params in devices:
        if model.startswith("sg13_") and nodes[1] in ("b0", "b1", "b2", "b3"):
            bank_nodes.update((nodes[0], nodes[2]))

    kinds = {}
    tank = {"ip", "in", "qp", "qn"}
    for name, model, nodes, params in devices:
        if model == "wiring":
            kinds[name] = "wiring"
        elif model.startswith("sg13_"):
            drain, gate, source = nodes[:3]
            if params.get("rfmode") == "1":
                kinds[name] = "varactors"
            elif gate in ("en", "vbn"):
                kinds[name] = "tails"
            elif gate in ("b0", "b1", "b2", "b3"):
                kinds[name] = "bank switches"
            elif gate in tank:
                kinds[name] = "cross pairs" if {drain, source} & tank else "coupling pairs"
            else:
                kinds[name] = "other"
        elif model.startswith("rppd"):
            kinds[name] = "bank switches" if set(nodes[:2]) & bank_nodes else "varactors"
        else:
            kinds[name] = "other"
    return kinds


def group_of(device, kinds):
    """Group of a noise vector's device, from its instance path (n.xtank.xcore.xm34.nsg13_lv_nmos)."""
    parts = device.lower().split(".")[1:]
    if parts[:2] == ["xtank", "xcore"] and len(parts) >= 3:
        if parts[2] not in kinds:
            raise MeasureError(f"{device}: not in the core's netlist")
        return kinds[parts[2]]
    if parts[:1] == ["xtank"] and len(parts) >= 2:
        if parts[1].startswith("xcoil"):
            return "coils"
        if parts[1].startswith(("xout", "xint")):
            return "tank buffers"
    if parts[:1] == ["xmain_bias"]:
        return "bias cell"
    return "other"


# Decks

def sweep(frequency):
    return frequency * SWEEP_START * 10 ** (np.arange(SWEEP_POINTS) / 2)


def weight_scale(weights):
    return float(np.sqrt(np.mean(np.square(weights))))


def chain(prefix, output, weights):
    """Output voltage equal to the weighted sum of the held currents, as a chain of linear CCVS."""
    lines, previous = [], "0"
    for index, (node, weight) in enumerate(zip(TANK, weights)):
        node_out = output if index == len(TANK) - 1 else f"{prefix}{index}"
        lines.append(f"h{prefix}_{node} {node_out} {previous} vhold_{node} {weight:.9e}")
        previous = node_out
    return lines


def weighted_outputs(weights, frequency, signs=True):
    """Noise input, output chains and their (name, output, points) analyses.

    With signs, each anchor gets two more outputs at the sign point, with the anchor added to the
    weights and taken off.
    """
    lines = ["vinput input 0 dc 0 ac 1", *chain("w", "out_w", weights)]
    analyses = [("w", "out_w", f"dec 2 {sweep(frequency)[0]:.6e} {frequency * 1.001:.6e}")]
    if signs:
        scale = weight_scale(weights)
        low = sweep(frequency)[SIGN_POINT]
        for anchor, unit in ANCHORS.items():
            for sign, tag in ((1, "p"), (-1, "m")):
                name = f"{anchor}{tag}"
                lines += chain(name, f"out_{name}", np.asarray(weights) + sign * scale * np.asarray(unit))
                analyses.append((name, f"out_{name}", f"lin 1 {low:.6e} {low:.6e}"))
    return lines, analyses


def hold_deck(here, band, vctrl, volts, weights, frequency, cells=None, signs=True):
    """The loaded core with its tank nodes held, and .noise of the weighted held currents.

    Each noise analysis writes its densities to {data}_NAME.raw. With signs, the deck also prints
    push, the weighted output for a current of 1 A drawn out of vbn at the sign point.
    """
    includes = [f".include {here.header}", f".include {here.netlist}"]
    includes += [f".include {simulate.ROOT / model}" for model in simulate.MODELS]
    core = fixtures.loaded_core(here, band, vctrl, seq_en=False)
    if cells is not None:
        includes.append(f".include {cells}")
        core, count = re.subn(r"\snelquad_core$", " nelquad_core_rc", core, flags=re.MULTILINE)
        if count != 1:
            raise MeasureError("loaded core: no single nelquad_core instance")
    outputs, analyses = weighted_outputs(weights, frequency, signs)
    lines = [core, *(f"vhold_{node} {node} 0 dc {volts[node]:.6f}" for node in TANK), *outputs]
    control = noise_control(analyses)
    if signs:
        low = sweep(frequency)[SIGN_POINT]
        lines.append(f"ipush {PUSH_NODE} 0 dc 0 ac 1")
        control[1:1] = [f"ac lin 1 {low:.6e} {low:.6e}", "let push = real(v(out_w))", "print push"]

    # The bias cell stops a direct Newton solve. Source stepping then takes less than half the
    # iterations of gmin stepping (ff: 1295 against 3059) and gives the same densities to 1e-6.
    return "\n".join(["* core noise at a held state", *includes, ".option rshunt=1e12 gminsteps=0",
                      *lines, ".control", *control, ".endc", ".end", ""])


def noise_control(analyses):
    """Control lines that run each (name, output, points) noise analysis and write its densities."""
    # a sweep makes a density plot and an integrated one, a single frequency the density plot alone
    control, plot = ["set filetype=ascii"], 1
    for name, output, points in analyses:
        control += [f"noise v({output}) vinput {points} 1", f"write {{data}}_{name}.raw noise{plot}.all"]
        plot += 1 if points.startswith("lin 1 ") else 2
    return control


# Reading

def read_raw(path):
    """Frequencies and one-sided noise power densities of every vector in an ascii raw file."""
    if not path.is_file():
        raise MeasureError(f"{path.name}: no noise data written")
    text = path.read_text(errors="replace")
    if "Variables:\n" not in text or "Values:\n" not in text:
        raise MeasureError(f"{path.name}: not an ascii raw file")
    head, values = text.split("Values:\n", 1)
    names = [line.split("\t")[2] for line in head.split("Variables:\n", 1)[1].splitlines() if line.strip()]
    count = re.search(r"^No\. Points:\s*(\d+)", head, re.MULTILINE)
    try:
        numbers = np.array(values.split(), dtype=float)
    except ValueError:
        raise MeasureError(f"{path.name}: garbled values") from None
    if not count or not names or numbers.size != int(count.group(1)) * (len(names) + 1):
        raise MeasureError(f"{path.name}: {numbers.size} values for {len(names)} vectors")
    table = numbers.reshape(int(count.group(1)), len(names) + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name}: not a number in the densities")
    if "Plotname: Noise Spectral Density Curves" not in head:
        raise MeasureError(f"{path.name}: not a noise density plot")
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise MeasureError(f"{path.name}: no frequency or onoise_spectrum")
    return table[:, 0], {name: table[:, index] ** 2 for index, name in enumerate(names) if index}


def device_densities(path, points):
    """Each device's density at each frequency, checked against the total.

    ngspice names a device's total onoise_n.xtank.xcore.xm34.nsg13_lv_nmos and its parts by adding
    a suffix (_flicker, _idid, " body 1/f noise"), so a name that extends another one is a part.
    """
    frequency, vectors = read_raw(path)
    if frequency.size != points:
        raise MeasureError(f"{path.name}: {frequency.size} frequencies, expected {points}")
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    start = len("onoise_") + 1
    totals = {name: vectors[name] for name in sorted(names)
              if not any(name[:index] in names for index in range(start, len(name)) if name[index] in "_ ")}
    if not totals:
        raise MeasureError(f"{path.name}: no device noise vectors")
    summed = np.sum(list(totals.values()), axis=0)
    if not np.allclose(summed, vectors["onoise_spectrum"], rtol=1e-6, atol=0):
        raise MeasureError(f"{path.name}: device densities add up to {summed} against "
                           f"{vectors['onoise_spectrum']}")
    return frequency, {name[len("onoise_"):]: values for name, values in totals.items()}


# Estimate

@dataclass(frozen=True)
class Point:
    """One held state: the weighted output's density by device, in (rad/s)^2/Hz.

    anchors maps each anchor to the densities at the sign point with it added to the weights
    (times scale) and with it taken off.
    """

    phase: float
    frequency: np.ndarray
    densities: dict
    anchors: dict
    scale: float
    push: float = float("nan")


def bias_points(count, fewest=8):
    if not (fewest <= count <= 16 and count % 2 == 0):
        raise MeasureError(f"core noise: {count} bias points, need an even count from {fewest} to 16")
    return 2 * np.pi * np.arange(count) / count


def pair_check(white, slow):
    """Each point's white and slow density over its partner's half a cycle later, and the points kept.

    A pair whose white or slow densities differ by more than PAIR_LIMIT holds a spurious state and
    is left out of every mean. Fewer than PAIRS_NEEDED of the pairs left is a failure.
    """
    white, slow = np.asarray(white, dtype=float), np.asarray(slow, dtype=float)
    half = white.size // 2
    if white.size % 2 or half == 0 or slow.shape != white.shape:
        raise MeasureError(f"pair check: {white.size} white and {slow.size} slow densities, need pairs")
    if np.any(~np.isfinite(white)) or np.any(white <= 0) or np.any(~np.isfinite(slow)) or np.any(slow <= 0):
        raise MeasureError("pair check: a density is zero or not a number")
    ratios = white[:half] / white[half:]
    slow_ratios = slow[:half] / slow[half:]
    kept = (np.maximum(ratios, 1 / ratios) <= PAIR_LIMIT) & (np.maximum(slow_ratios, 1 / slow_ratios)
                                                             <= PAIR_LIMIT)
    if np.count_nonzero(kept) < PAIRS_NEEDED * half:
        raise MeasureError(f"pair check: {half - np.count_nonzero(kept)} of {half} pairs disagree by more "
                           f"than {PAIR_LIMIT:g} times (white {np.round(ratios, 3)}, "
                           f"slow {np.round(slow_ratios, 3)})")
    return ratios, slow_ratios, np.concatenate([kept, kept])


def flicker_fit(frequency, density):
    """Flicker coefficients b of density = a + b / f over the low offsets, a and b not below zero.

    density is devices x frequencies. The fit weighs each point by its own size, so the white floor
    and the flicker both count where they are small.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.atleast_2d(np.asarray(density, dtype=float))
    low = frequency <= FLICKER_TOP
    if np.count_nonzero(low) < 3 or density.shape[-1] != frequency.size:
        raise MeasureError("flicker fit: need three offsets up to 1 MHz and one density each")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("flicker fit: a density is negative or not a number")
    inverse = frequency[low].min() / frequency[low]
    size = density[:, low].max(axis=1)
    values = density[:, low] / np.where(size > 0, size, 1.0)[:, None]
    weight = 1 / np.maximum(values, 1e-12) ** 2

    s0, s1, s2 = (np.sum(weight * inverse ** power, axis=1) for power in (0, 1, 2))
    t0, t1 = np.sum(weight * values, axis=1), np.sum(weight * inverse * values, axis=1)
    determinant = s0 * s2 - s1 ** 2
    white = (t0 * s2 - t1 * s1) / determinant
    flicker = (t1 * s0 - t0 * s1) / determinant

    # set a negative white part to zero and fit the flicker alone
    flicker = np.where(white < 0, t1 / s2, flicker)
    return np.maximum(flicker, 0.0) * size * frequency[low].min()


def anchor_products(point, devices, density_at_sign):
    """Cosine of each device's output with each anchor, and the anchor's own density (devices x anchors).

    With the anchor added and taken off, D+ - D- = 4 k Re(t r*) and (D+ + D-) / 2 = D + k^2 |r|^2.
    """
    cosines = np.zeros((len(devices), len(ANCHORS)))
    power = np.zeros_like(cosines)
    for column, anchor in enumerate(ANCHORS):
        plus, minus = point.anchors[anchor]
        for row, device in enumerate(devices):
            if device not in plus or device not in minus:
                raise MeasureError(f"{device}: no density with the {anchor} anchor")
            high, low = float(plus[device][0]), float(minus[device][0])
            power[row, column] = max((high + low) / 2 - density_at_sign[row], 0.0) / point.scale ** 2
            size = np.sqrt(density_at_sign[row] * power[row, column])
            cosines[row, column] = (high - low) / (4 * point.scale * size) if size > 0 else 0.0
    return cosines, power


def choose_signs(cosines, power, amplitude, groups):
    """Sign of every device at every point (points x devices), and the devices left unsigned.

    The anchor is the common one for the tails, the bias cell, the coils and the rest, the one of
    the device's own tank for the pairs (the one of i and q that carries more), and the one that
    carries most for every other group. A device whose anchor gives no clear sign (|cosine| at least
    SIGN_COSINE) at each point where its flicker counts keeps its magnitudes, which bound its share.
    """
    names = list(ANCHORS)
    carried = power.sum(axis=0)
    sign = np.ones_like(amplitude)
    unsigned = np.zeros(amplitude.shape[1], dtype=bool)
    for device, group in enumerate(groups):
        if group in COMMON_GROUPS:
            anchor = names.index("common")
        elif group in PAIR_GROUPS:
            anchor = max((names.index("i"), names.index("q")), key=lambda index: carried[device, index])
        else:
            anchor = int(np.argmax(carried[device]))
        counts = amplitude[:, device] >= SIGN_FLOOR * amplitude[:, device].max()
        chosen = cosines[:, device, anchor]
        if amplitude[:, device].max() > 0 and np.any(counts & (np.abs(chosen) < SIGN_COSINE)):
            unsigned[device] = True
            continue
        sign[:, device] = np.where(chosen < 0, -1.0, 1.0)
    return sign, unsigned


def estimate(points, kinds, netlist, signed=True):
    """White and flicker coefficients of the core and of each group from the held states."""
    points = sorted(points, key=lambda point: point.phase)
    phases = np.array([point.phase for point in points])
    if not np.allclose(phases, bias_points(len(points), FEWEST[netlist]), atol=1e-9):
        raise MeasureError("core noise: the bias points are not evenly spaced from phase 0")
    devices = sorted(points[0].densities)
    if any(sorted(point.densities) != devices for point in points):
        raise MeasureError("core noise: the bias points name different devices")
    frequency = points[0].frequency
    groups = np.array([group_of(device, kinds) for device in devices])
    density = np.array([[point.densities[device] for device in devices] for point in points])

    # white part at the carrier
    white_points = density[:, :, -1].sum(axis=1)
    ratios, slow_ratios, kept = pair_check(white_points, density[:, :, SIGN_POINT].sum(axis=1))
    white_devices = density[kept, :, -1].mean(axis=0) / (2 * np.pi) ** 2

    # flicker through the cycle mean of the signed sensitivity
    amplitude = np.sqrt(np.array([flicker_fit(frequency, point_density) for point_density in density]))[kept]
    sign, unsigned = np.ones_like(amplitude), amplitude.max(axis=0) > 0
    if signed:
        products = [anchor_products(point, devices, density[index, :, SIGN_POINT])
                    for index, point in enumerate(points) if kept[index]]
        cosines, power = np.array([item[0] for item in products]), np.array([item[1] for item in products])
        sign, unsigned = choose_signs(cosines, power, amplitude, groups)
    flicker_devices = np.mean(sign * amplitude, axis=0) ** 2 / (2 * np.pi) ** 2

    shares = {name: (float(white_devices[groups == name].sum()), float(flicker_devices[groups == name].sum()))
              for name in GROUPS}
    pushes = np.array([point.push for point in points])[kept]
    return CoreNoise(white=float(white_devices.sum()), flicker=float(flicker_devices.sum()), groups=shares,
                     netlist=netlist, pair_ratios=tuple(float(ratio) for ratio in ratios),
                     phases=tuple(float(phase) for phase in phases),
                     point_white=tuple(float(value) for value in white_points),
                     bounded=float(flicker_devices[unsigned].sum()),
                     pushing=(float(np.mean(pushes)),) if np.all(np.isfinite(pushes)) else ())


def with_wiring(extracted, rc):
    """The extracted netlist's figure with its white part scaled by the rc netlist's on the same points.

    The groups' white shares come from the rc netlist, which holds the wiring's own noise, and the
    flicker from the extracted netlist, whose signs are known.
    """
    if extracted.netlist != "extracted" or rc.netlist != "rc":
        raise MeasureError("wiring correction: needs an extracted and an rc measurement")
    index = [int(np.argmin(np.abs(np.array(extracted.phases) - phase))) for phase in rc.phases]
    if not np.allclose([extracted.phases[item] for item in index], rc.phases, atol=1e-9):
        raise MeasureError("wiring correction: the rc points are not among the extracted ones")
    base = np.array([extracted.point_white[item] for item in index])
    each = np.array(rc.point_white) / base
    if np.any(np.maximum(each, 1 / each) > RC_AGREEMENT):
        raise MeasureError(f"wiring correction: rc over extracted {np.round(each, 3)} at the same states")
    correction = float(np.mean(rc.point_white) / np.mean(base))
    white = extracted.white * correction
    groups = {name: (rc.groups[name][0] * white / rc.white, extracted.groups[name][1]) for name in GROUPS}
    return CoreNoise(white=white, flicker=extracted.flicker, groups=groups, netlist="extracted, rc-corrected",
                     pair_ratios=extracted.pair_ratios, phases=extracted.phases,
                     point_white=extracted.point_white, bounded=extracted.bounded, correction=correction,
                     pushing=extracted.pushing)


def pushed(core, moved):
    """The figure with the flicker of the groups fed by the tail current scaled by the pushing check.

    moved is the running core's pushing from vbn (rad/s per A), against the held states' in core.
    """
    if len(core.pushing) != 1 or not core.pushing[0] or not np.isfinite(moved):
        raise MeasureError(f"pushing check: held states give {core.pushing}, the running core {moved}")
    ratio = moved / core.pushing[0]
    if ratio <= 0:
        raise MeasureError(f"pushing check: the running core moves against the held states ({ratio:.3f})")
    groups = {name: (white, flicker * ratio ** 2 if name in PUSHED_GROUPS else flicker)
              for name, (white, flicker) in core.groups.items()}
    added = sum(groups[name][1] - core.groups[name][1] for name in PUSHED_GROUPS)
    scaled = core.bounded * ratio ** 2 if core.bounded == core.flicker else core.bounded
    return CoreNoise(white=core.white, flicker=core.flicker + added, groups=groups, netlist=core.netlist,
                     pair_ratios=core.pair_ratios, phases=core.phases, point_white=core.point_white,
                     bounded=scaled, correction=core.correction, pushing=(core.pushing[0], moved))


# Runs

def run_point(here, name, text, frequency, signed, push=False):
    values, cpu = simulate.run_scalars(here, name, text.replace("{data}", name), ("push",) if push else ())
    found, densities = device_densities(here.folder / f"{name}_w.raw", SWEEP_POINTS)
    if not np.allclose(found, sweep(frequency), rtol=1e-6):
        raise MeasureError(f"{name}: noise frequencies {found} are not the sweep's")
    anchors = {}
    if signed:
        for anchor in ANCHORS:
            anchors[anchor] = tuple(device_densities(here.folder / f"{name}_{anchor}{tag}.raw", 1)[1]
                                    for tag in "pm")
    return densities, anchors, values.get("push", float("nan")), cpu


def pushing(here, band, vctrl):
    """The running core's frequency shift for a current drawn out of vbn (rad/s per A), and CPU seconds.

    Two runs draw PUSH_CURRENT each way, so the curvature drops out of the slope.
    """
    decks = {}
    for name, current in (("push_up", -PUSH_CURRENT), ("push_down", PUSH_CURRENT)):
        text = oscillator.alone_deck(here, band, vctrl)
        decks[name] = text.replace("\nvfix vctrl", f"\nipush {PUSH_NODE} 0 dc {current}\nvfix vctrl", 1)
        if decks[name] == text:
            raise MeasureError("pushing check: no vctrl source to place the current beside")
    runs = simulate.run_all(here, decks)
    frequency = {name: waveform.frequency(waves["time"], waves["tank_i"], cycles=16)
                 for name, (waves, _) in runs.items()}
    slope = 2 * np.pi * (frequency["push_down"] - frequency["push_up"]) / (2 * PUSH_CURRENT)
    return float(slope), sum(seconds for _, seconds in runs.values())


def measure(here, band, vctrl, sensitivity, netlist="extracted", points=None):
    """The core's phase noise from held states at points phases through the cycle, and CPU seconds.

    The rc netlist gets no flicker signs, since each of its noise analyses costs a complex reordering
    of about 12,000 equations (about 10 CPU s), so its flicker is the upper bound from magnitudes.
    """
    if netlist not in NETLISTS:
        raise MeasureError(f"core noise: netlist {netlist!r} is not one of {NETLISTS}")
    points = POINTS[netlist] if points is None else points
    phases = bias_points(points, FEWEST[netlist])
    cells = rc_cells(here) if netlist == "rc" else None
    kinds = core_kinds((cells or here.netlist).read_text())
    signed = netlist == "extracted"
    frequency = float(sensitivity.frequency)
    progress(f"core noise: {points} held states on the {netlist} netlist, band {band}, {vctrl:.4f} V")

    decks, scales = {}, []
    for index, phase in enumerate(phases):
        weights = [float(sensitivity.at(node, phase)) for node in TANK]
        scales.append(weight_scale(weights))
        decks[f"core_{netlist}{index:02d}"] = hold_deck(here, band, vctrl, sensitivity.voltages(phase),
                                                        weights, frequency, cells, signed)
    with concurrent.futures.ThreadPoolExecutor(max_workers=simulate.jobs()) as pool:
        futures = {name: pool.submit(run_point, here, name, text, frequency, signed, signed)
                   for name, text in decks.items()}
        results = [futures[name].result() for name in decks]
    cpu = sum(result[3] for result in results)

    held = [Point(phase=float(phase), frequency=sweep(frequency), densities=densities, anchors=anchors,
                  scale=scale, push=push)
            for phase, scale, (densities, anchors, push, _) in zip(phases, scales, results)]
    core = estimate(held, kinds, netlist, signed)
    progress(f"core noise on the {netlist} netlist: pair ratios (white, each state over the one half a cycle "
             f"later) " + " ".join(f"{ratio:.3f}" for ratio in core.pair_ratios))
    progress(f"core noise on the {netlist} netlist (estimate): L(1 MHz) {float(core.dbc(1e6)):.1f} dBc/Hz, "
             f"L(10 MHz) {float(core.dbc(1e7)):.1f} dBc/Hz, flicker corner {core.corner() / 1e3:.0f} kHz, "
             f"{100 * core.bounded / core.flicker if core.flicker > 0 else 0:.0f} % of the flicker an upper "
             f"bound from magnitudes; {cpu:.0f} CPU s")
    return core, cpu


def figure(here, band, vctrl, sensitivity):
    """The core's figure at a corner, and CPU seconds.

    The extracted netlist gives the figure. Its white part is scaled by the rc netlist's on the same
    states, and the flicker of the groups fed by the tail current by the pushing check. The rc
    netlist costs 13 to 19 CPU s a held state against 3 s, so it runs on one pair.
    """
    extracted, cpu = measure(here, band, vctrl, sensitivity, "extracted")
    moved, push_cpu = pushing(here, band, vctrl)
    rc_points = POINTS["rc"]
    rc, rc_cpu = measure(here, band, vctrl, sensitivity, "rc", rc_points)
    core = pushed(with_wiring(extracted, rc), moved)

    subset = [int(np.argmin(np.abs(np.array(extracted.phases) - phase))) for phase in rc.phases]
    same = float(np.mean([extracted.point_white[index] for index in subset]) / (2 * np.pi) ** 2)
    progress(f"core noise, white part at 1 MHz on the same {rc_points} states (estimate): extracted "
             f"{10 * np.log10(same / 1e12 / 2):.2f} dBc/Hz, "
             f"rc {10 * np.log10(rc.white / 1e12 / 2):.2f} dBc/Hz, "
             f"rc over extracted {core.correction:.3f} ({10 * np.log10(core.correction):+.2f} dB)")
    held, running = core.pushing
    progress(f"core pushing from {PUSH_NODE}: held states {held / 2e12 / np.pi:.3f} MHz/uA, running core "
             f"{running / 2e12 / np.pi:.3f} MHz/uA, so the flicker of the {' and '.join(PUSHED_GROUPS)} is "
             f"scaled by {(running / held) ** 2:.3f}")
    progress(f"core noise (estimate; extracted netlist, white part scaled by the rc netlist, flicker by the "
             f"pushing check): L(1 MHz) {float(core.dbc(1e6)):.1f} dBc/Hz, "
             f"L(10 MHz) {float(core.dbc(1e7)):.1f} dBc/Hz, flicker corner {core.corner() / 1e3:.0f} kHz; "
             f"{cpu:.0f} + {push_cpu:.0f} + {rc_cpu:.0f} CPU s")
    for name in GROUPS:
        white, flicker = core.groups[name]
        progress(f"core noise share of {name}: white {100 * white / core.white:.1f} %, "
                 f"flicker {100 * flicker / core.flicker if core.flicker > 0 else 0:.1f} %")
    return core, cpu + push_cpu + rc_cpu
