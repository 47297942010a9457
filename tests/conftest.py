# ----------------------------------------------------------------------
# conftest.py
# Shared paths and fixtures of the test suite.
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from droopguard import table

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases"
CELLS    = ROOT / "cells" / "cells.toml"
TEMPLATE = ROOT / "cells" / "template.toml"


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
