# ==============================================================================
# settings.py    Stepped settings of the characterisation benches
# ==============================================================================

import sys

import numpy as np

from measure.carrier import MeasureError, cycles, sliding_windows
from measure.tune import JUDGED, judge

# ------------------------------------------------------------------------------
# Settings from the phase column
# ------------------------------------------------------------------------------
# Each bench writes a node that counts its settings (0, 1, 2, ...), so the
# post needs no copy of the deck's schedule.

def spans(data, count):
    time = data["time"]
    number = np.rint(data["phase"]).astype(int)
    if number.min() < 0 or number.max() >= count:
        raise MeasureError(f"phase runs from {number.min()} to {number.max()}, expected 0 to {count - 1}")
    found = []
    for setting in range(count):
        inside = np.flatnonzero(number == setting)
        if inside.size == 0:
            raise MeasureError(f"setting {setting} of {count} is missing, so the run ended early")
        begin, end = int(inside[0]), int(inside[-1]) + 1
        if time[end - 1] - time[begin] < JUDGED:
            raise MeasureError(f"setting {setting} lasts {1e9 * (time[end - 1] - time[begin]):.1f} ns, "
                               f"under the {1e9 * JUDGED:.0f} ns judged")
        found.append((begin, end))
    return found


def judged(data, found, code=0):
    # Every setting is judged with the tune bench's own code. A setting that
    # does not oscillate is kept as None, so the others are still reported.
    time = data["time"]
    carrier = cycles(time, data["vdiff"])
    windows = sliding_windows(carrier)
    results, problems = [], []
    for number, (begin, end) in enumerate(found):
        try:
            results.append(judge(data, carrier, windows, begin, end, code))
        except MeasureError as error:
            results.append(None)
            problems.append(f"setting {number}: {error}")
    return results, problems


# ------------------------------------------------------------------------------
# Window means and pin charge
# ------------------------------------------------------------------------------

def window(time, end):
    finish = time[end - 1]
    return slice(int(np.searchsorted(time, finish - JUDGED)), end)


def mean_over(time, values, part):
    span = time[part][-1] - time[part][0]
    return float(np.trapezoid(values[part], time[part]) / span)


def charge(time, current):
    return np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])


def step_capacitance(data, first, second, current="ivtune", voltage="vtune"):
    # Charge into the pin between the judged windows of two settings, over
    # the change of the pin's voltage. The carrier leaves a few hundred nA of
    # ripple in a 100 ns mean of the pin's current, so the steady current
    # (the varactor's gate leakage) is taken from the slope of the charge in
    # each window instead, and its share between the windows' centres is
    # taken out.
    time = data["time"]
    total = charge(time, data[current])
    fits = []
    for end in (first[1], second[1]):
        part = window(time, end)
        centre = mean_over(time, time, part)
        slope, level = np.polyfit(time[part] - centre, total[part], 1)
        fits.append((level, centre, slope, mean_over(time, data[voltage], part)))
    (charge_a, centre_a, leak_a, volt_a), (charge_b, centre_b, leak_b, volt_b) = fits
    if abs(volt_b - volt_a) < 1e-3:
        raise MeasureError(f"the pin moves by only {1e3 * (volt_b - volt_a):.2f} mV between the two settings")
    moved = charge_b - charge_a - 0.5 * (leak_a + leak_b) * (centre_b - centre_a)
    return moved / (volt_b - volt_a)


# ------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------

def report(figures, problems):
    # Figures that were measured are printed even when a setting failed, so
    # a miss is still reported next to the rest; the run then fails.
    for name, value in figures:
        if np.isfinite(value):
            print(f"{name} = {value + 0.0:.7g}")
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    if problems:
        raise MeasureError(f"{len(problems)} setting(s) could not be measured")
