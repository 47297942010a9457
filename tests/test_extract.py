# ----------------------------------------------------------------------
# test_extract.py
# Extracted netlists keep the port order and labelled nets.
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

CONFIG = "signoff/droopguard.toml"


def test_extracted_and3_keeps_x_and_n1():
    assert shutil.which("signoff"), "signoff is not on PATH"
    result = subprocess.run(["signoff", "extract", CONFIG, "dg_and3_1"], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    text = Path("build/extracted/dg_and3_1.spice").read_text()
    header = re.search(r"^\.subckt dg_and3_1 (.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert header and header.group(1).split() == ["A", "B", "C", "CLK", "Y", "VDD", "VSS"]
    nets = set(re.findall(r"[\s(](\w+)", text))
    assert {"x", "n1"} <= nets
