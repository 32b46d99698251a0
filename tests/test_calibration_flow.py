"""Calibration flow report tests"""

from pathlib import Path

import pytest

from flow import calibration_flow as flow

CASES = Path(__file__).parent / "cases"


def corner(name):
    return flow.corner_figures(flow.read_report(CASES / f"calibration_flow_{name}.rpt"))


def test_slow_corner_figures():
    found = corner("slow")
    assert found["setup_slack_ns"] == pytest.approx(6.4677, abs=1e-4)
    assert found["hold_slack_ns"] == pytest.approx(0.2150, abs=1e-4)
    assert found["electrical_violations"] == 0
    assert found["cells"] == 883
    assert found["cell_area_um2"] == pytest.approx(10483.60, abs=0.01)
    assert found["die_area_um2"] == pytest.approx(36513.48, abs=0.01)


def test_worst_of_two_corners_in_both_orders():
    slow, fast = corner("slow"), corner("fast")
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        found = flow.worst(corners)
        assert found["setup_slack_ns"] == pytest.approx(6.4677, abs=1e-4)
        assert found["hold_slack_ns"] == pytest.approx(0.0600, abs=1e-4)
        assert found["setup_slack_fast_ns"] == pytest.approx(7.2340, abs=1e-4)
        assert found["hold_slack_slow_ns"] == pytest.approx(0.2150, abs=1e-4)
        assert found["electrical_violations"] == 2


def test_negative_slack_is_the_worst():
    slow, fast = corner("slow"), corner("fast") | {"setup_slack_ns": -0.25, "hold_slack_ns": -0.01}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        found = flow.worst(corners)
        assert found["setup_slack_ns"] == -0.25
        assert found["hold_slack_ns"] == -0.01


def test_corners_of_two_layouts_fail():
    with pytest.raises(flow.ReportError):
        flow.worst({"slow": corner("slow"), "fast": corner("fast") | {"cells": 884}})


def test_no_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.worst({})


def test_garbled_slack_fails():
    with pytest.raises(flow.ReportError):
        corner("garbled")


@pytest.mark.parametrize("change", [
    ("worst slack min 0.2150\n", ""),
    ("worst slack min 0.2150\n", "worst slack min 0.2150\nworst slack min 0.1000\n"),
    ("worst slack max 6.4677", "worst slack max INF"),
    ("unannotated_nets 0", "unannotated_nets 3"),
    ("unannotated_nets 0\n", ""),
    ("cells 883\n", ""),
    ("electrical_violations 0\n", ""),
])
def test_broken_report_fails(change):
    text = flow.read_report(CASES / "calibration_flow_slow.rpt")
    assert change[0] in text
    with pytest.raises(flow.ReportError):
        flow.corner_figures(text.replace(*change))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "timing_slow.rpt")


def test_route_violations_of_the_last_pass():
    assert flow.route_violations(flow.read_report(CASES / "calibration_flow_route.log")) == 3


def test_unfinished_route_fails():
    text = flow.read_report(CASES / "calibration_flow_route.log")
    with pytest.raises(flow.ReportError):
        flow.route_violations(text.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(flow.ReportError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_command_without_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert flow.main([str(tmp_path / "run")]) != 0
