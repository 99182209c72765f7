import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_slack_is_the_worse_corner():
    assert flow_figures.worst_slacks(case("flow_slack_clean.rpt")) == (38.9606, 0.1914)


def test_negative_slack_comes_through():
    assert flow_figures.worst_slacks(case("flow_slack_negative.rpt")) == (-1.25, -0.03)


@pytest.mark.parametrize("name", ["flow_slack_no_fast.rpt", "flow_slack_garbled.rpt",
                                  "flow_slack_unconstrained.rpt"])
def test_bad_slack_report_is_an_error(name):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.worst_slacks(case(name))


def test_empty_slack_report_is_an_error():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.worst_slacks("")


def test_route_violations_counted():
    assert flow_figures.route_violations(case("flow_route_drc_two.rpt"), case("flow_route_log_two.txt")) == 2


def test_clean_route():
    assert flow_figures.route_violations("", case("flow_route_log_clean.txt")) == 0


def test_route_report_and_log_disagree():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_violations("", case("flow_route_log_two.txt"))


def test_route_without_log_count():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_violations("", "")


def test_garbled_route_report():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_violations(case("flow_route_drc_garbled.rpt"), case("flow_route_log_two.txt"))


def test_design_figures():
    assert flow_figures.design_figures(case("flow_metrics.json")) == (239, 10001.0)


def test_design_figures_missing_core_area():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.design_figures(case("flow_metrics_no_core.json"))


def test_missing_report_exits_non_zero(tmp_path, capsys):
    sys.argv = ["flow_figures.py", str(tmp_path)]
    assert flow_figures.main() == 1
    assert capsys.readouterr().out == ""
