# ==============================================================================
# test_model_fit.py    Model fit on synthetic block runs
# ==============================================================================

import math

import numpy as np
import pytest

from model import fit
from model.fit import FitError

# ------------------------------------------------------------------------------
# Tank table
# ------------------------------------------------------------------------------

def tank_text(frequency=lambda code, point: 3.0e9 - 0.1e9 * code + 0.05e9 * point,
              resistance=lambda code, point: 700.0 + 10 * code, skip=None):
    lines = ["Circuit: tank", "Note: a line that is not a figure"]
    for code in range(8):
        for point in range(5):
            if (code, point) == skip:
                continue
            lines.append(f"vtune_c{code}_p{point}_v = {0.1 + 0.15 * point:g}")
            lines.append(f"f_c{code}_p{point}_hz = {frequency(code, point):.6e}")
            lines.append(f"rp_c{code}_p{point}_ohm = {resistance(code, point):g}")
    return "\n".join(lines)


def test_tank_capacitance_known_answer():
    tank = fit.read_tank(tank_text())
    # 5 nH at 3.0 GHz resonates with 0.5629 pF
    assert tank.capacitance[0, 0] == pytest.approx(1 / (5e-9 * (2 * math.pi * 3.0e9) ** 2), rel=1e-9)
    assert tank.capacitance[0, 0] == pytest.approx(0.5629e-12, rel=1e-3)
    assert tank.at(tank.resistance, 3, 0.4) == pytest.approx(730.0)
    # Capacitance falls as VTUNE rises, so interpolation keeps that order
    assert tank.at(tank.capacitance, 2, 0.1) > tank.at(tank.capacitance, 2, 0.7)


def test_tank_missing_setting_fails():
    with pytest.raises(FitError, match="code 5 at VTUNE point 2"):
        fit.read_tank(tank_text(skip=(5, 2)))


def test_tank_garbled_value_fails():
    text = tank_text().replace("f_c3_p1_hz = ", "f_c3_p1_hz = x")
    with pytest.raises(FitError):
        fit.read_tank(text)


def test_tank_empty_value_fails():
    # ngspice prints an empty value when its measure finds no resonance
    text = tank_text().replace("f_c0_p4_hz = 3.200000e+09", "f_c0_p4_hz = ")
    with pytest.raises(FitError, match="no f for code 0"):
        fit.read_tank(text)


def test_tempco_sign_and_size():
    cold = fit.read_tank(tank_text())
    hot = fit.read_tank(tank_text(frequency=lambda code, point: (3.0e9 - 0.1e9 * code + 0.05e9 * point)
                                  * (1 - 10 * 30e-6)))
    assert fit.frequency_tempco(cold, hot, 10.0) == pytest.approx(-30e-6, rel=1e-6)
    assert fit.frequency_tempco(hot, cold, 10.0) > 0


# ------------------------------------------------------------------------------
# Core run
# ------------------------------------------------------------------------------

TRUE = dict(on=10e-9, release=310e-9, off=1560e-9, preset_body=0.32, preset_tau=20e-9,
            settled_body=0.35, loop_tau=80e-9, growth=2.5e8, start=1e-4, swing=1.8,
            swing_slope=-0.5, frequency=2.4e9, frequency_slope=-0.04, discharge_tau=3e-9,
            ringdown_tau=1.5e-9)


def synthetic_core(path, **change):
    p = dict(TRUE, **change)
    step = 5e-12
    time = np.arange(0, 1600e-9, step)
    body = np.zeros_like(time)
    swing = np.zeros_like(time)
    phase = np.zeros_like(time)
    value, amplitude, angle = 0.0, 0.0, 0.0
    for index, t in enumerate(time):
        if t < p["on"]:
            target, tau = 0.0, p["discharge_tau"]
        elif t < p["release"]:
            target, tau = p["preset_body"], p["preset_tau"]
        elif t < p["off"]:
            target, tau = p["settled_body"], p["loop_tau"]
        else:
            target, tau = 0.0, p["discharge_tau"]
        value += (target - value) * step / tau
        shift = value - p["settled_body"]
        if p["on"] <= t < p["off"]:
            amplitude = max(amplitude, p["start"])
            goal = p["swing"] * (1 + p["swing_slope"] * shift)
            amplitude += p["growth"] * amplitude * (1 - (amplitude / goal) ** 2) * step
        else:
            amplitude -= amplitude * step / p["ringdown_tau"]
        angle += 2 * math.pi * p["frequency"] * (1 + p["frequency_slope"] * shift) * step
        body[index], swing[index], phase[index] = value, amplitude, angle
    vdiff = 0.5 * swing * np.sin(phase)
    on = np.where((time > p["on"]) & (time < p["off"]), 1.8, 0.0)
    preset = np.where((time > p["on"]) & (time < p["release"]), 1.8, 0.0)
    with open(path, "w") as handle:
        handle.write("time vdiff body on preset\n")
        np.savetxt(handle, np.column_stack([time, vdiff, body, on, preset]), fmt="%.9e")
    return path


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    return fit.fit_core(synthetic_core(tmp_path_factory.mktemp("core") / "core.dat"))


def test_core_body_loop(core):
    assert core.preset_body == pytest.approx(0.32, abs=2e-3)
    assert core.preset_tau == pytest.approx(20e-9, rel=0.05)
    assert core.settled_body == pytest.approx(0.35, abs=2e-3)
    assert core.loop_tau == pytest.approx(80e-9, rel=0.05)
    assert core.discharge_tau == pytest.approx(3e-9, rel=0.1)


def test_core_envelope(core):
    assert core.growth_rate == pytest.approx(2.5e8, rel=0.1)
    assert core.start_swing == pytest.approx(1e-4, rel=0.5)
    assert core.settled_swing == pytest.approx(1.8, rel=0.02)
    assert core.ringdown_tau == pytest.approx(1.5e-9, rel=0.15)


def test_core_frequency_slope_sign(core):
    assert core.settled_frequency == pytest.approx(2.4e9, rel=2e-4)
    assert core.frequency_body_slope == pytest.approx(-0.04, rel=0.1)
    assert core.swing_body_slope == pytest.approx(-0.5, rel=0.15)


def test_core_missing_column_fails(tmp_path):
    path = tmp_path / "core.dat"
    path.write_text("time vdiff body on\n0 0 0 0\n1e-9 0 0 0\n")
    with pytest.raises(fit.MeasureError, match="missing column preset"):
        fit.fit_core(path)


def test_core_without_oscillation_fails(tmp_path):
    path = synthetic_core(tmp_path / "core.dat", growth=1e6)
    with pytest.raises(fit.MeasureError):
        fit.fit_core(path)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameter_file(tmp_path, core):
    tank = fit.read_tank(tank_text())
    scalars = fit.parameters(tank, -30e-6, core, 4, 0.7, 27.0)
    expected = 1 / (5e-9 * (2 * math.pi * core.settled_frequency) ** 2) - tank.at(tank.capacitance, 4, 0.7)
    assert scalars["CORE_CAPACITANCE"] == pytest.approx(expected)
    assert scalars["FIT_RESISTANCE"] == pytest.approx(740.0)
    path = tmp_path / "params.svh"
    fit.write_parameters(path, scalars, tank, "synthetic data")
    text = path.read_text()
    assert "localparam real CORE_CAPACITANCE" in text
    assert len([line for line in text.splitlines() if "tank_capacitance_fit = " in line and "default" not in line]) == 40


def test_parameter_not_finite_fails(tmp_path, core):
    tank = fit.read_tank(tank_text())
    scalars = fit.parameters(tank, -30e-6, core, 4, 0.7, 27.0)
    scalars["LOOP_TAU"] = float("nan")
    with pytest.raises(FitError, match="LOOP_TAU"):
        fit.write_parameters(tmp_path / "params.svh", scalars, tank, "synthetic data")


def test_settling_fit_holds_a_given_final():
    # a fast 80 ns approach with a slow 1 us creep on top: the held final is
    # kept, and the time constant stays inside the search
    time = np.arange(0, 1250e-9, 1e-9)
    values = 0.33 - 0.01 * np.exp(-time / 80e-9) - 0.004 * (1 - np.exp(-time / 1e-6))
    final = float(np.mean(values[-100:]))
    held, tau = fit.settling_fit(time, values, final=final)
    assert held == pytest.approx(final)
    assert 10e-9 < tau < 1.9e-6
