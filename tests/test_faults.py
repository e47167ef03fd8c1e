import subprocess
from pathlib import Path

import pytest

FAULTS = sorted(Path("tests/faults").glob("*.patch"))


@pytest.mark.parametrize("patch", FAULTS, ids=[patch.stem for patch in FAULTS])
def test_fault_patch_still_applies(patch):
    # signoff plants each fault in a copy; a patch that no longer applies is an error there
    lines = patch.read_text().splitlines()
    assert lines[0].startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
