"""Figures of the calibration logic's flow, read from its reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def route_violations(text):
    """Detailed-route DRC count after the router's last iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise ReportError("no violation count in the detailed-route log")
    if "Complete detail routing" not in text:
        raise ReportError("the detailed-route log does not reach the end of routing")
    return int(counts[-1])


def worst_slacks(text):
    """Worst setup and hold slack in ns from report_worst_slack."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError as error:
            raise ReportError(f"worst slack {kind} is not a number: {found[0]}") from error
        if not math.isfinite(value):
            raise ReportError(f"worst slack {kind} is not finite: {found[0]}")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def annotated(text):
    """True when report_activity_annotation lists no unannotated pin."""
    match = re.search(r"^unannotated\s+(\d+)$", text, re.MULTILINE)
    if match is None:
        raise ReportError("no activity annotation summary")
    return int(match.group(1)) == 0


def leakage_nw(text):
    """Total leakage in nW from report_power -format json (watts)."""
    try:
        value = float(json.loads(text)["Total"]["leakage"])
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"no total leakage in the power report: {error}") from error
    if not math.isfinite(value) or value <= 0:
        raise ReportError(f"total leakage is not a positive number: {value}")
    return value * 1e9


def transistor_leakage_nw(text):
    """Leakage in nW of the routed netlist's transistor deck, whose outputs must rest low."""
    values = {}
    for name in ("leakage_w", "outputs_sum_v"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"expected one '{name}' line in the transistor deck's log")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise ReportError(f"{name} is not a number: {found[0]}") from error
        if not math.isfinite(values[name]):
            raise ReportError(f"{name} is not finite: {found[0]}")
    if values["leakage_w"] <= 0:
        raise ReportError(f"leakage is not positive: {values['leakage_w']}")
    if values["outputs_sum_v"] > 0.05:
        raise ReportError(f"outputs not low in the transistor deck: {values['outputs_sum_v']} V")
    return values["leakage_w"] * 1e9


def cell_figures(text):
    """Standard-cell count and area from the flow's final metrics."""
    try:
        metrics = json.loads(text)
        count = int(metrics["finish__design__instance__count__stdcell"])
        area = float(metrics["finish__design__instance__area__stdcell"])
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"no cell count or area in the final metrics: {error}") from error
    return count, area


def powerdown_outputs_low(text):
    match = re.search(r"^powerdown_outputs_low = ([01])$", text, re.MULTILINE)
    if match is None:
        raise ReportError("the power-down simulation printed no output state")
    return match.group(1) == "1"


def named_paths(pairs):
    named = {}
    for pair in pairs:
        name, _, path = pair.partition("=")
        if not name or not path:
            raise ReportError(f"expected NAME=PATH, got {pair}")
        named[name] = Path(path)
    return named


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def figures(arguments):
    lines = []
    lines.append(("route_violations", route_violations(read(arguments.route_log))))

    setups, holds = [], []
    for name, path in named_paths(arguments.timing).items():
        text = read(path)
        setup, hold = worst_slacks(text)
        if not annotated(text):
            raise ReportError(f"{path}: pins without activity in the power-down state")
        lines.append((f"setup_slack_{name}_ns", setup))
        lines.append((f"hold_slack_{name}_ns", hold))
        setups.append(setup)
        holds.append(hold)
    if not setups:
        raise ReportError("no timing report given")
    lines.append(("setup_slack_ns", min(setups)))
    lines.append(("hold_slack_ns", min(holds)))

    if not powerdown_outputs_low(read(arguments.powerdown_log)):
        raise ReportError("the routed netlist's outputs are not low in power-down")
    leakages = {}
    for name, path in named_paths(arguments.power).items():
        leakages[name] = leakage_nw(read(path))
        lines.append((f"leakage_{name}_nw", leakages[name]))
    if arguments.leakage_from not in leakages:
        raise ReportError(f"no power report for {arguments.leakage_from}")
    lines.append(("leakage_nw", leakages[arguments.leakage_from]))
    for name, path in named_paths(arguments.transistors).items():
        lines.append((f"leakage_{name}_transistors_nw", transistor_leakage_nw(read(path))))

    count, area = cell_figures(read(arguments.metrics))
    lines.append(("cell_count", count))
    lines.append(("cell_area_um2", area))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--metrics", required=True)
    parser.add_argument("--powerdown-log", required=True)
    parser.add_argument("--timing", action="append", default=[], help="CORNER=LOG")
    parser.add_argument("--power", action="append", default=[], help="CORNER=JSON")
    parser.add_argument("--transistors", action="append", default=[], help="CORNER=LOG")
    parser.add_argument("--leakage-from", required=True)
    arguments = parser.parse_args()
    try:
        lines = figures(arguments)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
