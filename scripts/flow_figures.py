#!/usr/bin/env python3
import json
import math
import re
import sys
from pathlib import Path

STAGES = Path("ihp-sg13g2") / "rajca_ctrl" / "base"
CORNERS = ("slow", "fast")
DERATE = 0.05

# a slack this large means that no path was timed
UNTIMED_NS = 1e6


class ReportError(Exception):
    pass


def metrics(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from error


def number(table, key, path):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}")
    return value


def count(table, key, path):
    value = number(table, key, path)
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def slack(table, key, path):
    value = number(table, key, path)
    if abs(value) >= UNTIMED_NS:
        raise ReportError(f"{path}: {key} is {value!r}, nothing was timed")
    return value


def check_corners(log):
    try:
        text = log.read_text()
    except OSError as error:
        raise ReportError(f"{log}: {error}") from error
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+\.lib\s*$", text, re.M):
            raise ReportError(f"{log}: the {corner} corner was not read for the final timing")


def check_derate(sdc):
    try:
        text = sdc.read_text()
    except OSError as error:
        raise ReportError(f"{sdc}: {error}") from error

    # only an unqualified derate covers cells and nets, clock and data
    found = dict(re.findall(r"^set_timing_derate -(early|late) ([0-9.]+)\s*$", text, re.M))
    if "early" not in found or "late" not in found:
        raise ReportError(f"{sdc}: no early and late derate on every delay")
    if float(found["early"]) > 1 - DERATE + 1e-9 or float(found["late"]) < 1 + DERATE - 1e-9:
        raise ReportError(f"{sdc}: derate of {found['early']} and {found['late']} is under 5%")


def figures(work):
    logs = Path(work) / "logs" / STAGES
    results = Path(work) / "results" / STAGES

    route_path = logs / "5_2_route.json"
    final_path = logs / "6_report.json"
    route = metrics(route_path)
    final = metrics(final_path)
    check_corners(logs / "6_report.log")
    check_derate(results / "6_final.sdc")

    drc = count(route, "detailedroute__route__drc_errors", route_path)
    antennas = count(route, "detailedroute__antenna__violating__nets", route_path)
    return {
        "violations": drc + antennas,
        "setup_slack_ns": slack(final, "finish__timing__setup__ws", final_path),
        "hold_slack_ns": slack(final, "finish__timing__hold__ws", final_path),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
