#!/usr/bin/env python3
# ==============================================================================
# flow_figures.py : routed logic reports to sign-off figures
# ==============================================================================

import argparse
import json
import math
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
CHECKS  = ("setup", "hold")

# A slack this large is OpenSTA's infinity, which means no path was timed.
NO_PATH_NS = 1e29

ROUTE_METRICS = {
    "route_drc":     "detailedroute__route__drc_errors",
    "antenna_nets":  "detailedroute__antenna__violating__nets",
}
FINISH_METRICS = {
    "max_slew":      "finish__timing__drv__max_slew",
    "max_cap":       "finish__timing__drv__max_cap",
    "max_fanout":    "finish__timing__drv__max_fanout",
}


class FigureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Timing report of flow_timing.tcl
# ------------------------------------------------------------------------------

def read_timing(path, corners=CORNERS):
    """Slack by (check, corner) and the count of EN to sel_n paths."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read timing report {path}: {error.strerror}")

    slack = {}
    unconstrained = {}
    enable_paths = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        where = f"{path}, line {number}"
        if not words:
            continue

        if words[0] in CHECKS and len(words) == 3:
            key = (words[0], words[1])
            value = number_of(words[2], float, where)
            if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
                raise FigureError(f"{where}: no timed path for {words[0]} at {words[1]}")
            store(slack, key, value, where)
        elif words[0] == "unconstrained" and len(words) == 3:
            store(unconstrained, words[1], number_of(words[2], int, where), where)
        elif words[0] == "enable_select_paths" and len(words) == 2:
            if enable_paths is not None:
                raise FigureError(f"{where}: enable_select_paths given twice")
            enable_paths = number_of(words[1], int, where)
        else:
            raise FigureError(f"{where}: cannot read '{line.strip()}'")

    # every corner exactly once
    expected = {(check, corner) for check in CHECKS for corner in corners}
    if set(slack) != expected:
        missing = sorted(expected - set(slack))
        extra = sorted(set(slack) - expected)
        raise FigureError(f"{path}: slack entries missing {missing} or unexpected {extra}")
    if set(unconstrained) != set(corners):
        raise FigureError(f"{path}: unconstrained counts not given for exactly {list(corners)}")
    if enable_paths is None:
        raise FigureError(f"{path}: enable_select_paths is missing")

    # Slack over a partly unconstrained block would not cover every output.
    for corner in corners:
        if unconstrained[corner]:
            raise FigureError(
                f"{path}: {unconstrained[corner]} output checks have no path at {corner}")
    return slack, enable_paths


def number_of(text, kind, where):
    try:
        value = kind(text)
    except ValueError:
        raise FigureError(f"{where}: '{text}' is not a number")
    if kind is int and value < 0:
        raise FigureError(f"{where}: negative count {value}")
    return value


def store(table, key, value, where):
    if key in table:
        raise FigureError(f"{where}: {key} given twice")
    table[key] = value


# ------------------------------------------------------------------------------
# Flow metrics and KLayout DRC
# ------------------------------------------------------------------------------

def read_metrics(path, names):
    try:
        with open(path, encoding="utf-8") as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise FigureError(f"cannot read metrics {path}: {error.strerror}")
    except ValueError as error:
        raise FigureError(f"{path}: not valid JSON: {error}")
    if not isinstance(metrics, dict):
        raise FigureError(f"{path}: not a JSON object")

    counts = {}
    for figure, key in names.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FigureError(f"{path}: {key} is missing or not a number")
        if value < 0 or value != int(value):
            raise FigureError(f"{path}: {key} is {value}, not a count")
        counts[figure] = int(value)
    return counts


def read_drc(path):
    """Number of markers in a KLayout report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise FigureError(f"cannot read DRC report {path}: {error.strerror}")
    except ElementTree.ParseError as error:
        raise FigureError(f"{path}: not a KLayout report: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise FigureError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(timing, route_metrics, finish_metrics, drc, corners=CORNERS):
    slack, enable_paths = read_timing(timing, corners)
    counts = read_metrics(route_metrics, ROUTE_METRICS)
    counts.update(read_metrics(finish_metrics, FINISH_METRICS))
    counts["klayout_drc"] = read_drc(drc)

    result = []
    for check in CHECKS:
        for corner in corners:
            result.append((f"{check}_slack_{corner}_ns", slack[(check, corner)]))
        worst = min(slack[(check, corner)] for corner in corners)
        result.append((f"{check}_slack_ns", worst))
    result.extend(counts.items())
    result.append(("violations", sum(counts.values())))
    result.append(("enable_select_paths", enable_paths))
    return result


def render(result):
    lines = []
    for name, value in result:
        text = f"{value:.4f}" if isinstance(value, float) else str(value)
        lines.append(f"{name} = {text}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Routed logic reports to figures.")
    parser.add_argument("--timing",         required=True, help="report of flow_timing.tcl")
    parser.add_argument("--route-metrics",  required=True, help="flow metrics of detailed routing")
    parser.add_argument("--finish-metrics", required=True, help="flow metrics of the final report")
    parser.add_argument("--drc",            required=True, help="KLayout DRC report database")
    parser.add_argument("--corners",        default=" ".join(CORNERS))
    arguments = parser.parse_args(argv)

    try:
        result = figures(arguments.timing, arguments.route_metrics, arguments.finish_metrics,
                         arguments.drc, tuple(arguments.corners.split()))
    except FigureError as error:
        print(f"flow_figures: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(render(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
