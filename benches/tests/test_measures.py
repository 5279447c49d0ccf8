# ----------------------------------------------------------------------------
# test_measures.py  Known answers of the bench measures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent
CASES = BENCHES.parent / "tests" / "cases"
sys.path.insert(0, str(BENCHES))
import macro  # noqa: E402
import loopgain  # noqa: E402
import trim  # noqa: E402
import wake  # noqa: E402
from macro import BenchError  # noqa: E402


# ============================================================================
# Raw files and listings
# ============================================================================

def test_raw_file_known_values():
    plot = macro.read_raw(CASES / "sweep_ascii.txt")[0]
    assert np.allclose(plot["temp-sweep"], [-30, 25, 75])
    assert np.allclose(macro.node_voltage(plot, "vctrl"), [1.75, 2.0, 2.75])
    assert np.allclose(macro.node_voltage(plot, "xdut.q1c"), [1.9, 1.8, 1.7])


@pytest.mark.parametrize("case", ["missing_ascii.txt", "sweep_cut_ascii.txt"])
def test_raw_file_missing_or_cut_fails(case):
    with pytest.raises(BenchError):
        macro.read_raw(CASES / case)


def test_unknown_node_fails():
    plot = macro.read_raw(CASES / "sweep_ascii.txt")[0]
    with pytest.raises(BenchError):
        macro.node_voltage(plot, "nowhere")


def test_npn_nodes_through_the_hierarchy():
    nodes = macro.npn_nodes(CASES / "npn_deck.sp")
    assert nodes == [("xdut.q1c", "xdut.q1b", "xdut.q1e"), ("xdut.q2c", "xdut.q1b", "0"),
                     ("xdut.xcore.c", "vref", "xdut.q1e")]


def test_deck_without_npn_fails():
    with pytest.raises(BenchError):
        macro.npn_nodes(CASES / "npn_none.sp")


def test_junction_extremes_pick_the_worst_device_in_either_order():
    plot = macro.read_raw(CASES / "sweep_ascii.txt")[0]
    nodes = [("xdut.q1c", "xdut.q1b", "xdut.q1e"), ("xdut.q2c", "xdut.q1b", "0")]
    for order in (nodes, nodes[::-1]):
        vce, vbc = macro.junction_extremes(plot, order)
        assert vce == pytest.approx(1.9)
        assert vbc == pytest.approx(0.1)


# ============================================================================
# Wake measures
# ============================================================================

def test_crossing_interpolates_and_keeps_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert wake.crossing(time, values, 0.25, True, 0.0) == pytest.approx(0.25)
    assert wake.crossing(time, values, 0.25, False, 0.0) == pytest.approx(1.75)
    assert wake.crossing(time, values, 0.25, True, 1.0) == pytest.approx(2.25)
    with pytest.raises(BenchError):
        wake.crossing(time, values, 2.0, True, 0.0)


def test_settling_time_of_a_known_exponential():
    time = np.linspace(0, 20e-6, 20001)
    values = 2.0 * (1 - np.exp(-time / 1e-6))
    settled = wake.settled_at(time, values, 19e-6, 2e-3, 0.0)
    assert settled == pytest.approx(1e-6 * np.log(2.0 / 2e-3), rel=2e-3)


def test_settling_sees_a_late_excursion():
    time = np.linspace(0, 20e-6, 2001)
    values = np.full_like(time, 1.0)
    values[(time > 12e-6) & (time < 13e-6)] = 1.01
    assert wake.settled_at(time, values, 19e-6, 2e-3, 0.0) == pytest.approx(13e-6, abs=2e-8)


def test_average_current_known_answer():
    time = np.linspace(0, 10e-6, 101)
    current = np.where(time < 5e-6, 100e-6, 300e-6)
    assert wake.average(time, current, (0, 4e-6)) == pytest.approx(100e-6)
    assert wake.average(time, current, (6e-6, 10e-6)) == pytest.approx(300e-6)
    with pytest.raises(BenchError):
        wake.average(time, current, (20e-6, 30e-6))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_excursion_takes_magnitude_of_either_sign(sign):
    time = np.linspace(0, 4e-6, 4001)
    values = 2.0 + sign * np.where((time > 1e-6) & (time < 1.5e-6), 3e-3, 0.0) + sign * np.where(time > 2e-6, 1e-3, 0.0)
    assert wake.excursion(time, values, 1e-6, 2e-6) == pytest.approx(3e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_excursion_counts_the_settled_value_behind_the_hold_resistor(sign):
    time = np.linspace(0, 4e-6, 4001)
    values = 2.0 + sign * 5e-3 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 40e-6))
    assert wake.excursion(time, values, 1e-6, 2e-6) == pytest.approx(5e-3 * (1 - np.exp(-2 / 40)), rel=1e-3)
    assert wake.excursion(time, values, 1e-6, 2e-6, 2.0 + sign * 5e-3) == pytest.approx(5e-3)
    assert wake.excursion(time, values, 1e-6, 2e-6, 2.0 + sign * 1e-5) == pytest.approx(5e-3 * (1 - np.exp(-2 / 40)),
                                                                                          rel=1e-3)
    with pytest.raises(BenchError):
        wake.excursion(time, values, 5e-6, 2e-6)


# ============================================================================
# Trim sets
# ============================================================================

def test_stepped_sets_move_one_word_towards_target():
    sets, steps, recentre = trim.stepped_sets([512] * 4, [560, 832, 668, 208])
    assert sets[0] == [704, 512, 512, 512] and steps[0] == 192
    assert sets[1][1] == 704 and sets[3][3] == 320 and steps[3] == -192
    assert recentre[1] == 0 and recentre[3] == 0


def test_stepped_sets_of_the_fourth_order_mode_step_c4_too():
    sets, steps, _ = trim.stepped_sets([512] * 5, [560, 832, 668, 208, 400])
    assert len(sets) == 5 and sets[4][4] == 320 and steps[4] == -192


def test_stepped_set_turns_back_at_range_end():
    sets, steps, _ = trim.stepped_sets([920, 512, 512, 80], [1023, 512, 512, 0])
    assert sets[0][0] == 728 and steps[0] == -192
    assert sets[3][3] == 272 and steps[3] == 192


def test_word_bits_known_and_out_of_range():
    bits = macro.word_bits([1, 512, 1023, 0], 37)
    assert bits["C0F_0"] == 1 and bits["C0_7"] == 0 and bits["C1_7"] == 1 and bits["C1_6"] == 0
    assert bits["C1F_1"] == 0 and bits["C1F_0"] == 0
    assert sum(bits[f"C2_{bit}"] for bit in range(8)) == 8 and sum(bits[f"C3_{bit}"] for bit in range(8)) == 0
    assert [bits[f"X0_{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    assert bits["M4"] == 0 and bits["C4_7"] == 1 and bits["C4_6"] == 0
    assert macro.word_pins().split()[:8] == ["M4", "X0_5", "X0_4", "X0_3", "X0_2", "X0_1", "X0_0", "C0_7"]
    assert macro.word_pins().split()[8:16] == ["C0_6", "C0_5", "C0_4", "C0_3", "C0_2", "C0_1", "C0_0", "C0F_1"]
    with pytest.raises(BenchError):
        macro.word_bits([1024, 0, 0, 0])
    with pytest.raises(BenchError):
        macro.word_bits([0, 0, 0, 0], 64)
    with pytest.raises(BenchError):
        macro.word_bits([0, 0, 0])


def test_fourth_order_words_set_m4_and_drive_c4():
    bits = macro.word_bits([512, 512, 512, 512, 3], 32)
    assert bits["M4"] == 1 and bits["C4F_0"] == 1 and bits["C4F_1"] == 1 and bits["C4_0"] == 0
    drives = macro.ladder_drives([512, 512, 512, 512, 3])
    assert drives[("t4p", 0)] == 1 and drives[("t4n", 1)] == 1 and drives[("t4p", 9)] == 0


def test_cubic_words_hold_the_c4_ladders_at_code_zero():
    drives = macro.ladder_drives([512, 512, 512, 512])
    assert all(drives[(ladder, bit)] == 0 for ladder in ("t4p", "t4n") for bit in range(10))
    assert drives[("t1p", 9)] == 1 and drives[("c0", 9)] == 1


# ============================================================================
# Sensor zero
# ============================================================================

def test_zero_crossing_of_a_known_line_in_either_sense():
    temperature = np.arange(-30.0, 75.1, 5.0)
    for sign in (1.0, -1.0):
        assert trim.zero_crossing(temperature, sign * 0.01 * (temperature - 12.3)) == pytest.approx(12.3)


@pytest.mark.parametrize("values", [np.full(22, 0.2), np.cos(np.linspace(0, 9, 22)),
                                    np.array([1.0, np.nan] + [-1.0] * 20), np.zeros(3)])
def test_zero_crossing_without_one_sign_change_fails(values):
    with pytest.raises(BenchError):
        trim.zero_crossing(np.arange(-30.0, 75.1, 5.0), values)


def test_x_offset_known_answers_and_sign():
    assert trim.x_offset(22.5) == pytest.approx(0.0, abs=1e-12)
    assert trim.x_offset(12.0) == pytest.approx(295.65 / 52.5 * (295.65 / 285.15 - 1))
    assert trim.x_offset(12.0) == pytest.approx(0.2074, abs=1e-4)
    assert trim.x_offset(33.0) < 0


def test_next_x0_moves_against_the_offset_and_clips():
    assert trim.next_x0(32, 0.2074) == 45
    assert trim.next_x0(32, -0.2074) == 19
    assert trim.next_x0(32, 0.003) == 32
    assert trim.next_x0(60, 0.2) == 63 and trim.next_x0(3, -0.2) == 0


def test_typical_words_read_and_bad_files_fail(tmp_path, monkeypatch):
    good = tmp_path / "good.txt"
    good.write_text("# X0 C0 C0F C1 C1F C2 C2F C3 C3F\n40 93 0 204 0 165 0 54 0\n")
    monkeypatch.setitem(trim.WORDS_TYPICAL, 3, good)
    assert trim.typical_words(3) == (40, [372, 816, 660, 216])
    for name, text in [("short.txt", "93 0 204 0 165 0 54 0\n"), ("text.txt", "40 a 0 204 0 165 0 54 0\n"),
                       ("range.txt", "70 93 0 204 0 165 0 54 0\n"), ("empty.txt", "# nothing\n"),
                       ("fine.txt", "40 93 4 204 0 165 0 54 0\n")]:
        (tmp_path / name).write_text(text)
        monkeypatch.setitem(trim.WORDS_TYPICAL, 3, tmp_path / name)
        with pytest.raises(BenchError):
            trim.typical_words(3)
    monkeypatch.setitem(trim.WORDS_TYPICAL, 3, tmp_path / "missing.txt")
    with pytest.raises(BenchError):
        trim.typical_words(3)
    monkeypatch.setitem(trim.WORDS_TYPICAL, 4, good)
    with pytest.raises(BenchError, match="order 4 needs 5"):
        trim.typical_words(4)


# ============================================================================
# Level words and sweep order
# ============================================================================

def test_spend_moves_largest_gain_first_and_clips():
    gains = [1.175e-3, 0.25e-3, -1.15e-3, 0.35e-3]
    codes = macro._spend([372, 816, 660, 216], -1.0, gains, reverse=True)
    assert codes[0] == 0 and codes[2] == 1023
    reached = sum(gain * (new - old) for gain, new, old in zip(gains, codes, [372, 816, 660, 216]))
    assert reached == pytest.approx(-1.0, abs=1e-3)


def test_spend_sign_follows_gain():
    up = macro._spend([512] * 4, 0.047, [1.175e-3, 0, 0, 0], reverse=True)
    down = macro._spend([512] * 4, 0.047, [-1.175e-3, 0, 0, 0], reverse=True)
    assert up[0] == 552 and down[0] == 472


def test_warm_start_at_the_first_temperature():
    assert trim.warm_start("dc temp 75 -30 -5") == "dc temp 75 75 1"
    assert trim.warm_start("dc temp 25 25 1") == "dc temp 25 25 1"
    for analysis in ("tran 1n 1u", "dc temp 75"):
        with pytest.raises(BenchError):
            trim.warm_start(analysis)


def test_rising_orders_a_downward_sweep():
    plot = {"temp-sweep": np.array([75.0, 25.0, -30.0]), "v(vctrl)": np.array([2.7, 2.0, 1.8])}
    ordered = trim.rising(plot)
    assert list(ordered["temp-sweep"]) == [-30.0, 25.0, 75.0]
    assert list(ordered["v(vctrl)"]) == [1.8, 2.0, 2.7]
    assert trim.rising({"time": np.array([1.0, 0.0])})["time"][0] == 1.0


# ============================================================================
# Loop gain results
# ============================================================================

def test_loop_result_with_a_crossing():
    log = "v(vctrl) = 2.1\nunit_result 1.5e+05 -118.5 42.0 85.0 42.0\n"
    figures = loopgain.read_result(log, "unit", "low")
    assert figures["crossing_hz"] == pytest.approx(1.5e5)
    assert figures["pm_deg"] == pytest.approx(61.5)
    assert figures["loop_gain_db"] == pytest.approx(42.0)


def test_loop_below_unity_gain_has_no_phase_margin():
    figures = loopgain.read_result("ptat_result none none -9.7 -9.7 -9.5\n", "ptat", "top")
    assert figures["pm_deg"] is None and figures["peak_gain_db"] == pytest.approx(-9.5)


@pytest.mark.parametrize("line", ["ptat_result none none -9.7 -9.7 0.4", "unit_result -1 0 42.0 85.0 42.0",
                                  "unit_result 1e5 -120 x 85 42", "other_result 1e5 -120 42 85 42"])
def test_loop_result_without_a_valid_crossing_fails(line):
    name = line.split("_result")[0] if not line.startswith("other") else "unit"
    with pytest.raises(BenchError):
        loopgain.read_result(line + "\n", name, "low")


def test_worst_margin_over_word_sets_in_either_order():
    first = {"low": {"summing": {"pm_deg": 102.2}}, "least": {"summing": {"pm_deg": 59.9}}}
    second = dict(reversed(list(first.items())))
    for results in (first, second):
        assert loopgain.worst_margin(results) == (pytest.approx(59.9), "least", "summing")
    mixed = {"low": {"ptat": {"pm_deg": None}, "unit": {"pm_deg": 70.9}},
             "top": {"ptat": {"pm_deg": None}, "unit": {"pm_deg": 68.4}}}
    assert loopgain.worst_margin(mixed) == (pytest.approx(68.4), "top", "unit")
    with pytest.raises(BenchError):
        loopgain.worst_margin({"low": {"ptat": {"pm_deg": None}}})


# ============================================================================
# Operating point starts
# ============================================================================

def solved_nodes(codes, x0=32, vdd=3.3):
    state = {"vctrl": 2.0, "xdut.xsummer.sum": 1.4}
    for pin, level in macro.word_bits(codes, x0).items():
        state[pin.lower()] = state[f"s{pin.lower()}"] = vdd * level
    for (ladder, bit), level in macro.ladder_drives(codes).items():
        state[f"xdut.xsummer.xladder_{ladder}.b{bit}n"] = vdd * (1 - level)
    return state


def test_solved_state_keeps_named_nodes_only():
    plot = {"v(vctrl)": np.array([2.5]), "v(sum_out)": np.array([2.6]),
            "v(n.xdut.xm1.nsg13_hv_nmos#bi)": np.array([0.1]), "i(vdda)": np.array([-1e-4])}
    vctrl, state = loopgain.solved_state(plot, "start")
    assert vctrl == 2.5 and state == {"vctrl": 2.5, "sum_out": 2.6}
    with pytest.raises(BenchError):
        loopgain.solved_state({"v(vctrl)": np.array([2.5, 2.6])}, "start")
    with pytest.raises(BenchError):
        loopgain.solved_state({"v(sum_out)": np.array([1.4])}, "start")
    with pytest.raises(BenchError):
        loopgain.solved_state({"v(vctrl)": np.array([1.4])}, "start")


def test_nearest_state_in_either_order():
    solved = [(1.79, {"name": "start"}), (1.25, {"name": "c1"}), (2.07, {"name": "c0"})]
    for order in (solved, solved[::-1]):
        assert loopgain.nearest(order, 1.10)["name"] == "c1"
        assert loopgain.nearest(order, 3.07)["name"] == "c0"


def test_false_state_in_either_sense():
    assert loopgain.false_state(0.294, 3.033) and loopgain.false_state(3.033, 0.294)
    assert not loopgain.false_state(3.0699, 3.0700)


def test_warm_start_moves_the_nodesets_to_the_words():
    nodes = solved_nodes([128, 204, 164, 52])
    lines = loopgain.warm(nodes, [0, 204, 164, 52], 32, 3.3)
    assert ".nodeset v(c0_7)=0\n" in lines and ".nodeset v(vctrl)=2\n" in lines
    assert ".nodeset v(xdut.xsummer.xladder_c0.b9n)=3.3\n" in lines
    with pytest.raises(BenchError):
        loopgain.warm({}, [0, 204, 164, 52], 32, 3.3)


def test_flags_only_at_and_above_zero_celsius():
    plot = {"v(q.xdut.x1.qnpn13g2#bi)": np.array([0.7]), "v(q.xdut.x2.qnpn13g2#bi)": np.array([0.7]),
            "v(vctrl)": np.array([2.0])}

    class Corner:
        temp = 27.0
    assert loopgain.flag_lines(Corner(), plot).splitlines() == [
        "alter @q.xdut.x1.qnpn13g2[off] = 1", "alter @q.xdut.x2.qnpn13g2[off] = 1"]
    Corner.temp = 0.0
    assert len(loopgain.flag_lines(Corner(), plot).splitlines()) == 2
    Corner.temp = -30.0
    assert loopgain.flag_lines(Corner(), plot) == ""
    Corner.temp = 75.0
    with pytest.raises(BenchError):
        loopgain.flag_lines(Corner(), {"v(vctrl)": np.array([2.0])})


def test_bipolars_from_inner_nodes():
    plot = {"v(q.xdut.x1.qnpn13g2#bi)": np.array([0.7]), "v(q.xdut.x1.qnpn13g2#ei)": np.array([0.0]),
            "v(q.xdut.x2.qnpn13g2#bi)": np.array([0.7]), "v(n.xdut.xm1.nsg13_hv_nmos#bi)": np.array([0.1]),
            "v(vctrl)": np.array([2.0])}
    assert macro.bipolars(plot) == ["q.xdut.x1.qnpn13g2", "q.xdut.x2.qnpn13g2"]


# ============================================================================
# Secant update of the word gains
# ============================================================================

def test_secant_update_reproduces_the_measured_change():
    gain = np.array([[1.0, 2.0], [0.5, -1.0], [0.0, 3.0]])
    truth = np.array([[1.2, 2.0], [0.5, -1.5], [0.3, 3.0]])
    step = np.array([2.0, -1.0])
    updated = trim.secant_update(gain, step, truth @ step)
    assert np.allclose(updated @ step, truth @ step)
    across = np.array([1.0, 2.0])
    assert np.allclose(updated @ across, gain @ across)


def test_secant_update_sign_and_size_follow_the_miss():
    gain = np.zeros((1, 2))
    updated = trim.secant_update(gain, [1.0, 0.0], [-0.004])
    assert updated[0, 0] == pytest.approx(-0.004) and updated[0, 1] == 0.0
    assert np.array_equal(trim.secant_update(gain, [0.0, 0.0], [1.0]), gain)


@pytest.mark.parametrize("step, change", [([1.0], [0.1]), ([1.0, 0.0], [np.nan]), ([1.0, 0.0], [0.1, 0.2])])
def test_secant_update_refuses_garbled_input(step, change):
    with pytest.raises(BenchError):
        trim.secant_update(np.zeros((1, 2)), step, change)
