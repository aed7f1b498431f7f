#!/usr/bin/env python3
"""Figures of the flow bench, read from the reports of one run of flow/run.sh."""

import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def figure(text, name, source):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowReportError(f"{source}: expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]):
        raise FlowReportError(f"{source}: '{name}' is not a number: {found[0]}")
    return float(found[0])


def worst_slack(text, corner, source="figures"):
    """Worse of the setup and hold slack at one corner, in ns."""
    setup = figure(text, f"slack {corner} setup", source)
    hold = figure(text, f"slack {corner} hold", source)
    return min(setup, hold)


def electrical_violations(text, source="6_finish.rpt"):
    """Slew, capacitance and fanout violators counted by the flow's final report."""
    total = 0
    for kind in ("slew", "fanout", "cap"):
        found = re.findall(rf"^max {kind} violation count (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1 or not found[0].isdigit():
            raise FlowReportError(f"{source}: expected one 'max {kind} violation count N', found {found}")
        total += int(found[0])
    return total


def power_mw(text, source="report_power"):
    """Total power from OpenSTA's report_power table, in mW."""
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$",
                      text, re.MULTILINE)
    if len(rows) != 1:
        raise FlowReportError(f"{source}: expected one Total row of report_power, found {len(rows)}")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowReportError(f"{source}: Total row does not add up: {rows[0]}")
    return total * 1e3


def route_violations(text, log, source="detailed route"):
    """Violations left by the detailed router, from its DRC report and the count in its log."""
    listed = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowReportError(f"{source}: no violation count in the router's log")

    # The log's last count is the router's final one and must agree with the report.
    if int(counts[-1]) != listed:
        raise FlowReportError(f"{source}: log says {counts[-1]} violations, report lists {listed}")
    return listed


def antenna_violations(log, source="detailed route log"):
    """Antenna violations left after the router's repair, from the last check_antennas in its log."""
    nets = re.findall(r"Found (\d+) net violations", log)
    pins = re.findall(r"Found (\d+) pin violations", log)
    if not nets or not pins:
        raise FlowReportError(f"{source}: no antenna check in the router's log")
    return int(nets[-1]) + int(pins[-1])


def klayout_markers(text, source="KLayout DRC"):
    """Markers of the kit's deck as (rule markers, density markers).

    Global density and coverage rules are judged on the finished chip after its fill, as sign-off
    does for a plain block, so they are counted apart from the other rules.
    """
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{source}: unreadable report database: {error}") from error
    if root.tag != "report-database" or root.find("items") is None or root.find("categories") is None:
        raise FlowReportError(f"{source}: not a report database")

    density = set()
    for category in root.find("categories").iter("category"):
        name = category.findtext("name", "")
        about = category.findtext("description", "").lower()
        if "density" in about or "coverage ratio" in about:
            density.add(name)

    rules = 0
    density_markers = 0
    for item in root.find("items").findall("item"):
        name = item.findtext("category", "").strip().strip("'")
        if not name:
            raise FlowReportError(f"{source}: a marker without a rule")
        if name in density:
            density_markers += 1
        else:
            rules += 1
    return rules, density_markers


def figures(work):
    work = Path(work)
    base = Path("ihp-sg13g2/dll_logic/base")
    reports = work / "reports" / base
    logs = work / "logs" / base

    timing = read(work / "figures.rpt")
    result = {f"slack_{corner}_ns": worst_slack(timing, corner) for corner in CORNERS}
    route_log = read(logs / "5_2_route.log")
    rules, result["density_markers"] = klayout_markers(read(reports / "6_drc.lyrdb"))
    result["violations"] = (route_violations(read(reports / "5_route_drc.rpt"), route_log)
                            + antenna_violations(route_log)
                            + rules
                            + electrical_violations(read(reports / "6_finish.rpt")))
    result["power_mw"] = power_mw(timing)
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py WORK", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except FlowReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"slack_slow_ns = {result['slack_slow_ns']:.3f}")
    print(f"slack_fast_ns = {result['slack_fast_ns']:.3f}")
    print(f"violations = {result['violations']}")
    print(f"density_markers = {result['density_markers']}")
    print(f"power_mw = {result['power_mw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
