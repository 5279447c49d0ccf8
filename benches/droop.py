#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# droop.py  Hold droop of VCTRL over 1 ms of power-down
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402
import runtime  # noqa: E402
import trim  # noqa: E402
from macro import BenchError  # noqa: E402

LEVELS = {"low": 1.10, "top": 3.07}
SETTLE = 40e-6
HOLD_AT = SETTLE
DISABLE_AT = SETTLE + 1e-6
POWER_DOWN = 1e-3
STOP = DISABLE_AT + POWER_DOWN

# The varactor's leakage bound at 75 C, the droop row's temperature
LEAKAGE = 100e-12


def body(x0, codes):
    """Settled and released, then held and powered down as the sequencer does."""
    edge = 2e-9
    return "\n".join([
        macro.supplies(),
        macro.word_sources(codes, x0),
        f"ven en_source 0 pwl(0 {{vddd}} {DISABLE_AT} {{vddd}} {DISABLE_AT + edge} 0)",
        "ren en_source en 1k",
        f"vhold hold_source 0 pwl(0 0 {HOLD_AT} 0 {HOLD_AT + edge} {{vddd}})",
        "rhold hold_source hold 1k",
        f"xdut vdda vddd 0 vref en hold {macro.word_pins()} vctrl abicheb",
        "cvaractor vctrl 0 20p",
        f"ileak vctrl 0 {LEAKAGE:g}",
    ])


def droop(corner, level, x0, codes):
    control = ["save v(vctrl)", f"tran 20n {STOP} 0 2u", f"write droop_{level}.raw"]
    macro.run(corner, f"droop_{level}", body(x0, codes), "\n".join(control))
    plot = macro.read_raw(corner.folder / f"droop_{level}.raw")[0]
    time, vctrl = plot["time"], macro.node_voltage(plot, "vctrl")
    if time[-1] < STOP * 0.999:
        raise BenchError(f"the {level} run stopped at {time[-1] * 1e6:.0f} us")
    start = float(np.interp(DISABLE_AT + 1e-6, time, vctrl))
    return float(vctrl[-1]) - start, start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Droop of the held VCTRL at both ends of its range.")
    parser.add_argument("--corner", help="a locked corner, when run outside the sign-off tool")
    arguments = parser.parse_args(argv)

    try:
        corner = macro.Corner(arguments.corner)
        x0, base = trim.typical_words()
        start, gains = macro.word_gains(corner, base, x0)
        changes = {}
        for level, goal in LEVELS.items():
            changes[level] = droop(corner, level, x0, macro.level_words(corner, goal, base, start, gains, x0))
    except BenchError as problem:
        print(f"droop: {problem}", file=sys.stderr)
        return 1

    for level, (change, held) in changes.items():
        macro.report(f"vctrl_{level}_v", held)
        macro.report(f"droop_{level}_mv", 1e3 * change)
    macro.report("droop_mv", 1e3 * max(abs(change) for change, _ in changes.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    finally:
        runtime.report()
