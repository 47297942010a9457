# ----------------------------------------------------------------------
# conftest.py
# Shared paths and fixtures of the test suite.
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from droopguard import characterise, cycle_bench, liberty, table, waveform

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases"
CELLS    = ROOT / "cells" / "cells.toml"
TEMPLATE = ROOT / "cells" / "template.toml"
LIBERTY  = ROOT / "lib" / "droopguard_tt_1p20V_25C.lib"


def run_sta(script, settings):
    """Output of OpenSTA on a script, its settings in the environment; a warning or an error fails."""
    program = shutil.which("sta")
    if program is None:
        pytest.fail("OpenSTA (sta) is not installed")
    result = subprocess.run([program, "-no_init", "-exit", str(script)], cwd=ROOT, env={**os.environ, **settings},
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"^(Warning|Error)", output, re.M), output
    return output


@pytest.fixture(scope="session")
def loaded():
    return table.load(CELLS, TEMPLATE)


@pytest.fixture(scope="session")
def template(loaded):
    return loaded[0]


@pytest.fixture(scope="session")
def cells(loaded):
    return loaded[1]


@pytest.fixture(scope="session")
def built():
    """Path of a build product, failing when make has not made it."""

    def find(relative):
        path = ROOT / relative
        if not path.is_file():
            pytest.fail(f"{relative} is missing; run make first")
        return path

    return find


@pytest.fixture(scope="session")
def edges():
    """Input edges of the tt corner."""
    return characterise.Edges(waveform.load(ROOT / "signoff" / "waveform.toml"), characterise.thresholds(LIBERTY))


@pytest.fixture(scope="session")
def groups():
    """CLK slews and least widths of dg_and3_1 at tt."""
    return cycle_bench.pulse_widths(liberty.parse(LIBERTY), "dg_and3_1", LIBERTY)
