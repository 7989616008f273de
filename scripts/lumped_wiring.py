#!/usr/bin/env python3
# ==============================================================================
# lumped_wiring.py    Add computed wiring to a capacitance-only extraction
# ==============================================================================
"""Add the splits and capacitors of a wiring file to an extracted netlist.

A split moves the terminals that a model's devices have on a net to a new
node, and joins the two through the route's resistance, so a path that the
extraction gives as one node gets its drawn resistance where it lies. A
resistor between two different nets is not offered, because LVS takes an
extracted resistor as wire and would join them.
"""

import sys
import tomllib
from pathlib import Path


class WiringError(ValueError):
    pass


def number(entry, key):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise WiringError("%s needs a positive %s" % (entry.get("name", "an entry"), key))
    return float(value)


def apply(netlist, wiring):
    unknown = set(wiring) - {"split", "capacitor"}
    if unknown:
        raise WiringError("unknown wiring entries: %s" % ", ".join(sorted(unknown)))
    for entry in wiring.get("split", []) + wiring.get("capacitor", []):
        if not (isinstance(entry.get("name"), str) and entry["name"]):
            raise WiringError("every wiring entry needs a name")
    lines = netlist.splitlines()
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise WiringError("the netlist must hold exactly one subcircuit")
    body, tail = lines[:ends[0]], lines[ends[0]:]
    nets = set()
    for line in body:
        if line[:1] in "xXmMcCrR":
            nets.update(line.split()[1:5])

    added = []
    for split in wiring.get("split", []):
        net, node, model = split.get("net"), split.get("node"), split.get("model")
        if not all(isinstance(item, str) and item for item in (net, node, model)):
            raise WiringError("a split needs net, node and model")
        if net not in nets:
            raise WiringError("split %s: net %s is not in the netlist" % (split.get("name"), net))
        if node in nets:
            raise WiringError("split %s: node %s is already a net" % (split.get("name"), node))
        ohms = number(split, "ohms")
        moved = 0
        for k, line in enumerate(body):
            fields = line.split()
            if line[:1] not in "xXmM" or len(fields) < 6 or fields[5] != model:
                continue
            for position in range(1, 5):
                if fields[position] == net:
                    fields[position] = node
                    moved += 1
            body[k] = " ".join(fields)
        if moved == 0:
            raise WiringError("split %s: no %s has a terminal on %s" % (split.get("name"), model, net))
        added.append("R%s %s %s %.6g" % (split["name"], node, net, ohms))

    for capacitor in wiring.get("capacitor", []):
        ends_of = capacitor.get("nets")
        if not (isinstance(ends_of, list) and len(ends_of) == 2
                and all(net in nets for net in ends_of)):
            raise WiringError("capacitor %s needs two nets of the netlist" % capacitor["name"])
        added.append("C%s %s %s %.6g" % (capacitor["name"], ends_of[0], ends_of[1],
                                          number(capacitor, "farads")))

    if not added:
        raise WiringError("the wiring file adds nothing")
    return "\n".join(body + added + tail) + "\n"


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: lumped_wiring.py NETLIST.spice WIRING.toml OUT.spice")
    with open(argv[2], "rb") as handle:
        wiring = tomllib.load(handle)
    text = apply(Path(argv[1]).read_text(), wiring)
    Path(argv[3]).write_text("* Wiring added by scripts/lumped_wiring.py from %s\n" % argv[2] + text)


if __name__ == "__main__":
    main(sys.argv)
