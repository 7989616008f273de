# ==============================================================================
# test_leeson.py    Tests of the Leeson phase-noise estimate
# ==============================================================================

import math

import numpy as np
import pytest

from measure.carrier import MeasureError, run
from measure.leeson import (BOLTZMANN, estimate, main, phase_noise_dbc, read_body,
                            read_temperature, tank_resonance)

RP        = 800.0
LDIFF     = 5e-9
F0        = 2.45e9
ACTIVE    = 2e-22
AMPLITUDE = 1.0
CELSIUS   = 27.0
BODY      = 0.3486

DEVICES = [
    "onoise.m.xpairp2.xm1.msky130_fd_pr__nfet_01v8_lvt",
    "onoise.m.xpairn2.x0.msky130_fd_pr__nfet_01v8_lvt",
]

# contributions that are not the pair's active noise
OTHERS = [
    "onoise.m.xtank2.x4.msky130_fd_pr__nfet_01v8",
    "onoise.m.xpairp2.xm1.msky130_fd_pr__nfet_01v8_lvt.id",
    "onoise.m.xbiasp2.x1.msky130_fd_pr__nfet_01v8",
]


# ------------------------------------------------------------------------------
# Synthetic bench folder
# ------------------------------------------------------------------------------

def tank_impedance(frequency):
    omega = 2 * np.pi * frequency
    capacitance = 1 / ((2 * np.pi * F0) ** 2 * LDIFF)
    return 1 / (1 / RP + 1j * (omega * capacitance - 1 / (omega * LDIFF)))


def write_table(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments="")


def bench_folder(folder, active=ACTIVE, amplitude=AMPLITUDE, carrier=F0):
    frequency = np.arange(2.0e9, 3.0e9, 0.5e6)
    impedance = tank_impedance(frequency)
    write_table(folder / "noise_tank.dat",
                {"frequency": frequency, "zre": impedance.real, "zim": impedance.imag})

    # The two devices share the active density equally, on top of the
    # tank's own 4kT/Rp.
    kelvin = CELSIUS + 273.15
    noise_frequency = np.linspace(F0 - 2e6, F0 + 2e6, 5)
    gain = np.abs(tank_impedance(noise_frequency))
    total_in = np.sqrt(active + 4 * BOLTZMANN * kelvin / RP) * np.ones(5)
    columns = {"frequency": noise_frequency, "inoise_spectrum": total_in,
               "onoise_spectrum": total_in * gain}
    for name in DEVICES:
        columns[name] = np.sqrt(active / 2) * gain
    for name in OTHERS:
        columns[name] = np.sqrt(active) * gain
    write_table(folder / "noise_density.dat", columns)

    time = np.arange(0, 60e-9, 2e-12)
    write_table(folder / "noise_carrier.dat",
                {"time": time, "vdiff": amplitude * np.sin(2 * np.pi * carrier * time + 0.3)})

    (folder / "noise_temp.txt").write_text(f"temp_c {CELSIUS:g}\n")
    write_body(folder / "noise_body.txt")
    return folder


def write_body(path, settled=BODY, before=BODY - 2e-4, held=BODY):
    path.write_text(f"body_v {settled:g}\nbody_before_v {before:g}\nbody_held_v {held:g}\n")
    return str(path)


def figures_of(folder, **changes):
    folder.mkdir()
    return dict(estimate(str(bench_folder(folder, **changes))))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_formula_known_answer():
    # F 2, 300 K, 1 mW, 2.4 GHz, Q 10, 1 MHz: 10 log10(1.65678e-17 x 14401)
    assert phase_noise_dbc(2, 300, 1e-3, 2.4e9, 10, 1e6) == pytest.approx(-126.2234, abs=0.01)


def test_formula_scales_with_power_and_q():
    base = phase_noise_dbc(2, 300, 1e-3, 2.4e9, 10, 1e6)
    assert phase_noise_dbc(2, 300, 2e-3, 2.4e9, 10, 1e6) == pytest.approx(base - 3.0103, abs=0.01)
    assert phase_noise_dbc(2, 300, 1e-3, 2.4e9, 20, 1e6) == pytest.approx(base - 6.02, abs=0.02)


def test_tank_resonance_of_parallel_rlc():
    frequency = np.arange(2.0e9, 3.0e9, 0.5e6)
    impedance = tank_impedance(frequency)
    f0, rp, q = tank_resonance(frequency, impedance.real, impedance.imag)
    assert f0 == pytest.approx(F0, rel=1e-5)
    assert rp == pytest.approx(RP, rel=1e-3)
    assert q == pytest.approx(RP / (2 * math.pi * F0 * LDIFF), rel=5e-3)


def test_bench_folder_known_answer(tmp_path):
    # Q 10.394, F 1 + 2e-22 x 800 / (4 k 300.15 K) = 10.652, Ps 1 V^2 / 1600 ohm
    figures = figures_of(tmp_path / "case")
    assert figures["estimate_tank_q"] == pytest.approx(10.394, rel=5e-3)
    assert figures["estimate_noise_factor"] == pytest.approx(10.652, rel=5e-3)
    assert figures["estimate_carrier_vpp"] == pytest.approx(2.0, rel=2e-3)
    assert figures["estimate_carrier_mw"] == pytest.approx(0.625, rel=5e-3)
    assert figures["estimate_carrier_ghz"] == pytest.approx(2.45, rel=1e-4)
    assert figures["pn_1mhz_dbc"] == pytest.approx(-117.072, abs=0.1)
    assert figures["estimate_body_v"] == pytest.approx(BODY)
    assert figures["estimate_body_drift_mv"] == pytest.approx(0.2, rel=1e-3)


def test_more_noise_and_less_swing_both_raise_the_estimate(tmp_path):
    base = figures_of(tmp_path / "base")
    noisy = figures_of(tmp_path / "noisy", active=2 * ACTIVE)
    small = figures_of(tmp_path / "small", amplitude=AMPLITUDE / 2)
    assert noisy["pn_1mhz_dbc"] > base["pn_1mhz_dbc"] + 2.5
    assert small["pn_1mhz_dbc"] == pytest.approx(base["pn_1mhz_dbc"] + 6.02, abs=0.1)


def test_carrier_away_from_the_tank_fails(tmp_path):
    # a copy that did not start crosses zero on femtovolt noise near 30 GHz
    with pytest.raises(MeasureError, match="did not start"):
        figures_of(tmp_path / "dead", amplitude=2.5e-15, carrier=12 * F0)


def test_carrier_within_the_band_is_accepted(tmp_path):
    figures = figures_of(tmp_path / "near", carrier=1.05 * F0)
    assert figures["estimate_carrier_ghz"] == pytest.approx(1.05 * 2.45, rel=1e-4)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["noise_tank.dat", "noise_density.dat",
                                  "noise_carrier.dat", "noise_temp.txt", "noise_body.txt"])
def test_missing_file_fails(tmp_path, name):
    (bench_folder(tmp_path) / name).unlink()
    with pytest.raises(MeasureError):
        estimate(str(tmp_path))


def test_garbled_tank_fails(tmp_path):
    path = bench_folder(tmp_path) / "noise_tank.dat"
    lines = path.read_text().splitlines()
    lines[10] = "2.0045e9 oops 1.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="garbled"):
        estimate(str(tmp_path))


def test_density_without_devices_fails(tmp_path):
    path = bench_folder(tmp_path) / "noise_density.dat"
    table = np.loadtxt(path, skiprows=1)
    write_table(path, {"frequency": table[:, 0], "inoise_spectrum": table[:, 1],
                       "onoise_spectrum": table[:, 2]})
    with pytest.raises(MeasureError, match="no contribution"):
        estimate(str(tmp_path))


def test_tank_without_resonance_fails(tmp_path):
    path = bench_folder(tmp_path) / "noise_tank.dat"
    frequency = np.arange(1.0e9, 1.5e9, 1e6)
    impedance = tank_impedance(frequency)
    write_table(path, {"frequency": frequency, "zre": impedance.real, "zim": impedance.imag})
    with pytest.raises(MeasureError, match="never falls"):
        estimate(str(tmp_path))


def test_flat_carrier_fails(tmp_path):
    path = bench_folder(tmp_path) / "noise_carrier.dat"
    time = np.arange(0, 60e-9, 2e-12)
    write_table(path, {"time": time, "vdiff": 1e-3 * np.ones(time.size)})
    with pytest.raises(MeasureError):
        estimate(str(tmp_path))


@pytest.mark.parametrize("text", ["", "temp_c warm\n", "temperature 27\n", "temp_c 900\n"])
def test_garbled_temperature_fails(tmp_path, text):
    path = tmp_path / "noise_temp.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_temperature(str(path))


@pytest.mark.parametrize("changes, message", [
    ({"before": BODY - 0.02}, "still moved"),
    ({"before": BODY + 0.02}, "still moved"),
    ({"held": 0.20}, "holds BODY at 0.2 V"),
    ({"settled": 0.9, "before": 0.9, "held": 0.9}, "out of range"),
])
def test_body_not_settled_or_not_held_fails(tmp_path, changes, message):
    with pytest.raises(MeasureError, match=message):
        read_body(write_body(tmp_path / "noise_body.txt", **changes))


@pytest.mark.parametrize("text", ["", "body_v 0.35\n", "body_v warm\nbody_before_v 0.35\nbody_held_v 0.35\n",
                                  "body_v 0.35 V\n"])
def test_garbled_body_fails(tmp_path, text):
    path = tmp_path / "noise_body.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_body(str(path))


def test_main_exits_nonzero_on_missing_folder(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit_info:
        run(lambda: main([str(tmp_path / "absent")]))
    assert exit_info.value.code == 1
    assert "pn_1mhz_dbc =" not in capsys.readouterr().out


def test_main_prints_the_labelled_estimate(tmp_path, capsys):
    main([str(bench_folder(tmp_path))])
    out = capsys.readouterr().out
    assert "Leeson estimate" in out
    assert "BODY held at 0.3486 V" in out
    assert "pn_1mhz_dbc = -117.0" in out
