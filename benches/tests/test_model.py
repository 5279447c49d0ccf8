# ----------------------------------------------------------------------------
# test_model.py  Known answers of the model's parameter extraction
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent
CASES = BENCHES.parent / "tests" / "cases"
sys.path.insert(0, str(BENCHES))
import model  # noqa: E402
from macro import BenchError, chebfit  # noqa: E402

TEMPERATURES = np.arange(-30.0, 75.1, 5.0)
TERMS = {"x_gain": 0.97, "shift": -0.03, "gains": [1.47, 0.60, -0.73], "offsets": [0.002, -0.003, 0.004]}


def responses(terms=TERMS):
    return model.term_values(TEMPERATURES, terms)


# ============================================================================
# Static parameters
# ============================================================================

def test_term_fit_recovers_known_terms():
    found = model.fit_terms(TEMPERATURES, responses())
    assert found["x_gain"] == pytest.approx(0.97, abs=1e-6)
    assert found["shift"] == pytest.approx(-0.03, abs=1e-6)
    assert np.allclose(found["gains"], [1.47, 0.60, -0.73], atol=1e-6)
    assert np.allclose(found["offsets"], [0.002, -0.003, 0.004], atol=1e-6)
    assert found["residual"] < 1e-9


def test_term_fit_keeps_signs_and_scale():
    flipped = dict(TERMS, gains=[-2.94, 0.60, 0.73])
    found = model.fit_terms(TEMPERATURES, responses(flipped))
    assert found["x_gain"] > 0
    assert np.allclose(found["gains"], [-2.94, 0.60, 0.73], atol=1e-6)


def test_term_fit_from_nominal_start():
    shifted = dict(TERMS, x_gain=1.08, shift=0.06)
    found = model.fit_terms(TEMPERATURES, responses(shifted))
    assert found["x_gain"] == pytest.approx(1.08, abs=1e-6)
    assert found["shift"] == pytest.approx(0.06, abs=1e-6)


@pytest.mark.parametrize("broken", ["nan", "columns", "points"])
def test_term_fit_refuses_broken_input(broken):
    values = responses()
    temperatures = TEMPERATURES
    if broken == "nan":
        values[4, 1] = np.nan
    elif broken == "columns":
        values = values[:, :2]
    else:
        values, temperatures = values[:4], temperatures[:4]
    with pytest.raises(BenchError):
        model.fit_terms(temperatures, values)


def test_static_parameters_centre_the_drift():
    # Nominal words at 128, plus a common-mode drift from -3 mV to +5 mV
    words = np.array([128.0, 128.0, 128.0, 128.0])
    drift = np.linspace(-3e-3, 5e-3, len(TEMPERATURES))
    nominal = 2.1 + model.term_values(TEMPERATURES, TERMS) @ model.term_weight(words[1:]) + drift
    gain = np.column_stack([np.full(len(TEMPERATURES), 0.00586), responses() / 128])
    response = chebfit.Response(TEMPERATURES, words, nominal, gain)
    found = model.static_parameters(response)
    assert found["c0_step"] == pytest.approx(0.00586, rel=1e-9)
    assert found["v_mid"] == pytest.approx(2.1 + 1e-3, abs=1e-6)
    assert found["drift"] == pytest.approx(8e-3, abs=1e-6)
    assert found["terms"]["gains"][2] == pytest.approx(-0.73, abs=1e-6)


def test_x0_step_recovers_sign_and_size():
    words = np.array([128.0, 176.0, 128.0, 128.0])
    for step in (-1 / 64, 1 / 32):
        moved = dict(TERMS, shift=TERMS["shift"] + step * 16)
        change = (model.static_vctrl(TEMPERATURES, words, 2.1, 0.00586, moved)
                  - model.static_vctrl(TEMPERATURES, words, 2.1, 0.00586, TERMS))
        found = model.x0_step(TEMPERATURES, words, change, (32, 48), 2.1, 0.00586, TERMS)
        assert found == pytest.approx(step, abs=1e-7)


def test_x0_step_needs_two_codes():
    words = np.array([128.0, 176.0, 128.0, 128.0])
    with pytest.raises(BenchError):
        model.x0_step(TEMPERATURES, words, np.zeros(len(TEMPERATURES)), (32, 32), 2.1, 0.00586, TERMS)


# ============================================================================
# Timing parameters
# ============================================================================

def delayed(time, start, tau, final):
    return np.where(time > start, final * (1 - np.exp(-(time - start) / np.maximum(tau, 1e-30))), 0.0)


def test_settling_recovers_delay_and_time_constant():
    time = np.linspace(0, 30e-6, 6001)
    values = delayed(time, 1e-6 + 3e-6, 0.5e-6, 2.1)
    start, tau = model.settling(time, values, (1e-6, 30e-6), 2.1, 0.5e-3)
    assert tau == pytest.approx(0.5e-6, rel=1e-3)
    assert start == pytest.approx(3e-6, abs=0.02e-6)


def test_settling_refuses_a_node_that_never_settles():
    time = np.linspace(0, 30e-6, 601)
    with pytest.raises(BenchError):
        model.settling(time, np.full(len(time), 0.3), (1e-6, 30e-6), 2.1, 0.5e-3)


def first_order(time, source, tau):
    """Exact first-order follower of a piecewise-linear source, from 0 V."""
    output = np.zeros(len(time))
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        keep = np.exp(-step / tau)
        slope = (source[index] - source[index - 1]) / step
        output[index] = (source[index] - slope * tau
                         + (output[index - 1] - source[index - 1] + slope * tau) * keep)
    return output


def test_lag_recovers_time_constant_with_offset():
    time = np.linspace(0, 20e-6, 20001)
    source = delayed(time, 2e-6, 0.5e-6, 2.1)
    follower = first_order(time, source, 100e-9) - 1e-3
    assert model.lag(time, source, follower, (0.0, 19e-6), 1e-3) == pytest.approx(100e-9, rel=1e-2)
    assert model.lag(time, source, follower, (3e-6, 19e-6), 1e-3) == pytest.approx(100e-9, rel=1e-2)


def test_lag_of_a_follower_still_moving():
    time = np.linspace(0, 60e-6, 60001)
    source = np.full(len(time), 2.0)
    follower = first_order(time, source, 40e-6)
    assert model.lag(time, source, follower, (20e-6, 60e-6)) == pytest.approx(40e-6, rel=1e-3)


def test_lag_refuses_a_follower_that_leads():
    time = np.linspace(0, 20e-6, 2001)
    source = delayed(time, 2e-6, 0.5e-6, 2.1)
    with pytest.raises(BenchError):
        model.lag(time, delayed(time, 3e-6, 0.5e-6, 2.1), source, (0.0, 19e-6))


def test_capacitance_from_a_known_charge():
    time = np.linspace(60e-6, 75e-6, 1501)
    voltage = 1.5 + np.clip(time - 65e-6, 0, 5e-6) * 1e-6 / 40e-12
    assert model.capacitance(time, voltage, (65e-6, 70e-6), 1e-6) == pytest.approx(40e-12, rel=1e-6)
    with pytest.raises(BenchError):
        model.capacitance(time, np.full(len(time), 1.5), (65e-6, 70e-6), 1e-6)


# ============================================================================
# Files and curves
# ============================================================================

def test_parameter_file_known_values():
    values = model.read_parameters(CASES / "model_params.txt")
    assert values["x_offset"] == pytest.approx(-0.02)
    assert values["c_hold"] == pytest.approx(40e-12)
    assert values["t3_offset"] == pytest.approx(0.004)


@pytest.mark.parametrize("case", ["model_params_missing.txt", "model_params_unknown.txt",
                                  "model_params_garbled.txt", "model_params_absent.txt"])
def test_parameter_file_broken_fails(case):
    with pytest.raises(BenchError):
        model.read_parameters(CASES / case)


def test_parameter_file_round_trip(tmp_path):
    values = model.read_parameters(CASES / "model_params.txt")
    model.write_parameters(tmp_path / "params.txt", values, "typ")
    assert model.read_parameters(tmp_path / "params.txt") == pytest.approx(values, rel=1e-8)
    with pytest.raises(BenchError):
        model.write_parameters(tmp_path / "bad.txt", dict(values, tau_sum=np.nan), "typ")


def test_points_known_values():
    text = (CASES / "model_points.txt").read_text()
    assert np.allclose(model.read_points(text, [-30, 25, 75]), [1.7795, 2.0299, 2.7687])


@pytest.mark.parametrize("case", ["model_points_garbled.txt", "model_points_short.txt"])
def test_points_broken_fail(case):
    with pytest.raises(BenchError):
        model.read_points((CASES / case).read_text(), [-30, 25, 75])


def test_points_in_the_wrong_order_fail():
    with pytest.raises(BenchError):
        model.read_points((CASES / "model_points.txt").read_text(), [75, 25, -30])


def test_track_error_picks_the_worst_in_either_order():
    transistors = np.array([1.0, 2.0, 3.0])
    assert model.track_error([1.004, 2.0, 2.991], transistors) == pytest.approx(0.009)
    assert model.track_error([1.009, 2.0, 2.996], transistors) == pytest.approx(0.009)
    with pytest.raises(BenchError):
        model.track_error([1.0, 2.0], transistors)


def test_settle_time_known_answer():
    values = model.read_parameters(CASES / "model_params.txt")
    expected = 7.2e-6 + 15 * (4.5e-7 + 1.0e-7 + 40e-6)
    assert model.settle_time_ns(values) == pytest.approx(expected * 1e9, abs=1)


# ============================================================================
# Model in Icarus
# ============================================================================

def test_model_static_value_matches_its_equation(tmp_path):
    temperatures = [-30.0, 22.5, 75.0]
    codes = [140, 200, 170, 60]
    (tmp_path / "model_tb.sv").write_text(model.testbench(temperatures, 40, codes, 1_000_000))
    subprocess.run(["iverilog", "-g2012", "-o", "model_tb.vvp", str(model.MODEL), "model_tb.sv"],
                   cwd=tmp_path, check=True)
    done = subprocess.run(["vvp", "-n", "model_tb.vvp", f"+abicheb_params={CASES / 'model_params.txt'}"],
                          cwd=tmp_path, capture_output=True, text=True, check=True)
    found = model.read_points(done.stdout, temperatures)

    values = model.read_parameters(CASES / "model_params.txt")
    terms = {"x_gain": values["x_gain"], "shift": values["x_offset"] + values["x0_step"] * (40 - 31.5),
             "gains": [values[f"t{k}_gain"] for k in (1, 2, 3)],
             "offsets": [values[f"t{k}_offset"] for k in (1, 2, 3)]}
    expected = model.static_vctrl(temperatures, np.array(codes, dtype=float), values["v_mid"], values["c0_step"], terms)
    assert np.allclose(found, expected, atol=1e-6)


def test_model_refuses_a_missing_name(tmp_path):
    (tmp_path / "model_tb.sv").write_text(model.testbench([25.0], 32, [128, 128, 128, 128], 1000))
    subprocess.run(["iverilog", "-g2012", "-o", "model_tb.vvp", str(model.MODEL), "model_tb.sv"],
                   cwd=tmp_path, check=True)
    done = subprocess.run(["vvp", "-n", "model_tb.vvp", f"+abicheb_params={CASES / 'model_params_missing.txt'}"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert "no value for 'c_hold'" in done.stdout + done.stderr
    assert "point" not in done.stdout
