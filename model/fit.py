# ==============================================================================
# fit.py    Model parameters from the block runs
# ==============================================================================

import math
import re
from dataclasses import dataclass

import numpy as np

from measure.carrier import MeasureError, cycles, logic_rise, read_wrdata, rising_times

COIL_INDUCTANCE = 5e-9
CODES = 8
VTUNE_POINTS = 5
PRESET_SPAN = 40e-9
GROWN_LEVEL = 0.9
CLOSING_CONSTANTS = 5
GROWTH_LOW = 1e-4
GROWTH_HIGH = 0.10
LOOP_SKIP = 5e-9
OFF_SPAN = 10e-9
SETTLED_SPAN = 100e-9


class FitError(MeasureError):
    pass


# ------------------------------------------------------------------------------
# Tank table
# ------------------------------------------------------------------------------

@dataclass
class Tank:
    vtune: np.ndarray          # [code, point] V
    frequency: np.ndarray      # [code, point] Hz
    resistance: np.ndarray     # [code, point] ohm

    @property
    def capacitance(self):
        return 1.0 / (COIL_INDUCTANCE * (2 * math.pi * self.frequency) ** 2)

    def at(self, table, code, vtune):
        return float(np.interp(vtune, self.vtune[code], table[code]))


FIGURE_LINE = re.compile(r"^\s*(vtune|f|rp)_c(\d)_p(\d)_(v|hz|ohm)\s*=\s*(\S+)\s*$")


def read_tank(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        kind, code, point, _, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise FitError(f"tank run: unreadable value in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise FitError(f"tank run: {line.strip()}")
        values[(kind, int(code), int(point))] = value

    tables = {}
    for kind in ("vtune", "f", "rp"):
        table = np.empty((CODES, VTUNE_POINTS))
        for code in range(CODES):
            for point in range(VTUNE_POINTS):
                key = (kind, code, point)
                if key not in values:
                    raise FitError(f"tank run: no {kind} for code {code} at VTUNE point {point}")
                table[code, point] = values[key]
        tables[kind] = table

    if np.any(tables["vtune"] != tables["vtune"][0]):
        raise FitError("tank run: the VTUNE points differ between codes")
    if np.any(np.diff(tables["vtune"], axis=1) <= 0):
        raise FitError("tank run: VTUNE points do not rise")
    if np.any(tables["f"] <= 0) or np.any(tables["rp"] <= 0):
        raise FitError("tank run: a resonance or Rp is not positive")
    return Tank(tables["vtune"], tables["f"], tables["rp"])


def frequency_tempco(cold, hot, step):
    # Mean relative frequency change per kelvin over every setting.
    if step <= 0:
        raise FitError("temperature step must be positive")
    return float(np.mean((hot.frequency / cold.frequency - 1.0) / step))


# ------------------------------------------------------------------------------
# Core run
# ------------------------------------------------------------------------------

def falling_time(time, values, name):
    level = float(np.max(values))
    edges = rising_times(time, -values, -0.5 * level)
    if edges.size == 0:
        raise FitError(f"core run: {name} never falls")
    return float(edges[-1])


def exponential_tau(time, values, start, final):
    # First-order approach from start to final: the slope of log of the
    # remaining fraction, fitted where 10 to 90 % of the step is left.
    remaining = (values - final) / (start - final)
    use = (remaining > 0.1) & (remaining < 0.9)
    if np.count_nonzero(use) < 3:
        raise FitError("core run: too few points on an exponential edge")
    slope = np.polyfit(time[use], np.log(remaining[use]), 1)[0]
    if slope >= 0:
        raise FitError("core run: an exponential edge does not decay")
    return -1.0 / slope


def settling_fit(time, values, taus=None, final=None):
    # values = final + step exp(-(t - t0) / tau): linear in final and step at
    # each trial tau, and the tau with the least squared error wins. A given
    # final is held, and only the step is fitted.
    if taus is None:
        taus = np.geomspace(2e-9, 2e-6, 400)
    t = time - time[0]
    best = None
    for tau in taus:
        if final is None:
            basis = np.column_stack([np.ones_like(t), np.exp(-t / tau)])
            coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
        else:
            basis = np.column_stack([np.exp(-t / tau)])
            step = np.linalg.lstsq(basis, values - final, rcond=None)[0]
            basis = np.column_stack([np.ones_like(t), basis])
            coefficients = np.array([final, step[0]])
        error = float(np.sum((basis @ coefficients - values) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, coefficients)
    _, tau, (final, step) = best
    if tau in (taus[0], taus[-1]):
        raise FitError(f"core run: the settling time constant hits the search's end ({tau * 1e9:.3g} ns)")
    return float(final), float(tau)


@dataclass
class Core:
    preset_body: float
    preset_tau: float
    growth_rate: float
    start_swing: float
    settled_body: float
    loop_tau: float
    settled_frequency: float
    frequency_body_slope: float
    settled_swing: float
    swing_body_slope: float
    discharge_tau: float
    ringdown_tau: float


def fit_core(path):
    data = read_wrdata(path, ["vdiff", "body", "on", "preset"])
    time, body = data["time"], data["body"]

    on_time = logic_rise(time, data["on"], "ON")
    release_time = falling_time(time, data["preset"], "PRESET")
    off_time = falling_time(time, data["on"], "ON")
    if not on_time < release_time - PRESET_SPAN < release_time < off_time:
        raise FitError("core run: ON, PRESET and ON off are out of order")

    carrier = cycles(time, data["vdiff"])
    middle = 0.5 * (carrier.start + carrier.end)
    frequency = 1.0 / (carrier.end - carrier.start)
    swing = carrier.peak_to_peak
    cycle_body = np.interp(middle, time, body)

    # ---------------------------------------------------------------------------
    # Preset
    # ---------------------------------------------------------------------------

    late_preset = (time > release_time - PRESET_SPAN) & (time < release_time)
    preset_body = float(np.mean(body[late_preset]))
    charging = (time > on_time) & (time < release_time)
    preset_tau = exponential_tau(time[charging], body[charging], 0.0, preset_body)

    preset_cycles = (carrier.start > release_time - PRESET_SPAN) & (carrier.end < release_time)
    if np.count_nonzero(preset_cycles) < 5:
        raise FitError("core run: fewer than five carrier cycles late in the preset")
    preset_swing = float(np.mean(swing[preset_cycles]))

    # ---------------------------------------------------------------------------
    # Growth from noise
    # ---------------------------------------------------------------------------
    # ln A rises linearly while the swing lies between 0.01 % and 10 % of its
    # preset level, well above the coil's noise, and its line taken back to ON
    # gives the noise-equivalent start. At fast_cold that span is five cycles.

    growing = ((carrier.end > on_time) & (carrier.end < release_time)
               & (swing > GROWTH_LOW * preset_swing) & (swing < GROWTH_HIGH * preset_swing))
    first_grown = np.flatnonzero((carrier.end > on_time) & (swing > GROWTH_HIGH * preset_swing))
    if first_grown.size == 0:
        raise FitError("core run: the swing never grows past 10 % of its preset level")
    growing &= np.arange(swing.size) < first_grown[0]
    if np.count_nonzero(growing) < 3:
        raise FitError("core run: fewer than three cycles on the growth")
    growth_rate, intercept = np.polyfit(middle[growing], np.log(swing[growing]), 1)
    if growth_rate <= 0:
        raise FitError("core run: the swing does not grow")
    start_swing = math.exp(intercept + growth_rate * on_time)

    # ---------------------------------------------------------------------------
    # Body loop after the release
    # ---------------------------------------------------------------------------

    # BODY's last 100 ns before ON falls is its settled value. The ceiling
    # keeps creeping for a microsecond after the filter's bypass opens, so a
    # free final value ran the fit to the end of its search.
    loop = (time > release_time + LOOP_SKIP) & (time < off_time)
    tail = (time > off_time - SETTLED_SPAN) & (time < off_time)
    settled_body, loop_tau = settling_fit(time[loop], body[loop], final=float(np.mean(body[tail])))

    # Frequency and swing against BODY over the grown cycles, preset and loop.
    # The envelope still closes on its target for a few growth time constants
    # after it first reaches 90 %, so those cycles are left out.
    reached = np.flatnonzero((carrier.end > on_time) & (swing > GROWN_LEVEL * preset_swing))
    if reached.size == 0:
        raise FitError("core run: the swing never reaches 90 % of its preset level")
    grown = ((carrier.start > carrier.end[reached[0]] + CLOSING_CONSTANTS / growth_rate)
             & (carrier.end < off_time) & (swing > GROWN_LEVEL * preset_swing))
    if np.count_nonzero(grown) < 20:
        raise FitError("core run: fewer than twenty grown cycles")
    if np.ptp(cycle_body[grown]) < 1e-3:
        raise FitError("core run: BODY does not move while the carrier runs")
    frequency_slope, frequency_at_settled = np.polyfit(cycle_body[grown] - settled_body, frequency[grown], 1)
    swing_slope, swing_at_settled = np.polyfit(cycle_body[grown] - settled_body, swing[grown], 1)

    # ---------------------------------------------------------------------------
    # Power-down
    # ---------------------------------------------------------------------------

    off_body = float(np.interp(off_time, time, body))
    falling = time > off_time
    discharge_tau = exponential_tau(time[falling], body[falling], off_body, 0.0)
    ringing = (carrier.start > off_time) & (swing > 0.05 * preset_swing)
    if np.count_nonzero(ringing) < 3:
        raise FitError("core run: fewer than three cycles of ring-down")
    decay = np.polyfit(middle[ringing], np.log(swing[ringing]), 1)[0]
    if decay >= 0:
        raise FitError("core run: the swing does not ring down")

    return Core(
        preset_body=preset_body,
        preset_tau=preset_tau,
        growth_rate=float(growth_rate),
        start_swing=start_swing,
        settled_body=settled_body,
        loop_tau=loop_tau,
        settled_frequency=float(frequency_at_settled),
        frequency_body_slope=float(frequency_slope / frequency_at_settled),
        settled_swing=float(swing_at_settled),
        swing_body_slope=float(swing_slope / swing_at_settled),
        discharge_tau=discharge_tau,
        ringdown_tau=-1.0 / float(decay),
    )


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def parameters(tank, tempco, core, code, vtune, temperature):
    core_capacitance = (1.0 / (COIL_INDUCTANCE * (2 * math.pi * core.settled_frequency) ** 2)
                        - tank.at(tank.capacitance, code, vtune))
    if core_capacitance <= 0:
        raise FitError("the core run oscillates above the tank's own resonance")
    return {
        "COIL_INDUCTANCE":      COIL_INDUCTANCE,
        "CORE_CAPACITANCE":     core_capacitance,
        "FREQUENCY_TEMPCO":     tempco,
        "FIT_TEMPERATURE":      float(temperature),
        "FIT_RESISTANCE":       tank.at(tank.resistance, code, vtune),
        "SETTLED_SWING":        core.settled_swing,
        "SWING_BODY_SLOPE":     core.swing_body_slope,
        "FREQUENCY_BODY_SLOPE": core.frequency_body_slope,
        "SETTLED_BODY":         core.settled_body,
        "LOOP_TAU":             core.loop_tau,
        "PRESET_BODY":          core.preset_body,
        "PRESET_TAU":           core.preset_tau,
        "GROWTH_RATE":          core.growth_rate,
        "START_SWING":          core.start_swing,
        "DISCHARGE_TAU":        core.discharge_tau,
        "RINGDOWN_TAU":         core.ringdown_tau,
    }


def table_function(name, values):
    lines = [f"    function automatic real {name}(input int index);",
             "        case (index)"]
    for index, value in enumerate(values):
        lines.append(f"            {index:2d}: {name} = {value:.9e};")
    lines += [f"            default: {name} = 0.0;",
              "        endcase",
              "    endfunction"]
    return lines


def write_parameters(path, scalars, tank, source):
    for name, value in scalars.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {name} is not finite")
    width = max(len(name) for name in scalars)
    lines = [f"// Written by model/fit.py from {source}.", ""]
    lines.append(f"    localparam int  VTUNE_POINTS = {VTUNE_POINTS};")
    for name, value in scalars.items():
        lines.append(f"    localparam real {name:<{width}} = {value:.9e};")
    lines.append("")
    lines += table_function("vtune_fit", tank.vtune[0])
    lines.append("")
    lines += table_function("tank_capacitance_fit", tank.capacitance.ravel())
    lines.append("")
    lines += table_function("tank_resistance_fit", tank.resistance.ravel())
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
