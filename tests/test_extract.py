# ----------------------------------------------------------------------
# test_extract.py
# Extracted netlists keep the port order and labelled nets.
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

CONFIG = "signoff/droopguard.toml"


def _extract(name):
    assert shutil.which("signoff"), "signoff is not on PATH"
    result = subprocess.run(["signoff", "extract", CONFIG, name], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    text = Path(f"build/extracted/{name}.spice").read_text()
    header = re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert header, f"no .subckt {name} line"
    return header.group(1).split(), set(re.findall(r"[\s(](\w+)", text))


@pytest.mark.parametrize("name", ["dg_and3_1", "dg_oa21_1", "dg_oa211_1"])
def test_extracted_slice_keeps_inner_nets(name, cells):
    ports, nets = _extract(name)
    assert ports == cells[name].ports
    assert {"x", *cells[name].nodes} <= nets


def test_extracted_stack_keeps_column_joins(cells):
    ports, nets = _extract("dg_stack8")
    assert ports == cells["dg_stack8"].ports
    assert {f"y{column}_{bit}" for column in (0, 1) for bit in range(8)} <= nets
