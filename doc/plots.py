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
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise BenchError(f"{path.name}: {data.shape[1]} columns, expected {2 * columns}")
    return data


# ============================================================================
# VCTRL and synthesis error at each corner
# ============================================================================

def vctrl_corners(out):
    figure, (upper, lower) = plot.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=[2, 1])
    fine = np.linspace(-30, 75, 211)
    table_t, table_v = chebfit.read_curve(macro.TABLE)
    upper.plot(fine, chebfit.evaluate_cubic(macro.target(), fine), color="0.6", label="target cubic")
    upper.plot(table_t, table_v, "s", color="0.4", markersize=4, label="Table 1")
    for corner, colour in CORNERS.items():
        sweep = trim.rising(macro.read_raw(run_folder("trim", corner) / "final_0_0.raw")[0])
        temperature = sweep["temp-sweep"]
        vctrl = macro.node_voltage(sweep, "vctrl")
        error = 1e3 * (vctrl - chebfit.evaluate_cubic(macro.target(), temperature))
        upper.plot(temperature, vctrl, "o-", color=colour, markersize=3, label=f"VCTRL, {corner}")
        lower.plot(temperature, error, "o-", color=colour, markersize=3, label=corner)
    upper.set_ylabel("VCTRL (V)")
    upper.set_title(f"trim bench, final sweep at the trimmed words, {SOURCE}", fontsize=9)
    upper.legend(loc="upper left", fontsize=8)
    upper.grid(alpha=0.3)
    for limit in (30, -30):
        lower.axhline(limit, color="0.5", linestyle="--", linewidth=0.8)
    lower.set_ylabel("error (mV)")
    lower.set_xlabel("temperature (C)")
    lower.legend(fontsize=7, ncol=3)
    lower.grid(alpha=0.3)
    save(figure, out)


# ============================================================================
# Wake transient
# ============================================================================

def wake_transient(out):
    sweep = macro.read_raw(run_folder("wake", "typ") / "wake.raw")[0]
    time = 1e6 * sweep["time"]
    figure, (logic, analog) = plot.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=[1, 2])
    for offset, name in enumerate(("wake", "en", "hold", "ready")):
        logic.plot(time, macro.node_voltage(sweep, name) / 1.2 + 1.5 * offset, linewidth=1)
        logic.text(time[-1] + 5, 1.5 * offset + 0.3, name.upper(), fontsize=8)
    logic.set_yticks([])
    logic.set_title(f"wake bench at typ, {SOURCE}", fontsize=9)
    analog.plot(time, macro.node_voltage(sweep, wake.BUFFER), color="tab:orange", linewidth=1,
                label="buffer output")
    analog.plot(time, macro.node_voltage(sweep, "vctrl"), color="tab:blue", linewidth=1.2, label="VCTRL")
    analog.set_ylabel("V")
    analog.set_xlabel("time (us)")
    analog.legend(fontsize=8, loc="lower right")
    analog.grid(alpha=0.3)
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
        axis.loglog(data[:, 0], 1e9 * data[:, 1], color=colour, label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("nV per root Hz")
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
    RUNS = parser.parse_args(argv).runs.resolve()
    try:
        vctrl_corners(ROOT / "doc" / "vctrl_corners.png")
        wake_transient(ROOT / "doc" / "wake_typ.png")
        noise_density(ROOT / "doc" / "noise_typ.png")
    except BenchError as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
