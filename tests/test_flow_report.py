from pathlib import Path

import pytest

from scripts import flow
from scripts.flow import FlowError

CASES = Path(__file__).parent / "cases"


def test_clean_route_reads_zero():
    assert flow.route_violations(CASES / "flow_route.json") == 0


def test_open_route_reads_its_count():
    assert flow.route_violations(CASES / "flow_route_open.json") == 3


def test_route_metrics_without_the_final_count_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors__iter:0": 202}')
    with pytest.raises(FlowError):
        flow.route_violations(path)


def test_route_count_that_is_not_an_integer_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": "N/A"}')
    with pytest.raises(FlowError):
        flow.route_violations(path)


def test_truncated_metrics_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(FlowError):
        flow.route_violations(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.route_violations(tmp_path / "5_2_route.json")
    with pytest.raises(FlowError):
        flow.cell_summary(tmp_path / "6_report.json")


def test_corner_logs_read_setup_and_hold():
    text = (CASES / "flow_sta_slow.log").read_text()
    assert flow.worst_slack(text, "max", "slow") == pytest.approx(35.4907)
    assert flow.worst_slack(text, "min", "slow") == pytest.approx(0.5179)


@pytest.mark.parametrize("line", [
    "worst slack max 3.5.1",
    "worst slack max INF",
    "worst slack max",
    "worst slack max 1e+30",
    "worst slack max 2.4 ns",
])
def test_garbled_slack_fails(line):
    with pytest.raises(FlowError):
        flow.worst_slack(f"{line}\nworst slack min 0.1\n", "max", "case")


def test_missing_or_repeated_slack_fails():
    with pytest.raises(FlowError):
        flow.worst_slack("worst slack min 0.1\n", "max", "case")
    with pytest.raises(FlowError):
        flow.worst_slack("worst slack max 1.0\nworst slack max 2.0\n", "max", "case")


def test_worst_corner_picks_the_fast_one():
    assert flow.worst_corner({"slow": 0.5179, "fast": 0.0891}) == ("fast", 0.0891)


def test_worst_corner_picks_the_slow_one():
    assert flow.worst_corner({"slow": 0.0891, "fast": 0.5179}) == ("slow", 0.0891)


def test_worst_corner_takes_a_negative_slack():
    assert flow.worst_corner({"slow": -0.2, "fast": 0.3}) == ("slow", -0.2)
    assert flow.worst_corner({"slow": 0.3, "fast": -0.2}) == ("fast", -0.2)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow.worst_corner({})


def test_cell_summary_reads_count_and_area():
    assert flow.cell_summary(CASES / "flow_report.json") == (720, pytest.approx(10859.2))
