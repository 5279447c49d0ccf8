# ----------------------------------------------------------------------------
# test_trim_rows.py  Curve choice and judged rows of the trim table
# ----------------------------------------------------------------------------

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

BENCHES = Path(__file__).resolve().parent.parent
ROOT = BENCHES.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(BENCHES))
import macro  # noqa: E402
import trim  # noqa: E402
from macro import BenchError  # noqa: E402

OUTSIDE = SimpleNamespace(signoff=False)
INSIDE = SimpleNamespace(signoff=True)


@pytest.fixture
def table1():
    kept = macro.TABLE
    yield kept
    macro.TABLE = kept


# ============================================================================
# Curve
# ============================================================================

def test_second_curve_becomes_the_target(table1):
    assert trim.select_curve("varactor_low", OUTSIDE)
    assert macro.TABLE == CASES / "varactor_low.csv"
    assert macro.target()[0] == pytest.approx(1.6483, abs=1e-4)
    words = trim.expected_words()
    assert words[0] < 320 and words[1] > 512


def test_table1_and_no_curve_keep_the_target(table1):
    assert not trim.select_curve(None, OUTSIDE)
    assert not trim.select_curve("table1", OUTSIDE)
    assert macro.TABLE == table1


@pytest.mark.parametrize("name, corner, message", [
    ("varactor_low", INSIDE, "outside sign-off"),
    ("curve_out_of_range", OUTSIDE, "curve_out_of_range.csv:5:"),
    ("curve_short_span", OUTSIDE, "must reach both ends"),
    ("curve_cubic_high", OUTSIDE, "fitted cubic reaches"),
    ("curve_garbled", OUTSIDE, "curve_garbled.csv:3:"),
])
def test_refused_curves_leave_the_target(table1, name, corner, message):
    with pytest.raises((BenchError, trim.chebfit.FitError), match=message):
        trim.select_curve(name, corner)
    assert macro.TABLE == table1


def test_curve_off_the_sweep_points_fails(table1, tmp_path):
    curve = tmp_path / "off_grid.csv"
    curve.write_text("-30,1.7\n-10,1.3\n12,1.5\n40,2.7\n60,2.9\n75,2.7\n")
    with pytest.raises(BenchError, match="12 C is not one of them"):
        trim.select_curve(str(curve), OUTSIDE)


def test_constant_out_of_reach_fails_before_any_run(table1):
    macro.TABLE = CASES / "curve_constant_high.csv"
    with pytest.raises(BenchError, match=r"C0 would need code 1\d\d\d\.\d"):
        trim.expected_words()


# ============================================================================
# Rows
# ============================================================================

def names(rows):
    return [row["name"] for row in rows]


def test_rows_follow_the_corner_and_skip_samples_and_other_benches():
    case = CASES / "trim_rows.toml"
    assert names(trim.judged_rows("typ", case)) == [
        "x_offset", "synthesis_error", "synthesis_error_stretch"]
    assert names(trim.judged_rows("slow", case)) == ["x_offset", "synthesis_error", "fit_residual_floor"]


def test_rows_of_the_project_configuration():
    rows = {row["name"]: (row.get("min"), row.get("max")) for row in trim.judged_rows("typ")}
    assert rows == {"synthesis_error": (None, 30), "synthesis_error_stretch": (None, 12.5),
                    "hbt_vce": (None, 1.2), "x_offset": (-0.008, 0.008)}
    assert "synthesis_error_stretch" not in names(trim.judged_rows("slow"))


@pytest.mark.parametrize("case, message", [
    ("trim_rows_garbled.toml", r"trim_rows_garbled.toml: .*line 5"),
    ("trim_rows_missing.toml", "no_such.limits.toml: no such configuration"),
    ("no_such.toml", "no_such.toml: no such configuration"),
])
def test_bad_configurations_fail(case, message):
    with pytest.raises(BenchError, match=message):
        trim.judged_rows("typ", CASES / case)


@pytest.mark.parametrize("value, low, high, expected", [
    (6.86, None, 30, 23.14),
    (0.3, 0.1, None, 0.2),
    (0.005, -0.008, 0.008, 0.003),
    (-0.007, -0.008, 0.008, 0.001),
    (0.010, -0.008, 0.008, -0.002),
    (-0.011, -0.008, 0.008, -0.003),
])
def test_margin_to_the_nearer_limit(value, low, high, expected):
    assert trim.margin(value, low, high) == pytest.approx(expected, abs=1e-12)


def test_margin_without_a_limit_fails():
    with pytest.raises(BenchError):
        trim.margin(1.0)


def test_row_lines_give_value_limit_margin_corner_and_netlist():
    rows = trim.judged_rows("typ", CASES / "trim_rows.toml")
    lines = trim.row_lines(rows, {"x_offset": -0.0049, "error_mv": 7.5}, "typ", "schematic")
    table = {line.split()[0]: line.split() for line in lines[1:]}
    assert table["x_offset"][2:6] == ["-0.0049", "-0.008", "to", "0.008"]
    assert float(table["x_offset"][6]) == pytest.approx(0.0031)
    assert table["synthesis_error"][2:7] == ["7.5", "max", "30", "mV", "22.5"]
    assert table["synthesis_error_stretch"][-3:] == ["typ", "schematic", "stretch"]
    assert float(table["synthesis_error_stretch"][6]) == pytest.approx(5.0)


def test_row_whose_figure_was_not_printed_fails():
    rows = trim.judged_rows("typ", CASES / "trim_rows.toml")
    with pytest.raises(BenchError, match="synthesis_error judges trim.error_mv"):
        trim.row_lines(rows, {"x_offset": 0.001}, "typ", "schematic")
