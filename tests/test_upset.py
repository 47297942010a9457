# ----------------------------------------------------------------------
# test_upset.py
# Critical charge bench of the slices.
# ----------------------------------------------------------------------

import pytest

from droopguard import cycle_bench, extracted, patterns, spice, upset
from droopguard.patterns import BenchError

from conftest import CASES, ROOT

UPSET = CASES / "upset"
VDD   = 1.2
FEMTO = 1e-15


def strike(node="x", state="precharged", polarity="n+", row="000"):
    return upset.Strike(node, state, row, polarity, "site", node)


def threshold_run(thresholds, calls):
    """A run in which each strike upsets from its own threshold charge upwards."""
    def run(charges):
        calls.append(list(charges))
        return [charge >= limit for charge, limit in zip(charges, thresholds)]
    return run


# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_search_takes_the_least_upsetting_charge_in_both_orders(order):
    thresholds = [3.3 * FEMTO, 71.7 * FEMTO, 150 * FEMTO]
    ordered = [thresholds[index] for index in order]
    calls = []
    found = upset.search(threshold_run(ordered, calls), 3)
    step = upset.BOUND / 2 ** upset.STEPS
    for item, limit in zip(found, ordered):
        if limit > upset.BOUND:
            assert item.above and item.upper is None
        else:
            assert item.lower < limit <= item.upper
            assert item.upper - item.lower == pytest.approx(step)
    assert len(calls) == 2 + upset.STEPS


def test_search_just_either_side_of_the_bound():
    found = upset.search(threshold_run([upset.BOUND, upset.BOUND * 1.001], []), 2)
    assert not found[0].above and found[0].upper == pytest.approx(upset.BOUND)
    assert found[1].above


def test_search_just_above_zero():
    found = upset.search(threshold_run([0.01 * FEMTO], []), 1)
    assert found[0].upper == pytest.approx(upset.BOUND / 2 ** upset.STEPS)


def test_upset_with_no_charge_fails():
    with pytest.raises(BenchError, match="no charge"):
        upset.search(threshold_run([0.0, 5 * FEMTO], []), 2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_softest_strike_in_both_orders(order):
    planned = [strike("x"), strike("n1")]
    found = [upset.Found(6.0 * FEMTO, 6.1 * FEMTO), upset.Found(8.0 * FEMTO, 8.1 * FEMTO)]
    softest = upset.least([planned[index] for index in order], [found[index] for index in order])
    assert softest.value == pytest.approx(6.1) and softest.where == "x precharged 000 n+"


def test_every_strike_above_the_bound_fails():
    with pytest.raises(BenchError, match="no strike upsets"):
        upset.least([strike()], [upset.Found(upset.BOUND, None)])


# ----------------------------------------------------------------------
# Judging one strike
# ----------------------------------------------------------------------

def test_output_just_either_side_of_half_vdd():
    stored_low = strike()
    assert not upset.upset(stored_low, 0.0, 0.599, VDD, 1.2, 1.2)
    assert upset.upset(stored_low, 0.0, 0.601, VDD, 1.2, 1.2)
    stored_high = strike(state="evaluated", polarity="p+", row="111")
    assert not upset.upset(stored_high, 1.2, 0.601, VDD, 0.0, 0.0)
    assert upset.upset(stored_high, 1.2, 0.599, VDD, 0.0, 0.0)


def test_x_left_on_the_wrong_side_is_an_upset():
    assert upset.upset(strike(), 0.0, 0.3, VDD, 1.2, 0.599)
    assert not upset.upset(strike(), 0.0, 0.3, VDD, 1.2, 0.601)
    evaluated = strike(state="evaluated", polarity="p+", row="111")
    assert upset.upset(evaluated, 1.2, 1.0, VDD, 0.0, 0.601)
    assert not upset.upset(evaluated, 1.2, 1.0, VDD, 0.0, 0.599)


def test_kit_output_judged_on_its_own_level():
    low, high = upset.references()
    assert upset.upset(low, 0.0, 0.61, VDD) and not upset.upset(low, 0.0, 0.59, VDD)
    assert upset.upset(high, 1.2, 0.59, VDD) and not upset.upset(high, 1.2, 0.61, VDD)


@pytest.mark.parametrize("before, x_before", [(0.13, 1.2), (0.0, 1.07)])
def test_state_not_reached_before_the_strike_fails(before, x_before):
    with pytest.raises(BenchError, match="not in its state"):
        upset.upset(strike(), before, 0.0, VDD, x_before, 1.2)


# ----------------------------------------------------------------------
# Strikes planned from the record and the extraction
# ----------------------------------------------------------------------

def plan(cells, built, name):
    cell = cells[name]
    text = built(f"build/extracted/{name}.spice").read_text()
    nets = cycle_bench.slice_nets(cell, built(f"build/cdl/{name}.cdl"))
    return upset.strikes(cell, nets, extracted.diffusions(text, name)), extracted.diffusions(text, name)


def test_strikes_of_the_and3(cells, built):
    (planned, quiet), _ = plan(cells, built, "dg_and3_1")
    # n1 and n2 also where they are cut from X: pulled below ground they
    # turn on the device above them.
    assert [(item.node, item.state, item.row, item.polarity) for item in planned] == [
        ("x", "precharged", "000", "n+"), ("x", "precharged", "100", "n+"), ("x", "precharged", "110", "n+"),
        ("n1", "precharged", "000", "n+"), ("n1", "precharged", "010", "n+"),
        ("n1", "precharged", "100", "n+"), ("n1", "precharged", "110", "n+"),
        ("n2", "precharged", "000", "n+"), ("n2", "precharged", "010", "n+"), ("n2", "precharged", "110", "n+"),
        ("Y", "precharged", "000", "p+"),
        ("x", "evaluated", "111", "p+"), ("n1", "evaluated", "111", "p+"), ("Y", "evaluated", "111", "n+"),
    ]
    assert quiet == ["n3"]


def test_groups_of_a_node_in_a_row(cells):
    cell = cells["dg_and3_1"]
    rows = {row.tag: row for row in patterns.truth_table(cell)}
    assert patterns.group(cell, rows["010"], "n1") == ({"n1", "n2"}, False)
    assert patterns.group(cell, rows["011"], "n1") == ({"n1", "n2", "n3"}, True)
    assert patterns.group(cell, rows["100"], "n1") == ({"x", "n1"}, False)
    assert [row.tag for row in upset.floating_rows(cell, "n2")] == ["000", "010", "110"]


@pytest.mark.parametrize("name, quiet, evaluated", [
    ("dg_oa21_1",  ["n2"], ["011", "101"]),
    ("dg_oa211_1", ["n3"], ["1011", "1101"]),
])
def test_strikes_of_the_parallel_cells(cells, built, name, quiet, evaluated):
    (planned, found_quiet), _ = plan(cells, built, name)
    assert found_quiet == quiet
    assert sorted({item.row for item in planned if item.state == "evaluated"}) == evaluated
    assert not any(item.node == quiet[0] for item in planned)


@pytest.mark.parametrize("name", ["dg_and3_1", "dg_oa21_1", "dg_oa211_1"])
def test_each_strike_lands_on_a_diffusion_of_its_polarity_and_net(cells, built, name):
    (planned, _), found = plan(cells, built, name)
    for item in planned:
        sites = [diffusion for diffusion in found if diffusion.node == item.piece and diffusion.net == item.node]
        assert sites and all(diffusion.polarity == item.polarity for diffusion in sites)
        assert (item.polarity == "n+") == (item.state == ("precharged" if item.node != "Y" else "evaluated"))


def test_missing_node_fails(cells, built):
    cell = cells["dg_and3_1"]
    nets = cycle_bench.slice_nets(cell, built("build/cdl/dg_and3_1.cdl"))
    found = extracted.diffusions((UPSET / "no_n2.spice").read_text(), "dg_and3_1")
    with pytest.raises(BenchError, match="no diffusion on n2"):
        upset.strikes(cell, nets, found)


def test_garbled_netlist_fails():
    with pytest.raises(extracted.NetlistError, match="garbled device line"):
        extracted.diffusions((UPSET / "garbled.spice").read_text(), "dg_and3_1")


def test_device_without_an_area_fails():
    with pytest.raises(extracted.NetlistError, match="X9 has no ad"):
        extracted.diffusions((UPSET / "no_area.spice").read_text(), "dg_and3_1")


def test_missing_netlist_fails(cells, built, tmp_path):
    cell = cells["dg_and3_1"]
    nets = cycle_bench.slice_nets(cell, built("build/cdl/dg_and3_1.cdl"))
    with pytest.raises(BenchError, match="missing"):
        upset.run(cell, nets, tmp_path / "none.spice", spice.header("tt", 25, VDD), VDD, "tt", tmp_path)


def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in upset.SETTINGS:
        monkeypatch.delenv(name, raising=False)
    assert upset.main(["dg_and3_1"]) == 1
    assert "not set; run this bench from signoff" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Pulse
# ----------------------------------------------------------------------

def test_sources_pull_the_way_their_diffusion_collects():
    down = upset.source("I0", strike(polarity="n+"), "q0", "xs0.x")
    up = upset.source("I1", strike(state="evaluated", polarity="p+"), "q1", "xs1.x")
    assert down.startswith("I0 xs0.x vss EXP(0 {q0/(tf-tr)} ")
    assert up.startswith("I1 vdd xs1.x EXP(0 {q1/(tf-tr)} ")


@pytest.mark.parametrize("fall", [upset.FALL, upset.LONG_FALL])
@pytest.mark.parametrize("polarity, sign", [("n+", -1), ("p+", 1)])
def test_pulse_carries_its_charge(tmp_path, fall, polarity, sign):
    """The charge through a 1 kohm load is the charge asked for, in the diffusion's direction."""
    stop = upset.window(fall)[1]
    deck = tmp_path / "pulse.sp"
    deck.write_text("\n".join([
        "pulse charge", f".param tr={upset.RISE:g} tf={fall:g} q=10f",
        "Vdd vdd 0 1.2", "Vss vss 0 0", "Rload node 0 1k",
        upset.source("I1", strike(polarity=polarity), "q", "node"),
        f".tran {upset.TIME_STEP} {stop:g}n",
        f".meas tran area INTEG v(node) FROM=0 TO={stop:g}n", ".end", ""]))
    found = spice.run_deck(deck, tmp_path, ["area"])
    assert sign * found["area"] / 1e3 == pytest.approx(10 * FEMTO, rel=2e-3)


# ----------------------------------------------------------------------
# Hand estimate
# ----------------------------------------------------------------------

def test_delivered_share():
    assert upset.delivered(0.0, upset.FALL) == pytest.approx(0.0, abs=1e-12)
    # 1 - (50 e^-1 - 5 e^-10) / 45 ps at one fall time constant
    assert upset.delivered(upset.FALL, upset.FALL) == pytest.approx(0.59125, abs=1e-5)


def test_hand_charge_without_keeper_is_c_times_swing():
    charge, _ = upset.hand_charge(5e-15, 0.6, 0.0, upset.FALL)
    assert charge == pytest.approx(3e-15, rel=1e-4)


def test_hand_charge_worked_out():
    # 5.43 fF over 0.56 V and 28 uA: (3.041 fC + 28 uA t) / F(t) is least
    # near t = 84 ps, where F = 0.8307
    charge, time = upset.hand_charge(5.43e-15, 0.56, 28e-6, upset.FALL)
    assert time == pytest.approx(84e-12, abs=2e-12)
    assert charge == pytest.approx((5.43e-15 * 0.56 + 28e-6 * 84e-12) / upset.delivered(84e-12, upset.FALL),
                                   rel=1e-6)
    assert charge == pytest.approx(6.80e-15, rel=2e-3)


def test_hand_charge_of_nothing_fails():
    with pytest.raises(BenchError, match="hand estimate"):
        upset.hand_charge(0.0, 0.6, 1e-6, upset.FALL)


# ----------------------------------------------------------------------
# Report and study
# ----------------------------------------------------------------------

def result(found_x, found_y):
    planned = [strike("x"), strike("Y", polarity="p+")]
    reference = upset.references()
    found = [found_x, found_y, upset.Found(20 * FEMTO, 20.1 * FEMTO), upset.Found(17 * FEMTO, 17.1 * FEMTO)]
    estimate = upset.Estimate("000", 5e-15, 0.6, 2e-5, {upset.FALL: (6e-15, 8e-11)})
    return upset.Result(planned, reference, ["n3"], {upset.FALL: found}, estimate)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_report_gives_the_softest_node(order):
    found = [upset.Found(7.2 * FEMTO, 7.3 * FEMTO), upset.Found(16.0 * FEMTO, 16.1 * FEMTO)]
    text = upset.report(result(found[order[0]], found[order[1]]))
    softest = "x precharged 000 n+" if order == (0, 1) else "Y precharged 000 p+"
    assert f"softest at 5/50 ps: 7.3 ({softest})" in text
    assert text.splitlines()[-1] == "qcrit_min_fc = 7.3"


def test_report_never_gives_the_bound_as_a_charge():
    text = upset.report(result(upset.Found(7.2 * FEMTO, 7.3 * FEMTO), upset.Found(upset.BOUND, None)))
    assert "* Y precharged 000 p+ site: above 100" in text
    assert "* n3: no vulnerable state, above the bound" in text
    assert text.splitlines()[-1] == "qcrit_min_fc = 7.3"


def test_study_holds_every_strike_and_the_reference():
    content = upset.study(type("Cell", (), {"name": "dg_and3_1"}), "tt", VDD,
                          result(upset.Found(7.2 * FEMTO, 7.3 * FEMTO), upset.Found(upset.BOUND, None)))
    pulse = content["pulses"][0]
    assert len(pulse["strikes"]) == 2 and len(pulse["reference"]) == 2
    assert pulse["strikes"][1]["upper_c"] is None
    assert content["quiet"] == ["n3"] and content["kit_cell"] == "sg13g2_inv_1"


# ----------------------------------------------------------------------
# On the AND3's extraction at tt, about 20 s
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def and3_tt(cells, built, tmp_path_factory):
    """X in its softest row struck both ways and Y and X struck the wrong way, in one deck, and the estimate."""
    cell = cells["dg_and3_1"]
    netlist = built("build/extracted/dg_and3_1.spice").resolve()
    text = netlist.read_text()
    nets = cycle_bench.slice_nets(cell, built("build/cdl/dg_and3_1.cdl"))
    found = extracted.diffusions(text, cell.name)

    def at(node, state, row, polarity):
        diffusion = upset.struck_diffusion(found, node, polarity, cell)
        return upset.Strike(node, state, row, polarity, upset.site_of(diffusion), diffusion.node)

    planned = [at("x", "precharged", "000", "n+"), at("x", "precharged", "000", "p+"),
               at("Y", "precharged", "000", "n+"), at("x", "evaluated", "111", "n+"),
               at("Y", "evaluated", "111", "p+")]
    models = spice.header("tt", 25, VDD)
    falls = (upset.FALL, upset.LONG_FALL)
    with spice.Session(tmp_path_factory.mktemp("upset"), "upset.log") as session:
        searched = upset.searched(session, cell, nets, planned, [], [*models, f".include {netlist}"], "tt", VDD,
                                  falls)
        estimate = upset.estimate(cell, text, models, netlist, VDD, session, falls)
    return planned, searched, estimate


def test_strike_of_the_wrong_polarity_gives_no_upset(and3_tt):
    planned, searched, _ = and3_tt
    for fall, found in searched.items():
        assert not found[0].above
        assert [item.above for item in found[1:]] == [True] * 4, fall


def test_softest_node_meets_the_floor_at_tt(and3_tt):
    _, searched, _ = and3_tt
    assert searched[upset.FALL][0].upper >= 5 * FEMTO


@pytest.mark.parametrize("fall", [upset.FALL, upset.LONG_FALL])
def test_critical_charge_of_x_beside_the_hand_estimate(and3_tt, fall):
    """Within a factor of 1.33 either way, so a pulse of twice or half its charge would be seen."""
    _, searched, estimate = and3_tt
    simulated = searched[fall][0].upper
    hand, _ = estimate.charges[fall]
    assert 0.75 < simulated / hand < 1.33
    assert 3e-15 < estimate.capacitance < 15e-15 and 0.3 * VDD < estimate.switching < 0.7 * VDD


def test_node_struck_then_joined_to_x_later(cells, built, tmp_path):
    """n1 of the AND3 struck with every input low, then A and B rising 0.6 ns later, C low, at tt.

    Up to 10 fC the slice holds, although n1 and n2 are left below ground
    when A and B join them to X; at 20 fC n1 turns A on before it rises,
    as the strike of n1 in row 000 does on its own."""
    cell = cells["dg_and3_1"]
    netlist = built("build/extracted/dg_and3_1.spice").resolve()
    text = netlist.read_text()
    piece = upset.struck_diffusion(extracted.diffusions(text, cell.name), "n1", "n+", cell).node
    strike_n1 = upset.Strike("n1", "precharged", "000", "n+", "site", piece)
    rise = upset.STRIKE + 0.6
    lines = [
        "n1 struck then joined", *spice.header("tt", 25, VDD), f".include {netlist}",
        f".param tr={upset.RISE:g} tf={upset.FALL:g} q=0",
        "Vdd vdd 0 {vdd}", "Vss vss 0 0",
        f"Vclk clk 0 PWL(0 0 {upset.CLOCK_RISE}n 0 {upset.CLOCK_RISE + upset.CLOCK_EDGE:g}n {{vdd}})",
        f"Vab ab 0 PWL(0 0 {rise:g}n 0 {rise + 0.05:g}n {{vdd}})",
        cycle_bench._instance("Xs0", cell, {"A": "ab", "B": "ab", "C": "vss"}, "y0"),
        f"Xl0 l0 y0 vdd vss {upset.KIT_CELL}",
        f".include {upset.kit_netlist()}",
        upset.source("I0", strike_n1, "q", f"xs0.{piece}"),
        ".options method=gear", ".end", ""]
    end = upset.window(upset.FALL)[1]
    meas = [f"tran ypeak MAX v(y0) FROM={upset.STRIKE}n TO={end:g}n",
            f"tran xend FIND v(xs0.x) AT={end:g}n",
            f"tran n1 FIND v(xs0.n1) AT={rise - 0.01:g}n"]
    found = {}
    with spice.Session(tmp_path, "joined.log") as session:
        session.load("joined", "\n".join(lines))
        for charge in (0.0, 5e-15, 10e-15, 20e-15):
            found[charge] = session.rerun({"q": charge}, f"tran {upset.TIME_STEP} {end + 0.05:g}n", meas, "joined")
    for charge in (0.0, 5e-15, 10e-15):
        assert found[charge]["ypeak"] < 0.1 * VDD and found[charge]["xend"] > 0.9 * VDD
    assert found[5e-15]["n1"] < 0 and found[10e-15]["n1"] < 0
    assert found[20e-15]["ypeak"] > VDD / 2
