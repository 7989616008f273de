# ==============================================================================
# test_leeson.py    Tests of the Leeson phase-noise estimate
# ==============================================================================

import math

import numpy as np
import pytest

from measure.carrier import MeasureError, run
from measure.leeson import (BOLTZMANN, body_phase_noise_dbc, estimate, main, phase_noise_dbc,
                            power_sum_dbc, read_body, read_temperature, tank_resonance)

RP        = 800.0
LDIFF     = 5e-9
F0        = 2.45e9
ACTIVE    = 2e-22
AMPLITUDE = 1.0
CELSIUS   = 27.0
BODY      = 0.3486
KBODY     = -100e6
FORCE     = 0.02
PULLBACK  = 4e-4
BODY_NOISE = 30e-9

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

    # settled until 1300 ns, then BODY forced low and high, each level moving
    # the carrier by K_body times its offset from the settled BODY
    time = np.arange(1100e-9, 1600e-9, 2e-12)
    low, high = forced_levels()
    frequency = np.where(time < 1300e-9, carrier,
                         np.where(time < 1400e-9, carrier + KBODY * (low - BODY),
                                  carrier + KBODY * (high - BODY)))
    phase = 2 * np.pi * np.cumsum(frequency) * 2e-12
    write_table(folder / "noise_carrier.dat", {"time": time, "vdiff": amplitude * np.sin(phase + 0.3)})

    (folder / "noise_temp.txt").write_text(f"temp_c {CELSIUS:g}\n")
    write_body(folder / "noise_body.txt")
    body_frequency = np.logspace(4, 7, 31)
    write_table(folder / "noise_body_density.dat",
                {"frequency": body_frequency, "onoise_spectrum": BODY_NOISE * np.ones(31),
                 "inoise_spectrum": BODY_NOISE * 1e5 * np.ones(31)})
    return folder


def forced_levels(pullback=PULLBACK):
    # the loop pulls each forced level back towards the settled BODY
    return BODY - FORCE + pullback, BODY + FORCE - pullback


def write_body(path, settled=BODY, before=BODY - 2e-4, held=BODY, pullback=PULLBACK,
               swap=False, ceiling=8e-6, dc=BODY + 4e-3, noise_op=BODY):
    low, high = forced_levels(pullback)
    if swap:
        low, high = high, low
    path.write_text(f"body_v {settled:g}\nbody_before_v {before:g}\nbody_held_v {held:g}\n"
                    f"force_conductance_s 1e-3\n"
                    f"force_low_target_v {BODY - FORCE:g}\nforce_low_v {low:.9g}\n"
                    f"force_high_target_v {BODY + FORCE:g}\nforce_high_v {high:.9g}\n"
                    f"body_dc_v {dc:g}\nceiling_conductance_s {ceiling:g}\nloop_conductance_s 2e-05\n"
                    f"body_noise_op_v {noise_op:g}\n")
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


def test_body_path_known_answer(tmp_path):
    # 1 mS x 0.4 mV either side over 39.2 mV is 20.41 uS. 100 MHz/V x 30 nV
    # at 1 MHz: 10 log10(9e-12 / 2) = -113.47 dBc/Hz, and 20 dB more at
    # 100 kHz. The power sum with the Leeson term's -117.07 is -111.90.
    figures = figures_of(tmp_path / "case")
    assert figures["kbody_mhz_per_v"] == pytest.approx(KBODY / 1e6, rel=5e-3)
    assert figures["loop_conductance_us"] == pytest.approx(20.408, rel=1e-3)
    assert figures["ceiling_conductance_us"] == pytest.approx(8.0)
    for name in ("body_noise_100khz_nv", "body_noise_1mhz_nv", "body_noise_3mhz_nv"):
        assert figures[name] == pytest.approx(30.0, rel=1e-6)
    assert figures["pn_body_1mhz_dbc"] == pytest.approx(-113.47, abs=0.05)
    assert figures["pn_body_100khz_dbc"] == pytest.approx(-93.47, abs=0.05)
    assert figures["pn_total_1mhz_dbc"] == pytest.approx(-111.90, abs=0.1)


def test_body_formula_and_power_sum():
    assert body_phase_noise_dbc(100e6, 30e-9, 1e6) == pytest.approx(-113.468, abs=1e-3)
    assert body_phase_noise_dbc(200e6, 30e-9, 1e6) == pytest.approx(-113.468 + 6.0206, abs=1e-3)
    assert power_sum_dbc(-120, -120) == pytest.approx(-116.9897, abs=1e-4)
    assert power_sum_dbc(-110, -150) == pytest.approx(-110, abs=1e-3)
    with pytest.raises(MeasureError):
        body_phase_noise_dbc(100e6, 0, 1e6)


def test_density_between_sweep_points_is_log_interpolated(tmp_path):
    folder = bench_folder(tmp_path)
    frequency = np.array([1e4, 1e5, 1e7])
    write_table(folder / "noise_body_density.dat",
                {"frequency": frequency, "onoise_spectrum": np.array([1e-7, 1e-7, 1e-9]),
                 "inoise_spectrum": np.ones(3)})
    figures = dict(estimate(str(folder)))
    # one decade down a 20 dB per decade slope from 100 nV at 100 kHz
    assert figures["body_noise_1mhz_nv"] == pytest.approx(10.0, rel=1e-6)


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
                                  "noise_carrier.dat", "noise_temp.txt", "noise_body.txt",
                                  "noise_body_density.dat"])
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


@pytest.mark.parametrize("changes, message", [
    ({"pullback": 6e-3}, "forced low sits"),
    ({"swap": True}, "forced low sits"),
    ({"ceiling": 0}, "not positive"),
    ({"dc": 0.156}, "off state|lies below"),
    ({"noise_op": 0.156}, "noise run holds BODY"),
])
def test_forced_levels_off_target_fail(tmp_path, changes, message):
    with pytest.raises(MeasureError, match=message):
        read_body(write_body(tmp_path / "noise_body.txt", **changes))


@pytest.mark.parametrize("columns, message", [
    ({"frequency": [1e4, 1e5], "onoise_spectrum": [1e-8, 1e-8], "inoise_spectrum": [1, 1]}, "does not span"),
    ({"frequency": [1e4, 1e7], "onoise_spectrum": [1e-8, 0], "inoise_spectrum": [1, 1]}, "positive"),
    ({"frequency": [1e4, 1e7], "onoise": [1e-8, 1e-8], "inoise_spectrum": [1, 1]}, "expected columns"),
])
def test_garbled_body_density_fails(tmp_path, columns, message):
    folder = bench_folder(tmp_path)
    write_table(folder / "noise_body_density.dat", {name: np.array(value) for name, value in columns.items()})
    with pytest.raises(MeasureError, match=message):
        estimate(str(folder))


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
