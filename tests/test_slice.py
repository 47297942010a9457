# ----------------------------------------------------------------------
# test_slice.py
# Layout sources follow the device list of their record.
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from droopguard import domino, slice, table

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


# ----------------------------------------------------------------------
# Net of each strip in a column
# ----------------------------------------------------------------------

def test_series_column_nets():
    # foot, C, B, A of the AND3, bottom to top
    terminals = [("n3", "VSS"), ("n2", "n3"), ("n1", "n2"), ("x", "n1")]
    assert slice.Column._walk(terminals) == ["VSS", "n3", "n2", "n1", "x"]


def test_folded_pair_from_the_bottom():
    # foot, C, B, A of the OA21: X is the strip that A and B share
    terminals = [("n2", "VSS"), ("n1", "n2"), ("x", "n1"), ("x", "n1")]
    assert slice.Column._walk(terminals) == ["VSS", "n2", "n1", "x", "n1"]


def test_folded_pair_from_the_top():
    # C, B, A of the OA211: only the top end is unshared
    terminals = [("n1", "n2"), ("n1", "n2"), ("x", "n1")]
    assert slice.Column._walk(terminals) == ["n1", "n2", "n1", "x"]


def test_column_that_is_no_path_fails():
    with pytest.raises(ValueError):
        slice.Column._walk([("n2", "VSS"), ("x", "n1"), ("n1", "n2")])


def test_pair_with_no_unshared_end_fails():
    with pytest.raises(ValueError):
        slice.Column._walk([("x", "n1"), ("x", "n1")])


def test_second_column_pads_on_the_right(tmp_path):
    template, cells = table.load()
    drawn = slice.Slice(cells["dg_oa211_1"], template)
    column = drawn.column(["MFOOT", "MD"], 3.0, [1.11, 1.62], pads="right")
    assert column.nets == ["VSS", "n3", "n2"]
    for placed in column.devices:
        assert placed.pads[0].box.left > placed.activ.right


def test_gate_pad_off_its_track_fails():
    template, cells = table.load()
    drawn = slice.Slice(cells["dg_and3_1"], template)
    # 0.20 um up keeps the foot's pad on its track and moves C's off
    column = drawn.column(["MFOOT", "MC", "MB", "MA"], 1.30, [gate + 0.20 for gate in (1.11, 1.62, 2.13, 2.64)])
    with pytest.raises(ValueError, match="off the C track"):
        domino.left_gates(drawn, column, 0.90)
