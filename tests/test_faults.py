import shutil
import subprocess

import pytest

from tests.test_size import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_planted_faults_exist():
    assert PATCHES, "no patch in tests/faults"


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.name)
def test_patch_says_it_is_a_test_bug(path):
    first = path.read_text().splitlines()[0]
    assert "deliberate test bug" in first.lower(), f"{path.name} begins {first!r}"


# No fuzz, so an edit beside a patched line shows here rather than in the faults run
@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.name)
def test_patch_applies_to_the_tree(path):
    assert shutil.which("patch"), "patch is not installed"
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--fuzz=0", "-d", str(ROOT), "-i", str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
