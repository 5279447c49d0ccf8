#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  Real-number model against the transistors at one corner
# ----------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402
import runtime  # noqa: E402
import trim  # noqa: E402
from macro import BenchError  # noqa: E402

MODEL = macro.ROOT / "rtl" / "abicheb_model.sv"
NAMES = ["x_gain", "x_offset", "x0_step", "v_mid", "drift_t1", "drift_t2", "drift_t3", "c0_step",
         "t1_gain", "t1_offset", "t2_gain", "t2_offset", "t3_gain", "t3_offset",
         "t_start", "tau_sum", "tau_buf", "r_hold", "c_hold", "i_droop",
         "order", "drift_t4", "t4_gain", "t4_offset"]

# Constants of the model's x, exactly as the model writes them
KELVIN = 273.15
CENTRE_K = 295.65
LEVER = 5.63
X0_CENTRE = 31.5
C0_CENTRE = 512
TERM_CENTRE = 511.5
TERM_SCALE = 512

# The second X0 code of the x0_step sweep lies this far from the trimmed one
X0_SHIFT = 16
FIT_PASSES = 30

# Transient, seconds. The macro wakes as on the first burst after reset,
# with EN and the release together, then holds and powers down, and a test
# current charges the held VCTRL.
RAMP = 1e-6
ENABLE = 2e-6
HOLD_AT = 62e-6
DISABLE = 63e-6
PULSE = (65e-6, 70e-6)
PULSE_CURRENT = 1e-6
STOP = 72e-6
EDGE = 2e-9
SETTLE_BAND = 0.5e-3
TAIL_FRACTION = 0.1
LINEAR_BAND = 10e-3
RC_FROM = 20e-6

# Held VCTRL forced by a source in power-down, seconds
LEAK_STOP = 6e-6
LEAK_WINDOW = (4e-6, 6e-6)

# The model settles to within 1 uV of 3 V in 15 time constants
SETTLE_CONSTANTS = 15


# ============================================================================
# Static parameters
# ============================================================================

def normalised(temperature_c, x_gain=1.0, shift=0.0):
    temperature_c = np.asarray(temperature_c, dtype=float)
    return x_gain * LEVER * ((temperature_c + KELVIN) / CENTRE_K - 1) + shift


def chebyshev(x, terms=3):
    """Columns T1 to T<terms> of x, by the recurrence."""
    x = np.asarray(x, dtype=float)
    columns = [np.ones_like(x), x]
    while len(columns) <= terms:
        columns.append(2 * x * columns[-1] - columns[-2])
    return np.column_stack(columns[1:terms + 1])


def _terms_at(temperature_c, responses, x_gain, shift):
    """Gain and offset of each term by linear least squares for one x, and the residuals."""
    basis = chebyshev(normalised(temperature_c, x_gain, shift), responses.shape[1])
    gains, offsets, residuals = [], [], []
    for term in range(responses.shape[1]):
        columns = np.column_stack([basis[:, term], np.ones(len(basis))])
        solution, *_ = np.linalg.lstsq(columns, responses[:, term], rcond=None)
        gains.append(float(solution[0]))
        offsets.append(float(solution[1]))
        residuals.append(responses[:, term] - columns @ solution)
    return gains, offsets, np.concatenate(residuals)


def _start(temperature_c, responses):
    """x gain and shift from the cubic of T3 in the nominal x.

    With x = a u + b, 4x^3 - 3x has coefficients 4a^3, 12a^2 b and
    12ab^2 - 3a in u, so b/a is a third of the ratio of the two highest and
    a follows from the linear one. A term that gives no real a starts from
    the nominal x.
    """
    u = normalised(temperature_c)
    cubic, square, linear, _ = np.polyfit(u, responses[:, 2], 3)
    if cubic == 0:
        return 1.0, 0.0
    ratio = square / (3 * cubic)
    denominator = 4 * (3 * ratio ** 2 - linear / cubic)
    if not np.isfinite(denominator) or denominator >= 0:
        return 1.0, 0.0
    gain = math.sqrt(-3 / denominator)
    return gain, ratio * gain


def fit_terms(temperature_c, responses):
    """x and the three terms from the term responses.

    responses holds, for each temperature, VCTRL per unit weight of C1 to C3,
    and C4 in the fourth-order mode. x = x_gain u + shift and the terms
    gain Tk(x) + offset are found together by least squares over every
    response: Gauss-Newton in
    x_gain and shift, with each term's gain and offset solved linearly at
    every pass. x_gain is positive, because x rises with temperature, and
    the terms keep the signs they were measured with.
    """
    temperature_c = np.asarray(temperature_c, dtype=float)
    responses = np.asarray(responses, dtype=float)
    if responses.ndim != 2 or responses.shape[0] != len(temperature_c) or responses.shape[1] not in (3, 4) \
            or len(temperature_c) < 6:
        raise BenchError("the term fit needs three or four responses at six or more temperatures")
    if not np.all(np.isfinite(responses)) or not np.all(np.isfinite(temperature_c)):
        raise BenchError("a term response is not a number")

    parameters = np.array(_start(temperature_c, responses))
    for _ in range(FIT_PASSES):
        residual = _terms_at(temperature_c, responses, *parameters)[2]
        jacobian = np.empty((len(residual), 2))
        for column in range(2):
            moved = parameters.copy()
            moved[column] += 1e-7
            jacobian[:, column] = (_terms_at(temperature_c, responses, *moved)[2] - residual) / 1e-7
        step, *_ = np.linalg.lstsq(jacobian, -residual, rcond=None)
        parameters += step
        if np.max(np.abs(step)) < 1e-12:
            break
    x_gain, shift = parameters
    if x_gain < 0:
        x_gain, shift = -x_gain, -shift
    gains, offsets, residual = _terms_at(temperature_c, responses, x_gain, shift)
    if not np.all(np.isfinite(residual)) or x_gain == 0:
        raise BenchError("the term fit found no x")
    return {"x_gain": float(x_gain), "shift": float(shift), "gains": gains, "offsets": offsets,
            "residual": float(np.max(np.abs(residual)))}


def term_weight(code):
    return (np.asarray(code, dtype=float) - TERM_CENTRE) / TERM_SCALE


def term_values(temperature_c, terms, shift=None):
    """VCTRL per unit weight of each term, as the model gives it."""
    basis = chebyshev(normalised(temperature_c, terms["x_gain"], terms["shift"] if shift is None else shift),
                      len(terms["gains"]))
    return basis * np.array(terms["gains"]) + np.array(terms["offsets"])


def drift_values(temperature_c, terms, drift, shift=None):
    """Common-mode drift of the summing node, drift_t1 T1(x) + drift_t2 T2(x) + ..., one term a word."""
    basis = chebyshev(normalised(temperature_c, terms["x_gain"], terms["shift"] if shift is None else shift),
                      len(drift))
    return basis @ np.asarray(drift, dtype=float)


def static_vctrl(temperature_c, words, v_mid, c0_step, terms, shift=None, drift=None):
    """The model's static VCTRL at words C0..C3, or C0..C4 in the fourth-order mode."""
    drift = [0.0] * len(terms["gains"]) if drift is None else drift
    weights = term_weight(words[1:])
    return (v_mid + drift_values(temperature_c, terms, drift, shift) + c0_step * (words[0] - C0_CENTRE)
            + term_values(temperature_c, terms, shift) @ weights)


def midrange(values):
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite values for a midrange")
    return float((values.max() + values.min()) / 2)


def static_parameters(response):
    """v_mid, the drift, c0_step and the term fit from the affine response of the trim.

    c0_step is the mean over temperature of VCTRL per C0 code, its least
    squares constant. Each term's response per unit weight is 128 times its
    gain per code. What the nominal sweep leaves once the terms and C0 are
    taken off is the summing node's own level and its common-mode drift,
    which no word moves.

    drift_t1 to drift_t3 are the least squares coefficients of that residual
    on T1(x) to T3(x) of the trimmed x, fitted together with a constant.
    v_mid is then the middle of the range of what the drift leaves, not the
    constant of the fit, which keeps the largest error of every word set
    smallest.
    """
    temperature = response.temperature_c
    c0_step = float(np.mean(response.gain[:, 0]))
    terms = fit_terms(temperature, TERM_SCALE * response.gain[:, 1:])
    count = len(terms["gains"])
    words = response.words
    left = (response.nominal - c0_step * (words[0] - C0_CENTRE)
            - term_values(temperature, terms) @ term_weight(words[1:]))
    if len(left) < 6 or not np.all(np.isfinite(left)):
        raise BenchError("the nominal sweep needs finite values at six or more temperatures")

    # Drift on T1 to T3, and T4 in the fourth-order mode
    basis = chebyshev(normalised(temperature, terms["x_gain"], terms["shift"]), count)
    columns = np.column_stack([np.ones(len(left)), basis])
    solution, *_ = np.linalg.lstsq(columns, left, rcond=None)
    drift = solution[1:]
    kept = left - basis @ drift

    return {"c0_step": c0_step, "v_mid": midrange(kept), "terms": terms,
            "drift": [float(value) for value in drift],
            "drift_range": float(np.ptp(left)), "drift_left": float(np.ptp(kept))}


def x0_step(temperature_c, words, measured_change, codes, v_mid, c0_step, terms, drift=None):
    """Shift of x per X0 code from the change of VCTRL between two X0 codes.

    Least squares of the measured change against the model's, Gauss-Newton
    in the one unknown.
    """
    measured_change = np.asarray(measured_change, dtype=float)
    moved = codes[1] - codes[0]
    if moved == 0 or not np.all(np.isfinite(measured_change)):
        raise BenchError("x0_step needs two X0 codes and a finite change")
    reference = static_vctrl(temperature_c, words, v_mid, c0_step, terms, drift=drift)

    def change(step):
        shift = terms["shift"] + step * moved
        return static_vctrl(temperature_c, words, v_mid, c0_step, terms, shift, drift) - reference

    step = 0.0
    for _ in range(FIT_PASSES):
        residual = measured_change - change(step)
        slope = (change(step + 1e-7) - change(step)) / 1e-7
        if not np.any(slope):
            raise BenchError("the words chosen for x0_step do not depend on x")
        update = float(slope @ residual / (slope @ slope))
        step += update
        if abs(update) < 1e-12:
            break
    return step


# ============================================================================
# Timing parameters
# ============================================================================

def transient_body(x0, codes):
    """Wake with the release, hold, power-down and a charge into the held VCTRL."""
    return "\n".join([
        macro.ramped_supplies(RAMP),
        macro.word_sources(codes, x0),
        f"ven en_source 0 pwl(0 0 {ENABLE} 0 {ENABLE + EDGE} {{vddd}} {DISABLE} {{vddd}} {DISABLE + EDGE} 0)",
        "ren en_source en 1k",
        "* HOLD rises with VDDD. Held at its high level from time 0, ahead of VDDD,",
        "* it stopped the slow corner's run in the ramp with a time step too small.",
        f"vhold hold_source 0 pwl(0 0 {RAMP} {{vddd}} {ENABLE} {{vddd}} {ENABLE + EDGE} 0 "
        f"{HOLD_AT} 0 {HOLD_AT + EDGE} {{vddd}})",
        "rhold hold_source hold 1k",
        f"xdut vdda vddd 0 vref en hold {macro.word_pins()} vctrl abicheb",
        "cvaractor vctrl 0 20p",
        f"itest 0 vctrl pulse(0 {PULSE_CURRENT} {PULSE[0]} {EDGE} {EDGE} {PULSE[1] - PULSE[0] - EDGE} 1)",
    ])


def leak_body(x0, codes, level):
    """Powered down and held, VCTRL forced to level by a source."""
    return "\n".join([
        f"vdda vdda 0 pwl(0 0 {RAMP} {{vdd}})",
        f"vddd vddd 0 pwl(0 0 {RAMP} {{vddd}})",
        f"vref vref_source 0 pwl(0 0 {RAMP} {macro.VREF})",
        "rref vref_source vref 1k",
        macro.word_sources(codes, x0),
        "ven en_source 0 0",
        "ren en_source en 1k",
        f"vhold hold_source 0 pwl(0 0 {RAMP} {{vddd}})",
        "rhold hold_source hold 1k",
        f"xdut vdda vddd 0 vref en hold {macro.word_pins()} vctrl abicheb",
        "cvaractor vctrl 0 20p",
        f"vforce vctrl 0 pwl(0 0 {RAMP} {level:.6f})",
    ])


def settling(time, values, window, final, band):
    """t_start and tau of a delayed exponential from 0 V that ends as values do.

    tau is the log-linear slope of the distance from final after its last
    excursion beyond a tenth of final, down to a quarter of band, and t_start
    puts the model's entry into band where the values enter it for good.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if final <= 0 or len(time) != len(values) or len(time) < 3:
        raise BenchError("the summing node has no usable settling")
    start = window[0]
    distance = np.abs(values - final)
    after = (time > start) & (time <= window[1])
    outside = np.nonzero(after & (distance > band))[0]
    if len(outside) == 0 or outside[-1] + 1 >= len(time):
        raise BenchError("the summing node never leaves or never enters its band")
    entered = float(time[outside[-1] + 1])
    large = np.nonzero(after & (distance > TAIL_FRACTION * final))[0]
    if len(large) == 0:
        raise BenchError("the summing node never moves by a tenth of its final value")
    tail = (np.arange(len(time)) > large[-1]) & after & (distance > band / 4)
    if tail.sum() < 3:
        raise BenchError("the summing node's tail has fewer than 3 points")
    slope = np.polyfit(time[tail], np.log(distance[tail]), 1)[0]
    if slope >= 0:
        raise BenchError("the summing node's tail does not decay")
    tau = -1 / slope
    return max(0.0, entered - start - tau * math.log(final / band)), tau


def lag(time, source, follower, window, offset=0.0):
    """Time constant of a first-order follower from the area between the two.

    For y' = (u - y - offset)/tau the integral of u - y - offset over any
    window is tau times the change of y, whatever the start.
    """
    time = np.asarray(time, dtype=float)
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 3:
        raise BenchError(f"no points between {window[0] * 1e6:.1f} and {window[1] * 1e6:.1f} us")
    source = np.asarray(source, dtype=float)[inside]
    follower = np.asarray(follower, dtype=float)[inside]
    change = float(follower[-1] - follower[0])
    if abs(change) < 1e-6:
        raise BenchError("the follower does not move in its window")
    tau = float(np.trapezoid(source - follower - offset, time[inside])) / change
    if tau <= 0:
        raise BenchError(f"the follower leads its source ({tau:.3g} s)")
    return tau


def capacitance(time, values, charge_window, current):
    """Capacitance from the step that a known current pulse leaves on a held node."""
    before = float(np.interp(charge_window[0] - 0.5e-6, time, values))
    after = float(np.interp(charge_window[1] + 0.5e-6, time, values))
    if after - before <= 0:
        raise BenchError("the test current did not charge the held VCTRL")
    return current * (charge_window[1] - charge_window[0]) / (after - before)


def timing_parameters(corner, x0, codes):
    """t_start, tau_sum, tau_buf, r_hold and c_hold from one transient."""
    control = ["save v(vctrl) v(xdut.vsum) v(xdut.vbuf)", f"tran 10n {STOP} 0 50n uic", "write model_wake.raw"]
    macro.run(corner, "model_wake", transient_body(x0, codes), "\n".join(control), start=False)
    plot = macro.read_raw(corner.folder / "model_wake.raw")[0]
    time = plot["time"]
    if time[-1] < STOP * 0.999:
        raise BenchError(f"the transient stopped at {time[-1] * 1e6:.1f} us")
    summing = macro.node_voltage(plot, "xdut.vsum")
    buffer = macro.node_voltage(plot, "xdut.vbuf")
    vctrl = macro.node_voltage(plot, "vctrl")

    end = HOLD_AT - 0.1e-6
    final = float(np.interp(end, time, summing))
    t_start, tau_sum = settling(time, summing, (ENABLE, end), final, SETTLE_BAND)

    # The buffer's lag, less its settled offset, once it follows within its
    # linear range. It slews through the summing node's overshoot on slow.
    offset = float(np.interp(end, time, summing) - np.interp(end, time, buffer))
    window = (time > ENABLE) & (time < end)
    swing = np.nonzero(window & (np.abs(summing - final) > TAIL_FRACTION * final))[0]
    slewing = np.nonzero(window & (np.abs(summing - buffer - offset) > LINEAR_BAND))[0]
    if len(swing) == 0 or len(slewing) == 0:
        raise BenchError("the summing node and the buffer never move apart")
    follows = float(time[max(swing[-1], slewing[-1]) + 1])
    tau_buf = lag(time, summing, buffer, (follows, end), offset)

    time_constant = lag(time, buffer, vctrl, (RC_FROM, end))
    c_hold = capacitance(time, vctrl, PULSE, PULSE_CURRENT)
    return {"t_start": t_start, "tau_sum": tau_sum, "tau_buf": tau_buf,
            "r_hold": time_constant / c_hold, "c_hold": c_hold}, final


def droop_current(corner, x0, codes, level):
    """Current that leaves the held VCTRL in power-down, from a forcing source."""
    control = ["save i(vforce) v(vctrl)", f"tran 10n {LEAK_STOP} 0 50n uic", "write model_leak.raw"]
    macro.run(corner, "model_leak", leak_body(x0, codes, level), "\n".join(control), start=False)
    plot = macro.read_raw(corner.folder / "model_leak.raw")[0]
    time = plot["time"]
    if time[-1] < LEAK_STOP * 0.999 or "i(vforce)" not in plot:
        raise BenchError("the power-down run has no current of VCTRL's source")
    inside = (time >= LEAK_WINDOW[0]) & (time <= LEAK_WINDOW[1])
    if inside.sum() < 2:
        raise BenchError("the power-down run has no points in its window")
    # A source's current flows into its positive node, so the current it
    # supplies to VCTRL, and the macro draws, is its negative
    supplied = -plot["i(vforce)"][inside]
    return float(np.trapezoid(supplied, time[inside]) / (time[inside][-1] - time[inside][0]))


# ============================================================================
# Parameter file
# ============================================================================

def write_parameters(path, parameters, corner_name):
    missing = [name for name in NAMES if name not in parameters]
    unknown = [name for name in parameters if name not in NAMES]
    if missing or unknown:
        raise BenchError(f"parameter set: missing {missing}, unknown {unknown}")
    bad = [name for name in NAMES if not np.isfinite(parameters[name])]
    if bad:
        raise BenchError(f"parameter set: {', '.join(bad)} not finite")
    width = max(map(len, NAMES))
    lines = [f"# abicheb_params.txt  Parameters of abicheb_model at {corner_name}",
             "# Generated by benches/model.py from the block runs and one transient; do not edit."]
    lines += [f"{name:<{width}}  {parameters[name]:.9e}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """{name: value} of a parameter file, with the model's own rules."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: no parameter file")
    parameters = {}
    for line in path.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in NAMES:
            raise BenchError(f"{path.name}: '{line.strip()}' is not a known name and a value")
        try:
            parameters[words[0]] = float(words[1])
        except ValueError:
            raise BenchError(f"{path.name}: '{line.strip()}' has no number") from None
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise BenchError(f"{path.name}: no value for {', '.join(missing)}")
    return parameters


# ============================================================================
# Model runs
# ============================================================================

def testbench(temperatures, x0, codes, settle_ns):
    """Model released at the given 10-bit words, settled at each temperature in turn.

    Four words run the cubic mode, with C4 at mid-scale behind its gate, and
    five the fourth-order mode.
    """
    quartic = macro.fourth_order(codes)
    words = list(codes) + ([] if quartic else [macro.C4_IDLE])
    ports = ", ".join(f".C{index}({code >> 2}), .C{index}F(2'd{code & 3})" for index, code in enumerate(words))
    lines = [
        "// model_tb.sv  Static sweep of abicheb_model",
        "// Generated by benches/model.py; do not edit.",
        "`timescale 1ns / 1ps",
        "module model_tb;",
        "    real vctrl, temperature;",
        "    logic en = 1'b0, hold = 1'b1;",
        "    abicheb_model dut (.VDDA(3.3), .VDDD(1.2), .VSS(0.0), .VREF(1.2), .EN(en), .HOLD(hold),",
        f"        .M4(1'b{int(quartic)}), .X0(6'd{x0}),",
        f"        {ports},",
        "        .TEMP(temperature), .VCTRL(vctrl));",
        "    initial begin",
        f"        temperature = {temperatures[0]:.3f};",
        "        #1000;",
        "        en   = 1'b1;",
        "        hold = 1'b0;",
    ]
    for value in temperatures:
        lines += [f"        temperature = {value:.3f};",
                  f"        #{settle_ns};",
                  '        $display("point %.3f %.9f", temperature, vctrl);']
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def read_points(text, temperatures):
    """VCTRL of each 'point T V' line, in the order of temperatures."""
    points = re.findall(r"(?m)^point\s+(\S+)\s+(\S+)\s*$", text)
    if len(points) != len(temperatures):
        raise BenchError(f"the model printed {len(points)} points for {len(temperatures)} temperatures")
    values = []
    for (temperature, vctrl), expected in zip(points, temperatures):
        try:
            temperature, vctrl = float(temperature), float(vctrl)
        except ValueError:
            raise BenchError(f"the model printed 'point {temperature} {vctrl}'") from None
        if abs(temperature - expected) > 1e-3 or not math.isfinite(vctrl):
            raise BenchError(f"the model printed {vctrl} at {temperature} C where {expected} C was due")
        values.append(vctrl)
    return np.array(values)


def settle_time_ns(parameters):
    total = parameters["tau_sum"] + parameters["tau_buf"] + parameters["r_hold"] * parameters["c_hold"]
    return int(math.ceil((parameters["t_start"] + SETTLE_CONSTANTS * total) * 1e9))


def _call(command, folder, what):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / f"{what}.log").write_text(log)
    if done.returncode != 0:
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise BenchError(f"{what} failed with exit code {done.returncode}: {tail[:300]}")
    return log


def build_model(folder, temperatures, x0, codes, settle_ns):
    """The sweep's testbench built in Icarus and in Verilator."""
    for tool in ("iverilog", "vvp", "verilator"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    bench = folder / "model_tb.sv"
    bench.write_text(testbench(temperatures, x0, codes, settle_ns))
    _call(["iverilog", "-g2012", "-o", "model_tb.vvp", str(MODEL), bench.name], folder, "icarus_build")
    shutil.rmtree(folder / "verilator", ignore_errors=True)
    _call(["verilator", "--binary", "--timing", "--build-jobs", "1", "--top-module", "model_tb",
           "-Mdir", "verilator", "-o", "model_tb", str(MODEL), bench.name], folder, "verilator_build")


def run_model(folder, parameter_file, temperatures):
    """VCTRL of the model at each temperature, from Verilator and from Icarus."""
    plusarg = f"+abicheb_params={parameter_file}"
    verilator = _call([str(folder / "verilator" / "model_tb"), plusarg], folder, "verilator_run")
    icarus = _call(["vvp", "-n", "model_tb.vvp", plusarg], folder, "icarus_run")
    return read_points(verilator, temperatures), read_points(icarus, temperatures)


def track_error(model, transistors):
    """Largest distance between the model's curve and the transistors', volts."""
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or len(model) == 0:
        raise BenchError("the model and the transistors have different sweeps")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(transistors)):
        raise BenchError("a curve holds a value that is not a number")
    return float(np.max(np.abs(model - transistors)))


# ============================================================================
# Bench
# ============================================================================

def extract(corner, order):
    """Trim, final sweep, block parameters, timing. Returns the parameters, X0, words and the final sweep."""
    towards = trim.typical_words(order)[1]
    code, words, fit = trim.trim(corner, towards, final_sweeps=1)
    final = trim.vctrl(fit["final"])

    response = fit["response"]
    static = static_parameters(response)
    terms = static["terms"]

    # x0_step from the C1 sweep of the trim, moved to a second X0 code
    sets, _, _ = trim.stepped_sets(trim.midscale(order), towards)
    words_x0 = sets[1]
    other = code + X0_SHIFT if code + X0_SHIFT <= macro.X0_MAX else code - X0_SHIFT
    moved, _ = trim.sweeps(corner, "model_x0", [words_x0], other)
    trim.check_range(moved[0], f"the sweep at X0 {other} and words {words_x0}")
    change = trim.vctrl(moved[0]) - response.predict(words_x0)
    step = x0_step(response.temperature_c, np.array(words_x0, dtype=float), change, (code, other),
                   static["v_mid"], static["c0_step"], terms, static["drift"])

    timing, settled = timing_parameters(corner, code, words)
    timing["i_droop"] = droop_current(corner, code, words, settled)

    parameters = {
        "x_gain": terms["x_gain"],
        "x_offset": terms["shift"] - step * (code - X0_CENTRE),
        "x0_step": step,
        "v_mid": static["v_mid"],
        "c0_step": static["c0_step"],
    }
    # The cubic mode has no T4 term, and its M4 gate keeps C4 off
    parameters.update({"order": order, "drift_t4": 0.0, "t4_gain": 0.0, "t4_offset": 0.0})
    for index in range(order):
        parameters[f"drift_t{index + 1}"] = static["drift"][index]
        parameters[f"t{index + 1}_gain"] = terms["gains"][index]
        parameters[f"t{index + 1}_offset"] = terms["offsets"][index]
    parameters.update(timing)
    review = {"term_fit_residual_mv": 1e3 * terms["residual"],
              "common_mode_drift_mv": 1e3 * static["drift_range"],
              "common_mode_left_mv": 1e3 * static["drift_left"]}
    return parameters, code, words, final, review


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model parameters from the transistors, and the model against them.")
    parser.add_argument("--corner", help="a locked corner, when run outside the sign-off tool")
    parser.add_argument("--folder", help="run folder, when run outside the sign-off tool")
    parser.add_argument("--order", type=int, choices=(3, 4), default=3,
                        help="3 for the cubic mode, 4 for the fourth-order mode with M4 high")
    arguments = parser.parse_args(argv)

    try:
        corner = macro.Corner(arguments.corner, "model4" if arguments.order == 4 else None)
        if arguments.folder and not corner.signoff:
            folder = Path(arguments.folder).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(corner.folder / ".spiceinit", folder / ".spiceinit")
            corner.folder = folder
        if not MODEL.is_file():
            raise BenchError(f"{MODEL.relative_to(macro.ROOT)} is missing")

        parameters, code, words, final, review = extract(corner, arguments.order)
        parameter_file = corner.folder / "abicheb_params.txt"
        write_parameters(parameter_file, parameters, corner.name)
        read_parameters(parameter_file)

        temperatures = trim.TEMPERATURES
        build_model(corner.folder, temperatures, code, words, settle_time_ns(parameters))
        verilator, icarus = run_model(corner.folder, parameter_file, temperatures)
        error_verilator = track_error(verilator, final)
        error_icarus = track_error(icarus, final)
    except BenchError as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    print(f"x0_code = {code}")
    for index, word in enumerate(words):
        print(f"word_c{index} = {word >> 2}")
        print(f"word_c{index}f = {word & 3}")
    macro.report("track_error_mv", 1e3 * max(error_verilator, error_icarus), 2)
    macro.report("track_error_verilator_mv", 1e3 * error_verilator, 2)
    macro.report("track_error_icarus_mv", 1e3 * error_icarus, 2)
    for name, value in review.items():
        macro.report(name, value, 2)
    for name in NAMES:
        print(f"{name} = {parameters[name]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    finally:
        runtime.report()
