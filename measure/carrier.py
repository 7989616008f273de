# ==============================================================================
# carrier.py    Carrier crossings, cycle swing and sliding windows
# ==============================================================================

import os
import sys
from dataclasses import dataclass

import numpy as np

WINDOW = 20e-9
REF_PERIOD = 31.25e-9


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def data_path(name, argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        return argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"no file given and SIGNOFF_DIR is not set, so {name} cannot be found")
    return os.path.join(folder, name)


def read_table(path, first):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if not header:
                raise MeasureError(f"{path}: file is empty")
            if header[0] != first:
                raise MeasureError(f"{path}: header must start with '{first}', found '{header[0]}'")
            try:
                table = np.loadtxt(handle, dtype=float, ndmin=2)
            except ValueError as error:
                raise MeasureError(f"{path}: garbled data ({error})") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    if table.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    if table.shape[1] != len(header):
        raise MeasureError(f"{path}: {table.shape[1]} values a row against {len(header)} names")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: data holds nan or inf")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: {first} goes backwards")
    return header, table


def read_wrdata(path, columns):
    header, table = read_table(path, "time")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")
    return {name: table[:, header.index(name)] for name in ["time", *columns]}


def print_figures(figures):
    # Every figure is checked before the first is printed, so a failed run
    # leaves no partial set behind.
    for name, value in figures:
        if not np.isfinite(value):
            raise MeasureError(f"{name} could not be measured")
    for name, value in figures:
        print(f"{name} = {value + 0.0:.7g}")


def run(main):
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


# ------------------------------------------------------------------------------
# Edges of logic signals
# ------------------------------------------------------------------------------

def rising_times(time, values, threshold):
    below = values < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:])
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def logic_rise(time, values, name, after=None, high=None):
    # The high level is the column's own maximum unless a reference is given,
    # so a line that never leaves ground cannot pass as a rise.
    level = float(np.max(values)) if high is None else high
    if level <= 0 or np.max(values) < 0.5 * level:
        raise MeasureError(f"{name} never rises")
    edges = rising_times(time, values, 0.5 * level)
    if after is not None:
        edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"{name} never rises" + ("" if after is None else " after EN"))
    return float(edges[0])


# ------------------------------------------------------------------------------
# Crossings and cycle swing
# ------------------------------------------------------------------------------

@dataclass
class Cycles:
    crossings: np.ndarray
    peak_to_peak: np.ndarray

    @property
    def start(self):
        return self.crossings[:-1]

    @property
    def end(self):
        return self.crossings[1:]


def rising_crossings(time, signal):
    index = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    s0, s1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 - s0 * (t1 - t0) / (s1 - s0), index


def refined_extreme(time, signal, index):
    # Vertex of the parabola through the sample and its neighbours, on the
    # real (non-uniform) time steps. Falls back to the sample itself at the
    # ends of the record or on a degenerate fit.
    if index <= 0 or index >= signal.size - 1:
        return signal[index]
    t = time[index - 1:index + 2] - time[index]
    y = signal[index - 1:index + 2]
    if t[0] >= 0 or t[2] <= 0:
        return signal[index]
    slope_left = (y[1] - y[0]) / (t[1] - t[0])
    slope_right = (y[2] - y[1]) / (t[2] - t[1])
    curvature = (slope_right - slope_left) / (t[2] - t[0])
    if curvature == 0:
        return signal[index]
    slope = slope_left - curvature * (t[0] + t[1])
    vertex = -slope / (2 * curvature)
    if not t[0] <= vertex <= t[2]:
        return signal[index]
    return y[1] + slope * vertex + curvature * vertex * vertex


def cycles(time, signal):
    crossings, index = rising_crossings(time, signal)
    if crossings.size < 2:
        raise MeasureError("the carrier never oscillates (fewer than two rising crossings)")

    peak_to_peak = np.empty(crossings.size - 1)
    for k in range(crossings.size - 1):
        first, last = index[k] + 1, index[k + 1] + 1
        segment = signal[first:last]
        top = first + int(np.argmax(segment))
        bottom = first + int(np.argmin(segment))
        peak_to_peak[k] = refined_extreme(time, signal, top) - refined_extreme(time, signal, bottom)
    return Cycles(crossings, peak_to_peak)


# ------------------------------------------------------------------------------
# Sliding windows
# ------------------------------------------------------------------------------

@dataclass
class Windows:
    start: np.ndarray
    end: np.ndarray
    frequency: np.ndarray
    swing: np.ndarray


def sliding_windows(carrier, width=WINDOW):
    # One window starts at every rising crossing and holds the crossings up
    # to its end. Only windows that end inside the record are kept.
    crossings = carrier.crossings
    start = crossings[crossings + width <= crossings[-1]]
    end = start + width
    first = np.arange(start.size)
    last = np.searchsorted(crossings, end, side="right") - 1

    count = last - first
    frequency = np.full(start.size, np.nan)
    swing = np.full(start.size, np.nan)
    held = count >= 1
    frequency[held] = count[held] / (crossings[last[held]] - crossings[first[held]])

    total = np.concatenate([[0.0], np.cumsum(carrier.peak_to_peak)])
    swing[held] = (total[last[held]] - total[first[held]]) / count[held]
    return Windows(start, end, frequency, swing)


def span_mean(carrier, begin, finish):
    inside = (carrier.start >= begin) & (carrier.end <= finish)
    if np.count_nonzero(inside) < 1:
        raise MeasureError(f"no whole carrier cycle between {begin * 1e9:.1f} and {finish * 1e9:.1f} ns")
    crossings = carrier.crossings[(carrier.crossings >= begin) & (carrier.crossings <= finish)]
    frequency = (crossings.size - 1) / (crossings[-1] - crossings[0])
    return frequency, float(np.mean(carrier.peak_to_peak[inside])), carrier.peak_to_peak[inside]
