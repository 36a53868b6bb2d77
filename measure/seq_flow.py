#!/usr/bin/env python3
"""Worst setup and hold slack over the flow's corners, and the router's violations, from an ORFS run."""

import argparse
import json
import math
import re
from pathlib import Path

import wrdata
from wrdata import InputError

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
RUN = Path("sky130hd") / "sopra_seq" / "base"
CORNER_REPORT = Path("reports") / RUN / "6_finish_corners.rpt"
FINISH_METRICS = Path("logs") / RUN / "6_report.json"
ROUTE_METRICS = Path("logs") / RUN / "5_2_route.json"

# The corner report is printed to 1e-4 ns and the metrics to 1e-6 ns, so they agree to well
# under a picosecond when both were taken from the same routed design.
AGREEMENT_NS = 0.001

HEADING = re.compile(r"corner (\S+) (\S+)")
GROUP = re.compile(rf"(\S+)\s+({wrdata.NUMBER.pattern})")
TABLE_HEAD = re.compile(r"Group\s+Slack|-+")


def read_text(path):
    if not path.is_file():
        raise InputError(f"{path}: missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: unreadable ({error})") from None


def corner_slacks(path):
    """Worst slack over the path groups for each (corner, check) in corner_slack.tcl's report."""
    groups = {}
    key = None
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        line = line.strip()
        if not line or TABLE_HEAD.fullmatch(line):
            continue
        heading = HEADING.fullmatch(line)
        if heading:
            key = heading.groups()
            if key[0] not in CORNERS or key[1] not in CHECKS:
                raise InputError(f"{path}:{number}: unknown section '{line}'")
            if key in groups:
                raise InputError(f"{path}:{number}: section '{line}' given twice")
            groups[key] = []
            continue
        group = GROUP.fullmatch(line)
        if group is None or key is None:
            raise InputError(f"{path}:{number}: unread line '{line}'")
        groups[key].append(float(group[2]))

    for corner in CORNERS:
        for check in CHECKS:
            if not groups.get((corner, check)):
                raise InputError(f"{path}: no {check} slack at the {corner} corner")
    return {key: min(slacks) for key, slacks in groups.items()}


def metric(path, name, integer=False):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or name not in metrics:
        raise InputError(f"{path}: no metric {name}")
    value = metrics[name]
    # JSON's true and false are ints in Python
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{path}: {name} is {value!r}, not a number")
    if integer and (value != int(value) or value < 0):
        raise InputError(f"{path}: {name} is {value!r}, not a count")
    return value


def figures(run):
    slacks = corner_slacks(run / CORNER_REPORT)
    worst = {check: min(slacks[corner, check] for corner in CORNERS) for check in CHECKS}

    # the flow's own worst over both corners must be the same figure
    for check in CHECKS:
        flow_worst = metric(run / FINISH_METRICS, f"finish__timing__{check}__ws")
        if abs(flow_worst - worst[check]) > AGREEMENT_NS:
            raise InputError(f"worst {check} slack over the corners is {worst[check]:g} ns, "
                             f"but the flow's metrics give {flow_worst:g} ns")

    violations = metric(run / ROUTE_METRICS, "detailedroute__route__drc_errors", integer=True)
    return [
        ("worst_setup_ns", worst["setup"]),
        ("worst_hold_ns", worst["hold"]),
        ("route_violations", violations),
    ]


def measure(args):
    return figures(wrdata.run_dir(args))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    wrdata.add_dir(parser)
    args = parser.parse_args()
    wrdata.main(lambda: measure(args))
