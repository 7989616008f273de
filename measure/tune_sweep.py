# ==============================================================================
# tune_sweep.py    Frequency and pin charge at seven VTUNE points
# ==============================================================================

from measure.carrier import MeasureError, data_path, read_wrdata, run
from measure.settings import judged, report, spans, step_capacitance
from measure.tune import band_code

COLUMNS = ["vdiff", "tankp", "tankn", "body", "b2", "b1", "b0", "vtune", "ivtune", "phase"]
POINTS  = 7

# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------
# Settings 0 to 6 are code_up at points 0 to 6 (VTUNE 0 to VDD), and
# settings 7 to 13 code_down at points 6 down to 0.

def point_of(setting):
    return setting if setting < POINTS else 2 * POINTS - 1 - setting


def measure(path):
    data = read_wrdata(path, COLUMNS)
    found = spans(data, 2 * POINTS)
    code = band_code(data)
    codes = [int(code[end - 1]) for _, end in found]
    for half in (codes[:POINTS], codes[POINTS:]):
        if len(set(half)) != 1:
            raise MeasureError(f"the band code changes within one sweep ({half})")
    if codes[0] == codes[-1]:
        raise MeasureError(f"both sweeps run at code {codes[0]}")

    results, problems = judged(data, found)
    figures = []
    for setting, result in enumerate(results):
        if result is None:
            continue
        name = f"c{codes[setting]}_p{point_of(setting)}"
        figures += [(f"freq_{name}_mhz", result.frequency / 1e6),
                    (f"vtune_{name}_v", result.vtune),
                    (f"swing_{name}_vpp", result.swing),
                    (f"body_{name}_v", result.body)]

    # pin capacitance of each step, named by its upper point
    for setting in range(1, 2 * POINTS):
        if setting == POINTS:
            continue
        first, second = found[setting - 1], found[setting]
        upper = max(point_of(setting - 1), point_of(setting))
        try:
            value = step_capacitance(data, first, second)
        except MeasureError as error:
            problems.append(f"code {codes[setting]}, step to point {upper}: {error}")
            continue
        figures.append((f"cap_c{codes[setting]}_s{upper}_pf", value * 1e12))
    report(figures, problems)
    return figures


def main():
    measure(data_path("tune_sweep.dat"))


if __name__ == "__main__":
    run(main)
