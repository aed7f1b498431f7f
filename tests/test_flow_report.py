import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import flow_report
from flow_report import (FlowReportError, antenna_violations, electrical_violations, figures, klayout_markers,
                         power_mw, route_violations, worst_slack)

CASES = Path(__file__).resolve().parent / "cases"
FIGURES = (CASES / "flow_figures.rpt").read_text()
SLACK = "slack slow setup = {}\nslack slow hold = {}\n"


def test_slack_known_answer():
    assert worst_slack(FIGURES, "slow") == pytest.approx(0.183, abs=1e-4)
    assert worst_slack(FIGURES, "fast") == pytest.approx(-0.041, abs=1e-4)


@pytest.mark.parametrize("setup, hold, worst", [(0.5, -0.2, -0.2), (-0.2, 0.5, -0.2), (0.3, 1.2, 0.3), (1.2, 0.3, 0.3)])
def test_slack_picks_the_worse_in_either_order(setup, hold, worst):
    assert worst_slack(SLACK.format(setup, hold), "slow") == pytest.approx(worst)


@pytest.mark.parametrize("text", ["", "slack slow setup = 1.0\n", "slack slow setup = 1.0\nslack slow hold = INF\n",
                                  SLACK.format(1.0, 0.2) + "slack slow hold = 0.3\n"])
def test_slack_missing_or_garbled_fails(text):
    with pytest.raises(FlowReportError):
        worst_slack(text, "slow")


def test_power_known_answer():
    assert power_mw(FIGURES) == pytest.approx(0.25, rel=1e-3)


@pytest.mark.parametrize("text", ["", FIGURES.replace("2.50e-04 100.0%", "2.50e-04"),
                                  FIGURES.replace("2.50e-04 100.0%", "5.00e-04 100.0%")])
def test_power_missing_or_garbled_fails(text):
    with pytest.raises(FlowReportError):
        power_mw(text)


def test_violation_counts_known_answer():
    assert route_violations((CASES / "flow_route_drc.rpt").read_text(), (CASES / "flow_route.log").read_text()) == 2
    assert antenna_violations((CASES / "flow_route.log").read_text()) == 2
    assert klayout_markers((CASES / "flow_drc.lyrdb").read_text()) == (3, 2)
    assert electrical_violations((CASES / "flow_finish.rpt").read_text()) == 3


def test_clean_route_needs_the_log_count():
    assert route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0
    with pytest.raises(FlowReportError):
        route_violations("", "")


def test_route_report_and_log_must_agree():
    with pytest.raises(FlowReportError):
        route_violations((CASES / "flow_route_drc.rpt").read_text(), "Number of violations = 0.\n")


@pytest.mark.parametrize("text", ["", "[INFO ANT-0002] Found 1 net violations.\n"])
def test_antenna_report_garbled_fails(text):
    with pytest.raises(FlowReportError):
        antenna_violations(text)


@pytest.mark.parametrize("text", ["", "<report-database><items>", "<other/>", "<report-database><items/></report-database>",
                                  "<report-database><categories/><items><item/></items></report-database>"])
def test_klayout_report_garbled_fails(text):
    with pytest.raises(FlowReportError):
        klayout_markers(text)


def test_electrical_count_garbled_fails():
    with pytest.raises(FlowReportError):
        electrical_violations((CASES / "flow_finish.rpt").read_text().replace("fanout violation count 1", "fanout violation count -"))
    with pytest.raises(FlowReportError):
        electrical_violations(FIGURES)


def work_tree(root):
    base = Path("ihp-sg13g2/dll_logic/base")
    (root / "reports" / base).mkdir(parents=True)
    (root / "logs" / base).mkdir(parents=True)
    shutil.copy(CASES / "flow_figures.rpt", root / "figures.rpt")
    shutil.copy(CASES / "flow_route_drc.rpt", root / "reports" / base / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.log", root / "logs" / base / "5_2_route.log")
    shutil.copy(CASES / "flow_drc.lyrdb", root / "reports" / base / "6_drc.lyrdb")
    shutil.copy(CASES / "flow_finish.rpt", root / "reports" / base / "6_finish.rpt")
    return root / "reports" / base


def test_figures_add_every_violation(tmp_path):
    work_tree(tmp_path)
    result = figures(tmp_path)
    assert result["violations"] == 2 + 2 + 3 + 3
    assert result["density_markers"] == 2
    assert result["slack_slow_ns"] == pytest.approx(0.183, abs=1e-4)
    assert result["slack_fast_ns"] == pytest.approx(-0.041, abs=1e-4)
    assert result["power_mw"] == pytest.approx(0.25, rel=1e-3)


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "6_drc.lyrdb", "6_finish.rpt"])
def test_missing_report_fails(tmp_path, capsys, name):
    (work_tree(tmp_path) / name).unlink()
    assert flow_report.main(["flow_report.py", str(tmp_path)]) == 1
    assert "violations" not in capsys.readouterr().out


def test_missing_route_log_fails(tmp_path):
    (work_tree(tmp_path).parent.parent.parent.parent / "logs/ihp-sg13g2/dll_logic/base/5_2_route.log").unlink()
    with pytest.raises(FlowReportError):
        figures(tmp_path)
