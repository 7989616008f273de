# ==============================================================================
# plot_characterisation.py    Tuning, Kvco and VTUNE capacitance plots
# ==============================================================================

import argparse
import json
import os

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["typical", "slow", "fast"]


def panels(title):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(8.0, 3.6), sharey=True)
    figure.suptitle(title, fontsize=9)
    return figure, axes


def finish(figure, axes, ylabel, path):
    axes[0].set_ylabel(ylabel)
    for axis, corner in zip(axes, CORNERS):
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("VTUNE (V)")
        axis.grid(alpha=0.3)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, ncol=max(len(labels), 1), loc="lower center")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--results", default="build/characterise/results.json")
    parser.add_argument("--doc", default="doc")
    arguments = parser.parse_args()

    with open(arguments.results) as handle:
        saved = json.load(handle)
    results, plots = saved["results"], saved["plots"]
    run = f"make characterise on commit {saved['commit']}, extracted core"

    # frequency against VTUNE
    figure, axes = panels(f"Tuning curves, {run}")
    for axis, corner in zip(axes, CORNERS):
        for code, points in sorted(results["curves"][corner].items(), key=lambda item: int(item[0])):
            if points:
                vtune, frequency = zip(*points)
                axis.plot(vtune, frequency, marker="o", markersize=3, label=f"code {code}")
        axis.axhspan(*saved["band_mhz"], color="grey", alpha=0.15, linewidth=0)
    finish(figure, axes, "frequency (MHz)", os.path.join(arguments.doc, plots["curves"]))

    # Kvco at the middle of each step
    figure, axes = panels(f"Kvco between adjacent VTUNE points, {run}")
    for axis, corner in zip(axes, CORNERS):
        for code, points in sorted(results["curves"][corner].items(), key=lambda item: int(item[0])):
            middle = [0.5 * (a[0] + b[0]) for a, b in zip(points[:-1], points[1:])]
            slope = [(b[1] - a[1]) / (b[0] - a[0]) for a, b in zip(points[:-1], points[1:])]
            if slope:
                axis.plot(middle, slope, marker="o", markersize=3, label=f"code {code}")
    finish(figure, axes, "Kvco (MHz/V)", os.path.join(arguments.doc, plots["kvco"]))

    # pin capacitance of each step
    figure, axes = panels(f"VTUNE pin capacitance by charge step, carrier running, {run}")
    for axis, corner in zip(axes, CORNERS):
        for code, entry in sorted(results["capacitance"][corner].items(), key=lambda item: int(item[0])):
            if entry["steps"]:
                axis.plot([0.5 * (low + high) for low, high, _ in entry["steps"]],
                          [value for _, _, value in entry["steps"]], marker="o", markersize=3,
                          label=f"code {code}")
    finish(figure, axes, "capacitance (pF)", os.path.join(arguments.doc, plots["capacitance"]))


if __name__ == "__main__":
    main()
