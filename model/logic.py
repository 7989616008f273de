# ==============================================================================
# logic.py    Logic bench: sequencer and model in Icarus
# ==============================================================================

import os
import re
import subprocess
import sys

from measure.carrier import MeasureError, run
from model import bench

ROOT = os.getcwd()

MODEL_SOURCES = ["rtl/hebvco_sequencer.sv", "rtl/hebvco_model.sv"]

# Testbench, and the figure that its summary line carries
BENCHES = [
    ("rtl/hebvco_logic_tb.sv", "failures"),
    ("rtl/hebvco_reset_tb.sv", "unknown_outputs"),
]


# ------------------------------------------------------------------------------
# Summary line
# ------------------------------------------------------------------------------

def summary(text, name):
    """Returns N from the one line 'name = N' that a bench ends with."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name)]
    if not lines:
        raise MeasureError(f"the bench ended without its '{name} = N' line")
    if len(lines) > 1:
        raise MeasureError(f"the bench printed {len(lines)} '{name}' lines, not one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise MeasureError(f"unreadable summary line '{lines[0]}'")
    return int(match.group(1))


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def compile_bench(source, folder):
    name = os.path.splitext(os.path.basename(source))[0]
    image = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.iverilog.log")
    # The top is named, because without its bench the model would be the top
    # and run without end.
    with open(log, "w") as output:
        status = subprocess.run(["iverilog", "-g2012", "-s", name, "-I", folder, "-o", image,
                                 *[os.path.join(ROOT, path) for path in [*MODEL_SOURCES, source]]],
                                stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0 or not os.path.isfile(image):
        raise MeasureError(f"iverilog failed on {source}; see {log}")
    return image


def run_bench(image, arguments, name):
    log = os.path.splitext(image)[0] + ".log"
    result = subprocess.run(["vvp", "-N", image, *arguments], capture_output=True, text=True)
    with open(log, "w") as output:
        output.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"vvp exited with {result.returncode} on {os.path.basename(image)}; see {log}")

    # Failure lines go to stderr, where signoff reads no figures.
    for line in result.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN", "error")):
            print(line, file=sys.stderr)
    try:
        return summary(result.stdout, name)
    except MeasureError as error:
        raise MeasureError(f"{error}; see {log}") from None


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    folder = bench.environment("SIGNOFF_DIR")
    temperature = float(bench.environment("SIGNOFF_TEMP"))
    vtune, _ = bench.corner_setting()

    bench.fit_parameters(folder)

    arguments = [f"+code={bench.CODE}", f"+vtune={vtune:.6f}", f"+temperature={temperature:g}"]
    counts = [(name, run_bench(compile_bench(source, folder), arguments, name))
              for source, name in BENCHES]

    for name, count in counts:
        print(f"{name} = {count}")


if __name__ == "__main__":
    run(main)
