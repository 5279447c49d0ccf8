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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the target cubic of a curve and the four words.")
    parser.add_argument("curve", help="name of a curve in tests/fixtures or tests/cases, or a CSV path")
    parser.add_argument("--response", default=str(ROOT / "fit" / "response_typ.csv"))
    arguments = parser.parse_args(argv)

    try:
        path = chebfit.curve_path(arguments.curve)
        temperature, _, coefficients, error = chebfit.curve_target(path)
        response = chebfit.read_response(arguments.response)
        target = chebfit.evaluate_cubic(coefficients, response.temperature_c)
        try:
            words, trimmed, residual = chebfit.trim(response, target)
        except chebfit.FitError as problem:
            context = f"{chebfit.shown(path)} with {chebfit.shown(arguments.response)}"
            raise chebfit.FitError(f"{context}: {problem}") from None
    except chebfit.FitError as problem:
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
