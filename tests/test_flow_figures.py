"""OpenROAD flow figures from known and broken reports."""

import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "flow"
sys.path.insert(0, str(Path(__file__).parents[1] / "flow"))

from flow_figures import (FlowReportError, corner_slacks, final_check_violations,  # noqa: E402
                          flow_paths, route_metric_violations, route_report_violations,
                          total_power_w, worst_slacks)


def text(name):
    return (CASES / name).read_text()


def test_slacks_of_a_known_corner():
    assert corner_slacks(text("timing_slow.log"), "slow") == (13.9594, 0.2761)


def test_worst_is_taken_per_check_in_both_orders():
    slow, fast = text("timing_slow.log"), text("timing_fast.log")
    assert worst_slacks({"slow": slow, "fast": fast}) == (13.9594, 0.1168)
    assert worst_slacks({"fast": fast, "slow": slow}) == (13.9594, 0.1168)


def test_negative_slack_keeps_its_sign():
    setup, hold = worst_slacks({"slow": text("timing_slow.log"), "fast": text("timing_negative.log")})
    assert setup == pytest.approx(-0.042)
    assert hold == pytest.approx(-0.015)


def test_a_worse_path_than_the_worst_slack_line_wins():
    assert corner_slacks(text("timing_async_worse.log"), "slow") == (-0.3, 0.2761)


def test_garbled_or_wrong_corner_fails():
    with pytest.raises(FlowReportError, match="without its type or slack"):
        corner_slacks(text("timing_cut_path.log"), "slow")
    with pytest.raises(FlowReportError, match="no setup or no hold"):
        corner_slacks("corner slow\nworst slack max 1.0\nworst slack min 0.5\n", "slow")
    with pytest.raises(FlowReportError):
        corner_slacks(text("timing_garbled.log"), "slow")
    with pytest.raises(FlowReportError, match="not fast"):
        corner_slacks(text("timing_slow.log"), "fast")
    with pytest.raises(FlowReportError):
        worst_slacks({})


def test_router_report_counts():
    assert route_report_violations("") == 0
    assert route_report_violations(text("route_drc_two.rpt")) == 2
    with pytest.raises(FlowReportError):
        route_report_violations(text("route_drc_garbled.rpt"))


def test_router_metric_counts():
    assert route_metric_violations(text("route_clean.json")) == 0
    assert route_metric_violations(text("route_three.json")) == 3
    with pytest.raises(FlowReportError):
        route_metric_violations(text("route_no_count.json"))
    with pytest.raises(FlowReportError):
        route_metric_violations(text("route_clean.json")[:40])


def test_final_check_count():
    assert final_check_violations("[INFO DRT-0177] GCELLGRID\nfinal_drc_violations 7\n") == 7
    with pytest.raises(FlowReportError):
        final_check_violations("final_drc_violations none\n")
    with pytest.raises(FlowReportError):
        final_check_violations("")


def test_missing_tool_or_flow_fails(tmp_path, monkeypatch):
    import run_flow
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    with pytest.raises(SystemExit, match="FLOW_HOME"):
        run_flow.main()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit, match="missing tool make"):
        run_flow.main()


def test_flow_paths():
    printed = "SLOW_LIB_FILES: /kit/slow.lib /kit/slow_io.lib\nFAST_LIB_FILES: /kit/fast.lib \n"
    assert flow_paths(printed, "SLOW_LIB_FILES") == ["/kit/slow.lib", "/kit/slow_io.lib"]
    assert flow_paths(printed, "FAST_LIB_FILES") == ["/kit/fast.lib"]
    with pytest.raises(FlowReportError):
        flow_paths(printed, "TYP_LIB_FILES")
    with pytest.raises(FlowReportError, match="empty"):
        flow_paths("TYP_LIB_FILES: \n", "TYP_LIB_FILES")


def test_total_power_of_a_known_report():
    assert total_power_w(text("power_linear.log")) == pytest.approx(21.62606e-6)


def test_power_report_without_its_total_fails():
    broken = "\n".join(line for line in text("power_linear.log").splitlines()
                       if not line.startswith("Total"))
    with pytest.raises(FlowReportError):
        total_power_w(broken)
    with pytest.raises(FlowReportError):
        total_power_w(text("power_linear.log").replace("100.0%", "99.0%"))
