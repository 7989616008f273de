#!/usr/bin/env python3
# ==============================================================================
# model_sweep.py    Model frequency against the tune bench's settings
# ==============================================================================

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from measure.carrier import MeasureError
from model.band import POINTS, read_band

CORNERS = ["typical", "slow", "fast", "slow_hot", "fast_cold"]
TOLERANCE_PCT = 1.0
TUNE_FIGURE = re.compile(r"^freq_c(\d)_(lo|hi)_mhz = (\S+)$")


def tune_settings(path):
    settings = {}
    with open(path) as handle:
        for line in handle:
            match = TUNE_FIGURE.match(line.strip())
            if match:
                settings[(int(match.group(1)), match.group(2))] = float(match.group(3))
    if len(settings) != 16:
        raise MeasureError(f"{path}: {len(settings)} tune settings against 16")
    return settings


def compare(band_log, tune_log):
    with open(band_log) as handle:
        table = read_band(handle.read())
    settings = tune_settings(tune_log)
    rows = []
    for (code, end), transistor in sorted(settings.items()):
        model = table[code, 0 if end == "lo" else POINTS - 1, 2] / 1e6
        rows.append((code, end, transistor, model, (model / transistor - 1) * 100))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", required=True, help="signoff sim folder of the model_band bench")
    parser.add_argument("--tune", required=True, help="signoff folder of the tune bench")
    parser.add_argument("--band-run", required=True, help="name of the run that made the band logs")
    parser.add_argument("--tune-run", required=True, help="name of the run that made the tune logs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    lines = [
        "..",
        "   Written by scripts/model_sweep.py (make model-sweep); do not edit.",
        "",
        "Model frequency against the transistors",
        "=======================================",
        "",
        f"The model's settled frequency at the 16 tune settings (code 0 to 7, VTUNE",
        f"0.1 V and VDD - 0.1 V) is compared here with the tune bench's transistor",
        f"frequency at every corner. The model figures come from {args.band_run}, the",
        f"transistor figures from {args.tune_run}. A setting whose model frequency",
        f"differs by more than {TOLERANCE_PCT:g} % is marked as a miss.",
        "",
    ]
    misses = 0
    for corner in CORNERS:
        rows = compare(os.path.join(args.band, corner, "hebvco_model_band_tb.log"),
                       os.path.join(args.tune, corner, "post.log"))
        errors = np.array([row[4] for row in rows])
        lines += [corner, "-" * len(corner), "",
                  f"The largest error at {corner} is {np.max(np.abs(errors)):.2f} %.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Code", "     - VTUNE end", "     - Transistors (MHz)",
                  "     - Model (MHz)", "     - Error (%)", "     - Result"]
        for code, end, transistor, model, error in rows:
            miss = abs(error) > TOLERANCE_PCT
            misses += miss
            lines += [f"   * - {code}", f"     - {end}", f"     - {transistor:.1f}",
                      f"     - {model:.1f}", f"     - {error:+.2f}",
                      f"     - {'miss' if miss else 'within'}"]
        lines.append("")
    lines += [f"{misses} of {16 * len(CORNERS)} settings are misses.", ""]
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
