"""Logic flow bench parsing"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def test_drc_markers_of_a_known_report():
    print("five markers, one on a via layer")
    assert flow.drc_markers(case("drc.rpt")) == 5


def test_clean_drc_report_is_empty():
    assert flow.drc_markers("") == 0


@pytest.mark.parametrize("name", ["drc_cut.rpt", "drc_garbled.rpt"])
def test_broken_drc_report_fails(name):
    with pytest.raises(flow.FlowFailed):
        flow.drc_markers(case(name))


def test_router_count_is_the_last_iteration():
    print("iterations with 825, 89 and 54 violations")
    assert flow.router_violations(case("route_log.txt")) == 54


def test_router_log_without_count_fails():
    with pytest.raises(flow.FlowFailed):
        flow.router_violations(case("route_log_no_count.txt"))


def test_timing_report_of_known_figures():
    result = flow.timing_report(case("timing.rpt"))
    assert result["slacks"] == {("slow", "setup"): 246.62, ("slow", "hold"): 47.59,
                                ("fast", "setup"): 532.38, ("fast", "hold"): -21.18}
    assert result["setup_clean"] is True
    assert result["antenna_nets"] == 2
    assert result["cells"] == 3594
    assert result["area_um2"] == pytest.approx(415.97, abs=1e-9)


def test_unclean_setup_check_is_reported():
    assert flow.timing_report(case("timing_unconstrained.rpt"))["setup_clean"] is False


@pytest.mark.parametrize("name", ["timing_cut.rpt", "timing_garbled.rpt", "timing_no_path.rpt"])
def test_broken_timing_report_fails(name):
    with pytest.raises(flow.FlowFailed):
        flow.timing_report(case(name))


def test_timing_report_with_a_repeated_line_fails():
    text = case("timing.rpt").replace("cells 3594\n", "cells 3594\ncells 3594\n")
    with pytest.raises(flow.FlowFailed):
        flow.timing_report(text)


@pytest.mark.parametrize("values", [{"slow": 246.62, "fast": -21.18}, {"fast": -21.18, "slow": 246.62}])
def test_worst_slack_in_either_order(values):
    assert flow.worst(values) == ("fast", -21.18)


@pytest.mark.parametrize("values", [{"slow": 12.5, "fast": 532.38}, {"fast": 532.38, "slow": 12.5}])
def test_worst_slack_at_the_slow_corner(values):
    assert flow.worst(values) == ("slow", 12.5)


def test_worst_of_no_corner_fails():
    with pytest.raises(flow.FlowFailed):
        flow.worst({})


def test_cts_slack_of_a_known_report():
    print("worst setup slack -812.35 ps after clock-tree synthesis")
    assert flow.CTS_SLACK.findall(case("cts_final.rpt")) == ["-812.35"]


def test_cts_report_without_slack_fails(tmp_path):
    (tmp_path / "4_cts_final.rpt").write_text(case("cts_final_no_slack.rpt"))
    with pytest.raises(flow.FlowFailed):
        flow.cts_slack(tmp_path)


def test_cts_slack_is_read_from_the_report(tmp_path):
    (tmp_path / "4_cts_final.rpt").write_text(case("cts_final.rpt"))
    assert flow.cts_slack(tmp_path) == pytest.approx(-812.35, abs=1e-9)
    assert flow.cts_slack(tmp_path) < flow.ROUTE_SLACK_FLOOR_PS
