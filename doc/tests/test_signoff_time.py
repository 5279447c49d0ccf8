# ----------------------------------------------------------------------------
# test_signoff_time.py  Processor and wall time per bench run
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import signoff_time  # noqa: E402
from signoff_time import TimeError  # noqa: E402


def command_run(root, bench, point, cpu, wall):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"error_mv = 6.83\ncpu_min = {cpu}\nwall_min = {wall}\n")


def deck_run(root, bench, point, seconds):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"ptat_ratio = 1.000\nTotal elapsed time (seconds) = {seconds} \n")


def test_command_and_deck_times(tmp_path):
    command_run(tmp_path, "trim", "typ", "2.71", "3.61")
    deck_run(tmp_path, "startup", "slow", "90.0")
    found = signoff_time.runs(tmp_path)
    assert found[("trim", "typ")] == (2.71, 3.61, "command")
    assert found[("startup", "slow")] == (1.5, 1.5, "deck")


def test_deck_without_elapsed_line_takes_file_times(tmp_path):
    folder = tmp_path / "spec" / "noise" / "typ"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "run.log").write_text("vn_uvrms = 1430\n")
    os.utime(folder / "cells.spice", (1000, 1000))
    os.utime(folder / "run.log", (1120, 1120))
    assert signoff_time.runs(tmp_path)[("noise", "typ")] == (2.0, 2.0, "deck, file times")


def test_totals_by_bench_and_in_all(tmp_path):
    before, after = tmp_path / "before", tmp_path / "after"
    command_run(before, "trim", "typ", "7.0", "11.0")
    command_run(before, "trim", "slow", "9.0", "15.0")
    command_run(after, "trim", "typ", "2.5", "3.0")
    command_run(after, "wake", "typ", "8.0", "9.0")
    text = signoff_time.table(signoff_time.runs(before), signoff_time.runs(after))
    rows = [block.split("\n     - ") for block in text.split("   * - ")[1:]]
    table = {(row[0], row[1].strip()): [cell.strip() for cell in row[2:]] for row in rows}
    assert table[("trim", "typ")] == ["7.00", "2.50", "11.00", "3.00"]
    assert table[("trim", "slow")] == ["9.00", "not run", "15.00", "not run"]
    assert table[("wake", "typ")] == ["not run", "8.00", "not run", "9.00"]
    assert table[("trim", "all")] == ["16.0", "2.5", "26.0", "3.0"]
    assert table[("every bench", "all")] == ["16.0", "10.5", "26.0", "12.0"]


def test_unfinished_command_fails(tmp_path):
    folder = tmp_path / "spec" / "wake" / "slow"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("wake: ngspice failed in wake\n")
    with pytest.raises(TimeError, match="did not finish"):
        signoff_time.runs(tmp_path)


def test_garbled_figure_fails(tmp_path):
    command_run(tmp_path, "trim", "typ", "2.x", "3.61")
    with pytest.raises(TimeError, match="not a number"):
        signoff_time.runs(tmp_path)


def test_missing_folder_and_empty_run_fail(tmp_path):
    with pytest.raises(TimeError, match="no such folder"):
        signoff_time.runs(tmp_path / "absent")
    (tmp_path / "spec" / "trim" / "typ").mkdir(parents=True)
    with pytest.raises(TimeError, match="neither command.log nor run.log"):
        signoff_time.runs(tmp_path)


def test_underscores_are_escaped_for_rst(tmp_path):
    command_run(tmp_path, "pm_sum", "slow_temp_-9", "1.0", "1.5")
    text = signoff_time.table(signoff_time.runs(tmp_path), {})
    assert "   * - pm\\_sum\n     - slow\\_temp\\_-9\n" in text
