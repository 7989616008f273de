# ==============================================================================
# test_logic.py    Summary lines of the logic benches
# ==============================================================================

import pytest

from measure.carrier import MeasureError
from model.logic import summary

BENCH_OUTPUT = """      EN with REF low: READY on edge 48, 47.360 periods
FAIL at 1547.125 ns: EN with REF low: READY on REF edge 48 (edge 47)
46 checks
failures = 3
"""


def test_known_answer():
    assert summary(BENCH_OUTPUT, "failures") == 3
    assert summary("UNKNOWN at 0.001 ns: ON at time 0\nunknown_outputs = 0\n", "unknown_outputs") == 0


def test_missing_summary_fails():
    with pytest.raises(MeasureError, match="without"):
        summary(BENCH_OUTPUT.replace("failures = 3\n", ""), "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = 3x", "failures = -1", "failures = nan",
                                  "failures: 3", "failures = 3 4"])
def test_garbled_summary_fails(line):
    with pytest.raises(MeasureError):
        summary(BENCH_OUTPUT.replace("failures = 3", line), "failures")


def test_two_summaries_fail():
    with pytest.raises(MeasureError, match="not one"):
        summary(BENCH_OUTPUT + "failures = 0\n", "failures")
