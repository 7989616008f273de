# ==============================================================================
# logic.py    Logic bench: sequencer and model in Icarus
# ==============================================================================

import re
import sys

from measure.carrier import MeasureError, run
from model import bench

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

def run_bench(testbench, folder, arguments, name):
    printed = bench.icarus(folder, testbench, arguments)

    # Failure lines go to stderr, where signoff reads no figures.
    for line in printed.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line, file=sys.stderr)
    return summary(printed, name)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    folder = bench.environment("SIGNOFF_DIR")
    temperature = float(bench.environment("SIGNOFF_TEMP"))
    vtune, _ = bench.corner_setting()

    bench.fit_parameters(folder)

    arguments = [f"+code={bench.CODE}", f"+vtune={vtune:.6f}", f"+temperature={temperature:g}"]
    counts = [(name, run_bench(source, folder, arguments, name)) for source, name in BENCHES]

    for name, count in counts:
        print(f"{name} = {count}")


if __name__ == "__main__":
    run(main)
