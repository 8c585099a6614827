# Jitter budget

import importlib.util
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

# The benches' MeasureError is raised here, so the noise bench reports a budget fault as it does
# its own. The benches folder is appended, never put first, to keep model/ names from being shadowed.
BENCHES = Path(__file__).resolve().parent.parent / "benches"
if str(BENCHES) not in sys.path:
    sys.path.append(str(BENCHES))
from measure import MeasureError  # noqa: E402

F_OUT = 5.76e9
BAND = (1e4, 9e7)
POINTS_PER_DECADE = 200
SHAPINGS = ("input", "vco", "output")
CORE_BLOCK = "qvco"
OUTPUT_OFFSETS = (1e5, 1e6, 1e7)
CORE_OFFSETS = (1e6, 1e7)
LOOP_FIELDS = ("icp", "kvco", "n_div", "r", "c1", "c2")
ESTIMATE = "an estimate from simulated impulse sensitivity and device noise, not a measurement"

# Assumed, not measured: a low-noise 180 MHz crystal oscillator as the reference, offset (Hz)
# against L (dBc/Hz). The datasheet must state it as an assumption beside any figure that uses it.
ASSUMED_REFERENCE = (
    (1e3, -135.0),
    (1e4, -152.0),
    (1e5, -158.0),
    (1e6, -162.0),
    (1e7, -163.0),
)


def _load_loop():
    # load by path because benches/loop.py shares the name
    spec = importlib.util.spec_from_file_location("loop_model", Path(__file__).with_name("loop.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop_model = _load_loop()


@dataclass(frozen=True)
class Source:
    """One noise source, as its one-sided phase-noise density (rad^2/Hz) at the output before the
    loop shapes it, and how the loop shapes it."""

    name: str
    block: str
    shaping: str
    unshaped: Callable[[np.ndarray], np.ndarray]

    def __post_init__(self):
        for field in ("name", "block"):
            value = getattr(self, field)
            if not isinstance(value, str) or not value.strip():
                raise MeasureError(f"source {field} must be a non-empty string, got {value!r}")
        if self.shaping not in SHAPINGS:
            raise MeasureError(f"source {self.name}: shaping {self.shaping!r} is not one of {SHAPINGS}")
        if not callable(self.unshaped):
            raise MeasureError(f"source {self.name}: unshaped is not a function")


@dataclass(frozen=True, eq=False)
class Contribution:
    source: Source
    rms: float
    variance: float
    jitter: float
    share: float
    density: np.ndarray


@dataclass(frozen=True, eq=False)
class Budget:
    """Integrated random jitter (s rms) and phase (rad rms) over band, each source's part, and L(f)
    (dBc/Hz) of the output and of the free-running core at their offsets."""

    rj: float
    rms: float
    f_out: float
    band: tuple
    contributions: tuple
    output_dbc: dict
    core_dbc: dict
    frequency: np.ndarray
    total: np.ndarray
    core: np.ndarray


# Checks

def checked_loop(loop):
    """A fresh Loop from any object with the loop's fields, so a Loop from another load of
    model/loop.py is taken alike and garbled values raise."""
    try:
        values = {name: getattr(loop, name) for name in LOOP_FIELDS}
        return loop_model.Loop(**values)
    except AttributeError as error:
        raise MeasureError(f"loop: {error}") from None
    except loop_model.LoopError as error:
        raise MeasureError(f"loop: {error}") from None


def checked_source(source):
    try:
        return Source(source.name, source.block, source.shaping, source.unshaped)
    except AttributeError as error:
        raise MeasureError(f"not a noise source: {error}") from None


def checked_band(band):
    try:
        low, high = (float(edge) for edge in band)
    except (TypeError, ValueError):
        raise MeasureError(f"band must be two frequencies in Hz, got {band!r}") from None
    if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
        raise MeasureError(f"band must run upward from above 0 Hz, got {low:g} to {high:g} Hz")
    return low, high


def density(source, frequency):
    """The source's unshaped density at frequency, checked finite and not negative."""
    frequency = np.asarray(frequency, dtype=float)
    try:
        values = np.broadcast_to(np.asarray(source.unshaped(frequency), dtype=float), frequency.shape)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"source {source.name}: density is not a number array: {error}") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"source {source.name}: density is not finite")
    if np.any(values < 0):
        raise MeasureError(f"source {source.name}: negative density")
    return values


# Shaping and integration

def shaping(loop, kind, frequency):
    """|H|^2 for input noise, |1 - H|^2 for oscillator noise, 1 for output noise."""
    h = loop_model.closed_loop(loop, frequency)
    if kind == "input":
        return np.abs(h) ** 2
    if kind == "vco":
        return np.abs(1 - h) ** 2
    if kind == "output":
        return np.ones_like(np.asarray(frequency, dtype=float))
    raise MeasureError(f"shaping {kind!r} is not one of {SHAPINGS}")


def shaped(loop, source, frequency):
    """Phase-noise density (rad^2/Hz) of one source at the output, after the loop."""
    return density(source, frequency) * shaping(loop, source.shaping, frequency)


def grid(band):
    """Log grid of POINTS_PER_DECADE points a decade, with both band edges on it."""
    low, high = checked_band(band)
    count = int(np.ceil(POINTS_PER_DECADE * np.log10(high / low))) + 1
    return np.geomspace(low, high, max(count, 2))


def integrate(frequency, values):
    """Integral of a density over its log grid by the trapezoid rule in ln f.

    On 200 points a decade this is within 1e-4 of the exact integral for power laws from f^-3 to f^1
    (the error is (a + 1)^2 h^2 / 12 for f^a, h the step in ln f) and for peaked loop shapes.
    """
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 2:
        raise MeasureError("integrate: frequency and density differ in shape or have under 2 points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("integrate: frequency must be above 0 and rise")

    # integrate f S(f) over ln f
    weighted = values * frequency
    step = np.diff(np.log(frequency))
    return float(np.sum(step * (weighted[1:] + weighted[:-1]) / 2))


def jitter(variance, f_out=F_OUT):
    """Timing jitter (s rms) of a phase variance (rad^2) at f_out."""
    return float(np.sqrt(variance) / (2 * np.pi * f_out))


def level_dbc(values, what):
    """L(f) = 10 log10(S / 2) in dBc/Hz of a one-sided phase density."""
    values = np.asarray(values, dtype=float)
    if np.any(values <= 0):
        raise MeasureError(f"{what}: density is zero, so L(f) has no level")
    return 10 * np.log10(values / 2)


# Budget

def budget(loop, sources, f_out=F_OUT, band=BAND, core=None):
    """Random jitter over band from independent sources through the loop.

    The free-running core is the sum of the unshaped "vco" sources named in core, or by default of
    those of block qvco.
    """
    loop = checked_loop(loop)
    band = checked_band(band)
    sources = [checked_source(source) for source in sources]
    if not sources:
        raise MeasureError("no noise sources")
    names = [source.name for source in sources]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise MeasureError(f"sources named more than once: {', '.join(twice)}")
    try:
        f_out = float(f_out)
    except (TypeError, ValueError):
        raise MeasureError(f"f_out must be a frequency in Hz, got {f_out!r}") from None
    if not (np.isfinite(f_out) and f_out > 0):
        raise MeasureError(f"f_out must be a frequency above 0, got {f_out!r}")
    if core is None:
        core_sources = [source for source in sources if source.block == CORE_BLOCK and source.shaping == "vco"]
    else:
        core = set(core)
        unknown = sorted(core - set(names))
        if unknown:
            raise MeasureError(f"core sources not in the budget: {', '.join(unknown)}")
        core_sources = [source for source in sources if source.name in core and source.shaping == "vco"]
        if len(core_sources) != len(core):
            raise MeasureError("a core source is not shaped as the oscillator's own noise")
    if not core_sources:
        raise MeasureError(f"no oscillator-shaped source of block {CORE_BLOCK}, so no free-running core")

    # shape and integrate each source
    frequency = grid(band)
    densities = [shaped(loop, source, frequency) for source in sources]
    variances = [integrate(frequency, values) for values in densities]
    total_variance = sum(variances)
    if total_variance <= 0:
        raise MeasureError("every source integrates to zero")
    contributions = tuple(
        Contribution(source, float(np.sqrt(variance)), variance, jitter(variance, f_out),
                     variance / total_variance, values)
        for source, variance, values in zip(sources, variances, densities))

    # read L(f) of the output and of the free-running core
    offsets = np.array(OUTPUT_OFFSETS)
    output = sum(shaped(loop, source, offsets) for source in sources)
    spots = np.array(CORE_OFFSETS)
    free = sum(density(source, spots) for source in core_sources)

    return Budget(
        rj=jitter(total_variance, f_out),
        rms=float(np.sqrt(total_variance)),
        f_out=f_out,
        band=band,
        contributions=contributions,
        output_dbc=dict(zip(OUTPUT_OFFSETS, level_dbc(output, "output").tolist())),
        core_dbc=dict(zip(CORE_OFFSETS, level_dbc(free, "free-running core").tolist())),
        frequency=frequency,
        total=sum(densities),
        core=sum(density(source, frequency) for source in core_sources),
    )


# Reference profile

def reference_source(profile, n_div):
    """An input source from a table of (offset Hz, L dBc/Hz) of the 180 MHz reference.

    L is interpolated linearly against log f and held flat beyond the table's ends, and the
    reference's phase is multiplied by n_div at the output.
    """
    try:
        rows = np.array(profile, dtype=float)
        n_div = float(n_div)
    except (TypeError, ValueError):
        raise MeasureError(f"reference profile must be rows of (offset Hz, dBc/Hz): {profile!r}") from None
    if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] < 2:
        raise MeasureError(f"reference profile needs 2 or more rows of (offset Hz, dBc/Hz), got {rows.shape}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError("reference profile holds a value that is not finite")
    offsets, levels = rows[:, 0], rows[:, 1]
    if offsets[0] <= 0 or np.any(np.diff(offsets) <= 0):
        raise MeasureError("reference profile offsets must be above 0 Hz and rise")
    if np.any(levels >= 0):
        raise MeasureError("reference profile levels must be below 0 dBc/Hz")
    if not (np.isfinite(n_div) and n_div >= 1):
        raise MeasureError(f"divide ratio must be at least 1, got {n_div!r}")

    def unshaped(frequency):
        level = np.interp(np.log10(frequency), np.log10(offsets), levels)
        return n_div ** 2 * 2 * 10 ** (level / 10)

    return Source("reference", "reference", "input", unshaped)


# Reports

def table(result):
    """Lines of text: each source's jitter and share, largest share first, and the total."""
    header = f"{'source':<24} {'block':<10} {'shaping':<8} {'rj (fs)':>9} {'share (%)':>10}"
    lines = [header, "-" * len(header)]
    for part in sorted(result.contributions, key=lambda part: part.share, reverse=True):
        source = part.source
        lines.append(f"{source.name:<24} {source.block:<10} {source.shaping:<8} "
                     f"{part.jitter * 1e15:>9.1f} {part.share * 100:>10.1f}")
    lines.append("-" * len(header))
    lines.append(f"{'total':<44} {result.rj * 1e15:>9.1f} {100.0:>10.1f}")
    low, high = result.band
    lines.append(f"Random jitter from {low / 1e3:g} kHz to {high / 1e6:g} MHz at "
                 f"{result.f_out / 1e9:g} GHz is {ESTIMATE}.")
    return lines


def plot(result, path, corner):
    """L(f) of each shaped source, the total and the free-running core, as a PNG."""
    # draw without pyplot so no display or global backend is touched
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6, 4), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()

    # convert to L(f), leaving zero densities out
    def curve(values):
        values = np.asarray(values, dtype=float)
        return np.where(values > 0, 10 * np.log10(np.where(values > 0, values, 1) / 2), np.nan)

    for part in sorted(result.contributions, key=lambda part: part.share, reverse=True):
        axes.semilogx(result.frequency, curve(part.density), linewidth=1, label=part.source.name)
    axes.semilogx(result.frequency, curve(result.total), color="black", linewidth=2, label="total")
    axes.semilogx(result.frequency, curve(result.core), color="gray", linestyle="--", linewidth=1.5,
                  label="free-running core")

    # scale to the total, so the free-running core may leave the top at low offsets
    peak = np.nanmax(curve(result.total))
    axes.set_ylim(peak - 60, peak + 20)
    axes.set_xlim(*result.band)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"{corner}: phase noise at {result.f_out / 1e9:g} GHz, "
                   f"rj {result.rj * 1e15:.0f} fs (estimate)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, format="png")
    return Path(path)
