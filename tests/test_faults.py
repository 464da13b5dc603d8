import subprocess

import pytest

from conftest import ROOT
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_says_it_is_a_test_bug_and_applies(patch):
    head = patch.read_text().splitlines()[0]
    assert "deliberate test bug" in head.lower()
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
