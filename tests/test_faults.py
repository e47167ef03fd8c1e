import os
import shutil
import subprocess
import sys
import tomllib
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


# SCOPED BUILDS

def fault(name):
    (entry,) = [entry for entry in tomllib.loads(Path("signoff/bitloom.toml").read_text())["fault"]
                if Path(entry.get("patch", "")).stem == name]
    return entry


def project_copy(folder):
    """The committed files and the extracted netlists, as signoff copies a project for a fault."""
    files = subprocess.run(["git", "ls-files", "-z"], capture_output=True, text=True, check=True).stdout
    for name in filter(None, files.split("\0")):
        if Path(name).is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(name, folder / name)
    extracted = Path("build/extracted")
    if not (extracted / "bl_inv_1.spice").is_file():
        pytest.fail("build/extracted/bl_inv_1.spice is missing: run make extract first")
    shutil.copytree(extracted, folder / "build" / "extracted")
    return folder


def test_half_load_build_with_an_empty_patch_is_not_caught(tmp_path):
    # The fault's own build with no patch: bl_inv_1 characterised afresh and spliced into the
    # copy's lib/. signoff's rebuilt check must find it equal to the committed Liberty, and every
    # other cell must still be there.
    copy = project_copy(tmp_path / "copy")
    entry = fault("half_load")
    path = f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}"
    done = subprocess.run(entry["build"], shell=True, cwd=copy, capture_output=True, text=True,
                          env=dict(os.environ, PATH=path))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert "bl_inv_1 replaced" in done.stdout
    for liberty in sorted((copy / "lib").glob("bitloom_*.lib")):
        text = liberty.read_text()
        assert all(f"cell ({cell})" in text for cell in ("bl_inv_1", "bl_ha_1", "bl_tap")), liberty

    config = tmp_path / "empty_patch.toml"
    config.write_text('kind = "models"\nkit = "ihp-sg13g2"\nname = "empty_patch"\n\n[[rebuilt]]\n'
                      f'committed = "lib/bitloom_*.lib"\nbuilt = "{copy}/lib/bitloom_*.lib"\n')
    judged = subprocess.run(["signoff", "run", str(config), "--only", "rebuilt", "--out", str(tmp_path / "signoff")],
                            capture_output=True, text=True)
    assert "PASS  rebuilt      2 of 2 items passed" in judged.stdout, judged.stdout[-3000:]
