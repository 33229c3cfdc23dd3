#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
VIOLATION_KEYS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)
UNCONSTRAINED = 1e20   # OpenSTA's slack with no path to time


class FigureError(Exception):
    pass


def read_slacks(text):
    """Return {(corner, 'max' or 'min'): slack_ns} from the lines 'slack CORNER max|min VALUE'."""
    slacks = {}
    for match in re.finditer(r"^slack (\S+) (max|min) (\S+)\s*$", text, re.MULTILINE):
        corner, kind, value = match.groups()
        try:
            slack = float(value)
        except ValueError as error:
            raise FigureError(f"slack {corner} {kind} is not a number: {value}") from error
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED:
            raise FigureError(f"slack {corner} {kind} is {value}, so no path was timed")
        slacks[(corner, kind)] = slack
    missing = [f"{corner} {kind}" for corner in CORNERS for kind in ("max", "min") if (corner, kind) not in slacks]
    if missing:
        raise FigureError(f"no slack for {', '.join(missing)}")
    return slacks


def read_violations(metrics):
    total = 0
    for key in VIOLATION_KEYS:
        if key not in metrics:
            raise FigureError(f"{key} is missing from the routing metrics")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FigureError(f"{key} is {value!r}, not a count")
        total += value
    return total


def figures(slack_text, route_metrics):
    slacks = read_slacks(slack_text)
    return {
        "setup_slack_ns": min(slacks[(corner, "max")] for corner in CORNERS),
        "hold_slack_ns": min(slacks[(corner, "min")] for corner in CORNERS),
        "violations": read_violations(route_metrics),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the sequencer flow's slack and violation figures.")
    parser.add_argument("--slack", required=True, help="log of flow/slack.tcl")
    parser.add_argument("--route", required=True, help="5_2_route.json of the stock flow")
    args = parser.parse_args(argv)
    try:
        with open(args.slack) as handle:
            slack_text = handle.read()
        with open(args.route) as handle:
            route_metrics = json.load(handle)
        result = figures(slack_text, route_metrics)
    except (OSError, ValueError, FigureError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
