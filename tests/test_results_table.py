# ==============================================================================
# test_results_table.py    Tests of the README's results table
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from results_table import TableError, read_values, table  # noqa: E402

ROWS = [{"name": "swing", "min": 0.9, "max": 2.8, "unit": "V"},
        {"name": "power_down", "max": 5, "unit": "uA"}]


def values_file(folder, name, lines):
    path = folder / name
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return str(path)


def test_ranges_and_missing_corners(tmp_path):
    path = values_file(tmp_path, "values.csv", [
        "swing,typical,1.8,V,extracted", "swing,typical,2.0,V,extracted",
        "swing,slow_hot bit2=1,1.03,V,extracted", "power_down,fast,0.44,uA,extracted"])
    text = table(ROWS, [("extracted", read_values([path]))])
    assert "| swing | 0.9 to 2.8 V | extracted | 1.8 to 2 | - | - | 1.03 | - |" in text
    assert "| power_down | at most 5 uA | extracted | - | - | 0.44 | - | - |" in text


def test_value_that_is_not_a_number_is_not_measured(tmp_path):
    path = values_file(tmp_path, "values.csv", ["power_down,fast,,uA,extracted"])
    assert "not measured" in table(ROWS, [("extracted", read_values([path]))])


def test_unknown_corner_fails(tmp_path):
    path = values_file(tmp_path, "values.csv", ["swing,tt,1.8,V,extracted"])
    with pytest.raises(TableError, match="unknown corner"):
        read_values([path])


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        read_values([str(tmp_path / "absent.csv")])
