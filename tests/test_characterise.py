# ==============================================================================
# test_characterise.py    Tests of the characterisation figures
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import body_gain, pushing, tune_sweep
from measure.carrier import MeasureError
from measure.characterise import drift_ppm_per_k, kvco_range, mid_capacitance, read_figures, slopes
from test_carrier import phase, uneven_time, write_wrdata

CASES   = Path(__file__).parent / "cases"
VDD     = 0.8
VDDD    = 1.8
STEP    = 250e-9
SETTLE  = 700e-9
PIN_RC  = 20e-9
LEAKAGE = -35e-9


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def stepped_file(path, settings, pin_ripple=0.0):
    # settings: one dict a setting with "mhz", "vtune" and, if wanted, "code",
    # "body", "vdd" and "pf". Each quantity follows its step with the pin's
    # time constant. The pin takes capacitance times dV/dt, a steady leakage
    # and, if asked, a second-harmonic current from the carrier. That case
    # runs on even steps, because the trapezoidal charge of a sinusoid on
    # uneven steps drifts, while the simulator's own current is consistent
    # with its steps.
    durations = [SETTLE] + [STEP] * (len(settings) - 1)
    stop = sum(durations)
    step = 1 / 2.5e9 / 14
    time = np.arange(0.0, stop, step) if pin_ripple else uneven_time(stop, step, seed=7)
    starts = np.cumsum([0.0] + durations[:-1])
    index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, len(settings) - 1)
    before = np.maximum(index - 1, 0)
    blend = np.exp(-(time - starts[index]) / PIN_RC)

    def follow(key, default=0.0):
        values = np.array([setting.get(key, default) for setting in settings], dtype=float)
        return values[index] + (values[before] - values[index]) * blend

    frequency = follow("mhz") * 1e6
    vtune = follow("vtune")
    capacitance = np.array([setting.get("pf", 1.0) for setting in settings])[index] * 1e-12
    code = np.array([setting.get("code", 3) for setting in settings])[index]
    swing = 1.8
    vdiff = 0.5 * swing * np.sin(phase(time, frequency))
    columns = {"time": time, "vdiff": vdiff, "tankp": VDD + 0.5 * vdiff, "tankn": VDD - 0.5 * vdiff,
               "body": follow("body", 0.35), "b2": VDDD * ((code >> 2) & 1),
               "b1": VDDD * ((code >> 1) & 1), "b0": VDDD * (code & 1), "vtune": vtune,
               "ivtune": capacitance * np.gradient(vtune, time) + LEAKAGE
                         + pin_ripple * np.sin(2 * phase(time, frequency)),
               "vdd": follow("vdd", VDD), "hold": np.full(time.size, 0.35),
               "phase": index.astype(float)}
    return write_wrdata(path, columns)


def sweep_settings(code_up=2, code_down=3, kvco=100.0, pf=(1.2, 1.1, 1.0, 0.9, 0.8, 0.7)):
    # Curvature is added so the least and greatest slopes differ.
    settings = []
    for code, points in ((code_up, range(7)), (code_down, range(6, -1, -1))):
        for point in points:
            vtune = point * VDD / 6
            mhz = 2500 - 40 * code + kvco * vtune - 30 * vtune ** 2
            settings.append({"code": code, "vtune": vtune, "mhz": mhz,
                             "pf": pf[max(point - 1, 0)] if point else pf[0]})
    return settings


def named(figures):
    return dict(figures)


# ------------------------------------------------------------------------------
# Tune sweep
# ------------------------------------------------------------------------------

def test_sweep_frequencies_and_points(tmp_path):
    settings = sweep_settings()
    figures = named(tune_sweep.measure(stepped_file(tmp_path / "tune_sweep.dat", settings)))
    for setting, number in zip(settings, list(range(7)) + list(range(6, -1, -1))):
        name = f"c{setting['code']}_p{number}"
        assert figures[f"freq_{name}_mhz"] == pytest.approx(setting["mhz"], abs=0.05)
        assert figures[f"vtune_{name}_v"] == pytest.approx(setting["vtune"], abs=1e-4)


def test_sweep_step_capacitance(tmp_path):
    # A pin of constant capacitance per step, with 35 nA of leakage.
    pf = (1.2, 1.1, 1.0, 0.9, 0.8, 0.7)
    settings = []
    for code, points in ((2, range(7)), (3, range(6, -1, -1))):
        for point in points:
            settings.append({"code": code, "vtune": point * VDD / 6, "mhz": 2400 + 10 * point})
    # The pin's capacitance while it moves is that of the step it makes.
    for number in range(1, 14):
        upper = max(number if number < 7 else 13 - number, (number - 1) if number - 1 < 7 else 14 - number)
        settings[number]["pf"] = pf[upper - 1]
    figures = named(tune_sweep.measure(stepped_file(tmp_path / "tune_sweep.dat", settings)))
    for code in (2, 3):
        for upper in range(1, 7):
            assert figures[f"cap_c{code}_s{upper}_pf"] == pytest.approx(pf[upper - 1], rel=0.01)


def test_sweep_with_one_code_twice_fails(tmp_path):
    settings = sweep_settings(code_up=3, code_down=3)
    with pytest.raises(MeasureError, match="both sweeps"):
        tune_sweep.measure(stepped_file(tmp_path / "tune_sweep.dat", settings))


def test_sweep_that_stopped_early_fails(tmp_path):
    settings = sweep_settings()[:10]
    with pytest.raises(MeasureError, match="missing"):
        tune_sweep.measure(stepped_file(tmp_path / "tune_sweep.dat", settings))


def test_sweep_setting_that_stopped_is_reported(tmp_path, capsys):
    # 300 MHz stands for a tank that stopped and rings on noise. The other
    # settings are still printed before the run fails.
    settings = sweep_settings()
    settings[4]["mhz"] = 300.0
    with pytest.raises(MeasureError, match="could not be measured"):
        tune_sweep.measure(stepped_file(tmp_path / "tune_sweep.dat", settings))
    printed = capsys.readouterr()
    assert "freq_c2_p3_mhz" in printed.out
    assert "freq_c2_p4_mhz" not in printed.out
    assert "not running" in printed.err


@pytest.mark.parametrize("case, message", [("tune_sweep_missing_column.dat", "missing column ivtune"),
                                           ("tune_sweep_garbled.dat", "garbled"),
                                           ("tune_sweep_empty.dat", "empty")])
def test_sweep_bad_files_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        tune_sweep.measure(CASES / case)


# ------------------------------------------------------------------------------
# Body gain and pushing
# ------------------------------------------------------------------------------

def test_body_gain(tmp_path):
    settings = [{"vtune": 0.4, "body": 0.35, "mhz": 2408.0},
                {"vtune": 0.4, "body": 0.38, "mhz": 2405.0},
                {"vtune": 0.4, "body": 0.32, "mhz": 2411.0}]
    figures = named(body_gain.measure(stepped_file(tmp_path / "body_gain.dat", settings)))
    assert figures["kbody_mhz_v"] == pytest.approx(-100.0, abs=0.5)
    assert figures["body_loop_v"] == pytest.approx(0.35, abs=1e-4)


def test_body_not_forced_fails(tmp_path):
    settings = [{"vtune": 0.4, "body": 0.35, "mhz": 2408.0}] * 3
    with pytest.raises(MeasureError, match="not forced"):
        body_gain.measure(stepped_file(tmp_path / "body_gain.dat", settings))


@pytest.mark.parametrize("pin_ripple", [0.0, 1e-3])
def test_pushing_and_mid_slope(tmp_path, pin_ripple):
    settings = [{"vtune": 0.40, "vdd": 0.80, "mhz": 2408.0},
                {"vtune": 0.41, "vdd": 0.80, "mhz": 2409.0, "pf": 1.05},
                {"vtune": 0.39, "vdd": 0.80, "mhz": 2407.0, "pf": 1.05},
                {"vtune": 0.40, "vdd": 0.82, "mhz": 2408.5},
                {"vtune": 0.40, "vdd": 0.78, "mhz": 2407.3}]
    figures = named(pushing.measure(stepped_file(tmp_path / "pushing.dat", settings, pin_ripple)))
    assert figures["kvco_mid_mhz_v"] == pytest.approx(100.0, abs=0.5)
    assert figures["pushing_mhz_v"] == pytest.approx(30.0, abs=0.3)
    assert figures["cap_mid_pf"] == pytest.approx(1.05, rel=0.01)


# ------------------------------------------------------------------------------
# Figures across runs
# ------------------------------------------------------------------------------

def test_kvco_range_and_mid_capacitance():
    points = [(0.0, 2400.0), (0.2, 2420.0), (0.4, 2436.0), (0.6, 2448.0)]
    assert slopes(points) == pytest.approx([100.0, 80.0, 60.0])
    assert kvco_range(points) == pytest.approx((60.0, 100.0))
    assert mid_capacitance({"cap_c1_s3_pf": 1.0, "cap_c1_s4_pf": 0.8}, 1) == pytest.approx(0.9)
    assert mid_capacitance({"cap_c1_s3_pf": 1.0}, 1) is None
    with pytest.raises(MeasureError):
        kvco_range(points[:1])


def test_drift():
    # 2400 MHz at 35 C falling by 24 kHz/K is -10 ppm/K.
    frequencies = {0: 2400.84, 27: 2400.192, 70: 2399.16}
    assert drift_ppm_per_k(frequencies) == pytest.approx(-10.0, abs=0.01)
    with pytest.raises(MeasureError):
        drift_ppm_per_k({27: 2400.0})


def test_read_figures():
    text = "freq_loop_mhz = 2408.6\nsome other line\nkbody_mhz_v = -99.02\n"
    assert read_figures(text) == {"freq_loop_mhz": 2408.6, "kbody_mhz_v": -99.02}
    with pytest.raises(MeasureError, match="nan"):
        read_figures("kbody_mhz_v = nan\n")
