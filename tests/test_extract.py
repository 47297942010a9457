# ----------------------------------------------------------------------
# test_extract.py
# Extracted netlists keep the port order and labelled nets.
# ----------------------------------------------------------------------

import re

import pytest


# The netlists are written by make with signoff extract.
def _extract(name, built):
    text = built(f"build/extracted/{name}.spice").read_text()
    header = re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert header, f"no .subckt {name} line"
    return header.group(1).split(), set(re.findall(r"[\s(](\w+)", text))


@pytest.mark.parametrize("name", ["dg_and3_1", "dg_oa21_1", "dg_oa211_1"])
def test_extracted_slice_keeps_inner_nets(name, cells, built):
    ports, nets = _extract(name, built)
    assert ports == cells[name].ports
    assert {"x", *cells[name].nodes} <= nets


def test_extracted_stack_keeps_column_joins(cells, built):
    ports, nets = _extract("dg_stack8", built)
    assert ports == cells["dg_stack8"].ports
    assert {f"y{column}_{bit}" for column in (0, 1) for bit in range(8)} <= nets
