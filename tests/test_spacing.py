# ----------------------------------------------------------------------
# test_spacing.py
# Spacing of the diffusions that can upset a slice.
# ----------------------------------------------------------------------

import json
import re

import klayout.db as db
import pytest

from droopguard import slice, spacing, table
from droopguard.spacing import Diffusion, SpacingError

from conftest import CASES

PAIRS = slice.load_source(CASES / "spacing" / "pairs.py")
SLICES = ["dg_and3_1", "dg_oa21_1", "dg_oa211_1"]


@pytest.fixture(scope="module")
def test_cells(template):
    return {cell.name: cell for cell in table.load_cells(CASES / "spacing" / "cells.toml", template)}


@pytest.fixture
def draw(tmp_path, template, test_cells):
    """Draws the test slice into tmp_path; extra(s) may add shapes first."""

    def make(near="left", labels=("x", "Y"), extra=None):
        drawn = slice.Slice(test_cells["dg_and3_1"], template)
        drawn.close(PAIRS.WIDTH * template.track)
        PAIRS.draw(drawn, near, labels)
        if extra:
            extra(drawn)
        return drawn.write(tmp_path / "dg_and3_1.gds")

    return make


def boxes(diffusion):
    return [tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top))
            for box in diffusion.boxes]


def rectangle(x1, y1, x2, y2, net="x", polarity="n+"):
    return Diffusion(net, polarity, spacing.state(net, polarity), (db.DBox(x1, y1, x2, y2),))


# ----------------------------------------------------------------------
# Least spacing
# ----------------------------------------------------------------------

def test_least_of_unequal_spacings_in_both_orders():
    first = [rectangle(0, 0, 1, 1)]
    near, far = rectangle(1.5, 0, 2, 1), rectangle(1.51, 0, 2, 1)
    for second in ([near, far], [far, near]):
        found = spacing.least(first, second)
        assert found.distance == 0.5
        assert found.second is near
    found = spacing.least([far, near], first)
    assert found.distance == 0.5 and found.first is near


def test_corner_to_corner_is_euclidean():
    found = spacing.least([rectangle(0, 0, 1, 1)], [rectangle(1.3, 1.4, 2, 2)])
    assert found.distance == 0.5


def test_overlap_is_zero():
    assert spacing.least([rectangle(0, 0, 1, 1)], [rectangle(0.5, 0.5, 2, 2)]).distance == 0.0


def test_empty_group_fails():
    with pytest.raises(SpacingError):
        spacing.least([rectangle(0, 0, 1, 1)], [])


def test_tags():
    assert spacing.state("x", "n+") == "precharged"
    assert spacing.state("n1", "n+") == "precharged"
    assert spacing.state("x", "p+") == "evaluated"
    assert spacing.state("n1", "p+") == "evaluated"
    assert spacing.state("Y", "p+") == "precharged"
    assert spacing.state("Y", "n+") == "evaluated"


# ----------------------------------------------------------------------
# Test slice
# ----------------------------------------------------------------------

# near side: X N+ and Y P+ of the 1.00 um pair
NEAR_PAIR = {
    "left":  ((0.50, 3.30, 0.90, 3.70), (1.50, 4.50, 1.90, 4.90)),
    "right": ((5.00, 3.10, 5.40, 3.50), (5.00, 4.50, 5.40, 4.90)),
}


@pytest.mark.parametrize("near", ["left", "right"])
def test_nearer_pair_is_taken_on_either_side(draw, near):
    found = spacing.slice_spacing(draw(near), "dg_and3_1")
    assert found.distance == PAIRS.NEAR
    assert (boxes(found.first), boxes(found.second)) == ([NEAR_PAIR[near][0]], [NEAR_PAIR[near][1]])
    assert (found.first.net, found.first.polarity, found.first.state) == ("x", "n+", "precharged")
    assert (found.second.net, found.second.polarity, found.second.state) == ("Y", "p+", "precharged")


def test_p_drain_of_x_is_not_taken(draw):
    found = spacing.diffusions(draw())
    plus = spacing.select(found, "x", "p+", "test")
    assert [boxes(diffusion) for diffusion in plus] == [[PAIRS.X_PLUS]]
    assert plus[0].state == "evaluated"
    assert spacing.least(plus, spacing.select(found, "Y", "p+", "test")).distance == 0.5
    assert spacing.slice_spacing(draw()).distance == PAIRS.NEAR


def test_taps_are_not_taken(draw):
    drawn = [box for diffusion in spacing.diffusions(draw()) for box in boxes(diffusion)]
    assert PAIRS.TAP_X not in drawn
    assert PAIRS.TAP_Y not in drawn
    assert PAIRS.X_LOW in drawn


@pytest.mark.parametrize("missing, kept", [("x", ("Y",)), ("Y", ("x",))])
def test_missing_label_fails(draw, missing, kept):
    with pytest.raises(SpacingError, match=f"no label '{missing}'"):
        spacing.slice_spacing(draw(labels=kept))


def test_x_with_no_n_drain_fails(draw):
    path = draw(labels=("Y",), extra=lambda s: s.text("Metal1", "x", 6.10, 4.70))
    with pytest.raises(SpacingError, match="no n\\+ diffusion of x"):
        spacing.slice_spacing(path)


def test_label_on_a_net_without_diffusion_fails(draw):
    def stub(s):
        s.box("Metal1", 3.00, 5.80, 3.40, 6.00)
        s.text("Metal1", "n1", 3.20, 5.90)

    with pytest.raises(SpacingError, match="n1 labelled at \\(3.200, 5.900\\) reaches no transistor diffusion"):
        spacing.diffusions(draw(extra=stub))


def test_label_on_no_metal_fails(draw):
    with pytest.raises(SpacingError, match="label x at \\(7.000, 6.500\\) is on no Metal1"):
        spacing.diffusions(draw(extra=lambda s: s.text("Metal1", "x", 7.00, 6.50)))


def test_labels_shorted_fail(draw):
    with pytest.raises(SpacingError, match="name one net"):
        spacing.diffusions(draw(extra=lambda s: s.text("Metal1", "n1", 5.20, 4.70)))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SpacingError, match="not found"):
        spacing.slice_spacing(tmp_path / "dg_and3_1.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "dg_and3_1.gds"
    path.write_bytes(b"no stream here")
    with pytest.raises(SpacingError, match="unreadable"):
        spacing.slice_spacing(path)


def test_missing_cell_fails(draw):
    with pytest.raises(SpacingError, match="no cell dg_oa21_1"):
        spacing.slice_spacing(draw(), "dg_oa21_1")


# ----------------------------------------------------------------------
# Test stack
# ----------------------------------------------------------------------

@pytest.fixture
def test_stack(tmp_path, template, test_cells):
    for name in ("dg_and3_1", "dg_end", "dg_stack4"):
        path = slice.build(test_cells[name], template, folder=tmp_path, cells=test_cells)
    return path


def test_stack_across_both_rails(test_stack, template):
    found = spacing.stack_spacing(test_stack, ["dg_and3_1"], 4)
    edge = template.end_height + 2 * template.height

    # X_LOW 0.60 um above VSS in bits 1 and 2
    assert found["VSS"].distance == 1.20
    assert (found["VSS"].first.place, found["VSS"].second.place) == ("dg_and3_1 column 0 bit 1",
                                                                     "dg_and3_1 column 0 bit 2")
    assert boxes(found["VSS"].first) == [(2.50, round(edge - 1.00, 3), 2.90, round(edge - 0.60, 3))]

    # X_PLUS 1.82 um below VDD, bits 0 and 1 before bits 2 and 3
    assert found["VDD"].distance == 3.64
    assert (found["VDD"].first.place, found["VDD"].second.place) == ("dg_and3_1 column 0 bit 0",
                                                                     "dg_and3_1 column 0 bit 1")
    assert found["VDD"].first.polarity == found["VDD"].second.polarity == "p+"


def test_stack_of_other_bits_fails(test_stack):
    with pytest.raises(SpacingError, match="column 0 is not 8 bits of dg_and3_1"):
        spacing.stack_spacing(test_stack, ["dg_and3_1"], 8)


def test_stack_of_other_columns_fails(test_stack):
    with pytest.raises(SpacingError, match="no cell dg_oa21_1"):
        spacing.stack_spacing(test_stack, ["dg_and3_1", "dg_oa21_1"], 4)


# ----------------------------------------------------------------------
# Built slices and stack
# ----------------------------------------------------------------------

def nwell(path, name):
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.cell(name).begin_shapes_rec(layout.layer(31, 0))).merged()


def region(diffusion):
    return db.Region([box.to_itype(0.001) for box in diffusion.boxes])


@pytest.mark.parametrize("name", SLICES)
def test_built_slice_pair(built, name):
    path = built(f"build/gds/{name}.gds")
    found = spacing.slice_spacing(path, name)
    well = nwell(path, name)
    assert found.distance > 0
    assert (found.first.net, found.first.polarity) == ("x", "n+")
    assert (found.second.net, found.second.polarity) == ("Y", "p+")
    assert (region(found.first) & well).is_empty()
    assert (region(found.second) - well).is_empty()


def test_built_stack_across_vss(built, template, cells):
    stack = cells["dg_stack8"].stack
    found = spacing.stack_spacing(built("build/gds/dg_stack8.gds"), stack.columns, stack.bits)
    vss = found["VSS"]
    assert vss.distance > 0
    assert (vss.first.net, vss.first.polarity, vss.second.net, vss.second.polarity) == ("x", "n+", "x", "n+")

    # bit 0 has VSS at its bottom, so VSS joins an odd bit to the next
    places = [re.fullmatch(r"(\w+) column (\d+) bit (\d+)", item.place).groups() for item in (vss.first, vss.second)]
    assert places[0][:2] == places[1][:2]
    lower, upper = int(places[0][2]), int(places[1][2])
    assert lower % 2 == 1 and upper == lower + 1
    edge = template.end_height + upper * template.height
    assert max(box.top for box in vss.first.boxes) < edge < min(box.bottom for box in vss.second.boxes)
    assert found["VDD"].distance > 0


def test_command(built, tmp_path, capsys):
    for name in SLICES + ["dg_end", "dg_stack8"]:
        built(f"build/gds/{name}.gds")
    out = tmp_path / "spacing" / "spacing.json"
    assert spacing.main(["--out", str(out)]) == 0
    results = json.loads(out.read_text())
    assert set(results) == set(SLICES + ["dg_stack8"])
    assert set(results["dg_stack8"]) == {"vss_edge_x_n_to_x_n_um", "vss_pair", "vss_brief",
                                         "vdd_edge_x_p_to_x_p_um", "vdd_pair", "vdd_brief"}
    assert set(results["dg_and3_1"]) == {"x_n_to_y_p_um", "pair", "brief"}
    assert results["dg_and3_1"]["brief"].startswith("x n+ (") and " to Y p+ (" in results["dg_and3_1"]["brief"]
    assert "x n+ to Y p+" in capsys.readouterr().out


def test_command_without_gds_fails(tmp_path, capsys):
    assert spacing.main(["--gds", str(tmp_path), "--out", str(tmp_path / "spacing.json")]) == 1
    assert capsys.readouterr().err.startswith("error: ")
    assert not (tmp_path / "spacing.json").exists()
