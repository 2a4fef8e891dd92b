#!/usr/bin/env python3
"""Figures of the flow bench: routing and antenna violations, and the worst slack over both corners."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def slack_tables(text):
    """The slack of every path group, by corner and check, and the other lines of flow/timing.tcl."""
    tables = {}
    values = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if current is not None:
            if words == ["end"]:
                if not tables[current]:
                    raise ReportError(f"line {number}: no path group for {' '.join(current)}")
                current = None
            elif not words or words == ["Group", "Slack"] or set(line.strip()) == {"-"}:
                continue
            elif len(words) == 2:
                try:
                    tables[current][words[0]] = float(words[1])
                except ValueError:
                    raise ReportError(f"line {number}: slack '{words[1]}' is not a number") from None
            else:
                raise ReportError(f"line {number}: cannot read '{line}'")
        elif len(words) == 3 and words[0] == "table":
            current = (words[1], words[2])
            if current in tables:
                raise ReportError(f"line {number}: table {' '.join(current)} given twice")
            tables[current] = {}
        elif len(words) == 2:
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                raise ReportError(f"line {number}: '{words[1]}' is not a number") from None
        elif words:
            raise ReportError(f"line {number}: cannot read '{line}'")
    if current is not None:
        raise ReportError(f"table {' '.join(current)} has no end")
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in tables:
                raise ReportError(f"no {check} table at the {corner} corner")
            if "clk" not in tables[corner, check]:
                raise ReportError(f"no clk paths in the {check} table at the {corner} corner")
    for name in ("period_ns", "cells", "area_um2", "die_um2"):
        if name not in values:
            raise ReportError(f"no {name} line")
    return tables, values


def one_count(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{len(found)} lines of {what}, expected one")
    return int(found[0])


def antenna_violations(log):
    if re.search(r"^\[ERROR", log, re.MULTILINE):
        raise ReportError("the timing run logged an error")
    nets = one_count(log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna net violations")
    pins = one_count(log, r"^\[INFO ANT-0001\] Found (\d+) pin violations\.", "antenna pin violations")
    return nets, pins


def routing_violations(report, log):
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("the routing log gives no violation count")
    if int(counts[-1]) != listed:
        raise ReportError(f"the routing log counts {counts[-1]} violations, its report lists {listed}")
    return listed


def figures(timing, timing_log, drc, route_log):
    tables, values = slack_tables(read(timing))
    nets, pins = antenna_violations(read(timing_log))
    drc_count = routing_violations(read(drc), read(route_log))
    found = {"violations": drc_count + nets}
    worst = {}
    for check in CHECKS:
        for corner in CORNERS:
            worst[check, corner] = min(tables[corner, check].values())
        found[f"{check}_slack_ns"] = min(worst[check, corner] for corner in CORNERS)
    found["drc_violations"] = drc_count
    found["antenna_violations"] = nets
    found["antenna_pins"] = pins
    for check in CHECKS:
        for corner in CORNERS:
            found[f"{check}_slack_{corner}_ns"] = worst[check, corner]
    found["period_ns"] = values["period_ns"]
    found["cells"] = int(values["cells"])
    found["area_um2"] = values["area_um2"]
    found["die_um2"] = values["die_um2"]
    return found


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", required=True)
    parser.add_argument("--timing-log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--route-log", required=True)
    args = parser.parse_args(argv)
    try:
        found = figures(args.timing, args.timing_log, args.drc, args.route_log)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
