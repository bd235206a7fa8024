import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPTS))

import flow_figures  # noqa: E402


def run(slacks="flow_slacks.log", route="flow_route.log", drc="flow_drc.xml", drc_log="flow_drc_done.log"):
    argv = [sys.executable, str(SCRIPTS / "flow_figures.py"), "--slacks", str(CASES / slacks),
            "--route-log", str(CASES / route), "--drc", str(CASES / drc), "--drc-log", str(CASES / drc_log)]
    return subprocess.run(argv, capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_slacks_keep_their_corner_check_and_sign():
    slacks = flow_figures.read_slacks((CASES / "flow_slacks.log").read_text())
    assert slacks == {"setup_slack_slow_ns": 71.234, "hold_slack_slow_ns": 0.512,
                      "setup_slack_fast_ns": 80.105, "hold_slack_fast_ns": -0.037}


@pytest.mark.parametrize("case", ["flow_slacks_missing.log", "flow_slacks_garbled.log"])
def test_slacks_missing_or_garbled_fail(case):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.read_slacks((CASES / case).read_text())


def test_untimed_slack_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.read_slacks("slack slow setup 1e+30\nslack slow hold 1\nslack fast setup 1\nslack fast hold 1\n")


def test_route_count_is_the_last_pass():
    assert flow_figures.read_route_violations((CASES / "flow_route.log").read_text()) == 3
    rising = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 7.\n" \
             "[INFO DRT-0180] Post processing.\n"
    assert flow_figures.read_route_violations(rising) == 7


def test_route_log_cut_short_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.read_route_violations((CASES / "flow_route_cut.log").read_text())
    with pytest.raises(flow_figures.FigureError):
        flow_figures.read_route_violations("detailed_route\n")


def test_drc_counts_each_item():
    assert flow_figures.read_drc_report((CASES / "flow_drc.xml").read_text(), "ldo_ctrl") == {"m1.2": 2, "li.3": 1}
    assert flow_figures.read_drc_report((CASES / "flow_drc_clean.xml").read_text(), "ldo_ctrl") == {}


@pytest.mark.parametrize("case", ["flow_drc_no_rules.xml", "flow_drc_garbled.xml"])
def test_drc_report_that_did_not_run_fails(case):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.read_drc_report((CASES / case).read_text(), "ldo_ctrl")


def test_drc_report_on_another_cell_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.read_drc_report((CASES / "flow_drc.xml").read_text(), "other")


def test_figures_add_route_and_drc_violations():
    result = run()
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"setup_slack_slow_ns": 71.234, "hold_slack_slow_ns": 0.512,
                                      "setup_slack_fast_ns": 80.105, "hold_slack_fast_ns": -0.037,
                                      "route_violations": 6}


def test_figures_fail_on_a_deck_that_stopped():
    result = run(drc_log="flow_drc_cut.log")
    assert result.returncode != 0
    assert "route_violations" not in result.stdout


def test_figures_fail_on_a_missing_file():
    result = run(drc="flow_drc_absent.xml")
    assert result.returncode != 0
    assert result.stdout == ""
