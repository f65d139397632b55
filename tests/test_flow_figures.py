# ============================================================================
# test_flow_figures.py    known reports and missing lines for flow_figures.py
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402

SCRIPT = ROOT / "scripts" / "flow_figures.py"
FINISH = CASES / "decoder_finish.rpt"
ROUTE_LOG = CASES / "decoder_route.log"
ROUTE_DRC = CASES / "decoder_route_drc.rpt"


def run(finish=FINISH, route_log=ROUTE_LOG, drc=ROUTE_DRC):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--finish", str(finish),
         "--route-log", str(route_log), "--drc", str(drc)],
        capture_output=True, text=True, check=False)


def without(source, text, target):
    """Copy of a case with every line that holds text removed."""
    lines = source.read_text().splitlines(keepends=True)
    target.write_text("".join(line for line in lines if text not in line))
    return target


# ----------------------------------------------------------------------------
# Known reports
# ----------------------------------------------------------------------------

def test_known_run_prints_three_figures():
    result = run()
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 4.46",
        "hold_slack_ns = 1.82",
        "route_violations = 0",
    ]


def test_hold_is_lowest_over_path_groups(tmp_path):
    text = FINISH.read_text()
    heading = "finish report_checks -path_delay min\n"
    rule = "-" * 74 + "\n"
    extra = ("Path Group: asynchronous\nPath Type: min\nCorner: fast\n\n"
             "                                 -0.12   slack (VIOLATED)\n\n")
    assert text.count(heading + rule) == 1
    report = tmp_path / "finish.rpt"
    report.write_text(text.replace(heading + rule, heading + rule + extra))
    assert flow_figures.slack_figures(report) == (4.46, -0.12)


def test_router_count_matches_drc_entries(tmp_path):
    log = tmp_path / "route.log"
    log.write_text(ROUTE_LOG.read_text() + "[INFO DRT-0199]   Number of violations = 2.\n")
    assert flow_figures.route_violations(log, CASES / "route_drc_two.rpt") == 2


# ----------------------------------------------------------------------------
# Missing or unparsed lines
# ----------------------------------------------------------------------------

def test_missing_setup_line_fails(tmp_path):
    result = run(finish=without(FINISH, "worst slack max", tmp_path / "finish.rpt"))
    assert result.returncode != 0
    assert "worst slack max" in result.stderr
    assert result.stdout == ""


def test_missing_hold_path_fails(tmp_path):
    lines = FINISH.read_text().splitlines(keepends=True)
    start = lines.index("finish report_checks -path_delay min\n")
    end = lines.index("finish report_checks -path_delay max\n")
    body = [line for line in lines[start:end] if "slack (" not in line]
    report = tmp_path / "finish.rpt"
    report.write_text("".join(lines[:start] + body + lines[end:]))
    with pytest.raises(flow_figures.ReportError, match="path_delay min"):
        flow_figures.slack_figures(report)


def test_missing_router_count_fails(tmp_path):
    result = run(route_log=without(ROUTE_LOG, "Number of violations", tmp_path / "route.log"))
    assert result.returncode != 0
    assert "Number of violations" in result.stderr


def test_drc_report_that_disagrees_fails():
    with pytest.raises(flow_figures.ReportError, match="ends on 0"):
        flow_figures.route_violations(ROUTE_LOG, CASES / "route_drc_two.rpt")


def test_missing_report_fails(tmp_path):
    result = run(finish=tmp_path / "absent.rpt")
    assert result.returncode != 0
    assert "absent.rpt" in result.stderr
