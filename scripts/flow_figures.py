#!/usr/bin/env python3
"""Figures of the routed ldo_ctrl from the flow's logs and the KLayout DRC report."""

import argparse
import math
import re
import sys
from xml.etree import ElementTree


class FigureError(Exception):
    pass


SLACK_LINE = re.compile(r"^slack (slow|fast) (setup|hold) (\S+)\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")

# One rule each of the front end, the back end and the grid, so that a deck run with a part
# switched off fails
EXPECTED_RULES = {"poly.1a", "m5.1", "m1_OFFGRID"}


def read_slacks(text):
    slacks = {}
    for line in text.splitlines():
        found = SLACK_LINE.match(line)
        if not found:
            continue
        corner, check, value = found.groups()
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"slack {corner} {check} is '{value}'") from None
        # OpenSTA gives a huge slack where no path is timed
        if not math.isfinite(number) or abs(number) >= 1e29:
            raise FigureError(f"slack {corner} {check} is {value}, so nothing was timed")
        key = f"{check}_slack_{corner}_ns"
        if key in slacks:
            raise FigureError(f"{key} is given twice")
        slacks[key] = number
    missing = [f"{check}_slack_{corner}_ns" for corner in ("slow", "fast") for check in ("setup", "hold")
               if f"{check}_slack_{corner}_ns" not in slacks]
    if missing:
        raise FigureError(f"no {', '.join(missing)} in the slack report")
    return slacks


def read_route_violations(text):
    # Each pass of the detailed router reports a count, and the last is the routed design's.
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise FigureError("the detailed-route log gives no violation count")
    if "Post processing" not in text[text.rfind("Number of violations"):]:
        raise FigureError("the detailed-route log stops before the router finished")
    return int(counts[-1])


def read_drc_report(text, top):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FigureError(f"the DRC report is not readable: {error}") from None
    if root.tag != "report-database":
        raise FigureError("the DRC report is no KLayout report database")
    if root.findtext("top-cell") != top:
        raise FigureError(f"the DRC report is on {root.findtext('top-cell')!r}, not {top}")
    rules = {category.findtext("name") for category in root.iterfind("categories/category")}
    if root.find("items") is None or EXPECTED_RULES - rules:
        raise FigureError(f"the DRC report lacks the rules {sorted(EXPECTED_RULES - rules)}, so the deck did not run whole")
    violations = {}
    for item in root.iterfind("items/item"):
        rule = (item.findtext("category") or "").strip("'\"")
        violations[rule] = violations.get(rule, 0) + 1
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slacks", required=True, help="log of flow/slacks.tcl")
    parser.add_argument("--route-log", required=True, help="log of the detailed-route stage")
    parser.add_argument("--drc", required=True, help="KLayout report database of the kit's deck")
    parser.add_argument("--drc-log", required=True, help="KLayout's log of that run")
    parser.add_argument("--top", default="ldo_ctrl")
    args = parser.parse_args(argv)

    try:
        with open(args.slacks) as handle:
            slacks = read_slacks(handle.read())
        with open(args.route_log) as handle:
            routed = read_route_violations(handle.read())
        with open(args.drc_log) as handle:
            # The kit's deck ends its log with the memory it gives back
            if not re.search(r"\nrelease 20", handle.read()):
                raise FigureError(f"the KLayout deck stopped early, see {args.drc_log}")
        with open(args.drc) as handle:
            drc = read_drc_report(handle.read(), args.top)
    except (OSError, FigureError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for key in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{key} = {slacks[key]:.3f}")
    for rule, count in sorted(drc.items()):
        print(f"drc {rule}: {count}", file=sys.stderr)
    print(f"route_violations = {routed + sum(drc.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
