# ==============================================================================
# characterise.py    Loop designer's figures from the extracted core
# ==============================================================================

import argparse
import concurrent.futures
import json
import os
import shutil
import subprocess
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.carrier import MeasureError                                  # noqa: E402
from measure.characterise import (CODES, POINTS, curve, drift_ppm_per_k, kvco_range,  # noqa: E402
                                  mid_capacitance, read_figures)

CONFIG        = "signoff/hebvco.toml"
OUT           = "build/characterise"
TUNE_CORNERS  = ["typical", "slow", "fast"]
BODY_CORNERS  = ["typical", "slow", "fast", "slow_hot", "fast_cold"]
CODE_PAIRS    = [(0, 1), (2, 3), (4, 5), (6, 7)]
DRIFT_TEMPS   = [0, 70]
TYPICAL_TEMP  = 27
BAND_MHZ      = (2380, 2500)


@dataclass
class Run:
    bench: str
    corner: str
    at: dict
    tag: str
    seconds: float = 0.0
    cpu_seconds: float = 0.0
    figures: dict = field(default_factory=dict)
    problem: str = ""

    @property
    def folder(self):
        return Path(OUT) / self.bench / self.tag


def planned():
    runs = []
    for corner in TUNE_CORNERS:
        for up, down in CODE_PAIRS:
            runs.append(Run("tune_sweep", corner, {"code_up": up, "code_down": down},
                            f"{corner}_codes_{up}{down}"))
    for corner in BODY_CORNERS:
        runs.append(Run("body_gain", corner, {}, corner))
    for temp in DRIFT_TEMPS:
        runs.append(Run("body_gain", "typical", {"temp": temp}, f"typical_{temp}c"))
    runs.append(Run("pushing", "typical", {}, "typical"))
    return runs


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def last_error(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    errors = [line for line in lines if "error" in line.lower()]
    return (errors or lines or ["no output"])[-1][:300]


def simulate(run):
    shutil.rmtree(run.folder, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, run.bench, "--corner", run.corner, "--samples", "0",
               "--out", str(run.folder)]
    for name, value in run.at.items():
        command += ["--at", f"{name}={value}"]

    # The run's CPU time is read from wait4, which counts signoff and the
    # ngspice and post processes that it waited for.
    start = time.monotonic()
    with open(run.folder.parent / f"{run.tag}.log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    run.seconds = time.monotonic() - start
    run.cpu_seconds = usage.ru_utime + usage.ru_stime

    folders = sorted((run.folder / "spec" / run.bench).glob("*/"))
    text = ""
    for folder in folders:
        for name in ("post.log", "run.log"):
            path = folder / name
            if path.exists():
                text += path.read_text(errors="replace") + "\n"
    try:
        run.figures = read_figures(text)
    except MeasureError as error:
        run.problem = str(error)
    if process.returncode != 0 and not run.problem:
        shown = text + (run.folder.parent / f"{run.tag}.log").read_text(errors="replace")
        run.problem = last_error(shown)
    if not folders and not run.problem:
        run.problem = "signoff sim left no run folder"
    return run


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def results_of(runs):
    tune = {corner: {} for corner in TUNE_CORNERS}
    for run in runs:
        if run.bench == "tune_sweep":
            tune[run.corner].update(run.figures)

    curves, points, kvco, capacitance = {}, {}, {}, {}
    for corner, figures in tune.items():
        curves[corner] = {code: curve(figures, code) for code in range(CODES)}
        points[corner] = {code: [figures.get(f"freq_c{code}_p{point}_mhz") for point in range(POINTS)]
                          for code in range(CODES)}
        kvco[corner], capacitance[corner] = {}, {}
        for code in range(CODES):
            try:
                kvco[corner][code] = kvco_range(curves[corner][code])
            except MeasureError:
                kvco[corner][code] = None
            steps = [(figures.get(f"vtune_c{code}_p{point - 1}_v"), figures.get(f"vtune_c{code}_p{point}_v"),
                      figures.get(f"cap_c{code}_s{point}_pf")) for point in range(1, 7)]
            capacitance[corner][code] = {"mid": mid_capacitance(figures, code),
                                         "steps": [step for step in steps if None not in step]}

    body = {}
    for run in runs:
        if run.bench == "body_gain" and not run.at:
            body[run.corner] = run.figures

    drift = {TYPICAL_TEMP: body.get("typical", {}).get("freq_loop_mhz")}
    for run in runs:
        if run.bench == "body_gain" and "temp" in run.at:
            drift[run.at["temp"]] = run.figures.get("freq_loop_mhz")
    measured = {temp: value for temp, value in drift.items() if value is not None}
    try:
        drift_ppm = drift_ppm_per_k(measured)
    except MeasureError:
        drift_ppm = None

    pushing = next((run.figures for run in runs if run.bench == "pushing"), {})
    return {"curves": curves, "points": points, "kvco": kvco, "capacitance": capacitance, "body": body,
            "drift": {"mhz": drift, "ppm_per_k": drift_ppm}, "pushing": pushing}


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def number(value, digits=4):
    return "-" if value is None else f"{value:.{digits}g}"


def table(intro, header, rows, widths=None):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def heading(text, rule):
    return [text, rule * len(text), ""]


def document(runs, results, commit, plots, elapsed, jobs):
    run_name = f"make characterise on commit {commit}"
    lines = [".. ==============================================================================",
             ".. characterisation.rst    Loop figures of the extracted core",
             ".. ==============================================================================",
             "",
             f".. Generated by scripts/characterise.py (make characterise) on commit {commit};",
             ".. do not edit. The plots are drawn by scripts/plot_characterisation.py.",
             ""]
    lines += ["=" * 44, "hebvco characterisation for the synthesiser", "=" * 44, ""]

    lines += heading("1 Conditions", "=")
    lines += ["The figures below describe the oscillator as a loop designer needs it:",
              "its frequency against VTUNE and band code, the gain from BODY and from",
              "VDD to frequency, the temperature drift and the capacitance of the",
              "VTUNE pin. They come from one run of ``make characterise`` on commit",
              f"{commit}, outside sign-off. Every bench simulates the flat extraction",
              "of the drawn core (hebvco_core), with fingers merged and the computed",
              "wiring added as in the sign-off benches, under the coil model, with no",
              "mismatch. The sequencer is replaced by ON and PRESET sources, which",
              "rise 2 ns into the run and release the preset 150 ns later.", "",
              "Frequency is taken with the tune bench's own measurement: rising",
              "crossings of the differential tank voltage, 20 ns sliding windows and",
              "their mean over the last 100 ns of each setting, on a transient that",
              "started from the coil's seeded noise and settled. The transients use",
              "the tune bench's 9.9 ps maximum time step, so frequencies read about",
              "0.18 % low as they do there. The corners are those of the",
              "specification.", "",
              "Mismatch, VDDD pushing and the corner crossings are not run. The",
              "tuning curves are taken at typical, slow and fast only, the pushing",
              "at typical only and the drift on the tt models only.", ""]
    lines += table("The benches and their settings are listed below.",
                   ["Bench", "Setting", "Corners"],
                   [["tune_sweep", "VTUNE 0 to VDD in steps of VDD/6, two band codes a run, 250 ns a step",
                     ", ".join(TUNE_CORNERS)],
                    ["body_gain", "code 3, mid VTUNE, body loop closed, then BODY forced to the settled "
                     "value +30 mV and -30 mV, 250 ns each", ", ".join(BODY_CORNERS) + "; typical at 0 and 70 C"],
                    ["pushing", "code 3, mid VTUNE +-10 mV, then VDD +-20 mV for 500 ns each with the "
                     "body loop closed", "typical"]],
                   widths=[14, 60, 26])

    lines += heading("2 Tuning curves", "=")
    kvco = results["kvco"]
    for corner in TUNE_CORNERS:
        rows = [[str(code)] + [number(value, 5) for value in results["points"][corner][code]]
                for code in range(CODES)]
        lines += table(f"The carrier frequency of the extracted core at {corner} is given below in MHz, "
                       "for each band code at the seven VTUNE points (fractions of VDD).",
                       ["Code", "0", "1/6", "1/3", "1/2", "2/3", "5/6", "1"], rows)

    rows = []
    for code in range(CODES):
        row = [str(code)]
        for corner in TUNE_CORNERS:
            span = kvco[corner][code]
            row.append("-" if span is None else f"{span[0]:.0f} to {span[1]:.0f}")
        rows.append(row)
    lines += table("Kvco is given below for each code as the least and the greatest slope "
                   "between adjacent VTUNE points, in MHz/V.",
                   ["Code"] + TUNE_CORNERS, rows)
    lines += [f"The curves are plotted below ({plots['curves']}, drawn from the table",
              f"above by scripts/plot_characterisation.py). The shaded band is 2.38 to",
              "2.50 GHz.", "", f".. image:: {plots['curves']}", "",
              "Kvco against VTUNE is plotted below, each point at the middle of its step.", "",
              f".. image:: {plots['kvco']}", ""]

    lines += heading("3 VTUNE input capacitance", "=")
    lines += ["The capacitance of the VTUNE pin is taken from a charge step with the",
              "oscillator running, not from an AC run. The tune sweep drives the pin",
              "through 1 kohm and 20 pF, and a zero-volt source between the 20 pF and",
              "the pin reads its current. The charge of each step, between the means",
              "over the last 100 ns of the two settings, over the change of the pin's",
              "mean voltage gives the capacitance of that step. The pin's steady",
              "current (the varactor's gate leakage) is taken out. The",
              "figure is therefore the large-signal capacitance that the loop filter",
              "sees, averaged over the carrier's cycle.", ""]
    rows = []
    for code in range(CODES):
        rows.append([str(code)] + [number(results["capacitance"][corner][code]["mid"], 3)
                                   for corner in TUNE_CORNERS])
    lines += table("The capacitance over VDD/3 to 2 VDD/3 (the two steps either side of mid "
                   "VTUNE) is given below in pF.", ["Code"] + TUNE_CORNERS, rows)
    push = results["pushing"]
    if "cap_mid_pf" in push:
        lines += [f"A step of +-10 mV about mid VTUNE at code 3 and typical gives",
                  f"{push['cap_mid_pf']:.3g} pF in the pushing bench. The capacitance",
                  "of every step is plotted below against the middle of the step.", ""]
    lines += [f".. image:: {plots['capacitance']}", ""]

    lines += heading("4 Body gain", "=")
    lines += ["The body gain K_body is the change of the carrier frequency with BODY.",
              "The core settles at code 3 and mid VTUNE with its loop closed, BODY",
              "is held at its settled value, and then forced 30 mV above and 30 mV",
              "below it. K_body is the frequency change over the change of BODY's",
              "mean between the two forced settings.", ""]
    rows = []
    for corner in BODY_CORNERS:
        figures = results["body"].get(corner, {})
        rows.append([corner, number(figures.get("body_loop_v"), 4), number(figures.get("freq_loop_mhz"), 6),
                     number(figures.get("swing_loop_vpp"), 3), number(figures.get("kbody_mhz_v"), 3)])
    lines += table("The settled BODY, frequency and swing of the extracted core, and K_body, are given below.",
                   ["Corner", "BODY (V)", "Frequency (MHz)", "Swing (V p-p)", "K_body (MHz/V)"], rows)

    lines += heading("5 Supply pushing", "=")
    lines += ["VDD is stepped 20 mV above and below its value at typical, code 3 and",
              "mid VTUNE, with the body loop closed, so the pushing includes the",
              "loop's response. The figure is over the change of the mean VDD pin",
              "voltage (the supply feeds it through 1 ohm). VTUNE and VDDD do not",
              "move.", ""]
    lines += table("The pushing and the small-step VTUNE slope at mid VTUNE are given below.",
                   ["Figure", "Typical", "Unit"],
                   [["supply pushing", number(push.get("pushing_mhz_v"), 3), "MHz/V"],
                    ["Kvco at mid VTUNE (+-10 mV)", number(push.get("kvco_mid_mhz_v"), 4), "MHz/V"],
                    ["VTUNE capacitance at mid VTUNE", number(push.get("cap_mid_pf"), 3), "pF"]])

    lines += heading("6 Temperature drift", "=")
    drift = results["drift"]
    rows = [[str(temp), number(drift["mhz"].get(temp), 6)] for temp in sorted(drift["mhz"])]
    lines += table("The settled frequency at code 3 and mid VTUNE on the tt models at 0.80 V "
                   "is given below at three temperatures, with the body loop closed.",
                   ["Temperature (C)", "Frequency (MHz)"], rows)
    lines += ["The drift is the slope of a straight line fitted through these",
              f"points, divided by the frequency at 35 C. It is {number(drift['ppm_per_k'], 3)} ppm/K.", ""]

    lines += heading("7 Runs", "=")
    misses = [run for run in runs if run.problem]
    rows = [[run.bench, run.tag, f"{run.cpu_seconds / 60:.1f}", run.problem or "measured"] for run in runs]
    lines += table(f"Each run is listed below with its CPU time. {len(misses)} of {len(runs)} runs "
                   "gave no figure or missed some.",
                   ["Bench", "Run", "CPU (min)", "Outcome"], rows, widths=[14, 22, 10, 54])
    total = sum(run.cpu_seconds for run in runs) / 60
    lines += [f"The whole set took {total:.0f} minutes of CPU time and {elapsed / 60:.0f} minutes of",
              f"wall time, {jobs} runs at a time, one ngspice thread a run.", ""]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="doc/characterisation.rst")
    parser.add_argument("--results", default=f"{OUT}/results.json")
    parser.add_argument("--rewrite", action="store_true",
                        help="write the document again from the saved results, without simulating")
    arguments = parser.parse_args()

    plots = {"curves": "tune_curves.png", "kvco": "characterisation_kvco.png",
             "capacitance": "characterisation_vtune_cap.png"}
    if arguments.rewrite:
        with open(arguments.results) as handle:
            saved = json.load(handle)
        commit, elapsed, jobs = saved["commit"], saved["elapsed_s"], saved["jobs"]
        runs = [Run(**entry) for entry in saved["runs"]]
    else:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                text=True).stdout.strip() or "unknown"
        jobs = arguments.jobs
        runs = planned()
        for bench in {run.bench for run in runs}:
            (Path(OUT) / bench).mkdir(parents=True, exist_ok=True)

        # The slow tune sweeps go first so the short runs fill the end.
        start = time.monotonic()
        order = sorted(runs, key=lambda run: run.bench != "tune_sweep")
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            list(pool.map(simulate, order))
        elapsed = time.monotonic() - start

    results = results_of(runs)
    Path(arguments.results).parent.mkdir(parents=True, exist_ok=True)
    with open(arguments.results, "w") as handle:
        json.dump({"commit": commit, "elapsed_s": elapsed, "jobs": jobs, "results": results,
                   "plots": plots, "band_mhz": BAND_MHZ, "runs": [asdict(run) for run in runs]},
                  handle, indent=1)
    with open(arguments.out, "w") as handle:
        handle.write(document(runs, results, commit, plots, elapsed, jobs))

    misses = sum(1 for run in runs if run.problem)
    cpu = sum(run.cpu_seconds for run in runs) / 60
    print(f"characterise: {len(runs)} runs, {misses} with misses, {cpu:.0f} min of CPU, "
          f"{elapsed / 60:.0f} min of wall time; see {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
