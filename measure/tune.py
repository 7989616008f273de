# ==============================================================================
# tune.py    Band coverage and settled figures from the tune bench
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from measure.carrier import (MeasureError, cycles, data_path, print_figures, read_wrdata,
                             run, sliding_windows)

COLUMNS        = ["vdiff", "tankp", "tankn", "body", "b2", "b1", "b0", "vtune"]
VTUNE_STEADY   = 5e-3
VTUNE_AVERAGE  = 2e-9
JUDGED         = 100e-9
BAND_LOW_MHZ   = 2380.0
BAND_HIGH_MHZ  = 2500.0
CODES          = 8
CARRIER_LOW    = 1.0e9
CARRIER_HIGH   = 5.0e9


@dataclass
class Setting:
    code: int
    vtune: float
    end: float
    frequency: float = np.nan
    swing: float = np.nan
    drain_peak: float = np.nan
    body: float = np.nan
    level: str = ""


# ------------------------------------------------------------------------------
# Segments of constant code and VTUNE
# ------------------------------------------------------------------------------

def band_code(data):
    bits = np.vstack([data["b2"], data["b1"], data["b0"]])
    high = float(np.max(bits))
    if high <= 0:
        raise MeasureError("band code lines never rise")
    bits = bits > 0.5 * high
    return (4 * bits[0] + 2 * bits[1] + bits[2]).astype(int)


def steady_runs(values, first, stop, tolerance):
    # Greedy split, from the end backwards, into runs that stay within the
    # tolerance of their last sample. A run measured from its first sample
    # splits again and again on a settling tail, so the settled end is the
    # reference. The search grows its chunk so long runs cost little.
    runs = []
    end = stop
    while end > first:
        reference = values[end - 1]
        position, chunk, begin = end - 1, 1024, first
        while position > first:
            low = max(position - chunk, first)
            part = values[low:position]
            hit = np.flatnonzero(np.abs(part - reference) > tolerance)
            if hit.size:
                begin = low + int(hit[-1]) + 1
                break
            position = low
            chunk *= 2
        runs.append((begin, end))
        end = begin
    return runs[::-1]


# The carrier couples a few mV p-p onto the VTUNE pin through the varactor
# (5.4 mV p-p at fast_cold with codes 4 to 7), enough to split a setting at a
# 5 mV tolerance, so the pin is averaged over 2 ns before it is split.

def running_mean(time, values, width):
    area = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))])
    start = np.maximum(time - width, time[0])
    span = time - start
    mean = values.astype(float).copy()
    inside = span > 0
    mean[inside] = (area[inside] - np.interp(start[inside], time, area)) / span[inside]
    return mean


def segments(time, code, vtune):
    vtune = running_mean(time, vtune, VTUNE_AVERAGE)
    change = np.flatnonzero(np.diff(code)) + 1
    bounds = np.concatenate([[0], change, [code.size]])
    found = []
    for first, stop in zip(bounds[:-1], bounds[1:]):
        for begin, end in steady_runs(vtune, first, stop, VTUNE_STEADY):
            if time[end - 1] - time[begin] >= JUDGED:
                found.append((begin, end))
    return found


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

def judge(data, carrier, windows, begin, end, code):
    time = data["time"]
    finish = time[end - 1]
    since = finish - JUDGED
    span = slice(int(np.searchsorted(time, since)), end)
    setting = Setting(code, float(np.mean(data["vtune"][span])), finish)

    inside = (windows.start >= since) & (windows.end <= finish)
    cycle_inside = (carrier.start >= since) & (carrier.end <= finish)
    if np.count_nonzero(inside) == 0 or np.any(np.isnan(windows.frequency[inside])):
        raise MeasureError(f"code {code} at VTUNE {setting.vtune:.3f} V: "
                           f"the carrier does not oscillate in its last 100 ns")

    setting.frequency = float(np.mean(windows.frequency[inside]))
    if not CARRIER_LOW < setting.frequency < CARRIER_HIGH:
        raise MeasureError(f"code {code} at VTUNE {setting.vtune:.3f} V: the carrier runs at "
                           f"{setting.frequency / 1e9:.4g} GHz, so the oscillator is not running")
    setting.swing = float(np.mean(carrier.peak_to_peak[cycle_inside]))
    setting.drain_peak = float(max(np.max(data["tankp"][span]), np.max(data["tankn"][span])))
    setting.body = float(np.trapezoid(data["body"][span], time[span]) / (time[span][-1] - time[span][0]))
    return setting


def settings(data):
    time = data["time"]
    code = band_code(data)
    carrier = cycles(time, data["vdiff"])
    windows = sliding_windows(carrier)
    found = segments(time, code, data["vtune"])

    # The run opens with a settle segment. When its setting differs from
    # the first stepped one it stands as a segment of its own and is dropped.
    if len(found) == 2 * CODES + 1:
        found = found[1:]
    if len(found) != 2 * CODES:
        raise MeasureError(f"found {len(found)} settings of constant code and VTUNE, "
                           f"expected {2 * CODES}")

    stepped = [judge(data, carrier, windows, begin, end, int(code[end - 1]))
               for begin, end in found]

    vtune = np.array([setting.vtune for setting in stepped])
    low, high = float(np.min(vtune)), float(np.max(vtune))
    for setting in stepped:
        if abs(setting.vtune - low) <= VTUNE_STEADY:
            setting.level = "lo"
        elif abs(setting.vtune - high) <= VTUNE_STEADY:
            setting.level = "hi"
        else:
            raise MeasureError(f"code {setting.code}: VTUNE {setting.vtune:.3f} V is neither "
                               f"{low:.3f} V nor {high:.3f} V")

    keys = {(setting.code, setting.level) for setting in stepped}
    expected = {(number, level) for number in range(CODES) for level in ("lo", "hi")}
    if keys != expected:
        missing = sorted(expected - keys)
        raise MeasureError(f"settings are not 8 codes at two VTUNE values (missing {missing})")
    return stepped


# ------------------------------------------------------------------------------
# Coverage and overlap
# ------------------------------------------------------------------------------

def code_intervals(stepped):
    ends = {}
    for setting in stepped:
        ends.setdefault(setting.code, []).append(setting.frequency / 1e6)
    return [(min(ends[number]), max(ends[number])) for number in range(CODES)]


def uncovered(intervals, low=BAND_LOW_MHZ, high=BAND_HIGH_MHZ):
    covered, reach = 0.0, low
    for begin, end in sorted(intervals):
        begin, end = max(begin, reach), min(end, high)
        if end > begin:
            covered += end - begin
            reach = end
    return (high - low) - covered


def smallest_overlap(intervals):
    worst = np.inf
    for (low_a, high_a), (low_b, high_b) in zip(intervals[:-1], intervals[1:]):
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise MeasureError("a band code has no tuning range")
        overlap = min(high_a, high_b) - max(low_a, low_b)
        worst = min(worst, 100 * overlap / narrower)
    return worst


# The margins are how far the covered frequencies run on past each end of
# 2380 to 2500 MHz without a break. An end that no code reaches has a
# negative margin, the distance from it to the nearest covered frequency.

def merged(intervals):
    pieces = []
    for begin, end in sorted(intervals):
        if pieces and begin <= pieces[-1][1]:
            pieces[-1][1] = max(pieces[-1][1], end)
        else:
            pieces.append([begin, end])
    return pieces


def margin(intervals, edge, below):
    pieces = merged(intervals)
    for begin, end in pieces:
        if begin <= edge <= end:
            return edge - begin if below else end - edge
    return -min(min(abs(begin - edge), abs(end - edge)) for begin, end in pieces)


def measure(path):
    data = read_wrdata(path, COLUMNS)
    stepped = settings(data)
    figures = []
    for setting in stepped:
        figures += [("swing_vpp", setting.swing),
                    ("drain_peak_v", setting.drain_peak),
                    ("body_v", setting.body),
                    (f"freq_c{setting.code}_{setting.level}_mhz", setting.frequency / 1e6)]
    intervals = code_intervals(stepped)
    low = margin(intervals, BAND_LOW_MHZ, below=True)
    high = margin(intervals, BAND_HIGH_MHZ, below=False)
    figures += [("uncovered_mhz", uncovered(intervals)),
                ("overlap_pct", smallest_overlap(intervals)),
                ("margin_low_mhz", low),
                ("margin_high_mhz", high),
                ("band_margin_mhz", min(low, high))]
    return figures


def main():
    print_figures(measure(data_path("tune.dat")))


if __name__ == "__main__":
    run(main)
