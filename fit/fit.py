#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fit.py  Target polynomial and coefficient words for a curve
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import chebfit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def fitted_response(path, order, bits):
    """The response in codes of the given width with the words of the mode, and whether its C4 gain is nominal."""
    response = chebfit.read_response(path).coded(bits)
    if order == response.order:
        return response, False
    if order == 4:
        return chebfit.with_nominal_t4(response), True
    raise chebfit.FitError(f"{chebfit.shown(path)}: holds five words (M4 = 1), and the cubic mode needs "
                           f"a response measured with M4 = 0")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the target polynomial of a curve and its words.")
    parser.add_argument("curve", help="name of a curve in tests/fixtures or tests/cases, or a CSV path")
    parser.add_argument("--order", type=int, choices=chebfit.ORDERS, default=3,
                        help="3 for the cubic mode, 4 for the fourth-order mode (M4 = 1)")
    parser.add_argument("--bits", type=int, choices=(chebfit.WORD_BITS, chebfit.CODE_BITS), default=chebfit.CODE_BITS,
                        help="10 for codes with their fine bits, 8 for the words alone")
    parser.add_argument("--response", default=str(ROOT / "fit" / "response_typ.csv"))
    arguments = parser.parse_args(argv)

    try:
        path = chebfit.curve_path(arguments.curve)
        temperature, _, coefficients, error = chebfit.curve_target(path, arguments.order)
        response, nominal_t4 = fitted_response(arguments.response, arguments.order, arguments.bits)
        target = chebfit.evaluate_target(coefficients, response.temperature_c)
        try:
            codes, trimmed, residual = chebfit.trim(response, target)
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
    span = chebfit.evaluate_target(coefficients, np.linspace(temperature[0], temperature[-1], 211))
    print(f"target_min_v     = {span.min():.3f}")
    print(f"target_max_v     = {span.max():.3f}")

    # Words
    scale = 2 ** (chebfit.CODE_BITS - arguments.bits)
    words, fine = chebfit.split_code([scale * int(code) for code in codes])
    for index in range(len(words)):
        print(f"word_c{index}          = {words[index]}")
        print(f"fine_c{index}          = {fine[index]}")
    if nominal_t4:
        print(f"c4_gain          = nominal, {chebfit.T4_SPAN_V:.2f} V span")
    print(f"fit_residual_mv  = {1e3 * residual:.2f}")
    print(f"model_error_mv   = {1e3 * trimmed:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
