#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loopgain.py  Loop gain of the macro's feedback loops at both range ends
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402
import runtime  # noqa: E402
import trim  # noqa: E402
from macro import BenchError  # noqa: E402

LEVELS = {"low": 1.10, "top": 3.07}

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

# Open-loop gain of the amplifier inside a loop, from the same AC run
AMPLIFIERS = {
    "summing": "v(sum_out)/(v(xdut.xsummer.sum) - v(ref_dump))",
    "buffer":  "v(buf_out)/(v(buf_fb) - v(sum_out))",
}


# ============================================================================
# Deck
# ============================================================================

def body(x0, codes):
    """abicheb_core with every loop closed by a 0 V source that can inject."""
    pins = " ".join(f"{output} {sense}" for output, sense in PAIRS.values())
    lines = [macro.released(codes, "abicheb_core", pins, x0)]
    lines += [f"vloop_{name} {sense} {output} dc 0 ac 0" for name, (output, sense) in PAIRS.items()]
    return "\n".join(lines)


def loop_gain(corner, level, x0, codes, loops):
    """Phase margin and low-frequency gain of each loop, one AC run each.

    A loop whose gain stays below 0 dB at every frequency has no crossing and
    no phase margin. It is stable whatever its phase, and its margin is the
    peak gain, reported as a gain margin.
    """
    control = ["op", "print v(vctrl)"]
    for name in loops:
        output, sense = PAIRS[name]
        control += [
            f"alter @vloop_{name}[acmag] = 1",
            "ac dec 40 1 1g",
            f"let gain = db(-v({output})/v({sense}))",
            f"let phase = cph(-v({output})/v({sense}))*180/pi",
            "let low_gain = gain[0]",
            "let peak_gain = vecmax(gain)",
            f"let amplifier = db({AMPLIFIERS.get(name, f'-v({output})/v({sense})')})",
            "let amplifier_gain = amplifier[0]",
            "let crossing = -1",
            "let phase_at = 0",
            "if peak_gain ge 0",
            "  meas ac crossing when gain=0 fall=1",
            "  meas ac phase_at find phase at=crossing",
            f"  echo {name}_result $&crossing $&phase_at $&low_gain $&amplifier_gain $&peak_gain",
            "else",
            f"  echo {name}_result none none $&low_gain $&amplifier_gain $&peak_gain",
            "end",
            f"alter @vloop_{name}[acmag] = 0",
        ]
    log = macro.run(corner, f"loops_{level}", body(x0, codes), "\n".join(control))
    found = {}
    for name in loops:
        found[name] = read_result(log, name, level)
    vctrl = float(re.search(r"(?m)^v\(vctrl\) = (\S+)", log)[1])
    return found, vctrl


def read_result(log, name, level):
    """Figures of one loop from its echo line."""
    match = re.search(rf"(?m)^{name}_result (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", log)
    if not match:
        raise BenchError(f"the {name} loop at the {level} end printed no result")
    crossing, phase = match.group(1), match.group(2)
    try:
        low, amplifier, peak = (float(value) for value in match.groups()[2:])
    except ValueError:
        raise BenchError(f"the {name} loop at the {level} end printed '{match.group(0).strip()}'") from None
    figures = {"loop_gain_db": low, "dc_gain_db": amplifier, "peak_gain_db": peak}
    if crossing == "none":
        if peak >= 0:
            raise BenchError(f"the {name} loop at the {level} end reaches {peak:.1f} dB but has no crossing")
        return dict(figures, crossing_hz=None, pm_deg=None)
    crossing, phase = float(crossing), float(phase)
    if crossing <= 0:
        raise BenchError(f"the {name} loop at the {level} end has no measured crossing")
    return dict(figures, crossing_hz=crossing, pm_deg=180 + phase)


# ============================================================================
# Bench
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop gain by injection at word sets for both ends of VCTRL.")
    parser.add_argument("group", choices=sorted(GROUPS))
    parser.add_argument("--corner", help="a locked corner, when run outside the sign-off tool")
    arguments = parser.parse_args(argv)

    try:
        corner = macro.Corner(arguments.corner, arguments.group)
        x0, base = trim.typical_words()
        start, gains = macro.word_gains(corner, base, x0)
        results = {}
        for level, goal in LEVELS.items():
            codes = macro.level_words(corner, goal, base, start, gains, x0)
            results[level] = (codes, *loop_gain(corner, level, x0, codes, GROUPS[arguments.group]))
    except BenchError as problem:
        print(f"loopgain: {problem}", file=sys.stderr)
        return 1

    margins = []
    for level, (codes, loops, vctrl) in results.items():
        macro.report(f"vctrl_{level}_v", vctrl)
        for name, figures in loops.items():
            if figures["pm_deg"] is None:
                macro.report(f"{name}_{level}_gain_margin_db", -figures["peak_gain_db"], 1)
            else:
                macro.report(f"{name}_{level}_pm_deg", figures["pm_deg"], 1)
                macro.report(f"{name}_{level}_crossing_khz", figures["crossing_hz"] / 1e3, 1)
                margins.append(figures["pm_deg"])
            macro.report(f"{name}_{level}_loop_gain_db", figures["loop_gain_db"], 1)
    if not margins:
        print("loopgain: no loop of the group crosses 0 dB, so there is no phase margin to judge", file=sys.stderr)
        return 1
    if arguments.group == "loops":
        macro.report("pm_min_deg", min(margins), 1)
    else:
        macro.report("pm_deg", min(margins), 1)
        for level, (_, loops, _) in results.items():
            for figures in loops.values():
                macro.report("dc_gain_db", figures["dc_gain_db"], 1)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    finally:
        runtime.report()
