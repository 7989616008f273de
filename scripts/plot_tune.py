# ==============================================================================
# plot_tune.py    Swing and BODY over the 16 settings, every corner
# ==============================================================================

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.carrier import read_wrdata          # noqa: E402
from measure.tune import COLUMNS, settings       # noqa: E402

CORNERS = ["typical", "slow", "fast", "slow_hot", "fast_cold"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/hebvco/spec/tune")
    parser.add_argument("--out", default="doc/tune_swing_body.png")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    figure, (swing_axis, body_axis) = plt.subplots(2, 1, figsize=(7.0, 5.6), sharex=True)
    labels = None
    for corner in CORNERS:
        path = os.path.join(arguments.runs, corner, "tune.dat")
        stepped = settings(read_wrdata(path, COLUMNS))
        labels = [f"{setting.code}{setting.level[0].upper()}" for setting in stepped]
        index = range(len(stepped))
        swing_axis.plot(index, [setting.swing for setting in stepped], marker="o", label=corner)
        body_axis.plot(index, [setting.body for setting in stepped], marker="o", label=corner)

    for limit in (0.9, 2.8):
        swing_axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    body_axis.axhline(0.40, color="grey", linestyle="--", linewidth=0.8)
    swing_axis.set_ylabel("swing (V p-p)")
    body_axis.set_ylabel("BODY (V)")
    body_axis.set_xticks(range(len(labels)))
    body_axis.set_xticklabels(labels)
    body_axis.set_xlabel("band code and VTUNE end (L 0.1 V, H VDD - 0.1 V), in frequency order")
    swing_axis.legend(fontsize=7, ncol=5, loc="upper center")
    swing_axis.grid(alpha=0.3)
    body_axis.grid(alpha=0.3)
    if arguments.title:
        swing_axis.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)


if __name__ == "__main__":
    main()
