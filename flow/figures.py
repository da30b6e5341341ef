#!/usr/bin/env python3
"""Print the figures of one flow run from the flow's own reports."""
import json
import os
import re
import sys

RESULT_PATH = ("ihp-sg13g2", "wake_seq", "base")
METRICS = {
    "setup_slack_ns": "finish__timing__setup__ws",
    "hold_slack_ns": "finish__timing__hold__ws",
}
CORNERS = ("slow", "fast")


class FigureError(Exception):
    pass


def read(path):
    try:
        with open(path) as source:
            return source.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}")


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"{name} is not a number: {value!r}")
    return float(value)


def metrics_of(text, name):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"{name} is not JSON: {error}")
    if not isinstance(metrics, dict):
        raise FigureError(f"{name} holds no metrics")
    return metrics


def timing_and_routing(finish_text, route_text, final_report_text):
    metrics = metrics_of(finish_text, "the final metrics")
    figures = {}
    for figure, key in METRICS.items():
        if key not in metrics:
            raise FigureError(f"metrics have no {key}")
        figures[figure] = number(metrics[key], key)
    metrics = metrics_of(route_text, "the detailed-routing metrics")
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FigureError(f"metrics have no {key}")
    violations = number(metrics[key], key)
    if violations != int(violations) or violations < 0:
        raise FigureError(f"{key} is not a count: {violations}")
    figures["route_violations"] = int(violations)

    # The worst slack covers every corner loaded, so both must be there.
    for corner in CORNERS:
        if not re.search(rf"^Corner: {corner}$", final_report_text, re.MULTILINE):
            raise FigureError(f"the final report has no {corner} corner")
    return figures


def total_power_w(report_text):
    rows = [line.split() for line in report_text.splitlines() if line.startswith("Total")]
    if len(rows) != 1 or len(rows[0]) != 6:
        raise FigureError("the power report has no single Total row")
    try:
        internal, switching, leakage, total = (float(word) for word in rows[0][1:5])
    except ValueError:
        raise FigureError(f"unreadable Total row: {' '.join(rows[0])}")
    if min(internal, switching, leakage, total) < 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise FigureError(f"the Total row does not add up: {' '.join(rows[0])}")
    return total


def figures_of_run(work, supply_v):
    logs = os.path.join(work, "logs", *RESULT_PATH)
    reports = os.path.join(work, "reports", *RESULT_PATH)
    figures = timing_and_routing(read(os.path.join(logs, "6_report.json")),
                                 read(os.path.join(logs, "5_2_route.json")),
                                 read(os.path.join(reports, "6_finish.rpt")))
    power = total_power_w(read(os.path.join(work, "power_down.rpt")))
    figures["pd_dvdd_ua"] = power / supply_v * 1e6
    return figures


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: figures.py FLOW_WORK_FOLDER SUPPLY_V")
    try:
        figures = figures_of_run(sys.argv[1], float(sys.argv[2]))
    except (FigureError, ValueError) as error:
        sys.exit(f"figures: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
