# =============================================================================
# test_flow.py     Stock-flow figures, their reports and their failures
# =============================================================================

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import flow  # noqa: E402

CASES  = ROOT / "tests" / "cases"
CORNER = (CASES / "flow_corner.txt").read_text()


def corner(**values):
    """A corner's figures, as corner_figures() gives them, with some replaced."""
    found = flow.corner_figures(CORNER)
    found.update(values)
    return found


# -----------------------------------------------------------------------------
# Corner figures
# -----------------------------------------------------------------------------

def test_corner_figures_of_a_known_log():
    found = flow.corner_figures(CORNER)
    assert found["setup_slack_ns"] == pytest.approx(2.1895)
    assert found["hold_slack_ns"] == pytest.approx(0.7958)
    assert found["power_uw"] == pytest.approx(365.284)
    assert found["cells"] == 260
    assert found["derate_early_pct"] == pytest.approx(4.998)


@pytest.mark.parametrize("name", flow.CORNER_FIGURES)
def test_a_missing_corner_figure_fails(name):
    text = "\n".join(line for line in CORNER.splitlines()
                     if not line.startswith(name + " "))
    with pytest.raises(flow.FlowError, match=name):
        flow.corner_figures(text)


def test_a_garbled_slack_fails():
    text = CORNER.replace("setup_slack_ns = 2.1895", "setup_slack_ns = INF")
    with pytest.raises(flow.FlowError, match="setup_slack_ns"):
        flow.corner_figures(text)


def test_a_figure_printed_twice_fails():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.corner_figures(CORNER + "hold_slack_ns = 0.1\n")


def test_unconstrained_ports_fail():
    text = CORNER.replace("setup_warnings = 0", "setup_warnings = 1")
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.corner_figures(text)


def test_nets_without_parasitics_fail():
    text = CORNER.replace("unannotated_nets = 0", "unannotated_nets = 2")
    with pytest.raises(flow.FlowError, match="parasitics"):
        flow.corner_figures(text)


def test_an_untimed_design_fails():
    text = CORNER.replace("hold_slack_ns = 0.7958", "hold_slack_ns = 1e+30")
    with pytest.raises(flow.FlowError, match="no path"):
        flow.corner_figures(text)


# -----------------------------------------------------------------------------
# Route violations
# -----------------------------------------------------------------------------

def test_route_violations_add_drc_and_antenna():
    assert flow.route_violations(CASES / "flow_route.json", CASES / "flow_drc.rpt") == 3


def test_a_report_that_disagrees_fails(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.route_violations(CASES / "flow_route.json", report)


@pytest.mark.parametrize("key", [flow.DRC_ERRORS, flow.ANTENNA_NETS])
def test_missing_route_metrics_fail(tmp_path, key):
    values = json.loads((CASES / "flow_route.json").read_text())
    del values[key]
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps(values))
    with pytest.raises(flow.FlowError, match=key):
        flow.route_violations(metrics, CASES / "flow_drc.rpt")


def test_garbled_route_metrics_fail(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 2,')
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, CASES / "flow_drc.rpt")


def test_a_missing_drc_report_fails(tmp_path):
    with pytest.raises(OSError):
        flow.route_violations(CASES / "flow_route.json", tmp_path / "none.rpt")


# -----------------------------------------------------------------------------
# Worst figures
# -----------------------------------------------------------------------------

def corners(slow, fast):
    return {"slow": slow, "fast": fast,
            "typical": corner(power_uw=475.6, setup_slack_ns=9.0, hold_slack_ns=9.0)}


def test_summary_takes_each_corner_worst_in_both_orders():
    first = flow.summary(0, corners(corner(setup_slack_ns=2.0, hold_slack_ns=0.8),
                                    corner(setup_slack_ns=-0.3, hold_slack_ns=0.4)))
    assert first["slack_slow_ns"] == pytest.approx(0.8)
    assert first["slack_fast_ns"] == pytest.approx(-0.3)
    second = flow.summary(0, corners(corner(setup_slack_ns=0.8, hold_slack_ns=2.0),
                                     corner(setup_slack_ns=0.4, hold_slack_ns=-0.3)))
    assert second["slack_slow_ns"] == pytest.approx(0.8)
    assert second["slack_fast_ns"] == pytest.approx(-0.3)


def test_summary_keeps_corners_apart():
    found = flow.summary(0, corners(corner(setup_slack_ns=1.5, hold_slack_ns=1.2),
                                    corner(setup_slack_ns=3.0, hold_slack_ns=0.25)))
    assert found["slack_slow_ns"] == pytest.approx(1.2)
    assert found["slack_fast_ns"] == pytest.approx(0.25)


def test_summary_takes_the_smallest_derate_in_both_orders():
    low_late = corners(corner(derate_late_pct=2.5, derate_early_pct=5.0), corner())
    low_early = corners(corner(), corner(derate_late_pct=5.0, derate_early_pct=2.5))
    assert flow.summary(0, low_late)["derate_pct"] == pytest.approx(2.5)
    assert flow.summary(0, low_early)["derate_pct"] == pytest.approx(2.5)


def test_summary_takes_power_from_the_typical_corner():
    found = flow.summary(4, corners(corner(), corner(power_uw=900.0)))
    assert found["power_uw"] == pytest.approx(475.6)
    assert found["route_violations"] == 4


# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------

def test_a_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(flow.FlowError, match="not found"):
        flow.environment()


def test_an_unset_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.environment()


def test_a_failing_step_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="failed"):
        flow.run(["false"], tmp_path / "step.log", {"PATH": "/usr/bin:/bin"})


def test_main_prints_nothing_when_the_flow_cannot_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert flow.main(["--out", str(tmp_path / "out")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "flow:" in captured.err
