#!/usr/bin/env python3
# ============================================================================
# flow_figures.py   Slack and violations from the logic flow's reports
# ============================================================================
"""Print the figures of the routed SAR logic.

Usage:
  flow_figures.py REPORTS_DIR

REPORTS_DIR holds the flow's 6_corner_slack.rpt (flow/corner_report.tcl),
5_route_drc.rpt (detailed router) and 6_drc_count.rpt (KLayout DRC).
"""

import os
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def read(path):
    if not os.path.isfile(path):
        raise ValueError(f"missing report {path}")
    with open(path) as stream:
        return stream.read()


def corner_slacks(text):
    """{(corner, check): worst slack in ns over the path groups} from 6_corner_slack.rpt."""
    sections = re.split(r"^corner (\S+) (\S+)\s*$", text, flags=re.M)
    if sections[0].strip():
        raise ValueError("text before the first corner section")
    found = {}
    for corner, check, body in zip(sections[1::3], sections[2::3], sections[3::3]):
        if corner not in CORNERS or check not in CHECKS:
            raise ValueError(f"unknown section: corner {corner} {check}")
        if (corner, check) in found:
            raise ValueError(f"section corner {corner} {check} appears twice")
        found[(corner, check)] = worst_group_slack(body, f"corner {corner} {check}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise ValueError(f"no slack for {', '.join(missing)}")
    return found


def worst_group_slack(body, name):
    """Least slack of an OpenSTA slack_only table: a header, a rule, then GROUP SLACK rows."""
    lines = [line for line in body.splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1].strip()) != {"-"}:
        raise ValueError(f"{name}: not a slack table")
    slacks = []
    for line in lines[2:]:
        row = re.fullmatch(rf"\s*(\S+)\s+({NUMBER})\s*", line)
        if not row:
            raise ValueError(f"{name}: unparsed row {line.strip()!r}")
        slacks.append(float(row[2]))
    return min(slacks)


def router_violations(text):
    """Count of the detailed router's DRC entries; an empty report is none."""
    entries = len(re.findall(r"^\s*violation type:", text, flags=re.M))
    if not entries and text.strip():
        raise ValueError("the router's DRC report holds no violation entries but is not empty")
    return entries


def drc_count(text):
    if not re.fullmatch(r"\s*\d+\s*", text):
        raise ValueError(f"DRC count is not a number: {text.strip()[:60]!r}")
    return int(text)


def figures(reports):
    slacks = corner_slacks(read(os.path.join(reports, "6_corner_slack.rpt")))
    lines = [f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}"
             for corner in CORNERS for check in CHECKS]
    violations = (router_violations(read(os.path.join(reports, "5_route_drc.rpt")))
                  + drc_count(read(os.path.join(reports, "6_drc_count.rpt"))))
    lines.append(f"route_violations = {violations}")
    return lines


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    try:
        print("\n".join(figures(argv[1])))
    except ValueError as error:
        sys.exit(f"flow_figures: {error}")


if __name__ == "__main__":
    main(sys.argv)
