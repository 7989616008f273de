# ==============================================================================
# test_run_commit.py    Tests of a sign-off run's commit and name
# ==============================================================================

import hashlib
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from run_commit import RunError, commit_of, main, run_name  # noqa: E402

BENCH = "* wake\n.tran 5p 2.26u\n"


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def signed_off(repository, inputs=None):
    """A work tree with one committed bench and a run folder that read it."""
    (repository.folder / "bench").mkdir()
    (repository.folder / "bench" / "wake.spice").write_text(BENCH)
    commit = repository.commit()
    run = repository.folder / "build" / "signoff" / "hebvco"
    run.mkdir(parents=True)
    if inputs is None:
        inputs = {"bench/wake.spice": digest(BENCH), "build/gds/hebvco_core.gds": "0"}
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": inputs}))
    return run, commit


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_run_is_named_by_the_checked_out_commit(repository):
    run, commit = signed_off(repository)
    assert commit_of(run) == commit
    assert run_name(run) == "the sign-off run of commit %s" % commit[:7]


def test_given_commit_names_a_run_made_before_a_later_change(repository):
    run, commit = signed_off(repository)
    (repository.folder / "bench" / "wake.spice").write_text(BENCH + ".meas tran x avg v(a)\n")
    repository.commit("later")
    with pytest.raises(RunError, match="bench/wake.spice differ"):
        commit_of(run)
    assert commit_of(run, commit[:7]) == commit


def test_given_name_must_give_the_commit_and_no_folder(repository):
    run, commit = signed_off(repository)
    name = "the clean-clone sign-off run of commit %s" % commit[:7]
    assert run_name(run, name=name) == name
    with pytest.raises(RunError, match="does not give"):
        run_name(run, name="the last sign-off run")
    with pytest.raises(RunError, match="not by a folder"):
        run_name(run, name="the sign-off run of %s in /tmp/ci2/build/signoff/hebvco" % commit[:7])


def test_main_prints_the_name(repository, capsys):
    run, commit = signed_off(repository)
    main([str(run)])
    assert capsys.readouterr().out.strip() == "the sign-off run of commit %s" % commit[:7]


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_edited_input_fails(repository):
    run, _ = signed_off(repository, {"bench/wake.spice": digest(BENCH + "* edited\n")})
    with pytest.raises(RunError, match="differ from commit"):
        commit_of(run)


def test_input_that_is_neither_committed_nor_built_fails(repository):
    run, _ = signed_off(repository, {"bench/noise.spice": digest("* noise\n")})
    with pytest.raises(RunError, match="does not hold"):
        commit_of(run)


def test_unknown_commit_fails(repository):
    run, _ = signed_off(repository)
    with pytest.raises(RunError, match="no commit"):
        commit_of(run, "0000000")


def test_missing_report_fails(repository):
    run, _ = signed_off(repository)
    (run / "report.json").unlink()
    with pytest.raises(RunError, match="report.json"):
        commit_of(run)


def test_run_outside_a_work_tree_needs_the_commit(tmp_path_factory):
    run = tmp_path_factory.mktemp("loose")
    (run / "report.json").write_text(json.dumps({"inputs": {}}))
    with pytest.raises(RunError, match="no Git work tree"):
        commit_of(run)
