# ----------------------------------------------------------------------------
# test_merge_fingers.py  Merged fingers of an extracted netlist
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402
from merge_fingers import MergeError  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "merge_schematic.spice"


def merged(extracted="merge_extracted.spice"):
    return merge_fingers.merge(CASES / extracted, SCHEMATIC, "top")


def devices(text):
    return sorted(line.split(" ", 1)[1] for line in text.splitlines() if line.startswith("XM"))


def test_fingers_become_the_schematic_devices():
    text, summary = merged()
    assert devices(text) == [
        "IN IN VSS VSS sg13_hv_nmos w=4e-06 l=2e-06 ng=2 m=1",
        "OUT bias mid VSS sg13_hv_nmos w=1e-06 l=1e-06 ng=1 m=1",
        "mid IN VSS VSS sg13_hv_nmos w=4e-06 l=2e-06 ng=2 m=2",
    ]
    assert summary["devices"] == 3 and summary["dummies"] == 2


def test_wiring_and_passives_stay_as_extracted():
    text, _ = merged()
    assert "Cw0 IN VSS 1.5e-15" in text and "Cw1 mid VSS 2.5e-15" in text
    assert "X8 bias VSS VSS rppd" in text and "Rfloat0 net_1 0 1e15" in text
    assert not re.search(r"(?m)^X0 |^X9 |pre_layout", text)
    assert text.splitlines()[2] == ".subckt top VDD VSS IN OUT" and text.rstrip().endswith(".ends top")


def test_width_short_of_the_schematic_fails():
    with pytest.raises(MergeError, match="7.00 um drawn against 8.00 um"):
        merged("merge_extracted_narrow.spice")


def test_miswired_gate_fails():
    with pytest.raises(MergeError, match="gate in between mid and out"):
        merged("merge_extracted_miswired.spice")


def test_garbled_line_fails_with_its_number():
    with pytest.raises(MergeError, match=r"merge_extracted_garbled.spice:6: X3"):
        merged("merge_extracted_garbled.spice")


def test_missing_file_fails():
    with pytest.raises(MergeError, match="no such file"):
        merged("merge_extracted_absent.spice")


def test_missing_cell_fails():
    with pytest.raises(MergeError, match="no subcircuit other"):
        merge_fingers.merge(CASES / "merge_extracted.spice", SCHEMATIC, "other")
