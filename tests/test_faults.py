# ----------------------------------------------------------------------
# test_faults.py
# Planted fault patches against the sources they change.
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

CONFIG  = ROOT / "signoff" / "droopguard.toml"
ENTRIES = tomllib.loads(CONFIG.read_text())["fault"]
PATCHES = sorted({entry["patch"] for entry in ENTRIES if "patch" in entry})


def changed(patch):
    return re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.MULTILINE)


@pytest.mark.parametrize("name", PATCHES)
def test_patch_says_it_is_a_test_bug(name):
    opening = "\n".join((ROOT / name).read_text().splitlines()[:10])
    assert re.search(r"deliberate test bug", opening, re.IGNORECASE)


@pytest.mark.parametrize("name", PATCHES)
def test_patch_applies_to_the_sources(name, tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    patch = ROOT / name
    files = changed(patch)
    assert files, f"{name} changes no file"
    for relative in files:
        target = tmp_path / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / relative, target)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout
