# ==============================================================================
# band.py    Model band bench: the fitted model's frequency plan
# ==============================================================================

import re

import numpy as np

from measure.carrier import MeasureError, print_figures, run
from model.bench import environment, fit_parameters, icarus

BAND_LOW = 2.38e9
BAND_HIGH = 2.50e9
BAND_STEP = 0.5e6
CODES = 8
POINTS = 17

SETTING = re.compile(r"^setting code (\d) vtune (\S+) frequency (\S+) swing (\S+)$")


def read_band(text):
    rows = []
    for line in text.splitlines():
        if not line.startswith("setting"):
            continue
        match = SETTING.match(line.strip())
        if not match:
            raise MeasureError(f"model band: unreadable line '{line.strip()}'")
        try:
            rows.append([float(value) for value in match.groups()])
        except ValueError:
            raise MeasureError(f"model band: unreadable line '{line.strip()}'") from None
    table = np.array(rows, ndmin=2)
    if table.shape != (CODES * POINTS, 4):
        raise MeasureError(f"model band: {len(rows)} settings against {CODES * POINTS}")
    if not np.all(np.isfinite(table)) or np.any(table[:, 2] <= 0):
        raise MeasureError("model band: a frequency is not a positive number")
    return table.reshape(CODES, POINTS, 4)


def band_figures(table):
    vtune, frequency = table[:, :, 1], table[:, :, 2]

    # A frequency counts as reached where some code's range over VTUNE holds it.
    probes = np.arange(BAND_LOW, BAND_HIGH + BAND_STEP / 2, BAND_STEP)
    low, high = frequency.min(axis=1), frequency.max(axis=1)
    reached = np.any((probes[:, None] >= low[None, :]) & (probes[:, None] <= high[None, :]), axis=1)
    uncovered = np.count_nonzero(~reached) * BAND_STEP

    # Tuning gain over the whole VTUNE range of each code
    gain = (frequency[:, -1] - frequency[:, 0]) / (vtune[:, -1] - vtune[:, 0])
    return [
        ("uncovered_mhz",    uncovered / 1e6),
        ("kvco_min_mhz_v",   float(gain.min()) / 1e6),
        ("kvco_max_mhz_v",   float(gain.max()) / 1e6),
        ("band_low_mhz",     float(frequency.min()) / 1e6),
        ("band_high_mhz",    float(frequency.max()) / 1e6),
    ]


def main():
    folder = environment("SIGNOFF_DIR")
    temperature = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    fit_parameters(folder)

    printed = icarus(folder, "rtl/hebvco_model_band_tb.sv",
                     [f"+temperature={temperature:g}", f"+vdd={vdd:g}"])
    print_figures(band_figures(read_band(printed)))


if __name__ == "__main__":
    run(main)
