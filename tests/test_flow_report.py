"""Tests of the flow report readers."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def test_corner_slacks_known_report():
    slacks = run_flow.corner_slacks((CASES / "flow_corner_slack.rpt").read_text())
    print(slacks)
    assert slacks[("slow", "setup")] == pytest.approx(21.4876)
    assert slacks[("slow", "hold")] == pytest.approx(0.3120)
    assert slacks[("fast", "setup")] == pytest.approx(23.9012)
    assert slacks[("fast", "hold")] == pytest.approx(0.1185)


@pytest.mark.parametrize("case", ["flow_corner_slack_garbled.rpt", "flow_corner_slack_short.rpt"])
def test_corner_slacks_refuses_bad_report(case):
    with pytest.raises(ValueError):
        run_flow.corner_slacks((CASES / case).read_text())


def test_corner_slacks_refuses_empty_report():
    with pytest.raises(ValueError):
        run_flow.corner_slacks("")


def test_corner_slacks_refuses_unknown_line():
    text = (CASES / "flow_corner_slack.rpt").read_text() + "No paths found.\n"
    with pytest.raises(ValueError):
        run_flow.corner_slacks(text)


def test_route_violations_adds_drc_and_antenna():
    metrics = json.loads((CASES / "flow_route_metrics.json").read_text())
    assert run_flow.route_violations(metrics) == 5


def test_route_violations_refuses_missing_count():
    metrics = json.loads((CASES / "flow_route_metrics_missing.json").read_text())
    with pytest.raises(ValueError):
        run_flow.route_violations(metrics)


def test_route_violations_refuses_non_count():
    metrics = json.loads((CASES / "flow_route_metrics.json").read_text())
    metrics["detailedroute__route__drc_errors"] = "N/A"
    with pytest.raises(ValueError):
        run_flow.route_violations(metrics)
