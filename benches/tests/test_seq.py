# ----------------------------------------------------------------------------
# test_seq.py  Known answers of the sequencer bench's counts
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent
CASES = BENCHES.parent / "tests" / "cases"
sys.path.insert(0, str(BENCHES))
import seq  # noqa: E402
from seq import BenchError  # noqa: E402


def log(name):
    return (CASES / name).read_text()


# ============================================================================
# Counts
# ============================================================================

@pytest.mark.parametrize("case, name, count", [
    ("seq_icarus_pass.txt", "failures", 0),
    ("seq_icarus_failures.txt", "failures", 3),
    ("seq_verilator_failures.txt", "failures", 2),
    ("seq_reset_unknowns.txt", "unknown_outputs", 2),
])
def test_known_counts(case, name, count):
    assert seq.final_count(log(case), name) == count


def test_count_of_another_bench_is_not_taken():
    with pytest.raises(BenchError):
        seq.final_count(log("seq_reset_unknowns.txt"), "failures")


@pytest.mark.parametrize("case", [
    "seq_count_garbled.txt",
    "seq_count_missing.txt",
    "seq_count_disagrees.txt",
    "seq_count_twice.txt",
])
def test_garbled_missing_or_inconsistent_count_fails(case):
    with pytest.raises(BenchError):
        seq.final_count(log(case), "failures")


def test_empty_log_fails():
    with pytest.raises(BenchError):
        seq.final_count("", "failures")


# ============================================================================
# Runs
# ============================================================================

def test_failed_run_is_an_error_even_with_a_zero_count(tmp_path):
    command = [sys.executable, "-c", "print('failures = 0'); raise SystemExit(3)"]
    with pytest.raises(BenchError):
        seq.run(command, tmp_path, "run.log")
    assert "failures = 0" in (tmp_path / "run.log").read_text()


def test_missing_simulator_gives_no_count(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert seq.main(["--folder", str(tmp_path / "run")]) == 1
    assert "=" not in capsys.readouterr().out
