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

# Word gains at -30 C on slow, volts per 10-bit code, from the bench's own gain points
SLOW_START = 1.791
SLOW_GAINS = [1.4645e-3, -2.8375e-3, 1.12e-3, -1.2875e-3]
TYPICAL = [512, 816, 656, 208]


# ============================================================================
# Ladder conductance
# ============================================================================

def test_msb_leg_alone_sees_two_2r_in_series():
    legs = [0] * 9 + [1]
    assert sum_load.ladder_conductance(legs, False) == pytest.approx(0.25)


def test_ladder_with_every_leg_on_one_side_carries_nothing():
    assert sum_load.ladder_conductance([0] * 10, False) == pytest.approx(0.0, abs=1e-12)
    assert sum_load.ladder_conductance([1] * 10, True) == pytest.approx(0.0, abs=1e-12)


def test_ladder_conductance_is_the_same_from_either_node():
    for code in (1, 37, 512, 801, 1022):
        legs = [(code >> bit) & 1 for bit in range(10)]
        clear = [1 - leg for leg in legs]
        assert sum_load.ladder_conductance(legs, False) == pytest.approx(sum_load.ladder_conductance(clear, True))


def test_word_loads_at_mid_scale():
    assert sum_load.word_load(0, 512) == pytest.approx(0.25)
    for word in (1, 2, 3, 4):
        assert sum_load.word_load(word, 512) == pytest.approx(0.5)
        assert sum_load.word_load(word, 0) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("codes, load", [([512, 512, 0, 512], 1.25), ([332, 236, 724, 340], 6.575),
                                         ([0, 0, 0, 0], 0.0), ([512, 512, 512, 512], 1.75),
                                         ([512, 512, 512, 512, 0], 1.75), ([512, 512, 512, 512, 512], 2.25)])
def test_sum_load_known_word_sets(codes, load):
    assert sum_load.sum_load(codes) == pytest.approx(load, abs=1e-3)


def test_fine_bits_open_a_path_through_the_ladder():
    assert sum_load.word_load(1, 512) == pytest.approx(0.5)
    assert sum_load.word_load(1, 513) > 1.1


def test_tables_take_the_extreme_fine_bits():
    least, least_fine = sum_load.load_tables("least")
    most, most_fine = sum_load.load_tables("most")
    assert least[1][128] == pytest.approx(min(sum_load.word_load(1, 512 + fine) for fine in range(4)))
    assert most[1][128] == pytest.approx(max(sum_load.word_load(1, 512 + fine) for fine in range(4)))
    assert most_fine[1][128] != least_fine[1][128]


@pytest.mark.parametrize("codes", [[512, 512, 512], [512, 512, 512, 1024], [-1, 0, 0, 0],
                                   [1.5, 0, 0, 0], [True, 0, 0, 0], [0, 0, 0, 0, 0, 0]])
def test_garbled_words_fail(codes):
    with pytest.raises(BenchError):
        sum_load.sum_load(codes)


def test_garbled_ladder_fails():
    with pytest.raises(BenchError):
        sum_load.ladder_conductance([1] * 9, False)
    with pytest.raises(BenchError):
        sum_load.word_load(5, 0)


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
    found = sum_load.word_extremes(SLOW_START, SLOW_GAINS, TYPICAL, 1.12, 3.05)
    assert found["least"] == [0, 0, 0, 0]
    assert sum_load.sum_load(found["most"]) == pytest.approx(8.56, abs=0.01)


def test_fourth_order_extremes_take_c4_at_its_own_extremes():
    found = sum_load.word_extremes(SLOW_START, SLOW_GAINS + [0.3e-3], TYPICAL + [512], 1.12, 3.05)
    assert found["least"][4] == 0
    assert sum_load.word_load(4, found["most"][4]) == pytest.approx(max(sum_load.fine_table(4)))
    assert sum_load.sum_load(found["most"]) > sum_load.sum_load(found["most"][:4])


def test_extremes_keep_vctrl_in_range():
    gains = [-value for value in SLOW_GAINS]
    found = sum_load.word_extremes(SLOW_START, gains, TYPICAL, 1.12, 3.05)
    for codes in found.values():
        vctrl = SLOW_START + sum(gain * (code - old) for gain, code, old in zip(gains, codes, TYPICAL))
        assert 1.12 <= vctrl <= 3.05
    assert found["least"] != [0, 0, 0, 0]
    assert sum_load.sum_load(found["least"]) < sum_load.sum_load(TYPICAL) < sum_load.sum_load(found["most"])


def test_word_extremes_refuse_a_wrong_count():
    with pytest.raises(BenchError):
        sum_load.word_extremes(SLOW_START, SLOW_GAINS[:3], TYPICAL[:3], 1.12, 3.05)


def test_a_single_word_set_in_range_is_both_extremes():
    tables = [np.array([0.0, 1.0])] * 4
    found = sum_load.load_extremes(tables, 0.0, [1.0, 2.0, 4.0, 8.0], [0, 0, 0, 0], 4.5, 5.5)
    assert found == {"least": [1, 0, 1, 0], "most": [1, 0, 1, 0]}


@pytest.mark.parametrize("low, high, gains", [(5.0, 6.0, [0.2, -0.5, 0.3, 0.1]), (1.5, 0.6, [0.2, -0.5, 0.3, 0.1]),
                                              (0.6, 1.5, [np.nan, -0.5, 0.3, 0.1]), (0.6, 1.5, [0.2, -0.5, 0.3])])
def test_extremes_without_a_valid_range_fail(low, high, gains):
    with pytest.raises(BenchError):
        sum_load.load_extremes(SMALL, 1.0, gains, [2, 3, 1, 4], low, high)
