# ----------------------------------------------------------------------------
# test_plots.py  Known answers of the datasheet plots' readers
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402
import wake  # noqa: E402
from macro import BenchError  # noqa: E402


def burst(en_rise=542.5e-6, release=556.5e-6):
    """Later burst with EN and HOLD edges at known times and settling traces."""
    time = np.arange(0, 600e-6, 0.1e-6)
    en = np.where((time > en_rise) | (time < 440e-6), 1.2, 0.0)
    hold = np.where((time > release) & (time < 589e-6), 0.0, 1.2)
    hold[time < 20e-6] = 0.0
    settle = np.exp(-np.clip(time - en_rise, 0, None) / 1e-6)
    return {
        "time": time,
        "v(en)": en,
        "v(hold)": hold,
        f"v({wake.SUMMING})": 2.0 + 0.5 * settle,
        f"v({wake.BUFFER})": 2.1 - 0.3 * settle,
        "v(vctrl)": np.full_like(time, 1.5),
    }


def test_later_burst_known_edges_and_finals():
    en_rise, release, finals = plots.later_burst(burst())
    assert en_rise == pytest.approx(542.5e-6, abs=0.1e-6)
    assert release == pytest.approx(556.5e-6, abs=0.1e-6)
    assert finals["VSUM"] == pytest.approx(2.0, abs=1e-9)
    assert finals["buffer output"] == pytest.approx(2.1, abs=1e-9)
    assert finals["VCTRL"] == pytest.approx(1.5)


def test_later_burst_follows_the_edges():
    early, late = plots.later_burst(burst(545e-6, 550e-6)), plots.later_burst(burst(541e-6, 560e-6))
    assert early[1] - early[0] == pytest.approx(5e-6, abs=0.2e-6)
    assert late[1] - late[0] == pytest.approx(19e-6, abs=0.2e-6)


def test_later_burst_without_release_fails():
    sweep = burst()
    sweep["v(hold)"] = np.full_like(sweep["time"], 1.2)
    with pytest.raises(BenchError):
        plots.later_burst(sweep)


def test_later_burst_missing_waveform_fails():
    sweep = burst()
    del sweep[f"v({wake.SUMMING})"]
    with pytest.raises(BenchError):
        plots.later_burst(sweep)


def test_noise_density_read_and_refused():
    data = plots.read_columns(CASES / "noise_density.txt", 1)
    assert data[:, 0] == pytest.approx([10, 100, 1000])
    assert data[0, 1] == pytest.approx(2e-4)
    for case in ("noise_density_garbled.txt", "noise_density_missing.txt"):
        with pytest.raises(BenchError):
            plots.read_columns(CASES / case, 1)
    with pytest.raises(BenchError):
        plots.read_columns(CASES / "noise_density.txt", 2)


def test_missing_run_fails(tmp_path):
    plots.RUNS = tmp_path
    with pytest.raises(BenchError):
        plots.run_folder("wake", "typ")
    assert plots.main(["--runs", str(tmp_path), "--corners", "typ"]) == 1
