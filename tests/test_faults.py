# ----------------------------------------------------------------------------
# test_faults.py  Planted faults apply to the tree and say what they are
# ----------------------------------------------------------------------------
import pathlib
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULTS = tomllib.loads((ROOT / "signoff" / "pll.toml").read_text())["fault"]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["patch"] for fault in FAULTS])
def test_fault_patch_opens_with_its_purpose_and_applies(fault):
    path = ROOT / fault["patch"]
    assert path.read_text().startswith("Deliberate test bug: ")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
