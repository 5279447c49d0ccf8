# ----------------------------------------------------------------------------
# sum_load.py  Ladder load on the summing node and its extreme words
# ----------------------------------------------------------------------------

from functools import cache

import numpy as np

from macro import BenchError

BITS = 10
CODES = 2 ** BITS
WORDS = 5

# The two fine bits below each 8-bit word can open a path from SUM to DUMP
# through the whole ladder, so they count for the load as much as any bit.
# The search for extreme loads runs on the 8-bit words, each with the fine
# bits that load it least, or most.
FINE = 4


# ============================================================================
# Ladder conductance
# ============================================================================

def ladder_conductance(legs, terminated):
    """Conductance from SUM to DUMP of one R-2R ladder with its input open, in units of 1/R.

    legs[bit] is true where the 2R leg of that bit reaches SUM, and terminated
    where the 2R termination does. Every other leg reaches DUMP. The ladder's
    input is a current source, so only the legs and the series units carry
    signal current between the two nodes.
    """
    if len(legs) != BITS:
        raise BenchError(f"a ladder has {BITS} legs, not {len(legs)}")

    # Nodes from the input (bit 7) down to the terminated end (bit 0), SUM at 1 and DUMP at 0
    matrix = np.zeros((BITS, BITS))
    drive = np.zeros(BITS)
    for node in range(BITS - 1):
        matrix[node:node + 2, node:node + 2] += [[1.0, -1.0], [-1.0, 1.0]]
    branches = [(BITS - 1 - bit, bool(legs[bit])) for bit in range(BITS)] + [(BITS - 1, bool(terminated))]
    for node, on_sum in branches:
        matrix[node, node] += 0.5
        drive[node] += 0.5 * on_sum
    voltage = np.linalg.solve(matrix, drive)

    return float(sum(0.5 * (1.0 - voltage[node]) for node, on_sum in branches if on_sum))


def word_load(word, code):
    """SUM conductance of the ladders of one word at one 10-bit code, in units of 1/R.

    A term word drives an N-side ladder, whose legs reach SUM where a bit is
    set, and a P-side ladder with SUM and DUMP swapped, whose legs and
    termination reach SUM where a bit is clear. C0 has the P-side ladder only.
    """
    if not 0 <= word < WORDS:
        raise BenchError(f"there is no word C{word}")
    if isinstance(code, bool) or int(code) != code or not 0 <= code < CODES:
        raise BenchError(f"word C{word} = {code} is not a code from 0 to {CODES - 1}")
    bits = [(int(code) >> bit) & 1 for bit in range(BITS)]
    clear = [1 - bit for bit in bits]
    load = ladder_conductance(clear, True)
    if word:
        load += ladder_conductance(bits, False)
    return load


def sum_load(codes):
    """SUM conductance of all ladders, in units of 1/R.

    Four words run the cubic mode, where the M4 gate holds C4's ladders at
    code 0, which puts none of their legs between SUM and DUMP.
    """
    if len(codes) not in (WORDS - 1, WORDS):
        raise BenchError(f"{len(codes)} words given, C0 to C3 or C0 to C4 needed")
    return sum(word_load(word, code) for word, code in enumerate(codes))


@cache
def fine_table(word):
    """word_load of one word at every 10-bit code."""
    return np.array([word_load(word, code) for code in range(CODES)])


@cache
def load_tables(sense="least"):
    """word_load of C0 to C3 at each 8-bit word with its extreme fine bits, and those fine bits."""
    pick = np.argmin if sense == "least" else np.argmax
    tables, fine = [], []
    for word in range(4):
        grouped = fine_table(word).reshape(-1, FINE)
        chosen = pick(grouped, axis=1)
        tables.append(grouped[np.arange(len(grouped)), chosen])
        fine.append(chosen)
    return tuple(tables), tuple(fine)


def word_extremes(start, gains, base, low, high):
    """10-bit word sets of least and most SUM load with VCTRL from low to high.

    gains are volts per 10-bit code. C0 to C3 are searched on their 8-bit
    words, each with the fine bits of its extreme load. In the fourth-order
    mode C4 takes the code of least, or most, load of its own ladders first,
    and the other words keep VCTRL in range with it.
    """
    if len(gains) != len(base) or len(base) not in (WORDS - 1, WORDS):
        raise BenchError("the load search needs the gains and base codes of four or five words")
    found = {}
    for sense, pick in (("least", np.argmin), ("most", np.argmax)):
        offset, extra = start, []
        if len(base) == WORDS:
            code = int(pick(fine_table(WORDS - 1)))
            offset += gains[-1] * (code - base[-1])
            extra = [code]
        tables, fine = load_tables(sense)
        coarse = load_extremes(tables, offset, [FINE * gain for gain in gains[:4]],
                               [value / FINE for value in base[:4]], low, high)
        found[sense] = [FINE * code + int(fine[word][code]) for word, code in enumerate(coarse[sense])] + extra
    return found


# ============================================================================
# Extreme word sets
# ============================================================================

def load_extremes(tables, start, gains, base, low, high):
    """Word sets of least and most load whose VCTRL lies from low to high.

    VCTRL is predicted as start plus the gain of each word times its move from
    base. Every combination of the other words is tried with the best C0 that
    keeps VCTRL in range, so the result is exact for that prediction. Ties go
    to the first word set in code order.
    """
    if len(tables) != 4 or len(gains) != 4 or len(base) != 4:
        raise BenchError("the load search needs tables, gains and base codes of four words")
    if not low < high:
        raise BenchError(f"the VCTRL range {low} V to {high} V is empty")
    tables = [np.asarray(table, dtype=float) for table in tables]
    gains = np.asarray(gains, dtype=float)
    if not np.all(np.isfinite(gains)) or not np.isfinite(start):
        raise BenchError("the word gains or the start point are not numbers")
    found = {}
    for sense, sign in (("least", 1.0), ("most", -1.0)):
        codes, _ = _search([sign * table for table in tables], start, gains, base, low, high)
        found[sense] = codes
    return found


def _search(tables, start, gains, base, low, high):
    """Codes of least total table value with VCTRL in range."""
    first = tables[0]
    best_in_span = _span_minima(first)
    others = np.meshgrid(np.arange(len(tables[2])), np.arange(len(tables[3])), indexing="ij")
    offset = start - sum(gain * code for gain, code in zip(gains, base))
    found, least = None, np.inf

    for c1 in range(len(tables[1])):
        rest = offset + gains[1] * c1 + gains[2] * others[0] + gains[3] * others[1]
        if abs(gains[0]) > 1e-12:
            lower, upper = (low - rest) / gains[0], (high - rest) / gains[0]
            if gains[0] < 0:
                lower, upper = upper, lower
            lowest = np.maximum(np.ceil(lower - 1e-9), 0).astype(int)
            highest = np.minimum(np.floor(upper + 1e-9), len(first) - 1).astype(int)
        else:
            inside = (rest >= low) & (rest <= high)
            lowest = np.where(inside, 0, len(first))
            highest = np.full(rest.shape, len(first) - 1)
        feasible = lowest <= highest
        c0 = best_in_span[np.clip(lowest, 0, len(first) - 1), np.clip(highest, 0, len(first) - 1)]
        total = first[c0] + tables[1][c1] + tables[2][others[0]] + tables[3][others[1]]
        total = np.where(feasible, total, np.inf)
        index = int(np.argmin(total))
        if total.flat[index] < least:
            least = float(total.flat[index])
            found = [int(c0.flat[index]), c1, int(others[0].flat[index]), int(others[1].flat[index])]

    if found is None:
        raise BenchError(f"no word set puts VCTRL between {low:.2f} V and {high:.2f} V")
    return found, least


def _span_minima(values):
    """best[first, last] is the code of least value from first to last, the lower code on a tie."""
    count = len(values)
    best = np.zeros((count, count), dtype=int)
    for first in range(count):
        choice = first
        for last in range(first, count):
            if values[last] < values[choice]:
                choice = last
            best[first, last] = choice
    return best
