import json

import pytest

import flow_figures

SLACK_LOG = """OpenROAD 2.0
[INFO ODB-0227] LEF file: sky130_fd_sc_hd.tlef
slack slow max 3.0651
slack slow min 0.6894
slack fast max 4.3014
slack fast min 0.2095
"""

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 6,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0,
    "detailedroute__antenna__violating__pins": 0,
}


def test_worst_over_both_corners():
    result = flow_figures.figures(SLACK_LOG, ROUTE)
    assert result["setup_slack_ns"] == pytest.approx(3.0651)
    assert result["hold_slack_ns"] == pytest.approx(0.2095)
    assert result["violations"] == 0


def test_violations_add_up_and_ignore_the_iterations():
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__pins": 1})
    assert flow_figures.figures(SLACK_LOG, route)["violations"] == 3


def test_negative_slack_is_kept():
    log = SLACK_LOG.replace("slack fast min 0.2095", "slack fast min -0.0400")
    assert flow_figures.figures(log, ROUTE)["hold_slack_ns"] == pytest.approx(-0.04)


@pytest.mark.parametrize("line", ["slack slow max 3.0651", "slack fast min 0.2095"])
def test_missing_corner_fails(line):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(SLACK_LOG.replace(line + "\n", ""), ROUTE)


@pytest.mark.parametrize("value", ["nan", "1e+30", "-1e+30", "inf", "abc"])
def test_unread_slack_fails(value):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(SLACK_LOG.replace("0.6894", value), ROUTE)


@pytest.mark.parametrize("key", sorted(flow_figures.VIOLATION_KEYS))
def test_missing_violation_count_fails(key):
    route = {name: value for name, value in ROUTE.items() if name != key}
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(SLACK_LOG, route)


@pytest.mark.parametrize("value", [None, "0", 1.5, -1, True])
def test_violation_count_that_is_no_count_fails(value):
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": value})
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(SLACK_LOG, route)


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "slack.log").write_text(SLACK_LOG)
    (tmp_path / "route.json").write_text(json.dumps(ROUTE))
    assert flow_figures.main(["--slack", str(tmp_path / "slack.log"), "--route", str(tmp_path / "route.json")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 3.065",
        "hold_slack_ns = 0.209",
        "violations = 0",
    ]


@pytest.mark.parametrize("broken", ["missing", "empty", "bad json"])
def test_main_fails_and_prints_no_figure(tmp_path, capsys, broken):
    (tmp_path / "slack.log").write_text(SLACK_LOG)
    if broken == "empty":
        (tmp_path / "route.json").write_text("")
    elif broken == "bad json":
        (tmp_path / "route.json").write_text("{\"detailedroute__route__drc_errors\": ")
    assert flow_figures.main(["--slack", str(tmp_path / "slack.log"), "--route", str(tmp_path / "route.json")]) == 1
    assert capsys.readouterr().out == ""


def test_main_with_no_slack_lines_fails(tmp_path, capsys):
    (tmp_path / "slack.log").write_text("[ERROR STA-0500] read_spef failed\n")
    (tmp_path / "route.json").write_text(json.dumps(ROUTE))
    assert flow_figures.main(["--slack", str(tmp_path / "slack.log"), "--route", str(tmp_path / "route.json")]) == 1
    assert capsys.readouterr().out == ""
