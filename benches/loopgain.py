#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loopgain.py  Loop gain of the macro's feedback loops at extreme words
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402
import runtime  # noqa: E402
import sum_load  # noqa: E402
import trim  # noqa: E402
from macro import BenchError  # noqa: E402

LEVELS = {"low": 1.10, "top": 3.07}
RANGE = trim.RANGE

# The load extremes are chosen on VCTRL predicted from the word gains, which
# lands within a few millivolts of the operating point, so they aim this far
# inside the range.
MARGIN = 0.02

# Power-up transient that starts the operating point of far-away words: the
# supplies' ramp, the run and its step ceiling
POWER_UP_RAMP = 1e-6
POWER_UP = 30e-6
POWER_UP_STEP = 250e-9

# Loop pairs of abicheb_core, output node then sense node
PAIRS = {
    "summing":   ("sum_out", "sum_rfb"),
    "buffer":    ("buf_out", "buf_fb"),
    "unit":      ("unit_rtop", "unit_sense"),
    "ptat":      ("ptat_out", "ptat_sense"),
    "curvature": ("curv_out", "curv_sense"),
    "reference": ("ref_dump", "ref_sense"),
}
GROUPS = {"pm_sum": ["summing"], "pm_buf": ["buffer"], "loops": ["unit", "ptat", "curvature", "reference"]}

# Groups whose loops see the ladders' load on SUM or DUMP
LOADED = {"pm_sum", "loops"}

# Open-loop gain of the amplifier inside a loop, from the same AC run
AMPLIFIERS = {
    "summing": "v(sum_out)/(v(xdut.xsummer.sum) - v(ref_dump))",
    "buffer":  "v(buf_out)/(v(buf_fb) - v(sum_out))",
}

# 20 points a decade find the crossing's phase within 0.01 degree of 40
AC = "ac dec 20 1 1g"


# ============================================================================
# Deck
# ============================================================================

def body(x0, codes, supply=None):
    """abicheb_core with every loop closed by a 0 V source that can inject."""
    pins = " ".join(f"{output} {sense}" for output, sense in PAIRS.values())
    lines = [macro.released(codes, "abicheb_core", pins, x0, supply)]
    lines += [f"vloop_{name} {sense} {output} dc 0 ac 0" for name, (output, sense) in PAIRS.items()]
    return "\n".join(lines)


# ============================================================================
# Operating points
# ============================================================================
# The first operating point of a bench is solved from scratch: every npn13G2
# starts at its critical base-emitter voltage, which sends the extracted
# core's direct Newton attempt to NaN, and dynamic gmin stepping then takes
# about 2,500 iterations. Every later analysis starts from .nodeset values of
# a solution, with the word pins and the ladders' switch drives moved to its
# own bits. At typ and fast every npn13G2 is also flagged off, which sets
# only the first guess of its junctions, and the point takes about 15
# iterations; without the flags a step of one word fell to gmin stepping at
# fast (65 s against 6 s). At slow it is the other way round: flagged, a
# point at other words ran in gmin stepping for minutes and once ended in a
# false state, unflagged it took 5 s (design notes 7.5). The flags are set
# at or above this temperature.
FLAG_FROM_C = 0.0


def flag_lines(corner, plot):
    """Control lines that flag every npn13G2 of a solved plot off, at the corners that gain by it."""
    if corner.temp < FLAG_FROM_C:
        return ""
    devices = macro.bipolars(plot)
    if not devices:
        raise BenchError("the solution names no npn13G2 to start off")
    return "\n".join(f"alter @{device}[off] = 1" for device in devices)


def warm(nodes, codes, x0, vdd):
    """.nodeset lines that start an analysis at codes from a solution."""
    if not nodes:
        raise BenchError("no solution to start from")
    return macro.nodesets(macro.at_words(nodes, codes, vdd, x0))


def solved_state(plot, name):
    """(VCTRL, {node: volts}) of an operating point, without the models' inner nodes."""
    nodes = {}
    for key, values in plot.items():
        match = re.fullmatch(r"v\(([^#()]+)\)", key)
        if match:
            if len(values) != 1:
                raise BenchError(f"{name} holds {len(values)} points, not one operating point")
            nodes[match.group(1)] = float(values[0])
    for node in ("vctrl", "sum_out"):
        if node not in nodes:
            raise BenchError(f"{name} saved no {node}")
    return nodes["vctrl"], nodes


def operating_point(corner, name, x0, codes, solution=None):
    """VCTRL and the solution {node: volts} of the released core at codes.

    The analysis starts from solution when one is given.
    """
    # A start from far-away words settled once in a false state with VCTRL
    # near 0.3 V, away from the summing output, and such a point is solved
    # again from scratch.
    for start in ([solution] if solution else []) + [None]:
        # Each iteration of a failing direct attempt reorders the whole
        # matrix, so a cold start goes straight to gmin stepping.
        lines = warm(start, codes, x0, corner.vdd) if start else ".option noopiter"
        control = corner.flags if start else ""
        macro.run(corner, name, body(x0, codes) + "\n" + lines, f"{control}\nop\nwrite {name}.raw")
        plot = macro.read_raw(corner.folder / f"{name}.raw")[0]
        vctrl, nodes = solved_state(plot, name)
        if not start and not hasattr(corner, "flags"):
            corner.flags = flag_lines(corner, plot)
        if not false_state(vctrl, nodes["sum_out"]):
            return vctrl, nodes
    raise BenchError(f"{name}: VCTRL at {vctrl:.3f} V lies away from the summing output at "
                     f"{nodes['sum_out']:.3f} V, a false operating point")


def powered_up(corner, name, x0, codes):
    """Node voltages at the end of a power-up transient at codes, a start for their operating point.

    The summing output settles within about 20 us of the supply ramp at slow;
    VCTRL, still charging its varactor through R_H, need not.
    """
    control = f"tran 10n {POWER_UP} 0 {POWER_UP_STEP} uic\nwrite {name}.raw"
    macro.run(corner, name, body(x0, codes, macro.ramped_supplies(POWER_UP_RAMP)), control, start=False)
    plot = macro.read_raw(corner.folder / f"{name}.raw")[0]
    if plot["time"][-1] < POWER_UP * 0.999:
        raise BenchError(f"{name}: the power-up transient stopped at {plot['time'][-1] * 1e6:.1f} us")
    return macro.solution(plot)


def false_state(vctrl, summing):
    """True when VCTRL lies away from the summing output it follows."""
    return abs(vctrl - summing) > trim.FALSE_STATE_V


def nearest(solved, vctrl):
    """The solution whose VCTRL lies closest to vctrl."""
    return min(solved, key=lambda point: abs(point[0] - vctrl))[1]


# ============================================================================
# Word sets
# ============================================================================

def word_sets(corner, x0, base, loaded):
    """Words for both ends of the range, and for least and most SUM load when loaded.

    Returns {name: (codes, solution to start from)}.
    """
    start, solution = operating_point(corner, "start", x0, base)
    solved = [(start, solution)]
    gains = []
    for word in range(len(base)):
        moved = macro._moved(base, word)
        solved.append(operating_point(corner, f"gain_c{word}", x0, moved, solution))
        gains.append((solved[-1][0] - start) / (moved[word] - base[word]))
    if max(abs(gain) for gain in gains) < 1e-4:
        raise BenchError("no word moves VCTRL by 0.1 mV per code")

    # Level words get one correction with the finest word that has room.
    # C4 keeps its code, because its span is a tenth of the others' and a
    # correction by C4 alone overshot the top of the range on slow.
    sets = {}
    spending = gains[:4] + [0.0] * (len(gains) - 4)
    for level, goal in LEVELS.items():
        codes = macro._spend(list(base), goal - start, spending, reverse=True)
        reached, near = operating_point(corner, f"level_{level}", x0, codes, nearest(solved, goal))
        sets[level] = (macro._spend(codes, goal - reached, spending, reverse=False), near)

    # The words of least and most SUM load lie far from every solved set.
    # Where the flags serve, the nearest set starts their deck. At slow in the
    # fourth-order mode their operating point ran in dynamic gmin stepping for
    # more than ten minutes, from the nearest set as from scratch, so there
    # each starts from the end of a power-up transient.
    if loaded:
        extremes = sum_load.word_extremes(start, gains, base, RANGE[0] + MARGIN, RANGE[1] - MARGIN)
        for name, codes in extremes.items():
            if corner.flags:
                guess = start + sum(gain * (code - old) for gain, code, old in zip(gains, codes, base))
                sets[name] = (codes, nearest(solved, guess))
            else:
                rise = powered_up(corner, f"rise_{name}", x0, codes)
                sets[name] = (codes, operating_point(corner, f"op_{name}", x0, codes, rise)[1])
    return sets


# ============================================================================
# Loop gain
# ============================================================================

def loop_gain(corner, name, x0, codes, loops, solution):
    """Phase margin and low-frequency gain of each loop, one AC run each.

    A loop whose gain stays below 0 dB at every frequency has no crossing and
    no phase margin. It is stable whatever its phase, and its margin is the
    peak gain, reported as a gain margin.
    """
    control = []
    for loop in loops:
        output, sense = PAIRS[loop]
        control += [
            f"alter @vloop_{loop}[acmag] = 1",
            AC,
            f"let gain = db(-v({output})/v({sense}))",
            f"let phase = cph(-v({output})/v({sense}))*180/pi",
            "let low_gain = gain[0]",
            "let peak_gain = vecmax(gain)",
            f"let amplifier = db({AMPLIFIERS.get(loop, f'-v({output})/v({sense})')})",
            "let amplifier_gain = amplifier[0]",
            "let crossing = -1",
            "let phase_at = 0",
            "if peak_gain ge 0",
            "  meas ac crossing when gain=0 fall=1",
            "  meas ac phase_at find phase at=crossing",
            f"  echo {loop}_result $&crossing $&phase_at $&low_gain $&amplifier_gain $&peak_gain",
            "else",
            f"  echo {loop}_result none none $&low_gain $&amplifier_gain $&peak_gain",
            "end",
            f"alter @vloop_{loop}[acmag] = 0",
        ]
    control += ["print op1.v(vctrl)", "print op1.v(sum_out)"]

    # keepopinfo keeps the operating point of the first AC run as plot op1
    deck = "\n".join([body(x0, codes), warm(solution, codes, x0, corner.vdd), ".option keepopinfo"])
    log = macro.run(corner, f"loops_{name}", deck, "\n".join([corner.flags] + control))
    found = {loop: read_result(log, loop, name) for loop in loops}
    vctrl, summing = (re.search(rf"(?m)^op1\.v\({node}\) = (\S+)", log) for node in ("vctrl", "sum_out"))
    if not vctrl or not summing:
        raise BenchError(f"the operating point at the {name} words printed no VCTRL or summing output")
    if false_state(float(vctrl[1]), float(summing[1])):
        raise BenchError(f"the loops at the {name} words were measured in a false operating point, VCTRL at "
                         f"{float(vctrl[1]):.3f} V and the summing output at {float(summing[1]):.3f} V")
    return found, float(vctrl[1])


def read_result(log, name, level):
    """Figures of one loop from its echo line."""
    match = re.search(rf"(?m)^{name}_result (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", log)
    if not match:
        raise BenchError(f"the {name} loop at the {level} words printed no result")
    crossing, phase = match.group(1), match.group(2)
    try:
        low, amplifier, peak = (float(value) for value in match.groups()[2:])
    except ValueError:
        raise BenchError(f"the {name} loop at the {level} words printed '{match.group(0).strip()}'") from None
    figures = {"loop_gain_db": low, "dc_gain_db": amplifier, "peak_gain_db": peak}
    if crossing == "none":
        if peak >= 0:
            raise BenchError(f"the {name} loop at the {level} words reaches {peak:.1f} dB but has no crossing")
        return dict(figures, crossing_hz=None, pm_deg=None)
    crossing, phase = float(crossing), float(phase)
    if crossing <= 0:
        raise BenchError(f"the {name} loop at the {level} words has no measured crossing")
    return dict(figures, crossing_hz=crossing, pm_deg=180 + phase)


def worst_margin(results):
    """(least phase margin, word set, loop) over every word set and loop."""
    margins = [(figures["pm_deg"], name, loop) for name, loops in results.items()
               for loop, figures in loops.items() if figures["pm_deg"] is not None]
    if not margins:
        raise BenchError("no loop of the group crosses 0 dB, so there is no phase margin to judge")
    return min(margins)


# ============================================================================
# Bench
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop gain by injection at the range ends and at extreme SUM loads.")
    parser.add_argument("group", choices=sorted(GROUPS))
    parser.add_argument("--corner", help="a locked corner, when run outside the sign-off tool")
    parser.add_argument("--order", type=int, choices=(3, 4), default=3,
                        help="3 for the cubic mode, 4 for the fourth-order mode with M4 high")
    arguments = parser.parse_args(argv)

    try:
        label = arguments.group + ("4" if arguments.order == 4 else "")
        corner = macro.Corner(arguments.corner, label)
        x0, base = trim.typical_words(arguments.order)
        sets = word_sets(corner, x0, base, arguments.group in LOADED)
        results, levels = {}, {}
        for name, (codes, solution) in sets.items():
            results[name], levels[name] = loop_gain(corner, name, x0, codes, GROUPS[arguments.group], solution)
            if name not in LEVELS and not RANGE[0] <= levels[name] <= RANGE[1]:
                raise BenchError(f"the {name}-load words {codes} put VCTRL at {levels[name]:.3f} V, "
                                 "outside the output range")
        worst, where, loop = worst_margin(results)
    except BenchError as problem:
        print(f"loopgain: {problem}", file=sys.stderr)
        return 1

    for name, (codes, _) in sets.items():
        for word, code in enumerate(codes):
            print(f"{name}_word_c{word} = {code >> 2}")
            print(f"{name}_word_c{word}f = {code & 3}")
        macro.report(f"{name}_sum_load_per_r", sum_load.sum_load(codes), 2)
        macro.report(f"vctrl_{name}_v", levels[name])
        for loop_name, figures in results[name].items():
            if figures["pm_deg"] is None:
                macro.report(f"{loop_name}_{name}_gain_margin_db", -figures["peak_gain_db"], 1)
            else:
                macro.report(f"{loop_name}_{name}_pm_deg", figures["pm_deg"], 1)
                macro.report(f"{loop_name}_{name}_crossing_khz", figures["crossing_hz"] / 1e3, 1)
            macro.report(f"{loop_name}_{name}_loop_gain_db", figures["loop_gain_db"], 1)
    print(f"least margin in the {loop} loop at the {where} words")
    if arguments.group == "loops":
        macro.report("pm_min_deg", worst, 1)
    else:
        macro.report("pm_deg", worst, 1)
        for loops in results.values():
            for figures in loops.values():
                macro.report("dc_gain_db", figures["dc_gain_db"], 1)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    finally:
        runtime.report()
