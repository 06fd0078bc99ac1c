#!/usr/bin/env python3
import json
import math
import re
import sys
from pathlib import Path

PLACE = Path("ihp-sg13g2") / "clkgen" / "base"
SLACKS = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns")
TIMING_COUNTS = ("untimed_tap_paths", "setup_warnings", "max_slew_violations",
                 "max_capacitance_violations", "max_fanout_violations")
FIGURE = re.compile(r"^figure (\w+) (\S+)$")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRC_ENTRY = re.compile(r"^\s*violation type:")

# each kind of violation is counted once, as the larger of the flow's metric and its report
ROUTE_METRICS = {"drc": "detailedroute__route__drc_errors",
                 "antenna": "detailedroute__antenna__violating__nets"}
FINISH_METRICS = {"max_slew": "finish__timing__drv__max_slew",
                  "max_capacitance": "finish__timing__drv__max_cap",
                  "max_fanout": "finish__timing__drv__max_fanout",
                  "flow_errors": "finish__flow__errors__count"}


class FlowError(Exception):
    pass


def count(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0 or value != int(value):
        raise FlowError(f"{where} is {value!r}, not a count")
    return int(value)


def read_metrics(path, keys):
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not json: {error}") from None
    if not isinstance(data, dict):
        raise FlowError(f"{path} holds no metrics")
    missing = [key for key in keys.values() if key not in data]
    if missing:
        raise FlowError(f"{path} lacks {' '.join(missing)}")
    return {name: count(data[key], f"{key} in {path}") for name, key in keys.items()}


def read_timing(path):
    # the "figure NAME VALUE" lines of the timing script, each exactly once
    values = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if line.startswith("figure") and not match:
            raise FlowError(f"{path}: unreadable line {line!r}")
        if not match:
            continue
        name, text = match[1], match[2]
        if name in values:
            raise FlowError(f"{path}: {name} appears twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}: {name} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"{path}: {name} is {text}")
        values[name] = value
    missing = [name for name in SLACKS + TIMING_COUNTS if name not in values]
    if missing:
        raise FlowError(f"{path} lacks {' '.join(missing)}")
    for name in TIMING_COUNTS:
        values[name] = count(values[name], f"{name} in {path}")
    return values


def drc_entries(path):
    return sum(1 for line in Path(path).read_text().splitlines() if DRC_ENTRY.match(line))


def antenna_nets(path):
    # the last antenna check of the detailed route, after its repairs
    found = ANTENNA.findall(Path(path).read_text())
    if not found:
        raise FlowError(f"{path} reports no antenna check")
    return int(found[-1])


def figures(work):
    work = Path(work)
    logs = work / "logs" / PLACE
    reports = work / "reports" / PLACE
    route = read_metrics(logs / "5_2_route.json", ROUTE_METRICS)
    finish = read_metrics(logs / "6_report.json", FINISH_METRICS)
    timing = read_timing(work / "timing.log")

    kinds = {
        "drc": max(route["drc"], drc_entries(reports / "5_route_drc.rpt")),
        "antenna": max(route["antenna"], antenna_nets(logs / "5_2_route.log")),
        "max_slew": max(finish["max_slew"], timing["max_slew_violations"]),
        "max_capacitance": max(finish["max_capacitance"], timing["max_capacitance_violations"]),
        "max_fanout": max(finish["max_fanout"], timing["max_fanout_violations"]),
        "flow_errors": finish["flow_errors"],
        "untimed_tap_paths": timing["untimed_tap_paths"],
        "setup_warnings": timing["setup_warnings"],
    }
    result = [("violations", sum(kinds.values()))]
    result += [(name, timing[name]) for name in SLACKS]
    result += [(f"{name}_count", value) for name, value in kinds.items()]
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
