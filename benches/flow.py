#!/usr/bin/env python3
"""lna_ctrl stock flow figures"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGE = Path("sky130hd/lna_ctrl/base")
CORNERS = ("slow", "fast")
DELAYS = {"max": "setup", "min": "hold"}

# The corner report rounds to 0.1 ps and the metrics to 1 fs
METRIC_TOLERANCE_NS = 0.001

HEADER = re.compile(r"^finish report_checks -corner (\S+) -path_delay (\S+)\s*$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
LABEL = re.compile(r"^(Corner|Path Type):\s*(\S+)\s*$")


class FlowError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def read_metrics(text, name):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{name} holds no metrics object")
    return metrics


def metric(metrics, key, name, kind=float):
    if key not in metrics:
        raise FlowError(f"{name} lacks {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{name}: {key} is {value!r}, not a number")
    if kind is int and value != int(value):
        raise FlowError(f"{name}: {key} is {value!r}, not a count")
    return kind(value)


def drc_records(text):
    """Count the detailed router's violation records."""
    count = 0
    for line in text.splitlines():
        if "violation type" in line:
            if not re.match(r"^\s*violation type: \S", line):
                raise FlowError(f"unreadable DRC record: {line.strip()!r}")
            count += 1
    return count


def route_violations(metrics_text, drc_text):
    """Return the router's final violation count and the nets that break the antenna rule."""
    metrics = read_metrics(metrics_text, "5_2_route.json")
    drc = metric(metrics, "detailedroute__route__drc_errors", "5_2_route.json", int)
    antenna = metric(metrics, "detailedroute__antenna__violating__nets", "5_2_route.json", int)
    if drc < 0 or antenna < 0:
        raise FlowError(f"5_2_route.json: negative count (drc {drc}, antenna {antenna})")
    listed = drc_records(drc_text)
    if listed != drc:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, 5_2_route.json counts {drc}")
    return drc, antenna


def corner_slacks(text):
    """Return {(corner, 'max' or 'min'): worst slack in ns} from the corner report."""
    sections, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("finish report_checks"):
            match = HEADER.match(line)
            if not match or match.group(2) not in DELAYS:
                raise FlowError(f"line {number}: unreadable section header {line.strip()!r}")
            current = (match.group(1), match.group(2))
            if current in sections:
                raise FlowError(f"line {number}: second section for {current[0]} {current[1]}")
            sections[current] = {"slacks": [], "Corner": None, "Path Type": None}
            continue
        if current is None:
            continue

        section = sections[current]
        label = LABEL.match(line)
        if label:
            section[label.group(1)] = label.group(2)
        elif "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"line {number}: unreadable slack {line.strip()!r}")
            value = float(match.group(1))
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise FlowError(f"line {number}: slack {value} marked {match.group(2)}")
            section["slacks"].append(value)
        elif "No paths found" in line:
            raise FlowError(f"line {number}: no {current[1]} path at the {current[0]} corner")

    slacks = {}
    for corner in CORNERS:
        for delay in DELAYS:
            key = (corner, delay)
            if key not in sections:
                raise FlowError(f"no {delay} section for the {corner} corner")
            section = sections[key]
            if section["Corner"] != corner or section["Path Type"] != delay:
                raise FlowError(f"the {corner} {delay} section reports corner {section['Corner']}, "
                                f"path type {section['Path Type']}")
            if not section["slacks"]:
                raise FlowError(f"the {corner} {delay} section holds no slack")
            slacks[key] = min(section["slacks"])
    return slacks


def check_metrics(slacks, metrics_text):
    """The worst slack over both corners must match the flow's own final metrics."""
    metrics = read_metrics(metrics_text, "6_report.json")
    for delay, check in DELAYS.items():
        flow = metric(metrics, f"finish__timing__{check}__ws", "6_report.json")
        ours = min(slacks[(corner, delay)] for corner in CORNERS)
        if abs(flow - ours) > METRIC_TOLERANCE_NS:
            raise FlowError(f"worst {check} slack is {ours} ns in the corner report "
                            f"and {flow} ns in 6_report.json")


def slack_figures(slacks):
    figures = {}
    for corner in CORNERS:
        setup, hold = slacks[(corner, "max")], slacks[(corner, "min")]
        figures[f"slack_{corner}_ns"] = min(setup, hold)
        figures[f"setup_{corner}_ns"] = setup
        figures[f"hold_{corner}_ns"] = hold
    return figures


def report(work):
    """Read the reports of a finished run in the work folder."""
    logs, reports = work / "logs" / STAGE, work / "reports" / STAGE
    drc, antenna = route_violations(read_text(logs / "5_2_route.json"),
                                    read_text(reports / "5_route_drc.rpt"))
    slacks = corner_slacks(read_text(reports / "6_finish_corners.rpt"))
    check_metrics(slacks, read_text(logs / "6_report.json"))
    figures = {"violations": drc + antenna, "drc_violations": drc, "antenna_nets": antenna}
    figures.update(slack_figures(slacks))
    return figures


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("flow: SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"

    # Run the stock flow, keeping stdout for the figures
    print(f"flow: running flow/run.sh into {work}", file=sys.stderr)
    result = subprocess.run(["sh", str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT,
                            stdout=sys.stderr, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        sys.exit(f"flow: flow/run.sh exited {result.returncode}")

    try:
        figures = report(work)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
