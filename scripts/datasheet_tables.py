#!/usr/bin/env python3
# ==============================================================================
# datasheet_tables.py    Datasheet tables from a sign-off run
# ==============================================================================
"""Rewrite the generated blocks of doc/datasheet.rst from a sign-off run.

Each block lies between the comments ``.. generated NAME begin`` and
``.. generated NAME end`` and is replaced whole.
"""

import argparse
import csv
import json
import re
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from results_table import CORNERS, TableError, limit_text, rows_of  # noqa: E402
from run_commit import RunError, commit_of, given_name, plain_name  # noqa: E402

GENERATOR = "scripts/datasheet_tables.py"
COLUMNS   = ("row", "where", "value", "unit", "netlist")
FIGURE    = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
MARKER    = re.compile(r"^\.\. generated (\w+) (begin|end)\s*$")

# What each bench simulates when the configuration's cells are extracted.
BENCH_VIEW = {
    "wake":      "extracted core",
    "tune":      "extracted core",
    "powerdown": "extracted core",
    "detector":  "extracted core",
    "noise":     "extracted core and leaves",
    "junction":  "extracted leaves",
    "model":      "model against extracted core",
    "model_band": "model",
    "logic":      "model",
    "flow":       "flow",
}

WAKE_FIGURES  = {"wake.settle_ns", "wake.start_ns", "wake.ready_cycles",
                 "wake.ready_swing_error_pct", "wake.ready_freq_error_ppm"}
POWER_FIGURES = {"wake.power_mw", "powerdown.idd_ua", "flow.power_uw"}
LATER_BENCHES = {"model", "model_band", "logic", "flow"}


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

class Run:
    def __init__(self, folder, config, name):
        self.folder = Path(folder)
        self.name = name
        self.rows = rows_of(config)
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.extracted = extracted_inputs(self.folder / "report.json", config)

    def bench(self, row):
        return row["figure"].split(".")[0]

    def view(self, row, netlists):
        bench = self.bench(row)
        if bench not in BENCH_VIEW:
            raise TableError("no view is known for bench %s" % bench)
        view = BENCH_VIEW[bench]
        if netlists <= {"schematic", "configured"} and view.startswith("extracted") and not self.extracted:
            return "schematic"
        return view

    def measured(self, names):
        return [row for row in self.rows if row["name"] in self.values and row["figure"] in names]


def read_values(path):
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise TableError("%s: %s" % (path, error.strerror)) from None
    values = {}
    with handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise TableError("%s: missing column %s" % (path, ", ".join(missing)))
        for record in reader:
            corner = record["where"].split()[0] if record["where"] else ""
            if corner not in CORNERS:
                raise TableError("%s: unknown corner in %r" % (path, record["where"]))
            try:
                value = float(record["value"])
            except ValueError:
                value = None
            values.setdefault(record["row"], []).append(
                {"corner": corner, "where": record["where"], "value": value,
                 "unit": record["unit"], "netlist": record["netlist"]})
    if not values:
        raise TableError("%s: no rows" % path)
    return values


def extracted_inputs(path, config):
    # The run simulated the layouts if its inputs hold any of the
    # configuration's extracted netlists. A leaf inside the core's
    # extraction is not listed on its own.
    try:
        inputs = json.loads(Path(path).read_text())["inputs"]
    except OSError as error:
        raise TableError("%s: %s" % (path, error.strerror)) from None
    except (ValueError, KeyError):
        raise TableError("%s: no inputs list" % path) from None
    cells = entries_of(config, "cell")
    wanted = [cell["extracted"] for cell in cells if "extracted" in cell]
    return any(name in inputs for name in wanted)


def entries_of(config, key):
    """A list key of the configuration, included files first."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    includes = data.get("include", [])
    found = []
    for include in [includes] if isinstance(includes, str) else includes:
        found.extend(entries_of(include, key))
    return found + data.get(key, [])


def figures_of(path):
    figures = {}
    try:
        text = Path(path).read_text()
    except OSError:
        return figures
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), float(match.group(2)))
    return figures


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def number(value):
    return "%.4g" % value


def span(values):
    low, high = min(values), max(values)
    return number(low) if low == high else "%s to %s" % (number(low), number(high))


def where_text(records):
    corners = sorted({record["corner"] for record in records}, key=CORNERS.index)
    text = "all five" if corners == CORNERS else ", ".join(corners)
    samples = sum(" sample " in record["where"] for record in records)
    if samples:
        text += ", %d samples" % samples
    settings = set()
    for record in records:
        setting = re.sub(r"\bsample \d+", "", record["where"]).split()[1:]
        if setting:
            settings.add(" ".join(setting))
    if settings:
        text += " (%s)" % "; ".join(sorted(settings))
    return text


def worst(row, values):
    low, high = row.get("min"), row.get("max")
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    return min(values, key=lambda value: min(value - low, high - value))


def status(row, records):
    values = [record["value"] for record in records]
    if any(value is None for value in values):
        return "not measured"
    low, high = row.get("min"), row.get("max")
    met = all((low is None or value >= low) and (high is None or value <= high) for value in values)
    text = "met" if met else "missed"
    return text + " (stretch)" if row.get("stretch") else text


def row_line(run, row):
    records = run.values[row["name"]]
    values = [record["value"] for record in records]
    if any(value is None for value in values):
        low = typical = high = "not measured"
    else:
        low, high = number(min(values)), number(max(values))
        at_typical = [record["value"] for record in records if record["corner"] == "typical"]
        typical = span(at_typical) if at_typical else "-"
    return [row["name"], low, typical, high, limit_text(row), where_text(records),
            run.view(row, {record["netlist"] for record in records})]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [header] + lines:
        text.append("   * - " + (line[0] or " "))
        text.extend("     - " + (str(cell) or " ") for cell in line[1:])
    return text


ROW_HEADER = ["Row", "Min", "Typ", "Max", "Limit", "Corners", "View"]


def row_table(run, names, sentence):
    rows = run.measured(names)
    if not rows:
        return ["%s Run %s holds none of them." % (sentence.rstrip(".") + ".", run.name)]
    return [sentence, ""] + list_table(ROW_HEADER, [row_line(run, row) for row in rows],
                                       [16, 9, 12, 9, 16, 22, 14])


def conditions(run, config):
    corners = entries_of(config, "corner")
    if not corners:
        raise TableError("no corners in the limits file")
    lines = []
    for corner in corners:
        params = corner.get("params", {})
        passives = corner.get("res", "typical")
        if corner.get("cap", "typical") != passives:
            passives += " R, %s C" % corner["cap"]
        lines.append([corner["name"], corner["process"], "%.2f" % corner["vdd"],
                      "%.2f" % params["vddd"] if "vddd" in params else "-",
                      "%g" % corner["temp"], passives])
    return (["The macro is specified at the five corners below. Resistors and capacitors "
             "take the corner named in the last column.", ""]
            + list_table(["Corner", "Process", "VDD (V)", "VDDD (V)", "Temperature (C)",
                          "Resistors and capacitors"], lines))


def electrical(run):
    names = {row["figure"] for row in run.rows} - WAKE_FIGURES - POWER_FIGURES
    names = {name for name in names if name.split(".")[0] not in LATER_BENCHES}
    return row_table(run, names,
                     "The table below gives each row of the specification and of the project's "
                     "own that is not a wake-up, power, model or logic figure, from %s. Min and "
                     "Max run over every corner, setting and sample of the row, and Typ over "
                     "those at typical." % run.name)


def wake(run):
    return row_table(run, WAKE_FIGURES,
                     "The wake-up figures of %s are listed below, counted from the rising edge "
                     "of EN." % run.name)


def band(run):
    lines = []
    found = {corner: figures_of(run.folder / "spec" / "tune" / corner / "post.log") for corner in CORNERS}
    corners = [corner for corner in CORNERS if any(name.startswith("freq_c") for name in found[corner])]
    if not corners:
        raise TableError("%s: no tune bench frequencies" % run.folder)
    for code in range(8):
        line = [str(code)]
        for corner in corners:
            low = found[corner].get("freq_c%d_lo_mhz" % code)
            high = found[corner].get("freq_c%d_hi_mhz" % code)
            line.append("-" if low is None or high is None else "%.0f to %.0f" % (low, high))
        lines.append(line)
    return (["Each band code's frequency at VTUNE 0.1 V and at VDD - 0.1 V is given below in MHz, "
             "from the tune bench of %s." % run.name, ""]
            + list_table(["Code"] + corners, lines))


def flow_power(run):
    rows = run.measured({"flow.power_uw"})
    if rows:
        return run.values[rows[0]["name"]][0]["value"]
    for path in sorted((run.folder / "spec" / "flow").glob("*/*.log")):
        if "power_uw" in figures_of(path):
            return figures_of(path)["power_uw"]
    return None


def power(run):
    text = row_table(run, POWER_FIGURES - {"flow.power_uw"},
                     "The supply power and the power-down current of %s are listed below." % run.name)
    flow = flow_power(run)
    if flow is None:
        sentence = ("The sequencer's own power will be taken from the OpenROAD flow's power "
                    "report (flow.power_uw), which %s does not hold." % run.name)
    else:
        sentence = ("The sequencer's own power is %s uW by the OpenROAD flow's power report "
                    "(flow.power_uw) in %s." % (number(flow), run.name))
    return text + ["", sentence]


def later(run):
    names = {row["figure"] for row in run.rows if row["figure"].split(".")[0] in LATER_BENCHES}
    names.discard("flow.power_uw")
    rows = run.measured(names)
    if not rows or all(status(row, run.values[row["name"]]) == "not measured" for row in rows):
        return ["%s holds no figure of the model, logic or flow benches." % run.name.capitalize()]
    return row_table(run, names, "The figures of the model, logic and flow benches in %s "
                     "are listed below." % run.name)


def read_pending(path):
    entries = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError("%s: %s" % (path, error.strerror)) from None
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries.append((key, reason.strip()))
    return entries


def misses(run, pending):
    entries = read_pending(pending)
    reasons = {key.split(":")[2]: reason for key, reason in entries
               if key.count(":") == 2 and key.split(":")[1] == "spec"}
    lines = []
    for row in run.rows:
        records = run.values.get(row["name"])
        state = status(row, records) if records else "not measured"
        if state.startswith("met") and row["name"] not in reasons and "out_of_reach" not in row:
            continue
        if records and state != "not measured":
            value = worst(row, [record["value"] for record in records])
            where = next(record["where"] for record in records if record["value"] == value)
            figure = "%s at %s" % (number(value), where)
        else:
            figure = "-"
        if "out_of_reach" in row:
            state += ", out of reach"
        reason = reasons.get(row["name"]) or next(
            (text for key, text in entries if key.startswith(row["name"] + "_")), "")
        lines.append([row["name"], limit_text(row), figure, state, reason])
    if lines:
        text = ["The rows that %s does not meet, or does not measure, are listed below with the "
                "figure nearest to failing and the reason kept in the pending list." % run.name, ""]
        text += list_table(["Row", "Limit", "Figure", "Status", "Reason"], lines, [14, 14, 12, 12, 40])
    else:
        text = ["Every row of %s is met." % run.name]
    others = [[key, reason] for key, reason in entries if ":spec:" not in key]
    if others:
        text += ["", "The pending list holds the parts and faults below.", ""]
        text += list_table(["Item", "Reason"], others, [22, 60])
    return text


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

def blocks(run, config, pending):
    return {
        "conditions": lambda: conditions(run, config),
        "electrical": lambda: electrical(run),
        "wake":       lambda: wake(run),
        "band":       lambda: band(run),
        "power":      lambda: power(run),
        "misses":     lambda: misses(run, pending),
        "later":      lambda: later(run),
    }


def rewrite(text, makers, source):
    out, open_block, seen = [], None, set()
    for number_, line in enumerate(text.splitlines(), 1):
        match = MARKER.match(line)
        if not match:
            if open_block is None:
                out.append(line)
            continue
        name, edge = match.groups()
        if edge == "begin":
            if open_block is not None:
                raise TableError("line %d: block %s opens inside %s" % (number_, name, open_block))
            if name not in makers:
                raise TableError("line %d: unknown block %s" % (number_, name))
            out.append(line)
            out.append("")
            out.append(".. Written by %s from %s; make datasheet rewrites it." % (GENERATOR, source))
            out.append("")
            for made in makers[name]():
                if made and not made.startswith((".", " ")):
                    out.extend(textwrap.wrap(made, 76))
                else:
                    out.append(made)
            out.append("")
            out.append(line.replace(" begin", " end"))
            open_block = name
            seen.add(name)
        else:
            if open_block != name:
                raise TableError("line %d: end of %s without its begin" % (number_, name))
            open_block = None
    if open_block is not None:
        raise TableError("block %s has no end" % open_block)
    missing = sorted(set(makers) - seen)
    if missing:
        raise TableError("the datasheet lacks the blocks %s" % ", ".join(missing))
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="a sign-off run's folder, build/signoff/hebvco")
    parser.add_argument("--commit", help="the commit that the run was made on (default: read from the run)")
    parser.add_argument("--name", help="how the text names the run; it must give the commit")
    parser.add_argument("--config", default="signoff/hebvco.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--doc", default="doc/datasheet.rst")
    args = parser.parse_args(argv)

    try:
        commit = commit_of(args.run, args.commit)
        source = plain_name(commit)
        name = given_name(commit, args.name) if args.name else source
    except RunError as error:
        raise TableError(str(error)) from None
    run = Run(args.run, args.config, name)
    path = Path(args.doc)
    text = path.read_text()
    path.write_text(rewrite(text, blocks(run, args.config, args.pending), source))


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        sys.exit("datasheet_tables: %s" % error)
