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


def mid_response(drift, terms=TERMS):
    """Response at mid-scale 10-bit words whose nominal sweep carries drift."""
    words = np.full(1 + len(terms["gains"]), 512.0)
    nominal = 2.1 + model.term_values(TEMPERATURES, terms) @ model.term_weight(words[1:]) + drift
    gain = np.column_stack([np.full(len(TEMPERATURES), 0.001465), responses(terms) / 512])
    return chebfit.Response(TEMPERATURES, words, nominal, gain)


@pytest.mark.parametrize("drift", [(0.002, -0.005, -0.004), (-0.004, 0.002, 0.005)])
def test_static_parameters_recover_the_drift(drift):
    found = model.static_parameters(mid_response(model.drift_values(TEMPERATURES, TERMS, drift)))
    assert found["c0_step"] == pytest.approx(0.001465, rel=1e-9)
    assert np.allclose(found["drift"], drift, rtol=0, atol=1e-9)
    assert found["v_mid"] == pytest.approx(2.1, abs=1e-9)
    assert found["drift_left"] < 1e-9
    assert found["terms"]["gains"][2] == pytest.approx(-0.73, abs=1e-6)


def test_static_parameters_of_the_fourth_order_mode_recover_t4():
    terms = dict(TERMS, gains=TERMS["gains"] + [0.15], offsets=TERMS["offsets"] + [-0.001])
    drift = (0.002, -0.005, -0.004, 0.003)
    found = model.static_parameters(mid_response(model.drift_values(TEMPERATURES, terms, drift), terms))
    assert np.allclose(found["drift"], drift, rtol=0, atol=1e-9)
    assert found["terms"]["gains"][3] == pytest.approx(0.15, abs=1e-6)
    assert found["terms"]["offsets"][3] == pytest.approx(-0.001, abs=1e-6)


def test_static_parameters_take_a_linear_drift_on_t1():
    # -3 mV to +5 mV from -30 C to 75 C is 8 mV over the span of x
    drift = np.linspace(-3e-3, 5e-3, len(TEMPERATURES))
    found = model.static_parameters(mid_response(drift))
    span = TERMS["x_gain"] * 5.63 * 105 / 295.65
    assert found["drift"][0] == pytest.approx(8e-3 / span, rel=1e-6)
    assert np.allclose(found["drift"][1:], 0.0, rtol=0, atol=1e-9)
    assert found["drift_range"] == pytest.approx(8e-3, abs=1e-9)
    # v_mid is the drift where x = 0
    zero = 22.5 + 0.03 * 295.65 / (TERMS["x_gain"] * 5.63)
    assert found["v_mid"] == pytest.approx(2.1 - 3e-3 + 8e-3 * (zero + 30) / 105, abs=1e-9)


def test_static_parameters_centre_what_the_drift_leaves():
    # A bump that no constant or T1 to T3 holds, 2 mV from end to end
    x = model.normalised(TEMPERATURES, TERMS["x_gain"], TERMS["shift"])
    columns = np.column_stack([np.ones(len(x)), model.chebyshev(x)])
    bump = np.cos(4 * np.pi * np.arange(len(x)) / (len(x) - 1))
    bump -= columns @ np.linalg.lstsq(columns, bump, rcond=None)[0]
    bump *= 2e-3 / np.ptp(bump)
    drift = (0.002, -0.005, -0.004)
    found = model.static_parameters(mid_response(bump + model.drift_values(TEMPERATURES, TERMS, drift)))
    assert np.allclose(found["drift"], drift, rtol=0, atol=1e-9)
    assert found["v_mid"] == pytest.approx(2.1 + (bump.max() + bump.min()) / 2, abs=1e-9)
    assert found["drift_left"] == pytest.approx(2e-3, abs=1e-9)


def test_static_parameters_refuse_a_broken_sweep():
    drift = np.zeros(len(TEMPERATURES))
    drift[3] = np.nan
    with pytest.raises(BenchError):
        model.static_parameters(mid_response(drift))


@pytest.mark.parametrize("drift", [(0.0, 0.0, 0.0), (0.002, -0.005, -0.004)])
def test_x0_step_recovers_sign_and_size(drift):
    words = np.array([512.0, 704.0, 512.0, 512.0])
    for step in (-1 / 64, 1 / 32):
        moved = dict(TERMS, shift=TERMS["shift"] + step * 16)
        change = (model.static_vctrl(TEMPERATURES, words, 2.1, 0.001465, moved, drift=drift)
                  - model.static_vctrl(TEMPERATURES, words, 2.1, 0.001465, TERMS, drift=drift))
        found = model.x0_step(TEMPERATURES, words, change, (32, 48), 2.1, 0.001465, TERMS, drift)
        assert found == pytest.approx(step, abs=1e-7)


def test_static_vctrl_drift_known_answer():
    # At x = 0.5, T1 = 0.5, T2 = -0.5 and T3 = -1, so the drift adds 3 mV + 2 mV - 3 mV
    temperature = (0.5 / 5.63 + 1) * 295.65 - 273.15
    terms = dict(TERMS, x_gain=1.0, shift=0.0)
    words = np.array([512.0, 511.5, 511.5, 511.5])
    found = model.static_vctrl([temperature], words, 2.1, 0.001465, terms, drift=(0.006, -0.004, 0.003))
    assert found[0] == pytest.approx(2.102, abs=1e-9)


def test_chebyshev_columns_follow_the_recurrence():
    assert np.allclose(model.chebyshev([0.5], 4), [[0.5, -0.5, -1.0, -0.5]])


def test_x0_step_needs_two_codes():
    words = np.array([512.0, 704.0, 512.0, 512.0])
    with pytest.raises(BenchError):
        model.x0_step(TEMPERATURES, words, np.zeros(len(TEMPERATURES)), (32, 32), 2.1, 0.001465, TERMS)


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
    assert values["drift_t1"] == pytest.approx(0.005)
    assert values["drift_t2"] == pytest.approx(-0.004)
    assert values["drift_t3"] == pytest.approx(0.003)
    assert values["c_hold"] == pytest.approx(40e-12)
    assert values["t3_offset"] == pytest.approx(0.004)


@pytest.mark.parametrize("case", ["model_params_missing.txt", "model_params_no_drift.txt",
                                  "model_params_unknown.txt", "model_params_garbled.txt",
                                  "model_params_absent.txt"])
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

def model_points(folder, temperatures, codes, parameters):
    (folder / "model_tb.sv").write_text(model.testbench(temperatures, 40, codes, 1_000_000))
    subprocess.run(["iverilog", "-g2012", "-o", "model_tb.vvp", str(model.MODEL), "model_tb.sv"],
                   cwd=folder, check=True)
    return subprocess.run(["vvp", "-n", "model_tb.vvp", f"+abicheb_params={parameters}"],
                          cwd=folder, capture_output=True, text=True)


@pytest.mark.parametrize("case, codes", [("model_params.txt", [560, 803, 682, 241]),
                                         ("model_params4.txt", [560, 803, 682, 241, 300])])
def test_model_static_value_matches_its_equation(tmp_path, case, codes):
    temperatures = [-30.0, 22.5, 75.0]
    done = model_points(tmp_path, temperatures, codes, CASES / case)
    assert done.returncode == 0, done.stdout + done.stderr
    found = model.read_points(done.stdout, temperatures)

    values = model.read_parameters(CASES / case)
    count = len(codes) - 1
    terms = {"x_gain": values["x_gain"], "shift": values["x_offset"] + values["x0_step"] * (40 - 31.5),
             "gains": [values[f"t{k}_gain"] for k in range(1, count + 1)],
             "offsets": [values[f"t{k}_offset"] for k in range(1, count + 1)]}
    drift = [values[f"drift_t{k}"] for k in range(1, count + 1)]
    expected = model.static_vctrl(temperatures, np.array(codes, dtype=float), values["v_mid"], values["c0_step"],
                                  terms, drift=drift)
    assert np.allclose(found, expected, atol=1e-6)
    without = model.static_vctrl(temperatures, np.array(codes, dtype=float), values["v_mid"], values["c0_step"], terms)
    assert np.max(np.abs(found - without)) > 3e-3


@pytest.mark.parametrize("case, name", [("model_params_missing.txt", "c_hold"),
                                        ("model_params_no_drift.txt", "drift_t2")])
def test_model_refuses_a_missing_name(tmp_path, case, name):
    (tmp_path / "model_tb.sv").write_text(model.testbench([25.0], 32, [512, 512, 512, 512], 1000))
    subprocess.run(["iverilog", "-g2012", "-o", "model_tb.vvp", str(model.MODEL), "model_tb.sv"],
                   cwd=tmp_path, check=True)
    done = subprocess.run(["vvp", "-n", "model_tb.vvp", f"+abicheb_params={CASES / case}"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert f"no value for '{name}'" in done.stdout + done.stderr
    assert "point" not in done.stdout


@pytest.mark.parametrize("case, codes", [("model_params.txt", [512, 512, 512, 512, 512]),
                                         ("model_params4.txt", [512, 512, 512, 512])])
def test_model_refuses_m4_against_the_order_of_its_parameters(tmp_path, case, codes):
    done = model_points(tmp_path, [25.0], codes, CASES / case)
    assert "parameters were taken at order" in done.stdout + done.stderr
    assert "point" not in done.stdout
