# ==============================================================================
# flow.py    Routing, slack and power of the routed sequencer
# ==============================================================================

import json
import math
import os
import sys
from pathlib import Path

from measure.carrier import MeasureError, print_figures, run

DESIGN  = "hebvco_sequencer"
CORNERS = ("slow", "fast")
CHECKS  = ("setup", "hold")
RUN     = Path("sky130hd") / DESIGN / "base"


def report_paths(work):
    work = Path(work)
    return {
        "route": work / "logs" / RUN / "5_2_route.json",
        "slack": work / "reports" / RUN / "6_corner_slack.rpt",
        "final": work / "reports" / RUN / "6_finish.rpt",
    }


def read_text(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if not text.strip():
        raise MeasureError(f"{path}: file is empty")
    return text


def number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}:{line_number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line_number}: value {text} is not finite")
    return value


def check_corners(found, path, what):
    unknown = sorted(set(found) - set(CORNERS))
    if unknown:
        raise MeasureError(f"{path}: {what} at unexpected corner {', '.join(unknown)}")
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise MeasureError(f"{path}: no {what} at corner {', '.join(missing)}")


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------
# The router's metrics hold the violations left after its last iteration.

def route_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except ValueError as error:
        raise MeasureError(f"{path}: garbled metrics ({error})") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if value is None:
        raise MeasureError(f"{path}: no detailedroute__route__drc_errors")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise MeasureError(f"{path}: violation count {value!r} is not a count")
    return value


# ------------------------------------------------------------------------------
# Slack at each corner
# ------------------------------------------------------------------------------
# Each block is a Corner line, a Check line and OpenSTA's slack_only table,
# one row a path group.

def worst_slack(path):
    slack = {}
    corner = check = None
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue

        if words[0] == "Corner:" and len(words) == 2:
            corner, check = words[1], None
            continue

        if words[0] == "Check:" and len(words) == 2 and words[1] in CHECKS and corner:
            check = words[1]
            slack.setdefault(check, {}).setdefault(corner, [])
            continue

        if check is None or len(words) != 2:
            raise MeasureError(f"{path}:{line_number}: unexpected line '{line.strip()}'")
        slack[check][corner].append(number(words[1], path, line_number))

    worst = {}
    for check in CHECKS:
        groups = {corner: values for corner, values in slack.get(check, {}).items() if values}
        check_corners(groups, path, f"{check} slack")
        worst[check] = min(min(values) for values in groups.values())
    return worst


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
# The final report's report_power section gives one table a corner. The
# highest total is kept.

def total_power(path):
    lines = read_text(path).splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "finish report_power"]
    if len(starts) != 1:
        raise MeasureError(f"{path}: {len(starts)} report_power sections, expected one")

    totals = {}
    corner = None
    for index in range(starts[0] + 1, len(lines)):
        line = lines[index]
        if line.startswith("===="):
            break
        words = line.split()
        if words[:1] == ["Corner:"]:
            if len(words) != 2:
                raise MeasureError(f"{path}:{index + 1}: unexpected line '{line.strip()}'")
            corner = words[1]
        elif words[:1] == ["Total"]:
            if corner is None or corner in totals or len(words) != 6:
                raise MeasureError(f"{path}:{index + 1}: unexpected line '{line.strip()}'")
            totals[corner] = number(words[4], path, index + 1)

    check_corners(totals, path, "total power")
    return max(totals.values()) * 1e6


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(work):
    paths = report_paths(work)
    slack = worst_slack(paths["slack"])
    return {
        "route_violations": route_violations(paths["route"]),
        "setup_slack_ns":   slack["setup"],
        "hold_slack_ns":    slack["hold"],
        "power_uw":         total_power(paths["final"]),
    }


def work_folder(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        return argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no work folder given and SIGNOFF_DIR is not set")
    return folder


def main():
    print_figures(list(measure(work_folder()).items()))


if __name__ == "__main__":
    run(main)
