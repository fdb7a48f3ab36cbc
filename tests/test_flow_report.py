"""Tests of the flow report reader on report excerpts with known answers."""

import shutil
from pathlib import Path

import pytest

from pestac import flow_report
from pestac.flow_report import ReportError

CASES = Path(__file__).parent / "cases" / "flow"
REPORTS = flow_report.REPORTS


def slack_case(name):
    return flow_report.worst_slack((CASES / name).read_text())


def test_known_run(capsys):
    assert flow_report.main([str(CASES / "run")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 4",
        "setup_slack_ns = 0.2478",
        "hold_slack_ns = 0.1324",
    ]


def test_worst_of_each_section():
    worst = slack_case("corner_slack_slow_setup_worst.rpt")
    assert worst == {
        ("slow", "setup"): 0.2478,
        ("slow", "hold"): 0.5951,
        ("fast", "setup"): 3.1950,
        ("fast", "hold"): 0.1324,
    }


def test_worst_corner_in_either_order(tmp_path):
    slow_first = flow_report.figures(CASES / "run")
    assert (slow_first["setup_slack_ns"], slow_first["hold_slack_ns"]) == (0.2478, 0.1324)

    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    shutil.copy(CASES / "corner_slack_fast_setup_violated.rpt", run / REPORTS / "6_corner_slack.rpt")
    fast_first = flow_report.figures(run)
    assert (fast_first["setup_slack_ns"], fast_first["hold_slack_ns"]) == (-0.0425, 0.0607)


def test_violated_slack_keeps_its_sign():
    worst = slack_case("corner_slack_fast_setup_violated.rpt")
    assert worst["fast", "setup"] == -0.0425
    assert worst["slow", "hold"] == 0.0607


@pytest.mark.parametrize("name", [
    "corner_slack_no_fast_hold.rpt",
    "corner_slack_garbled.rpt",
    "corner_slack_swapped_sign.rpt",
    "corner_slack_wrong_section.rpt",
])
def test_bad_slack_report_fails(name):
    with pytest.raises(ReportError):
        slack_case(name)


def test_route_drc_count():
    assert flow_report.route_drc_count((CASES / "run" / REPORTS / "5_route_drc.rpt").read_text()) == 2
    assert flow_report.route_drc_count("") == 0
    with pytest.raises(ReportError):
        flow_report.route_drc_count("violation type: Short\nsomething else\n")


@pytest.mark.parametrize("damage", [
    "failed flow",
    "no flow log",
    "no finish report",
    "no slew count",
    "no route log",
    "garbled DRC count",
])
def test_damaged_run_fails(tmp_path, capsys, damage):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    finish = run / REPORTS / "6_finish.rpt"
    if damage == "failed flow":
        (run / "flow.log").write_text("make: *** [Makefile:537: route] Error 1\nexit status 2\n")
    elif damage == "no flow log":
        (run / "flow.log").unlink()
    elif damage == "no finish report":
        finish.unlink()
    elif damage == "no slew count":
        finish.write_text(finish.read_text().replace("max slew violation count 1", ""))
    elif damage == "no route log":
        (run / flow_report.LOGS / "5_2_route.log").unlink()
    elif damage == "garbled DRC count":
        (run / REPORTS / "6_drc_count.rpt").write_text("zero\n")

    assert flow_report.main([str(run)]) != 0
    assert capsys.readouterr().out == ""
