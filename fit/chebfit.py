# ----------------------------------------------------------------------------
# chebfit.py  Chebyshev exchange fit and coefficient-word trim
# ----------------------------------------------------------------------------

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
ORDERS = (3, 4)
ORDER_NAMES = {3: "cubic", 4: "quartic"}

# Word ports and the 10-bit codes that the fit and the trim work in
WORD_NAMES = ["C0", "C1", "C2", "C3", "C4"]
WORD_BITS = 8
FINE_BITS = 2
CODE_BITS = WORD_BITS + FINE_BITS
WORD_MAX = 2 ** WORD_BITS - 1
FINE_MAX = 2 ** FINE_BITS - 1
CODE_MAX = 2 ** CODE_BITS - 1
WORD_STEP = 48
X0_MAX = 63

# Full-scale span of the T4 word at VCTRL, used until a C4 block sweep exists
T4_SPAN_V = 0.30

# Integer search: codes each way from the continuous words, and candidates per block
SEARCH_REACH = 3
SEARCH_BLOCK = 1 << 16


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


def _checked_table(name, rows, what, counted, least=5):
    """Rows as an array, with enough points for the exchange and both ends of the temperature range."""
    if len(rows) < least:
        raise FitError(f"{name}: {len(rows)} {counted}, and the exchange needs at least {least}")
    table = np.array(rows)
    if not _covers_temperature_range(table[:, 0]):
        raise FitError(f"{name}: the {what} runs from {table[0, 0]:g} C to {table[-1, 0]:g} C and must reach "
                       f"both ends of the temperature range, {T_RANGE_C[0]:g} C and {T_RANGE_C[1]:g} C")
    return table


def _covers_temperature_range(temperature):
    return abs(temperature[0] - T_RANGE_C[0]) < 1e-6 and abs(temperature[-1] - T_RANGE_C[1]) < 1e-6


def _rows_at(available_c, wanted_c, what):
    """Index into available_c of every temperature in wanted_c."""
    available_c = np.asarray(available_c, dtype=float)
    rows = []
    for temperature in np.atleast_1d(np.asarray(wanted_c, dtype=float)):
        found = np.flatnonzero(np.abs(available_c - temperature) < 1e-6)
        if len(found) != 1:
            raise FitError(f"{what} has no point at {temperature:g} C")
        rows.append(int(found[0]))
    return np.array(rows)


def _checked_order(order):
    if order not in ORDERS:
        raise FitError(f"order {order} is not one of {', '.join(map(str, ORDERS))}")
    return order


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

    # An exact fit leaves only round-off, which scales with the values, so
    # the stop test allows that much above the level.
    rounding = 1e-12 * max(float(np.max(np.abs(values))), 1e-3)

    for _ in range(iterations):
        system = np.column_stack([basis[reference], signs])
        solution = gauss_jordan(system, values[reference])
        coefficients, level = solution[:-1], abs(solution[-1])
        residual = values - basis @ coefficients
        worst = int(np.argmax(np.abs(residual)))
        if abs(residual[worst]) <= level * (1 + 1e-9) + rounding:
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


# ============================================================================
# Target
# ============================================================================

def target_fit(temperature_c, vctrl_v, order=3):
    """Chebyshev coefficients c0..c<order> of the minimax polynomial and its error in volts.

    Order 3 runs the five-point exchange and order 4 the six-point one.
    """
    basis = chebyshev_terms(normalised(temperature_c), _checked_order(order))
    return minimax(basis, vctrl_v)


def target_cubic(temperature_c, vctrl_v):
    return target_fit(temperature_c, vctrl_v, 3)


def evaluate_target(coefficients, temperature_c):
    """A Chebyshev series of any order at the given temperatures."""
    coefficients = np.asarray(coefficients, dtype=float)
    return chebyshev_terms(normalised(temperature_c), len(coefficients) - 1) @ coefficients


# The benches evaluate their cubic target under this name
evaluate_cubic = evaluate_target


def check_target(coefficients, name="the target"):
    """Refuse a fitted polynomial that leaves the output range anywhere in the temperature range."""
    kind = ORDER_NAMES.get(len(coefficients) - 1, f"order {len(coefficients) - 1}")
    fine = np.linspace(*T_RANGE_C, 1051)
    values = evaluate_target(coefficients, fine)
    for index in (int(np.argmin(values)), int(np.argmax(values))):
        if not OUTPUT_RANGE_V[0] <= values[index] <= OUTPUT_RANGE_V[1]:
            raise FitError(f"{name}: the fitted {kind} reaches {values[index]:.3f} V at {fine[index]:.1f} C, "
                           f"outside the output range of {OUTPUT_RANGE_V[0]:.2f} V to {OUTPUT_RANGE_V[1]:.2f} V")


def curve_target(path, order=3):
    """Temperatures, voltages, minimax polynomial and its error of a curve file."""
    temperature, vctrl = read_curve(path)
    coefficients, error = target_fit(temperature, vctrl, order)
    check_target(coefficients, shown(path))
    return temperature, vctrl, coefficients, error


# ============================================================================
# Fine codes
# ============================================================================

def join_code(word, fine):
    """10-bit code K = 4 Ck + CkF of an 8-bit word and its two fine bits."""
    word, fine = _integers(word, WORD_MAX, "word"), _integers(fine, FINE_MAX, "fine bits")
    return _shaped((word << FINE_BITS) + fine)


def split_code(code):
    """8-bit word and fine bits of a 10-bit code."""
    code = _integers(code, CODE_MAX, "10-bit code")
    return _shaped(code >> FINE_BITS), _shaped(code & FINE_MAX)


def _integers(values, largest, what):
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise FitError(f"{what} {values!r} is not an integer")
    for value in array.flat:
        if not np.isfinite(value) or value != round(value):
            raise FitError(f"{what} {value:g} is not an integer")
        if not 0 <= value <= largest:
            raise FitError(f"{what} {value:g} leaves the range 0 to {largest}")
    return array.astype(np.int64)


def _shaped(array):
    return int(array) if array.ndim == 0 else [int(value) for value in array]


# ============================================================================
# Response
# ============================================================================

class Response:
    """Affine model of VCTRL in four words (cubic mode) or five (M4 = 1).

    nominal holds VCTRL at the base words for each temperature, and gain
    holds the change per code of each word (columns C0..C4), taken from runs
    with one word stepped at a time. Codes are the 8-bit words or the 10-bit
    codes with their fine bits, as bits says. offset moves the model at
    every temperature, as the corrections against measured points set it.
    """

    def __init__(self, temperature_c, words, nominal, gain, bits=WORD_BITS):
        if bits not in (WORD_BITS, CODE_BITS):
            raise FitError(f"codes of {bits} bits, where only {WORD_BITS} and {CODE_BITS} exist")
        self.bits = bits
        self.temperature_c = np.asarray(temperature_c, dtype=float)
        self.words = np.asarray(words, dtype=float)
        self.nominal = np.asarray(nominal, dtype=float)
        self.gain = np.asarray(gain, dtype=float)
        self.offset = np.zeros_like(self.temperature_c)
        count = len(self.words)
        if (count not in (4, 5) or self.gain.shape != (len(self.temperature_c), count)
                or self.nominal.shape != self.temperature_c.shape):
            raise FitError("a response needs one nominal value at every temperature and a gain of each "
                           "of its four or five words")

    @classmethod
    def from_runs(cls, temperature_c, words, nominal, stepped, step=WORD_STEP, bits=WORD_BITS):
        """stepped[k] is VCTRL with word k moved by step codes."""
        nominal = np.asarray(nominal, dtype=float)
        gain = np.column_stack([(np.asarray(run, dtype=float) - nominal) / step for run in stepped])
        return cls(temperature_c, words, nominal, gain, bits)

    @property
    def code_max(self):
        return 2 ** self.bits - 1

    @property
    def order(self):
        return self.gain.shape[1] - 1

    def predict(self, words, temperature_c=None):
        vctrl = self.nominal + self.gain @ (np.asarray(words, dtype=float) - self.words) + self.offset
        if temperature_c is None:
            return vctrl
        return np.interp(temperature_c, self.temperature_c, vctrl)

    def coded(self, bits):
        """The same model in codes of another width."""
        factor = 2.0 ** (bits - self.bits)
        moved = Response(self.temperature_c, self.words * factor, self.nominal, self.gain / factor, bits)
        moved.offset = self.offset.copy()
        return moved

    def at(self, temperature_c):
        """The model at some of its temperatures, such as the table's points."""
        rows = _rows_at(self.temperature_c, temperature_c, "the response")
        moved = Response(self.temperature_c[rows], self.words, self.nominal[rows], self.gain[rows], self.bits)
        moved.offset = self.offset[rows].copy()
        return moved


def with_nominal_t4(response, span_v=T4_SPAN_V):
    """A cubic-mode response with a C4 column of the design's T4 span and an ideal T4 shape.

    The C4 base word sits at mid-scale, and the nominal takes the half code
    by which mid-scale misses a T4 weight of exactly zero.
    """
    if response.order != 3:
        raise FitError("the response already has a C4 gain")
    levels = response.code_max + 1
    gain = span_v / levels * chebyshev_terms(normalised(response.temperature_c), 4)[:, 4]
    base = levels // 2
    nominal = response.nominal + gain * (base - (levels - 1) / 2)
    moved = Response(response.temperature_c, [*response.words, base], nominal,
                     np.column_stack([response.gain, gain]), response.bits)
    moved.offset = response.offset.copy()
    return moved


# ============================================================================
# Response and words files
# ============================================================================

def read_response(path):
    """Response table written by the trim bench.

    '# words' gives four base words (cubic mode) or five (M4 = 1), and every
    row holds the temperature, the nominal VCTRL and one gain per word.
    '# bits 10' marks 10-bit codes, and a file without it holds 8-bit words.
    """
    name = shown(path)
    found = {}
    data = []
    for number, text in numbered_lines(path, "no response table, which 'make responses' writes", comments=True):
        if not text.startswith("#"):
            data.append((number, text))
            continue
        fields = text[1:].split()
        if fields[:1] in (["words"], ["bits"], ["x0"]):
            if fields[0] in found:
                raise FitError(f"{name}:{number}: a second '# {fields[0]}' line")
            found[fields[0]] = (number, text, fields[1:])

    bits = WORD_BITS
    if "bits" in found:
        number, text, values = found["bits"]
        if values not in ([str(WORD_BITS)], [str(CODE_BITS)]):
            raise FitError(f"{name}:{number}: '{text}' is not '# bits {WORD_BITS}' or '# bits {CODE_BITS}'")
        bits = int(values[0])
    if "x0" in found:
        number, text, values = found["x0"]
        if len(values) != 1 or codes(values, X0_MAX) is None:
            raise FitError(f"{name}:{number}: '{text}' is not one X0 code from 0 to {X0_MAX}")
    if "words" not in found:
        raise FitError(f"{name}: no '# words' line, so the response has no base words")
    number, text, values = found["words"]
    words = codes(values, 2 ** bits - 1)
    if words is None or len(words) not in (4, 5):
        raise FitError(f"{name}:{number}: '{text}' is not four or five word codes from 0 to {2 ** bits - 1}")

    columns = 2 + len(words)
    rows = []
    for number, text in data:
        if not rows and _is_header(text, columns):
            continue
        values = numbers(text, columns)
        if values is None:
            raise FitError(f"{name}:{number}: '{text}' is not {columns} numbers")
        if rows and values[0] <= rows[-1][0]:
            raise FitError(f"{name}:{number}: temperatures are not strictly rising "
                           f"({values[0]:g} C after {rows[-1][0]:g} C)")
        rows.append(values)
    table = _checked_table(name, rows, "response", "temperatures", len(words) + 1)
    return Response(table[:, 0], words, table[:, 1], table[:, 2:], bits)


def write_response(path, response, x0, comments=()):
    """Write a response in the format read_response reads, with comment lines on top."""
    if np.any(response.offset != 0):
        raise FitError("a response moved by a correction is not a measured response")
    if np.any(response.words != np.round(response.words)):
        raise FitError(f"base words {list(response.words)} are not integer codes")
    count = len(response.words)
    lines = [f"# {comment}" for comment in comments]
    lines += [f"# x0 {int(x0)}", f"# bits {response.bits}",
              "# words " + " ".join(str(int(word)) for word in response.words),
              ",".join(["temperature_c", "nominal_v"] + [f"gain_c{word}_v" for word in range(count)])]
    lines += [",".join(f"{value:.6g}" for value in (temperature, nominal, *gains))
              for temperature, nominal, gains in zip(response.temperature_c, response.nominal, response.gain)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_words(path, missing="no such words file", bits=WORD_BITS):
    """X0 and the four or five words of a words file, one line of codes.

    The line holds X0 and then each word followed by its fine bits
    (X0 C0 C0F C1 C1F ...), or X0 and four 8-bit words with no fine bits.
    The words come back as 8-bit words, or as 10-bit codes with bits = 10.
    """
    name = shown(path)
    lines = numbered_lines(path, missing)
    if not lines:
        raise FitError(f"{name}: holds no codes")
    number, text = lines[0]
    fields = text.split()
    found = codes(fields, CODE_MAX)
    if found is not None and len(found) == 5:
        found = [found[0]] + [value for word in found[1:] for value in (word, 0)]
    if (found is None or len(found) not in (9, 11) or found[0] > X0_MAX
            or any(word > WORD_MAX for word in found[1::2]) or any(fine > FINE_MAX for fine in found[2::2])):
        raise FitError(f"{name}:{number}: '{text}' is not X0 from 0 to {X0_MAX} and four or five words "
                       f"from 0 to {WORD_MAX}, each followed by fine bits from 0 to {FINE_MAX} or all without")
    if len(lines) > 1:
        raise FitError(f"{name}:{lines[1][0]}: a second line of codes, '{lines[1][1]}'")
    words, fine = found[1::2], found[2::2]
    if bits == CODE_BITS:
        return found[0], join_code(words, fine)
    if bits != WORD_BITS:
        raise FitError(f"codes of {bits} bits, where only {WORD_BITS} and {CODE_BITS} exist")
    if any(fine):
        raise FitError(f"{name}:{number}: fine bits {fine} set, which 8-bit words cannot hold")
    return found[0], words


def write_words(path, x0, full_codes, comments=()):
    """Write X0 and 10-bit codes as a words file, each word followed by its fine bits."""
    words, fine = split_code(list(full_codes))
    if not 0 <= int(x0) <= X0_MAX or len(words) not in (4, 5):
        raise FitError(f"X0 {x0} and {len(words)} words cannot make a words file")
    heading = " ".join(["X0"] + [f"{WORD_NAMES[word]} {WORD_NAMES[word]}F" for word in range(len(words))])
    lines = [f"# {comment}" for comment in comments] + [f"# {heading}"]
    lines.append(" ".join(str(value) for value in [int(x0)] + [part for pair in zip(words, fine) for part in pair]))
    Path(path).write_text("\n".join(lines) + "\n")


# ============================================================================
# Word search
# ============================================================================

def continuous_words(response, target):
    """Real-valued words that fit the target best in the minimax sense."""
    target = _checked_target(response, target)
    fixed = response.nominal - response.gain @ response.words + response.offset
    return minimax(response.gain, target - fixed)


def search_words(response, target, start, reach=SEARCH_REACH):
    """Integer codes within reach of start, in every word at once, with the smallest largest error.

    The search tries (2 reach + 1) ** N codes, 16807 for five words at
    reach 3, in blocks so that memory stays bounded at any reach.
    """
    target = _checked_target(response, target)
    base = np.round(np.asarray(start, dtype=float)).astype(int)
    count = len(base)
    axis = np.arange(-reach, reach + 1)
    steps = np.stack(np.meshgrid(*[axis] * count, indexing="ij"), axis=-1).reshape(-1, count)
    candidates = base + steps
    candidates = candidates[np.all((candidates >= 0) & (candidates <= response.code_max), axis=1)]
    if not len(candidates):
        raise FitError(f"no word within reach of {list(base)} is in range")

    miss = response.predict(base) - target
    best, best_error = None, np.inf
    for first in range(0, len(candidates), SEARCH_BLOCK):
        block = candidates[first:first + SEARCH_BLOCK]
        errors = np.max(np.abs(miss + (block - base) @ response.gain.T), axis=1)
        index = int(np.argmin(errors))
        if errors[index] < best_error - 1e-15:
            best, best_error = block[index], float(errors[index])
    return best, float(np.max(np.abs(response.predict(best) - target)))


def _checked_target(response, target):
    target = np.asarray(target, dtype=float)
    if target.shape != response.temperature_c.shape or not np.all(np.isfinite(target)):
        raise FitError(f"the target needs one finite value at each of the response's "
                       f"{len(response.temperature_c)} temperatures")
    return target


def correct_constant(response, words, measured_v, temperature_c):
    """Move the model by the measured value less its prediction at one point.

    The correction is taken against the model, not the target, so a residual
    that no cubic removes is kept where it is and not doubled.
    """
    response.offset = response.offset + measured_v - float(response.predict(words, temperature_c))
    return response


def trim(response, target, reach=SEARCH_REACH):
    """Continuous fit, then the integer search. Returns (words, error, fit residual)."""
    words, residual = continuous_words(response, target)
    outside = [word for word in range(len(words)) if not -0.5 <= words[word] <= response.code_max + 0.5]
    if outside:
        raise FitError("; ".join(word_reach(response, words, word, target) for word in outside))
    integer, error = search_words(response, target, words, reach)
    return integer, error, residual


def follow_sweep(response, words, temperature_c, measured_v, target, reach=SEARCH_REACH):
    """Move the model onto a final sweep at the given words, then fit and search again.

    Every response temperature must be one of the sweep's. The model moves
    by the measured value less its prediction at each of them, so it
    reproduces the sweep exactly at these words. The old words are kept
    when the new search predicts no better. Returns (words, error, fit
    residual) of the moved model.
    """
    measured = np.asarray(measured_v, dtype=float)
    if measured.shape != np.shape(temperature_c) or not np.all(np.isfinite(measured)):
        raise FitError("the final sweep needs one finite VCTRL at each of its temperatures")
    rows = _rows_at(temperature_c, response.temperature_c, "the final sweep")
    target = _checked_target(response, target)
    words = np.asarray(words, dtype=int)
    response.offset = response.offset + measured[rows] - response.predict(words)

    found, error, residual = trim(response, target, reach)
    held = float(np.max(np.abs(response.predict(words) - target)))
    if held <= error:
        return words, held, residual
    return found, error, residual


def loss_parts(residual_v, predicted_v, measured_v):
    """Lattice loss and model loss in mV.

    The lattice loss is the predicted integer error less the continuous-word
    residual, and the model loss the measured final error less the predicted
    integer error. The model loss can be negative.
    """
    values = np.array([residual_v, predicted_v, measured_v], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise FitError(f"errors {list(values)} are not three finite magnitudes")
    if predicted_v < residual_v - 1e-12:
        raise FitError(f"the integer error of {1e3 * predicted_v:.2f} mV lies below the continuous residual of "
                       f"{1e3 * residual_v:.2f} mV, so the two come from different points or are swapped")
    return 1e3 * (predicted_v - residual_v), 1e3 * (measured_v - predicted_v)


def word_reach(response, words, word, target):
    """What a word out of range would need, and what its codes reach, as Chebyshev coefficients in volts.

    The other words stay at their fitted values, clipped to their range.
    """
    basis = chebyshev_terms(normalised(response.temperature_c), response.order)
    coefficient = lambda values: np.linalg.lstsq(basis, values, rcond=None)[0][word]
    ends = []
    for code in (0, response.code_max):
        moved = np.clip(np.asarray(words, dtype=float), 0, response.code_max)
        moved[word] = code
        ends.append(coefficient(response.predict(moved)))
    low, high = sorted(ends)
    codes_named = f"codes 0 to {response.code_max}"
    if word == 0:
        return (f"C0 would need code {words[0]:.1f} for a constant of {coefficient(target):.3f} V, "
                f"and reaches {low:.3f} V to {high:.3f} V with {codes_named}")
    return (f"{WORD_NAMES[word]} would need code {words[word]:.1f} for a T{word} weight of "
            f"{coefficient(target):+.3f} V, and reaches {low:+.3f} V to {high:+.3f} V with {codes_named}")
