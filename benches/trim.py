#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py  Coefficient trim and synthesis error at one corner
# ----------------------------------------------------------------------------

import argparse
import copy
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402
import runtime  # noqa: E402
from macro import BenchError, chebfit  # noqa: E402

TEMPERATURES = np.arange(-30.0, 75.1, 5.0)

# The sweep runs downwards, because the operating point converges far more
# easily at 75 C and each colder point then starts from its neighbour.
SWEEP = "dc temp 75 -30 -5"
REVERSED = "dc temp -30 75 5"
RANGE = (1.10, 3.07)
MARGIN = 0.1
MIDSCALE = 512
WORDS_TYPICAL = {3: macro.ROOT / "fit" / "words_typical.txt", 4: macro.ROOT / "fit" / "words_typical4.txt"}
RESPONSE_TYPICAL = {3: macro.ROOT / "fit" / "response_typ.csv", 4: macro.ROOT / "fit" / "response_typ4.csv"}
CONFIG = macro.ROOT / "signoff" / "abicheb.toml"

# Sensor zero. x is 5.63 (T/Tz - 1) for a PTAT scale set by its zero Tz, and
# each X0 code moves the zero of x by 1/64 in x.
KELVIN = 273.15
CENTRE_K = chebfit.T_CENTRE_C + KELVIN
LEVER = CENTRE_K / chebfit.T_HALF_SPAN_K
X0_WEIGHT = 1 / 64
X0_TOLERANCE = 0.008
X0_PASSES = 3

# One mismatch sample of the extracted core found no operating point at 75 C
# after the words moved from mid-scale within the default 100 and 50 Newton
# iterations, and converged with 400. A deck that fails runs once more with
# them, because they make every sweep about 2.5 times slower.
ITERATIONS = ".option itl1=400 itl2=400"

# Largest distance of VCTRL from VSUM in a DC solution, volts
FALSE_STATE_V = 0.05

# Final sweeps of the trim, each after the model has followed the last one
FINAL_SWEEPS = 3

# Full-scale spans of the words at VCTRL, volts, used only to re-centre C0
SPANS = np.array([1.2, 2.88, 1.152, 1.382, 0.3])


# ============================================================================
# Decks
# ============================================================================

def sweeps(corner, name, word_sets, x0, analysis=SWEEP):
    """One DC run for each word set, each in a deck of its own. Returns the plots and the npn13G2 nodes.

    Each deck starts from the bench's last solution at the analysis's first
    temperature, with the nodesets moved to its own words (macro.run). The
    bench's first deck has none, so it solves mid-scale words first at that
    temperature, because the extracted core found no operating point from
    scratch at the trimmed words.

    A start moved far from its solution can settle in a false state with
    VCTRL away from VSUM, as one mismatch sample of the fourth-order mode did
    at 75 C, where 2.2 uA left VCTRL through R_H. Such a deck runs again from
    the last solution at its own words, with the words altered before the
    sweep, then once more swept upwards from -30 C, and fails the bench if
    the state stays false.
    """
    plots = []
    for index, codes in enumerate(word_sets):
        deck = name if len(word_sets) == 1 else f"{name}_{index}"
        control = []
        body = macro.released(codes, x0=x0)
        if not corner.start and list(codes) != midscale(len(codes) - 1):
            control += [warm_start(analysis), macro.alter_words(codes, corner.vdd, x0)]
            body = macro.released(midscale(len(codes) - 1), x0=x0)
        control += [analysis, f"write {deck}.raw"]
        previous, solved = corner.start, getattr(corner, "solved", None)
        corner.start = macro.at_words(corner.start, codes, corner.vdd, x0)
        try:
            macro.run(corner, deck, body, "\n".join(control))
        except BenchError:
            macro.run(corner, deck, body + "\n" + ITERATIONS, "\n".join(control))
        plot = macro.read_raw(corner.folder / f"{deck}.raw")[0]
        if false_state(plot) is not None and solved is not None:
            corner.start = previous
            control = [warm_start(analysis), macro.alter_words(codes, corner.vdd, x0), analysis, f"write {deck}.raw"]
            macro.run(corner, deck, macro.released(solved[0], x0=solved[1]), "\n".join(control))
            plot = macro.read_raw(corner.folder / f"{deck}.raw")[0]
        if false_state(plot) is not None and analysis == SWEEP:
            corner.start = macro.at_words(previous, codes, corner.vdd, x0)
            macro.run(corner, deck, body, "\n".join([REVERSED, f"write {deck}.raw"]))
            plot = macro.read_raw(corner.folder / f"{deck}.raw")[0]
        where = false_state(plot)
        if where is not None:
            raise BenchError(f"{deck}: VCTRL lies {1e3 * where[1]:.0f} mV from VSUM at {where[0]:g} C, "
                             "a false operating point of the buffer")
        # The next deck starts at the sweep's first temperature, whichever way this one ran
        macro.remember(corner, plot, int(np.argmax(plot["temp-sweep"])) if "temp-sweep" in plot else 0)
        corner.solved = (list(codes), x0)
        plots.append(rising(plot))
    return plots, macro.npn_nodes(corner.folder / f"{deck}.sp")


def false_state(plot, limit=FALSE_STATE_V):
    """(temperature, distance) of the first point whose VCTRL lies more than limit from VSUM, or None.

    In DC the buffer follows VSUM within its offset of a few millivolts and
    no current flows through R_H, so VCTRL equals the buffer output.
    """
    distance = np.abs(vctrl(plot) - macro.node_voltage(plot, "xdut.vsum"))
    beyond = np.flatnonzero(distance > limit)
    if not len(beyond):
        return None
    temperature = plot.get("temp-sweep", np.full(len(distance), np.nan))
    return float(temperature[beyond[0]]), float(distance[beyond[0]])


def warm_start(analysis):
    """A one-point sweep at the first temperature of a DC temperature sweep."""
    words = analysis.split()
    if len(words) != 5 or words[:2] != ["dc", "temp"]:
        raise BenchError(f"'{analysis}' is not a DC temperature sweep")
    return f"dc temp {words[2]} {words[2]} 1"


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

def midscale(order=3):
    """Mid-scale 10-bit codes of the words of a mode."""
    return [MIDSCALE] * (order + 1)


def stepped_sets(nominal, towards):
    """Each word moved by 48 codes of its 8-bit word towards its expected value, C0 re-centred to keep the sweep in range."""
    x = chebfit.normalised(TEMPERATURES)
    terms = chebfit.chebyshev_terms(x, len(nominal) - 1)
    scale = macro.WORD_MAX + 1
    sets, steps, recentre = [], [], []
    for word in range(len(nominal)):
        codes = list(nominal)
        step = macro.WORD_STEP if towards[word] >= nominal[word] else -macro.WORD_STEP
        if not 0 <= codes[word] + step <= macro.WORD_MAX:
            step = -step
        codes[word] += step
        shift = 0
        if word:
            moved = step * SPANS[word] / scale * terms[:, word]
            shift = -int(round((moved.max() + moved.min()) / 2 / (SPANS[0] / scale)))
            codes[0] = int(np.clip(codes[0] + shift, 0, macro.WORD_MAX))
            shift = codes[0] - nominal[0]
        sets.append(codes)
        steps.append(step)
        recentre.append(shift)
    return sets, steps, recentre


def typical_words(order=3):
    """X0 and the words fitted once at typical in one mode."""
    path = WORDS_TYPICAL[order]
    try:
        x0, words = chebfit.read_words(path, "missing; 'make words' writes it at typical", macro.WORD_BITS)
    except chebfit.FitError as problem:
        raise BenchError(str(problem)) from None
    if len(words) != order + 1:
        raise BenchError(f"{chebfit.shown(path)} holds {len(words)} words, and order {order} needs {order + 1}")
    return x0, words


# ============================================================================
# Sensor zero
# ============================================================================

def zero_crossing(temperature, values):
    """Temperature of the one sign change of values, linear between points."""
    temperature = np.asarray(temperature, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(temperature) != len(values) or len(values) < 2 or not np.all(np.isfinite(values)):
        raise BenchError("the T1 term has no usable points")
    changes = np.nonzero(np.signbit(values[:-1]) != np.signbit(values[1:]))[0]
    if len(changes) != 1:
        raise BenchError(f"the T1 term changes sign {len(changes)} times over the sweep, not once")
    index = int(changes[0])
    fraction = values[index] / (values[index] - values[index + 1])
    return float(temperature[index] + fraction * (temperature[index + 1] - temperature[index]))


def x_offset(zero_c):
    """x at the centre temperature when the zero of x lies at zero_c."""
    return LEVER * (CENTRE_K / (zero_c + KELVIN) - 1)


def next_x0(code, offset):
    """The X0 code that moves the zero of x back by offset."""
    return int(np.clip(code + round(offset / X0_WEIGHT), 0, macro.X0_MAX))


def trim(corner, towards, final_sweeps=FINAL_SWEEPS):
    """X0, block runs, fit, search and final sweeps. Returns X0, the words and the figures of the trim.

    Four words in towards run the cubic mode, five the fourth-order mode.
    Each final sweep at the searched words moves the model onto what it
    measured at every temperature, and where the search on that model finds
    other words, another final sweep runs, up to final_sweeps. The sweep with
    the smallest error is kept. Benches that only need trimmed words and no
    synthesis error run one.
    """
    nominal = midscale(len(towards) - 1)
    sets, steps, recentre = stepped_sets(nominal, towards)
    every_plot = []

    # Sensor zero: the T1 term alone from C1 stepped, then X0 and a confirming pair.
    # C0's current comes from VREF, not from the sensor, so its gain is taken
    # once, at mid-scale X0, and the later passes run only the T1 pair.
    code, passes = macro.X0_MID, []
    for attempt in range(X0_PASSES):
        word_sets = [nominal, sets[0], sets[1]] if not attempt else [nominal, sets[1]]
        plots, nodes = sweeps(corner, f"zero_{attempt}", word_sets, code)
        for plot, codes in zip(plots, word_sets):
            check_range(plot, f"the sweep at X0 {code} and words {codes}")
        every_plot += plots
        if not attempt:
            gain_c0 = (vctrl(plots[1]) - vctrl(plots[0])) / steps[0]
        term = vctrl(plots[-1]) - vctrl(plots[0]) - recentre[1] * gain_c0
        offset = x_offset(zero_crossing(TEMPERATURES, term))
        passes.append((code, offset, (plots[0], plots[-1])))
        if abs(offset) <= X0_TOLERANCE and attempt:
            break
        moved = next_x0(code, offset)
        if moved == code:
            break
        if attempt and abs(offset) > abs(passes[-2][1]):
            break
        code = moved
    # A DAC step wider than twice the tolerance can leave both neighbouring
    # codes outside it, so the trim keeps the code with the smaller offset.
    code, offset, (base_plot, c1_plot) = min(passes, key=lambda entry: abs(entry[1]))

    # Remaining block runs at that X0
    plots, nodes = sweeps(corner, "blocks", sets[2:], code)
    for plot, codes in zip(plots, sets[2:]):
        check_range(plot, f"the sweep at X0 {code} and words {codes}")
    every_plot += plots
    stepped = [None, c1_plot] + plots

    # Affine response of VCTRL in the words
    base = vctrl(base_plot)
    gain = np.zeros((len(TEMPERATURES), len(nominal)))
    gain[:, 0] = gain_c0
    for word in range(1, len(nominal)):
        gain[:, word] = (vctrl(stepped[word]) - base - recentre[word] * gain[:, 0]) / steps[word]
    response = chebfit.Response(TEMPERATURES, nominal, base, gain, macro.WORD_BITS)

    # Fit and search at every temperature of the final sweep
    target = macro.target_at(TEMPERATURES, len(nominal) - 1)
    words, predicted, continuous = fit_words(response, target)
    residual = continuous

    # Final sweeps, the model moved onto each before the search runs again.
    # Each entry keeps the continuous residual and the prediction of the
    # model that chose its words.
    followed = copy.deepcopy(response)
    finals, stopped = [], None
    for index in range(final_sweeps):
        plot = final_sweep(corner, f"final_{index}", code, words)
        every_plot.append(plot)
        finals.append({"words": list(words), "plot": plot, "error": error_of(plot, target),
                       "predicted": predicted, "continuous": continuous, "name": f"final_{index}"})
        if index + 1 == final_sweeps:
            break
        if index:
            before = finals[-2]
            followed.gain = secant_update(followed.gain, np.subtract(words, before["words"]),
                                          vctrl(plot) - vctrl(before["plot"]))
        try:
            moved, predicted, continuous = chebfit.follow_sweep(followed, words, TEMPERATURES, vctrl(plot), target)
        except chebfit.FitError as problem:
            stopped = str(problem)
            break
        if list(moved) == list(words):
            break
        words = moved
    kept = min(finals, key=lambda entry: entry["error"])
    shutil.copy(corner.folder / f"{kept['name']}.raw", corner.folder / "final.raw")

    extremes = [macro.junction_extremes(plot, nodes) for plot in every_plot]
    return code, [int(word) for word in kept["words"]], {
        "fit_residual": residual, "continuous": kept["continuous"], "predicted": kept["predicted"],
        "error": kept["error"], "final": kept["plot"], "response": response, "final_sweeps": len(finals),
        "follow_stopped": stopped,
        "x_offset": offset, "x0_passes": len(passes), "first_offset": passes[0][1],
        "vce": max(vce for vce, _ in extremes), "vbc": max(vbc for _, vbc in extremes), "nodes": nodes}


def secant_update(gain, step, change):
    """Word gains corrected so that they reproduce a measured change between two final sweeps.

    Broyden's rank-one update: the gains change only along the step of the
    words, by what the measured change of VCTRL at each temperature missed.
    In mismatch samples of the fourth-order mode the affine gains of the
    block runs missed the moves of the final sweeps by up to a third, and the
    model that only followed each sweep took three sweeps to settle.
    """
    gain = np.asarray(gain, dtype=float)
    step = np.asarray(step, dtype=float)
    change = np.asarray(change, dtype=float)
    if gain.shape != (len(change), len(step)) or not np.all(np.isfinite(change)):
        raise BenchError("a secant update needs a finite change at every temperature and a step of every word")
    size = float(step @ step)
    if size == 0:
        return gain
    return gain + np.outer(change - gain @ step, step) / size


def error_of(plot, target):
    """Largest distance of a sweep from the target, volts."""
    return float(np.max(np.abs(vctrl(plot) - target)))


def final_sweep(corner, name, x0, words):
    """One final sweep from -30 C to 75 C at trimmed words."""
    return sweeps(corner, name, [list(words)], x0)[0][0]


def fit_words(response, target):
    """Exchange fit and integer search, with a fit that fails as a bench error."""
    try:
        return chebfit.trim(response, target)
    except chebfit.FitError as problem:
        raise BenchError(f"the fit at this corner: {problem}") from None


def untrimmed_sweeps(corner, word_sets):
    """Sweeps of other words against the cubic target, each word set a pair (X0, words)."""
    target = macro.target_at(TEMPERATURES)
    plots, errors, extremes = [], [], []
    for index, (x0, codes) in enumerate(word_sets):
        found, nodes = sweeps(corner, f"untrimmed_{index}", [codes], x0)
        plots.append(found[0])
        errors.append(vctrl(found[0]) - target)
        extremes.append(macro.junction_extremes(found[0], nodes))
    return plots, errors, extremes


# ============================================================================
# Curve
# ============================================================================

def select_curve(name, corner):
    """Make a curve other than table1 the target, outside sign-off only. Returns whether it did."""
    if name is None:
        return False
    if corner.signoff:
        raise BenchError("--curve is for runs outside sign-off, where the trim keeps table1")
    path = chebfit.curve_path(name)
    temperature, _, _, _ = chebfit.curve_target(path)
    off_grid = [value for value in temperature if not np.any(np.isclose(TEMPERATURES, value))]
    if off_grid:
        raise BenchError(f"{chebfit.shown(path)}: the trim fits at the sweep's 5 K points, "
                         f"and {off_grid[0]:g} C is not one of them")
    if path.resolve() == macro.TABLE.resolve():
        return False
    macro.TABLE = path
    return True


def expected_words(order=3):
    """Words that the committed typical response gives for the target, which the block runs step towards."""
    path = RESPONSE_TYPICAL[order]
    if order == 4 and not path.is_file():
        path = RESPONSE_TYPICAL[3]
    response = chebfit.read_response(path).coded(macro.WORD_BITS)
    if response.order < order:
        response = chebfit.with_nominal_t4(response)
    target = macro.target_at(response.temperature_c, order)
    try:
        words, _, _ = chebfit.trim(response, target)
    except chebfit.FitError as problem:
        raise BenchError(f"{chebfit.shown(macro.TABLE)} with {chebfit.shown(path)}: {problem}") from None
    return [int(word) for word in words]


# ============================================================================
# Rows
# ============================================================================

def judged_rows(corner_name, config=CONFIG, order=3):
    """Rows of the configuration with a limit on a trim figure of one mode, at one corner and without samples."""
    rows = []
    for spec in _specs(Path(config)):
        bench, _, _ = str(spec.get("figure", "")).partition(".")
        if bench != ("trim4" if order == 4 else "trim") or not ("min" in spec or "max" in spec) or spec.get("samples") or spec.get("at"):
            continue
        if corner_name in spec.get("corners", [corner_name]):
            rows.append(spec)
    if not rows:
        raise BenchError(f"{chebfit.shown(config)} has no row with a limit on a trim figure at {corner_name}")
    return rows


def _specs(path, included=False):
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"{chebfit.shown(path)}: no such configuration") from None
    except tomllib.TOMLDecodeError as problem:
        raise BenchError(f"{chebfit.shown(path)}: {problem}") from None
    specs = table.get("spec", [])
    if not isinstance(specs, list) or not all(isinstance(spec, dict) for spec in specs):
        raise BenchError(f"{chebfit.shown(path)}: 'spec' is not a list of rows")
    if "include" in table:
        if included:
            raise BenchError(f"{chebfit.shown(path)}: an included file includes another")
        specs = specs + _specs(macro.ROOT / table["include"], included=True)
    return specs


def margin(value, low=None, high=None):
    """Distance from the nearer limit, positive inside."""
    sides = ([value - low] if low is not None else []) + ([high - value] if high is not None else [])
    if not sides:
        raise BenchError("a row without a limit has no margin")
    return min(sides)


def row_lines(rows, figures, corner_name, netlist):
    """One line for each row: figure, limit, margin, corner and netlist."""
    lines = [f"{'row':<32} {'figure':<16} {'value':>9} {'limit':>16} {'unit':<4} {'margin':>9}  corner  netlist"]
    for spec in rows:
        figure = spec["figure"].partition(".")[2]
        if figure not in figures:
            raise BenchError(f"row {spec['name']} judges {spec['figure']}, which the trim did not print")
        value, low, high = figures[figure], spec.get("min"), spec.get("max")
        if low is not None and high is not None:
            limit = f"{low:g} to {high:g}"
        else:
            limit = f"max {high:g}" if high is not None else f"min {low:g}"
        stretch = "  stretch" if spec.get("stretch") else ""
        lines.append(f"{spec['name']:<32} {spec['figure']:<16} {value:9.4g} {limit:>16} {spec.get('unit', ''):<4} "
                     f"{margin(value, low, high):9.4g}  {corner_name:<6}  {netlist}{stretch}")
    return lines


# ============================================================================
# Bench
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim the words at a corner and sweep the synthesis error.")
    parser.add_argument("--corner", help="a locked corner, when run outside the sign-off tool")
    parser.add_argument("--order", type=int, choices=(3, 4), default=3,
                        help="3 for the cubic mode, 4 for the fourth-order mode with M4 high")
    parser.add_argument("--table", action="store_true", help="print VCTRL against the target and the judged rows")
    parser.add_argument("--curve", help="curve to trim against outside sign-off: a name in tests/fixtures or "
                                        "tests/cases, or a CSV path (table1 when left out)")
    parser.add_argument("--write-words", help="write the trimmed words to this file")
    parser.add_argument("--write-response", help="write the affine response to this file")
    parser.add_argument("--vref", type=float, help="host reference in volts, when run outside the sign-off tool")
    arguments = parser.parse_args(argv)
    order = arguments.order

    try:
        label = "trim4" if order == 4 else None
        if arguments.vref is not None:
            if arguments.corner is None or not 1.1 <= arguments.vref <= 1.3:
                raise BenchError("--vref needs --corner and a value near 1.2 V")
            macro.VREF = arguments.vref
            label = f"{label or 'trim'}_vref_{arguments.vref:.3f}"
        corner = macro.Corner(arguments.corner, label)
        own_curve = select_curve(arguments.curve, corner)
        if own_curve and arguments.write_words:
            raise BenchError("--write-words writes the typical words of table1, so it takes no other curve")
        writing = bool(arguments.write_words or arguments.write_response)
        if own_curve:
            towards = expected_words(order)
        elif WORDS_TYPICAL[order].is_file():
            towards = typical_words(order)[1]
        else:
            towards = midscale(order)
        code, words, fit = trim(corner, towards)

        # The untrimmed error is a row of the cubic mode at the corners. A
        # mismatch sample judges no row of it, so its sweep is left out.
        untrimmed = order == 3 and not (writing or own_curve or corner.seed)
        _, errors, extremes = untrimmed_sweeps(corner, [typical_words(order)]) if untrimmed else (None, [], [])
    except (BenchError, chebfit.FitError) as problem:
        print(f"trim: {problem}", file=sys.stderr)
        return 1

    figures = {}

    def report(name, value, digits=3):
        figures[name] = value
        macro.report(name, value, digits)

    vce = max([fit["vce"]] + [vce for vce, _ in extremes])
    vbc = max([fit["vbc"]] + [vbc for _, vbc in extremes])
    print(f"order = {order}")
    print(f"vref_v = {macro.VREF:.4f}")
    print(f"x0_code = {code}")
    for index, word in enumerate(words):
        print(f"word_c{index} = {word >> 2}")
        print(f"word_c{index}f = {word & 3}")
    report("x_offset", fit["x_offset"], 4)
    report("x_offset_first", fit["first_offset"], 4)
    report("error_mv", 1e3 * fit["error"], 2)
    if untrimmed:
        report("untrimmed_error_mv", 1e3 * float(np.max(np.abs(errors[0]))), 2)
    report("fit_residual_mv", 1e3 * fit["fit_residual"], 2)

    # Loss of the integer words: the lattice's part on the model that follows
    # the final sweep, and what the sweep then measured beyond the model
    lattice, model_part = chebfit.loss_parts(fit["continuous"], fit["predicted"], fit["error"])
    report("continuous_error_mv", 1e3 * fit["continuous"], 2)
    report("lattice_loss_mv", lattice, 2)
    report("model_loss_mv", model_part, 2)
    report("quantisation_loss_mv", lattice + model_part, 2)
    print(f"final_sweeps = {fit['final_sweeps']}")
    if fit["follow_stopped"]:
        print(f"The search on the last final sweep found no words in range, so the trim kept its best sweep: "
              f"{fit['follow_stopped']}")
    report("vce_max_v", vce)
    report("vbc_max_v", vbc)
    if own_curve:
        print("The untrimmed error is not given, because the committed typical words are fitted to table1.")

    if arguments.table:
        netlist = "as signoff supplies it" if corner.signoff else "schematic"
        target = macro.target_at(TEMPERATURES, order)
        kind = "quartic" if order == 4 else "cubic"
        print(f"\nTarget {kind} of {chebfit.shown(macro.TABLE)} at {corner.name}, {netlist} netlists")
        print(f"{'temperature_c':>14} {'vctrl_v':>9} {'target_v':>9} {'error_mv':>9}")
        for temperature, value, goal in zip(TEMPERATURES, vctrl(fit["final"]), target):
            print(f"{temperature:14.1f} {value:9.4f} {goal:9.4f} {1e3 * (value - goal):9.2f}")
        try:
            lines = row_lines(judged_rows(corner.name, order=order), figures, corner.name, netlist)
        except BenchError as problem:
            print(f"trim: {problem}", file=sys.stderr)
            return 1
        print("\n" + "\n".join(lines))
    if arguments.write_words:
        name = Path(arguments.write_words).name
        chebfit.write_words(arguments.write_words, code, words, [
            f"{name}  Coefficient words fitted at typical, {'fourth-order' if order == 4 else 'cubic'} mode",
            f"Generated by 'make words ORDER={order}' (benches/trim.py --corner typ --order {order} "
            "--write-words); do not edit."])
    if arguments.write_response:
        name = Path(arguments.write_response).name
        chebfit.write_response(arguments.write_response, fit["response"], code, [
            f"{name}  Affine response of VCTRL at typical, {'fourth-order' if order == 4 else 'cubic'} mode",
            f"Generated by 'make responses ORDER={order}' (benches/trim.py --corner typ --order {order} "
            "--write-response); do not edit."])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    finally:
        runtime.report()
