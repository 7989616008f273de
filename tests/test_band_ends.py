# ==============================================================================
# test_band_ends.py    Tests of the band ends and their coverage
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure.band_ends import measure
from measure.carrier import MeasureError
from test_carrier import phase, uneven_time, write_wrdata

CASES  = Path(__file__).parent / "cases"
VDD    = 0.8
VDDD   = 1.8
LENGTH = 300e-9
PIN_RC = 20e-9


# ------------------------------------------------------------------------------
# Synthetic run
# ------------------------------------------------------------------------------

def ends_file(path, low_mhz, high_mhz, codes=(7, 0), vtunes=(0.1, VDD - 0.1), stop_after=None,
              drop=()):
    # Two settings of LENGTH each. The carrier, VTUNE and the code follow
    # each step with the pin's time constant.
    time = uneven_time(2 * LENGTH, 1 / 2.5e9 / 14, seed=3)
    index = (time >= LENGTH).astype(int)
    blend = np.where(index == 1, np.exp(-(time - LENGTH) / PIN_RC), 0.0)

    def follow(values):
        values = np.asarray(values, dtype=float)
        return values[index] + (values[0] - values[index]) * blend

    frequency = follow([low_mhz * 1e6, high_mhz * 1e6])
    swing = follow([1.2, 1.6])
    vdiff = 0.5 * swing * np.sin(phase(time, frequency))
    if stop_after is not None:
        vdiff[time > stop_after] = -0.01
    code = np.array(codes)[index]
    columns = {"time": time, "vdiff": vdiff, "tankp": VDD + 0.5 * vdiff, "tankn": VDD - 0.5 * vdiff,
               "body": follow([0.34, 0.33]), "b2": VDDD * ((code >> 2) & 1),
               "b1": VDDD * ((code >> 1) & 1), "b0": VDDD * (code & 1),
               "vtune": follow(vtunes), "phase": index.astype(float)}
    for name in drop:
        del columns[name]
    return write_wrdata(path / "band_ends.dat", columns)


def named(figures):
    return dict(figures)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_band_past_both_ends(tmp_path):
    figures = named(measure(ends_file(tmp_path, 2350.0, 2531.0)))
    assert figures["freq_c7_lo_mhz"] == pytest.approx(2350.0, abs=0.2)
    assert figures["freq_c0_hi_mhz"] == pytest.approx(2531.0, abs=0.2)
    assert figures["margin_low_mhz"] == pytest.approx(30.0, abs=0.2)
    assert figures["margin_high_mhz"] == pytest.approx(31.0, abs=0.2)
    assert figures["uncovered_mhz"] == 0
    assert figures["vtune_c7_lo_v"] == pytest.approx(0.1, abs=1e-3)
    assert figures["vtune_c0_hi_v"] == pytest.approx(VDD - 0.1, abs=1e-3)
    assert figures["swing_c7_lo_vpp"] == pytest.approx(1.2, rel=0.01)
    assert figures["swing_c0_hi_vpp"] == pytest.approx(1.6, rel=0.01)


@pytest.mark.parametrize("low, high, uncovered, margin_low, margin_high", [
    (2419.0, 2531.0, 39.0, -39.0, 31.0),
    (2350.0, 2466.0, 34.0, 30.0, -34.0),
    (2419.0, 2466.0, 73.0, -39.0, -34.0),
    (2390.0, 2510.0, 10.0, -10.0, 10.0),
])
def test_band_short_of_an_end(tmp_path, low, high, uncovered, margin_low, margin_high):
    figures = named(measure(ends_file(tmp_path, low, high)))
    assert figures["uncovered_mhz"] == pytest.approx(uncovered, abs=0.3)
    assert figures["margin_low_mhz"] == pytest.approx(margin_low, abs=0.2)
    assert figures["margin_high_mhz"] == pytest.approx(margin_high, abs=0.2)


def test_band_that_misses_the_target_entirely(tmp_path):
    figures = named(measure(ends_file(tmp_path, 2600.0, 2700.0)))
    assert figures["uncovered_mhz"] == pytest.approx(120.0)


@pytest.mark.parametrize("low, high", [(2450.0, 2440.0), (2390.0, 2385.0), (2530.0, 2510.0)])
def test_crossed_ends_leave_the_whole_target_uncovered(tmp_path, low, high):
    figures = named(measure(ends_file(tmp_path, low, high)))
    assert figures["uncovered_mhz"] == pytest.approx(120.0)


# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------

def test_codes_in_the_wrong_order_fail(tmp_path):
    with pytest.raises(MeasureError, match="expected code 7"):
        measure(ends_file(tmp_path, 2531.0, 2350.0, codes=(0, 7)))


def test_vtune_ends_swapped_fail(tmp_path):
    with pytest.raises(MeasureError, match="swapped"):
        measure(ends_file(tmp_path, 2350.0, 2531.0, vtunes=(VDD - 0.1, 0.1)))


def test_carrier_that_stops_fails(tmp_path):
    with pytest.raises(MeasureError, match="setting 1"):
        measure(ends_file(tmp_path, 2350.0, 2531.0, stop_after=1.2 * LENGTH))


def test_missing_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing column phase"):
        measure(ends_file(tmp_path, 2350.0, 2531.0, drop=("phase",)))


@pytest.mark.parametrize("case, message", [("tune_sweep_garbled.dat", "garbled"),
                                           ("tune_sweep_empty.dat", "empty")])
def test_bad_files_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        measure(CASES / case)
