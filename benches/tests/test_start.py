# ----------------------------------------------------------------------------
# test_start.py  Start of a deck from the bench's last solution
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import macro  # noqa: E402
from macro import BenchError  # noqa: E402

DRIVE = "xdut.xcore.xsummer.xladder_{}.b{}n"


def solved(codes, x0=32, vdd=3.3):
    start = {"vctrl": 2.1, "xdut.vsum": 2.1}
    for pin, level in macro.word_bits(codes, x0).items():
        start[pin.lower()] = start[f"s{pin.lower()}"] = vdd if level else 0.0
    for word, ladders in macro.LADDERS.items():
        for ladder in ladders:
            for bit in range(10):
                pin = f"{word}f_{bit}" if bit < 2 else f"{word}_{bit - 2}"
                gated = word == "c4" and not start["m4"]
                start[DRIVE.format(ladder, bit)] = 0.0 if start[pin] and not gated else vdd
    return start


def test_pins_and_ladder_drives_follow_the_new_words():
    moved = macro.at_words(solved([512, 512, 512, 512]), [704, 513, 320, 512], 3.3, 32)
    assert moved == solved([704, 513, 320, 512])
    assert moved["c0_4"] == 3.3 and moved[DRIVE.format("c0", 6)] == 0.0
    assert moved["c1f_0"] == 3.3 and moved[DRIVE.format("t1p", 0)] == 0.0
    assert moved["c2_7"] == 0.0 and moved[DRIVE.format("t2n", 9)] == 3.3


def test_fourth_order_words_move_m4_and_the_c4_drives():
    moved = macro.at_words(solved([512] * 4), [512, 512, 512, 512, 700], 3.3, 32)
    assert moved == solved([512, 512, 512, 512, 700])
    assert moved["m4"] == 3.3 and moved[DRIVE.format("t4p", 9)] == 0.0
    assert solved([512] * 4)[DRIVE.format("t4p", 9)] == 3.3


def test_other_nodes_and_an_empty_start_stay():
    moved = macro.at_words(solved([512] * 4), [0, 1023, 0, 1023], 3.3, 7)
    assert moved["vctrl"] == 2.1 and moved["x0_3"] == 0.0 and moved["x0_2"] == 3.3
    assert macro.at_words({}, [0, 1023, 0, 1023], 3.3) == {}


def test_solution_and_bipolars_from_a_plot():
    plot = {"v(vctrl)": np.array([2.0, 2.2]), "v(q.xdut.x1.qnpn13g2#bi)": np.array([0.7, 0.8]),
            "v(q.xdut.x1.qnpn13g2#ci)": np.array([1.0, 1.1]), "v(q.xdut.x2.qnpn13g2#bi)": np.array([0.0, 0.0]),
            "i(vdda)": np.array([1e-4, 2e-4])}
    assert macro.solution(plot, 0) == {"vctrl": 2.0}
    assert macro.bipolars(plot) == ["q.xdut.x1.qnpn13g2", "q.xdut.x2.qnpn13g2"]


def test_a_plot_without_npn13g2_fails():
    class Corner:
        start, bipolars = {}, []
    with pytest.raises(BenchError, match="no npn13G2"):
        macro.remember(Corner(), {"v(vctrl)": np.array([2.0])})
    with pytest.raises(BenchError, match="no node voltages"):
        macro.solution({"i(vdda)": np.array([1e-4])})
