# ==============================================================================
# conftest.py    Shared fixtures of the tests
# ==============================================================================

import subprocess

import pytest


class Repository:
    def __init__(self, folder):
        self.folder = folder
        self.git("init", "-q")
        (folder / ".gitignore").write_text("build/\n")

    def git(self, *words):
        # A CI clone runs with an empty HOME, so the identity is given here.
        done = subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost",
                               "-C", str(self.folder), *words], capture_output=True, text=True, check=True)
        return done.stdout.strip()

    def commit(self, message="files"):
        self.git("add", "-A")
        self.git("commit", "-q", "-m", message)
        return self.git("rev-parse", "HEAD")


@pytest.fixture
def repository(tmp_path):
    return Repository(tmp_path)
