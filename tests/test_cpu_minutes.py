# ==============================================================================
# test_cpu_minutes.py    Tests of the bench runs' CPU minutes
# ==============================================================================

import os
import shutil
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from cpu_minutes import RunError, bench_logs, minutes_by_bench, parse_times, report  # noqa: E402

CASE = ROOT / "tests" / "cases" / "cpu_run"

# Seconds from each log's creation to its last write. The last three are no
# bench runs: the model bench's own ngspice log, a fault's whole rerun and
# the DRC.
SECONDS = {
    "spec/tune/typical/run.log":                                   600,
    "spec/tune/typical/post.log":                                   30,
    "spec/tune/slow/run.log":                                      540,
    "spec/model/typical/command.log":                              300,
    "faults/coil_halves_uncoupled/run/spec/model_band/typical/command.log": 60,
    "spec/model/typical/tank.log":                                6000,
    "faults/coil_halves_uncoupled/run.log":                       6000,
    "drc/main.log":                                               6000,
}


def copied_run(name):
    # The copy lies in the project's build folder, on the file system that
    # holds the sign-off runs, since their creation times are read there.
    folder = ROOT / "build" / "tests" / name / "hebvco"
    shutil.rmtree(folder.parent, ignore_errors=True)
    shutil.copytree(CASE, folder)
    now = time.time()
    for name_, seconds in SECONDS.items():
        os.utime(folder / name_, (now, now + seconds))
    return folder


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_minutes_from_creation_to_last_write():
    table = minutes_by_bench([copied_run("known")])
    assert sorted(table) == [("hebvco", "model", "spec"), ("hebvco", "model_band", "faults"),
                             ("hebvco", "tune", "spec")]
    runs, minutes = table[("hebvco", "tune", "spec")]
    assert runs == 2 and minutes == pytest.approx((600 + 30 + 540) / 60, abs=0.02)
    assert table[("hebvco", "model", "spec")][1] == pytest.approx(5.0, abs=0.02)
    assert table[("hebvco", "model_band", "faults")][1] == pytest.approx(1.0, abs=0.02)


def test_only_bench_runs_with_a_command_file_are_counted():
    logs = bench_logs(CASE)
    names = {str(log.relative_to(CASE)) for log in logs}
    assert names == set(list(SECONDS)[:5])


def test_report_gives_the_total_and_the_faults_share():
    table = {("hebvco", "tune", "spec"): [5, 50.0], ("hebvco", "model_band", "faults"): [5, 4.5],
             ("vco_pair", "bias", "spec"): [5, 0.1]}
    text, total = report(table, 200)
    assert total == pytest.approx(54.6)
    assert text.splitlines()[1].split() == ["hebvco", "tune", "5", "50.0"]
    assert "hebvco model_band (faults)" in text
    assert text.splitlines()[-2].split()[-1] == "4.5" and text.splitlines()[-1].split()[-1] == "54.6"
    assert "over the budget" not in text


def test_total_over_the_budget_is_said():
    text, total = report({("hebvco", "tune", "spec"): [5, 201.0]}, 200)
    assert total > 200 and "over the budget of 200 CPU minutes" in text


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_run_without_its_log_fails():
    folder = copied_run("no_log")
    (folder / "spec" / "tune" / "slow" / "run.log").unlink()
    with pytest.raises(RunError, match="no log run.log"):
        minutes_by_bench([folder])


def test_folder_without_bench_runs_fails(tmp_path):
    with pytest.raises(RunError, match="no spec folder"):
        bench_logs(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(RunError, match="no bench run"):
        bench_logs(tmp_path)


def test_unknown_creation_time_fails():
    assert parse_times("1798175337.606 1798175397.606", "run.log") == (1798175337.606, 1798175397.606)
    for line in ("0.000000000 1798175337.8", "- 1798175337.8", "?"):
        with pytest.raises(RunError, match="no creation time"):
            parse_times(line, "run.log")
    with pytest.raises(RunError, match="before it was created"):
        parse_times("1798175337.8 1798175300.0", "run.log")
