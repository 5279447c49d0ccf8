# ----------------------------------------------------------------------------
# test_x0_steps.py  Known answers of the X0 DAC step errors
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(BENCHES))
import x0_steps  # noqa: E402
from x0_steps import StepError  # noqa: E402


def dac_log(path, weights, scale=-1e-7, order=None):
    """A log of T1 differences from a binary DAC with the given bit weights."""
    codes = list(range(64)) if order is None else order
    lines = ["Circuit: x0_steps", "some other line = 1"]
    for code in codes:
        value = scale * sum(weights[bit] for bit in range(6) if code >> bit & 1)
        lines.append(f"x0_point {code} {value:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


# bit 3 heavy by a quarter LSB: 63.25 LSB over 63 steps
HEAVY_BIT3 = [1, 2, 4, 8.25, 16, 32]


def test_ideal_dac_has_no_step_error(tmp_path):
    values = x0_steps.read_points(dac_log(tmp_path / "run.log", [1, 2, 4, 8, 16, 32]))
    result = x0_steps.figures(values)
    assert result["x0_dnl_max"] == pytest.approx(0, abs=1e-9)
    assert result["x0_lsb_na"] == pytest.approx(100)


def test_heavy_bit_known_answer(tmp_path):
    values = x0_steps.read_points(dac_log(tmp_path / "run.log", HEAVY_BIT3))
    result = x0_steps.figures(values)
    mean = 63.25 / 63
    assert result["x0_dnl_widest"] == pytest.approx(1.25 / mean - 1)
    assert result["x0_dnl_msb"] == pytest.approx(0.75 / mean - 1)
    assert result["x0_dnl_max"] == pytest.approx(1 - 0.75 / mean)


def test_light_bit_widens_the_msb_step(tmp_path):
    values = x0_steps.read_points(dac_log(tmp_path / "run.log", [1, 2, 4, 7.75, 16, 32]))
    result = x0_steps.figures(values)
    mean = 62.75 / 63
    assert result["x0_dnl_msb"] == pytest.approx(1.25 / mean - 1)
    assert result["x0_dnl_widest"] == pytest.approx(1.25 / mean - 1)
    assert result["x0_dnl_max"] == pytest.approx(1.25 / mean - 1)


def test_direction_and_line_order_do_not_matter(tmp_path):
    falling = x0_steps.figures(x0_steps.read_points(dac_log(tmp_path / "a.log", HEAVY_BIT3)))
    rising = x0_steps.figures(x0_steps.read_points(
        dac_log(tmp_path / "b.log", HEAVY_BIT3, scale=2e-7, order=list(range(63, -1, -1)))))
    for name in ("x0_dnl_max", "x0_dnl_widest", "x0_dnl_msb"):
        assert rising[name] == pytest.approx(falling[name])
    assert rising["x0_lsb_na"] == pytest.approx(2 * falling["x0_lsb_na"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(StepError):
        x0_steps.read_points(tmp_path / "run.log")


def test_missing_code_fails(tmp_path):
    path = dac_log(tmp_path / "run.log", HEAVY_BIT3, order=list(range(63)))
    with pytest.raises(StepError):
        x0_steps.read_points(path)


def test_garbled_point_fails(tmp_path):
    path = dac_log(tmp_path / "run.log", HEAVY_BIT3)
    path.write_text(path.read_text().replace("x0_point 17 ", "x0_point 17 nan-ish ", 1))
    with pytest.raises(StepError):
        x0_steps.read_points(path)


def test_flat_dac_fails():
    with pytest.raises(StepError):
        x0_steps.step_errors(np.zeros(64))
