# ----------------------------------------------------------------------
# test_stack.py
# Abutment of two mirrored bits and the end slice.
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from droopguard.slice import DBU, LAYERS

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
