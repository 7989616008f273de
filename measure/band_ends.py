# ==============================================================================
# band_ends.py    Band ends and their coverage of 2.38 to 2.50 GHz
# ==============================================================================

from measure.carrier import MeasureError, data_path, print_figures, read_wrdata, run
from measure.settings import judged, spans
from measure.tune import BAND_HIGH_MHZ, BAND_LOW_MHZ, band_code

COLUMNS = ["vdiff", "tankp", "tankn", "body", "b2", "b1", "b0", "vtune", "phase"]

# band code of each setting: code 7 at VTUNE 0.1 V, then code 0 at VDD - 0.1 V
CODES = [7, 0]


def measure(path):
    data = read_wrdata(path, COLUMNS)
    found = spans(data, len(CODES))
    code = band_code(data)
    for setting, expected in enumerate(CODES):
        seen = int(code[found[setting][1] - 1])
        if seen != expected:
            raise MeasureError(f"setting {setting} runs at code {seen}, expected code {expected}")

    results, problems = judged(data, found)
    if problems:
        raise MeasureError("; ".join(problems))
    bottom, top = results
    if bottom.vtune >= top.vtune:
        raise MeasureError(f"VTUNE is {bottom.vtune:.3f} V at code 7 and {top.vtune:.3f} V at code 0, "
                           f"so the ends are swapped")

    # The codes between the ends overlap (row band_overlap), so the band is
    # taken as whole from code 7's bottom to code 0's top. Ends that cross
    # leave at least the whole target uncovered, which the cap reports.
    low = BAND_LOW_MHZ - bottom.frequency / 1e6
    high = top.frequency / 1e6 - BAND_HIGH_MHZ
    uncovered = min(BAND_HIGH_MHZ - BAND_LOW_MHZ, max(0.0, -low) + max(0.0, -high))
    return [("freq_c7_lo_mhz", bottom.frequency / 1e6),
            ("freq_c0_hi_mhz", top.frequency / 1e6),
            ("vtune_c7_lo_v", bottom.vtune),
            ("vtune_c0_hi_v", top.vtune),
            ("swing_c7_lo_vpp", bottom.swing),
            ("swing_c0_hi_vpp", top.swing),
            ("drain_peak_v", max(bottom.drain_peak, top.drain_peak)),
            ("body_c7_lo_v", bottom.body),
            ("body_c0_hi_v", top.body),
            ("margin_low_mhz", low),
            ("margin_high_mhz", high),
            ("uncovered_mhz", uncovered)]


def main():
    print_figures(measure(data_path("band_ends.dat")))


if __name__ == "__main__":
    run(main)
