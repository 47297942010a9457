# ----------------------------------------------------------------------
# test_lef.py
# Checks of the LEF abstract of the built slice.
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from droopguard import lef, slice
from droopguard.kit import LAYERS

PIN_LAYERS = {
    "A":   "Metal2",
    "B":   "Metal2",
    "C":   "Metal2",
    "Y":   "Metal2",
    "CLK": "Metal3",
    "VDD": "Metal1",
    "VSS": "Metal1",
}


@pytest.fixture
def gds(built):
    return built("build/gds/dg_and3_1.gds")


def edited(source, target, change):
    """Copy of the built slice after change(layout, top)."""
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.cell("dg_and3_1"))
    layout.write(str(target))
    return target


def relabel(name, point):
    def change(layout, top):
        shapes = top.shapes(layout.layer(*LAYERS["Metal2.text"]))
        labels = [shape for shape in shapes.each() if shape.text.string == name]
        assert labels
        for shape in labels:
            shapes.erase(shape)
        if point is not None:
            shapes.insert(db.DText(name, *point))
    return change


# ----------------------------------------------------------------------
# Built slice
# ----------------------------------------------------------------------

def test_pin_layers(gds, cells):
    _, pins, _ = lef.abstract(gds, cells["dg_and3_1"])
    assert set(pins) == set(PIN_LAYERS)
    for port, metal in PIN_LAYERS.items():
        assert pins[port], port
        assert all(layer == metal and boxes for layer, boxes in pins[port]), port


def test_macro(gds, cells, template):
    width, height = slice.width_of(gds, "dg_and3_1"), template.height
    boundary, _, _ = lef.abstract(gds, cells["dg_and3_1"])
    assert boundary == db.DBox(0, 0, width, height)
    lines = [line.strip() for line in lef.text(gds, cells["dg_and3_1"]).splitlines()]
    assert "CLASS BLOCK ;" in lines
    assert f"SIZE {width:.3f} BY {height:.3f} ;" in lines


def test_slice_obstructs_its_cuts(gds, cells):
    _, _, obstructions = lef.abstract(gds, cells["dg_and3_1"])
    assert {"Via1", "Via2"} <= set(obstructions)
    lines = [line.strip() for line in lef.text(gds, cells["dg_and3_1"]).splitlines()]
    assert lines.count("SHAPE ABUTMENT ;") == 2


def test_stack_supply_pins_on_straps_alone(built, cells, template):
    gds = built("build/gds/dg_stack8.gds")
    stack = cells["dg_stack8"]
    boundary, pins, obstructions = lef.abstract(gds, stack)
    columns = len(stack.stack.columns)
    for net in ("VDD", "VSS"):
        assert [layer for layer, _ in pins[net]] == ["Metal4"] * columns, net
        for _, boxes in pins[net]:
            assert len(boxes) == 1
            assert boxes[0].width() == pytest.approx(template["straps"]["metal4_width"])
            assert boxes[0].height() == pytest.approx(boundary.height())
    assert {"Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3"} <= set(obstructions)
    assert "Metal4" not in obstructions
    lines = [line.strip() for line in lef.text(gds, stack).splitlines()]
    assert "SHAPE ABUTMENT ;" not in lines


def test_write(gds, cells, tmp_path):
    path = lef.write(cells["dg_and3_1"], gds.parent, tmp_path)
    assert path.read_text() == lef.text(gds, cells["dg_and3_1"])


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_missing_label(gds, cells, tmp_path):
    bad = edited(gds, tmp_path / "dg_and3_1.gds", relabel("A", None))
    with pytest.raises(ValueError, match="port A has no label"):
        lef.abstract(bad, cells["dg_and3_1"])


def test_label_off_metal(gds, cells, tmp_path):
    bad = edited(gds, tmp_path / "dg_and3_1.gds", relabel("A", (-1.0, -1.0)))
    with pytest.raises(ValueError, match="label A on Metal2 is not over Metal2"):
        lef.abstract(bad, cells["dg_and3_1"])


def test_missing_boundary(gds, cells, tmp_path):
    def change(layout, top):
        top.shapes(layout.layer(*LAYERS["prBoundary"])).clear()
    bad = edited(gds, tmp_path / "dg_and3_1.gds", change)
    with pytest.raises(ValueError, match="no prBoundary"):
        lef.abstract(bad, cells["dg_and3_1"])


def test_missing_cell(gds, cells):
    with pytest.raises(ValueError, match="has no cell dg_end"):
        lef.abstract(gds, cells["dg_end"])


def test_not_gds(cells, tmp_path):
    bad = tmp_path / "dg_and3_1.gds"
    bad.write_text("not a stream file\n")
    with pytest.raises(RuntimeError, match="unknown format"):
        lef.abstract(bad, cells["dg_and3_1"])


def test_absent_file(cells, tmp_path):
    with pytest.raises(RuntimeError, match="Unable to open"):
        lef.abstract(tmp_path / "absent.gds", cells["dg_and3_1"])
