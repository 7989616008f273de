# ==============================================================================
# characterise.py    Loop figures from the characterisation runs
# ==============================================================================

import re

import numpy as np

from measure.carrier import MeasureError

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", re.MULTILINE)
POINTS = 7
CODES  = 8


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

def read_figures(text):
    figures = {}
    for name, value in FIGURE.findall(text):
        number = float(value)
        if not np.isfinite(number):
            raise MeasureError(f"{name} is {value}")
        figures[name] = number
    return figures


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def curve(figures, code):
    # (VTUNE, MHz) of every point measured, in VTUNE order. Points that a
    # run missed are left out.
    points = []
    for point in range(POINTS):
        vtune = figures.get(f"vtune_c{code}_p{point}_v")
        frequency = figures.get(f"freq_c{code}_p{point}_mhz")
        if vtune is not None and frequency is not None:
            points.append((vtune, frequency))
    return sorted(points)


def slopes(points):
    # MHz/V between adjacent measured points
    values = []
    for (vtune_a, freq_a), (vtune_b, freq_b) in zip(points[:-1], points[1:]):
        if vtune_b - vtune_a < 1e-3:
            raise MeasureError(f"two points at the same VTUNE ({vtune_a:.4f} V)")
        values.append((freq_b - freq_a) / (vtune_b - vtune_a))
    return values


def kvco_range(points):
    values = slopes(points)
    if not values:
        raise MeasureError("fewer than two points, so no slope")
    return min(values), max(values)


def mid_capacitance(figures, code):
    # The pin's capacitance over VDD/3 to 2 VDD/3, from the two equal steps
    # either side of mid VTUNE.
    lower, upper = figures.get(f"cap_c{code}_s3_pf"), figures.get(f"cap_c{code}_s4_pf")
    if lower is None or upper is None:
        return None
    return 0.5 * (lower + upper)


# ------------------------------------------------------------------------------
# Temperature drift
# ------------------------------------------------------------------------------

def drift_ppm_per_k(frequencies):
    # frequencies: {temperature in C: MHz}; the slope of a straight-line fit
    # over the reference at the middle temperature
    temperatures = sorted(frequencies)
    if len(temperatures) < 2:
        raise MeasureError("drift needs frequencies at two temperatures at least")
    values = np.array([frequencies[temp] for temp in temperatures])
    slope = np.polyfit(np.array(temperatures, dtype=float), values, 1)[0]
    middle = np.interp(0.5 * (temperatures[0] + temperatures[-1]), temperatures, values)
    return float(1e6 * slope / middle)
