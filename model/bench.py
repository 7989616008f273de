# ==============================================================================
# bench.py    Model bench: block runs, fit, model and transistor wake-up
# ==============================================================================

import os
import re
import subprocess

from measure import wake
from measure.carrier import MeasureError, print_figures, run
from model import fit

ROOT = os.getcwd()

# The comparison runs at code 4 with VTUNE at VDD - 0.1 V. There the preset
# leaves the carrier well clear of the 0.1 % settling band at every corner
# (about 570 ppm at typical, 1800 at slow), so the settling time does not
# jump between the end of start-up and the end of the body loop's tail.
CODE = 4
VTUNE_FROM_TOP = 0.1
TEMPERATURE_STEP = 10.0

SEQUENCER_IMAGE = "build/rtl/hebvco_sequencer.vvp"
MODEL_SOURCES = ["rtl/hebvco_sequencer.sv", "rtl/hebvco_model.sv"]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the model bench runs under signoff")
    return value


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# A deck is flattened as signoff flattens its own: project includes are
# inlined, and a subcircuit that the corner's netlist defines is dropped from
# them so that the extracted cell is the one simulated.

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def defined_cells(netlist):
    with open(netlist) as handle:
        return {match.group(1).lower() for match in map(SUBCKT.match, handle) if match}


def inline(path, cells, seen):
    if path in seen:
        return []
    seen.add(path)
    try:
        with open(os.path.join(ROOT, path)) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    kept, dropping = [], False
    for line in lines:
        match = INCLUDE.match(line)
        if match and not dropping:
            kept += inline(match.group(1).strip("\"'"), cells, seen)
            continue
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in cells:
            dropping = True
        if not dropping:
            kept.append(line)
        elif ENDS.match(line):
            dropping = False
    return kept


def compose(deck, folder, header, netlist, overrides=(), temperature=None):
    cells = defined_cells(netlist)
    with open(os.path.join(ROOT, deck)) as handle:
        title = handle.readline().rstrip("\n")
    body = inline(deck, cells, set())[1:]

    with open(header) as handle:
        header_lines = handle.read().splitlines()
    if temperature is not None:
        header_lines = [line for line in header_lines if not line.lower().startswith(".temp")]
        header_lines.append(f".temp {temperature:g}")

    # Overrides follow the deck's own .param lines, so they win.
    end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
    lines = [title, *header_lines, f".include {netlist}", *body[:end],
             *[f".param {name} = {value}" for name, value in overrides], ".end"]
    text = "\n".join(lines) + "\n"
    text = text.replace(f"$ROOT/{SEQUENCER_IMAGE}", "./sequencer.vvp")

    name = os.path.splitext(os.path.basename(deck))[0]
    path = os.path.join(folder, f"{name}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def ngspice(deck, folder, log):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, log), "w") as output:
        status = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, log)) as handle:
        text = handle.read()
    if status != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses: ", text, re.MULTILINE):
        raise MeasureError(f"ngspice failed on {deck}; see {os.path.join(folder, log)}")
    return text


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

def icarus(folder, testbench, arguments):
    """Compiles the model with testbench as its top into folder, runs it and
    returns what it printed. A run that prints an error fails."""
    name = os.path.splitext(os.path.basename(testbench))[0]
    image = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")

    # The top is named, because without its testbench the model would be
    # the top and run without end.
    compiled = subprocess.run(["iverilog", "-g2012", "-s", name, "-I", folder, "-o", image,
                               *[os.path.join(ROOT, path) for path in [*MODEL_SOURCES, testbench]]],
                              capture_output=True, text=True)
    with open(log, "w") as output:
        output.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not os.path.isfile(image):
        raise MeasureError(f"iverilog failed on {testbench}; see {log}")

    result = subprocess.run(["vvp", "-N", image, *arguments], capture_output=True, text=True)
    with open(log, "a") as output:
        output.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise MeasureError(f"the run of {name} failed; see {log}")
    return result.stdout


def model_wake(folder, vtune, temperature, vddd):
    record = os.path.join(folder, "model_wake.dat")
    icarus(folder, "rtl/hebvco_model_wake_tb.sv",
           [f"+code={CODE}", f"+vtune={vtune:.6f}", f"+temperature={temperature:g}",
            f"+vddd={vddd:g}", f"+out={record}"])
    return record


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def corner_setting():
    vdd = float(environment("SIGNOFF_VDD"))
    vtune = vdd - VTUNE_FROM_TOP
    return vtune, [("bit2", (CODE >> 2) & 1), ("bit1", (CODE >> 1) & 1), ("bit0", CODE & 1),
                   ("vtune_v", f"{vtune:.6f}")]


def fit_parameters(folder):
    """Runs the tank and core decks of the corner in folder and writes the
    model's parameter file there. Returns the file's folder."""
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    temperature = float(environment("SIGNOFF_TEMP"))
    vtune, setting = corner_setting()

    runs = {name: os.path.join(folder, name) for name in ("tank", "tank_hot", "core")}
    for path in runs.values():
        os.makedirs(path, exist_ok=True)

    # Tank at the corner and 10 K above it
    deck = compose("bench/model_tank.spice", runs["tank"], header, netlist)
    tank = fit.read_tank(ngspice(deck, runs["tank"], "run.log"))
    deck = compose("bench/model_tank.spice", runs["tank_hot"], header, netlist,
                   temperature=temperature + TEMPERATURE_STEP)
    hot = fit.read_tank(ngspice(deck, runs["tank_hot"], "run.log"))
    tempco = fit.frequency_tempco(tank, hot, TEMPERATURE_STEP)

    # Core start-up, preset, loop and power-down
    deck = compose("bench/model_core.spice", runs["core"], header, netlist, setting)
    ngspice(deck, runs["core"], "run.log")
    core = fit.fit_core(os.path.join(runs["core"], "core.dat"))

    scalars = fit.parameters(tank, tempco, core, CODE, vtune, temperature)
    fit.write_parameters(os.path.join(folder, "hebvco_model_params.svh"), scalars, tank,
                         f"the block runs at {environment('SIGNOFF_CORNER')}")
    return folder


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vddd = float(environment("SIGNOFF_VDDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    vtune, setting = corner_setting()

    fit_parameters(folder)
    model_settle = wake.measure(model_wake(folder, vtune, temperature, vddd))["settle_ns"]

    # Transistor wake-up at the same setting. d_cosim takes a short path to
    # the Icarus image.
    wake_folder = os.path.join(folder, "wake")
    os.makedirs(wake_folder, exist_ok=True)
    link = os.path.join(wake_folder, "sequencer.vvp")
    if not os.path.lexists(link):
        os.symlink(os.path.join(ROOT, SEQUENCER_IMAGE), link)
    deck = compose("bench/wake.spice", wake_folder, header, netlist, setting)
    ngspice(deck, wake_folder, "run.log")
    transistor_settle = wake.measure(os.path.join(wake_folder, "wake.dat"))["settle_ns"]

    print_figures([
        ("wake_error_pct",       abs(model_settle - transistor_settle) / transistor_settle * 100),
        ("model_settle_ns",      model_settle),
        ("transistor_settle_ns", transistor_settle),
    ])


if __name__ == "__main__":
    run(main)
