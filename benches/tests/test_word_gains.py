# ----------------------------------------------------------------------------
# test_word_gains.py  Word gains from the committed typical response
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import macro  # noqa: E402
from macro import BenchError  # noqa: E402

CASES = macro.ROOT / "tests" / "cases"


class Corner:
    def __init__(self, temp):
        self.temp = temp


def test_gains_and_start_at_a_row_of_the_response(monkeypatch):
    monkeypatch.setattr(macro, "RESPONSE", CASES / "response_known.csv")
    start, gains = macro.word_gains(Corner(-30.0), [512, 512, 512, 512], 32)
    assert start == pytest.approx(2.09865)
    assert gains == pytest.approx([0.00585905 / 4, -0.0113398 / 4, 0.00444374 / 4, -0.00503378 / 4])


def test_start_follows_the_words(monkeypatch):
    monkeypatch.setattr(macro, "RESPONSE", CASES / "response_known.csv")
    start, _ = macro.word_gains(Corner(-30.0), [552, 472, 512, 512], 32)
    assert start == pytest.approx(2.09865 + 10 * 0.00585905 + 10 * 0.0113398)


def test_between_rows_the_gains_interpolate(monkeypatch):
    monkeypatch.setattr(macro, "RESPONSE", CASES / "response_known.csv")
    _, low = macro.word_gains(Corner(-30.0), [512] * 4, 32)
    _, high = macro.word_gains(Corner(-25.0), [512] * 4, 32)
    _, middle = macro.word_gains(Corner(-27.5), [512] * 4, 32)
    assert middle == pytest.approx([(a + b) / 2 for a, b in zip(low, high)])


def test_missing_or_garbled_response_fails(monkeypatch):
    monkeypatch.setattr(macro, "RESPONSE", CASES / "response_absent.csv")
    with pytest.raises(BenchError):
        macro.word_gains(Corner(27.0), [512] * 4, 32)
    monkeypatch.setattr(macro, "RESPONSE", CASES / "response_garbled.csv")
    with pytest.raises(BenchError, match="response_garbled"):
        macro.word_gains(Corner(27.0), [512] * 4, 32)
