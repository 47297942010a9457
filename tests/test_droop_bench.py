# ----------------------------------------------------------------------
# test_droop_bench.py
# Charge-sharing droop bench and its formula study.
# ----------------------------------------------------------------------

import re

import numpy
import pytest

from droopguard import characterise, cycle_bench, droop_bench, extracted, liberty, patterns, spice, table

from conftest import CASES, LIBERTY, ROOT, run_sta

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

def holds_of(cell, path=LIBERTY):
    return droop_bench.hold_tables(liberty.parse(path), cell, path)


def flat_holds(times, index=(0.0186, 0.174)):
    """Hold tables of one value each over a small index."""
    return droop_bench.Holds({pin: ([list(index), list(index)], [[value] * len(index)] * len(index))
                              for pin, value in times.items()})


def test_deck_holds_every_ground_isolating_row_in_both_timings_and_at_the_hold(cells, groups, edges):
    cell = cells["dg_and3_1"]
    nets = cycle_bench.slice_nets(cell, ROOT / "cdl" / "dg_and3_1.cdl")
    holds = flat_holds({"A": -0.35, "B": -0.30, "C": 0.02})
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
    assert deck.notes["xd110_hold"] == f"data 18.6 ps, CLK {groups[0].slew * 1000:g} ps, each at its own hold"

    # Each high input falls at its own hold after the second CLK fall.
    for pin, hold in {"A": -0.35, "B": -0.30, "C": 0.02}.items():
        line = next(line for line in deck.text.splitlines() if line.startswith(f"Vhold_{pin.lower()} "))
        expected = cycle_bench.train(edges, 0.0186, VDD, 1, [deck.timeline.second_fall + hold])
        assert line.split(None, 3)[3] == f"{expected}  $ 18.6 ps edge"


def test_hold_deck_falls_at_the_hold_and_later_up_to_clk(cells, groups, edges):
    cell = cells["dg_and3_1"]
    nets = cycle_bench.slice_nets(cell, ROOT / "cdl" / "dg_and3_1.cdl")
    holds = flat_holds({"A": -0.012, "B": -0.031, "C": 0.004})
    high, low = droop_bench.least_widths(groups, 0.028)
    group = cycle_bench.Group(1, 0.028, low, high)
    deck = droop_bench.hold_deck(cell, nets, group, 0.022, edges, VDD, [], "tt", holds)
    assert deck.name == "hold_dg_and3_1_1_1"
    assert deck.timeline.group.high == high and deck.timeline.low == low

    # Row 110: A and B together from A's hold, then each at its own
    notes = {name: text for name, text in deck.notes.items() if name.startswith("xh110_")}
    assert list(notes.values()) == [
        "data 22 ps, CLK 28 ps, together at -12.0 ps",
        "data 22 ps, CLK 28 ps, together at 0.0 ps",
        "data 22 ps, CLK 28 ps, together at -5.0 ps",
        "data 22 ps, CLK 28 ps, together at -10.0 ps",
        "data 22 ps, CLK 28 ps, each at its own hold",
    ]

    # Row 101: C's hold lies after CLK's fall, so only that fall
    assert [text for name, text in deck.notes.items() if name.startswith("xh101_")] == [
        "data 22 ps, CLK 28 ps, together at 4.0 ps", "data 22 ps, CLK 28 ps, each at its own hold"]
    assert all(probe.role == droop_bench.HOLD and probe.load == "1f" for probe in deck.probes)

    # One source per fall time, each a 22 ps edge after CLK's second fall
    sources = {line.split()[1]: line for line in deck.text.splitlines() if line.startswith("Vf")}
    wiring = next(line for line in deck.text.splitlines() if line.startswith("xh110_4 "))
    a_source, b_source = wiring.split()[1:3]
    assert sources[b_source].endswith("$ -31.0 ps")
    expected = cycle_bench.train(edges, 0.022, VDD, 1, [deck.timeline.second_fall - 0.031])
    assert sources[b_source].split(None, 3)[3] == f"{expected}  $ -31.0 ps"
    assert sources[a_source].endswith("$ -12.0 ps")


@pytest.mark.parametrize("start, expected", [
    (-0.005,  [-0.005, 0.0]),              # at a later point, which is not repeated
    (-0.0049, [-0.0049, 0.0]),
    (-0.0051, [-0.0051, 0.0, -0.005]),     # just past it
    (0.002,   [0.002]),                    # after CLK's fall
])
def test_falls_start_at_the_latest_hold(start, expected):
    holds = flat_holds({"A": start, "B": start - 0.3})
    for pins in (["A", "B"], ["B", "A"]):
        assert droop_bench.falls(holds, pins, 0.05, 0.05) == pytest.approx(expected)


def test_hold_between_and_below_the_index_points_against_a_hand_calculation():
    holds = droop_bench.Holds({"A": ([[0.01, 0.03], [0.02, 0.06]], [[0.004, -0.010], [-0.020, -0.060]])})
    # Halfway along both indices: the mean of the four corners
    assert holds.at("A", 0.02, 0.04) == pytest.approx((0.004 - 0.010 - 0.020 - 0.060) / 4)
    # Below the first data slew the first segment carries on: 0.004 + 0.25 * 0.024
    assert holds.at("A", 0.005, 0.02) == pytest.approx(0.010)
    # Past the last CLK slew: -0.060 - 0.5 * 0.040
    assert holds.at("A", 0.03, 0.08) == pytest.approx(-0.080)
    with pytest.raises(patterns.BenchError, match="no hold table of pin B"):
        holds.at("B", 0.02, 0.04)
    with pytest.raises(patterns.BenchError, match="not a number"):
        holds.at("A", float("nan"), 0.04)


def test_hold_tables_are_read_from_liberty(cells):
    cell = cells["dg_oa21_1"]
    found = holds_of(cell)
    assert sorted(found.tables) == ["A", "B", "C"]
    for pin in cell.inputs:
        data, clock, values = droop_bench.setup_bench.constraint_table(
            liberty.parse(LIBERTY), cell.name, pin, LIBERTY, "hold_falling")
        assert found.first_slew(pin) == data[0]
        for row, data_slew in enumerate(data):
            for column, clock_slew in enumerate(clock):
                assert found.at(pin, data_slew, clock_slew) == pytest.approx(values[row][column], abs=1e-12)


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
        droop_bench.hold_tables(liberty.parse(path), case_cell(), path)


def test_each_input_falls_on_the_first_data_slew_of_its_own_table(cells, groups, edges):
    path = SHARE / "split_hold.lib"
    cell = table.Cell(name="dg_case_2", kind="domino", layout="", width=1, height=1, inputs=["A", "B"],
                      network=table.parse_network("A*B"))
    holds = droop_bench.hold_tables(liberty.parse(path), cell, path)
    assert (holds.first_slew("A"), holds.first_slew("B")) == (0.006, 0.0186)
    with pytest.raises(patterns.BenchError, match="no hold table of pin C"):
        holds.first_slew("C")

    # In the AND3's droop deck, A and B on their own slews
    and3 = cells["dg_and3_1"]
    nets = cycle_bench.slice_nets(and3, ROOT / "cdl" / "dg_and3_1.cdl")
    split = droop_bench.Holds({"A": holds.tables["A"], "B": holds.tables["B"], "C": holds.tables["A"]})
    deck = droop_bench.droop_deck(and3, nets, groups[0], edges, VDD, [], "tt", split)
    for pin, slew in (("A", 0.006), ("B", 0.0186)):
        line = next(line for line in deck.text.splitlines() if line.startswith(f"Vhold_{pin.lower()} "))
        fall = deck.timeline.second_fall + split.at(pin, slew, groups[0].slew)
        assert line.split(None, 3)[3] == f"{cycle_bench.train(edges, slew, VDD, 1, [fall])}  $ {slew * 1000:g} ps edge"
    assert deck.notes["xd110_hold"] == f"data 6 and 18.6 ps, CLK {groups[0].slew * 1000:g} ps, each at its own hold"


def test_least_widths_between_and_below_the_pulse_index(groups):
    first, second = groups[0], groups[1]
    high, low = droop_bench.least_widths(groups, (first.slew + second.slew) / 2)
    assert high == pytest.approx((first.high + second.high) / 2)
    assert low == pytest.approx((first.low + second.low) / 2)
    share = 0.01 / (second.slew - first.slew)
    below = droop_bench.least_widths(groups, first.slew - 0.01)
    assert below == pytest.approx((first.high - share * (second.high - first.high),
                                   first.low - share * (second.low - first.low)))
    broken = [cycle_bench.Group(0, 0.02, 0.1, 0.1), cycle_bench.Group(1, 0.04, -0.1, 0.1)]
    with pytest.raises(patterns.BenchError, match="not above zero"):
        droop_bench.least_widths(broken, 0.05)


def test_hold_slices_are_judged_until_clk_falls_through_its_reference(cells, groups, edges):
    cell = cells["dg_and3_1"]
    nets = cycle_bench.slice_nets(cell, ROOT / "cdl" / "dg_and3_1.cdl")
    deck = droop_bench.droop_deck(cell, nets, groups[0], edges, VDD, [], "tt", flat_holds({"A": 0, "B": 0, "C": 0}))
    timeline = deck.timeline
    assert timeline.evaluate_end < timeline.evaluate_reference == pytest.approx(timeline.second_fall, abs=1e-9)

    # X dips between CLK's upper slew threshold and its reference.
    time = numpy.linspace(0, timeline.stop, 4001) * 1e-9
    dip = (time > (timeline.evaluate_end + 0.002) * 1e-9) & (time < (timeline.evaluate_reference - 0.002) * 1e-9)
    waves = {"time": time, **{name: numpy.full(time.shape, VDD) for name in deck.vectors()}}
    for probe in deck.probes:
        waves[probe.vector(probe.nets.dynamic)] = numpy.where(dip, 0.8 * VDD, VDD)
    found = droop_bench.measure(deck, waves)
    assert {item.timing for item in found if item.droop == pytest.approx(0.2)} == {droop_bench.HOLD}
    assert {item.timing for item in found if item.droop == pytest.approx(0.0)} == set(droop_bench.TIMINGS)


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
    holds = holds_of(cell)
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
# Bench on the AND3 extraction at tt, one pair of hold-deck slews, about 40 s
# ----------------------------------------------------------------------

def test_and3_at_tt_agrees_with_ngspice_measures(cells, built, groups, edges, tmp_path, monkeypatch):
    """The worst slices at tt meet the limit, and ngspice's own MIN gives the same least X."""
    monkeypatch.setattr(droop_bench, "CLOCK_SLEWS", (0.028,))
    monkeypatch.setattr(droop_bench, "DATA_SLEWS", (0.022,))
    cell = cells["dg_and3_1"]
    nets = cycle_bench.slice_nets(cell, ROOT / "cdl" / "dg_and3_1.cdl")
    netlist = built("build/extracted/dg_and3_1.spice")
    models = spice.header("tt", 25, VDD)
    holds = holds_of(cell)
    result = droop_bench.run(cell, nets, groups, edges, VDD, models, "tt", netlist, tmp_path, holds)
    assert 0 < result.worst.droop <= droop_bench.LIMIT
    assert 0 < result.hold.droop <= droop_bench.LIMIT
    assert result.worst.timing in droop_bench.TIMINGS and result.hold.timing == droop_bench.HOLD
    assert {(entry["row"], entry["timing"]) for entry in result.study} == {
        (tag, timing) for tag in ("100", "101", "110") for timing in ("set", "late")}

    # The worst slices' decks again in batch, with a MIN measure
    decks = {deck.name: deck for deck in droop_bench.decks(cell, nets, groups, edges, VDD,
                                                          [*models, f".include {netlist}"], "tt", holds)}
    assert len(decks) == len(groups) + 1
    for worst in (result.worst, result.hold):
        deck = decks[worst.deck]
        start = deck.timeline.precharge_end
        stop = deck.timeline.evaluate_reference if worst.timing == droop_bench.HOLD else deck.timeline.evaluate_end
        measures = [f".meas tran x_least MIN v({worst.probe}.x) FROM={start:.6f}n TO={stop:.6f}n"]
        path = tmp_path / f"droop_meas_{worst.timing}.sp"
        path.write_text(deck.text.replace("\n.end\n", "\n" + "\n".join(measures) + "\n.end\n"))
        found = spice.run_deck(path, tmp_path / f"droop_meas_{worst.timing}", ["x_least"])
        assert 1 - found["x_least"] / VDD == pytest.approx(worst.droop, abs=2e-3)


# ----------------------------------------------------------------------
# Holds read by OpenSTA
# ----------------------------------------------------------------------

STA_HOLD = CASES / "sta_hold"
HOLD_LIB = ROOT / "lib" / "droopguard_ss_1p08V_125C.lib"
LIBRARY  = re.compile(r"^\s*(-?[\d.]+)\s+[-\d.]+\s+library hold time$", re.M)


def sta_hold(data_slew, clock_slew):
    """OpenSTA's library hold time of the OA21's A falling, in ns."""
    output = run_sta(STA_HOLD / "hold.tcl", {"DOMINO_LIBERTY": str(HOLD_LIB), "DESIGN": str(STA_HOLD / "hold.v"),
                                             "DATA_SLEW_NS": f"{data_slew:g}", "CLOCK_SLEW_NS": f"{clock_slew:g}"})
    assert "== end" in output, output
    found = LIBRARY.findall(output)
    assert len(found) == 1, output
    return float(found[0])


@pytest.mark.parametrize("data_slew, clock_slew", [
    (0.022, 0.028),     # between index points on both axes
    (0.003, 0.003),     # below the first point of both
    (0.03,  0.7),       # past the last CLK slew
])
def test_hold_lookup_agrees_with_opensta(cells, data_slew, clock_slew):
    holds = holds_of(cells["dg_oa21_1"], HOLD_LIB)
    assert holds.at("A", data_slew, clock_slew) == pytest.approx(sta_hold(data_slew, clock_slew), abs=2e-6)
