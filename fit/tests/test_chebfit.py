# ----------------------------------------------------------------------------
# test_chebfit.py  Known answers of the exchange fit and trim
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

FIT = Path(__file__).resolve().parent.parent
ROOT = FIT.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(FIT))
import chebfit  # noqa: E402

# Output spans of the four words at VCTRL, volts for a full code range, and
# VCTRL at C0 = 0 with the term words at mid-scale
SPANS = np.array([1.5, 2.88, 1.152, 1.382])
C0_BOTTOM = 1.3
HALF_LSB_C0 = SPANS[0] / 256 / 2
TABLE1_SHAPE = [0.9050, 0.1740, -0.4091]


def ideal_response(temperature_c, residual=None, words=(128, 128, 128, 128)):
    """Affine response of an ideal macro, with an optional shape residual in volts."""
    x = chebfit.normalised(temperature_c)
    terms = chebfit.chebyshev_terms(x)
    gain = np.column_stack([np.full_like(x, SPANS[0] / 256)] + [SPANS[k] / 256 * terms[:, k] for k in (1, 2, 3)])
    nominal = C0_BOTTOM + gain @ (np.array(words, dtype=float) - [0, 127.5, 127.5, 127.5])
    if residual is not None:
        nominal = nominal + residual
    return chebfit.Response(temperature_c, words, nominal, gain)


# ============================================================================
# Linear algebra
# ============================================================================

def test_gauss_jordan_known_answer():
    matrix = [[0.0, 2.0, 1.0], [1.0, -1.0, 0.0], [3.0, 0.0, -2.0]]
    answer = np.array([2.0, -3.0, 0.5])
    assert np.allclose(chebfit.gauss_jordan(matrix, np.array(matrix) @ answer), answer, atol=1e-12)


def test_gauss_jordan_singular_fails():
    with pytest.raises(chebfit.FitError):
        chebfit.gauss_jordan([[1.0, 2.0], [2.0, 4.0]], [1.0, 2.0])


# ============================================================================
# Exchange
# ============================================================================

def test_recovers_known_cubic_exactly():
    temperature = np.linspace(-30, 75, 14)
    known = np.array([2.0, 0.7, -0.15, 0.3])
    coefficients, error = chebfit.target_cubic(temperature, chebfit.evaluate_cubic(known, temperature))
    assert np.allclose(coefficients, known, atol=1e-10)
    assert error < 1e-10


def test_quartic_minimax_error_is_one_eighth():
    x = np.union1d(np.linspace(-1, 1, 41), np.cos(np.pi * np.arange(5) / 4))
    temperature = chebfit.T_CENTRE_C + chebfit.T_HALF_SPAN_K * x
    coefficients, error = chebfit.target_cubic(temperature, x ** 4)
    assert error == pytest.approx(0.125, abs=1e-9)
    assert np.allclose(coefficients, [0.375, 0.0, 0.5, 0.0], atol=1e-9)


def test_table1_target_matches_published_figures():
    temperature, vctrl = chebfit.read_curve(ROOT / "tests" / "fixtures" / "table1.csv")
    coefficients, error = chebfit.target_cubic(temperature, vctrl)
    assert np.allclose(coefficients, [2.1035, 0.9050, 0.1740, -0.4091], atol=2e-4)
    assert error == pytest.approx(0.1116, abs=2e-4)


def test_scaled_and_mirrored_curves():
    temperature, vctrl = chebfit.read_curve(ROOT / "tests" / "fixtures" / "table1.csv")
    base, error = chebfit.target_cubic(temperature, vctrl)
    doubled, doubled_error = chebfit.target_cubic(temperature, 2 * vctrl)
    assert np.allclose(doubled, 2 * base, atol=1e-9) and doubled_error == pytest.approx(2 * error)
    flipped, _ = chebfit.target_cubic(temperature, -vctrl)
    assert np.allclose(flipped, -base, atol=1e-9)


@pytest.mark.parametrize("end", [0, -1])
def test_worst_error_found_at_either_end(end):
    temperature = np.linspace(-30, 75, 15)
    x = chebfit.normalised(temperature)
    values = np.zeros_like(x)
    values[end] = 0.05
    _, error = chebfit.minimax(chebfit.chebyshev_terms(x, 0), values)
    assert error == pytest.approx(0.025, abs=1e-12)


# ============================================================================
# Word trim
# ============================================================================

def test_trim_recovers_known_words():
    temperature = np.arange(-30, 76, 5.0)
    response = ideal_response(temperature)
    known = np.array([90, 210, 170, 45])
    target = response.predict(known)
    words, error, residual = chebfit.trim(response, target)
    assert list(words) == list(known)
    assert error < 1e-9 and residual < 1e-9


def test_trim_of_swapped_term_sign_gives_mirrored_word():
    temperature = np.arange(-30, 76, 5.0)
    response = ideal_response(temperature)
    target = response.predict([90, 210, 170, 45])
    response.gain[:, 3] *= -1
    words, error, _ = chebfit.trim(response, target)
    assert abs(int(words[3]) - 210) <= 1 and error < HALF_LSB_C0


@pytest.mark.parametrize("constant", [1.35, 2.75])
def test_cubics_of_other_crystals_give_words_in_range(constant):
    temperature = np.arange(-30, 76, 5.0)
    target = chebfit.evaluate_cubic([constant, *TABLE1_SHAPE], temperature)
    words, error, _ = chebfit.trim(ideal_response(temperature), target)
    assert np.all((words >= 0) & (words <= chebfit.WORD_MAX)) and error < 0.01


@pytest.mark.parametrize("constant", [1.35, 2.75])
def test_committed_typical_response_reaches_cubics_of_other_crystals(constant):
    sys.path.insert(0, str(FIT))
    import fit
    response = fit.read_response(FIT / "response_typ.csv")
    target = chebfit.evaluate_cubic([constant, *TABLE1_SHAPE], response.temperature_c)
    words, error, _ = chebfit.trim(response, target)
    assert np.all((words >= 0) & (words <= chebfit.WORD_MAX)) and error < 0.03


def test_words_out_of_range_fail():
    temperature = np.arange(-30, 76, 5.0)
    response = ideal_response(temperature)
    target = 3.0 * chebfit.chebyshev_terms(chebfit.normalised(temperature))[:, 1] + 2.0
    with pytest.raises(chebfit.FitError):
        chebfit.trim(response, target)


def test_constant_correction_does_not_double_fourth_order_residual():
    temperature = np.array([-30, -20, -10, 0, 10, 20, 25, 30, 40, 50, 55, 60, 70, 75], dtype=float)
    quartic = 0.010 * chebfit.chebyshev_terms(chebfit.normalised(temperature), 4)[:, 4]
    target = chebfit.evaluate_cubic([2.1035, 0.9050, 0.1740, -0.4091], temperature)
    for offset in (-0.003, 0.0, 0.003):
        response = ideal_response(temperature, residual=quartic)
        words, _, _ = chebfit.trim(response, target)
        truth = ideal_response(temperature, residual=quartic + offset).predict
        chebfit.correct_constant(response, words, truth(words, 25.0), 25.0)
        words, _ = chebfit.search_words(response, target, words)
        assert np.max(np.abs(truth(words) - target)) < 0.015


# A listed miss. With the 1.5 V constant span, a 3 mV model offset is half a
# C0 step, and the best integer words leave 13.6 mV, so no search meets the
# bound of 10 mV plus half a C0 step.
@pytest.mark.xfail(strict=True, reason="13.6 mV against 12.9 mV; see signoff/pending, fit_constant_correction")
def test_constant_correction_keeps_fourth_order_residual():
    """A 10 mV T4-shaped residual stays within 10 mV plus half an LSB after the C0 correction."""
    temperature = np.array([-30, -20, -10, 0, 10, 20, 25, 30, 40, 50, 55, 60, 70, 75], dtype=float)
    quartic = 0.010 * chebfit.chebyshev_terms(chebfit.normalised(temperature), 4)[:, 4]
    response = ideal_response(temperature, residual=quartic)
    target = chebfit.evaluate_cubic([2.1035, 0.9050, 0.1740, -0.4091], temperature)
    words, _, residual = chebfit.trim(response, target)
    assert 0.009 < residual <= 0.010

    # The macro sits 3 mV above its model, as a word non-linearity would leave it
    macro = ideal_response(temperature, residual=quartic + 0.003)
    truth = macro.predict
    chebfit.correct_constant(response, words, truth(words, 25.0), 25.0)
    words, _ = chebfit.search_words(response, target, words)
    final = np.max(np.abs(truth(words) - target))
    assert final <= 0.010 + HALF_LSB_C0 + 1e-9

    # Correcting against the target instead would double the residual
    miss = float(target[6] - truth(words, 25.0))
    shifted = words + np.array([round(miss / (SPANS[0] / 256)), 0, 0, 0])
    assert np.max(np.abs(truth(shifted) - target)) > 0.018


# ============================================================================
# Inputs
# ============================================================================

@pytest.mark.parametrize("case, message", [
    ("missing.csv", "no such curve"),
    ("curve_garbled.csv", "not two numbers"),
    ("curve_text.csv", "not two numbers"),
    ("curve_four_points.csv", "at least 5"),
    ("curve_unsorted.csv", "not strictly rising"),
])
def test_bad_curves_fail(case, message):
    with pytest.raises(chebfit.FitError, match=message):
        chebfit.read_curve(CASES / case)


def test_command_line_fails_in_one_line_on_bad_curve():
    done = subprocess.run([sys.executable, str(FIT / "fit.py"), str(CASES / "curve_text.csv")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1 and "not two numbers" in done.stderr
