# ==============================================================================
# leeson.py    Phase-noise estimate from the noise bench
# ==============================================================================

import math
import os
import re
import sys

import numpy as np

from measure.carrier import MeasureError, cycles, print_figures, run, span_mean
from measure.carrier import read_table as read_shared_table

BOLTZMANN    = 1.380649e-23
OFFSET       = 1e6
CARRIER_BAND = 0.10

# spans of the closed-loop transient, as the deck runs it
SETTLED_SPAN = (1180e-9, 1200e-9)
LOW_SPAN     = (1300e-9, 1400e-9)
HIGH_SPAN    = (1500e-9, 1600e-9)

BODY_OFFSETS = (1e5, 1e6, 3e6)

TANK_FILE    = "noise_tank.dat"
DENSITY_FILE = "noise_density.dat"
CARRIER_FILE = "noise_carrier.dat"
TEMP_FILE    = "noise_temp.txt"
BODY_FILE    = "noise_body.txt"
BODY_DENSITY = "noise_body_density.dat"

# BODY must have stopped moving in the closed loop, and the open-loop copy
# must hold the value that it settled to.
BODY_RANGE   = (0.0, 0.6)
BODY_DRIFT   = 5e-3
BODY_HELD    = 1e-3
FORCE_MISS   = 5e-3
CEILING_BELOW = 30e-3

BODY_NAMES = ("body_v", "body_before_v", "body_held_v", "force_conductance_s",
              "force_low_target_v", "force_low_v", "force_high_target_v", "force_high_v",
              "body_dc_v", "ceiling_conductance_s", "loop_conductance_s", "body_noise_op_v")

# The open-loop pair's transistors, whatever the netlist names them; the
# per-source parts (thermal, flicker) of each are left out.
ACTIVE = re.compile(r"^onoise\.m\.xpair[pn]2\.[^.]+\.msky130_fd_pr__nfet_01v8_lvt$")


# ------------------------------------------------------------------------------
# Bench files
# ------------------------------------------------------------------------------

def read_table(path, first):
    header, table = read_shared_table(path, first)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: {first} does not rise")
    return header, table


def read_temperature(path):
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if len(fields) != 2 or fields[0] != "temp_c":
        raise MeasureError(f"{path}: expected 'temp_c VALUE'")
    try:
        celsius = float(fields[1])
    except ValueError:
        raise MeasureError(f"{path}: temperature '{fields[1]}' is not a number") from None
    if not -60 <= celsius <= 200:
        raise MeasureError(f"{path}: temperature {celsius} C is out of range")
    return celsius + 273.15


def read_body(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for fields in lines:
        if len(fields) != 2:
            raise MeasureError(f"{path}: expected 'NAME VALUE' lines")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: {fields[0]} '{fields[1]}' is not a number") from None
    missing = [name for name in BODY_NAMES if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")

    body = values["body_v"]
    if not BODY_RANGE[0] <= body <= BODY_RANGE[1]:
        raise MeasureError(f"{path}: the settled BODY of {body:.4g} V is out of range")
    drift = body - values["body_before_v"]
    if abs(drift) > BODY_DRIFT:
        raise MeasureError(f"{path}: BODY still moved {drift * 1e3:.3g} mV in the last 60 ns")
    if abs(values["body_held_v"] - body) > BODY_HELD:
        raise MeasureError(f"{path}: the open-loop copy holds BODY at {values['body_held_v']:.4g} V, "
                           f"not at the settled {body:.4g} V")
    for level in ("low", "high"):
        miss = values[f"force_{level}_v"] - values[f"force_{level}_target_v"]
        if abs(miss) > FORCE_MISS:
            raise MeasureError(f"{path}: BODY forced {level} sits {miss * 1e3:.3g} mV from its target")
    if values["force_high_v"] <= values["force_low_v"]:
        raise MeasureError(f"{path}: the high forced level is not above the low one")
    if values["ceiling_conductance_s"] <= 0 or values["force_conductance_s"] <= 0:
        raise MeasureError(f"{path}: a conductance at BODY is not positive")

    # The sampler only pulls BODY down, so the ceiling held at DC lies near
    # or above the settled BODY. The carrier's ripple lifts the running
    # ceiling a few mV over its DC level (9 mV in the extraction at
    # typical), but a reference in its off state lies far below it. Where
    # the sampler conducts, the noise run must hold BODY where it settled.
    if values["body_dc_v"] < body - CEILING_BELOW:
        raise MeasureError(f"{path}: the ceiling held at DC, {values['body_dc_v']:.4g} V, lies below "
                           f"the settled BODY")
    if (values["loop_conductance_s"] > values["ceiling_conductance_s"]
            and abs(values["body_noise_op_v"] - body) > BODY_HELD):
        raise MeasureError(f"{path}: the noise run holds BODY at {values['body_noise_op_v']:.4g} V, "
                           f"not at the settled {body:.4g} V")
    return values


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

def tank_resonance(frequency, real, imaginary):
    # Below resonance a parallel tank is inductive, so the first fall of the
    # reactance through zero is the resonance.
    falling = np.flatnonzero((imaginary[:-1] > 0) & (imaginary[1:] <= 0))
    if falling.size == 0:
        raise MeasureError("the tank reactance never falls through zero")
    k = falling[0]
    share = imaginary[k] / (imaginary[k] - imaginary[k + 1])
    f0 = frequency[k] + share * (frequency[k + 1] - frequency[k])
    rp = real[k] + share * (real[k + 1] - real[k])
    if rp <= 0:
        raise MeasureError(f"the tank resistance at resonance is {rp:.4g} ohm")

    # Q from the phase slope, (f0 / 2) |d phase / d f|, which holds for a
    # loaded parallel tank without knowing its L or C.
    phase = np.unwrap(np.arctan2(imaginary, real))
    slope = np.gradient(phase, frequency)
    q = 0.5 * f0 * abs(np.interp(f0, frequency, slope))
    return f0, rp, q


# ------------------------------------------------------------------------------
# Noise at the tank
# ------------------------------------------------------------------------------

def active_density(header, table, f0):
    # Each device column is its output noise density in V/sqrt(Hz); the
    # ratio of the total output to the input-referred total gives the
    # transimpedance that refers it back to a current across the tank.
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in header:
            raise MeasureError(f"{DENSITY_FILE}: missing column {name}")
    devices = [k for k, name in enumerate(header) if ACTIVE.match(name)]
    if not devices:
        raise MeasureError(f"{DENSITY_FILE}: no contribution of the open-loop pair's devices")

    frequency = table[:, 0]
    if not frequency[0] <= f0 <= frequency[-1]:
        raise MeasureError(f"{DENSITY_FILE}: resonance {f0 / 1e9:.4f} GHz lies outside the noise sweep")
    total_in = table[:, header.index("inoise_spectrum")]
    total_out = table[:, header.index("onoise_spectrum")]
    if np.any(total_in <= 0) or np.any(total_out <= 0):
        raise MeasureError(f"{DENSITY_FILE}: total noise is not positive")

    gain = np.interp(f0, frequency, total_out / total_in)
    active_out = sum(np.interp(f0, frequency, table[:, k] ** 2) for k in devices)
    total = np.interp(f0, frequency, total_in ** 2)
    return active_out / gain ** 2, total


# ------------------------------------------------------------------------------
# Body path
# ------------------------------------------------------------------------------

def loop_conductance(values):
    # The forcing transconductor delivers g (target - BODY) into BODY, which
    # the loop draws back out, so the slope of that current with BODY is the
    # loop's conductance at the settled swing.
    delivered = [values["force_conductance_s"] * (values[f"force_{level}_target_v"] - values[f"force_{level}_v"])
                 for level in ("low", "high")]
    return (delivered[1] - delivered[0]) / (values["force_high_v"] - values["force_low_v"])


def body_density(path, offsets):
    header, table = read_table(path, "frequency")
    if header[1:] != ["onoise_spectrum", "inoise_spectrum"]:
        raise MeasureError(f"{path}: expected columns onoise_spectrum inoise_spectrum")
    frequency, density = table[:, 0], table[:, 1]
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise MeasureError(f"{path}: frequency and density must be positive")
    if offsets[0] < frequency[0] or offsets[-1] > frequency[-1]:
        raise MeasureError(f"{path}: the sweep does not span {offsets[0]:g} to {offsets[-1]:g} Hz")
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(density)))


def body_phase_noise_dbc(gain, density, offset):
    # Narrow-band FM: BODY's noise v_n moves the carrier by K_body v_n, and
    # L(fm) = (K_body v_n)^2 / (2 fm^2).
    if offset <= 0 or density <= 0:
        raise MeasureError("the body path needs a positive offset and noise density")
    return 10 * math.log10((gain * density) ** 2 / (2 * offset ** 2))


def power_sum_dbc(*terms):
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms))


# ------------------------------------------------------------------------------
# Leeson
# ------------------------------------------------------------------------------

def phase_noise_dbc(noise_factor, temperature, power, carrier, q, offset):
    if power <= 0 or q <= 0 or offset <= 0 or noise_factor < 1:
        raise MeasureError("Leeson needs positive power, Q and offset and F of at least 1")
    spread = (carrier / (2 * q * offset)) ** 2
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * temperature / power * (1 + spread))


def estimate(folder):
    header, table = read_table(os.path.join(folder, TANK_FILE), "frequency")
    if header[1:] != ["zre", "zim"]:
        raise MeasureError(f"{TANK_FILE}: expected columns zre zim")
    f_open, rp, q = tank_resonance(table[:, 0], table[:, 1], table[:, 2])

    header, table = read_table(os.path.join(folder, DENSITY_FILE), "frequency")
    active, total = active_density(header, table, f_open)

    header, table = read_table(os.path.join(folder, CARRIER_FILE), "time")
    if header[1:] != ["vdiff"]:
        raise MeasureError(f"{CARRIER_FILE}: expected column vdiff")
    time = table[:, 0]
    carrier = cycles(time, table[:, 1])
    frequency, swing, _ = span_mean(carrier, *SETTLED_SPAN)
    low_frequency, _, _ = span_mean(carrier, *LOW_SPAN)
    high_frequency, _, _ = span_mean(carrier, *HIGH_SPAN)

    # A copy that never started still crosses zero on numerical noise, far
    # from the tank's resonance, and must not give a figure.
    if abs(frequency / f_open - 1) > CARRIER_BAND:
        raise MeasureError(f"{CARRIER_FILE}: the carrier runs at {frequency / 1e9:.4g} GHz, "
                           f"not near the tank's resonance at {f_open / 1e9:.4g} GHz, "
                           f"so the oscillator copy did not start")

    temperature = read_temperature(os.path.join(folder, TEMP_FILE))
    values = read_body(os.path.join(folder, BODY_FILE))
    body = values["body_v"]
    drift = body - values["body_before_v"]
    noise_factor = 1 + active * rp / (4 * BOLTZMANN * temperature)
    power = (swing / 2) ** 2 / (2 * rp)
    pn = phase_noise_dbc(noise_factor, temperature, power, frequency, q, OFFSET)

    gain = (high_frequency - low_frequency) / (values["force_high_v"] - values["force_low_v"])
    loop = loop_conductance(values)
    density = body_density(os.path.join(folder, BODY_DENSITY), BODY_OFFSETS)
    pn_body = [body_phase_noise_dbc(gain, v, offset) for v, offset in zip(density, BODY_OFFSETS)]

    return [
        ("estimate_body_v",          body),
        ("estimate_body_drift_mv",   drift * 1e3),
        ("estimate_tank_ghz",        f_open / 1e9),
        ("estimate_tank_rp_ohm",     rp),
        ("estimate_tank_q",          q),
        ("estimate_active_pa2_hz",   active * 1e24),
        ("estimate_total_pa2_hz",    total * 1e24),
        ("estimate_noise_factor",    noise_factor),
        ("estimate_carrier_ghz",     frequency / 1e9),
        ("estimate_carrier_vpp",     swing),
        ("estimate_carrier_mw",      power * 1e3),
        ("pn_1mhz_dbc",              pn),
        ("kbody_mhz_per_v",          gain / 1e6),
        ("loop_conductance_us",      loop * 1e6),
        ("ceiling_conductance_us",   values["ceiling_conductance_s"] * 1e6),
        ("body_noise_100khz_nv",     density[0] * 1e9),
        ("body_noise_1mhz_nv",       density[1] * 1e9),
        ("body_noise_3mhz_nv",       density[2] * 1e9),
        ("pn_body_100khz_dbc",       pn_body[0]),
        ("pn_body_1mhz_dbc",         pn_body[1]),
        ("pn_total_1mhz_dbc",        power_sum_dbc(pn, pn_body[1])),
    ]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no folder given and SIGNOFF_DIR is not set")
    figures = estimate(folder)
    body = dict(figures)["estimate_body_v"]
    print("pn_1mhz_dbc is a Leeson estimate from .noise and the tank Q, not a simulated phase noise")
    print(f"the active noise is the .noise of the open-loop pair's devices at the tank, with BODY held "
          f"at {body:.4g} V, the closed loop's settled value")
    print("pn_body and pn_total are estimates too: BODY's .noise with the core held at DC and the "
          "sampler stood for by a noiseless conductance, times K_body from forced BODY levels, "
          "power-summed with the Leeson term")
    print_figures(figures)


if __name__ == "__main__":
    run(main)
