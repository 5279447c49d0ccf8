# ----------------------------------------------------------------------------
# test_chebfit.py  Known answers of the exchange fit and trim
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

FIT = Path(__file__).resolve().parent.parent
ROOT = FIT.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(FIT))
import chebfit  # noqa: E402

# Output spans of the five words at VCTRL, volts for a full code range, and
# VCTRL at C0 = 0 with the term words at zero weight
SPANS = np.array([1.5, 2.88, 1.152, 1.382, 0.30])
C0_BOTTOM = 1.3
HALF_LSB_C0 = SPANS[0] / 256 / 2
TABLE1_SHAPE = [0.9050, 0.1740, -0.4091]
TABLE1_QUARTIC = [2.0836, 0.8493, 0.1334, -0.4364, -0.0319]
TABLE_TEMPERATURES = np.array([-30, -20, -10, 0, 10, 20, 25, 30, 40, 50, 55, 60, 70, 75], dtype=float)
SWEEP_TEMPERATURES = np.arange(-30, 76, 5.0)


def ideal_response(temperature_c, residual=None, words=None, bits=8, order=3):
    """Affine response of an ideal macro, with an optional shape residual in volts."""
    levels = 2 ** bits
    terms = chebfit.chebyshev_terms(chebfit.normalised(temperature_c), order)
    gain = np.column_stack([np.full(len(terms), SPANS[0] / levels)]
                           + [SPANS[k] / levels * terms[:, k] for k in range(1, order + 1)])
    words = [levels // 2] * (order + 1) if words is None else words
    centres = [0.0] + [(levels - 1) / 2] * order
    nominal = C0_BOTTOM + gain @ (np.array(words, dtype=float) - centres)
    if residual is not None:
        nominal = nominal + residual
    return chebfit.Response(temperature_c, words, nominal, gain, bits)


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


def test_recovers_known_quartic_exactly():
    known = np.array([2.0, 0.7, -0.15, 0.3, -0.04])
    coefficients, error = chebfit.target_fit(TABLE_TEMPERATURES,
                                             chebfit.evaluate_target(known, TABLE_TEMPERATURES), order=4)
    assert np.allclose(coefficients, known, atol=1e-10)
    assert error < 1e-10


def test_quintic_minimax_error_is_one_sixteenth():
    x = np.union1d(np.linspace(-1, 1, 401), np.cos(np.pi * np.arange(6) / 5))
    temperature = chebfit.T_CENTRE_C + chebfit.T_HALF_SPAN_K * x
    coefficients, error = chebfit.target_fit(temperature, x ** 5, order=4)
    assert error == pytest.approx(1 / 16, abs=1e-9)
    assert np.allclose(coefficients, [0.0, 10 / 16, 0.0, 5 / 16, 0.0], atol=1e-9)


def test_table1_quartic_matches_the_architecture():
    temperature, vctrl = chebfit.read_curve(ROOT / "tests" / "fixtures" / "table1.csv")
    coefficients, error = chebfit.target_fit(temperature, vctrl, order=4)
    assert np.allclose(coefficients, TABLE1_QUARTIC, atol=1e-4)
    assert error == pytest.approx(0.1020, abs=1e-4)


@pytest.mark.parametrize("order", [2, 5])
def test_orders_other_than_three_and_four_fail(order):
    with pytest.raises(chebfit.FitError, match=f"order {order} is not one of 3, 4"):
        chebfit.target_fit(TABLE_TEMPERATURES, np.full(14, 2.0), order)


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


# With the table's shape C0 reaches 1.352 V at typical, so a constant of
# 1.35 V needs code -1.2. The 8-bit words rounded that code, -0.3, into
# range, and the 10-bit codes do not (listed miss, c0_span in signoff/pending).
@pytest.mark.parametrize("constant", [
    pytest.param(1.35, marks=pytest.mark.xfail(strict=True, raises=chebfit.FitError,
                                               reason="C0 reaches 1.352 V at typical with the table's shape")),
    2.75])
def test_committed_typical_response_reaches_cubics_of_other_crystals(constant):
    response = chebfit.read_response(FIT / "response_typ.csv")
    target = chebfit.evaluate_cubic([constant, *TABLE1_SHAPE], response.temperature_c)
    words, error, _ = chebfit.trim(response, target)
    assert np.all((words >= 0) & (words <= response.code_max)) and error < 0.03


def test_words_out_of_range_fail():
    temperature = np.arange(-30, 76, 5.0)
    response = ideal_response(temperature)
    target = 3.0 * chebfit.chebyshev_terms(chebfit.normalised(temperature))[:, 1] + 2.0
    with pytest.raises(chebfit.FitError):
        chebfit.trim(response, target)


def reach_figures(message):
    """Code, needed value and reachable span from a word's refusal."""
    found = re.search(r"would need code (\S+) for .* of (\S+) V, and reaches (\S+) V to (\S+) V", message)
    assert found, message
    return [float(value) for value in found.groups()]


@pytest.mark.parametrize("constant, code", [(3.25, 332.8), (0.95, -59.7)])
def test_constant_out_of_reach_names_c0_and_its_span(constant, code):
    temperature = np.arange(-30, 76, 5.0)
    target = chebfit.evaluate_cubic([constant, *TABLE1_SHAPE], temperature)
    with pytest.raises(chebfit.FitError) as refusal:
        chebfit.trim(ideal_response(temperature), target)
    message = str(refusal.value)
    assert message.startswith("C0 ") and "C1" not in message and "C2" not in message and "C3" not in message
    needed_code, needed, low, high = reach_figures(message)
    assert needed_code == pytest.approx(code, abs=0.1)
    assert needed == pytest.approx(constant, abs=1e-3)
    assert low == pytest.approx(C0_BOTTOM, abs=1e-3)
    assert high == pytest.approx(C0_BOTTOM + 255 * SPANS[0] / 256, abs=1e-3)


@pytest.mark.parametrize("weight, code", [(3.0, 394.2), (-3.0, -139.2)])
def test_term_out_of_reach_names_c1_and_its_span(weight, code):
    temperature = np.arange(-30, 76, 5.0)
    target = chebfit.evaluate_cubic([2.0, weight, 0.0, 0.0], temperature)
    with pytest.raises(chebfit.FitError) as refusal:
        chebfit.trim(ideal_response(temperature), target)
    message = str(refusal.value)
    assert message.startswith("C1 ") and "T1 weight" in message
    needed_code, needed, low, high = reach_figures(message)
    assert needed_code == pytest.approx(code, abs=0.1) and needed == pytest.approx(weight, abs=1e-3)
    assert low == pytest.approx(-127.5 * SPANS[1] / 256, abs=1e-3)
    assert high == pytest.approx(127.5 * SPANS[1] / 256, abs=1e-3)


def test_every_word_out_of_reach_is_named():
    temperature = np.arange(-30, 76, 5.0)
    target = chebfit.evaluate_cubic([3.25, 0.2, 0.0, -1.0], temperature)
    with pytest.raises(chebfit.FitError) as refusal:
        chebfit.trim(ideal_response(temperature), target)
    named = [part.split()[0] for part in str(refusal.value).split("; ")]
    assert named == ["C0", "C3"]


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
    words, _, _ = chebfit.trim(response, target)
    final = np.max(np.abs(truth(words) - target))
    assert final <= 0.010 + HALF_LSB_C0 + 1e-9

    # Correcting against the target instead would double the residual
    miss = float(target[6] - truth(words, 25.0))
    shifted = words + np.array([round(miss / (SPANS[0] / 256)), 0, 0, 0])
    assert np.max(np.abs(truth(shifted) - target)) > 0.018


def test_fine_bits_keep_fourth_order_residual_after_constant_correction():
    """The same case in 10-bit codes stays within 10 mV plus half a fine C0 step."""
    quartic = 0.010 * chebfit.chebyshev_terms(chebfit.normalised(TABLE_TEMPERATURES), 4)[:, 4]
    response = ideal_response(TABLE_TEMPERATURES, residual=quartic, bits=10)
    target = chebfit.evaluate_cubic([2.1035, 0.9050, 0.1740, -0.4091], TABLE_TEMPERATURES)
    words, _, _ = chebfit.trim(response, target)
    truth = ideal_response(TABLE_TEMPERATURES, residual=quartic + 0.003, bits=10).predict
    chebfit.correct_constant(response, words, truth(words, 25.0), 25.0)
    words, _, _ = chebfit.trim(response, target)
    assert np.max(np.abs(truth(words) - target)) <= 0.010 + SPANS[0] / 1024 / 2


# ============================================================================
# Fine codes
# ============================================================================

def test_fine_code_round_trip():
    every = list(range(chebfit.CODE_MAX + 1))
    words, fine = chebfit.split_code(every)
    assert chebfit.join_code(words, fine) == every
    assert chebfit.split_code(815) == (203, 3) and chebfit.split_code(514) == (128, 2)
    assert chebfit.join_code(203, 3) == 815 and chebfit.join_code(255, 3) == 1023


@pytest.mark.parametrize("call, message", [
    (lambda: chebfit.split_code(1024), "10-bit code 1024 leaves the range 0 to 1023"),
    (lambda: chebfit.split_code(-1), "10-bit code -1 leaves the range"),
    (lambda: chebfit.split_code([3, 2048]), "leaves the range 0 to 1023"),
    (lambda: chebfit.split_code(3.5), "10-bit code 3.5 is not an integer"),
    (lambda: chebfit.join_code(256, 0), "word 256 leaves the range 0 to 255"),
    (lambda: chebfit.join_code(12, 4), "fine bits 4 leaves the range 0 to 3"),
])
def test_codes_of_a_wrong_width_fail(call, message):
    with pytest.raises(chebfit.FitError, match=message):
        call()


def test_response_in_10_bit_codes_predicts_as_in_8_bit_words():
    response = ideal_response(SWEEP_TEMPERATURES)
    fine = response.coded(chebfit.CODE_BITS)
    assert fine.code_max == 1023 and list(fine.words) == [512] * 4
    assert np.allclose(fine.predict([4 * 90, 4 * 210, 4 * 170, 4 * 45]), response.predict([90, 210, 170, 45]))
    assert np.allclose(fine.gain, response.gain / 4)
    assert np.allclose(fine.coded(chebfit.WORD_BITS).gain, response.gain)


def test_nominal_t4_column_has_the_design_span():
    response = chebfit.with_nominal_t4(ideal_response(SWEEP_TEMPERATURES, bits=10))
    assert response.order == 4 and response.words[4] == 512
    full = response.predict([512, 512, 512, 512, 1023]) - response.predict([512, 512, 512, 512, 0])
    assert full[0] == pytest.approx(0.30 * 1023 / 1024, abs=1e-12)
    assert full[-1] == pytest.approx(0.30 * 1023 / 1024, abs=1e-12)
    truth = ideal_response(SWEEP_TEMPERATURES, bits=10, order=4)
    assert np.allclose(response.predict([300, 700, 400, 600, 100]), truth.predict([300, 700, 400, 600, 100]))
    with pytest.raises(chebfit.FitError, match="already has a C4 gain"):
        chebfit.with_nominal_t4(response)


# ============================================================================
# Search in 10-bit codes
# ============================================================================

def test_search_finds_the_known_optimum_of_five_words():
    response = ideal_response(SWEEP_TEMPERATURES, bits=10, order=4)
    known = np.array([362, 841, 683, 177, 405])
    target = response.predict(known)
    words, error = chebfit.search_words(response, target, known + [3, -3, 2, 0, -1])
    assert list(words) == list(known) and error < 1e-12
    words, error = chebfit.search_words(response, target, known + [4, 0, 0, 0, 0])
    assert words[0] == known[0] + 1 and error == pytest.approx(SPANS[0] / 1024, rel=1e-9)


def test_search_of_five_words_stays_well_under_a_second():
    response = ideal_response(SWEEP_TEMPERATURES, bits=10, order=4)
    target = response.predict([362.4, 841.3, 682.6, 177.5, 405.2])
    began = time.perf_counter()
    chebfit.search_words(response, target, [362, 841, 683, 178, 405])
    assert time.perf_counter() - began < 0.5


def test_fine_bits_reach_what_8_bit_words_cannot():
    response = ideal_response(SWEEP_TEMPERATURES, bits=10)
    known = [chebfit.join_code(90, 1), chebfit.join_code(210, 3), chebfit.join_code(170, 2), chebfit.join_code(45, 0)]
    target = response.predict(known)
    words, error, residual = chebfit.trim(response, target)
    assert list(words) == known and error < 1e-9 and residual < 1e-9
    _, coarse, _ = chebfit.trim(response.coded(chebfit.WORD_BITS), target)
    assert coarse > 1e-3


def test_trim_of_five_words_recovers_known_codes():
    response = ideal_response(SWEEP_TEMPERATURES, bits=10, order=4)
    known = np.array([362, 841, 683, 177, 405])
    words, error, residual = chebfit.trim(response, response.predict(known))
    assert list(words) == list(known) and error < 1e-9 and residual < 1e-9


def test_t4_weight_out_of_reach_names_c4_and_its_span():
    response = ideal_response(SWEEP_TEMPERATURES, bits=10, order=4)
    target = chebfit.evaluate_target([2.0, 0.8, 0.1, -0.4, -0.5], SWEEP_TEMPERATURES)
    with pytest.raises(chebfit.FitError) as refusal:
        chebfit.trim(response, target)
    message = str(refusal.value)
    assert message.startswith("C4 ") and "T4 weight" in message and message.endswith("codes 0 to 1023")
    code, needed, low, high = reach_figures(message)
    assert code == pytest.approx(511.5 - 0.5 / 0.15 * 512, abs=0.1) and needed == pytest.approx(-0.5, abs=1e-3)
    assert low == pytest.approx(-0.15, abs=1e-3) and high == pytest.approx(0.15, abs=1e-3)


def test_committed_response_loses_less_with_fine_bits():
    temperature, vctrl = chebfit.read_curve(ROOT / "tests" / "fixtures" / "table1.csv")
    coefficients, _ = chebfit.target_fit(temperature, vctrl)
    response = chebfit.read_response(FIT / "response_typ.csv").at(temperature)
    target = chebfit.evaluate_target(coefficients, temperature)
    _, coarse, residual = chebfit.trim(response.coded(chebfit.WORD_BITS), target)
    _, fine, _ = chebfit.trim(response.coded(chebfit.CODE_BITS), target)
    assert 5e-3 < coarse - residual < 8e-3 and fine - residual < 2e-3


# ============================================================================
# Model that follows the final sweep
# ============================================================================

def quadratic_offset(steps, temperature_c):
    """VCTRL that steps codes of C0, C1 and C2 add to the ideal 10-bit response, a quadratic in x."""
    x = chebfit.normalised(temperature_c)
    return (steps[0] * SPANS[0] + steps[1] * SPANS[1] * x + steps[2] * SPANS[2] * (2 * x ** 2 - 1)) / 1024


@pytest.mark.parametrize("steps", [(6, -5, 4), (-7, 3, -6)])
def test_following_the_sweep_gives_the_known_words(steps):
    model = ideal_response(TABLE_TEMPERATURES, bits=10)
    words = np.array([362, 841, 683, 177])
    target = model.predict(words)
    measured = ideal_response(SWEEP_TEMPERATURES, bits=10).predict(words) + quadratic_offset(steps, SWEEP_TEMPERATURES)

    found, error, residual = chebfit.follow_sweep(model, words, SWEEP_TEMPERATURES, measured, target)
    assert list(found) == list(words - [*steps, 0]) and error < 1e-9 and residual < 1e-9
    assert np.allclose(model.predict(words), measured[np.isin(SWEEP_TEMPERATURES, TABLE_TEMPERATURES)])


def test_a_constant_correction_cannot_follow_a_quadratic():
    model = ideal_response(TABLE_TEMPERATURES, bits=10)
    words = np.array([362, 841, 683, 177])
    target = model.predict(words)
    truth = model.predict(words) + quadratic_offset((6, -5, 4), TABLE_TEMPERATURES)
    chebfit.correct_constant(model, words, float(np.interp(25.0, TABLE_TEMPERATURES, truth)), 25.0)
    found, _, _ = chebfit.trim(model, target)
    assert list(found) != list(words - [6, -5, 4, 0])


def test_following_keeps_words_that_the_search_cannot_better():
    model = ideal_response(SWEEP_TEMPERATURES, bits=10)
    words = np.array([362, 841, 683, 177])
    target = model.predict(words)
    found, error, _ = chebfit.follow_sweep(model, words, SWEEP_TEMPERATURES, model.predict(words), target)
    assert list(found) == list(words) and error < 1e-12


@pytest.mark.parametrize("temperature, measured, message", [
    (np.arange(-30, 71, 5.0), None, "the final sweep has no point at 75 C"),
    (SWEEP_TEMPERATURES, np.full(21, 2.0), "one finite VCTRL at each of its temperatures"),
    (SWEEP_TEMPERATURES, np.r_[np.full(21, 2.0), np.nan], "one finite VCTRL at each of its temperatures"),
])
def test_a_sweep_that_does_not_fit_the_model_fails(temperature, measured, message):
    model = ideal_response(TABLE_TEMPERATURES, bits=10)
    words = np.array([362, 841, 683, 177])
    measured = np.full(len(temperature), 2.0) if measured is None else measured
    with pytest.raises(chebfit.FitError, match=message):
        chebfit.follow_sweep(model, words, temperature, measured, model.predict(words))


# ============================================================================
# Loss
# ============================================================================

def test_loss_parts_known_answer_in_both_orders():
    lattice, model = chebfit.loss_parts(0.20e-3, 5.29e-3, 6.86e-3)
    assert lattice == pytest.approx(5.09, abs=1e-9) and model == pytest.approx(1.57, abs=1e-9)
    lattice, model = chebfit.loss_parts(0.20e-3, 6.86e-3, 5.29e-3)
    assert lattice == pytest.approx(6.66, abs=1e-9) and model == pytest.approx(-1.57, abs=1e-9)


@pytest.mark.parametrize("values, message", [
    ((5.29e-3, 0.20e-3, 6.86e-3), "integer error of 0.20 mV lies below the continuous residual of 5.29 mV"),
    ((0.20e-3, float("nan"), 6.86e-3), "not three finite magnitudes"),
    ((0.20e-3, 5.29e-3, -1e-3), "not three finite magnitudes"),
])
def test_loss_parts_of_swapped_or_broken_errors_fail(values, message):
    with pytest.raises(chebfit.FitError, match=message):
        chebfit.loss_parts(*values)


# ============================================================================
# Curves
# ============================================================================

def test_curve_names_resolve_in_fixtures_and_cases():
    assert chebfit.curve_path("table1") == ROOT / "tests" / "fixtures" / "table1.csv"
    assert chebfit.curve_path("varactor_low") == CASES / "varactor_low.csv"
    assert chebfit.curve_path("some/folder/own.csv") == Path("some/folder/own.csv")
    with pytest.raises(chebfit.FitError, match="no curve 'nocurve'"):
        chebfit.curve_path("nocurve")


@pytest.mark.parametrize("name, low, high, constant", [
    ("table1", 1.129, 3.035, 2.1035),
    ("varactor_low", 1.232, 2.013, 1.6483),
])
def test_curves_inside_the_output_range_give_their_cubic(name, low, high, constant):
    temperature, _, coefficients, _ = chebfit.curve_target(chebfit.curve_path(name))
    fine = chebfit.evaluate_cubic(coefficients, np.linspace(-30, 75, 1051))
    assert fine.min() == pytest.approx(low, abs=1e-3) and fine.max() == pytest.approx(high, abs=1e-3)
    assert coefficients[0] == pytest.approx(constant, abs=1e-4)
    assert temperature[0] == -30 and temperature[-1] == 75


def test_second_curve_gives_words_in_range_from_the_committed_response():
    _, _, coefficients, _ = chebfit.curve_target(CASES / "varactor_low.csv")
    response = chebfit.read_response(FIT / "response_typ.csv")
    words, error, _ = chebfit.trim(response, chebfit.evaluate_cubic(coefficients, response.temperature_c))
    assert words[0] < 320 and np.all((words >= 0) & (words <= response.code_max)) and error < 0.012


@pytest.mark.parametrize("case, message", [
    ("missing.csv", "missing.csv: no such curve"),
    ("curve_garbled.csv", "curve_garbled.csv:3: '-20,1.32;' is not two numbers"),
    ("curve_text.csv", "curve_text.csv:3: '-20,low' is not two numbers"),
    ("curve_four_points.csv", "4 points, and the exchange needs at least 5"),
    ("curve_unsorted.csv", r"curve_unsorted.csv:4: temperatures are not strictly rising \(-10 C after 0 C\)"),
    ("curve_out_of_range.csv", "curve_out_of_range.csv:5: 1.040 V at -20 C lies outside the output range "
                               "of 1.10 V to 3.07 V"),
    ("curve_short_span.csv", "runs from -30 C to 20 C and must reach both ends of the temperature range"),
    ("curve_beyond_range.csv", "curve_beyond_range.csv:4: -40 C lies outside the temperature range of -30 C to 75 C"),
])
def test_bad_curves_fail(case, message):
    with pytest.raises(chebfit.FitError, match=message):
        chebfit.read_curve(CASES / case)
    for order in chebfit.ORDERS:
        with pytest.raises(chebfit.FitError, match=message):
            chebfit.curve_target(CASES / case, order)


def test_cubic_that_overshoots_the_output_range_fails():
    temperature, vctrl = chebfit.read_curve(CASES / "curve_cubic_high.csv")
    assert vctrl.max() <= chebfit.OUTPUT_RANGE_V[1]
    with pytest.raises(chebfit.FitError, match=r"fitted cubic reaches 3.08\d V at 6\d.\d C, outside the output range"):
        chebfit.curve_target(CASES / "curve_cubic_high.csv")


@pytest.mark.parametrize("shift", [-0.05, 0.05])
def test_cubic_check_refuses_either_end(shift):
    coefficients = np.array([2.1035, 0.9050, 0.1740, -0.4091])
    chebfit.check_target(coefficients)
    coefficients[0] += shift
    coefficients[1] *= 1.1
    with pytest.raises(chebfit.FitError, match="fitted cubic reaches .* outside the output range"):
        chebfit.check_target(coefficients)


@pytest.mark.parametrize("shift", [-0.05, 0.05])
def test_quartic_check_refuses_either_end(shift):
    coefficients = np.array(TABLE1_QUARTIC)
    chebfit.check_target(coefficients)
    coefficients[0] += shift
    coefficients[1] *= 1.1
    with pytest.raises(chebfit.FitError, match="fitted quartic reaches .* outside the output range"):
        chebfit.check_target(coefficients)


def test_quartic_that_overshoots_the_output_range_fails():
    with pytest.raises(chebfit.FitError, match=r"fitted quartic reaches 3.075 V at 59.1 C, outside the output range"):
        chebfit.curve_target(CASES / "curve_cubic_high.csv", order=4)


# ============================================================================
# Responses and words files
# ============================================================================

def test_committed_response_reads_with_its_words():
    response = chebfit.read_response(FIT / "response_typ.csv")
    assert response.bits == 10 and list(response.words) == [512, 512, 512, 512]
    assert response.temperature_c[0] == -30 and response.temperature_c[-1] == 75
    assert response.gain.shape == (len(response.temperature_c), 4)


@pytest.mark.parametrize("case, message", [
    ("missing.csv", "missing.csv: no response table"),
    ("response_garbled.csv", "response_garbled.csv:8: '-20,2.10102,0.00585865,-0.00919456 0.00130827,0.00202965' "
                             "is not 6 numbers"),
    ("response_bad_words.csv", "response_bad_words.csv:4: '# words 128 128 1028 128' is not four or five "
                               "word codes from 0 to 255"),
    ("response_short.csv", "runs from -30 C to 60 C and must reach both ends"),
    ("curve_garbled.csv", "curve_garbled.csv: no '# words' line"),
    ("response_quartic_row.csv", "response_quartic_row.csv:13: '0,2.04967,0.00146484,-0.00120536,-0.000711735,"
                                 "0.00131026' is not 7 numbers"),
    ("response_quartic_bits.csv", "response_quartic_bits.csv:4: '# bits 12' is not '# bits 8' or '# bits 10'"),
    ("response_quartic_words.csv", "response_quartic_words.csv:5: '# words 512 512 512 512 1100' is not four or "
                                   "five word codes from 0 to 1023"),
])
def test_bad_responses_fail(case, message):
    with pytest.raises(chebfit.FitError, match=message):
        chebfit.read_response(CASES / case)


def test_words_file_reads_and_garbled_line_fails():
    x0, words = chebfit.read_words(FIT / "words_typical.txt", bits=chebfit.CODE_BITS)
    assert 0 <= x0 <= chebfit.X0_MAX and len(words) == 4
    x0, words = chebfit.read_words(FIT / "words_typical4.txt", bits=chebfit.CODE_BITS)
    assert 0 <= x0 <= chebfit.X0_MAX and len(words) == 5
    with pytest.raises(chebfit.FitError, match="words_garbled.txt:3: '32 128 2O4 164 52' is not X0 from 0 to 63"):
        chebfit.read_words(CASES / "words_garbled.txt")


def test_quartic_response_reads_in_10_bit_codes():
    response = chebfit.read_response(CASES / "response_quartic.csv")
    assert response.bits == 10 and response.order == 4 and list(response.words) == [512] * 5
    truth = ideal_response(SWEEP_TEMPERATURES, bits=10, order=4)
    codes = [300, 700, 400, 600, 100]
    assert np.allclose(response.predict(codes), truth.predict(codes), atol=2e-5)


def test_response_written_and_read_again_is_the_same(tmp_path):
    for order in chebfit.ORDERS:
        response = ideal_response(SWEEP_TEMPERATURES, bits=10, order=order)
        path = tmp_path / f"response_{order}.csv"
        chebfit.write_response(path, response, 40, ["response.csv  Written by a test"])
        again = chebfit.read_response(path)
        assert path.read_text().startswith("# response.csv  Written by a test\n# x0 40\n# bits 10\n")
        assert again.order == order and again.bits == 10 and list(again.words) == list(response.words)
        assert np.allclose(again.gain, response.gain, rtol=1e-5) and np.allclose(again.nominal, response.nominal)


def test_corrected_response_is_not_written(tmp_path):
    response = ideal_response(SWEEP_TEMPERATURES, bits=10)
    chebfit.correct_constant(response, response.words, 2.0, 25.0)
    with pytest.raises(chebfit.FitError, match="moved by a correction"):
        chebfit.write_response(tmp_path / "response.csv", response, 32)


def test_words_with_fine_bits_read_as_10_bit_codes():
    x0, codes = chebfit.read_words(CASES / "words_quartic.txt", bits=10)
    assert x0 == 32 and codes == [498, 794, 624, 190, 405]
    with pytest.raises(chebfit.FitError, match=r"words_quartic.txt:3: fine bits \[2, 2, 0, 2, 1\] set"):
        chebfit.read_words(CASES / "words_quartic.txt")
    x0, codes = chebfit.read_words(CASES / "words_eight_bit.txt", bits=10)
    assert codes == [4 * word for word in chebfit.read_words(CASES / "words_eight_bit.txt")[1]]


def test_words_written_and_read_again_are_the_same(tmp_path):
    path = tmp_path / "words.txt"
    chebfit.write_words(path, 32, [514, 815, 660, 210], ["words.txt  Written by a test"])
    assert path.read_text().splitlines()[1:] == ["# X0 C0 C0F C1 C1F C2 C2F C3 C3F", "32 128 2 203 3 165 0 52 2"]
    assert chebfit.read_words(path, bits=10) == (32, [514, 815, 660, 210])
    with pytest.raises(chebfit.FitError, match="10-bit code 1024 leaves the range"):
        chebfit.write_words(path, 32, [514, 815, 660, 1024])


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "missing.txt: no such words file"),
    ("words_garbled.txt", "words_garbled.txt:3: '32 128 2O4 164 52' is not X0"),
    ("words_fine_garbled.txt", "words_fine_garbled.txt:3: '32 124 2 198 5 156 0 47 2 101 1' is not X0"),
    ("words_fine_short.txt", "words_fine_short.txt:3: '32 128 2 203 3 165 0 52' is not X0"),
])
def test_bad_words_files_fail(case, message):
    with pytest.raises(chebfit.FitError, match=message):
        chebfit.read_words(CASES / case, bits=10)


# ============================================================================
# Command line
# ============================================================================

def fit_command(*arguments):
    return subprocess.run([sys.executable, str(FIT / "fit.py"), *arguments], capture_output=True, text=True, cwd=ROOT)


def test_command_line_prints_the_words_of_the_second_curve():
    done = fit_command("varactor_low")
    assert done.returncode == 0, done.stderr
    printed = {name.strip(): value for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert float(printed["target_c0_v"]) == pytest.approx(1.6483, abs=1e-4)
    assert 0 <= int(printed["word_c0"]) < 80


@pytest.mark.parametrize("arguments, message", [
    (["tests/cases/curve_text.csv"], "tests/cases/curve_text.csv:3: '-20,low' is not two numbers"),
    (["curve_garbled"], "tests/cases/curve_garbled.csv:3:"),
    (["curve_out_of_range"], "tests/cases/curve_out_of_range.csv:5: 1.040 V at -20 C lies outside the output range"),
    (["curve_short_span"], "must reach both ends of the temperature range, -30 C and 75 C"),
    (["curve_cubic_high"], "the fitted cubic reaches 3.08"),
    (["curve_constant_high"], "C0 would need code 10"),
    (["curve_constant_high", "--order", "4"], "C0 would need code 10"),
    (["curve_cubic_high", "--order", "4"], "the fitted quartic reaches 3.075 V"),
    (["table1", "--order", "3", "--response", "tests/cases/response_quartic.csv"], "holds five words (M4 = 1)"),
    (["table1", "--order", "4", "--response", "tests/cases/response_quartic_row.csv"],
     "tests/cases/response_quartic_row.csv:13:"),
    (["table1", "--response", "tests/cases/response_garbled.csv"], "tests/cases/response_garbled.csv:8:"),
    (["nocurve"], "no curve 'nocurve'"),
])
def test_command_line_fails_in_one_line(arguments, message):
    done = fit_command(*arguments)
    assert done.returncode != 0 and done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1 and message in done.stderr


def test_command_line_names_the_word_and_its_span():
    done = fit_command("curve_constant_high")
    assert done.returncode != 0
    code, needed, low, high = reach_figures(done.stderr)
    assert 1060 < code < 1140 and needed == pytest.approx(2.96, abs=0.01)
    assert 1.25 < low < 1.45 and 2.75 < high < 2.95


def printed_lines(done):
    return {name.strip(): value for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


@pytest.mark.parametrize("order, target, count", [
    (3, [2.1035, 0.9050, 0.1740, -0.4091], 4),
    (4, TABLE1_QUARTIC, 5),
])
def test_command_line_prints_both_modes_with_fine_bits(order, target, count):
    done = fit_command("table1", "--order", str(order))
    assert done.returncode == 0, done.stderr
    printed = printed_lines(done)
    assert [float(printed[f"target_c{index}_v"]) for index in range(order + 1)] == pytest.approx(target, abs=1e-4)
    assert float(printed["curve_error_mv"]) == pytest.approx(111.6 if order == 3 else 102.0, abs=0.05)
    words = [int(printed[f"word_c{index}"]) for index in range(count)]
    fine = [int(printed[f"fine_c{index}"]) for index in range(count)]
    assert f"word_c{count}" not in printed and ("c4_gain" in printed) == (order == 4)
    assert all(0 <= word <= 255 for word in words) and all(0 <= bits <= 3 for bits in fine)
    assert float(printed["model_error_mv"]) < 2.0


def test_command_line_in_8_bit_words_prints_no_fine_bits():
    printed = printed_lines(fit_command("table1", "--bits", "8"))
    assert [int(printed[f"word_c{index}"]) for index in range(4)] == [128, 204, 165, 52]
    assert [int(printed[f"fine_c{index}"]) for index in range(4)] == [0, 0, 0, 0]
    assert float(printed["model_error_mv"]) == pytest.approx(6.51, abs=0.01)
