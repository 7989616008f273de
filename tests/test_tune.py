# ==============================================================================
# test_tune.py    Tests of the band coverage and settled figures
# ==============================================================================

import numpy as np
import pytest

from measure.carrier import MeasureError
from measure.tune import measure
from test_carrier import phase, uneven_time, write_wrdata

# ------------------------------------------------------------------------------
# Synthetic tuning run
# ------------------------------------------------------------------------------

VDD        = 0.8
VDDD       = 1.8
VTUNE_LOW  = 0.1
VTUNE_HIGH = VDD - 0.1
SEGMENT    = 180e-9
SETTLE     = 300e-9
VTUNE_RC   = 10e-9
WIDTH_MHZ  = 50.0
TOP_MHZ    = 2560.0


def band(overlaps_mhz, reversed_codes=(), top=TOP_MHZ):
    # Code 0 is highest. Each lower code overlaps the one above by the
    # given MHz (negative for a gap). A reversed code falls with VTUNE.
    ends, high = {}, top
    for code in range(8):
        low = high - WIDTH_MHZ
        ends[code] = (high, low) if code in reversed_codes else (low, high)
        if code < 7:
            high = low + overlaps_mhz[code]
    return ends


def schedule(ends, settle=(3, 0.4), drop=None, replace=None):
    # Frequency order from code 7 upwards, lo then hi, after a settle step.
    # One setting can be dropped, or replaced by another (code, level).
    steps = []
    if settle is not None:
        steps.append((settle[0], settle[1], SETTLE, 2400.0))
    for code in range(7, -1, -1):
        for level in (0, 1):
            key = (code, level)
            if key == drop:
                continue
            if replace is not None and key == replace[0]:
                key = replace[1]
            vtune = (VTUNE_LOW, VTUNE_HIGH)[key[1]]
            steps.append((key[0], vtune, SEGMENT, ends[key[0]][key[1]]))
    return steps


def tune_file(path, steps, vtune_ripple=0.0):
    # Every quantity follows its step through the VTUNE pin's RC, as the
    # carrier follows the pin and not the source.
    stop = sum(step[2] for step in steps)
    time = uneven_time(stop, 1 / 2.5e9 / 14, seed=5)
    starts = np.cumsum([0.0] + [step[2] for step in steps[:-1]])
    index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, len(steps) - 1)
    before = np.maximum(index - 1, 0)
    blend = np.exp(-(time - starts[index]) / VTUNE_RC)

    def follow(values):
        values = np.asarray(values, dtype=float)
        return values[index] + (values[before] - values[index]) * blend

    number = np.arange(len(steps))
    code = np.array([step[0] for step in steps])[index]
    vtune = follow([step[1] for step in steps])
    frequency = follow([step[3] * 1e6 for step in steps])
    swing = follow(1.0 + 0.05 * number)
    body = follow(0.20 + 0.01 * number)

    vdiff = 0.5 * swing * np.sin(phase(time, frequency))
    columns = {"time": time, "vdiff": vdiff,
               "tankp": VDD + 0.5 * vdiff, "tankn": VDD - 0.5 * vdiff,
               "body": body + 2e-3 * np.sin(2 * np.pi * 50e6 * time),
               "b2": VDDD * ((code >> 2) & 1), "b1": VDDD * ((code >> 1) & 1),
               "b0": VDDD * (code & 1),
               "vtune": vtune + vtune_ripple * np.sin(2 * phase(time, frequency))}
    return write_wrdata(path, columns)


def figures_of(printed):
    values = {}
    for name, value in printed:
        values.setdefault(name, []).append(value)
    return values


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

OVERLAP_ORDERS = {
    "smallest_first": ([6, 15, 15, 15, 15, 15, 10], 12.0),
    "smallest_last":  ([10, 15, 15, 15, 15, 15, 6], 12.0),
}


@pytest.mark.parametrize("order", list(OVERLAP_ORDERS))
def test_settings_in_order(tmp_path, order):
    overlaps, smallest = OVERLAP_ORDERS[order]
    ends = band(overlaps, reversed_codes=(3,))
    printed = measure(tune_file(tmp_path / "tune.dat", schedule(ends)))
    values = figures_of(printed)

    names = [name for name, _ in printed if name.startswith("freq_")]
    expected = [f"freq_c{code}_{level}_mhz" for code in range(7, -1, -1) for level in ("lo", "hi")]
    assert names == expected
    for code in range(8):
        assert values[f"freq_c{code}_lo_mhz"][0] == pytest.approx(ends[code][0], abs=0.05)
        assert values[f"freq_c{code}_hi_mhz"][0] == pytest.approx(ends[code][1], abs=0.05)

    # The settle step is index 0 in the file, so the stepped ones are 1 to 16.
    stepped = np.arange(1, 17)
    assert np.allclose(values["swing_vpp"], 1.0 + 0.05 * stepped, rtol=2e-3)
    assert np.allclose(values["drain_peak_v"], VDD + 0.25 * (1.0 + 0.05 * stepped), rtol=1e-3)
    assert np.allclose(values["body_v"], 0.20 + 0.01 * stepped, atol=1e-3)

    assert values["uncovered_mhz"] == [0.0]
    assert values["overlap_pct"][0] == pytest.approx(smallest, abs=0.01)


def test_carrier_ripple_on_vtune(tmp_path):
    # 8 mV p-p of second harmonic on the pin must not split a setting.
    ends = band([15, 15, 15, 15, 15, 15, 15])
    printed = measure(tune_file(tmp_path / "tune.dat", schedule(ends), vtune_ripple=4e-3))
    values = figures_of(printed)
    for code in range(8):
        assert values[f"freq_c{code}_lo_mhz"][0] == pytest.approx(ends[code][0], abs=0.05)
        assert values[f"freq_c{code}_hi_mhz"][0] == pytest.approx(ends[code][1], abs=0.05)


def test_gap_in_band(tmp_path):
    # Code 2 sits 2505 - 2455 MHz and code 3 2445 - 2395, a 10 MHz gap.
    ends = band([15, 15, -10, 15, 15, 15, 15])
    values = figures_of(measure(tune_file(tmp_path / "tune.dat", schedule(ends))))
    assert values["uncovered_mhz"][0] == pytest.approx(10.0, abs=0.1)
    assert values["overlap_pct"][0] == pytest.approx(-20.0, abs=0.1)


def test_setting_off_the_band_fails(tmp_path):
    # code 5 at 500 MHz stands for a tank that stopped and rings on noise
    ends = band([15] * 7)
    ends[5] = (500.0, 520.0)
    with pytest.raises(MeasureError, match="not running"):
        measure(tune_file(tmp_path / "tune.dat", schedule(ends)))


def test_band_edges_uncovered(tmp_path):
    # Code 7 ends at 2415 MHz, so 2380 to 2415 MHz is out of reach.
    ends = band([15] * 7, top=2415.0 + WIDTH_MHZ + 7 * (WIDTH_MHZ - 15))
    values = figures_of(measure(tune_file(tmp_path / "tune.dat", schedule(ends))))
    assert values["uncovered_mhz"][0] == pytest.approx(2415.0 - 2380.0, abs=0.1)
    assert values["margin_low_mhz"][0] == pytest.approx(2380.0 - 2415.0, abs=0.1)


# With 15 MHz overlaps each code sits 35 MHz below the one above, so the band
# runs from top - 295 MHz to top.
MARGIN_ORDERS = {
    "high_smaller": (2560.0, 115.0, 60.0),
    "low_smaller":  (2650.0, 25.0, 150.0),
}


@pytest.mark.parametrize("order", list(MARGIN_ORDERS))
def test_band_margins(tmp_path, order):
    top, low, high = MARGIN_ORDERS[order]
    ends = band([15] * 7, top=top)
    values = figures_of(measure(tune_file(tmp_path / "tune.dat", schedule(ends))))
    assert values["margin_low_mhz"][0] == pytest.approx(low, abs=0.1)
    assert values["margin_high_mhz"][0] == pytest.approx(high, abs=0.1)
    assert values["band_margin_mhz"][0] == pytest.approx(min(low, high), abs=0.1)


def test_margin_of_an_end_out_of_reach(tmp_path):
    # Code 0 tops out at 2490 MHz, 10 MHz short of the band's top.
    ends = band([15] * 7, top=2490.0)
    values = figures_of(measure(tune_file(tmp_path / "tune.dat", schedule(ends))))
    assert values["margin_high_mhz"][0] == pytest.approx(-10.0, abs=0.1)
    assert values["band_margin_mhz"][0] == pytest.approx(-10.0, abs=0.1)


def test_margin_stops_at_a_gap(tmp_path):
    # Codes 6 and 7 leave 2330 to 2340 MHz uncovered, so the low margin ends
    # at the gap (2380 - 2340 MHz) and not at code 7's bottom.
    ends = band([15, 15, 15, 15, 15, 15, -10], top=2600.0)
    values = figures_of(measure(tune_file(tmp_path / "tune.dat", schedule(ends))))
    assert values["margin_low_mhz"][0] == pytest.approx(40.0, abs=0.1)
    assert values["margin_high_mhz"][0] == pytest.approx(100.0, abs=0.1)


def test_settle_step_on_first_setting_merges(tmp_path):
    ends = band([15] * 7)
    steps = schedule(ends, settle=None)
    steps[0] = (steps[0][0], steps[0][1], SETTLE + SEGMENT, steps[0][3])
    values = figures_of(measure(tune_file(tmp_path / "tune.dat", steps)))
    assert len(values["swing_vpp"]) == 16


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_setting_fails(tmp_path):
    steps = schedule(band([15] * 7), drop=(4, 1))
    with pytest.raises(MeasureError, match="is neither"):
        measure(tune_file(tmp_path / "tune.dat", steps))


def test_repeated_setting_fails(tmp_path):
    steps = schedule(band([15] * 7), replace=((5, 1), (6, 1)))
    with pytest.raises(MeasureError, match="missing"):
        measure(tune_file(tmp_path / "tune.dat", steps))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "tune.dat"
    path.write_text("time vdiff tankp tankn body b2 b1 b0\n0 0 0 0 0 0 0 0\n1e-12 0 0 0 0 0 0 0\n")
    with pytest.raises(MeasureError, match="missing column vtune"):
        measure(path)
