#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py  Coefficient trim and synthesis error at one corner
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402
from macro import BenchError, chebfit  # noqa: E402

TEMPERATURES = np.arange(-30.0, 75.1, 5.0)

# The sweep runs downwards, because the operating point converges far more
# easily at 75 C and each colder point then starts from its neighbour.
SWEEP = "dc temp 75 -30 -5"
RANGE = (1.10, 3.07)
MARGIN = 0.1
MIDSCALE = [128, 128, 128, 128]
WORDS_TYPICAL = macro.ROOT / "fit" / "words_typical.txt"

# Full-scale spans of the words at VCTRL, volts, used only to re-centre C0
SPANS = np.array([1.2, 2.88, 1.152, 1.382])


# ============================================================================
# Decks
# ============================================================================

def sweeps(corner, name, word_sets, analysis=SWEEP):
    """One DC run for each word set. Returns the plots and the npn13G2 nodes."""
    control = []
    for index, codes in enumerate(word_sets):
        if index:
            control.append(macro.alter_words(codes, corner.vdd))
        control += [analysis, f"write {name}_{index}.raw"]
    macro.run(corner, name, macro.released(word_sets[0]), "\n".join(control))
    plots = [rising(macro.read_raw(corner.folder / f"{name}_{index}.raw")[0]) for index in range(len(word_sets))]
    return plots, macro.npn_nodes(corner.folder / f"{name}.sp")


def rising(plot):
    """A swept plot in order of rising temperature."""
    if "temp-sweep" not in plot:
        return plot
    order = np.argsort(plot["temp-sweep"])
    return {name: values[order] for name, values in plot.items()}


def vctrl(plot):
    return macro.node_voltage(plot, "vctrl")


def check_range(plot, what):
    low, high = RANGE[0] + MARGIN, RANGE[1] - MARGIN
    values = vctrl(plot)
    if values.min() < low or values.max() > high:
        raise BenchError(f"{what} spans {values.min():.3f} V to {values.max():.3f} V, within {MARGIN} V of the output range")


# ============================================================================
# Trim
# ============================================================================

def stepped_sets(nominal, towards):
    """Each word moved by 48 codes towards its expected value, C0 re-centred to keep the sweep in range."""
    x = chebfit.normalised(TEMPERATURES)
    terms = chebfit.chebyshev_terms(x)
    sets, steps, recentre = [], [], []
    for word in range(4):
        codes = list(nominal)
        step = chebfit.WORD_STEP if towards[word] >= nominal[word] else -chebfit.WORD_STEP
        if not 0 <= codes[word] + step <= chebfit.WORD_MAX:
            step = -step
        codes[word] += step
        shift = 0
        if word:
            moved = step * SPANS[word] / 256 * terms[:, word]
            shift = -int(round((moved.max() + moved.min()) / 2 / (SPANS[0] / 256)))
            codes[0] = int(np.clip(codes[0] + shift, 0, chebfit.WORD_MAX))
            shift = codes[0] - nominal[0]
        sets.append(codes)
        steps.append(step)
        recentre.append(shift)
    return sets, steps, recentre


def typical_words():
    if not WORDS_TYPICAL.is_file():
        raise BenchError(f"{WORDS_TYPICAL.name} is missing; 'make words' writes it at typical")
    for line in WORDS_TYPICAL.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            words = [int(word) for word in line.split()]
            if len(words) == 4:
                return words
    raise BenchError(f"{WORDS_TYPICAL.name} holds no four words")


def trim(corner, towards):
    """Block runs, fit, search, C0 correction. Returns the words and the figures of the fit."""
    nominal = list(MIDSCALE)
    sets, steps, recentre = stepped_sets(nominal, towards)
    plots, nodes = sweeps(corner, "blocks", [nominal] + sets)
    for plot, codes in zip(plots, [nominal] + sets):
        check_range(plot, f"the sweep at words {codes}")

    # Affine response of VCTRL in the words
    base = vctrl(plots[0])
    gain = np.zeros((len(TEMPERATURES), 4))
    gain[:, 0] = (vctrl(plots[1]) - base) / steps[0]
    for word in (1, 2, 3):
        gain[:, word] = (vctrl(plots[word + 1]) - base - recentre[word] * gain[:, 0]) / steps[word]
    response = chebfit.Response(TEMPERATURES, nominal, base, gain)

    # Fit at the table's temperatures
    table_temperatures, _ = chebfit.read_curve(macro.TABLE)
    rows = [int(np.argmin(np.abs(TEMPERATURES - value))) for value in table_temperatures]
    coefficients = macro.target()
    fitted = chebfit.Response(TEMPERATURES[rows], nominal, base[rows], gain[rows])
    words, _, residual = chebfit.trim(fitted, chebfit.evaluate_cubic(coefficients, TEMPERATURES[rows]))

    # C0 correction against the model at 25 C, then the search again
    point, _ = sweeps(corner, "correction", [list(words)], "dc temp 25 25 1")
    chebfit.correct_constant(fitted, words, float(vctrl(point[0])[0]), 25.0)
    words, model_error = chebfit.search_words(fitted, chebfit.evaluate_cubic(coefficients, TEMPERATURES[rows]), words)

    extremes = [macro.junction_extremes(plot, nodes) for plot in plots]
    return [int(word) for word in words], {"fit_residual": residual, "model_error": model_error, "response": response,
                                          "vce": max(vce for vce, _ in extremes), "vbc": max(vbc for _, vbc in extremes),
                                          "nodes": nodes}


def final_sweeps(corner, word_sets):
    plots, nodes = sweeps(corner, "final", word_sets)
    target = chebfit.evaluate_cubic(macro.target(), TEMPERATURES)
    errors = [vctrl(plot) - target for plot in plots]
    extremes = [macro.junction_extremes(plot, nodes) for plot in plots]
    return plots, errors, extremes


# ============================================================================
# Bench
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim the four words at a corner and sweep the synthesis error.")
    parser.add_argument("--corner", help="a locked corner, when run outside the sign-off tool")
    parser.add_argument("--table", action="store_true", help="print VCTRL against the target")
    parser.add_argument("--write-words", help="write the trimmed words to this file")
    parser.add_argument("--write-response", help="write the affine response to this file")
    arguments = parser.parse_args(argv)

    try:
        corner = macro.Corner(arguments.corner)
        writing = bool(arguments.write_words)
        towards = typical_words() if WORDS_TYPICAL.is_file() else [140, 200, 170, 60]
        words, fit = trim(corner, towards)
        sets = [words] if writing else [words, typical_words()]
        plots, errors, extremes = final_sweeps(corner, sets)
    except BenchError as problem:
        print(f"trim: {problem}", file=sys.stderr)
        return 1

    error = float(np.max(np.abs(errors[0])))
    vce = max(fit["vce"], *(vce for vce, _ in extremes))
    vbc = max(fit["vbc"], *(vbc for _, vbc in extremes))
    for index, word in enumerate(words):
        print(f"word_c{index} = {word}")
    macro.report("error_mv", 1e3 * error, 2)
    if not writing:
        macro.report("untrimmed_error_mv", 1e3 * float(np.max(np.abs(errors[1]))), 2)
    macro.report("fit_residual_mv", 1e3 * fit["fit_residual"], 2)
    macro.report("vce_max_v", vce)
    macro.report("vbc_max_v", vbc)

    if arguments.table:
        target = chebfit.evaluate_cubic(macro.target(), TEMPERATURES)
        print(f"\n{'temperature_c':>14} {'vctrl_v':>9} {'target_v':>9} {'error_mv':>9}")
        for temperature, value, goal in zip(TEMPERATURES, vctrl(plots[0]), target):
            print(f"{temperature:14.1f} {value:9.4f} {goal:9.4f} {1e3 * (value - goal):9.2f}")
    if arguments.write_words:
        Path(arguments.write_words).write_text(
            "# words_typical.txt  Coefficient words fitted at typical\n"
            "# Generated by 'make words' (benches/trim.py --corner typ --write-words); do not edit.\n"
            "# C0 C1 C2 C3\n" + " ".join(str(word) for word in words) + "\n")
    if arguments.write_response:
        response = fit["response"]
        lines = ["# response_typ.csv  Affine response of VCTRL at typical",
                 "# Generated by 'make responses' (benches/trim.py --corner typ --write-response); do not edit.",
                 "# words " + " ".join(str(int(word)) for word in response.words),
                 "temperature_c,nominal_v,gain_c0_v,gain_c1_v,gain_c2_v,gain_c3_v"]
        lines += [",".join(f"{value:.6g}" for value in (temperature, nominal, *gains))
                  for temperature, nominal, gains in zip(response.temperature_c, response.nominal, response.gain)]
        Path(arguments.write_response).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
