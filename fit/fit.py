#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fit.py  Target cubic and coefficient words for a curve
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import chebfit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def read_response(path):
    """Response table written by the trim bench: temperature, nominal, four gains."""
    path = Path(path)
    if not path.is_file():
        raise chebfit.FitError(f"{path}: no response table; run 'make responses' first")
    words = None
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("# words"):
            words = [int(word) for word in line.split()[2:]]
        elif line.strip() and not line.startswith("#") and not line.startswith("temperature"):
            rows.append([float(value) for value in line.split(",")])
    if words is None or len(words) != 4 or not rows:
        raise chebfit.FitError(f"{path}: not a response table")
    table = np.array(rows)
    return chebfit.Response(table[:, 0], words, table[:, 1], table[:, 2:6])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the target cubic of a curve and the four words.")
    parser.add_argument("curve", help="name of a curve in tests/fixtures, or a CSV path")
    parser.add_argument("--response", default=str(ROOT / "fit" / "response_typ.csv"))
    arguments = parser.parse_args(argv)

    path = Path(arguments.curve)
    if not path.suffix:
        path = ROOT / "tests" / "fixtures" / f"{arguments.curve}.csv"
    try:
        temperature, vctrl = chebfit.read_curve(path)
        coefficients, error = chebfit.target_cubic(temperature, vctrl)
        response = read_response(arguments.response)
        target = chebfit.evaluate_cubic(coefficients, response.temperature_c)
        words, trimmed, residual = chebfit.trim(response, target)
    except (chebfit.FitError, ValueError) as problem:
        print(f"fit: {problem}", file=sys.stderr)
        return 1

    # Target
    print(f"curve            = {path.name}")
    for index, value in enumerate(coefficients):
        print(f"target_c{index}_v      = {value:.4f}")
    print(f"curve_error_mv   = {1e3 * error:.1f}")
    span = chebfit.evaluate_cubic(coefficients, np.linspace(temperature[0], temperature[-1], 211))
    print(f"target_min_v     = {span.min():.3f}")
    print(f"target_max_v     = {span.max():.3f}")

    # Words
    for index, word in enumerate(words):
        print(f"word_c{index}          = {int(word)}")
    print(f"fit_residual_mv  = {1e3 * residual:.2f}")
    print(f"model_error_mv   = {1e3 * trimmed:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
