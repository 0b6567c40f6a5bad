import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
FAULTS = tomllib.loads((ROOT / "signoff" / "sample.toml").read_text())["fault"]


def test_every_patch_of_the_sample_is_listed():
    listed = {Path(fault["patch"]).name for fault in FAULTS}
    assert listed == {path.name for path in (ROOT / "tests" / "faults").glob("*.patch")}


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_planted_fault_applies_exactly(fault, tmp_path):
    # a patch that lands by offset or fuzz may plant its bug somewhere else, and one that fails
    # leaves signoff's fault run in error
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    shutil.copytree(ROOT / "rejoule", tmp_path / "rejoule")
    patch = ROOT / fault["patch"]
    result = subprocess.run(["patch", "-p1", "--dry-run", "-F", "0", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
    assert patch.read_text().startswith("Deliberate test bug:")
