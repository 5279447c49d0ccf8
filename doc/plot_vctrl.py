#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_vctrl.py  VCTRL against the target cubic at typical
# ----------------------------------------------------------------------------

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
from macro import chebfit  # noqa: E402

RUN = ROOT / "build" / "runs" / "trim_typ" / "final_0_0.raw"
OUT = ROOT / "doc" / "vctrl_typ.png"


def main():
    sweep = trim.rising(macro.read_raw(RUN)[0])
    temperature = sweep["temp-sweep"]
    vctrl = macro.node_voltage(sweep, "vctrl")
    fine = np.linspace(-30, 75, 211)
    target = chebfit.evaluate_cubic(macro.target(), fine)
    table_t, table_v = chebfit.read_curve(macro.TABLE)
    error = 1e3 * (vctrl - chebfit.evaluate_cubic(macro.target(), temperature))

    figure, (upper, lower) = plot.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=[2, 1])
    upper.plot(fine, target, color="0.6", label="target cubic")
    upper.plot(table_t, table_v, "s", color="0.4", markersize=4, label="Table 1")
    upper.plot(temperature, vctrl, "o-", color="tab:blue", markersize=3, label="VCTRL, schematic, typ")
    upper.set_ylabel("VCTRL (V)")
    upper.legend(loc="upper left", fontsize=8)
    upper.grid(alpha=0.3)
    lower.plot(temperature, error, "o-", color="tab:red", markersize=3)
    lower.axhline(30, color="0.5", linestyle="--", linewidth=0.8)
    lower.axhline(-30, color="0.5", linestyle="--", linewidth=0.8)
    lower.set_ylabel("error (mV)")
    lower.set_xlabel("temperature (C)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT, dpi=100)
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
