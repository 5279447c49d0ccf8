#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wake.py  Whole macro with its sequencer over two bursts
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

SEQUENCER = macro.ROOT / "build" / "rtl" / "abicheb_seq.vvp"

# Timeline, seconds. The first burst after reset holds ready for 400 cycles
# while the buffer charges the hold capacitor through R_H.
RAMP = 1e-6
RESET_END = 2e-6
CLOCK_START = 1.5e-6
WAKE_1 = (5e-6, 440e-6)
WAKE_2 = 540e-6
RESET_RELEASED = 590e-6
BURSTS = ((WAKE_1[0], WAKE_1[1] - 0.1e-6), (WAKE_2, RESET_RELEASED - 0.1e-6))
STOP = 605e-6
MAX_STEP = 250e-9
SETTLE_BAND = 2e-3
STEP_WINDOW = 2e-6
IDLE_WINDOW = (515e-6, 535e-6)
ACTIVE_WINDOW = (582e-6, 588e-6)

# Nodes inside the macro: the buffer output ahead of the hold switch and R_H,
# and the summing amplifier's output
BUFFER = "xdut.vbuf"
SUMMING = "xdut.vsum"


# ============================================================================
# Deck
# ============================================================================

def pwl_steps(*edges):
    """PWL of a VDDD-level line from 0 that toggles at each edge time with 5 ns edges."""
    points, level = ["0 0"], 0
    for time in edges:
        points += [f"{time} {'{vddd}' if level else 0}", f"{time + 5e-9} {0 if level else '{vddd}'}"]
        level = 1 - level
    return f"pwl({' '.join(points)})"


def host(wake, reset, quiet=False):
    """The host's clock, reset, wake and quiet lines, and the sequencer in d_cosim."""
    return "\n".join([
        "* Host clock, reset and wake through their source resistance. The first",
        "* clock edge comes after the supply ramp, because a step that ngspice",
        "* rejected at an edge inside the ramp sent the Icarus co-simulation back",
        "* in time, and still inside the reset, which only an edge applies.",
        f"vclk clk_source 0 pulse(0 {{vddd}} {CLOCK_START} 5n 5n 0.495u 1u)",
        "rclk clk_source clk 200",
        f"vrst rst_source 0 {reset}",
        "rrst rst_source rst_n 200",
        f"vwake wake_source 0 {wake}",
        "rwake wake_source wake 200",

        f"* Sequencer in the {'quiet' if quiet else 'continuous'} mode",
        f"vquiet quiet 0 {'{vddd}' if quiet else 0}",
        "ainputs [clk rst_n wake quiet] [clk_d rst_n_d wake_d quiet_d] logic_in",
        ".model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2}",
        "asequencer [clk_d rst_n_d wake_d quiet_d] [en_d hold_d ready_d] sequencer",
        '.model sequencer d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]',
        "alow [en_d ready_d] [en_o ready_o] logic_low",
        ".model logic_low dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=1n t_fall=1n",
        "ahigh [hold_d] [hold_o] logic_high",
        ".model logic_high dac_bridge out_low=0 out_high={vddd} out_undef={vddd} t_rise=1n t_fall=1n",
        "ren_out en_o en 2k",
        "rhold_out hold_o hold 2k",
        "rready_out ready_o ready 2k",
        "cready ready 0 20f",
    ])


def body(x0, codes):
    """Macro, sequencer in d_cosim, and the host's clock, reset and wake."""
    return "\n".join([
        macro.ramped_supplies(RAMP),
        macro.word_sources(codes, x0),
        host(pwl_steps(WAKE_1[0], WAKE_1[1], WAKE_2), pwl_steps(RESET_END, RESET_RELEASED)),
        "* Macro and varactor",
        f"xdut vdda vddd 0 vref en hold {macro.word_pins()} vctrl abicheb",
        "cvaractor vctrl 0 20p",
    ])


def link_sequencer(corner):
    """The sequencer's model in the run folder, because ngspice lowers the case of a path in sim_args."""
    if not SEQUENCER.is_file():
        raise BenchError(f"{SEQUENCER.relative_to(macro.ROOT)} is missing; 'make rtl' builds it")
    link = corner.folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(SEQUENCER)


def transient(corner, x0, codes, nodes):
    link_sequencer(corner)
    saved = ["v(vctrl)", "v(wake)", "v(hold)", "v(en)", "v(ready)", f"v({BUFFER})", f"v({SUMMING})", "i(vdda)"]
    saved += sorted({f"v({node})" for triple in nodes for node in triple if node != "0"})
    # The clock's edges set the step through most of the run, so a step
    # ceiling of 250 ns instead of 50 ns drops a fifth of the points and
    # leaves every figure as it was.
    control = [f"save {' '.join(saved)}", f"tran 10n {STOP} 0 {MAX_STEP} uic", "write wake.raw"]
    macro.run(corner, "wake", body(x0, codes), "\n".join(control), start=False)
    return macro.read_raw(corner.folder / "wake.raw")[0]


# ============================================================================
# Measures
# ============================================================================

def crossing(time, values, level, rising, after):
    """First time after 'after' that values cross level in the given sense."""
    above = values > level
    for index in range(1, len(time)):
        if time[index] > after and above[index] != above[index - 1] and above[index] == rising:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after * 1e6:.1f} us")


def settled_at(time, values, final_time, band, start):
    """Last time before final_time that values lay outside final +/- band."""
    final = float(np.interp(final_time, time, values))
    window = (time >= start) & (time <= final_time)
    outside = np.nonzero(window & (np.abs(values - final) > band))[0]
    return start if len(outside) == 0 else float(time[outside[-1] + 1])


def average(time, values, window):
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 2:
        raise BenchError(f"no points between {window[0] * 1e6:.0f} and {window[1] * 1e6:.0f} us")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def excursion(time, values, start, length, final=None):
    """Largest departure from the value just before start, within length or towards final."""
    before = float(np.interp(start - 10e-9, time, values))
    inside = (time >= start) & (time <= start + length)
    if inside.sum() < 2:
        raise BenchError(f"no points in the {length * 1e6:.1f} us after {start * 1e6:.1f} us")
    largest = float(np.max(np.abs(values[inside] - before)))
    return largest if final is None else max(largest, abs(final - before))


def measure(plot, vddd, corner_temperature, order=3):
    time = plot["time"]
    vctrl = macro.node_voltage(plot, "vctrl")
    hold = macro.node_voltage(plot, "hold")
    ready = macro.node_voltage(plot, "ready")
    buffer = macro.node_voltage(plot, BUFFER)
    summing = macro.node_voltage(plot, SUMMING)
    level = vddd / 2
    if time[-1] < STOP * 0.999:
        raise BenchError(f"the transient stopped at {time[-1] * 1e6:.1f} us")

    # Wake-up on the first burst after reset and on a later one, on the buffer output
    wake_us = []
    for start, final in BURSTS:
        release = crossing(time, hold, level, False, start)
        settle = settled_at(time, buffer, final, SETTLE_BAND, start)
        wake_us.append((max(release, settle) - start) * 1e6)

    # First burst: VCTRL behind R_H must have settled when ready rises
    first_ready = crossing(time, ready, level, True, WAKE_1[0])
    first_final = float(np.interp(BURSTS[0][1], time, vctrl))
    first_ready_error = abs(float(np.interp(first_ready, time, vctrl)) - first_final)

    # Release step on the later burst. R_H turns a step into a 40 us
    # exponential, so the excursion also counts the buffer's settled value.
    release = crossing(time, hold, level, False, WAKE_2)
    buffer_final = float(np.interp(BURSTS[1][1], time, buffer))
    release_step = excursion(time, vctrl, release, STEP_WINDOW, buffer_final)
    summing_final = float(np.interp(BURSTS[1][1], time, summing))
    summing_at_release = float(np.interp(release, time, summing))
    reset_step = excursion(time, vctrl, RESET_RELEASED, STOP - RESET_RELEASED - 1e-6)

    # Settled VCTRL against the fitted cubic
    settled = float(np.interp(BURSTS[1][1], time, vctrl))
    goal = float(macro.target_at([corner_temperature], order)[0])

    supply = -plot["i(vdda)"]
    return {
        "wake_us": max(wake_us),
        "wake_first_us": wake_us[0],
        "wake_later_us": wake_us[1],
        "first_ready_us": (first_ready - WAKE_1[0]) * 1e6,
        "first_ready_vctrl_mv": 1e3 * first_ready_error,
        "release_step_mv": 1e3 * release_step,
        "vsum_release_mv": 1e3 * abs(summing_at_release - summing_final),
        "reset_step_mv": 1e3 * reset_step,
        "vctrl_error_mv": 1e3 * abs(settled - goal),
        "i_active_ua": 1e6 * average(time, supply, ACTIVE_WINDOW),
        "i_pd_na": 1e9 * average(time, supply, IDLE_WINDOW),
    }


# ============================================================================
# Bench
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim, then run the macro and its sequencer over two bursts.")
    parser.add_argument("--corner", help="a locked corner, when run outside the sign-off tool")
    parser.add_argument("--order", type=int, choices=(3, 4), default=3,
                        help="3 for the cubic mode, 4 for the fourth-order mode with M4 high")
    arguments = parser.parse_args(argv)

    try:
        corner = macro.Corner(arguments.corner, "wake4" if arguments.order == 4 else None)
        x0, words, fit = trim.trim(corner, trim.typical_words(arguments.order)[1], final_sweeps=1)
        nodes = fit["nodes"]
        plot = transient(corner, x0, words, nodes)
        figures = measure(plot, corner.vddd, corner.temp, arguments.order)
        vce, _ = macro.junction_extremes(plot, nodes)
    except BenchError as problem:
        print(f"wake: {problem}", file=sys.stderr)
        return 1

    print(f"x0_code = {x0}")
    for index, word in enumerate(words):
        print(f"word_c{index} = {word >> 2}")
        print(f"word_c{index}f = {word & 3}")
    for name, value in figures.items():
        macro.report(name, value, 3)
    macro.report("vce_max_v", vce)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    finally:
        runtime.report()
