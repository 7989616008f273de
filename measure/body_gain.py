# ==============================================================================
# body_gain.py    Carrier frequency against a forced BODY
# ==============================================================================

from measure.carrier import MeasureError, data_path, read_wrdata, run
from measure.settings import judged, report, spans

COLUMNS  = ["vdiff", "tankp", "tankn", "body", "vtune", "hold", "phase"]
SETTINGS = ["loop", "high", "low"]


def measure(path):
    data = read_wrdata(path, COLUMNS)
    results, problems = judged(data, spans(data, len(SETTINGS)))
    figures = []
    for name, result in zip(SETTINGS, results):
        if result is not None:
            figures += [(f"freq_{name}_mhz", result.frequency / 1e6),
                        (f"body_{name}_v", result.body),
                        (f"swing_{name}_vpp", result.swing)]

    loop, high, low = results
    if high is not None and low is not None:
        if high.body - low.body < 1e-3:
            raise MeasureError(f"BODY was not forced apart ({high.body:.4f} V and {low.body:.4f} V)")
        figures.append(("kbody_mhz_v", (high.frequency - low.frequency) / 1e6 / (high.body - low.body)))
    report(figures, problems)
    return figures


def main():
    measure(data_path("body_gain.dat"))


if __name__ == "__main__":
    run(main)
