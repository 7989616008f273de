#!/usr/bin/env python3
# ==============================================================================
# results_table.py    Results table from signoff's values.csv files
# ==============================================================================
"""Write the README's results table, one line a row and view, five corners.

Each --view is LABEL=FILE[,FILE...] of signoff's spec/values.csv. A row with
samples gives its range over them; a row at one setting gives that setting's
value, and a corner that a row does not reach is a dash.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["typical", "slow", "fast", "slow_hot", "fast_cold"]


class TableError(ValueError):
    pass


def rows_of(config):
    """Rows with their limits, included files' rows first."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    includes = data.get("include", [])
    rows = []
    for include in [includes] if isinstance(includes, str) else includes:
        rows.extend(rows_of(include))
    return rows + data.get("spec", [])


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        text = "%g to %g" % (low, high)
    elif low is not None:
        text = "at least %g" % low
    elif high is not None:
        text = "at most %g" % high
    else:
        raise TableError("row %s has no limit" % row["name"])
    return (text + " " + unit).strip() + (" (stretch)" if row.get("stretch") else "")


def read_values(paths):
    values = {}
    for path in paths:
        try:
            handle = open(path, newline="")
        except OSError as error:
            raise TableError("%s: %s" % (path, error.strerror)) from None
        with handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError("%s: expected columns row, where, value" % path)
            for record in reader:
                corner = record["where"].split()[0]
                if corner not in CORNERS:
                    raise TableError("%s: unknown corner in %r" % (path, record["where"]))
                try:
                    value = float(record["value"])
                except ValueError:
                    value = None
                values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def cell(found):
    if not found:
        return "-"
    if any(value is None for value in found):
        return "not measured"
    low, high = min(found), max(found)
    return "%.4g" % low if low == high else "%.4g to %.4g" % (low, high)


# Benches whose figures are not a circuit view: the model's and the flow's
# own, whatever view the run simulates.
OWN_VIEW = {"model": "model", "model_band": "model", "logic": "model", "flow": "flow"}


def table(rows, views):
    lines = ["| Row | Limit | View | " + " | ".join(CORNERS) + " |",
             "|---" * (3 + len(CORNERS)) + "|"]
    for row in rows:
        for label, values in views:
            found = values.get(row["name"])
            if found is None:
                continue
            lines.append("| %s | %s | %s | %s |" % (
                row["name"], limit_text(row), OWN_VIEW.get(row.get("figure", "").split(".")[0], label),
                " | ".join(cell(found.get(corner)) for corner in CORNERS)))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/hebvco.toml")
    parser.add_argument("--view", action="append", required=True, metavar="LABEL=FILES")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    views = []
    for view in args.view:
        label, _, files = view.partition("=")
        if not files:
            raise TableError("a view is LABEL=FILE[,FILE...]: %r" % view)
        views.append((label, read_values(files.split(","))))
    text = table(rows_of(args.config), views)
    Path(args.out).write_text(
        "<!-- Written by scripts/results_table.py from signoff's values.csv; do not edit. -->\n\n" + text)


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        sys.exit("results_table: %s" % error)
