# ----------------------------------------------------------------------------
# test_noise_shares.py  Known answers of the noise shares
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent
ROOT = BENCHES.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(BENCHES))
import noise_shares  # noqa: E402
import trim  # noqa: E402


def test_known_listing_splits_by_block():
    total, sources = noise_shares.read_listing(CASES / "noise_listing.txt")
    found = noise_shares.shares(total, sources)
    assert total == pytest.approx(5e-6)
    assert found["vref_host"] == pytest.approx(3e-6)
    assert found["sensor"] == pytest.approx(4e-6)
    assert found["summer"] == 0.0 and found["buffer"] == 0.0


def test_flat_extracted_core_counts_as_core():
    total, sources = noise_shares.read_listing(CASES / "noise_listing_extracted.txt")
    found = noise_shares.shares(total, sources)
    assert found["core"] == pytest.approx(12e-6)
    assert found["vref_host"] == pytest.approx(5e-6)
    assert "sensor" not in found and "cells" not in found


def test_shares_independent_of_listing_order():
    total, sources = noise_shares.read_listing(CASES / "noise_listing.txt")
    assert noise_shares.shares(total, sources[::-1]) == noise_shares.shares(total, sources)


@pytest.mark.parametrize("case", ["noise_listing_garbled.txt", "noise_listing_short.txt", "missing.txt"])
def test_bad_listing_fails(case):
    with pytest.raises(noise_shares.SharesError):
        noise_shares.shares(*noise_shares.read_listing(CASES / case))


def test_command_prints_each_block(capsys):
    assert noise_shares.main([str(CASES / "noise_listing.txt")]) == 0
    printed = capsys.readouterr().out
    assert "vn_share_sensor_uvrms = 4.00" in printed and "vn_share_vref_host_uvrms = 3.00" in printed
    assert noise_shares.main([str(CASES / "noise_listing_garbled.txt")]) == 1


def test_noise_deck_runs_at_the_typical_codes():
    deck = (BENCHES / "noise.sp").read_text()
    found = {name: int(value) for name, value in re.findall(r"\b(x0|c[0-4]|m4) = (\d+)", deck)}
    x0, words = trim.typical_words()
    assert found == {"x0": x0, "c0": words[0], "c1": words[1], "c2": words[2], "c3": words[3], "c4": 512, "m4": 0}
