# ----------------------------------------------------------------------
# test_keeper_bench.py
# Keeper against the weakest pull-down path.
# ----------------------------------------------------------------------

import pytest

from droopguard import extracted, keeper_bench, patterns, spice

from conftest import CASES

KEEPER = CASES / "keeper_bench"
VDD    = 1.2


def point(keep, pull, settle=0.1, condition="tt", row="111"):
    """Currents in uA, X free in V."""
    return keeper_bench.Point(condition, row, keep * 1e-6, pull * 1e-6, 0.0, settle, VDD)


# ----------------------------------------------------------------------
# Weakest rows and conditions
# ----------------------------------------------------------------------

def test_weakest_rows_of_the_central_cells(cells):
    assert [row.tag for row in patterns.weakest(cells["dg_and3_1"])] == ["111"]
    assert [row.tag for row in patterns.weakest(cells["dg_oa21_1"])] == ["011", "101"]
    assert [row.tag for row in patterns.weakest(cells["dg_oa211_1"])] == ["1011", "1101"]


def test_every_corner_runs_the_skewed_ones_too():
    found = keeper_bench.conditions("ss", 1.08, "header.spice")
    assert [name for name, _, _ in found] == ["ss", "sf_125C", "sf_m40C", "fs_125C", "fs_m40C"]
    assert found[0][1] == [".include header.spice"]
    assert any("mos_sf" in line for line in found[1][1]) and ".temp -40" in found[2][1]
    assert all(vdd == 1.08 for _, _, vdd in found)


# ----------------------------------------------------------------------
# Ratio
# ----------------------------------------------------------------------

def test_ratio_worked_out():
    # (0.8 * 1.2 V / 10 uA) / (0.2 * 1.2 V / 20 uA) = 96 kohm / 12 kohm
    assert point(10, 20).ratio == pytest.approx(8.0)


def test_ratio_just_either_side_of_the_limit():
    assert point(10, 10.01).ratio > 4 > point(10, 9.99).ratio


def test_ratio_without_current_fails():
    with pytest.raises(patterns.BenchError, match="no current"):
        point(0, 10).ratio
    with pytest.raises(patterns.BenchError, match="no current"):
        point(10, 0).ratio


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_report_takes_the_least_ratio_and_the_highest_x_in_both_orders(order):
    points = [point(10, 20, 0.10, "sf_125C"), point(10, 30, 0.15, "fs_m40C")]
    parts = keeper_bench.Contention(extracted.Device("X7", "sg13_lv_pmos", "VDD", "Y", "x", "VDD"), [])
    text = keeper_bench.report(parts, [points[index] for index in order])
    assert "ratio = 8\n" in text
    assert "x_settle_vdd = 0.125" in text
    assert "least ratio: 8 (sf_125C 111)" in text and "highest X: 0.125 (fs_m40C 111)" in text


# ----------------------------------------------------------------------
# Devices by their connections
# ----------------------------------------------------------------------

def test_keeper_and_pull_down_of_the_and3_extraction(cells, built):
    parts = keeper_bench.contention(cells["dg_and3_1"], built("build/extracted/dg_and3_1.spice").read_text())
    assert parts.keeper.gate == "Y" and {parts.keeper.drain, parts.keeper.source} == {"x", "VDD"}
    assert [device.gate for device in parts.pulldown] == ["A"]


def test_keepers_of_the_oa21_extraction(cells, built):
    parts = keeper_bench.contention(cells["dg_oa21_1"], built("build/extracted/dg_oa21_1.spice").read_text())
    assert sorted(device.gate for device in parts.pulldown) == ["A", "B"]


@pytest.mark.parametrize("case, text", [
    ("no_keeper.spice",   "0 keepers"),
    ("two_keepers.spice", "2 keepers"),
    ("no_pulldown.spice", "no pull-down device at x"),
])
def test_netlist_without_one_keeper_and_a_pull_down_fails(cells, case, text):
    with pytest.raises(patterns.BenchError, match=text):
        keeper_bench.contention(cells["dg_and3_1"], (KEEPER / case).read_text())


def test_garbled_netlist_fails(cells):
    with pytest.raises(extracted.NetlistError, match="garbled device line"):
        keeper_bench.contention(cells["dg_and3_1"], (CASES / "droop_bench" / "garbled_device.spice").read_text())


def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in keeper_bench.SETTINGS:
        monkeypatch.delenv(name, raising=False)
    assert keeper_bench.main(["dg_and3_1"]) == 1
    assert "not set; run this bench from signoff" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Operating points on the extractions at tt, a few seconds
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["dg_and3_1", "dg_oa21_1", "dg_oa211_1"])
def test_currents_balance_at_x(cells, built, name, tmp_path):
    """The source holding X sinks what the pull-down takes less what the keeper gives, and the divider agrees."""
    cell = cells[name]
    netlist = built(f"build/extracted/{name}.spice")
    found = [("tt", spice.header("tt", 25, VDD), VDD)]
    _, points = keeper_bench.run(cell, netlist.read_text(), netlist, found, tmp_path)
    assert len(points) == len(patterns.weakest(cell))
    for item in points:
        # The precharge device is off and the gates draw no current, so
        # the held source carries the difference to within leakage.
        assert -item.source == pytest.approx(item.pull - item.keep, rel=1e-3, abs=1e-9)
        assert item.ratio == pytest.approx(4 * item.pull / item.keep)
        assert (item.ratio >= 4) == (item.settle <= keeper_bench.HELD * VDD)
