#!/usr/bin/env python3
# ==============================================================================
# cpu_minutes.py    CPU minutes of the bench runs of sign-off runs
# ==============================================================================
"""Sum the CPU minutes of every bench run in sign-off run folders.

signoff keeps no processor time of a bench run. It writes LOG.cmd when a
run is queued and creates LOG once the run holds a core, and each run is
one single-threaded process on a core of its own, so a run's time is taken
from LOG's creation to its last write. That equals its CPU time only where
no other job shared the cores.
"""

import argparse
import subprocess
import sys
from pathlib import Path

BUDGET = 200.0
CHUNK  = 400


class RunError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def bench_logs(folder):
    """{log: (configuration, bench, part)} of every bench run under a run folder."""
    folder = Path(folder)
    if not (folder / "spec").is_dir():
        raise RunError("%s: no spec folder, so no bench ran there" % folder)
    logs = {}
    for command in sorted(folder.rglob("*.log.cmd")):
        parts = command.relative_to(folder).parts
        # spec/BENCH/POINT/LOG.cmd, in the run itself or in a fault's rerun
        if len(parts) < 4 or parts[-4] != "spec":
            continue
        log = command.with_name(command.name[:-len(".cmd")])
        if not log.is_file():
            raise RunError("%s: the run has no log %s" % (command.parent, log.name))
        part = "faults" if "faults" in parts[:-4] else "spec"
        logs[log] = (folder.name, parts[-3], part)
    if not logs:
        raise RunError("%s: no bench run was found" % folder)
    return logs


def parse_times(line, path):
    words = line.split()
    try:
        start, end = float(words[0]), float(words[1])
    except (IndexError, ValueError):
        start = end = 0.0
    if start <= 0:
        raise RunError("%s: the file system keeps no creation time, so the run's time is unknown" % path)
    if end < start:
        raise RunError("%s: last written before it was created" % path)
    return start, end


def times_of(paths):
    """{path: (creation, last write)} in seconds, from GNU stat."""
    found = {}
    for first in range(0, len(paths), CHUNK):
        chunk = [str(path) for path in paths[first:first + CHUNK]]
        try:
            done = subprocess.run(["stat", "--format=%.9W %.9Y", "--", *chunk], capture_output=True, text=True)
        except OSError as error:
            raise RunError("stat did not start: %s" % error.strerror) from None
        lines = done.stdout.splitlines()
        if done.returncode or len(lines) != len(chunk):
            raise RunError("stat: %s" % (done.stderr.strip() or "%d lines for %d files" % (len(lines), len(chunk))))
        for path, line in zip(chunk, lines):
            found[Path(path)] = parse_times(line, path)
    return found


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def minutes_by_bench(folders, times=times_of):
    """{(configuration, bench, part): [runs, minutes]}."""
    logs = {}
    for folder in folders:
        logs |= bench_logs(folder)
    spans = times(sorted(logs))
    table = {}
    for log, key in logs.items():
        start, end = spans[log]
        entry = table.setdefault(key, [0, 0.0])
        entry[0] += log.name != "post.log"
        entry[1] += (end - start) / 60
    return table


def report(table, budget):
    lines = ["%-34s %5s %9s" % ("Bench", "Runs", "Minutes")]
    for (config, bench, part), (runs, minutes) in sorted(table.items(), key=lambda item: -item[1][1]):
        name = "%s %s" % (config, bench) + (" (faults)" if part == "faults" else "")
        lines.append("%-34s %5d %9.1f" % (name, runs, minutes))
    total = sum(minutes for _, minutes in table.values())
    faults = sum(minutes for (_, _, part), (_, minutes) in table.items() if part == "faults")
    lines.append("%-34s %5s %9.1f" % ("Planted faults' reruns", "", faults))
    lines.append("%-34s %5s %9.1f" % ("Total", "", total))
    if total > budget:
        lines.append("The total is over the budget of %g CPU minutes." % budget)
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", help="sign-off run folders, build/signoff/NAME")
    parser.add_argument("--budget", type=float, default=BUDGET, help="CPU minutes allowed in all")
    args = parser.parse_args(argv)
    text, total = report(minutes_by_bench(args.runs), args.budget)
    print(text)
    return 1 if total > args.budget else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as error:
        sys.exit("cpu_minutes: %s" % error)
