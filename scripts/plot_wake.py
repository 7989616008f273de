# ==============================================================================
# plot_wake.py    Wake-up envelope with BODY and the sequencer outputs
# ==============================================================================

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.carrier import MeasureError, read_wrdata   # noqa: E402

COLUMNS = ["vdiff", "en", "ready", "body", "on", "preset"]
BIN     = 1e-9


def envelope(time, signal):
    # Highest and lowest value in each 1 ns bin, which draws the carrier as
    # its envelope in a small picture.
    index = np.floor(time / BIN).astype(int)
    edges = np.flatnonzero(np.diff(index)) + 1
    starts = np.concatenate(([0], edges))
    return (time[starts], np.maximum.reduceat(signal, starts), np.minimum.reduceat(signal, starts))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default="build/signoff/wake_sh/spec/wake/slow_hot/wake.dat")
    parser.add_argument("--out", default="doc/wake_envelope.png")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    try:
        data = read_wrdata(arguments.data, COLUMNS)
    except MeasureError as error:
        sys.exit(f"plot_wake: {error}")
    time = data["time"]
    micro = 1e6

    figure, (carrier_axis, body_axis, logic_axis) = plt.subplots(
        3, 1, figsize=(7.0, 5.6), sharex=True, gridspec_kw={"height_ratios": [2, 1.2, 1]})
    start, high, low = envelope(time, data["vdiff"])
    carrier_axis.fill_between(start * micro, low, high, color="tab:blue", linewidth=0)
    carrier_axis.set_ylabel("TANKP - TANKN (V)")

    body_axis.plot(time * micro, data["body"], color="tab:red", linewidth=0.8)
    body_axis.axhline(0.40, color="grey", linestyle="--", linewidth=0.8)
    body_axis.set_ylabel("BODY (V)")

    for name, offset in (("en", 6.0), ("on", 4.0), ("preset", 2.0), ("ready", 0.0)):
        level = data[name] / max(np.max(data[name]), 1e-3)
        logic_axis.plot(time * micro, offset + 1.5 * level, linewidth=0.8)
        logic_axis.text(-0.02, offset + 0.4, name.upper(), fontsize=7, ha="right",
                        transform=logic_axis.get_yaxis_transform())
    logic_axis.set_yticks([])
    logic_axis.set_xlabel("time (us)")

    for axis in (carrier_axis, body_axis, logic_axis):
        axis.grid(alpha=0.3)
    if arguments.title:
        carrier_axis.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)


if __name__ == "__main__":
    main()
