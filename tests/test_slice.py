# ----------------------------------------------------------------------
# test_slice.py
# Layout sources follow the device list of their record.
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from droopguard import slice, table

CASES = Path("tests/cases/table")


def _instances(path, name):
    layout = db.Layout()
    layout.read(str(path))
    return sorted(layout.cell(instance.cell_index).name for instance in layout.cell(name).each_inst())


def test_full_record_places_every_device(tmp_path):
    template, cells = table.load()
    cell = cells["dg_and3_1"]
    path = slice.build(cell, template, folder=tmp_path)
    assert len(_instances(path, cell.name)) == len(cell.devices) == 9


def test_record_without_keeper_or_precharge_builds(tmp_path):
    template = table.load_template("cells/template.toml")
    cell = {c.name: c for c in table.load_cells(CASES / "and3_bare.toml", template)}["dg_and3_1"]
    path = slice.build(cell, template, folder=tmp_path)
    placed = _instances(path, cell.name)
    assert len(placed) == len(cell.devices) == 7
    assert not any("l0p180" in name for name in placed)


def test_missing_device_gds_fails(tmp_path):
    template, cells = table.load()
    with pytest.raises(FileNotFoundError):
        slice.build(cells["dg_and3_1"], template, devices=tmp_path, folder=tmp_path)
