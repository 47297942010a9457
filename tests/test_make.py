# ----------------------------------------------------------------------
# test_make.py
# Editing one cell record remakes that cell alone.
# ----------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

SOURCES = ("Makefile", "pyproject.toml", "cells", "layout", "droopguard")


def _copy(target):
    for name in SOURCES:
        source = Path(name)
        if source.is_dir():
            shutil.copytree(source, target / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, target / name)
    # the package is installed already, so skip make's pip step
    (target / "build").mkdir()
    (target / "build/setup.done").touch()


def _make(folder, *arguments):
    result = subprocess.run(["make", f"PYTHON={sys.executable}", *arguments], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_one_record_remakes_one_cell(tmp_path):
    _copy(tmp_path)
    _make(tmp_path, "layout")
    assert "Nothing to be done" in _make(tmp_path, "-n", "layout")

    table = tmp_path / "cells/cells.toml"
    text = table.read_text()
    edited = text.replace('inverter_n   = { model = "sg13_lv_nmos", w = 0.40', 'inverter_n   = { model = "sg13_lv_nmos", w = 0.45', 1)
    assert edited != text
    table.write_text(edited)

    plan = _make(tmp_path, "-n", "layout")
    assert "droopguard.slice dg_and3_1" in plan
    for other in ("dg_oa21_1", "dg_oa211_1"):
        assert other not in plan

    # the end slice takes its columns' width and the stack is assembled
    # from the edited slice, so both follow
    assert "droopguard.slice dg_end" in plan
    assert "droopguard.slice dg_stack8" in plan
    assert "droopguard.netlist dg_stack8" in plan
