# ----------------------------------------------------------------------------
# test_signoff_figures.py  Sign-off figures of two runs side by side
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import signoff_figures  # noqa: E402
from signoff_figures import FigureError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return signoff_figures.read_values(path)


def cells(text):
    rows = [block.split("\n     - ") for block in text.split("   * - ")[2:]]
    return [[cell.strip() for cell in row] for row in rows]


def test_both_runs_side_by_side(tmp_path):
    before = values(tmp_path / "before.csv", ["synthesis_error,typ,6.83,mV,x", "wake_up,slow,17.3,us,x"])
    after = values(tmp_path / "after.csv", ["synthesis_error,typ,6.79,mV,x", "startup,fast,1.000,,x"])
    assert cells(signoff_figures.table(before, after)) == [
        ["synthesis_error", "typ", "6.83", "6.79", "mV"],
        ["startup", "fast", "not run", "1.000", "-"],
        ["wake_up", "slow", "17.3", "not run", "us"],
    ]


def test_garbled_value_fails_with_its_line(tmp_path):
    with pytest.raises(FigureError, match=r"bad.csv:3: 'x7' is not a number"):
        values(tmp_path / "bad.csv", ["synthesis_error,typ,6.83,mV,x", "wake_up,slow,x7,us,x"])


def test_missing_file_header_and_empty_fail(tmp_path):
    with pytest.raises(FigureError, match="no such file"):
        signoff_figures.read_values(tmp_path / "absent.csv")
    (tmp_path / "header.csv").write_text("a,b,c\n1,2,3\n")
    with pytest.raises(FigureError, match="header"):
        signoff_figures.read_values(tmp_path / "header.csv")
    with pytest.raises(FigureError, match="no figures"):
        values(tmp_path / "empty.csv", [])
