import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_are_listed():
    assert [path.stem for path in PATCHES] == ["missing_guard_ring", "narrowed_pulldown", "opened_ladder_tap",
                                                "widened_pullup"]


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_fault_applies_without_fuzz(patch):
    assert patch.read_text().startswith("deliberate test bug")
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
