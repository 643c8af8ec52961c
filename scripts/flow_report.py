# ----------------------------------------------------------------------------
# flow_report.py  slack and routing figures of the flow
# ----------------------------------------------------------------------------
"""Worst setup and hold slack over the corners' timing reports, and the
detailed router's final violation count."""

import argparse
import math
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTED = "[INFO DRT-0198] Complete detail routing."


class ReportError(Exception):
    """A report is missing, incomplete or not understood."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text().splitlines()


def corner_slack(path):
    """Setup and hold slack in ns from one corner's report."""
    found = {"max": [], "min": []}
    units = False
    for number, line in enumerate(read(path), start=1):
        text = line.strip()
        if text.startswith("[ERROR") or text.startswith("[WARNING STA"):
            raise ReportError(f"{path}:{number}: {text}")
        if text.split() == ["time", "1ns"]:
            units = True
        match = SLACK.match(text)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ReportError(f"{path}:{number}: slack {match.group(2)!r} is not a number") from None
            if not math.isfinite(value):
                raise ReportError(f"{path}:{number}: slack {match.group(2)!r} has no constrained path")
            found[match.group(1)].append(value)
    if not units:
        raise ReportError(f"{path}: no time unit of 1 ns")
    for kind in ("max", "min"):
        if len(found[kind]) != 1:
            raise ReportError(f"{path}: {len(found[kind])} lines of worst {kind} slack, one expected")
    return found["max"][0], found["min"][0]


def route_violations(path):
    """The violation count after the router's last iteration."""
    counts = []
    routed = False
    for line in read(path):
        text = line.strip()
        match = VIOLATIONS.match(text)
        if match:
            counts.append(int(match.group(1)))
        if text == ROUTED:
            routed = True
    if not routed:
        raise ReportError(f"{path}: detailed routing did not complete")
    if not counts:
        raise ReportError(f"{path}: no violation count")
    return counts[-1]


def figures(timing, route):
    if not timing:
        raise ReportError("no timing report")
    slacks = [corner_slack(path) for path in timing]
    setup = min(setup for setup, _ in slacks)
    hold = min(hold for _, hold in slacks)
    return setup, hold, route_violations(route)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", nargs="+", required=True, help="one report for each corner")
    parser.add_argument("--route", required=True, help="the detailed router's log")
    options = parser.parse_args(arguments)
    try:
        setup, hold, violations = figures(options.timing, options.route)
    except ReportError as problem:
        sys.exit(f"flow_report: {problem}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
