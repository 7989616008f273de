# ==============================================================================
# crossings.py    Block benches at the corner crossings
# ==============================================================================

import argparse
import concurrent.futures
import re
import subprocess
import sys
import textwrap
from pathlib import Path

CONFIG = "bench/crossings.toml"
CORNERS = {
    "fast_low_hot":            "ff, 0.72 V, 70 C, res and cap low, VDDD 1.60 V",
    "fast_low_cold":           "ff, 0.72 V, 0 C, res and cap low, VDDD 1.60 V",
    "slow_high_hot":           "ss, 0.88 V, 70 C, res and cap high, VDDD 1.95 V",
    "fast_passives_high":      "ff, 0.88 V, 70 C, res and cap high, VDDD 1.95 V",
    "fast_passives_high_cold": "ff, 0.88 V, 0 C, res and cap high, VDDD 1.95 V",
    "slow_passives_low":       "ss, 0.72 V, 0 C, res and cap low, VDDD 1.60 V",
    "slow_passives_low_hot":   "ss, 0.72 V, 70 C, res and cap low, VDDD 1.60 V",
}

# bench, setting, --at values, figures kept, limits (low, high) by figure
CASES = [
    ("detector", "code 7, VTUNE 0.1 V", {"bit2": 1, "bit1": 1, "bit0": 1, "vtune_v": 0.1},
     ["swing_final_vpp", "body_max_v", "body_final_v", "body_ripple_v"],
     {"swing_final_vpp": (0.9, 2.8), "body_max_v": (None, 0.40)}),
    ("detector", "code 0, VTUNE VDD - 0.1 V", {"bit2": 0, "bit1": 0, "bit0": 0, "vtune_v": "vdd-0.1"},
     ["swing_final_vpp", "body_max_v", "body_final_v", "body_ripple_v"],
     {"swing_final_vpp": (0.9, 2.8), "body_max_v": (None, 0.40)}),
    ("ceiling", "ON from power-down", {}, ["ceiling_v", "ceiling_err250_mv"], {}),
    ("band_ends", "code 7, VTUNE 0.1 V, then code 0, VTUNE VDD - 0.1 V", {},
     ["freq_c7_lo_mhz", "freq_c0_hi_mhz", "uncovered_mhz", "swing_c7_lo_vpp", "swing_c0_hi_vpp",
      "drain_peak_v", "body_c7_lo_v", "body_c0_hi_v"],
     {"uncovered_mhz": (None, 0), "swing_c7_lo_vpp": (0.9, 2.8), "swing_c0_hi_vpp": (0.9, 2.8),
      "drain_peak_v": (None, 1.8), "body_c7_lo_v": (None, 0.40), "body_c0_hi_v": (None, 0.40)}),
    ("drive", "2 V p-p tank", {}, ["out_vpp"], {}),
    ("junction", "BODY 0.40 V, 2.8 V p-p", {}, ["body_ua"], {"body_ua": (None, 1.0)}),
    ("powerdown", "EN low, REF running", {}, ["idd_ua"], {"idd_ua": (None, 5.0)}),
]

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)

VDD = {"fast_low_hot": 0.72, "fast_low_cold": 0.72, "slow_high_hot": 0.88, "fast_passives_high": 0.88,
       "fast_passives_high_cold": 0.88, "slow_passives_low": 0.72, "slow_passives_low_hot": 0.72}


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def run_case(index, case, corner):
    bench, _, at, _, _ = case
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", f"build/crossings/{bench}_{index}_{corner}"]
    for name, value in at.items():
        if value == "vdd-0.1":
            value = round(VDD[corner] - 0.1, 3)
        command += ["--at", f"{name}={value}"]
    done = subprocess.run(command, capture_output=True, text=True)
    figures, problem = {}, ""
    for line in done.stdout.splitlines():
        if line.startswith(f"{bench} {corner}"):
            head, _, tail = line.partition(": ")
            for pair in tail.split(", "):
                name, equal, value = pair.partition("=")
                if equal:
                    figures.setdefault(name.strip(), value.strip())
            if not figures:
                problem = tail.strip()
    # The summary line names only the first figures of a long bench, so the
    # rest are read from the run's own logs.
    folder = Path(f"build/crossings/{bench}_{index}_{corner}/spec/{bench}")
    for log in sorted(folder.glob("*/run.log")) + sorted(folder.glob("*/post.log")):
        for match in FIGURE.finditer(log.read_text(errors="replace")):
            figures.setdefault(match.group(1), match.group(2))
    if done.returncode != 0 and not figures:
        problem = problem or (done.stdout + done.stderr).strip().splitlines()[-1]
    return figures, problem


def verdict(case, figures, problem):
    if problem:
        return f"no figures ({problem})"
    missed = []
    for name, (low, high) in case[4].items():
        if name not in figures:
            missed.append(f"{name} not printed")
            continue
        values = [float(part) for part in re.split(r"\.\.", figures[name])]
        if low is not None and min(values) < low or high is not None and max(values) > high:
            if low is None:
                missed.append(f"{name} above {high}")
            elif high is None:
                missed.append(f"{name} below {low}")
            else:
                missed.append(f"{name} outside {low} to {high}")
    return "; ".join(missed) if missed else "met"


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def band_sentence(results):
    missed, unread = [], []
    for (case, corner), (figures, problem) in results:
        if case[0] != "band_ends":
            continue
        if problem or "uncovered_mhz" not in figures:
            unread.append(corner)
        elif float(figures["uncovered_mhz"]) > 0:
            missed.append(f"{corner} ({float(figures['uncovered_mhz']):.1f} MHz)")
    if not missed and not unread:
        return ["The band reaches past 2.38 and 2.50 GHz at every crossing below."]
    words = []
    if missed:
        words.append("The band fails to cover 2.38 to 2.50 GHz at " + ", ".join(missed) +
                     ", and stays failed there until the tank is mended.")
    if unread:
        words.append("The band ends gave no figure at " + ", ".join(unread) + ".")
    return textwrap.wrap(" ".join(words), 78)


def report(results, path):
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = [".. Generated by scripts/crossings.py (make crossings); do not edit.", "",
             "=================", "Corner crossings", "=================", "",
             "1 Corners", "=========", "",
             "Each block's shortest bench runs once, outside sign-off, at the corners",
             "that the five sign-off corners leave out. The crossings are listed below.", ""]
    lines += [f"* ``{name}``: {text}" for name, text in CORNERS.items()]
    lines += ["", "The five sign-off corners pair slow transistors with high MIM capacitance and",
              "fast ones with low, so the two shifts of the band cancel there. The crossings",
              "of passives against transistors join them the other way, where the shifts add.",
              "The band ends are taken on the oscillating extracted core (band_ends bench),",
              "because the tank's own AC bench holds the rest of the core as fixed",
              "capacitors that follow neither the transistor corner nor the swing.", ""]
    lines += band_sentence(results)
    lines += ["", "2 Results", "=========", "",
              "The figures below come from ``signoff sim bench/crossings.toml`` on commit",
              f"{commit}, with the drawn core extracted and the coil feed and sequencer as schematics. The last column judges",
              "the figures that a limit of the specification applies to, misses included.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Bench", "     - Setting", "     - Corner", "     - Figures", "     - Judged"]
    for (case, corner), (figures, problem) in results:
        kept = ", ".join(f"{name} {figures[name]}" for name in case[3] if name in figures) or "none"
        lines += [f"   * - {case[0]}", f"     - {case[1]}", f"     - {corner}",
                  f"     - {kept}", f"     - {verdict(case, figures, problem)}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="doc/crossings.rst")
    arguments = parser.parse_args()

    work = [(index, case, corner) for index, case in enumerate(CASES) for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        outcomes = list(pool.map(lambda item: run_case(*item), work))
    results = [((case, corner), outcome) for (_, case, corner), outcome in zip(work, outcomes)]
    report(results, arguments.out)
    misses = sum(verdict(case, *outcome) != "met" for (case, _), outcome in results if case[4])
    print(f"crossings: {len(results)} runs, {misses} judged runs missed or gave no figures; see {arguments.out}")


if __name__ == "__main__":
    sys.exit(main())
