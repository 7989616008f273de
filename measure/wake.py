# ==============================================================================
# wake.py    Wake-up figures from the wake bench
# ==============================================================================

import numpy as np

from measure.carrier import (REF_PERIOD, MeasureError, cycles, data_path, logic_rise,
                             print_figures, read_wrdata, run, sliding_windows, span_mean)

SETTLED_FROM = 2.0e-6
SETTLED_TO   = 2.2e-6
SWING_BAND   = 0.10
FREQ_BAND    = 1e-3
START_LEVEL  = 0.90
CARRIER_LOW  = 1.0e9
CARRIER_HIGH = 5.0e9


def measure(path):
    data = read_wrdata(path, ["vdiff", "en", "ready"])
    time = data["time"]

    # ---------------------------------------------------------------------------
    # EN and READY
    # ---------------------------------------------------------------------------

    en_time = logic_rise(time, data["en"], "EN")
    ready_time = logic_rise(time, data["ready"], "READY", after=en_time,
                            high=float(np.max(data["en"])))
    if time[-1] < en_time + SETTLED_TO:
        raise MeasureError(f"the run ends {(time[-1] - en_time) * 1e9:.1f} ns after EN, "
                           f"before the settled span ends")

    # ---------------------------------------------------------------------------
    # Carrier and its settled values
    # ---------------------------------------------------------------------------

    carrier = cycles(time, data["vdiff"])
    windows = sliding_windows(carrier)
    settled_frequency, settled_swing, settled_cycles = span_mean(
        carrier, en_time + SETTLED_FROM, en_time + SETTLED_TO)

    # Numerical noise on a stopped tank still crosses zero, far off the band.
    if not CARRIER_LOW < settled_frequency < CARRIER_HIGH:
        raise MeasureError(f"the settled carrier runs at {settled_frequency / 1e9:.4g} GHz, "
                           f"so the oscillator did not start")

    swing_error = np.abs(windows.swing / settled_swing - 1)
    freq_error = np.abs(windows.frequency / settled_frequency - 1)

    # ---------------------------------------------------------------------------
    # Settling and start-up
    # ---------------------------------------------------------------------------
    # A window that holds a single crossing has nan values and counts as
    # unsettled, because the carrier stopped inside it.

    judged = (windows.end > en_time) & (windows.end < en_time + SETTLED_FROM)
    outside = ~((swing_error <= SWING_BAND) & (freq_error <= FREQ_BAND))
    unsettled = np.flatnonzero(judged & outside)
    if unsettled.size == 0:
        raise MeasureError("no window after EN lies outside the settled band, "
                           "so the carrier did not start from EN")
    settle = windows.end[unsettled[-1]] - en_time

    grown = np.flatnonzero((carrier.end > en_time)
                           & (carrier.peak_to_peak >= START_LEVEL * settled_swing))
    if grown.size == 0:
        raise MeasureError("no cycle after EN reaches 90 % of the settled swing")
    start = carrier.end[grown[0]] - en_time

    # ---------------------------------------------------------------------------
    # Windows from READY
    # ---------------------------------------------------------------------------

    after_ready = (windows.start >= ready_time) & (windows.end <= en_time + SETTLED_FROM)
    if np.count_nonzero(after_ready) == 0:
        raise MeasureError("no whole window lies between READY and 2.0 us after EN")
    if np.any(np.isnan(windows.frequency[after_ready])):
        raise MeasureError("the carrier stops after READY")

    ripple = (np.max(settled_cycles) - np.min(settled_cycles)) / settled_swing

    # ---------------------------------------------------------------------------
    # Drift inside the settled span
    # ---------------------------------------------------------------------------
    # The rows above judge against this span's mean, so a loop still moving
    # here is caught by the change from its first 20 ns window to its last.

    inside = np.flatnonzero((windows.start >= en_time + SETTLED_FROM)
                            & (windows.end <= en_time + SETTLED_TO))
    if inside.size < 2 or np.any(np.isnan(windows.frequency[inside])):
        raise MeasureError("the settled span holds no two whole windows")
    drift = (windows.frequency[inside[-1]] - windows.frequency[inside[0]]) / settled_frequency

    return {
        "settle_ns":             settle * 1e9,
        "start_ns":              start * 1e9,
        "ready_cycles":          (ready_time - en_time) / REF_PERIOD,
        "ready_swing_error_pct": float(np.max(swing_error[after_ready])) * 100,
        "ready_freq_error_ppm":  float(np.max(freq_error[after_ready])) * 1e6,
        "ripple_pct":            ripple * 100,
        "settled_drift_ppm":     abs(drift) * 1e6,
    }


def main():
    print_figures(list(measure(data_path("wake.dat")).items()))


if __name__ == "__main__":
    run(main)
