# ==============================================================================
# test_carrier.py    Tests of the shared carrier measurement
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure.carrier import (WINDOW, MeasureError, cycles, read_wrdata, rising_crossings,
                             sliding_windows)

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def uneven_time(stop, step, seed=1):
    # Steps vary by +-40 % around the nominal, as a transient's do.
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.6, 1.4, int(1.2 * stop / step) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def phase(time, frequency):
    # Phase-continuous integral of a frequency that may change in time.
    frequency = np.broadcast_to(frequency, time.shape)
    middle = 0.5 * (frequency[1:] + frequency[:-1])
    return 2 * np.pi * np.concatenate([[0.0], np.cumsum(middle * np.diff(time))])


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments="")
    return path


# ------------------------------------------------------------------------------
# Crossings, swing and windows
# ------------------------------------------------------------------------------

def test_rising_crossings_fall_on_whole_periods():
    frequency = 2.44e9
    time = uneven_time(50e-9, 1 / frequency / 20)
    signal = 0.55 * np.sin(2 * np.pi * frequency * time + 0.3)
    crossings, _ = rising_crossings(time, signal)

    expected = (np.arange(1, crossings.size + 1) - 0.3 / (2 * np.pi)) / frequency
    assert crossings.size == pytest.approx(50e-9 * frequency, abs=1)
    assert np.max(np.abs(crossings - expected)) < 2e-13


def test_window_frequency_and_swing():
    frequency = 2.44e9
    time = uneven_time(100e-9, 1 / frequency / 20)
    carrier = cycles(time, 0.55 * np.sin(2 * np.pi * frequency * time))
    windows = sliding_windows(carrier)

    assert np.max(np.abs(windows.frequency / frequency - 1)) < 2e-5
    assert np.max(np.abs(windows.swing - 1.10)) < 1e-3


def test_window_slides_by_one_period_and_is_timed_by_its_end():
    frequency = 2.4e9
    time = uneven_time(60e-9, 1 / frequency / 20)
    carrier = cycles(time, np.sin(2 * np.pi * frequency * time))
    windows = sliding_windows(carrier)

    assert np.allclose(windows.start, carrier.crossings[:windows.start.size])
    assert np.allclose(windows.end - windows.start, WINDOW)
    assert windows.end[-1] <= carrier.crossings[-1]
    assert np.allclose(np.diff(windows.end), 1 / frequency, rtol=1e-5)


def test_peak_is_refined_on_coarse_steps():
    # At 12 samples a period the bare sample extremes read up to 7 % low.
    frequency = 2.5e9
    time = uneven_time(40e-9, 1 / frequency / 12, seed=7)
    carrier = cycles(time, 0.7 * np.sin(2 * np.pi * frequency * time))

    assert np.max(np.abs(carrier.peak_to_peak / 1.4 - 1)) < 5e-3


def test_cycle_swing_follows_the_envelope():
    frequency = 2.44e9
    time = uneven_time(40e-9, 1 / frequency / 20)
    envelope = np.where(time < 20e-9, 0.4, 0.6)
    carrier = cycles(time, envelope * np.sin(phase(time, frequency)))

    early = carrier.end < 19.5e-9
    late = carrier.start > 20.5e-9
    assert np.allclose(carrier.peak_to_peak[early], 0.8, rtol=1e-3)
    assert np.allclose(carrier.peak_to_peak[late], 1.2, rtol=1e-3)


def test_flat_signal_does_not_oscillate():
    time = uneven_time(10e-9, 1e-11)
    with pytest.raises(MeasureError, match="never oscillates"):
        cycles(time, np.full(time.size, 1e-3))


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_read_columns_by_name(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = write_wrdata(tmp_path / "wake.dat", {"time": time, "en": time * 0 + 1.8,
                                                "vdiff": np.sin(time * 1e10)})
    data = read_wrdata(path, ["vdiff", "en"])
    assert np.allclose(data["en"], 1.8)
    assert np.allclose(data["vdiff"], np.sin(time * 1e10))


@pytest.mark.parametrize("name, message", [
    ("wake_absent.dat", "cannot read"),
    ("wake_empty.dat", "empty"),
    ("wake_garbled.dat", "garbled"),
    ("wake_missing_column.dat", "missing column ready"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name, ["vdiff", "en", "ready"])


def test_header_must_start_with_time(tmp_path):
    path = tmp_path / "wake.dat"
    path.write_text("vdiff en ready\n0 0 0\n1 0 0\n")
    with pytest.raises(MeasureError, match="time"):
        read_wrdata(path, ["vdiff", "en", "ready"])


def test_short_row_fails(tmp_path):
    path = tmp_path / "wake.dat"
    path.write_text("time vdiff en ready\n0 0 0 0\n1e-12 0 0\n")
    with pytest.raises(MeasureError, match="garbled"):
        read_wrdata(path, ["vdiff", "en", "ready"])
