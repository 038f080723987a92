"""Flow figure tests"""

import shutil
from pathlib import Path

import pytest

from lonket import flow

CASES = Path(__file__).parent / "cases"


def stand_in(tmp_path, monkeypatch, status=0, slack=None, route=None):
    """Point FLOW_HOME at a make file that leaves the named cases as a finished run would."""
    home = tmp_path / "orfs"
    home.mkdir()
    shutil.copy(CASES / "flow_stand_in.mk", home / "Makefile")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("STAND_IN_STATUS", str(status))
    monkeypatch.setenv("STAND_IN_SLACK", str(CASES / slack) if slack else "")
    monkeypatch.setenv("STAND_IN_ROUTE", str(CASES / route) if route else "")
    return tmp_path / "work"


def run(work, capsys):
    """Run the script's main on work, and return its status, stdout and stderr."""
    capsys.readouterr()
    status = flow.main(work)
    output = capsys.readouterr()
    print(output.err)
    return status, output.out, output.err


def printed(output):
    figures = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


# corner report

def test_corner_slack():
    print("reading a report whose worst setup is at slow and worst hold at fast")
    slacks = flow.read_corner_slack(CASES / "flow_corner_slack.rpt")
    assert slacks["slow", "setup_slack_ns"] == pytest.approx(396.321)
    assert slacks["fast", "hold_slack_ns"] == pytest.approx(0.1151)
    worst = flow.worst_slack(slacks)
    assert worst["setup_slack_ns"] == pytest.approx(396.321)
    assert worst["hold_slack_ns"] == pytest.approx(0.1151)


def test_corner_slack_other_order():
    print("reading a report whose worst setup is at fast and worst hold at slow, both negative")
    worst = flow.worst_slack(flow.read_corner_slack(CASES / "flow_corner_slack_swapped.rpt"))
    assert worst["setup_slack_ns"] == pytest.approx(-1.25)
    assert worst["hold_slack_ns"] == pytest.approx(-0.04)


@pytest.mark.parametrize("case, message", [
    ("flow_corner_slack_missing.rpt", "fast.hold_slack_ns"),
    ("flow_corner_slack_garbled.rpt", "not a number"),
    ("flow_corner_slack_unconstrained.rpt", "no path is timed"),
    ("flow_absent.rpt", "missing"),
])
def test_corner_slack_refused(case, message):
    print(f"refusing {case}")
    with pytest.raises(flow.FlowError, match=message):
        flow.read_corner_slack(CASES / case)


def test_corner_slack_unknown_line(tmp_path):
    print("refusing a typical corner and a stray line")
    path = tmp_path / "slack.rpt"
    text = (CASES / "flow_corner_slack.rpt").read_text()
    path.write_text(text + "typical.setup_slack_ns = 1.0\n")
    with pytest.raises(flow.FlowError, match="unknown figure"):
        flow.read_corner_slack(path)
    path.write_text(text + "worst slack max 396.32\n")
    with pytest.raises(flow.FlowError, match="unparsed line"):
        flow.read_corner_slack(path)
    path.write_text(text + "fast.hold_slack_ns = 5.0\n")
    with pytest.raises(flow.FlowError, match="given twice"):
        flow.read_corner_slack(path)


# route metrics

def test_route_violations():
    print("reading the final count, not the first iteration's")
    assert flow.read_route_violations(CASES / "flow_route.json") == 0
    assert flow.read_route_violations(CASES / "flow_route_violations.json") == 3


@pytest.mark.parametrize("case, message", [
    ("flow_route_no_count.json", "no detailedroute__route__drc_errors"),
    ("flow_route_garbled.json", "not JSON"),
    ("flow_absent.json", "missing"),
])
def test_route_violations_refused(case, message):
    print(f"refusing {case}")
    with pytest.raises(flow.FlowError, match=message):
        flow.read_route_violations(CASES / case)


# whole script on a stand-in flow

def test_script_prints_three_figures(tmp_path, monkeypatch, capsys):
    print("running the script on a stand-in flow")
    work = stand_in(tmp_path, monkeypatch, slack="flow_corner_slack_swapped.rpt",
                    route="flow_route_violations.json")
    status, out, err = run(work, capsys)
    assert status == 0
    assert printed(out) == {
        "setup_slack_ns": pytest.approx(-1.25),
        "hold_slack_ns": pytest.approx(-0.04),
        "route_violations": 3,
    }
    assert "2_1_floorplan" in err


@pytest.mark.parametrize("status, slack, route, message", [
    (2, "flow_corner_slack.rpt", "flow_route.json", "make finish failed"),
    (0, None, "flow_route.json", "6_corner_slack.rpt: missing"),
    (0, "flow_corner_slack.rpt", None, "5_2_route.json: missing"),
    (0, "flow_corner_slack_garbled.rpt", "flow_route.json", "not a number"),
])
def test_script_fails(tmp_path, monkeypatch, capsys, status, slack, route, message):
    print(f"expecting the script to fail with '{message}'")
    work = stand_in(tmp_path, monkeypatch, status=status, slack=slack, route=route)
    status, out, err = run(work, capsys)
    assert status == 1
    assert out == ""
    assert message in err


def test_script_without_flow_home(tmp_path, monkeypatch, capsys):
    print("expecting the script to fail without FLOW_HOME")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    status, out, err = run(tmp_path / "work", capsys)
    assert status == 1
    assert out == ""
    assert "FLOW_HOME is not set" in err


def test_script_clears_an_earlier_run(tmp_path, monkeypatch, capsys):
    print("expecting a report left by an earlier run to be cleared")
    work = stand_in(tmp_path, monkeypatch, slack="flow_corner_slack.rpt", route="flow_route.json")
    assert run(work, capsys)[0] == 0
    monkeypatch.setenv("STAND_IN_SLACK", "")
    status, out, err = run(work, capsys)
    assert status == 1
    assert "6_corner_slack.rpt: missing" in err
