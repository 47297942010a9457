# ----------------------------------------------------------------------
# test_stack.py
# Abutment of two mirrored bits and the end slice.
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from droopguard import netlist
from droopguard.kit import DBU, LAYERS

ACTIV_SPACE = 0.21   # Act.b
GRID        = 0.005


def stack(built, template, bit_shift=0.0, end_shift=0.0):
    """Bit 0 at y=0, bit 1 mirrored above it, the end slice at 2H."""
    height = template.height
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("stack")
    placements = [
        ("dg_and3_1", db.DTrans(0.0, 0.0)),
        ("dg_and3_1", db.DTrans(db.DTrans.M0, 0.0, 2 * height + bit_shift)),
        ("dg_end",    db.DTrans(0.0, 2 * height + end_shift)),
    ]
    for name, trans in placements:
        if layout.cell(name) is None:
            source = db.Layout()
            source.read(str(built(f"build/gds/{name}.gds")))
            layout.create_cell(name).copy_tree(source.cell(name))
        top.insert(db.DCellInstArray(layout.cell(name).cell_index(), trans))
    return layout, top


def merged(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def uncovered(region, x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(DBU)) - region


def rail_gap(layout, top, template, y):
    half = template["rail"]["width"] / 2
    width = template.width("dg_and3_1")
    return uncovered(merged(layout, top, "Metal1"), 0, y - half, width, y + half)


def activ_gaps(layout, top, y, reach=1.0):
    """Activ spaces under Act.b that straddle the line y."""
    extent = top.dbbox()
    window = db.DBox(extent.left, y - reach, extent.right, y + reach)
    band = merged(layout, top, "Activ") & db.Region(window.to_itype(DBU))
    line = round(y / DBU)
    pairs = band.space_check(round(ACTIV_SPACE / DBU))
    return [pair for pair in pairs.each() if pair.bbox().bottom < line < pair.bbox().top]


@pytest.fixture(scope="module")
def column(built, template):
    return stack(built, template)


# ----------------------------------------------------------------------
# Abutment checks
# ----------------------------------------------------------------------

def test_vdd_rail(column, template):
    assert rail_gap(*column, template, template.height).is_empty()


def test_vss_rail(column, template):
    assert rail_gap(*column, template, 2 * template.height).is_empty()


def test_nwell_band(column, template):
    edge, height = template["nwell"]["edge"], template.height
    nwell = merged(*column, "NWell")
    assert uncovered(nwell, 0, edge, template.width("dg_and3_1"), 2 * height - edge).is_empty()


def test_spine(column, template):
    x, half = template["spine"]["x"], template["spine"]["width"] / 2
    top = 2 * template.height + template.end_height
    polygons = list(merged(*column, "Metal3").each())
    assert len(polygons) == 1
    assert polygons[0].is_box()
    assert polygons[0].bbox().to_dtype(DBU) == db.DBox(x - half, 0, x + half, top)


def test_psd_at_edges(column, template):
    y = 2 * template.height
    width = template.width("dg_and3_1")
    reach = template["ptap_ring"]["inset"] + template["ptap_ring"]["width"]
    psd = merged(*column, "pSD")
    assert uncovered(psd, 0, y - reach, reach, y + reach).is_empty()
    assert uncovered(psd, width - reach, y - reach, width, y + reach).is_empty()


def test_ptap_rings_spaced(column, template):
    assert activ_gaps(*column, 2 * template.height) == []


# ----------------------------------------------------------------------
# The checks catch a one-grid offset
# ----------------------------------------------------------------------

def test_rail_gap_found(built, template):
    layout, top = stack(built, template, bit_shift=GRID)
    gap = rail_gap(layout, top, template, template.height)
    assert not gap.is_empty()
    assert gap.bbox().to_dtype(DBU).height() == pytest.approx(GRID)


def test_activ_gap_found(built, template):
    layout, top = stack(built, template, end_shift=-GRID)
    assert activ_gaps(layout, top, 2 * template.height)


# ----------------------------------------------------------------------
# The built 8-bit stack
# ----------------------------------------------------------------------

def _texts(layout, top, layer):
    shapes = top.shapes(layout.layer(*LAYERS[f"{layer}.text"]))
    return {shape.text_string: shape.text.to_dtype(DBU) for shape in shapes.each()}


@pytest.fixture(scope="module")
def stack8(built):
    layout = db.Layout()
    layout.read(str(built("build/gds/dg_stack8.gds")))
    return layout, layout.cell("dg_stack8")


def test_stack_labels_every_port(stack8, cells):
    labels = set()
    for layer in ("Metal1", "Metal2", "Metal3"):
        labels |= set(_texts(*stack8, layer))
    assert set(cells["dg_stack8"].ports) <= labels


def test_output_abuts_next_input(stack8, template):
    """Each inner net is one Metal2 shape across the column edge."""
    layout, top = stack8
    metal2 = merged(layout, top, "Metal2")
    edge = template.width("dg_and3_1")
    inner = {name: text for name, text in _texts(layout, top, "Metal2").items() if name.islower()}
    assert len(inner) == 16
    for name, text in inner.items():
        column = int(name[1])
        x = (column + 1) * edge
        probe = db.DBox(x - 0.05, text.y - 0.01, x + 0.05, text.y + 0.01)
        assert uncovered(metal2, probe.left, probe.bottom, probe.right, probe.top).is_empty(), name


def test_stack_cdl_instances(cells):
    cell = cells["dg_stack8"]
    text = netlist.stack_cdl(cell, cells, "cdl")
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(instances) == 24
    assert f".SUBCKT dg_stack8 {' '.join(cell.ports)}" in text
    assert ["X1_3", "y0_3", "B1_3", "C1_3", "CLK1", "y1_3", "VDD", "VSS", "dg_oa21_1"] in instances


def test_stack_cdl_needs_slice_cdl(cells, tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist.stack_cdl(cells["dg_stack8"], cells, tmp_path)
