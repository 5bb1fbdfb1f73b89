import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_entry_has_its_patch():
    config = (ROOT / "signoff" / "tobpix_sky130.toml").read_text()
    for patch in PATCHES:
        assert f'patch = "tests/faults/{patch.name}"' in config


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_patch_says_what_it_is_and_applies(patch):
    assert patch.read_text().startswith("Deliberate test bug:")
    assert shutil.which("patch"), "patch is not installed"
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "fuzz" not in run.stdout and "offset" not in run.stdout
