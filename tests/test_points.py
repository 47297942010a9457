# ----------------------------------------------------------------------
# test_points.py
# Sizing points of the central cells under DRC and LVS.
# ----------------------------------------------------------------------

import numpy as np
import pytest

from droopguard import points, table

from conftest import CASES, ROOT

FOLDER   = CASES / "points"
FIXTURES = ROOT / "tests" / "fixtures" / "points"


def on_step(value):
    return abs(value / points.STEP - round(value / points.STEP)) < 1e-9


# ----------------------------------------------------------------------
# Hypercube and corners
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", points.CENTRAL)
def test_each_dimension_hits_every_stratum_once(name, cells):
    axes = len(points.dimensions(cells[name]))
    drawn = points.draw(name, axes)
    assert drawn.shape == (points.COUNT, axes)
    for column in drawn.T:
        assert sorted(np.floor(column * points.COUNT).astype(int)) == list(range(points.COUNT))


@pytest.mark.parametrize("name", points.CENTRAL)
def test_snapped_sizes_stay_in_range_and_load(name, cells, template, tmp_path):
    kit, raws = table.raw_records()
    models = {device.role: device.model for device in cells[name].devices}
    found = points.points(cells[name], template)
    assert [point.label for point in found] == [f"p{index}" for index in range(1, 9)] + ["least", "greatest"]
    for point in found:
        for role, (w, l, nf) in point.sizes.items():
            for key, value in (("w", w), ("l", l)):
                low, high = table.RANGES[role][key]
                assert low <= value <= high and on_step(value), (point.label, role, key)
            assert nf == template.fingers(models[role], w) and on_step(w / nf), (point.label, role)
        path = tmp_path / f"{point.label}.toml"
        path.write_text(points.table_text(points.record(raws[name], point), kit))
        table.load(path, ROOT / "cells" / "template.toml")


def test_corners_are_the_ends_of_the_ranges(cells, template):
    *_, least, greatest = points.points(cells["dg_and3_1"], template)
    for role, (w, l, _) in least.sizes.items():
        assert (w, l) == (table.RANGES[role]["w"][0], table.RANGES[role]["l"][0])
    for role, (w, l, _) in greatest.sizes.items():
        assert (w, l) == (table.RANGES[role]["w"][1], table.RANGES[role]["l"][1])
    assert least.dropped == ["n1"] and greatest.precharged == ["n1"]


def test_same_seed_same_points(cells, template):
    cell = cells["dg_oa21_1"]
    assert points.points(cell, template) == points.points(cell, template)
    assert points.points(cell, template) != points.points(cell, template, seed=points.SEED + 1)


# ----------------------------------------------------------------------
# Folding
# ----------------------------------------------------------------------

def test_greatest_inverter_p_folds_into_four_fingers(template):
    assert template.fingers("sg13_lv_pmos", 4.0) == 4
    assert points.fold(template, "sg13_lv_pmos", 4.0, 0.6, 4.0) == (4.0, 4)


@pytest.mark.parametrize("w, folded", [(3.73, (3.72, 4)), (2.05, (2.04, 3)), (1.23, (1.22, 2))])
def test_finger_off_grid_is_snapped_down(template, w, folded):
    assert points.fold(template, "sg13_lv_pmos", w, 0.6, 4.0) == folded


def test_snapping_stays_inside_the_range():
    assert points.snap(0.1449, 0.15, 0.60) == 0.15
    assert points.snap(4.004, 0.60, 4.00) == 4.00
    assert points.snap(1.234, 0.60, 4.00) == 1.23


# ----------------------------------------------------------------------
# Internal precharge
# ----------------------------------------------------------------------

def test_kept_precharge_is_never_dropped(cells, template):
    assert cells["dg_oa211_1"].kept == ["n1"]
    assert all(point.precharged == ["n1"] for point in points.points(cells["dg_oa211_1"], template))


def test_droppable_precharge_is_both_present_and_absent(cells, template):
    drawn = points.points(cells["dg_and3_1"], template)[:points.COUNT]
    assert {tuple(point.precharged) for point in drawn} == {("n1",), ()}
    kit, raws = table.raw_records()
    dropped = next(point for point in drawn if point.dropped)
    entry = points.record(raws["dg_and3_1"], dropped)
    assert entry["precharged"] == [] and "precharge_n1" not in entry["devices"]


# ----------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------

def test_drc_and_lvs_passed_is_a_pass():
    verdict = points.judge(FIXTURES / "pass.json")
    assert verdict.passed and verdict.checks == {"drc": "pass", "lvs": "pass"} and verdict.cause == ""


def test_lvs_failed_gives_its_cause():
    verdict = points.judge(FIXTURES / "lvs_fail.json")
    assert not verdict.passed and verdict.checks["lvs"] == "fail"
    assert verdict.cause.startswith("lvs dg_and3_1/port_order: the .subckt line has A B C CLK Y VDD VSS")


@pytest.mark.parametrize("name, cause", [
    ("none.json", "none.json is missing"),
    ("no_lvs.json", "the report has no lvs check"),
    ("garbled.json", "garbled.json cannot be read"),
])
def test_unreadable_report_is_a_failure(name, cause):
    verdict = points.judge(FOLDER / name)
    assert not verdict.passed and verdict.cause.startswith(cause)


def test_listed_misses_are_kept_true(cells, template):
    first, second = points.points(cells["dg_and3_1"], template)[:2]
    passed = points.Result(first, 16, points.judge(FIXTURES / "pass.json"))
    failed = points.Result(second, 16, points.judge(FIXTURES / "lvs_fail.json"))
    assert points.unexpected([passed, failed], {}) == (["dg_and3_1_p2"], [])
    listed = {("dg_and3_1", "p1"): "lvs", ("dg_and3_1", "p2"): "lvs"}
    assert points.unexpected([passed, failed], listed) == ([], ["dg_and3_1_p1"])


# ----------------------------------------------------------------------
# Full run
# ----------------------------------------------------------------------

def test_full_run_every_point_passes_or_is_a_listed_miss():
    """Builds and signs off all 30 points; takes several minutes."""
    results = points.run(points.CENTRAL)
    assert len(results) == len(points.CENTRAL) * (points.COUNT + len(points.CORNERS))
    failing, passing = points.unexpected(results, points.misses())
    assert failing == [], [f"{result.point.name}: {result.verdict.cause}" for result in results
                           if result.point.name in failing]
    assert passing == [], "listed misses that now pass"
    assert (ROOT / points.REPORT).read_text(encoding="utf-8") == points.render(results)
