#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# seq.py  Sequencer bench in Verilator and Icarus, and its reset test
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runtime  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = ["tb/abicheb_seq_tb.sv", "rtl/abicheb_seq.sv", "rtl/abicheb_model.sv"]
RESET_BENCH = ["tb/abicheb_seq_reset_tb.sv", "rtl/abicheb_seq.sv"]
PARAMETERS = "tests/cases/seq_model_params.txt"
SEED = 1

FAILURE_LINE = re.compile(r"^cycle \d+: ", re.M)


class BenchError(Exception):
    """A build, a run or a log that gives no count."""


# ============================================================================
# Logs
# ============================================================================

def final_count(text, name):
    """The count that a bench prints last as NAME = N, checked against its failure lines."""
    lines = re.findall(rf"^{re.escape(name)} =(.*)$", text, re.M)
    if not lines:
        raise BenchError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name} = N' lines")
    value = lines[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"'{name} = {value}' is not a count")

    # Each failure is printed on its own line, so the two must agree.
    count = int(value)
    printed = len(FAILURE_LINE.findall(text))
    if printed != count:
        raise BenchError(f"{name} is {count} but {printed} failures are printed")
    return count


# ============================================================================
# Runs
# ============================================================================

def run(command, folder, log):
    """Run one build or simulation in the run folder; its output goes to LOG."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as problem:
        raise BenchError(f"{command[0]}: {problem}") from problem
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (see {log})\n{tail}")
    return result.stdout


def sources(names):
    return [str(ROOT / name) for name in names]


def icarus(folder, top, names, plusargs, log):
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + sources(names), folder, f"{log}_build.log")
    return run(["vvp", "-n", str(image)] + plusargs, folder, f"{log}.log")


# Unique X values from a fixed seed, so that no register starts at a
# convenient zero.
def verilator(folder, top, names, plusargs, log):
    build = folder / "verilator"
    run(["verilator", "--binary", "--timing", "--x-initial", "unique", "--x-assign", "unique",
         "--top-module", top, "--Mdir", str(build), "-o", top] + sources(names),
        folder, f"{log}_build.log")
    return run([str(build / top), f"+verilator+seed+{SEED}", "+verilator+rand+reset+2"] + plusargs,
               folder, f"{log}.log")


def show_failures(name, text, most=20):
    """The first failure lines of a log, on stderr, for the run's log."""
    lines = [line for line in text.splitlines() if FAILURE_LINE.match(line)]
    for line in lines[:most]:
        print(f"{name}: {line}", file=sys.stderr)
    if len(lines) > most:
        print(f"{name}: {len(lines) - most} more", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sequencer bench in both simulators and the reset test.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "seq")),
                        help="run folder")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    plusargs = [f"+abicheb_params={ROOT / PARAMETERS}"]

    try:
        verilator_log = verilator(folder, "abicheb_seq_tb", BENCH, plusargs, "verilator")
        verilator_failures = final_count(verilator_log, "failures")
        icarus_log = icarus(folder, "abicheb_seq_tb", BENCH, plusargs, "icarus")
        icarus_failures = final_count(icarus_log, "failures")
        reset_log = icarus(folder, "abicheb_seq_reset_tb", RESET_BENCH, [], "reset")
        reset_unknown_outputs = final_count(reset_log, "unknown_outputs")
    except BenchError as problem:
        print(f"seq: {problem}", file=sys.stderr)
        return 1

    for name, log in (("verilator", verilator_log), ("icarus", icarus_log), ("reset", reset_log)):
        show_failures(name, log)
    print(f"verilator_failures = {verilator_failures}")
    print(f"icarus_failures = {icarus_failures}")
    print(f"reset_unknown_outputs = {reset_unknown_outputs}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    finally:
        runtime.report()
