#!/usr/bin/env python3
# ==============================================================================
# run_commit.py    Commit and name of a sign-off run
# ==============================================================================
"""Print how the datasheet and plots name a sign-off run: by its commit.

Without --commit the commit is the one checked out in the work tree that
holds the run's folder. Either way, every input of the run's report that
the commit tracks must be the same there, and every other input must be
ignored by Git (a build product).
"""

import argparse
import hashlib
import json
import re
import subprocess
import sys
from pathlib import Path


class RunError(ValueError):
    pass


def git(folder, *words):
    try:
        done = subprocess.run(["git", "-C", str(folder), *words], capture_output=True)
    except OSError as error:
        raise RunError("git did not start: %s" % error.strerror) from None
    if done.returncode:
        raise RunError("git %s: %s" % (" ".join(words[:2]), done.stderr.decode(errors="replace").strip()))
    return done.stdout


def report_inputs(run):
    path = Path(run) / "report.json"
    try:
        return json.loads(path.read_text())["inputs"]
    except OSError as error:
        raise RunError("%s: %s" % (path, error.strerror)) from None
    except (ValueError, KeyError, TypeError):
        raise RunError("%s: no inputs list" % path) from None


# ------------------------------------------------------------------------------
# Commit
# ------------------------------------------------------------------------------

def commit_of(run, commit=None):
    """The full commit that the run's tracked inputs match."""
    inputs = report_inputs(run)
    try:
        root = Path(git(run, "rev-parse", "--show-toplevel").decode().strip())
    except RunError:
        if commit is None:
            raise RunError("%s is in no Git work tree: give the commit" % run) from None
        root = Path(git(".", "rev-parse", "--show-toplevel").decode().strip())
    try:
        full = git(root, "rev-parse", "--verify", "--quiet", "%s^{commit}" % (commit or "HEAD")).decode().strip()
    except RunError:
        raise RunError("%s holds no commit %s" % (root, commit or "HEAD")) from None
    tracked = set(git(root, "ls-tree", "-r", "-z", "--name-only", full).decode().split("\0")) - {""}

    # A run started before a later commit or on edited files is not that
    # commit's run, so each tracked input is compared with its blob.
    changed = []
    for name, digest in sorted(inputs.items()):
        if name in tracked and hashlib.sha256(git(root, "show", "%s:%s" % (full, name))).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise RunError("the run's %s differ from commit %s: give the commit it was made on"
                       % (", ".join(changed[:4]) + (" and more" if len(changed) > 4 else ""), full[:12]))

    untracked = sorted(set(inputs) - tracked)
    if untracked:
        ignored = set(ignored_of(root, untracked))
        loose = [name for name in untracked if name not in ignored]
        if loose:
            raise RunError("the run read %s, which commit %s does not hold" % (", ".join(loose[:4]), full[:12]))
    return full


def ignored_of(root, names):
    done = subprocess.run(["git", "-C", str(root), "check-ignore", "--no-index", "--stdin", "-z"],
                          input="\0".join(names).encode(), capture_output=True)
    if done.returncode not in (0, 1):
        raise RunError("git check-ignore: %s" % done.stderr.decode(errors="replace").strip())
    return [name for name in done.stdout.decode().split("\0") if name]


# ------------------------------------------------------------------------------
# Name
# ------------------------------------------------------------------------------

def plain_name(full):
    return "the sign-off run of commit %s" % full[:7]


def given_name(full, name):
    """A name of the run's own choosing, which must give the commit and no folder."""
    if "/" in name:
        raise RunError("a run is named by its commit, not by a folder: %r" % name)
    if not any(full.startswith(word) for word in re.findall(r"\b[0-9a-f]{7,40}\b", name)):
        raise RunError("the name %r does not give the run's commit %s" % (name, full[:7]))
    return name


def run_name(run, commit=None, name=None):
    full = commit_of(run, commit)
    return given_name(full, name) if name else plain_name(full)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="a sign-off run's folder, build/signoff/hebvco")
    parser.add_argument("--commit", help="the commit that the run was made on")
    parser.add_argument("--name", help="how the text names the run; it must give the commit")
    args = parser.parse_args(argv)
    print(run_name(args.run, args.commit, args.name))


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.exit("run_commit: %s" % error)
