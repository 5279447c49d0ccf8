#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# signoff_tables.py  Datasheet tables of two sign-off runs
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import signoff_figures
import signoff_time

DOC = Path(__file__).resolve().parent


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time per bench run and every figure of two sign-off runs.")
    parser.add_argument("before", type=Path, help="build/signoff/abicheb of the earlier run")
    parser.add_argument("after", type=Path, help="build/signoff/abicheb of the later run")
    arguments = parser.parse_args(argv)
    try:
        times = signoff_time.table(signoff_time.runs(arguments.before), signoff_time.runs(arguments.after))
        figures = signoff_figures.table(signoff_figures.read_values(arguments.before / "spec" / "values.csv"),
                                        signoff_figures.read_values(arguments.after / "spec" / "values.csv"))
    except (signoff_time.TimeError, signoff_figures.FigureError) as problem:
        print(f"signoff_tables: {problem}", file=sys.stderr)
        return 1
    (DOC / "signoff_time.rst").write_text(signoff_time.HEADER + "\n" + times)
    (DOC / "signoff_figures.rst").write_text(signoff_figures.HEADER + "\n" + figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
