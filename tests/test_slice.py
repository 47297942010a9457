# ----------------------------------------------------------------------
# test_slice.py
# Layout sources follow the device list of their record.
# ----------------------------------------------------------------------

import math
import re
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
# Chains of the pull-down network
# ----------------------------------------------------------------------

def _devices(*terminals):
    return [table.Device(f"M{index}", "pulldown", "sg13_lv_nmos", drain, "A", source, "VSS", 1.0, 0.13)
            for index, (drain, source) in enumerate(terminals)]


def test_series_chain_nets():
    # A, B, C and the foot of the AND3, top to bottom
    devices = _devices(("x", "n1"), ("n1", "n2"), ("n2", "n3"), ("n3", "VSS"))
    assert domino.chain_nets(devices, ["M0", "M1", "M2", "M3"]) == ["x", "n1", "n2", "n3", "VSS"]


def test_parallel_pair_shares_x():
    # A and B of the OA21 on top of C: X is the strip that A and B share
    devices = _devices(("x", "n1"), ("x", "n1"), ("n1", "n2"))
    assert domino.chain_nets(devices, ["M0", "M1", "M2"]) == ["n1", "x", "n1", "n2"]


def test_fewest_x_strips_of_two_paths():
    # A and B alone: n1 x n1 and x n1 x are both paths, and the first is kept
    devices = _devices(("x", "n1"), ("x", "n1"))
    assert domino.chain_nets(devices, ["M0", "M1"]) == ["n1", "x", "n1"]
    assert domino.chain_nets(devices, ["M1", "M0"]) == ["n1", "x", "n1"]


def test_order_that_is_no_path_fails():
    devices = _devices(("n3", "VSS"), ("x", "n1"), ("n1", "n2"))
    with pytest.raises(ValueError):
        domino.chain_nets(devices, ["M0", "M1", "M2"])


@pytest.mark.parametrize("cell, foot, chains", [
    ("dg_and3_1",  1.00, [(["MA", "MB", "MC", "MFOOT"], "left")]),
    ("dg_and3_1",  1.50, [(["MA", "MB", "MC"], "left"), (["MFOOT"], "right")]),
    ("dg_oa21_1",  1.00, [(["MA", "MB", "MC", "MFOOT"], "left")]),
    ("dg_oa211_1", 1.00, [(["MA", "MB", "MC"], "left"), (["MD", "MFOOT"], "right")]),
    ("dg_oa211_1", 1.50, [(["MA", "MB", "MC"], "left"), (["MFOOT"], "left"), (["MD"], "right")]),
])
def test_chains_of_each_network(tmp_path, cell, foot, chains):
    text = Path("cells/cells.toml").read_text()
    start = re.search(rf'name\s*= "{cell}"', text).start()
    record = text[start:text.index("[[cell]]", start)] if "[[cell]]" in text[start:] else text[start:]
    record = record.replace('foot         = { model = "sg13_lv_nmos", w = 1.00',
                            f'foot         = {{ model = "sg13_lv_nmos", w = {foot:.2f}')
    path = tmp_path / "cells.toml"
    path.write_text('kit = "ihp-sg13g2"\n\n[[cell]]\n' + record)
    template, cells = table.load(path, "cells/template.toml")
    planned = domino.plan(cells[cell], template, 0.51)
    assert [(chain.names, chain.pads) for chain in planned] == chains


def test_later_chain_hangs_from_its_net(tmp_path):
    template, cells = table.load()
    first, second = domino.plan(cells["dg_oa211_1"], template, 0.51)
    # D's top strip is n2, which the first chain carries between C and B
    assert second.nets == ["n2", "n3", "VSS"]
    assert second.strip_y(0, 0.51) == first.strip_y(first.nets.index("n2"), 0.51)


def test_gate_pad_off_its_track_fails():
    template, cells = table.load()
    drawn = slice.Slice(cells["dg_and3_1"], template)
    (chain,) = domino.plan(cells["dg_and3_1"], template, 0.51)
    # 0.20 um down moves every input pad off its track
    chain.top_gate -= 0.20
    domino.place_chain(drawn, chain, 1.30, 0.51)
    with pytest.raises(ValueError, match="off the A track"):
        domino.left_gates(drawn, chain, 0.90, 0.73)


def test_slice_width_is_whole_tracks(tmp_path):
    template, cells = table.load()
    path = slice.build(cells["dg_oa211_1"], template, folder=tmp_path)
    width = slice.width_of(path, "dg_oa211_1")
    assert width == pytest.approx(round(width / template.track) * template.track)


def test_end_slice_of_unequal_columns_fails(tmp_path):
    template, cells = table.load()
    for name, width in (("dg_and3_1", 6.24), ("dg_oa21_1", 6.72), ("dg_oa211_1", 6.24)):
        drawn = slice.Slice(cells[name], template)
        drawn.close(width)
        drawn.write(tmp_path / f"{name}.gds")
    with pytest.raises(ValueError, match="differ in width"):
        slice.closed_width(cells["dg_end"], tmp_path)


# ----------------------------------------------------------------------
# Least width
# ----------------------------------------------------------------------

# Right edge of a lone shape that needs exactly 13 tracks (6.24 um): NMOS
# Activ keeps its gate 0.30 um from the ring's pSD, 0.03 um beyond the
# ptap ring at 0.405 um from the edge (pSD.j); PMOS Activ keeps 0.21 um
# from the ntap ring at 0.54 um (Act.b); Metal2 keeps 0.21 um from the
# next column's input pins (Mn.b).
@pytest.mark.parametrize("layer, y, right", [
    ("Activ",  1.0, 6.24 - 0.405 - 0.33),
    ("Activ",  5.0, 6.24 - 0.54 - 0.21),
    ("Metal1", 1.0, 6.24 - 0.405 - 0.18),
    ("Metal2", 3.0, 6.24 - 0.21),
])
def test_least_width_at_a_track_edge(layer, y, right):
    template, cells = table.load()
    tracks = []
    for edge in (right, right + 0.005):
        drawn = slice.Slice(cells["dg_and3_1"], template)
        drawn.box(layer, edge - 0.5, y - 0.1, edge, y + 0.1)
        tracks.append(round(domino.least_width(drawn, template["nwell"]["edge"]) / template.track, 6))
    assert math.ceil(tracks[0]) == 13
    assert math.ceil(tracks[1]) == 14


def test_slice_with_nothing_drawn_fails():
    template, cells = table.load()
    drawn = slice.Slice(cells["dg_and3_1"], template)
    assert domino.least_width(drawn, template["nwell"]["edge"]) == 0.0
    with pytest.raises(ValueError, match="empty prBoundary"):
        domino.close(drawn, template["nwell"]["edge"])
