"""Figures of the trim controller's OpenROAD flow: detailed-route violations and the worst slack of its corners."""

import argparse
import math
import re
import sys
from pathlib import Path

from . import MeasureError

CORNERS = ("slow", "fast")
DRC_REPORT = "5_route_drc.rpt"
ROUTE_LOG = "5_2_route.log"

# One entry of the detailed router's report: a type line, its sources and its box.
VIOLATION = re.compile(r"violation type: \S.*\n\s+srcs:.*\n\s+bbox = \(.*\) - \(.*\) on Layer \S+")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None


def route_violations(report, log):
    """Violations of the final detailed route, counted in its DRC report.

    A clean route leaves the report empty, which alone can't be told from a report that was never finished, so the
    count must also equal the router's own last count in its log.
    """
    text = read(report)
    entries = VIOLATION.findall(text)
    leftover = VIOLATION.sub("", text).strip()
    if leftover:
        raise MeasureError(f"{report}: unparsed text: {leftover.splitlines()[0][:80]!r}")
    counts = ROUTER_COUNT.findall(read(log))
    if not counts:
        raise MeasureError(f"{log}: the router's violation count is missing")
    if int(counts[-1]) != len(entries):
        raise MeasureError(f"{report} lists {len(entries)} violations, where the router's log ends on {counts[-1]}")
    return len(entries)


def path_slacks(section, corner, path_type, where):
    """Slack of every path in one section of a corner's report, each path checked for its corner and type."""
    paths = section.split("Startpoint:")
    if paths[0].strip():
        raise MeasureError(f"{where}: unparsed text: {paths[0].strip().splitlines()[0][:80]!r}")
    if len(paths) < 2:
        raise MeasureError(f"{where}: no path")
    slacks = []
    for path in paths[1:]:
        if not re.search(rf"^Corner: {re.escape(corner)}\s*$", path, re.M):
            raise MeasureError(f"{where}: a path is not of corner {corner}")
        if not re.search(rf"^Path Type: {path_type}\s*$", path, re.M):
            raise MeasureError(f"{where}: a path is not of type {path_type}")
        found = SLACK.findall(path)
        if len(found) != 1:
            raise MeasureError(f"{where}: a path has {len(found)} slack lines")
        text, state = found[0]
        try:
            slack = float(text)
        except ValueError:
            raise MeasureError(f"{where}: slack {text!r} is not a number") from None
        if not math.isfinite(slack) or (state == "MET") != (slack >= 0):
            raise MeasureError(f"{where}: slack {text} is marked {state}")
        slacks.append(slack)
    return slacks


def corner_slacks(report, corner):
    """Worst setup and hold slack (ns) in one corner's final timing report (flow/corner_reports.tcl)."""
    text = read(report)
    head = re.match(r"corner (\S+)\n(.*?)^== setup\n(.*?)^== hold\n(.*)\Z", text, re.M | re.S)
    if not head:
        raise MeasureError(f"{report}: the corner line, setup section or hold section is missing")
    name, units, setup, hold = head.groups()
    if name != corner:
        raise MeasureError(f"{report}: holds corner {name}, not {corner}")
    if not re.search(r"^\s*time 1ns\s*$", units, re.M):
        raise MeasureError(f"{report}: times are not in ns")
    return (min(path_slacks(setup, corner, "max", f"{report}, setup")),
            min(path_slacks(hold, corner, "min", f"{report}, hold")))


def flow_figures(reports, logs, corners=CORNERS):
    """route_violations, and setup_slack_ns and hold_slack_ns as the worst over the corners."""
    slacks = [corner_slacks(Path(reports) / f"6_timing_{corner}.rpt", corner) for corner in corners]
    return {
        "route_violations": route_violations(Path(reports) / DRC_REPORT, Path(logs) / ROUTE_LOG),
        "setup_slack_ns": min(setup for setup, _ in slacks),
        "hold_slack_ns": min(hold for _, hold in slacks),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", help="the flow's reports folder")
    parser.add_argument("logs", help="the flow's logs folder")
    args = parser.parse_args(argv)
    try:
        figures = flow_figures(args.reports, args.logs)
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
