#!/usr/bin/env python3
# ============================================================================
# flow_figures.py   Reads the flow's reports into three figures
# ============================================================================
# Usage: flow_figures.py ROUTE_JSON DRC_LYRDB SLACK_RPT [CORNER ...]
# Anything missing or not understood exits 2 with nothing on stdout.

import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree

DEFAULT_CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Router faults: shorts and spacing left by the detailed router, and nets
# that break the antenna rule
ROUTE_KEYS = ("detailedroute__route__drc_errors",
              "detailedroute__antenna__violating__nets")

# Rules of the KLayout deck that judge the density of a whole chip (global,
# or in 800 um windows); a block of 140 um can't meet them on its own
CHIP_DENSITY = re.compile(r"^(AFil\.g/g1|AFil\.g2/g3|GFil\.g|M[1-5]\.j/k|"
                          r"M[1-5]Fil\.h/k|TM[12]\.c/d)$")

RULE = re.compile(r"^[=-]{10,}$")
GROUP_HEADER = re.compile(r"^Group\s+Slack$")
GROUP_LINE = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
SECTION = re.compile(r"^(\S+) (\S+)$")


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Route and DRC
# ----------------------------------------------------------------------------

def route_faults(path):
    try:
        with open(path, encoding="utf-8") as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}")
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        # bool is an int in Python, and no count
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


def drc_markers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{path}: {error}")
    if root.tag != "report-database" or root.find("items") is None:
        raise ReportError(f"{path}: not a KLayout marker database")
    counted = 0
    left_out = {}
    for item in root.iter("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        text = (item.findtext("multiplicity") or "1").strip()
        if not category or not text.isdigit():
            raise ReportError(f"{path}: a marker without a rule or a count")
        if CHIP_DENSITY.match(category):
            left_out[category] = left_out.get(category, 0) + int(text)
        else:
            counted += int(text)
    if left_out:
        names = ", ".join(sorted(left_out))
        print(f"flow_figures: {sum(left_out.values())} chip density markers "
              f"left out ({names})", file=sys.stderr)
    return counted


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

# {(corner, check): [slack, ...]} from sections of the form
#   ====  /  CORNER CHECK  /  ----  /  Group Slack  /  ----  /  GROUP SLACK ...
def slack_sections(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line.strip() for line in handle]
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: {error}")

    sections = {}
    key = None
    state = "between"
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        if not line:
            continue
        if line.startswith("=") and RULE.match(line):
            state = "title"
            key = None
            continue
        if state == "title":
            match = SECTION.match(line)
            if not match or match.group(2) not in CHECKS:
                raise ReportError(f"{where}: '{line}' is no CORNER CHECK title")
            key = (match.group(1), match.group(2))
            if key in sections:
                raise ReportError(f"{where}: {key[0]} {key[1]} a second time")
            sections[key] = []
            state = "rule"
        elif state == "rule" and RULE.match(line):
            state = "header"
        elif state == "header" and GROUP_HEADER.match(line):
            state = "header_rule"
        elif state == "header_rule" and RULE.match(line):
            state = "groups"
        elif state == "groups" and line == "No paths found.":
            continue
        elif state == "groups":
            match = GROUP_LINE.match(line)
            if not match:
                raise ReportError(f"{where}: '{line}' is no path group's slack")
            slack = float(match.group(2))
            if not math.isfinite(slack):
                raise ReportError(f"{where}: slack {match.group(2)}")
            sections[key].append(slack)
        else:
            raise ReportError(f"{where}: '{line}' is not understood")
    return sections


def worst_slack(sections, corners, check, path):
    worst = None
    for corner in corners:
        slacks = sections.get((corner, check))
        if slacks is None:
            raise ReportError(f"{path}: no {check} section for the corner {corner}")
        if not slacks:
            raise ReportError(f"{path}: no path is timed for {check} at {corner}")
        low = min(slacks)
        worst = low if worst is None else min(worst, low)
    return worst


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) < 4:
        print("usage: flow_figures.py ROUTE_JSON DRC_LYRDB SLACK_RPT [CORNER ...]",
              file=sys.stderr)
        return 2
    route_json, drc_lyrdb, slack_rpt = argv[1:4]
    corners = tuple(argv[4:]) or DEFAULT_CORNERS
    try:
        violations = route_faults(route_json) + drc_markers(drc_lyrdb)
        sections = slack_sections(slack_rpt)
        setup = worst_slack(sections, corners, "setup", slack_rpt)
        hold = worst_slack(sections, corners, "hold", slack_rpt)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 2
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
