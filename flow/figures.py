#!/usr/bin/env python3
"""Worst slack and routing violations from a finished run of the stock flow."""

import argparse
import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
UNCONSTRAINED = 1e9     # OpenSTA gives 1e30 where nothing is constrained


class FigureError(Exception):
    pass


def corner_slack(text):
    """{(corner, check): ns} from the lines 'CORNER setup|hold SLACK' that corner_slack.tcl writes."""
    slack = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] not in CHECKS:
            raise FigureError(f"unreadable line in the slack report: '{line}'")
        try:
            value = float(words[2])
        except ValueError:
            raise FigureError(f"unreadable slack in the slack report: '{line}'") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
            raise FigureError(f"no constrained path behind '{line}'")
        slack[(words[0], words[1])] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FigureError(f"the slack report lacks {', '.join(missing)}")
    return slack


def route_violations(text):
    try:
        violations = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FigureError(f"no violation count in the route metrics ({error!r})") from None
    if isinstance(violations, bool) or not isinstance(violations, int) or violations < 0:
        raise FigureError(f"unreadable violation count {violations!r}")
    return violations


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("slack_report", help="6_corner_slack.rpt")
    parser.add_argument("route_metrics", help="5_2_route.json")
    arguments = parser.parse_args(argv)
    try:
        slack = corner_slack(read(arguments.slack_report))
        violations = route_violations(read(arguments.route_metrics))
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slack[(corner, check)]:.4f}")
    print(f"worst_slack_ns = {min(slack.values()):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
