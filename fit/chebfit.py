# ----------------------------------------------------------------------------
# chebfit.py  Chebyshev exchange fit and coefficient-word trim
# ----------------------------------------------------------------------------

import itertools
import re
from pathlib import Path

import numpy as np

# ============================================================================
# Constants
# ============================================================================

ROOT = Path(__file__).resolve().parent.parent
CURVE_FOLDERS = [ROOT / "tests" / "fixtures", ROOT / "tests" / "cases"]

T_CENTRE_C = 22.5
T_HALF_SPAN_K = 52.5
T_RANGE_C = (T_CENTRE_C - T_HALF_SPAN_K, T_CENTRE_C + T_HALF_SPAN_K)
OUTPUT_RANGE_V = (1.10, 3.07)
WORD_NAMES = ["C0", "C1", "C2", "C3"]
WORD_MAX = 255
WORD_STEP = 48
X0_MAX = 63
RESPONSE_COLUMNS = 6


class FitError(Exception):
    """A curve or a response set that cannot be fitted."""


# ============================================================================
# Files
# ============================================================================

def shown(path):
    """A path as messages give it, relative to the working folder where it can be."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def numbered_lines(path, missing="no such file", comments=False):
    """(line number, stripped text) of every line that is not blank, nor a '#' comment unless asked."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{shown(path)}: {missing}")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise FitError(f"{shown(path)}: not a text file") from None
    return [(number, line.strip()) for number, line in enumerate(text.splitlines(), start=1)
            if line.strip() and (comments or not line.lstrip().startswith("#"))]


def numbers(text, count, separator=","):
    """The finite numbers of one line, or None unless there are exactly count of them."""
    fields = [field.strip() for field in text.split(separator)]
    if len(fields) != count or not all(map(_is_number, fields)):
        return None
    return [float(field) for field in fields]


def codes(fields, largest):
    """Integer codes from 0 to largest, or None."""
    try:
        values = [int(field) for field in fields]
    except ValueError:
        return None
    return values if all(0 <= value <= largest for value in values) else None


def _is_header(text, count):
    fields = [field.strip() for field in text.split(",")]
    return len(fields) == count and all(re.fullmatch(r"[A-Za-z][\w ()/.]*", field) for field in fields)


def _is_number(text):
    try:
        return bool(np.isfinite(float(text)))
    except ValueError:
        return False


def _checked_table(name, rows, what, counted):
    """Rows as an array, with enough points for the exchange and both ends of the temperature range."""
    if len(rows) < 5:
        raise FitError(f"{name}: {len(rows)} {counted}, and the exchange needs at least 5")
    table = np.array(rows)
    if not _covers_temperature_range(table[:, 0]):
        raise FitError(f"{name}: the {what} runs from {table[0, 0]:g} C to {table[-1, 0]:g} C and must reach "
                       f"both ends of the temperature range, {T_RANGE_C[0]:g} C and {T_RANGE_C[1]:g} C")
    return table


def _covers_temperature_range(temperature):
    return abs(temperature[0] - T_RANGE_C[0]) < 1e-6 and abs(temperature[-1] - T_RANGE_C[1]) < 1e-6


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


def curve_path(name):
    """The file of a curve: a CSV path as given, or NAME.csv in tests/fixtures or tests/cases."""
    if "/" in name or name.endswith(".csv"):
        return Path(name)
    found = [folder / f"{name}.csv" for folder in CURVE_FOLDERS if (folder / f"{name}.csv").is_file()]
    if not found:
        raise FitError(f"no curve {name!r} in tests/fixtures or tests/cases")
    if len(found) > 1:
        raise FitError(f"curve {name!r} is in both tests/fixtures and tests/cases, so its path must be given")
    return found[0]


def read_curve(path):
    """Temperatures and voltages of a two-column CSV with '#' comments and an optional header.

    The curve must run from -30 C to 75 C in rising temperature and stay
    inside the output range of VCTRL.
    """
    name = shown(path)
    rows = []
    for index, (number, text) in enumerate(numbered_lines(path, "no such curve")):
        values = numbers(text, 2)
        if values is None:
            if index == 0 and _is_header(text, 2):
                continue
            raise FitError(f"{name}:{number}: '{text}' is not two numbers")
        if rows and values[0] <= rows[-1][0]:
            raise FitError(f"{name}:{number}: temperatures are not strictly rising "
                           f"({values[0]:g} C after {rows[-1][0]:g} C)")
        if not T_RANGE_C[0] - 1e-6 <= values[0] <= T_RANGE_C[1] + 1e-6:
            raise FitError(f"{name}:{number}: {values[0]:g} C lies outside the temperature range "
                           f"of {T_RANGE_C[0]:g} C to {T_RANGE_C[1]:g} C")
        if not OUTPUT_RANGE_V[0] <= values[1] <= OUTPUT_RANGE_V[1]:
            raise FitError(f"{name}:{number}: {values[1]:.3f} V at {values[0]:g} C lies outside the output range "
                           f"of {OUTPUT_RANGE_V[0]:.2f} V to {OUTPUT_RANGE_V[1]:.2f} V")
        rows.append(values)
    table = _checked_table(name, rows, "curve", "points")
    return table[:, 0], table[:, 1]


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


def check_cubic(coefficients, name="the target"):
    """Refuse a cubic that leaves the output range anywhere in the temperature range."""
    fine = np.linspace(*T_RANGE_C, 1051)
    values = evaluate_cubic(coefficients, fine)
    for index in (int(np.argmin(values)), int(np.argmax(values))):
        if not OUTPUT_RANGE_V[0] <= values[index] <= OUTPUT_RANGE_V[1]:
            raise FitError(f"{name}: the fitted cubic reaches {values[index]:.3f} V at {fine[index]:.1f} C, outside "
                           f"the output range of {OUTPUT_RANGE_V[0]:.2f} V to {OUTPUT_RANGE_V[1]:.2f} V")


def curve_target(path):
    """Temperatures, voltages, minimax cubic and its error of a curve file."""
    temperature, vctrl = read_curve(path)
    coefficients, error = target_cubic(temperature, vctrl)
    check_cubic(coefficients, shown(path))
    return temperature, vctrl, coefficients, error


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


# ============================================================================
# Response and words files
# ============================================================================

def read_response(path):
    """Response table written by the trim bench: temperature, nominal VCTRL and four gains."""
    name = shown(path)
    words, rows = None, []
    for number, text in numbered_lines(path, "no response table, which 'make responses' writes", comments=True):
        if text.startswith("#"):
            fields = text[1:].split()
            if fields[:1] == ["words"]:
                words = codes(fields[1:], WORD_MAX)
                if words is None or len(words) != 4:
                    raise FitError(f"{name}:{number}: '{text}' is not four word codes from 0 to {WORD_MAX}")
            elif fields[:1] == ["x0"] and (len(fields) != 2 or codes(fields[1:], X0_MAX) is None):
                raise FitError(f"{name}:{number}: '{text}' is not one X0 code from 0 to {X0_MAX}")
            continue
        if not rows and _is_header(text, RESPONSE_COLUMNS):
            continue
        values = numbers(text, RESPONSE_COLUMNS)
        if values is None:
            raise FitError(f"{name}:{number}: '{text}' is not {RESPONSE_COLUMNS} numbers")
        if rows and values[0] <= rows[-1][0]:
            raise FitError(f"{name}:{number}: temperatures are not strictly rising "
                           f"({values[0]:g} C after {rows[-1][0]:g} C)")
        rows.append(values)
    if words is None:
        raise FitError(f"{name}: no '# words' line, so the response has no base words")
    table = _checked_table(name, rows, "response", "temperatures")
    return Response(table[:, 0], words, table[:, 1], table[:, 2:])


def read_words(path, missing="no such words file"):
    """X0 and the four words of a words file, one line of five codes."""
    name = shown(path)
    lines = numbered_lines(path, missing)
    if not lines:
        raise FitError(f"{name}: holds no codes")
    number, text = lines[0]
    found = codes(text.split(), WORD_MAX)
    if found is None or len(found) != 5 or found[0] > X0_MAX:
        raise FitError(f"{name}:{number}: '{text}' is not five codes, X0 from 0 to {X0_MAX} "
                       f"and C0 to C3 from 0 to {WORD_MAX}")
    if len(lines) > 1:
        raise FitError(f"{name}:{lines[1][0]}: a second line of codes, '{lines[1][1]}'")
    return found[0], found[1:]


# ============================================================================
# Word search
# ============================================================================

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
    outside = [word for word in range(4) if not -0.5 <= words[word] <= WORD_MAX + 0.5]
    if outside:
        raise FitError("; ".join(word_reach(response, words, word, target) for word in outside))
    integer, error = search_words(response, target, words, reach)
    return integer, error, residual


def word_reach(response, words, word, target):
    """What a word out of range would need, and what its codes reach, as Chebyshev coefficients in volts.

    The other words stay at their fitted values, clipped to their range.
    """
    basis = chebyshev_terms(normalised(response.temperature_c))
    coefficient = lambda values: np.linalg.lstsq(basis, values, rcond=None)[0][word]
    ends = []
    for code in (0, WORD_MAX):
        moved = np.clip(np.asarray(words, dtype=float), 0, WORD_MAX)
        moved[word] = code
        ends.append(coefficient(response.predict(moved)))
    low, high = sorted(ends)
    if word == 0:
        return (f"C0 would need code {words[0]:.1f} for a constant of {coefficient(target):.3f} V, "
                f"and reaches {low:.3f} V to {high:.3f} V")
    return (f"{WORD_NAMES[word]} would need code {words[word]:.1f} for a T{word} weight of "
            f"{coefficient(target):+.3f} V, and reaches {low:+.3f} V to {high:+.3f} V")
