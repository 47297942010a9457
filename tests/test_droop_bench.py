# ----------------------------------------------------------------------
# test_droop_bench.py
# Charge-sharing droop bench and its formula study.
# ----------------------------------------------------------------------

import pytest

from droopguard import characterise, cycle_bench, droop_bench, extracted, liberty, patterns, spice, table

from conftest import CASES, LIBERTY, ROOT

SHARE   = CASES / "droop_bench"
VDD     = 1.2
FEMTO   = 1e-15


def row_of(cell, tag):
    return next(row for row in patterns.truth_table(cell) if row.tag == tag)


def sharing(high=1000, low=500, stop=0.7, coupled=200):
    """A row with one exposed node, capacitances in fF."""
    return droop_bench.Sharing("110", ["x"], ["n2"], {"x": high * FEMTO, "n2": low * FEMTO},
                               {"x": high * FEMTO, "n2": low * FEMTO}, {"n2": stop},
                               {"set": 0.0, "late": coupled * FEMTO})


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def holds_of(cell, group):
    return droop_bench.hold_times(liberty.parse(LIBERTY), cell, LIBERTY, group.slew)


def test_deck_holds_every_ground_isolating_row_in_both_timings_and_at_the_hold(cells, groups, edges):
    cell = cells["dg_and3_1"]
    nets = cycle_bench.slice_nets(cell, ROOT / "cdl" / "dg_and3_1.cdl")
    holds = droop_bench.Holds(0.0186, {"A": -0.35, "B": -0.30, "C": 0.02})
    deck = droop_bench.droop_deck(cell, nets, groups[0], edges, VDD, [], "tt", holds)
    rows = ("100", "101", "110")
    assert [(probe.row.tag, probe.role, probe.load) for probe in deck.probes] == [
        (tag, timing, load) for load in ("1f", "108f") for tag in rows for timing in ("set", "late")
    ] + [(tag, "hold", "1f") for tag in rows]
    assert "xd0_110_set  high high fall clk yd0_110_set" in deck.text
    assert "xd0_110_late  late late fall clk yd0_110_late" in deck.text
    assert "xd110_hold  hold_a hold_b fall clk yd110_hold" in deck.text
    assert "xd101_hold  hold_a fall hold_c clk yd101_hold" in deck.text
    assert deck.timeline.low == groups[0].low

    # Each high input falls at its own hold after the second CLK fall.
    for pin, hold in holds.times.items():
        line = next(line for line in deck.text.splitlines() if line.startswith(f"Vhold_{pin.lower()} "))
        expected = cycle_bench.train(edges, holds.data_slew, VDD, 1, [deck.timeline.second_fall + hold])
        assert line.split(None, 3)[3] == expected


def test_hold_times_are_read_at_the_fastest_data_edge(cells, groups):
    cell = cells["dg_oa21_1"]
    for group in groups:
        found = holds_of(cell, group)
        assert found.data_slew == characterise.CONSTRAINT_SLEWS[0]
        assert sorted(found.times) == ["A", "B", "C"]
        for pin, value in found.times.items():
            data, clock, values = droop_bench.setup_bench.constraint_table(
                liberty.parse(LIBERTY), cell.name, pin, LIBERTY, "hold_falling")
            assert value == values[0][clock.index(group.slew)]


def case_cell():
    return table.Cell(name="dg_case_1", kind="domino", layout="", width=1, height=1, inputs=["A"],
                      network=table.parse_network("A"))


@pytest.mark.parametrize("case, text", [
    ("no_hold.lib",   "no hold_falling"),
    ("word_hold.lib", "not numbers"),
])
def test_broken_hold_table_fails(case, text):
    path = SHARE / case
    with pytest.raises(patterns.BenchError, match=text):
        droop_bench.hold_times(liberty.parse(path), case_cell(), path, 0.174)


def test_clk_slew_off_the_index_fails(cells):
    with pytest.raises(patterns.BenchError, match="no hold at a CLK slew of 0.2 ns"):
        droop_bench.hold_times(liberty.parse(LIBERTY), cells["dg_oa21_1"], LIBERTY, 0.2)


def test_group_without_hold_times_fails(cells, groups, edges, tmp_path):
    cell = cells["dg_and3_1"]
    nets = cycle_bench.slice_nets(cell, ROOT / "cdl" / "dg_and3_1.cdl")
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* stand-in\n")
    with pytest.raises(patterns.BenchError, match="no hold times"):
        droop_bench.run(cell, nets, groups, edges, VDD, [], "tt", netlist, tmp_path, {})


# ----------------------------------------------------------------------
# Formula and charge balance
# ----------------------------------------------------------------------

def test_formula_worked_out():
    # 1.2 V * 1000 fF / (1000 fF + 500 fF)
    assert droop_bench.formula(sharing(), VDD) == pytest.approx(0.8, rel=1e-9)


def test_balance_with_the_stop_worked_out():
    # Late: 1000 fF * 1.2 V + 200 fF * 1.2 V = 1440 fC. Below the stop all
    # 1500 fF share it at 0.96 V, above 0.7 V, so n2 stops at 0.7 V:
    # X = (1440 - 500 * 0.7) / 1000 = 1.09 V.
    assert droop_bench.balance(sharing(), "late", VDD) == pytest.approx(1.09, abs=1e-6)
    # With the stop high, all 1500 fF share: 1440 / 1500 = 0.96 V.
    assert droop_bench.balance(sharing(stop=1.2), "late", VDD) == pytest.approx(0.96, abs=1e-6)
    # Set: n2 starts at its stop and X keeps VDD.
    assert droop_bench.balance(sharing(), "set", VDD) == pytest.approx(VDD, abs=1e-6)


def test_balance_just_either_side_of_the_stop():
    # Without coupling the share is 0.8 V; a stop just above it is not
    # reached and one just below it holds n2.
    assert droop_bench.balance(sharing(stop=0.801, coupled=0), "late", VDD) == pytest.approx(0.8, abs=1e-6)
    assert droop_bench.balance(sharing(stop=0.799, coupled=0), "late", VDD) == pytest.approx(
        (1200 - 500 * 0.799) / 1000, abs=1e-6)


def test_no_capacitance_on_x_fails():
    with pytest.raises(patterns.BenchError, match="capacitance on X"):
        droop_bench.formula(sharing(high=0), VDD)
    with pytest.raises(patterns.BenchError, match="no capacitance on X"):
        droop_bench.balance(sharing(high=0), "late", VDD)


def test_a_balance_without_a_root_fails():
    with pytest.raises(patterns.BenchError, match="no root"):
        droop_bench.balance(sharing(coupled=1e6), "late", VDD)


# ----------------------------------------------------------------------
# Worst slice
# ----------------------------------------------------------------------

def measured(droop, probe):
    return droop_bench.Measured("deck", probe, "100", "late", "1f", {}, {}, droop, droop)


@pytest.mark.parametrize("order", [(0.04, 0.06), (0.06, 0.04)])
def test_worst_takes_the_greater_droop_in_both_orders(order):
    found = [measured(value, f"x{value}") for value in order]
    assert droop_bench.worst(found).probe == "x0.06"


def test_worst_of_nothing_fails():
    with pytest.raises(patterns.BenchError, match="no droop"):
        droop_bench.worst([])


# ----------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------

def test_capacitors_join_the_pieces_of_a_net():
    found = extracted.capacitors((SHARE / "share.spice").read_text(), "dg_and3_1")
    assert extracted.coupling(found, "x", None) == pytest.approx(1000 * FEMTO)
    assert extracted.coupling(found, "n2", None) == pytest.approx(500 * FEMTO)
    assert extracted.coupling(found, "A", "x") == pytest.approx(100 * FEMTO)
    assert extracted.coupling(found, "x", "x") == 0.0


@pytest.mark.parametrize("case, text", [
    ("garbled_device.spice",    "garbled device line"),
    ("garbled_capacitor.spice", "is not a number"),
])
def test_garbled_netlist_fails(case, text):
    content = (SHARE / case).read_text()
    with pytest.raises(extracted.NetlistError, match=text):
        extracted.devices(content, "dg_and3_1")
        extracted.capacitors(content, "dg_and3_1")


def test_netlist_of_another_cell_fails():
    with pytest.raises(extracted.NetlistError, match="no subcircuit dg_oa21_1"):
        extracted.devices((SHARE / "share.spice").read_text(), "dg_oa21_1")


def test_missing_netlist_fails(cells, groups, edges, tmp_path):
    cell = cells["dg_and3_1"]
    nets = cycle_bench.slice_nets(cell, ROOT / "cdl" / "dg_and3_1.cdl")
    holds = {group.index: holds_of(cell, group) for group in groups}
    with pytest.raises(patterns.BenchError, match="is missing"):
        droop_bench.run(cell, nets, groups, edges, VDD, [], "tt", tmp_path / "absent.spice", tmp_path, holds)


def test_netlist_without_a_joined_net_fails(cells, tmp_path):
    cell = cells["dg_and3_1"]
    path = SHARE / "no_n2.spice"
    with spice.Session(tmp_path, "study.log") as session, \
            pytest.raises(patterns.BenchError, match="no net n2"):
        droop_bench.sharing_of(cell, row_of(cell, "110"), path.read_text(), spice.header("tt", 25, VDD), path,
                               VDD, session)


def test_study_of_a_small_netlist_against_a_hand_calculation(cells, tmp_path):
    """The capacitances of the netlist written for the test give V_final = 1.2 * 1100 / 1600 = 0.825 V."""
    cell = cells["dg_and3_1"]
    path = SHARE / "share.spice"
    with spice.Session(tmp_path, "study.log") as session:
        found = droop_bench.sharing_of(cell, row_of(cell, "110"), path.read_text(), spice.header("tt", 25, VDD),
                                       path, VDD, session)
    assert found.high == ["x", "n1"] and found.low == ["n2"]
    assert found.wiring == pytest.approx({"x": 1000 * FEMTO, "n1": 100 * FEMTO, "n2": 500 * FEMTO})
    assert found.capacitance["x"] == pytest.approx(1000 * FEMTO, rel=2e-3)
    assert droop_bench.formula(found, VDD) == pytest.approx(0.825, rel=2e-3)

    # A and B rise in the late timing: 100 fF from A to x and 100 fF from
    # A to n2, 1560 fC in all; n2 stops below the 0.975 V of a full share.
    assert found.coupled["late"] == pytest.approx(200 * FEMTO, rel=2e-3)
    assert found.coupled["set"] == 0.0
    stop = found.stop["n2"]
    assert 0.5 < stop < 0.9
    assert droop_bench.balance(found, "late", VDD) == pytest.approx((1560 - 500 * stop) / 1100, rel=2e-3)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in droop_bench.SETTINGS:
        monkeypatch.delenv(name, raising=False)
    assert droop_bench.main(["dg_and3_1"]) == 1
    assert "not set; run this bench from signoff" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Bench on the AND3 extraction at tt, about 20 s
# ----------------------------------------------------------------------

def test_and3_at_tt_agrees_with_ngspice_measures(cells, built, groups, edges, tmp_path):
    """The worst slices at tt meet the limit, and ngspice's own MIN gives the same least X."""
    cell = cells["dg_and3_1"]
    nets = cycle_bench.slice_nets(cell, ROOT / "cdl" / "dg_and3_1.cdl")
    netlist = built("build/extracted/dg_and3_1.spice")
    models = spice.header("tt", 25, VDD)
    holds = {group.index: holds_of(cell, group) for group in groups}
    result = droop_bench.run(cell, nets, groups, edges, VDD, models, "tt", netlist, tmp_path, holds)
    assert 0 < result.worst.droop <= droop_bench.LIMIT
    assert 0 < result.hold.droop <= droop_bench.LIMIT
    assert result.worst.timing in droop_bench.TIMINGS and result.hold.timing == droop_bench.HOLD
    assert {(entry["row"], entry["timing"]) for entry in result.study} == {
        (tag, timing) for tag in ("100", "101", "110") for timing in ("set", "late")}

    # The worst slices' decks again in batch, with a MIN measure
    for worst in (result.worst, result.hold):
        group = groups[int(worst.deck.rsplit("_", 1)[1])]
        deck = droop_bench.droop_deck(cell, nets, group, edges, VDD, [*models, f".include {netlist}"], "tt",
                                      holds[group.index])
        start, stop = deck.timeline.precharge_end, deck.timeline.evaluate_end
        measures = [f".meas tran x_least MIN v({worst.probe}.x) FROM={start:.6f}n TO={stop:.6f}n"]
        path = tmp_path / f"droop_meas_{worst.timing}.sp"
        path.write_text(deck.text.replace("\n.end\n", "\n" + "\n".join(measures) + "\n.end\n"))
        found = spice.run_deck(path, tmp_path / f"droop_meas_{worst.timing}", ["x_least"])
        assert 1 - found["x_least"] / VDD == pytest.approx(worst.droop, abs=2e-3)
