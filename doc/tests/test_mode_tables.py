# ----------------------------------------------------------------------------
# test_mode_tables.py  Tables of both modes from run folders
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import mode_tables  # noqa: E402
from mode_tables import TableError  # noqa: E402


def log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


def trim_log(error, continuous, loss):
    return (f"x0_code = 32\nerror_mv = {error}\ncontinuous_error_mv = {continuous}\n"
            f"quantisation_loss_mv = {loss}\ncpu_min = 1.2\n")


def cells(text):
    rows = [block.split("\n     - ") for block in text.split("   * - ")[2:]]
    return [[entry.strip() for entry in row] for row in rows]


# ============================================================================
# Logs
# ============================================================================

def test_figures_of_a_log(tmp_path):
    log(tmp_path / "run", trim_log(12.5, 0.8, 11.7) + "trim: a line about nothing\n")
    figures = mode_tables.read_figures(tmp_path / "run" / "command.log")
    assert figures["error_mv"] == 12.5
    assert figures["quantisation_loss_mv"] == 11.7


def test_missing_log_reads_as_no_run(tmp_path):
    assert mode_tables.read_figures(tmp_path / "none.log") is None


def test_garbled_figure_fails_with_its_line(tmp_path):
    log(tmp_path / "run", "error_mv = 12.x\n")
    with pytest.raises(TableError, match=r"command.log:1: 'error_mv = 12.x' has no number"):
        mode_tables.read_figures(tmp_path / "run" / "command.log")


def test_failed_draw_keeps_its_last_problem(tmp_path):
    log(tmp_path / "spec" / "trim" / "typ_sample_2", trim_log(9.0, 1.0, 8.0))
    log(tmp_path / "spec" / "trim" / "typ_sample_7", "trim: ngspice failed in zero_0: timestep too small\n")
    found = mode_tables.draws(tmp_path, "trim")
    assert found[2][0]["error_mv"] == 9.0
    assert found[7] == (None, "trim: ngspice failed in zero_0: timestep too small")


def test_bench_without_runs_fails(tmp_path):
    with pytest.raises(TableError, match="no runs of trim4"):
        mode_tables.draws(tmp_path, "trim4")


# ============================================================================
# Statistics and tables
# ============================================================================

def test_spread_known_answer():
    count, mean, sigma, largest = mode_tables.spread([10.0, 14.0, None, 18.0])
    assert (count, mean, largest) == (3, 14.0, 18.0)
    assert sigma == pytest.approx(4.0)


def test_summary_counts_failures_and_misses_in_either_order():
    first = {1: ({"error_mv": 31.0, "continuous_error_mv": 20.0, "quantisation_loss_mv": 11.0}, ""),
             2: ({"error_mv": 5.0, "continuous_error_mv": 2.0, "quantisation_loss_mv": 3.0}, ""),
             3: (None, "time-out")}
    second = dict(reversed(list(first.items())))
    for found in (first, second):
        rows = cells(mode_tables.summary_table([("cubic", found)]))
        assert rows == [["cubic", "3", "1", "1", "18.00", "18.38", "31.00", "20.00", "11.00"]]


def test_draw_table_lists_failures_in_place():
    cubic = {1: ({"error_mv": 7.0, "continuous_error_mv": 1.0, "quantisation_loss_mv": 6.0}, "")}
    quartic = {1: (None, "trim: no fit")}
    assert cells(mode_tables.draw_table(cubic, quartic)) == [
        ["1", "7.00", "1.00", "6.00", "failed: trim: no fit", "", ""]]


def test_corner_table_needs_every_run(tmp_path):
    for bench in ("trim", "trim4"):
        for corner in ("typ", "slow", "fast"):
            log(tmp_path / "spec" / bench / corner, trim_log(6.0, 0.5, 5.5))
    log(tmp_path / "spec" / "wake" / "typ", "i_active_ua = 199.0\n")
    with pytest.raises(TableError, match="wake4"):
        mode_tables.corner_table(tmp_path)
    log(tmp_path / "spec" / "wake4" / "typ", "i_active_ua = 226.5\n")
    log(tmp_path / "spec" / "wake4" / "slow", "i_active_ua = 201.0\n")
    rows = cells(mode_tables.corner_table(tmp_path))
    assert rows[0] == ["cubic", "typ", "6.00", "0.50", "5.50", "199.0"]
    assert rows[1] == ["cubic", "slow", "6.00", "0.50", "5.50", "not run"]
    assert rows[3] == ["fourth-order", "typ", "6.00", "0.50", "5.50", "226.5"]
    assert rows[4] == ["fourth-order", "slow", "6.00", "0.50", "5.50", "201.0"]


def test_document_takes_the_quartic_seeds_from_their_own_run(tmp_path):
    signoff, seeds = tmp_path / "signoff", tmp_path / "mc4"
    for bench in ("trim", "trim4"):
        for corner in ("typ", "slow", "fast"):
            log(signoff / "spec" / bench / corner, trim_log(6.0, 0.5, 5.5))
    log(signoff / "spec" / "wake" / "typ", "i_active_ua = 199.0\n")
    log(signoff / "spec" / "wake4" / "typ", "i_active_ua = 226.5\n")
    log(signoff / "spec" / "trim" / "typ_sample_1", trim_log(12.0, 6.0, 6.0))
    with pytest.raises(TableError, match="mc4"):
        mode_tables.document(signoff, seeds, None, 0)
    log(seeds / "spec" / "trim4" / "typ_sample_1", trim_log(4.0, 2.0, 2.0))
    rows = cells(mode_tables.summary_table([("x", mode_tables.draws(seeds, "trim4"))]))
    assert rows == [["x", "1", "0", "0", "4.00", "0.00", "4.00", "2.00", "2.00"]]
    assert "fourth-order, fixed seeds (make mc4)" in mode_tables.document(signoff, seeds, None, 0)
