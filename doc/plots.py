#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  Datasheet curves from the sign-off runs
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import macro  # noqa: E402
import trim  # noqa: E402
import wake  # noqa: E402
from macro import BenchError, chebfit  # noqa: E402

RUNS = ROOT / "build" / "plots"
CORNERS = {"typ": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SOURCE = "extracted core"
VDDD_TYPICAL = 1.2
LIMIT_MV = 30
SETTLE_MV = 2
RELEASE_SPAN_MV = 0.5
WAKE_TRACES = {"VSUM": wake.SUMMING, "buffer output": wake.BUFFER, "VCTRL": "vctrl"}
WAKE_COLOURS = {"VSUM": "tab:green", "buffer output": "tab:orange", "VCTRL": "tab:blue"}


def run_folder(bench, corner):
    """A bench's run at a corner, in its own folder under build/plots or in one sign-off run."""
    for folder in (RUNS / bench / "spec" / bench / corner, RUNS / "spec" / bench / corner):
        if folder.is_dir():
            return folder
    raise BenchError(f"no run of {bench} at {corner} under {RUNS}")


def read_columns(path, columns):
    """wrdata output: pairs of (scale, value), one pair for each vector."""
    if not path.is_file():
        raise BenchError(f"{path.name}: the noise run wrote no density")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise BenchError(f"{path.name}: {problem}") from None
    if data.shape[1] != 2 * columns:
        raise BenchError(f"{path.name}: {data.shape[1]} columns, expected {2 * columns}")
    return data


# ============================================================================
# VCTRL and synthesis error at each corner
# ============================================================================

def vctrl_corners(out, corners):
    figure, (upper, lower) = plot.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=[2, 1])
    fine = np.linspace(-30, 75, 211)
    table_t, table_v = chebfit.read_curve(macro.TABLE)
    upper.plot(fine, chebfit.evaluate_cubic(macro.target(), fine), color="0.6", label="target cubic")
    upper.plot(table_t, table_v, "s", color="0.4", markersize=4, label="Table 1")
    largest = 0.0
    for corner in corners:
        colour = CORNERS[corner]
        sweep = trim.rising(macro.read_raw(run_folder("trim", corner) / "final.raw")[0])
        temperature = sweep["temp-sweep"]
        vctrl = macro.node_voltage(sweep, "vctrl")
        error = 1e3 * (vctrl - chebfit.evaluate_cubic(macro.target(), temperature))
        largest = max(largest, float(np.max(np.abs(error))))
        upper.plot(temperature, vctrl, "o-", color=colour, markersize=3, label=f"VCTRL, {corner}")
        lower.plot(temperature, error, "o-", color=colour, markersize=3, label=corner)
    upper.set_ylabel("VCTRL (V)")
    upper.set_title(f"trim bench, final sweep at the trimmed words, {SOURCE}", fontsize=9)
    upper.legend(loc="upper left", fontsize=8)
    upper.grid(alpha=0.3)
    for limit in (LIMIT_MV, -LIMIT_MV):
        lower.axhline(limit, color="0.5", linestyle="--", linewidth=0.8)
        lower.text(fine[-1], limit, f"{limit:+d} mV limit", ha="right", va="bottom" if limit > 0 else "top",
                    fontsize=7, color="0.3")
    span = max(1.3 * LIMIT_MV, 1.1 * largest)
    lower.set_ylim(-span, span)
    lower.set_ylabel("error (mV)")
    lower.set_xlabel("temperature (C)")
    lower.legend(fontsize=7, ncol=3)
    lower.grid(alpha=0.3)
    save(figure, out)


# ============================================================================
# Wake transient
# ============================================================================

def later_burst(sweep):
    """EN rise, release and final values of the later burst, times in seconds."""
    time = sweep["time"]
    level = VDDD_TYPICAL / 2
    en_rise = wake.crossing(time, macro.node_voltage(sweep, "en"), level, True, wake.WAKE_2)
    release = wake.crossing(time, macro.node_voltage(sweep, "hold"), level, False, wake.WAKE_2)
    final_time = wake.BURSTS[1][1]
    finals = {name: float(np.interp(final_time, time, macro.node_voltage(sweep, node)))
              for name, node in WAKE_TRACES.items()}
    return en_rise, release, finals


def wake_transient(out):
    sweep = macro.read_raw(run_folder("wake", "typ") / "wake.raw")[0]
    seconds = sweep["time"]
    time = 1e6 * seconds
    figure, (logic, analog, waking, releasing) = plot.subplots(
        4, 1, figsize=(6, 9.5), height_ratios=[1, 2, 2, 2])
    for offset, name in enumerate(("wake", "en", "hold", "ready")):
        logic.plot(time, macro.node_voltage(sweep, name) / VDDD_TYPICAL + 1.5 * offset, linewidth=1)
        logic.text(time[-1] + 5, 1.5 * offset + 0.3, name.upper(), fontsize=8)
    logic.set_yticks([])
    logic.set_xlim(time[0], time[-1])
    logic.set_title(f"wake bench at typ, {SOURCE}", fontsize=9)
    analog.plot(time, macro.node_voltage(sweep, wake.BUFFER), color="tab:orange", linewidth=1,
                label="buffer output")
    analog.plot(time, macro.node_voltage(sweep, "vctrl"), color="tab:blue", linewidth=1.2, label="VCTRL")
    analog.set_xlim(time[0], time[-1])
    analog.set_ylabel("V")
    analog.set_xlabel("time (us)")
    analog.legend(fontsize=8, loc="lower right")
    analog.grid(alpha=0.3)

    # Later burst against its final values, time from EN
    en_rise, release, finals = later_burst(sweep)
    for axis, start, stop, title in (
            (waking, en_rise - 1e-6, release + 2e-6,
             f"wake-up of the later burst, symmetric log scale, linear within +/-{SETTLE_MV} mV"),
            (releasing, release - 1e-6, release + 30e-6, "release of the later burst")):
        inside = (seconds >= start) & (seconds <= stop)
        for name, node in WAKE_TRACES.items():
            error = 1e3 * (macro.node_voltage(sweep, node)[inside] - finals[name])
            axis.plot(1e6 * (seconds[inside] - en_rise), error, color=WAKE_COLOURS[name], linewidth=1, label=name)
            if axis is releasing and np.max(np.abs(error)) > RELEASE_SPAN_MV:
                releasing.text(0.99, 0.04 + 0.08 * list(WAKE_TRACES).index(name),
                               f"{name} off scale: {np.max(error):+.1f} mV, {np.min(error):+.1f} mV",
                               transform=releasing.transAxes, ha="right", fontsize=7, color=WAKE_COLOURS[name])
        axis.axvline(1e6 * (release - en_rise), color="0.4", linestyle=":", linewidth=1)
        axis.text(1e6 * (release - en_rise), 0.98, " release", transform=axis.get_xaxis_transform(),
                  fontsize=7, va="top", color="0.3")
        axis.set_title(title, fontsize=9)
        axis.set_ylabel("against final (mV)")
        axis.grid(alpha=0.3, which="both")
    waking.set_yscale("symlog", linthresh=SETTLE_MV)
    for band in (SETTLE_MV, -SETTLE_MV):
        waking.axhline(band, color="0.5", linestyle="--", linewidth=0.8)
    waking.legend(fontsize=8, loc="lower right")
    releasing.set_ylim(-RELEASE_SPAN_MV, RELEASE_SPAN_MV)
    releasing.set_xlabel("time after EN (us)")
    save(figure, out)


# ============================================================================
# Noise density
# ============================================================================

def noise_density(out):
    folder = run_folder("noise", "typ")
    figure, axis = plot.subplots(figsize=(6, 3.6))
    for name, label, colour in (("noise_density.txt", "VCTRL", "tab:blue"),
                                ("noise_buffer_density.txt", "buffer output ahead of R_H", "tab:orange")):
        data = read_columns(folder / name, 1)
        axis.loglog(data[:, 0], 1e6 * data[:, 1], color=colour, label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("uV per root Hz")
    axis.set_title(f"noise bench at typ, released, {SOURCE}", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    save(figure, out)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plot.close(figure)
    print(f"wrote {out.relative_to(ROOT)}")


def main(argv=None):
    global RUNS
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from sign-off runs.")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the runs, build/plots by default")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="trim runs to draw, typ,slow,fast by default")
    arguments = parser.parse_args(argv)
    RUNS = arguments.runs.resolve()
    corners = arguments.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error(f"no corner {unknown[0]}; the corners are {', '.join(CORNERS)}")
    try:
        vctrl_corners(ROOT / "doc" / "vctrl_corners.png", corners)
        wake_transient(ROOT / "doc" / "wake_typ.png")
        noise_density(ROOT / "doc" / "noise_typ.png")
    except BenchError as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
