#!/usr/bin/env python3
import json
import os
import sys

LOGS = "logs/sky130hd/sequencer/base"

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SLACK_KEYS = ("finish__timing__setup__ws", "finish__timing__hold__ws")


class FlowError(Exception):
    pass


def read_metrics(path, keys):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")
    values = {}
    for key in keys:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"{path}: no number under {key}")
        values[key] = value
    return values


def figures(work):
    route = read_metrics(os.path.join(work, LOGS, "5_2_route.json"), ROUTE_KEYS)
    slack = read_metrics(os.path.join(work, LOGS, "6_report.json"), SLACK_KEYS)
    violations = sum(int(route[key]) for key in ROUTE_KEYS)
    worst = min(slack.values())
    return violations, worst


def main():
    if len(sys.argv) != 2:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        violations, worst = figures(sys.argv[1])
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"worst_slack_ns = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
