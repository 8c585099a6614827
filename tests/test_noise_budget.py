# Jitter budget tests

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("noise_budget", ROOT / "model" / "noise_budget.py")
nb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(nb)

MeasureError = nb.MeasureError
Loop = nb.loop_model.Loop
PLAN = dict(icp=200e-6, kvco=270e6, n_div=32, r=9e3, c1=55e-12, c2=1e-12)
SECOND_ORDER = dict(PLAN, c2=0.0)
# far wider than the loop, so the band's own edges cost under 2e-5 of each integral
WIDE = (1.0, 1e11)
# 1/f^2 core at -110 dBc/Hz at 1 MHz
CORE_K = 20.0


def core_source(k=CORE_K):
    return nb.Source("core", "qvco", "vco", lambda f: k / f ** 2)


def flat_source(level, shaping, name="flat", block="pfd"):
    return nb.Source(name, block, shaping, lambda f: np.full_like(f, level))


def natural_and_damping(icp, kvco, n_div, r, c1, c2):
    """wn (rad/s) and zeta of the loop without C2: H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    natural = np.sqrt(icp * kvco / (n_div * c1))
    return natural, r * c1 * natural / 2


# known answers

def test_flat_output_density_integrates_over_the_band():
    level = 1e-15
    result = nb.budget(Loop(**PLAN), [flat_source(level, "output"), core_source(1e-6)])
    flat = result.contributions[0]
    print(f"flat: {flat.variance:.4e} rad^2 against {level * (9e7 - 1e4):.4e}")
    assert flat.variance == pytest.approx(level * (9e7 - 1e4), rel=1e-3)
    assert flat.jitter == pytest.approx(np.sqrt(level * (9e7 - 1e4)) / (2 * np.pi * 5.76e9), rel=1e-3)


def test_white_input_noise_fills_the_loop_noise_bandwidth():
    # one-sided noise bandwidth of the second-order loop: the integral over f from 0 to infinity
    # of |H|^2 is (wn / 2) (zeta + 1 / (4 zeta)). It is in Hz with wn in rad/s, so no further 2 pi.
    natural, damping = natural_and_damping(**SECOND_ORDER)
    bandwidth = natural / 2 * (damping + 1 / (4 * damping))
    level = 1e-14
    result = nb.budget(Loop(**SECOND_ORDER), [flat_source(level, "input"), core_source()], band=WIDE)
    found = result.contributions[0].variance / level
    print(f"noise bandwidth {found / 1e6:.4f} MHz against {bandwidth / 1e6:.4f} MHz (zeta {damping:.3f})")
    assert found == pytest.approx(bandwidth, rel=1e-3)


def test_core_noise_through_the_high_pass_matches_closed_form():
    # S = k / f^2 through |1 - H|^2 = w^4 / |wn^2 - w^2 + 2j zeta wn w|^2 integrates to
    # k pi^2 / (2 zeta wn) from 0 to infinity
    natural, damping = natural_and_damping(**SECOND_ORDER)
    expected = CORE_K * np.pi ** 2 / (2 * damping * natural)
    result = nb.budget(Loop(**SECOND_ORDER), [core_source()], band=WIDE)
    print(f"core: {result.contributions[0].variance:.5e} rad^2 against {expected:.5e}")
    assert result.contributions[0].variance == pytest.approx(expected, rel=1e-3)
    assert result.rj == pytest.approx(np.sqrt(expected) / (2 * np.pi * 5.76e9), rel=1e-3)


def test_peaked_loop_matches_a_fine_linear_integral():
    # a third-order loop with about 4 dB of peaking, against 2 million linear steps
    loop = Loop(**dict(PLAN, r=3e3))
    flicker = nb.Source("flicker", "cp", "input", lambda f: 1e-9 / f)
    sources = [flat_source(1e-14, "input"), core_source(), flicker]
    result = nb.budget(loop, sources)
    fine = np.linspace(1e4, 9e7, 2_000_001)
    for part in result.contributions:
        values = nb.shaped(loop, part.source, fine)
        expected = np.sum(np.diff(fine) * (values[1:] + values[:-1]) / 2)
        assert part.variance == pytest.approx(expected, rel=1e-4), part.source.name


def test_power_laws_on_the_grid():
    low, high = nb.BAND
    frequency = nb.grid(nb.BAND)
    assert frequency[0] == pytest.approx(low) and frequency[-1] == pytest.approx(high)
    for power in (-3, -2, 0, 1):
        exact = (high ** (power + 1) - low ** (power + 1)) / (power + 1)
        assert nb.integrate(frequency, frequency ** power) == pytest.approx(exact, rel=1e-4), power
    assert nb.integrate(frequency, 1 / frequency) == pytest.approx(np.log(high / low), rel=1e-9)


def test_total_is_the_root_sum_of_squares_and_shares_add_up():
    sources = [flat_source(1e-15, "output", "buffer", "cmlbuf"), flat_source(1e-14, "input", "pump", "cp"),
               core_source()]
    result = nb.budget(Loop(**PLAN), sources)
    parts = result.contributions
    assert result.rj == pytest.approx(np.sqrt(sum(part.jitter ** 2 for part in parts)), rel=1e-12)
    assert result.rms == pytest.approx(result.rj * 2 * np.pi * 5.76e9, rel=1e-12)
    assert sum(part.share for part in parts) == pytest.approx(1, rel=1e-12)
    assert parts[0].share == pytest.approx(parts[0].variance / result.rms ** 2, rel=1e-12)
    assert result.total == pytest.approx(sum(part.density for part in parts), rel=1e-12)


# shaping

@pytest.mark.parametrize("frequency, passes, blocks", [(1e3, "input", "vco"), (1e9, "vco", "input")])
def test_shaping_far_from_the_loop_bandwidth(frequency, passes, blocks):
    loop = Loop(**PLAN)
    through = nb.shaped(loop, flat_source(1.0, passes), np.array([frequency]))[0]
    stopped = nb.shaped(loop, flat_source(1.0, blocks), np.array([frequency]))[0]
    assert through == pytest.approx(1, abs=0.01)
    assert stopped < 1e-3
    assert nb.shaped(loop, flat_source(1.0, "output"), np.array([frequency]))[0] == 1.0


# spot levels

def test_spot_levels_of_the_output_and_the_free_running_core():
    loop = Loop(**PLAN)
    level = 1e-13
    resistor = nb.Source("resistor", "lf", "vco", lambda f: 1e6 / f ** 2)
    result = nb.budget(loop, [flat_source(level, "output"), core_source(1e-6), resistor])
    for offset in (1e5, 1e6, 1e7):
        point = np.array([offset])
        expected = level + nb.shaped(loop, core_source(1e-6), point)[0] + nb.shaped(loop, resistor, point)[0]
        assert result.output_dbc[offset] == pytest.approx(10 * np.log10(expected / 2), abs=1e-9)

    # only the qvco block's own oscillator noise is the free-running core
    assert result.core_dbc[1e6] == pytest.approx(10 * np.log10(1e-18 / 2), abs=1e-9)
    core = nb.budget(loop, [core_source()])
    assert core.core_dbc[1e6] == pytest.approx(-110.0, abs=1e-9)
    assert core.core_dbc[1e7] == pytest.approx(-130.0, abs=1e-9)


def test_named_core_sources_make_the_free_running_core():
    loop = Loop(**PLAN)
    coil = nb.Source("core coils", "coil", "vco", lambda f: 3e-6 / f ** 2)
    resistor = nb.Source("resistor", "lf", "vco", lambda f: 1e6 / f ** 2)
    sources = [core_source(1e-6), coil, resistor]
    result = nb.budget(loop, sources, core=[sources[0].name, "core coils"])
    assert result.core_dbc[1e6] == pytest.approx(10 * np.log10(4e-6 / 1e12 / 2), abs=1e-9)
    with pytest.raises(MeasureError):
        nb.budget(loop, sources, core=["no such source"])
    with pytest.raises(MeasureError):
        nb.budget(loop, [flat_source(1e-13, "output"), core_source()], core=["flat"])


# reference profile

def test_reference_profile_is_scaled_and_interpolated():
    source = nb.reference_source(nb.ASSUMED_REFERENCE, 32)
    assert source.shaping == "input"
    rows = dict(nb.ASSUMED_REFERENCE)
    frequency = np.array([1e4, np.sqrt(1e4 * 1e5), 1e2, 1e9])
    expected_db = np.array([rows[1e4], (rows[1e4] + rows[1e5]) / 2, rows[1e3], rows[1e7]])
    expected = 32 ** 2 * 2 * 10 ** (expected_db / 10)
    assert nb.density(source, frequency) == pytest.approx(expected, rel=1e-9)


def test_reference_profile_adds_to_the_budget():
    loop = Loop(**PLAN)
    quiet = nb.budget(loop, [core_source()])
    with_reference = nb.budget(loop, [core_source(), nb.reference_source(nb.ASSUMED_REFERENCE, 32)])
    part = with_reference.contributions[1]
    assert with_reference.rj == pytest.approx(np.hypot(quiet.rj, part.jitter), rel=1e-12)
    assert 5e-15 < part.jitter < 200e-15


@pytest.mark.parametrize("profile", [[], [(1e4, -150.0)], [(1e5, -150.0), (1e4, -155.0)],
                                     [(0.0, -150.0), (1e4, -155.0)], [(1e4, np.nan), (1e5, -155.0)],
                                     [(1e4, 10.0), (1e5, -155.0)], [(1e4, -150.0, 3), (1e5, -155.0, 3)],
                                     "garbled", [("1e4", "x"), (1e5, -155.0)]])
def test_reference_profile_rejects_garbled_tables(profile):
    with pytest.raises(MeasureError):
        nb.reference_source(profile, 32)


# reports

def test_table_sorts_by_share_and_says_it_is_an_estimate():
    sources = [flat_source(1e-17, "output", "buffer", "cmlbuf"), flat_source(1e-14, "input", "pump", "cp"),
               core_source()]
    result = nb.budget(Loop(**PLAN), sources)
    lines = nb.table(result)
    for line in lines:
        print(line)
    rows = [line for line in lines if line.split()[0] in ("buffer", "pump", "core")]
    shares = [float(line.split()[-1]) for line in rows]
    assert shares == sorted(shares, reverse=True)
    assert rows[-1].startswith("buffer")
    total = next(line for line in lines if line.startswith("total"))
    assert float(total.split()[1]) == pytest.approx(result.rj * 1e15, abs=0.05)
    assert "estimate" in lines[-1] and "impulse sensitivity" in lines[-1] and "device noise" in lines[-1]


def test_plot_writes_a_png(tmp_path):
    sources = [flat_source(1e-15, "output", "buffer", "cmlbuf"), flat_source(1e-14, "input", "pump", "cp"),
               core_source()]
    path = nb.plot(nb.budget(Loop(**PLAN), sources), tmp_path / "noise.png", "tt")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# garbled input

@pytest.mark.parametrize("fields", [("core", "qvco", "ref", lambda f: f), ("", "qvco", "vco", lambda f: f),
                                    ("core", None, "vco", lambda f: f), ("core", "qvco", "vco", 1e-15)])
def test_source_rejects_garbled_fields(fields):
    with pytest.raises(MeasureError):
        nb.Source(*fields)


@pytest.mark.parametrize("unshaped", [lambda f: np.full_like(f, np.nan), lambda f: np.full_like(f, -1e-15),
                                      lambda f: np.where(f > 1e6, np.inf, 1e-15), lambda f: np.ones(3),
                                      lambda f: "flat"])
def test_budget_rejects_garbled_densities(unshaped):
    with pytest.raises(MeasureError):
        nb.budget(Loop(**PLAN), [nb.Source("bad", "cp", "input", unshaped), core_source()])


@pytest.mark.parametrize("band", [(1e4, 1e4), (9e7, 1e4), (0.0, 9e7), (1e4, np.inf), (1e4,), ("low", "high")])
def test_budget_rejects_empty_or_reversed_bands(band):
    with pytest.raises(MeasureError):
        nb.budget(Loop(**PLAN), [core_source()], band=band)


def test_budget_rejects_missing_sources_and_loops():
    loop = Loop(**PLAN)
    with pytest.raises(MeasureError):
        nb.budget(loop, [])
    with pytest.raises(MeasureError):
        nb.budget(loop, [flat_source(1e-15, "input")])
    with pytest.raises(MeasureError):
        nb.budget(loop, [core_source(), core_source()])
    with pytest.raises(MeasureError):
        nb.budget(loop, [core_source(), "pump"])
    with pytest.raises(MeasureError):
        nb.budget(object(), [core_source()])
    with pytest.raises(MeasureError):
        nb.budget(loop, [core_source()], f_out=-5.76e9)
