# ----------------------------------------------------------------------------
# test_refresh.py  Known answers of the refresh bench's measures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import refresh  # noqa: E402
from macro import BenchError  # noqa: E402

VDDD = 1.2
OPENED = 600e-6
SETTLED = 2.0


def burst(offset, step):
    """A plot whose VCTRL lies offset from the buffer when the switch opens, then steps by step."""
    time = np.linspace(0.0, refresh.STOP, 85001)
    hold = np.where((time < 6e-6) | (time >= OPENED), VDDD, 0.0)
    en = np.where((time >= 6e-6) & (time < OPENED + 1e-6), VDDD, 0.0)
    buffer = np.full_like(time, SETTLED)
    vctrl = SETTLED + offset + np.where(time >= OPENED + 1e-6, step, 0.0)
    return {"time": time, "v(vctrl)": vctrl, "v(hold)": hold, "v(en)": en, "v(xdut.vbuf)": buffer}


def test_known_error_and_step():
    figures = refresh.measure(burst(0.2e-3, 0.6e-3), VDDD)
    assert figures["refresh_error_mv"] == pytest.approx(0.2, abs=1e-6)
    assert figures["hold_step_mv"] == pytest.approx(0.6, abs=1e-6)
    assert figures["hold_us"] == pytest.approx((OPENED - refresh.WAKE) * 1e6, abs=0.01)
    assert figures["power_down_us"] == pytest.approx((OPENED + 1e-6 - refresh.WAKE) * 1e6, abs=0.01)
    assert figures["vctrl_held_v"] == pytest.approx(SETTLED + 0.2e-3, abs=1e-9)


def test_either_sign_counts():
    figures = refresh.measure(burst(-0.3e-3, -0.9e-3), VDDD)
    assert figures["refresh_error_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["hold_step_mv"] == pytest.approx(0.9, abs=1e-6)


def test_a_step_after_the_window_is_not_counted():
    plot = burst(0.0, 0.0)
    plot["v(vctrl)"] = plot["v(vctrl)"] + np.where(plot["time"] >= OPENED + 2 * refresh.HOLD_WINDOW, 5e-3, 0.0)
    assert refresh.measure(plot, VDDD)["hold_step_mv"] == pytest.approx(0.0, abs=1e-6)


def test_missing_or_short_runs_fail():
    plot = burst(0.0, 0.0)
    del plot["v(xdut.vbuf)"]
    with pytest.raises(BenchError):
        refresh.measure(plot, VDDD)
    plot = burst(0.0, 0.0)
    plot["v(hold)"] = np.zeros_like(plot["time"])
    with pytest.raises(BenchError):
        refresh.measure(plot, VDDD)
    short = {name: values[:55000] for name, values in burst(0.0, 0.0).items()}
    with pytest.raises(BenchError):
        refresh.measure(short, VDDD)
