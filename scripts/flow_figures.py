#!/usr/bin/env python3
# ============================================================================
# flow_figures.py    slack and route figures from the flow's reports
# ============================================================================
"""Worst slack and routing violations of an OpenROAD-flow-scripts run.

Setup slack is the 'worst slack max' line of the finish report. Hold slack is
the lowest slack among the paths under its 'report_checks -path_delay min'
heading. Both are taken over every corner that the flow loaded. The violation
count is the detailed router's last 'Number of violations' line, which must
agree with the entries of its DRC report.
"""

import argparse
import re
import sys

NUMBER = r"(-?\d+(?:\.\d+)?)"
WORST_SETUP = re.compile(rf"^\s*worst slack max\s+{NUMBER}\s*$")
PATH_SLACK = re.compile(rf"^\s*{NUMBER}\s+slack \((?:MET|VIOLATED)\)\s*$")
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)")
DRC_ENTRY = re.compile(r"^\s*violation type:")
RULE = re.compile(r"^=+$")


class ReportError(ValueError):
    """A report is missing or lacks a line that a figure needs."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_lines(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error


def sections(lines):
    """Heading and body of each ruled section of a finish report."""
    parts = {}
    heading = None
    index = 0
    while index < len(lines):
        if RULE.match(lines[index].strip()) and index + 2 < len(lines):
            heading = lines[index + 1].strip()
            parts[heading] = []
            index += 3
            continue
        if heading is not None:
            parts[heading].append(lines[index])
        index += 1
    return parts


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def slack_figures(path):
    """Worst setup and hold slack in ns from the finish report."""
    parts = sections(read_lines(path))

    setup = None
    for heading, body in parts.items():
        if heading.endswith("report_worst_slack"):
            for line in body:
                match = WORST_SETUP.match(line)
                if match:
                    setup = float(match.group(1))
    if setup is None:
        raise ReportError(f"{path}: no 'worst slack max' line")

    hold = None
    for heading, body in parts.items():
        if heading.endswith("report_checks -path_delay min"):
            slacks = [float(match.group(1)) for match in map(PATH_SLACK.match, body) if match]
            if slacks:
                hold = min(slacks)
    if hold is None:
        raise ReportError(f"{path}: no slack line under 'report_checks -path_delay min'")

    return setup, hold


def route_violations(log_path, drc_path):
    """Violations left by the detailed router."""
    counts = [int(match.group(1)) for match in map(ROUTER_COUNT.search, read_lines(log_path)) if match]
    if not counts:
        raise ReportError(f"{log_path}: no 'Number of violations' line")
    final = counts[-1]

    drc_lines = read_lines(drc_path)
    entries = sum(1 for line in drc_lines if DRC_ENTRY.match(line))
    if entries == 0 and any(line.strip() for line in drc_lines):
        raise ReportError(f"{drc_path}: text that holds no 'violation type' entry")
    if entries != final:
        raise ReportError(f"{drc_path}: {entries} entries, but the router's log ends on {final}")
    return final


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--finish", required=True, help="6_finish.rpt")
    parser.add_argument("--route-log", required=True, help="5_2_route.log")
    parser.add_argument("--drc", required=True, help="5_route_drc.rpt")
    arguments = parser.parse_args(argv)

    try:
        setup, hold = slack_figures(arguments.finish)
        violations = route_violations(arguments.route_log, arguments.drc)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.2f}")
    print(f"hold_slack_ns = {hold:.2f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
