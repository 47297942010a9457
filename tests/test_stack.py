# ----------------------------------------------------------------------
# test_stack.py
# Abutment of two mirrored bits and the end slice.
# ----------------------------------------------------------------------

import copy
import types

import klayout.db as db
import pytest

from droopguard import netlist, slice, table
from droopguard import stack as array_mode
from droopguard.kit import DBU, LAYERS

from conftest import ROOT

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


def built_width(name):
    return slice.width_of(ROOT / "build" / "gds" / f"{name}.gds", name)


def merged(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def uncovered(region, x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(DBU)) - region


def rail_gap(layout, top, template, y):
    half = template["rail"]["width"] / 2
    width = built_width("dg_and3_1")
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
    assert uncovered(nwell, 0, edge, built_width("dg_and3_1"), 2 * height - edge).is_empty()


def test_spine(column, template):
    x, half = template["spine"]["x"], template["spine"]["width"] / 2
    top = 2 * template.height + template.end_height
    polygons = list(merged(*column, "Metal3").each())
    assert len(polygons) == 1
    assert polygons[0].is_box()
    assert polygons[0].bbox().to_dtype(DBU) == db.DBox(x - half, 0, x + half, top)


def test_psd_at_edges(column, template):
    y = 2 * template.height
    width = built_width("dg_and3_1")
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
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4"):
        labels |= set(_texts(*stack8, layer))
    assert set(cells["dg_stack8"].ports) <= labels
    assert not {"VDD", "VSS"} & set(_texts(*stack8, "Metal1"))


def test_straps_reach_their_own_rails_alone(stack8, cells, template):
    """Two Via1 cuts per strap on each rail of its net, none on the other net's."""
    layout, top = stack8
    record = cells["dg_stack8"].stack
    cuts = db.Region(top.shapes(layout.layer(*LAYERS["Via1"])))
    left = 0.0
    for column in record.columns:
        for net, first in (("VSS", 0), ("VDD", 1)):
            width = built_width(column)
            straps = template["straps"]
            x = left + (straps["vdd_x"] if net == "VDD" else width - straps["vss_from_right"])
            for edge in range(record.bits + 1):
                y = template.end_height + edge * template.height
                window = db.DBox(x - 0.5, y - 0.2, x + 0.5, y + 0.2).to_itype(DBU)
                found = (cuts & db.Region(window)).count()
                assert found == (2 if edge % 2 == first else 0), (column, net, edge)
        left += built_width(column)
    assert cuts.count() == len(record.columns) * (record.bits + 1) * 2


# ----------------------------------------------------------------------
# Straps moved in the template
# ----------------------------------------------------------------------

def moved(template, **values):
    data = copy.deepcopy(template.data)
    data["straps"].update(values)
    return table.Template(template.path, data)


def draw(cells, template, tmp_path):
    drawn = slice.Slice(cells["dg_stack8"], template, devices=ROOT / "build" / "devices", cells=cells,
                        folder=ROOT / "build" / "gds")
    array_mode.array(drawn, cells, drawn.folder)
    return drawn.write(tmp_path / "dg_stack8.gds")


@pytest.mark.parametrize("values, text", [
    # the landing 0.21 um and 0.205 um from the OA211's D wire (Mn.b)
    ({"vss_from_right": 1.17},  None),
    ({"vss_from_right": 1.175}, "Metal2 strap or rail landing comes within 0.21 um"),
    # the Metal3 strap 0.24 um and 0.235 um from the spine (Mn.e)
    ({"vdd_x": 1.69},  None),
    ({"vdd_x": 1.685}, "Metal3 strap or rail landing comes within 0.24 um"),
    ({"metal3_width": 0.695}, "cannot hold two cuts"),
])
def test_strap_positions(built, cells, template, tmp_path, values, text):
    built("build/gds/dg_oa211_1.gds")
    if text is None:
        assert draw(cells, moved(template, **values), tmp_path).is_file()
    else:
        with pytest.raises(ValueError, match=text):
            draw(cells, moved(template, **values), tmp_path)


def rail_and_cut(spare):
    """A slice with a 0.44 um rail and a Via1 cut on top, its upper side spare um inside the rail."""
    layout = db.Layout()
    layout.dbu = DBU
    top, rail = layout.create_cell("stack"), layout.create_cell("slice")
    rail.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, -0.22, 2.0, 0.22))
    top.insert(db.DCellInstArray(rail.cell_index(), db.DTrans()))
    y = 0.22 - spare - 0.19
    top.shapes(layout.layer(*LAYERS["Via1"])).insert(db.DBox(0.9, y, 1.09, y + 0.19))
    return types.SimpleNamespace(layout=layout, top=top, cell=types.SimpleNamespace(name="stack"))


def test_strap_via_on_its_rail():
    array_mode.clear_of_slices(rail_and_cut(0.05))
    with pytest.raises(ValueError, match="has no rail under it"):
        array_mode.clear_of_slices(rail_and_cut(0.045))
