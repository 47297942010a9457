# ----------------------------------------------------------------------
# test_table.py
# Checks of the cell table and template reader.
# ----------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from droopguard import table

from conftest import CASES, CELLS, ROOT, TEMPLATE

TABLE = CASES / "table"

# ----------------------------------------------------------------------
# Real table
# ----------------------------------------------------------------------

def test_real_table_loads(cells):
    and3 = cells["dg_and3_1"]
    assert len(and3.devices) == 9
    assert and3.ports == ["A", "B", "C", "CLK", "Y", "VDD", "VSS"]
    assert cells["dg_end"].ports == ["CLK", "VSS"]


def test_stack_joins_columns(template):
    cells = {cell.name: cell for cell in table.load_cells(TABLE / "stack_two.toml", template)}
    stack = cells["dg_stack2"].stack
    assert stack.joins == {0: "A"}
    assert stack.net(1, "A", 1) == "y0_1"
    assert cells["dg_stack2"].ports == ["A0_0", "B0_0", "C0_0", "B1_0", "C1_0", "Y1_0",
                                        "A0_1", "B0_1", "C0_1", "B1_1", "C1_1", "Y1_1",
                                        "CLK0", "CLK1", "VDD", "VSS"]
    assert stack.outputs == ["Y1_0", "Y1_1"]
    assert cells["dg_stack2"].height == 2 * template.height + 2 * template.end_height


def test_end_slice_closes_the_stack_columns(template):
    cells = {cell.name: cell for cell in table.load_cells(TABLE / "stack_two.toml", template)}
    assert cells["dg_end"].closes == ["dg_and3_1", "dg_and3_1"]
    assert cells["dg_and3_1"].width is None


def test_limits_pass(template):
    (cell,) = table.load_cells(TABLE / "limits.toml", template)
    assert cell.device("MA").w == 0.50
    assert cell.device("MKEEP").l == 0.13
    assert cell.device("MINVP").nf == 1


def test_greatest_sizes_pass_and_fold(template):
    (cell,) = table.load_cells(TABLE / "limits_high.toml", template)
    assert cell.device("MFOOT").w == 3.00
    assert cell.device("MKEEP").l == 0.30
    assert cell.device("MINVP").nf == 4


@pytest.mark.parametrize("w, fingers", [(1.00, 1), (1.005, 2), (2.00, 2), (2.005, 3)])
def test_finger_count_at_the_limit(template, w, fingers):
    assert template.fingers("sg13_lv_pmos", w) == fingers


def test_ranges_hold_the_table_sizes(cells):
    for cell in cells.values():
        for device in cell.devices:
            key = "precharge_n" if device.role.startswith("precharge_") else device.role
            low, high = table.RANGES[key]["w"]
            assert low <= device.w <= high


# ----------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------

def assert_names(error, path, cell, item):
    assert (error.path, error.cell, error.item) == (str(path), cell, item)
    assert str(error).startswith(f"{path}: {cell}: {item}: ")


@pytest.mark.parametrize("case, cell, item", [
    ("network_garbled",    "dg_and3_1", "network"),
    ("network_not_port",   "dg_and3_1", "network"),
    ("width_under",        "dg_and3_1", "devices.pulldown.w"),
    ("finger_under",       "dg_and3_1", "devices.inverter_p.w"),
    ("length_under",       "dg_and3_1", "devices.keeper.l"),
    ("role_unknown",       "dg_and3_1", "devices.clamp"),
    ("model_unknown",      "dg_and3_1", "devices.pulldown.model"),
    ("model_polarity",     "dg_and3_1", "devices.foot.model"),
    ("precharged_unknown", "dg_and3_1", "precharged"),
    ("stack_odd_bits",     "dg_stack2", "bits"),
    ("stack_column_unknown", "dg_stack2", "columns"),
    ("stack_end_not_end",  "dg_stack2", "end"),
    ("stack_key_unknown",  "dg_stack2", "rows"),
    ("stack_end_twice",    "dg_stack2b", "end"),
    ("range_under",        "dg_and3_1", "devices.pulldown.w"),
    ("range_over",         "dg_and3_1", "devices.foot.w"),
    ("range_keeper_long",  "dg_and3_1", "devices.keeper.l"),
    ("fingers_few",        "dg_and3_1", "devices.inverter_p.nf"),
    ("kept_unknown",       "dg_and3_1", "kept_precharge"),
    ("kit",                "table",     "kit"),
    ("syntax",             "table",     "syntax"),
    ("absent",             "table",     "file"),
])
def test_bad_table(case, cell, item):
    path = TABLE / f"{case}.toml"
    with pytest.raises(table.TableError) as caught:
        table.load(path, TEMPLATE)
    assert_names(caught.value, path, cell, item)


@pytest.mark.parametrize("case, item", [
    ("template_no_spine_x",     "spine.x"),
    ("template_no_straps",      "straps"),
    ("template_strap_off_grid", "straps.vss_from_right"),
    ("template_no_fingers",     "fingers"),
    ("template_finger_narrow",  "fingers.pmos"),
    ("template_kit",            "kit"),
    ("template_syntax",         "syntax"),
    ("template_absent",         "file"),
])
def test_bad_template(case, item):
    path = TABLE / f"{case}.toml"
    with pytest.raises(table.TableError) as caught:
        table.load(CELLS, path)
    assert_names(caught.value, path, "template", item)


def test_command_line_rejects_bad_table(tmp_path):
    records = tmp_path / "records"
    bad = TABLE / "network_garbled.toml"
    result = subprocess.run(
        [sys.executable, "-m", "droopguard.table", "--records", str(records), str(bad), str(TEMPLATE)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"error: {bad}: dg_and3_1: network: ")
    assert not list(records.glob("*.json"))


# ----------------------------------------------------------------------
# Cell records
# ----------------------------------------------------------------------

def test_records_rewrite_only_changed_cell(tmp_path):
    cells = tmp_path / "cells.toml"
    records = tmp_path / "records"
    cells.write_text(CELLS.read_text())
    _, loaded = table.load(cells, TEMPLATE)
    names = table.write_records(records, loaded, cells)
    assert names[0] == "dg_and3_1" and "dg_end" in names

    # age both records so that a rewrite shows in the mtime
    for record in records.glob("*.json"):
        os.utime(record, (1_000_000_000, 1_000_000_000))

    table.write_records(records, loaded, cells)
    assert all(record.stat().st_mtime == 1_000_000_000 for record in records.glob("*.json"))

    text = cells.read_text()
    assert "w = 0.20, l = 0.18" in text
    cells.write_text(text.replace("w = 0.20, l = 0.18", "w = 0.25, l = 0.18", 1))
    table.write_records(records, loaded, cells)
    assert (records / "dg_end.json").stat().st_mtime == 1_000_000_000
    assert (records / "dg_oa21_1.json").stat().st_mtime == 1_000_000_000
    assert (records / "dg_and3_1.json").stat().st_mtime != 1_000_000_000
    assert '"w": 0.25' in (records / "dg_and3_1.json").read_text()


def test_raw_records_keep_the_table_order():
    kit, entries = table.raw_records(CELLS)
    assert kit == "ihp-sg13g2"
    assert list(entries) == ["dg_and3_1", "dg_oa21_1", "dg_oa211_1", "dg_end", "dg_stack8"]


def test_raw_records_of_a_missing_table_fail(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(table.TableError) as caught:
        table.raw_records(path)
    assert_names(caught.value, path, "table", "file")
