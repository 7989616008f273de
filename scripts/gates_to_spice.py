#!/usr/bin/env python3
# ==============================================================================
# gates_to_spice.py    Gate-level Verilog to a kit-cell SPICE subcircuit
# ==============================================================================

import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TOP     = "hebvco_sequencer"
PORTS   = ["REF", "EN", "ON", "PRESET", "READY"]
SUPPLY  = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSS", "VNB": "VSS"}
RAILS   = {"0": "VSS", "1": "VDDD"}
KIT     = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def fail(message):
    print(f"gates_to_spice: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Kit port order
# ------------------------------------------------------------------------------

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    return Path(root)


def kit_port_order(cell_types):
    path = kit_root() / KIT
    order = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in cell_types:
                    order[words[1]] = words[2:]
    except OSError as error:
        fail(f"cannot read {path} ({error.strerror})")
    missing = sorted(set(cell_types) - set(order))
    if missing:
        fail(f"no kit subcircuit for {', '.join(missing)}")
    return order


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def spice_name(name):
    # Yosys names such as _0_ would become bare numbers, and 0 is ground.
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.strip("\\")).strip("_")
    return name if name[:1].isalpha() else f"net{name}"


def net_names(module):
    # Ports keep their own names, then public wires, then the rest by bit.
    names = {}
    for port in PORTS:
        bits = module["ports"].get(port, {}).get("bits")
        if not bits or len(bits) != 1:
            fail(f"port {port} missing or not one bit wide")
        names[bits[0]] = port

    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for position, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{position}" if len(bits) > 1 else ""
                names[bit] = spice_name(name) + suffix
    return names


def net_of(bit, names):
    if isinstance(bit, str):
        if bit not in RAILS:
            fail(f"undefined constant '{bit}' in the netlist")
        return RAILS[bit]
    return names.setdefault(bit, f"n{bit}")


# ------------------------------------------------------------------------------
# Gate-level Verilog
# ------------------------------------------------------------------------------
# Yosys reads the netlist against the kit's Liberty, so every cell is a
# black box with its pin directions, and writes it as JSON.

def read_gates(source):
    if not Path(source).is_file():
        fail(f"cannot read {source}")
    with tempfile.TemporaryDirectory() as folder:
        json_path = Path(folder) / "gates.json"
        script = (f"read_liberty -lib {kit_root() / LIBERTY}; "
                  f"read_verilog {source}; "
                  f"hierarchy -check -top {TOP}; "
                  f"write_json {json_path}")
        result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if result.returncode != 0:
            fail(f"yosys cannot read {source}\n{result.stdout}{result.stderr}")
        try:
            return json.loads(json_path.read_text())
        except (OSError, ValueError) as error:
            fail(f"cannot read the JSON netlist of {source} ({error})")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def convert(source, target):
    design = read_gates(source)
    module = design.get("modules", {}).get(TOP)
    if module is None:
        fail(f"no module {TOP} in {source}")

    cells = sorted(module["cells"].items())
    order = kit_port_order({cell["type"] for _, cell in cells})
    names = net_names(module)

    lines = []
    counts = {}
    for index, (_, cell) in enumerate(cells):
        kind = cell["type"]
        counts[kind] = counts.get(kind, 0) + 1
        pins = []
        for pin in order[kind]:
            if pin in SUPPLY:
                pins.append(SUPPLY[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                pins.append(f"open_{index}_{pin.lower()}")
            elif len(bits) != 1:
                fail(f"pin {pin} of {kind} is {len(bits)} bits wide")
            else:
                pins.append(net_of(bits[0], names))
        short = kind.removeprefix("sky130_fd_sc_hd__")
        lines.append(f"x{index:02d}_{short:<14} {' '.join(pins):<60} {kind}")

    width = 78
    rule = "* " + "=" * width
    text = [rule,
            "* hebvco_sequencer_gates.spice    Sequencer as synthesised kit cells",
            rule,
            f"* Generated by scripts/gates_to_spice.py from {source}.",
            "* Do not edit. Run make rtl to rebuild it from rtl/hebvco_sequencer.sv",
            "* through the OpenROAD flow's synthesis (scripts/flow.sh).",
            "*",
            "* Cells: " + ", ".join(f"{counts[kind]} {kind.removeprefix('sky130_fd_sc_hd__')}"
                                    for kind in sorted(counts)),
            "",
            f".subckt {TOP} {' '.join(PORTS)} VDDD VSS",
            "",
            *lines,
            "",
            f".ends {TOP}",
            ""]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(text))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        fail("usage: gates_to_spice.py NETLIST_V OUTPUT_SPICE")
    convert(sys.argv[1], sys.argv[2])
