# ==============================================================================
# test_flow.py    Tests of the flow's report reading
# ==============================================================================

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.carrier import MeasureError
from measure.flow import measure, report_paths

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# ------------------------------------------------------------------------------
# Report excerpts
# ------------------------------------------------------------------------------
# Shaped like the flow's own reports of the routed sequencer, with the
# values chosen here.

SLACK_BLOCK = """\
Corner: {corner}
Check: {check}
Group                                   Slack
---------------------------------------------
asynchronous                           {asynchronous:.3f}
REF                                     {ref:.3f}

"""

POWER_BLOCK = """\
Corner: {corner}
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             5.36e-06   3.16e-08   1.78e-07   5.57e-06  41.4%
Clock                  4.60e-06   2.06e-06   4.84e-08   6.71e-06  49.9%
----------------------------------------------------------------
Total                  1.03e-05   2.77e-06   4.22e-07   {total:.2e} 100.0%
                          76.2%      20.6%       3.1%
"""

FINAL_HEAD = """
==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max 0.28

==========================================================================
finish report_power
--------------------------------------------------------------------------
"""

# A Total row in the next section must not be read as power.
FINAL_TAIL = """
==========================================================================
finish report_checks -path_delay max reg to reg
--------------------------------------------------------------------------
Total                  9.99e-01   9.99e-01   9.99e-01   9.99e-01 100.0%
"""

# (corner, check): (asynchronous group, REF group)
SLACK = {
    ("slow", "setup"): (29.23, 0.284),
    ("slow", "hold"):  (1.049, 0.588),
    ("fast", "setup"): (30.45, 2.003),
    ("fast", "hold"):  (0.337, 0.109),
}
POWER = {"slow": 13.5e-6, "fast": 19.2e-6}


def write_work(folder, slack=SLACK, power=POWER, violations=0):
    paths = report_paths(folder)
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)

    paths["route"].write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 5,
                                          "detailedroute__route__drc_errors": violations}))
    paths["slack"].write_text("".join(
        SLACK_BLOCK.format(corner=corner, check=check, asynchronous=values[0], ref=values[1])
        for (corner, check), values in slack.items()))
    paths["final"].write_text(FINAL_HEAD + "".join(
        POWER_BLOCK.format(corner=corner, total=total) for corner, total in power.items())
        + FINAL_TAIL)
    return paths


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_known_answer(tmp_path):
    write_work(tmp_path, violations=3)
    figures = measure(tmp_path)
    assert figures["route_violations"] == 3
    assert figures["setup_slack_ns"] == pytest.approx(0.284)
    assert figures["hold_slack_ns"] == pytest.approx(0.109)
    assert figures["power_uw"] == pytest.approx(19.2)


# ------------------------------------------------------------------------------
# Worst of unequal values, in both orders
# ------------------------------------------------------------------------------
# The worse value sits once at the first corner and once at the second, and
# once in the first path group and once in the second.

ORDERS = {
    "worse_first":  ({("slow", "setup"): (-0.5, 1.0), ("slow", "hold"): (0.2, 0.3),
                      ("fast", "setup"): (3.0, 2.0),  ("fast", "hold"): (0.4, 0.5)},
                     {"slow": 30e-6, "fast": 20e-6}),
    "worse_second": ({("slow", "setup"): (3.0, 2.0),  ("slow", "hold"): (0.4, 0.5),
                      ("fast", "setup"): (1.0, -0.5), ("fast", "hold"): (0.3, 0.2)},
                     {"slow": 20e-6, "fast": 30e-6}),
}


@pytest.mark.parametrize("order", list(ORDERS))
def test_worst_of_both_corners(tmp_path, order):
    slack, power = ORDERS[order]
    write_work(tmp_path, slack=slack, power=power)
    figures = measure(tmp_path)
    assert figures["setup_slack_ns"] == pytest.approx(-0.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.2)
    assert figures["power_uw"] == pytest.approx(30.0)


# ------------------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("report", ["route", "slack", "final"])
def test_missing_report_fails(tmp_path, report):
    write_work(tmp_path)[report].unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        measure(tmp_path)


def test_missing_corner_fails(tmp_path):
    slack = {key: value for key, value in SLACK.items() if key != ("fast", "hold")}
    write_work(tmp_path, slack=slack)
    with pytest.raises(MeasureError, match="no hold slack at corner fast"):
        measure(tmp_path)


def test_missing_power_corner_fails(tmp_path):
    write_work(tmp_path, power={"slow": 13.5e-6})
    with pytest.raises(MeasureError, match="no total power at corner fast"):
        measure(tmp_path)


@pytest.mark.parametrize("case, report, message", [
    ("flow_slack_garbled.rpt", "slack", "'0.2#4' is not a number"),
    ("flow_power_garbled.rpt", "final", "'1.92e-O5' is not a number"),
])
def test_garbled_line_fails(tmp_path, case, report, message):
    shutil.copy(CASES / case, write_work(tmp_path)[report])
    with pytest.raises(MeasureError, match=message):
        measure(tmp_path)


def test_stray_line_fails(tmp_path):
    path = write_work(tmp_path)["slack"]
    path.write_text(path.read_text().replace("REF  ", "REF clock  ", 1))
    with pytest.raises(MeasureError, match="unexpected line"):
        measure(tmp_path)


@pytest.mark.parametrize("text", ["{\"detailedroute__route__drc_errors\": 0",
                                  "{\"detailedroute__route__drc_errors\": -1}",
                                  "{\"detailedroute__route__drc_errors\": 0.5}",
                                  "{\"detailedroute__route__wirelength\": 120}"])
def test_garbled_route_metrics_fail(tmp_path, text):
    write_work(tmp_path)["route"].write_text(text)
    with pytest.raises(MeasureError, match="route"):
        measure(tmp_path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_flow(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "measure.flow", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    write_work(tmp_path)
    result = run_flow(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["route_violations = 0", "setup_slack_ns = 0.284",
                                          "hold_slack_ns = 0.109", "power_uw = 19.2"]


def test_command_fails_on_garbled_report(tmp_path):
    shutil.copy(CASES / "flow_slack_garbled.rpt", write_work(tmp_path)["slack"])
    result = run_flow(folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error:")


def test_command_fails_without_a_folder():
    result = run_flow()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
