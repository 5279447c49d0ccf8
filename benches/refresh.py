#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# refresh.py  Refresh and hold of the quiet mode
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402
import runtime  # noqa: E402
import trim  # noqa: E402
import wake  # noqa: E402
from macro import BenchError  # noqa: E402

# Timeline, seconds. One burst after reset in the quiet mode: the buffer
# charges the hold capacitor through R_H for FIRST_CYCLES and REFRESH_CYCLES,
# then the sequencer opens the switch with the buffer still driving and
# powers the macro down one cycle later.
WAKE = 5e-6
STOP = 625e-6
MAX_STEP = 250e-9
BEFORE = 10e-9
HOLD_WINDOW = 10e-6


# ============================================================================
# Deck
# ============================================================================

def body(x0, codes):
    """Macro and its sequencer in the quiet mode over one burst after reset."""
    return "\n".join([
        macro.ramped_supplies(wake.RAMP),
        macro.word_sources(codes, x0),
        wake.host(wake.pwl_steps(WAKE), wake.pwl_steps(wake.RESET_END), quiet=True),
        "* Macro and varactor",
        f"xdut vdda vddd 0 vref en hold {macro.word_pins()} vctrl abicheb",
        "cvaractor vctrl 0 20p",
    ])


def transient(corner, x0, codes):
    wake.link_sequencer(corner)
    saved = ["v(vctrl)", "v(hold)", "v(en)", "v(ready)", f"v({wake.BUFFER})"]
    control = [f"save {' '.join(saved)}", f"tran 10n {STOP} 0 {MAX_STEP} uic", "write refresh.raw"]
    macro.run(corner, "refresh", body(x0, codes), "\n".join(control), start=False)
    return macro.read_raw(corner.folder / "refresh.raw")[0]


# ============================================================================
# Measures
# ============================================================================

def measure(plot, vddd):
    """Refresh error and hold step at the instant the switch opens.

    The buffer output ahead of R_H is the value that VCTRL settles to, so the
    refresh error is VCTRL's distance from it just before the switch opens.
    The hold step is VCTRL's largest departure from that instant's value
    over the window after it, which takes in the power-down one cycle later.
    """
    time = plot["time"]
    vctrl = macro.node_voltage(plot, "vctrl")
    buffer = macro.node_voltage(plot, wake.BUFFER)
    if time[-1] < STOP * 0.999:
        raise BenchError(f"the transient stopped at {time[-1] * 1e6:.1f} us")

    opened = wake.crossing(time, macro.node_voltage(plot, "hold"), vddd / 2, True, WAKE + 1e-6)
    powered_down = wake.crossing(time, macro.node_voltage(plot, "en"), vddd / 2, False, opened)
    if opened + HOLD_WINDOW > time[-1]:
        raise BenchError(f"the switch opened at {opened * 1e6:.1f} us, too late for the hold window")
    held = float(np.interp(opened - BEFORE, time, vctrl))
    settled = float(np.interp(opened - BEFORE, time, buffer))
    return {
        "hold_us": (opened - WAKE) * 1e6,
        "power_down_us": (powered_down - WAKE) * 1e6,
        "refresh_error_mv": 1e3 * abs(held - settled),
        "hold_step_mv": 1e3 * wake.excursion(time, vctrl, opened, HOLD_WINDOW),
        "vctrl_held_v": held,
    }


# ============================================================================
# Bench
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="One burst of the quiet mode: refresh, then hold.")
    parser.add_argument("--corner", help="a locked corner, when run outside the sign-off tool")
    arguments = parser.parse_args(argv)

    try:
        corner = macro.Corner(arguments.corner, "refresh")
        x0, codes = trim.typical_words(3)
        figures = measure(transient(corner, x0, codes), corner.vddd)
    except BenchError as problem:
        print(f"refresh: {problem}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        macro.report(name, value, 3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    finally:
        runtime.report()
