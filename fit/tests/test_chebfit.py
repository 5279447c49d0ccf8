# ----------------------------------------------------------------------------
# test_chebfit.py  Known answers of the exchange fit and trim
# ----------------------------------------------------------------------------

import re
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
    response = chebfit.read_response(FIT / "response_typ.csv")
    target = chebfit.evaluate_cubic([constant, *TABLE1_SHAPE], response.temperature_c)
    words, error, _ = chebfit.trim(response, target)
    assert np.all((words >= 0) & (words <= chebfit.WORD_MAX)) and error < 0.03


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
    assert words[0] < 80 and np.all((words >= 0) & (words <= chebfit.WORD_MAX)) and error < 0.012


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


def test_cubic_that_overshoots_the_output_range_fails():
    temperature, vctrl = chebfit.read_curve(CASES / "curve_cubic_high.csv")
    assert vctrl.max() <= chebfit.OUTPUT_RANGE_V[1]
    with pytest.raises(chebfit.FitError, match=r"fitted cubic reaches 3.08\d V at 6\d.\d C, outside the output range"):
        chebfit.curve_target(CASES / "curve_cubic_high.csv")


@pytest.mark.parametrize("shift", [-0.05, 0.05])
def test_cubic_check_refuses_either_end(shift):
    coefficients = np.array([2.1035, 0.9050, 0.1740, -0.4091])
    chebfit.check_cubic(coefficients)
    coefficients[0] += shift
    coefficients[1] *= 1.1
    with pytest.raises(chebfit.FitError, match="outside the output range"):
        chebfit.check_cubic(coefficients)


# ============================================================================
# Responses and words files
# ============================================================================

def test_committed_response_reads_with_its_words():
    response = chebfit.read_response(FIT / "response_typ.csv")
    assert list(response.words) == [128, 128, 128, 128]
    assert response.temperature_c[0] == -30 and response.temperature_c[-1] == 75
    assert response.gain.shape == (len(response.temperature_c), 4)


@pytest.mark.parametrize("case, message", [
    ("missing.csv", "missing.csv: no response table"),
    ("response_garbled.csv", "response_garbled.csv:8: '-20,2.10102,0.00585865,-0.00919456 0.00130827,0.00202965' "
                             "is not 6 numbers"),
    ("response_bad_words.csv", "response_bad_words.csv:4: '# words 128 128 1028 128' is not four word codes"),
    ("response_short.csv", "runs from -30 C to 60 C and must reach both ends"),
    ("curve_garbled.csv", "curve_garbled.csv:1: 'temperature_c,vctrl_v' is not 6 numbers"),
])
def test_bad_responses_fail(case, message):
    with pytest.raises(chebfit.FitError, match=message):
        chebfit.read_response(CASES / case)


def test_words_file_reads_and_garbled_line_fails():
    x0, words = chebfit.read_words(FIT / "words_typical.txt")
    assert 0 <= x0 <= chebfit.X0_MAX and len(words) == 4
    with pytest.raises(chebfit.FitError, match="words_garbled.txt:3: '32 128 2O4 164 52' is not five codes"):
        chebfit.read_words(CASES / "words_garbled.txt")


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
    (["curve_constant_high"], "C0 would need code 2"),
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
    assert 265 < code < 285 and needed == pytest.approx(2.96, abs=0.01)
    assert 1.25 < low < 1.45 and 2.75 < high < 2.95
