# ----------------------------------------------------------------------------
# test_sum_load.py  Known answers of the ladder load and its extreme words
# ----------------------------------------------------------------------------

import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import sum_load  # noqa: E402
from macro import BenchError  # noqa: E402

# Word gains at -30 C on slow, volts per code, from the bench's own gain points
SLOW_START = 1.791
SLOW_GAINS = [5.858e-3, -11.35e-3, 4.48e-3, -5.15e-3]
TYPICAL = [128, 204, 164, 52]


# ============================================================================
# Ladder conductance
# ============================================================================

def test_msb_leg_alone_sees_two_2r_in_series():
    legs = [0] * 7 + [1]
    assert sum_load.ladder_conductance(legs, False) == pytest.approx(0.25)


def test_ladder_with_every_leg_on_one_side_carries_nothing():
    assert sum_load.ladder_conductance([0] * 8, False) == pytest.approx(0.0, abs=1e-12)
    assert sum_load.ladder_conductance([1] * 8, True) == pytest.approx(0.0, abs=1e-12)


def test_ladder_conductance_is_the_same_from_either_node():
    for code in (1, 37, 128, 200, 254):
        legs = [(code >> bit) & 1 for bit in range(8)]
        clear = [1 - leg for leg in legs]
        assert sum_load.ladder_conductance(legs, False) == pytest.approx(sum_load.ladder_conductance(clear, True))


def test_word_loads_at_mid_scale():
    assert sum_load.word_load(0, 128) == pytest.approx(0.25)
    for word in (1, 2, 3):
        assert sum_load.word_load(word, 128) == pytest.approx(0.5)
        assert sum_load.word_load(word, 0) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("codes, load", [([128, 128, 0, 128], 1.25), ([83, 59, 181, 85], 6.575),
                                         ([0, 0, 0, 0], 0.0), ([128, 128, 128, 128], 1.75)])
def test_sum_load_known_word_sets(codes, load):
    assert sum_load.sum_load(codes) == pytest.approx(load, abs=1e-3)


@pytest.mark.parametrize("codes", [[128, 128, 128], [128, 128, 128, 256], [-1, 0, 0, 0],
                                   [1.5, 0, 0, 0], [True, 0, 0, 0]])
def test_garbled_words_fail(codes):
    with pytest.raises(BenchError):
        sum_load.sum_load(codes)


def test_garbled_ladder_fails():
    with pytest.raises(BenchError):
        sum_load.ladder_conductance([1] * 7, False)
    with pytest.raises(BenchError):
        sum_load.word_load(4, 0)


# ============================================================================
# Extreme word sets
# ============================================================================

SMALL = [np.array(values, dtype=float) for values in
         ([0.3, 0.1, 0.9, 0.5, 0.2, 0.7], [1.0, 0.4, 0.0, 1.6, 0.8, 1.2],
          [0.5, 1.5, 0.2, 0.9, 1.1, 0.0], [0.6, 0.3, 1.4, 0.0, 1.0, 0.8])]


def brute_force(tables, start, gains, base, low, high):
    found = {}
    for sense, sign in (("least", 1), ("most", -1)):
        best = None
        for codes in itertools.product(*(range(len(table)) for table in tables)):
            vctrl = start + sum(gain * (code - old) for gain, code, old in zip(gains, codes, base))
            if low <= vctrl <= high:
                score = sign * sum(table[code] for table, code in zip(tables, codes))
                if best is None or score < best[0] - 1e-12:
                    best = (score, list(codes))
        found[sense] = best[1]
    return found


@pytest.mark.parametrize("gains", [[0.2, -0.5, 0.3, 0.1], [-0.1, 0.4, 0.4, -0.3], [0.0, 0.2, -0.2, 0.1]])
def test_extremes_match_every_combination(gains):
    base = [2, 3, 1, 4]
    found = sum_load.load_extremes(SMALL, 1.0, gains, base, 0.6, 1.5)
    assert found == brute_force(SMALL, 1.0, gains, base, 0.6, 1.5)


def test_extremes_follow_the_words_in_either_order():
    gains, base = [0.2, -0.5, 0.3, 0.1], [2, 3, 1, 4]
    forward = sum_load.load_extremes(SMALL, 1.0, gains, base, 0.6, 1.5)
    order = [0, 2, 1, 3]
    swapped = sum_load.load_extremes([SMALL[index] for index in order], 1.0, [gains[index] for index in order],
                                     [base[index] for index in order], 0.6, 1.5)
    for sense in ("least", "most"):
        assert [swapped[sense][index] for index in order] == forward[sense]


def test_least_load_at_slow_is_every_word_at_zero():
    found = sum_load.load_extremes(sum_load.load_tables(), SLOW_START, SLOW_GAINS, TYPICAL, 1.12, 3.05)
    assert found["least"] == [0, 0, 0, 0]
    assert sum_load.sum_load(found["most"]) == pytest.approx(7.0, abs=0.01)


def test_extremes_keep_vctrl_in_range():
    gains = [-value for value in SLOW_GAINS]
    found = sum_load.load_extremes(sum_load.load_tables(), SLOW_START, gains, TYPICAL, 1.12, 3.05)
    for codes in found.values():
        vctrl = SLOW_START + sum(gain * (code - old) for gain, code, old in zip(gains, codes, TYPICAL))
        assert 1.12 <= vctrl <= 3.05
    assert found["least"] != [0, 0, 0, 0]
    assert sum_load.sum_load(found["least"]) < sum_load.sum_load(TYPICAL) < sum_load.sum_load(found["most"])


def test_a_single_word_set_in_range_is_both_extremes():
    tables = [np.array([0.0, 1.0])] * 4
    found = sum_load.load_extremes(tables, 0.0, [1.0, 2.0, 4.0, 8.0], [0, 0, 0, 0], 4.5, 5.5)
    assert found == {"least": [1, 0, 1, 0], "most": [1, 0, 1, 0]}


@pytest.mark.parametrize("low, high, gains", [(5.0, 6.0, [0.2, -0.5, 0.3, 0.1]), (1.5, 0.6, [0.2, -0.5, 0.3, 0.1]),
                                              (0.6, 1.5, [np.nan, -0.5, 0.3, 0.1]), (0.6, 1.5, [0.2, -0.5, 0.3])])
def test_extremes_without_a_valid_range_fail(low, high, gains):
    with pytest.raises(BenchError):
        sum_load.load_extremes(SMALL, 1.0, gains, [2, 3, 1, 4], low, high)
