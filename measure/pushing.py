# ==============================================================================
# pushing.py    Supply pushing and VTUNE slope at mid VTUNE
# ==============================================================================

from measure.carrier import data_path, read_wrdata, run
from measure.settings import judged, mean_over, report, spans, step_capacitance, window

COLUMNS  = ["vdiff", "tankp", "tankn", "body", "vtune", "ivtune", "vdd", "phase"]
SETTINGS = ["loop", "vtune_high", "vtune_low", "vdd_high", "vdd_low"]


def slope(high, low, volts_high, volts_low):
    return (high.frequency - low.frequency) / 1e6 / (volts_high - volts_low)


def measure(path):
    data = read_wrdata(path, COLUMNS)
    found = spans(data, len(SETTINGS))
    results, problems = judged(data, found)
    time = data["time"]
    supply = [mean_over(time, data["vdd"], window(time, end)) for _, end in found]

    figures = []
    for name, result, volts in zip(SETTINGS, results, supply):
        if result is not None:
            figures += [(f"freq_{name}_mhz", result.frequency / 1e6),
                        (f"vtune_{name}_v", result.vtune),
                        (f"vdd_{name}_v", volts),
                        (f"body_{name}_v", result.body)]

    setting = dict(zip(SETTINGS, results))
    volts = dict(zip(SETTINGS, supply))
    if setting["vtune_high"] is not None and setting["vtune_low"] is not None:
        figures.append(("kvco_mid_mhz_v", slope(setting["vtune_high"], setting["vtune_low"],
                                                setting["vtune_high"].vtune, setting["vtune_low"].vtune)))
    figures.append(("cap_mid_pf", 1e12 * step_capacitance(data, found[2], found[1])))
    if setting["vdd_high"] is not None and setting["vdd_low"] is not None:
        figures.append(("pushing_mhz_v", slope(setting["vdd_high"], setting["vdd_low"],
                                               volts["vdd_high"], volts["vdd_low"])))
    report(figures, problems)
    return figures


def main():
    measure(data_path("pushing.dat"))


if __name__ == "__main__":
    run(main)
