# ==============================================================================
# test_wake.py    Tests of the wake-up figures
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.carrier import REF_PERIOD, MeasureError
from measure.wake import measure
from test_carrier import phase, uneven_time, write_wrdata

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Synthetic wake-up
# ------------------------------------------------------------------------------

VDDD        = 1.8
CARRIER     = 2.44e9
SWING       = 1.6
EN_TIME     = 40e-9
READY_TIME  = EN_TIME + 47.5 * REF_PERIOD
GROWTH      = 3e-9
GROWTH_MID  = EN_TIME + 60e-9
STEP_TIME   = EN_TIME + 700e-9
STEP_OFFSET = 5e-3
STOP        = 2.30e-6


def logic(time, rise, fall, edge=200e-12):
    up = np.clip((time - rise) / edge, 0, 1)
    down = np.clip((time - fall) / edge, 0, 1)
    return VDDD * (up - down)


def bump(time, begin, end):
    return ((time >= begin) & (time < end)).astype(float)


def wake_file(path, swing_bumps=(), freq_bumps=(), ready_time=READY_TIME, stop=STOP,
              carrier=True, noise_only=False, settled_ramp=0.0):
    # Logistic envelope from EN (exponential growth, then flat), a 0.5 %
    # frequency step that sets the settling time, bumps after READY, and a
    # 1 % p-p ripple from 2.0 us after EN. EN and READY fall at the end so
    # that a falling edge taken for a rising one is caught.
    time = uneven_time(stop, 1 / CARRIER / 20, seed=3)
    envelope = 0.5 * SWING / (1 + np.exp(-(time - GROWTH_MID) / GROWTH))
    envelope *= 1 + 0.005 * np.sin(2 * np.pi * 10e6 * time) * (time > EN_TIME + 1.99e-6)
    frequency = CARRIER * (1 + STEP_OFFSET * (time < STEP_TIME))
    for begin, end, size in swing_bumps:
        envelope *= 1 + size * bump(time, begin, end)
    for begin, end, size in freq_bumps:
        frequency = frequency * (1 + size * bump(time, begin, end))
    span = np.clip((time - EN_TIME - 2.0e-6) / 0.2e-6, 0, 1)
    frequency = frequency * (1 + settled_ramp * span)
    vdiff = envelope * np.sin(phase(time, frequency)) if carrier else np.zeros(time.size)
    if noise_only:
        vdiff = 1e-15 * np.random.default_rng(5).standard_normal(time.size)

    fall = stop - 20e-9
    columns = {"time": time, "vdiff": vdiff,
               "en": logic(time, EN_TIME, fall),
               "ready": logic(time, ready_time, fall + 0.5e-9, edge=100e-12)}
    return write_wrdata(path, columns)


ORDERS = {
    "larger_second": (((1.60e-6, 1.65e-6, 0.04), (1.75e-6, 1.80e-6, -0.06)),
                      ((1.85e-6, 1.90e-6, 300e-6), (1.95e-6, 2.00e-6, -500e-6))),
    "larger_first":  (((1.60e-6, 1.65e-6, -0.06), (1.75e-6, 1.80e-6, 0.04)),
                      ((1.85e-6, 1.90e-6, -500e-6), (1.95e-6, 2.00e-6, 300e-6))),
}


@pytest.fixture(scope="module", params=list(ORDERS))
def figures(request, tmp_path_factory):
    swing_bumps, freq_bumps = ORDERS[request.param]
    path = tmp_path_factory.mktemp(request.param) / "wake.dat"
    return measure(wake_file(path, swing_bumps, freq_bumps))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_ready_cycles(figures):
    # Both edges are timed at their midpoints, 100 ps into EN and 50 ps into READY.
    expected = (READY_TIME + 50e-12 - EN_TIME - 100e-12) / REF_PERIOD
    assert figures["ready_cycles"] == pytest.approx(expected, abs=1e-4)


def test_settle_time_from_frequency_step(figures):
    # The step is 5 times the 0.1 % band, so a window leaves the band once
    # it holds less than 4 ns of the old frequency.
    expected = (STEP_TIME + 20e-9 - 4e-9 - EN_TIME) * 1e9
    assert figures["settle_ns"] == pytest.approx(expected, abs=1.0)


def test_start_time_from_envelope(figures):
    expected = (GROWTH_MID + GROWTH * np.log(9) - EN_TIME) * 1e9
    assert figures["start_ns"] == pytest.approx(expected, abs=1e9 / CARRIER)


def test_worst_window_after_ready(figures):
    assert figures["ready_swing_error_pct"] == pytest.approx(6.0, abs=0.1)
    assert figures["ready_freq_error_ppm"] == pytest.approx(500, abs=10)


def test_ripple(figures):
    assert figures["ripple_pct"] == pytest.approx(1.0, abs=0.05)


def test_no_drift_in_a_settled_span(figures):
    assert figures["settled_drift_ppm"] < 10


@pytest.mark.parametrize("ramp", [200e-6, -200e-6])
def test_drift_from_a_ramp_either_way(tmp_path, ramp):
    # The first and last 20 ns windows sit about 180 ns apart in the 200 ns span.
    figures = measure(wake_file(tmp_path / "wake.dat", settled_ramp=ramp))
    assert figures["settled_drift_ppm"] == pytest.approx(180, abs=6)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_ready_never_rising_fails(tmp_path):
    path = wake_file(tmp_path / "wake.dat", ready_time=10e-6)
    with pytest.raises(MeasureError, match="READY never rises"):
        measure(path)


def test_short_run_fails(tmp_path):
    path = wake_file(tmp_path / "wake.dat", stop=2.1e-6)
    with pytest.raises(MeasureError, match="run ends"):
        measure(path)


def test_silent_carrier_fails(tmp_path):
    path = wake_file(tmp_path / "wake.dat", carrier=False)
    with pytest.raises(MeasureError, match="never oscillates"):
        measure(path)


def test_noise_on_a_stopped_tank_fails(tmp_path):
    path = wake_file(tmp_path / "wake.dat", noise_only=True)
    with pytest.raises(MeasureError, match="did not start"):
        measure(path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_wake(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "measure.wake", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_command_reads_signoff_dir(tmp_path):
    wake_file(tmp_path / "wake.dat")
    result = run_wake(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["settle_ns", "start_ns", "ready_cycles", "ready_swing_error_pct",
                     "ready_freq_error_ppm", "ripple_pct", "settled_drift_ppm"]


@pytest.mark.parametrize("name", ["wake_absent.dat", "wake_empty.dat", "wake_garbled.dat",
                                  "wake_missing_column.dat"])
def test_command_fails_on_bad_file(name):
    result = run_wake(str(ROOT / "tests" / "cases" / name))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error:")


def test_command_fails_without_a_file():
    result = run_wake()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
