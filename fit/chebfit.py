# ----------------------------------------------------------------------------
# chebfit.py  Chebyshev exchange fit and coefficient-word trim
# ----------------------------------------------------------------------------

import csv
import itertools
from pathlib import Path

import numpy as np

# ============================================================================
# Constants
# ============================================================================

T_CENTRE_C = 22.5
T_HALF_SPAN_K = 52.5
WORD_MAX = 255
WORD_STEP = 48


class FitError(Exception):
    """A curve or a response set that cannot be fitted."""


# ============================================================================
# Curves
# ============================================================================

def normalised(temperature_c):
    return (np.asarray(temperature_c, dtype=float) - T_CENTRE_C) / T_HALF_SPAN_K


def chebyshev_terms(x, order=3):
    """Columns T0(x) .. T<order>(x)."""
    x = np.asarray(x, dtype=float)
    columns = [np.ones_like(x), x]
    while len(columns) <= order:
        columns.append(2 * x * columns[-1] - columns[-2])
    return np.column_stack(columns[:order + 1])


def read_curve(path):
    """Temperatures and voltages of a two-column CSV with '#' comments."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such curve")
    rows = []
    with path.open(newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    for number, row in enumerate(csv.reader(lines)):
        if number == 0 and row and not _is_number(row[0]):
            continue
        if len(row) != 2 or not all(map(_is_number, row)):
            raise FitError(f"{path}: line '{','.join(row)}' is not two numbers")
        rows.append([float(value) for value in row])
    if len(rows) < 5:
        raise FitError(f"{path}: {len(rows)} points, and the exchange needs at least 5")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise FitError(f"{path}: temperatures are not strictly rising")
    return table[:, 0], table[:, 1]


def _is_number(text):
    try:
        return np.isfinite(float(text))
    except ValueError:
        return False


# ============================================================================
# Linear algebra
# ============================================================================

def gauss_jordan(matrix, rhs):
    """Solve matrix @ v = rhs by Gauss-Jordan elimination with partial pivoting."""
    work = np.column_stack([np.array(matrix, dtype=float), np.array(rhs, dtype=float)])
    size = work.shape[0]
    scale = np.max(np.abs(work[:, :-1]))
    for column in range(size):
        pivot = column + int(np.argmax(np.abs(work[column:, column])))
        if abs(work[pivot, column]) <= 1e-13 * scale:
            raise FitError("singular system: the reference points do not separate the basis")
        work[[column, pivot]] = work[[pivot, column]]
        work[column] /= work[column, column]
        for row in range(size):
            if row != column:
                work[row] -= work[row, column] * work[column]
    return work[:, -1]


# ============================================================================
# Exchange
# ============================================================================

def minimax(basis, values, iterations=100):
    """Discrete minimax fit of values by the columns of basis.

    Single-point exchange on a reference of one more point than there are
    columns. Returns the coefficients and the largest error on the points.
    """
    basis = np.asarray(basis, dtype=float)
    values = np.asarray(values, dtype=float)
    points, columns = basis.shape
    if points < columns + 1:
        raise FitError(f"{points} points cannot fix {columns} coefficients and the error")
    reference = list(np.round(np.linspace(0, points - 1, columns + 1)).astype(int))
    signs = np.array([(-1) ** index for index in range(columns + 1)], dtype=float)

    for _ in range(iterations):
        system = np.column_stack([basis[reference], signs])
        solution = gauss_jordan(system, values[reference])
        coefficients, level = solution[:-1], abs(solution[-1])
        residual = values - basis @ coefficients
        worst = int(np.argmax(np.abs(residual)))
        if abs(residual[worst]) <= level * (1 + 1e-9) + 1e-15:
            return coefficients, float(np.max(np.abs(residual)))
        reference = _exchange(reference, worst, residual)

    raise FitError(f"the exchange did not settle in {iterations} iterations")


def _exchange(reference, new, residual):
    """Put point new into the reference and keep the signs alternating."""
    sign = np.sign(residual[new])
    same = lambda index: np.sign(residual[index]) == sign
    if new < reference[0]:
        return [new] + reference[1:] if same(reference[0]) else [new] + reference[:-1]
    if new > reference[-1]:
        return reference[:-1] + [new] if same(reference[-1]) else reference[1:] + [new]
    for place in range(len(reference) - 1):
        if reference[place] < new < reference[place + 1]:
            swap = place if same(reference[place]) else place + 1
            return reference[:swap] + [new] + reference[swap + 1:]
    return reference


def target_cubic(temperature_c, vctrl_v):
    """Chebyshev coefficients c0..c3 of the minimax cubic and its error in volts."""
    coefficients, error = minimax(chebyshev_terms(normalised(temperature_c)), vctrl_v)
    return coefficients, error


def evaluate_cubic(coefficients, temperature_c):
    return chebyshev_terms(normalised(temperature_c)) @ np.asarray(coefficients, dtype=float)


# ============================================================================
# Word trim
# ============================================================================

class Response:
    """Affine model of VCTRL in the four words, from block runs at one corner.

    nominal holds VCTRL at the nominal words for each temperature, and gain
    holds the change per code of each word (columns C0..C3), taken from runs
    with one word stepped at a time.
    """

    def __init__(self, temperature_c, words, nominal, gain):
        self.temperature_c = np.asarray(temperature_c, dtype=float)
        self.words = np.asarray(words, dtype=float)
        self.nominal = np.asarray(nominal, dtype=float)
        self.gain = np.asarray(gain, dtype=float)
        self.offset = 0.0
        if self.gain.shape != (len(self.temperature_c), 4) or self.nominal.shape != self.temperature_c.shape:
            raise FitError("a response needs one nominal value and four gains at every temperature")

    @classmethod
    def from_runs(cls, temperature_c, words, nominal, stepped, step=WORD_STEP):
        """stepped[k] is VCTRL with word k moved by step codes."""
        nominal = np.asarray(nominal, dtype=float)
        gain = np.column_stack([(np.asarray(run, dtype=float) - nominal) / step for run in stepped])
        return cls(temperature_c, words, nominal, gain)

    def predict(self, words, temperature_c=None):
        vctrl = self.nominal + self.gain @ (np.asarray(words, dtype=float) - self.words) + self.offset
        if temperature_c is None:
            return vctrl
        return np.interp(temperature_c, self.temperature_c, vctrl)


def continuous_words(response, target):
    """Real-valued words that fit the target best in the minimax sense."""
    fixed = response.nominal - response.gain @ response.words + response.offset
    words, error = minimax(response.gain, np.asarray(target, dtype=float) - fixed)
    return words, error


def search_words(response, target, start, reach=1):
    """Integer words around start with the smallest largest error."""
    target = np.asarray(target, dtype=float)
    base = np.round(np.asarray(start, dtype=float)).astype(int)
    best, best_error = None, np.inf
    for steps in itertools.product(range(-reach, reach + 1), repeat=len(base)):
        words = base + np.array(steps)
        if np.any(words < 0) or np.any(words > WORD_MAX):
            continue
        error = float(np.max(np.abs(response.predict(words) - target)))
        if error < best_error - 1e-15:
            best, best_error = words, error
    if best is None:
        raise FitError(f"no word within reach of {list(base)} is in range")
    return best, best_error


def correct_constant(response, words, measured_v, temperature_c):
    """Move the model by the measured value less its prediction at one point.

    The correction is taken against the model, not the target, so a residual
    that no cubic removes is kept where it is and not doubled.
    """
    response.offset += measured_v - float(response.predict(words, temperature_c))
    return response


def trim(response, target, reach=1):
    """Continuous fit, then the integer search. Returns (words, error, fit residual)."""
    words, residual = continuous_words(response, target)
    if np.any(words < -0.5) or np.any(words > WORD_MAX + 0.5):
        raise FitError(f"the fitted words {np.round(words, 1).tolist()} leave the range 0 to {WORD_MAX}")
    integer, error = search_words(response, target, words, reach)
    return integer, error, residual
