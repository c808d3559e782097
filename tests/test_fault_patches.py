"""Planted fault patches"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_each_planted_fault_applies_without_fuzz_and_says_what_it_is(patch, tmp_path):
    # signoff applies them with patch, which would take a drifted hunk with fuzz and plant it elsewhere
    assert shutil.which("patch"), "patch is not on PATH"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    target = tmp_path / "tree"
    shutil.copytree(ROOT / "ocf", target / "ocf")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(patch)], cwd=target,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
