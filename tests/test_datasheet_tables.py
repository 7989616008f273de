# ==============================================================================
# test_datasheet_tables.py    Tests of the datasheet's generated tables
# ==============================================================================

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from datasheet_tables import main, read_values, rewrite, worst  # noqa: E402
from results_table import TableError                             # noqa: E402

LIMITS = """
kind = "models"

[[corner]]
name    = "typical"
process = "tt"
vdd     = 0.80
temp    = 27
params  = {vddd = 1.80}

[[corner]]
name    = "slow"
process = "ss"
vdd     = 0.72
temp    = 0
res     = "high"
cap     = "high"
params  = {vddd = 1.60}

[[spec]]
name   = "swing"
figure = "tune.swing_vpp"
min    = 0.9
max    = 2.8
unit   = "V"

[[spec]]
name   = "wake_corners"
figure = "wake.settle_ns"
max    = 1500
unit   = "ns"

[[spec]]
name    = "power_down"
figure  = "powerdown.idd_ua"
max     = 5
unit    = "uA"

[[spec]]
name    = "band_overlap"
figure  = "tune.overlap_pct"
min     = 20
unit    = "%"
stretch = true

[[spec]]
name   = "model_wake"
figure = "model.wake_error_pct"
max    = 15
unit   = "%"
"""

VALUES = [
    "swing,typical,1.8,V,schematic", "swing,typical,2.0,V,schematic", "swing,slow,1.2,V,schematic",
    "wake_corners,typical,315,ns,schematic", "wake_corners,slow,505,ns,schematic",
    "power_down,slow,0.44,uA,schematic",
    "band_overlap,typical,33.9,%,schematic", "band_overlap,slow,14.9,%,schematic",
    "model_wake,typical,,%,schematic",
]

DOC = """Title

.. generated {name} begin
old text
.. generated {name} end

Tail
"""

BLOCKS = ["conditions", "electrical", "wake", "band", "power", "misses", "later"]


def project(repository, values=VALUES, header="row,where,value,unit,netlist"):
    folder = repository.folder
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "config.toml").write_text(
        'include = "%s"\n\n[[cell]]\nname = "core"\nextracted = "build/core.spice"\n'
        % (folder / "limits.toml"))
    run = folder / "build" / "run"
    (run / "spec" / "tune" / "typical").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(header + "\n" + "\n".join(values) + "\n")
    (run / "report.json").write_text(json.dumps({"inputs": {"build/core.spice": "0"}}))
    (run / "spec" / "tune" / "typical" / "post.log").write_text(
        "".join("freq_c%d_lo_mhz = %d\nfreq_c%d_hi_mhz = %d\n" % (code, 2300 - 30 * code, code, 2400 - 30 * code)
                for code in range(8)))
    (folder / "pending").write_text("# rows\nhebvco:spec:model_wake  the model is not built yet\n"
                                    "band_overlap_stretch  unmet at slow\n")
    (folder / "datasheet.rst").write_text("".join(DOC.format(name=name) for name in BLOCKS))
    repository.commit()
    return folder


def generate(folder, *more):
    main(["--run", str(folder / "build" / "run"), "--config", str(folder / "config.toml"),
          "--pending", str(folder / "pending"), "--doc", str(folder / "datasheet.rst"), *more])
    return (folder / "datasheet.rst").read_text()


def block(text, name):
    return text.split(".. generated %s begin" % name)[1].split(".. generated %s end" % name)[0]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_electrical_row_has_min_typical_max_and_view(repository):
    text = generate(project(repository))
    electrical = block(text, "electrical")
    assert "old text" not in text
    assert "Written by scripts/datasheet_tables.py" in electrical
    row = electrical.split("* - swing")[1].split("* -")[0].split()
    assert row == ["-", "1.2", "-", "1.8", "to", "2", "-", "2", "-", "0.9", "to", "2.8", "V",
                   "-", "typical,", "slow", "-", "extracted", "core"]
    assert "wake_corners" not in electrical and "power_down" not in electrical


def test_wake_power_band_and_conditions(repository):
    text = generate(project(repository))
    assert "* - wake_corners" in block(text, "wake")
    assert "* - power_down" in block(text, "power")
    assert "flow.power_uw" in block(text, "power")
    assert "2090 to 2190" in block(text, "band")
    slow = block(text, "conditions").split("* - slow")[1].split()
    assert slow == ["-", "ss", "-", "0.72", "-", "1.60", "-", "0", "-", "high"]


def test_misses_list_the_unmet_rows_with_their_worst_figure(repository):
    misses = block(generate(project(repository)), "misses")
    assert "14.9 at slow" in misses and "missed (stretch)" in misses
    assert "unmet at slow" in misses
    assert "the model is not built yet" in misses and "not measured" in misses
    assert "* - swing" not in misses


def test_misses_when_every_row_is_met(repository):
    values = ["swing,typical,1.8,V,schematic", "wake_corners,typical,315,ns,schematic",
              "power_down,slow,0.44,uA,schematic", "band_overlap,typical,33.9,%,schematic",
              "model_wake,typical,3.1,%,schematic"]
    folder = project(repository, values=values)
    (folder / "pending").write_text("# budgets\ncpu_budget  over by 10 minutes\n")
    repository.commit("pending")
    misses = block(generate(folder), "misses")
    assert "Every row of the sign-off run of commit" in " ".join(misses.split())
    assert "* - Row" not in misses
    assert "cpu_budget" in misses and "over by 10 minutes" in misses


def test_run_is_named_by_its_commit_and_never_by_its_folder(repository):
    folder = project(repository)
    commit = repository.git("rev-parse", "--short=7", "HEAD")
    text = generate(folder)
    assert text.count("Written by scripts/datasheet_tables.py from the sign-off run of commit %s;" % commit) == 7
    assert "from the sign-off run of commit %s. Min and" % commit in " ".join(block(text, "electrical").split())
    assert str(folder) not in text and "build/run" not in text


def test_given_name_is_used_in_the_text_and_must_give_the_commit(repository):
    folder = project(repository)
    commit = repository.git("rev-parse", "--short=7", "HEAD")
    text = generate(folder, "--name", "the clean-clone sign-off run of commit %s" % commit)
    assert "The wake-up figures of the clean-clone sign-off run of commit %s" % commit in " ".join(text.split())
    assert "Written by scripts/datasheet_tables.py from the sign-off run of commit %s;" % commit in text
    with pytest.raises(TableError, match="not by a folder"):
        generate(folder, "--name", "the sign-off run of %s in %s" % (commit, folder / "build" / "run"))
    with pytest.raises(TableError, match="does not give"):
        generate(folder, "--name", "run A")


def test_worst_picks_the_side_nearest_the_limit_in_both_orders():
    row = {"min": 0.9, "max": 2.8}
    assert worst(row, [1.0, 2.75]) == 2.75
    assert worst(row, [2.75, 1.0]) == 2.75
    assert worst({"max": 5}, [0.4, 0.2]) == 0.4
    assert worst({"min": 20}, [33.9, 14.9]) == 14.9


def test_schematic_run_is_labelled_schematic(repository):
    folder = project(repository)
    (folder / "build" / "run" / "report.json").write_text(json.dumps({"inputs": {}}))
    assert "extracted" not in block(generate(folder), "electrical")


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_values_file_fails(repository):
    folder = project(repository)
    (folder / "build" / "run" / "spec" / "values.csv").unlink()
    with pytest.raises(TableError, match="values.csv"):
        generate(folder)


def test_missing_column_fails(repository):
    folder = project(repository, header="row,where,value,unit")
    with pytest.raises(TableError, match="missing column netlist"):
        read_values(folder / "build" / "run" / "spec" / "values.csv")


def test_missing_report_fails(repository):
    folder = project(repository)
    (folder / "build" / "run" / "report.json").unlink()
    with pytest.raises(TableError, match="report.json"):
        generate(folder)


def test_missing_tune_figures_fail(repository):
    folder = project(repository)
    (folder / "build" / "run" / "spec" / "tune" / "typical" / "post.log").write_text("uncovered_mhz = 0\n")
    with pytest.raises(TableError, match="tune"):
        generate(folder)


def test_unbalanced_or_missing_markers_fail():
    makers = {"wake": lambda: ["table"]}
    with pytest.raises(TableError, match="no end"):
        rewrite(".. generated wake begin\n", makers, "run")
    with pytest.raises(TableError, match="lacks the blocks wake"):
        rewrite("no markers\n", makers, "run")
    with pytest.raises(TableError, match="unknown block"):
        rewrite(".. generated other begin\n.. generated other end\n", makers, "run")
