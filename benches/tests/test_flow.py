# ----------------------------------------------------------------------------
# test_flow.py  Known answers of the flow script's report readers
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402


# ============================================================================
# Slack
# ============================================================================

def test_slack_known_answer():
    assert flow.worst_slack((CASES / "flow_sta_slow.txt").read_text()) == (798.826, 0.3004)


def test_negative_slack_keeps_its_sign():
    assert flow.worst_slack((CASES / "flow_sta_negative.txt").read_text()) == (12.5, -0.042)


@pytest.mark.parametrize("case", ["flow_sta_unconstrained.txt", "flow_sta_garbled.txt", "flow_sta_no_hold.txt"])
def test_bad_slack_report_fails(case):
    with pytest.raises(FlowError):
        flow.worst_slack((CASES / case).read_text())


def test_slack_reported_twice_fails():
    text = (CASES / "flow_sta_slow.txt").read_text()
    with pytest.raises(FlowError):
        flow.worst_slack(text + text)


def test_empty_report_fails():
    with pytest.raises(FlowError):
        flow.worst_slack("")


# ============================================================================
# Worst over the corners
# ============================================================================

@pytest.mark.parametrize("order", [["slow", "fast"], ["fast", "slow"]])
def test_worst_takes_each_check_from_its_own_corner(order):
    slacks = {"slow": (798.8, 0.30), "fast": (799.5, 0.13)}
    assert flow.worst({corner: slacks[corner] for corner in order}) == (798.8, 0.13)


@pytest.mark.parametrize("order", [["slow", "fast"], ["fast", "slow"]])
def test_worst_of_negative_slacks(order):
    slacks = {"slow": (-1.5, 0.2), "fast": (3.0, -0.05)}
    assert flow.worst({corner: slacks[corner] for corner in order}) == (-1.5, -0.05)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow.worst({})


# ============================================================================
# Route and final metrics
# ============================================================================

def test_route_violations_add_drc_and_antenna():
    assert flow.route_violations(flow.read_metrics(CASES / "flow_route.json")) == 5


def test_final_cells_and_area():
    metrics = flow.read_metrics(CASES / "flow_final.json")
    assert flow.metric(metrics, "finish__design__instance__count__stdcell", int) == 106
    assert flow.metric(metrics, "finish__design__instance__area__stdcell") == pytest.approx(1725.49)


@pytest.mark.parametrize("case", ["flow_route_cut.json", "flow_route_no_antenna.json",
                                  "flow_route_text.json", "flow_missing.json"])
def test_bad_route_metrics_fail(case):
    with pytest.raises(FlowError):
        flow.route_violations(flow.read_metrics(CASES / case))


def test_negative_or_fractional_count_fails():
    with pytest.raises(FlowError):
        flow.metric({"count": -1}, "count", int)
    with pytest.raises(FlowError):
        flow.metric({"count": 2.5}, "count", int)


# ============================================================================
# Script
# ============================================================================

def test_failed_step_prints_no_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "Makefile").write_text("finish:\n\tfalse\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(flow, "RUN", tmp_path / "run")
    monkeypatch.setattr(flow.shutil, "which", lambda tool: "/usr/bin/" + tool)
    assert flow.main() == 1
    assert capsys.readouterr().out == ""


def test_script_prints_worst_over_corners(monkeypatch, capsys):
    result = {"route_violations": 0, "slacks": {"slow": (798.826, 0.3004), "fast": (799.5035, 0.1266)},
              "cells": 106, "area_um2": 1725.49}
    monkeypatch.setattr(flow, "run", lambda: result)
    assert flow.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[:3] == ["route_violations = 0", "setup_slack_ns = 798.8260", "hold_slack_ns = 0.1266"]
