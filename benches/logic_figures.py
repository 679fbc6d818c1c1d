#!/usr/bin/env python3
# ==============================================================================
# logic_figures.py  Figures of the logic benches and the flow
# ==============================================================================

import argparse
import json
import math
import re
import sys

ROUTE_KEY = "detailedroute__route__drc_errors"

# An unconstrained design reads about 1e30 from OpenSTA.
SLACK_LIMIT_NS = 1.0e6


class LogError(Exception):
    pass


# ---- Reading ----------------------------------------------------------------

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise LogError(f"{path}: {error.strerror}")


def single_value(path, text, key, pattern):
    """The value of the one line 'KEY<sep>VALUE' in a log."""
    lines = [line for line in text.splitlines() if line.split()[:1] == [key]]
    if len(lines) != 1:
        raise LogError(f"{path}: {len(lines)} lines of {key}, expected one")
    match = re.fullmatch(rf"{re.escape(key)}{pattern}", lines[0].strip())
    if not match:
        raise LogError(f"{path}: unreadable line: {lines[0].strip()}")
    return match.group(1)


def count(path, key):
    return int(single_value(path, read_text(path), key, r" = (\d+)"))


def slack(path, text, key):
    value = float(single_value(path, text, key, r" (\S+)"))
    if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
        raise LogError(f"{path}: {key} {value} is no path slack")
    return value


def route_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise LogError(f"{path}: not JSON: {error}")
    value = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise LogError(f"{path}: no count under {ROUTE_KEY}")
    return value


# ---- Commands ---------------------------------------------------------------

def bench_figures(arguments):
    failures = sum(count(path, "failures") for path in arguments.failures)
    unknown = sum(count(path, "unknown_outputs") for path in arguments.unknown)
    return [("failures", str(failures)), ("unknown_outputs", str(unknown))]


def flow_figures(arguments):
    violations = route_violations(arguments.route)
    setup, hold = [], []
    for path in arguments.timing:
        text = read_text(path)
        corner = single_value(path, text, "corner", r" (\S+)")
        setup.append((slack(path, text, "setup_slack_ns"), corner))
        hold.append((slack(path, text, "hold_slack_ns"), corner))
    worst_setup, worst_hold = min(setup), min(hold)
    print(f"worst setup at the {worst_setup[1]} corner, worst hold at the {worst_hold[1]} corner")
    return [("route_violations", str(violations)),
            ("setup_slack_ns", f"{worst_setup[0]:.3f}"),
            ("hold_slack_ns", f"{worst_hold[0]:.3f}")]


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)

    bench = commands.add_parser("bench", help="sum the counts of the Icarus benches")
    bench.add_argument("--failures", nargs="+", required=True, help="logs of the self-checking bench")
    bench.add_argument("--unknown", nargs="+", required=True, help="logs of the reset test")
    bench.set_defaults(handler=bench_figures)

    flow = commands.add_parser("flow", help="route violations and worst slacks")
    flow.add_argument("--route", required=True, help="metrics JSON of detailed routing")
    flow.add_argument("--timing", nargs="+", required=True, help="timing logs, one a corner")
    flow.set_defaults(handler=flow_figures)

    arguments = parser.parse_args()
    try:
        figures = arguments.handler(arguments)
    except LogError as error:
        print(f"logic_figures: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
