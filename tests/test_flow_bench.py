from pathlib import Path

import pytest

from testbench import BenchError
from testbench.flow_bench import read_report, route_violations, sta_figures

CASES = Path(__file__).parent / "cases"


# ROUTING LOG

def test_route_violations_takes_the_last_count():
    assert route_violations(read_report(CASES / "flow_route.log")) == 0


def test_route_violations_rejects_an_unfinished_route():
    with pytest.raises(BenchError, match="did not complete"):
        route_violations(read_report(CASES / "flow_route_unfinished.log"))


def test_route_violations_rejects_a_log_without_counts():
    text = read_report(CASES / "flow_route.log").replace("DRT-0199", "DRT-0000")
    with pytest.raises(BenchError, match="no violation count"):
        route_violations(text)


# TIMING LOG

def test_sta_figures_from_a_good_log():
    figures = sta_figures(read_report(CASES / "flow_sta.log"))
    assert figures["setup_slack_ns"] == pytest.approx(0.1842)
    assert figures["hold_slack_ns"] == pytest.approx(0.6269)
    assert figures["registers"] == 7
    assert figures["falling_edge_registers"] == 1
    assert figures["cells"] == 19
    assert figures["core_area_um2"] == pytest.approx(2432.33, abs=0.01)


def test_missing_report_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read_report(tmp_path / "sta_slow.log")


def test_missing_slack_line_fails():
    with pytest.raises(BenchError, match="0 lines for hold_slack_ns"):
        sta_figures(read_report(CASES / "flow_sta_no_hold.log"))


def test_garbled_slack_fails():
    with pytest.raises(BenchError, match="'0.18-42' is not a number"):
        sta_figures(read_report(CASES / "flow_sta_garbled.log"))


def test_unconstrained_slack_fails():
    text = read_report(CASES / "flow_sta.log").replace("worst slack min 0.6269", "worst slack min INF")
    with pytest.raises(BenchError, match="not a number"):
        sta_figures(text)
