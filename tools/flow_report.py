"""Figures of the wrapper's flow: routing violations and the worst slack over both corners."""

import argparse
import json
import re
import sys

CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"^corner (\S+) (setup|hold)_slack_ns (\S+)\s*$")


def worst_slacks(text):
    """Worst setup and hold slack in ns over both corners, from the lines that report.tcl prints."""
    slacks = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line)
        if not match:
            continue
        corner, check, value = match.groups()
        if corner not in CORNERS:
            raise ValueError(f"unknown corner {corner!r}")
        if (corner, check) in slacks:
            raise ValueError(f"{check} slack of corner {corner} is reported twice")
        try:
            slacks[corner, check] = float(value)
        except ValueError:
            raise ValueError(f"{check} slack of corner {corner} is not a number: {value!r}") from None
        if slacks[corner, check] != slacks[corner, check] or abs(slacks[corner, check]) == float("inf"):
            raise ValueError(f"{check} slack of corner {corner} is {value}, so nothing was timed")
    missing = [f"{check} at {corner}" for corner in CORNERS for check in ("setup", "hold") if (corner, check) not in slacks]
    if missing:
        raise ValueError("no slack reported for " + ", ".join(missing))
    return {check: min(slacks[corner, check] for corner in CORNERS) for check in ("setup", "hold")}


def route_violations(metrics):
    """Violations left by the detailed router, design rules and antenna rules, from the flow's
    metrics of the route step."""
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        count = metrics.get(key)
        if not isinstance(count, int) or isinstance(count, bool) or count < 0:
            raise ValueError(f"route metrics hold no count {key} (found {count!r})")
        counts.append(count)
    return sum(counts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("timing", help="log of report.tcl")
    parser.add_argument("route", help="metrics of the route step (5_2_route.json)")
    args = parser.parse_args(argv)
    try:
        with open(args.timing) as handle:
            slacks = worst_slacks(handle.read())
        with open(args.route) as handle:
            violations = route_violations(json.load(handle))
    except (OSError, ValueError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
