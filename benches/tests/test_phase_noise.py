# ----------------------------------------------------------------------------
# test_phase_noise.py  Known answers of the phase noise and refresh step
# ----------------------------------------------------------------------------

import math
import re
import shutil
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent
ROOT = BENCHES.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(BENCHES))
import phase_noise  # noqa: E402


def sine_integral(x):
    """Si(x) by its series, or by its asymptotic expansion far out."""
    if x < 4:
        total, term, k = 0.0, x, 0
        while abs(term) > 1e-18:
            total += term / (2 * k + 1)
            k += 1
            term *= -x * x / ((2 * k) * (2 * k + 1))
        return total
    assert x > 100
    cosine = (1 - 2 / x ** 2 + 24 / x ** 4) / x
    sine = (1 - 6 / x ** 2 + 120 / x ** 4) / x ** 2
    return math.pi / 2 - cosine * math.cos(x) - sine * math.sin(x)


def flat_variance(density, low, high, spacing):
    """Closed form of a flat density weighted by 2 (1 - cos 2 pi f dt)."""
    swing = math.sin(2 * math.pi * high * spacing) - math.sin(2 * math.pi * low * spacing)
    return density ** 2 * (2 * (high - low) - swing / (math.pi * spacing))


def listing(name):
    return phase_noise.read_density(CASES / name)


# ============================================================================
# Phase noise
# ============================================================================

def test_known_phase_noise():
    assert phase_noise.phase_noise_dbc(1e-6, 1e3) == pytest.approx(-138.93, abs=0.01)


def test_pulling_and_offset_scale_by_6_db():
    base = phase_noise.phase_noise_dbc(1e-6, 1e3)
    assert phase_noise.phase_noise_dbc(1e-6, 1e3, pulling=2 * phase_noise.PULLING) - base == pytest.approx(6.02, abs=0.01)
    assert phase_noise.phase_noise_dbc(1e-6, 2e3) - base == pytest.approx(-6.02, abs=0.01)


def test_flat_density_at_every_offset():
    frequency, density = listing("pn_flat.txt")
    expected = {10.0: -98.93, 100.0: -118.93, 1e3: -138.93, 1e4: -158.93}
    for offset, level in expected.items():
        found = phase_noise.phase_noise_dbc(phase_noise.density_at(frequency, density, offset), offset)
        assert found == pytest.approx(level, abs=0.01)


def test_interpolation_is_straight_on_log_scales():
    frequency, density = listing("noise_density.txt")
    assert phase_noise.density_at(frequency, density, 100.0) == pytest.approx(6e-5, rel=1e-9)
    assert phase_noise.density_at(frequency, density, math.sqrt(1e3)) == pytest.approx(math.sqrt(2e-4 * 6e-5), rel=1e-6)
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.density_at(frequency, density, 5.0)
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.density_at(frequency, density, 2e3)


# ============================================================================
# Refresh step
# ============================================================================

def test_flat_step_at_one_second():
    frequency, density = listing("pn_flat.txt")
    expected = 3 * math.sqrt(flat_variance(1e-6, 0.01, 1e5, 1.0))
    assert phase_noise.refresh_step(frequency, density) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(1.3416e-3, rel=1e-4)


@pytest.mark.parametrize("spacing", [0.0123, 0.0246])
def test_flat_step_follows_the_weight(spacing):
    frequency, density = listing("pn_flat_narrow.txt")
    expected = flat_variance(1e-6, 0.01, 100.0, spacing)
    assert phase_noise.step_variance(frequency, density, spacing) == pytest.approx(expected, rel=1e-4)


def test_density_below_the_listing_follows_its_lowest_decade():
    frequency, density = listing("pn_inverse.txt")
    rate = 2 * math.pi

    def antiderivative(f):
        return -2 * (1 - math.cos(rate * f)) / f + 2 * rate * sine_integral(rate * f)

    expected = 1e-8 * (antiderivative(100.0) - antiderivative(0.01))
    assert phase_noise.step_variance(frequency, density, 1.0) == pytest.approx(expected, rel=1e-4)
    assert phase_noise.step_variance(frequency, density, 1.0, low=10.0) < 0.02 * expected
    assert phase_noise.extended_density(frequency, density, [0.1])[0] == pytest.approx(1e-3, rel=1e-9)


def test_step_needs_a_decade_and_a_spacing():
    frequency, density = listing("pn_flat_narrow.txt")
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.refresh_step(frequency[:2], density[:2])
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.refresh_step(frequency, density, spacing=0.0)


# ============================================================================
# Listings and the command
# ============================================================================

@pytest.mark.parametrize("case", ["missing.txt", "pn_empty.txt", "pn_short.txt", "pn_falling.txt",
                                  "pn_negative.txt", "pn_nan.txt", "pn_three_columns.txt",
                                  "noise_density_garbled.txt"])
def test_bad_listing_is_refused(case):
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.read_density(CASES / case)


def bench_folder(folder, released, held):
    shutil.copy(CASES / released, folder / phase_noise.RELEASED)
    if held:
        shutil.copy(CASES / held, folder / phase_noise.HELD)
    return folder


def test_command_prints_every_figure(tmp_path, capsys):
    assert phase_noise.main([str(bench_folder(tmp_path, "pn_flat.txt", "pn_held.txt"))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"pn_10hz_dbc", "pn_100hz_dbc", "pn_1khz_dbc", "pn_10khz_dbc", "pn_held_1khz_dbc",
                            "refresh_step_1s_mv", "refresh_spacing_s"}
    assert float(printed["pn_1khz_dbc"]) == pytest.approx(-138.93, abs=0.01)
    assert float(printed["pn_held_1khz_dbc"]) == pytest.approx(-169.38, abs=0.01)
    assert float(printed["refresh_step_1s_mv"]) == pytest.approx(1.34, abs=0.005)
    assert float(printed["refresh_spacing_s"]) == 1.0


@pytest.mark.parametrize("released, held", [("pn_flat.txt", None), ("pn_flat.txt", "pn_nan.txt"),
                                            ("noise_density_garbled.txt", "pn_held.txt")])
def test_command_fails_without_a_figure(tmp_path, capsys, released, held):
    assert phase_noise.main([str(bench_folder(tmp_path, released, held))]) == 1
    assert capsys.readouterr().out == ""


def test_noise_deck_feeds_the_command_and_shares_the_leakage():
    import droop

    deck = (BENCHES / "noise.sp").read_text()
    assert f"wrdata {phase_noise.RELEASED} " in deck and f"wrdata {phase_noise.HELD} " in deck
    assert re.search(r"^Rheld\s.*\snoisy=0$", deck, re.M)
    value = re.search(r"^\.param ileak = (\d+)p$", deck, re.M)
    assert value and float(value.group(1)) * 1e-12 == pytest.approx(droop.LEAKAGE)
