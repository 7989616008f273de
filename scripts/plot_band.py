# ==============================================================================
# plot_band.py    Tuning curves of every band code
# ==============================================================================

import argparse
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(__file__))
from datasheet_tables import entries_of, figures_of   # noqa: E402

CORNERS = ["typical", "slow", "fast"]
BAND    = (2380, 2500)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/hebvco/spec/tune")
    parser.add_argument("--config", default="signoff/hebvco.toml")
    parser.add_argument("--out", default="doc/tune_curves.png")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    supplies = {corner["name"]: corner["vdd"] for corner in entries_of(arguments.config, "corner")}
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(8.0, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        figures = figures_of(os.path.join(arguments.runs, corner, "post.log"))
        codes = sorted({int(match.group(1)) for name in figures
                        for match in [re.match(r"freq_c(\d)_(lo|hi)_mhz$", name)] if match})
        if not codes:
            sys.exit("plot_band: no tune frequencies for %s in %s" % (corner, arguments.runs))
        vtune = [0.1, supplies[corner] - 0.1]
        for code in codes:
            low, high = figures.get(f"freq_c{code}_lo_mhz"), figures.get(f"freq_c{code}_hi_mhz")
            if low is None or high is None:
                sys.exit(f"plot_band: code {code} at {corner} lacks one end")
            axis.plot(vtune, [low, high], marker="o", markersize=3, label=f"code {code}")
        axis.axhspan(*BAND, color="grey", alpha=0.15, linewidth=0)
        axis.set_title(f"{corner}, VDD {supplies[corner]:.2f} V", fontsize=9)
        axis.set_xlabel("VTUNE (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, ncol=len(labels), loc="lower center")
    if arguments.title:
        figure.suptitle(arguments.title, fontsize=9)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(arguments.out, dpi=90)


if __name__ == "__main__":
    main()
