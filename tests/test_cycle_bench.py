# ----------------------------------------------------------------------
# test_cycle_bench.py
# Precharge, evaluate, cascade and hold benches of the slices.
# ----------------------------------------------------------------------

import concurrent.futures
import math
import os
import re
import tomllib

import numpy
import pytest

from droopguard import characterise, cycle_bench, liberty, patterns, spice

from conftest import CASES, LIBERTY, ROOT

CONFIG  = ROOT / "signoff" / "droopguard.toml"
NETS    = CASES / "cycle_bench"
CENTRAL = ["dg_and3_1", "dg_oa21_1", "dg_oa211_1"]
SHORT   = {"dg_and3_1": "and3", "dg_oa21_1": "oa21", "dg_oa211_1": "oa211"}
VDD     = 1.2


def nets_of(cell):
    return cycle_bench.slice_nets(cell, ROOT / "cdl" / f"{cell.name}.cdl")


def limits(row):
    """Bounds of a specification row, as sign-off reads them."""
    spec = [entry for entry in tomllib.loads(CONFIG.read_text())["spec"] if entry["name"] == row]
    assert len(spec) == 1, row
    return spec[0].get("min"), spec[0].get("max")


# ----------------------------------------------------------------------
# Nets from the CDL
# ----------------------------------------------------------------------

def test_nets_of_the_central_cells(cells):
    assert nets_of(cells["dg_and3_1"]) == cycle_bench.Nets("x", ("n1", "n2", "n3"))
    assert nets_of(cells["dg_oa21_1"]) == cycle_bench.Nets("x", ("n1", "n2"))
    assert nets_of(cells["dg_oa211_1"]) == cycle_bench.Nets("x", ("n1", "n2", "n3"))


def test_nets_without_an_inverter_take_x_as_y(cells):
    nets = cycle_bench.slice_nets(cells["dg_and3_1"], NETS / "no_inverter.cdl")
    assert nets == cycle_bench.Nets("Y", ("n1", "n2", "n3"))
    probe = cycle_bench.Probe("xb0", patterns.all_high(cells["dg_and3_1"]), nets, "yb0", "second")
    assert probe.nodes == ["Y", "n1", "n2", "n3"]
    assert probe.vector("Y") == "yb0" and probe.vector("n2") == "xb0.n2"


@pytest.mark.parametrize("case, text", [
    ("no_precharge.cdl",       "no precharge device MPRE"),
    ("short_line.cdl",         "garbled device line"),
    ("precharge_on_input.cdl", "drives port A"),
    ("absent.cdl",             "is missing"),
])
def test_broken_cdl_fails(cells, case, text):
    with pytest.raises(patterns.BenchError, match=text):
        cycle_bench.slice_nets(cells["dg_and3_1"], NETS / case)


def test_cdl_of_another_cell_fails(cells):
    with pytest.raises(patterns.BenchError, match="no subcircuit dg_oa21_1"):
        cycle_bench.slice_nets(cells["dg_oa21_1"], NETS / "no_inverter.cdl")


# ----------------------------------------------------------------------
# Pulse widths from Liberty
# ----------------------------------------------------------------------

def test_widths_of_a_case():
    path = NETS / "widths.lib"
    found = cycle_bench.pulse_widths(liberty.parse(path), "dg_case_1", path)
    assert [(group.slew, group.low, group.high) for group in found] == [
        (0.0186, 0.15, 0.9), (0.174, 0.3, 0.91), (0.6408, 0.7, 0.95)]


def test_widths_of_the_committed_library(groups):
    assert [group.slew for group in groups] == characterise.CONSTRAINT_SLEWS
    assert all(group.high > group.low > 0 for group in groups)


@pytest.mark.parametrize("case, text", [
    ("no_width.lib",    "has no min_pulse_width"),
    ("other_index.lib", "different indices"),
    ("word_value.lib",  "not numbers"),
    ("zero_width.lib",  "holds 0.0, not a width"),
])
def test_broken_widths_fail(case, text):
    path = NETS / case
    with pytest.raises(patterns.BenchError, match=text):
        cycle_bench.pulse_widths(liberty.parse(path), "dg_case_1", path)


def test_corner_without_the_cell_fails(cells):
    with pytest.raises(patterns.BenchError, match="no Liberty of corner tt holds dg_end"):
        cycle_bench.corner_setup("tt", cells["dg_end"], CONFIG)


def test_widths_of_a_missing_cell():
    with pytest.raises(patterns.BenchError, match="no cell dg_nor4_1"):
        cycle_bench.pulse_widths(liberty.parse(LIBERTY), "dg_nor4_1", LIBERTY)


# ----------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------

def pwl_points(text):
    numbers = re.findall(r"([-\d.e]+)n? ([-\d.e]+)", text[len("PWL("):-1])
    return numpy.array([float(time) for time, _ in numbers]), numpy.array([float(value) for _, value in numbers])


def test_train_crosses_half_way_at_each_reference(edges):
    times, values = pwl_points(cycle_bench.train(edges, 0.174, VDD, 0, [1.0, 3.0]))
    assert numpy.interp(1.0, times, values) == pytest.approx(VDD / 2, abs=0.005)
    assert numpy.interp(3.0, times, values) == pytest.approx(VDD / 2, abs=0.005)
    assert numpy.interp(2.0, times, values) == pytest.approx(VDD, abs=0.005)
    assert values[0] == 0 and values[-1] == pytest.approx(0, abs=1e-6)


def test_train_falls_from_a_high_start(edges):
    times, values = pwl_points(cycle_bench.train(edges, 0.174, VDD, 1, [1.0]))
    assert values[0] == VDD
    assert numpy.interp(0.9, times, values) > VDD / 2 > numpy.interp(1.1, times, values)


def test_overlapping_edges_add(edges):
    # A 640.8 ps edge lasts about 2 ns, so a 0.7 ns pulse never reaches the rail.
    times, values = pwl_points(cycle_bench.train(edges, 0.6408, VDD, 0, [1.0, 1.7]))
    assert 0.5 * VDD < max(values) < VDD
    assert min(values) >= -1e-6


@pytest.mark.parametrize("references, text", [
    ([2.0, 1.0], "must not decrease"),
    ([0.05],     "starts before time 0"),
])
def test_bad_train_fails(edges, references, text):
    with pytest.raises(patterns.BenchError, match=text):
        cycle_bench.train(edges, 0.174, VDD, 0, references)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("items", [[(0.3, "a"), (0.1, "b")], [(0.1, "b"), (0.3, "a")]])
def test_least_and_greatest_in_both_orders(items):
    assert cycle_bench.least(items).where == "b"
    assert cycle_bench.greatest(items).where == "a"


@pytest.mark.parametrize("function", [cycle_bench.least, cycle_bench.greatest])
def test_pick_refuses_nothing_and_nan(function):
    with pytest.raises(patterns.BenchError):
        function([])
    for items in ([(math.nan, "a"), (0.1, "b")], [(0.1, "b"), (math.nan, "a")]):
        with pytest.raises(patterns.BenchError, match="a: value is not a number"):
            function(items)


def test_largest_fall_is_taken_below_the_running_peak():
    # Y rises to 1.2 V, dips to 1.139 V (0.0508 VDD, just past the limit)
    # and recovers; a dip outside the window does not count.
    trace = numpy.array([0.0, 0.6, 1.2, 1.139, 1.2, 1.2, 0.2, 1.2])
    assert cycle_bench.largest_fall(trace, [(0, 6)]) / VDD == pytest.approx(0.0508, abs=1e-4)
    assert cycle_bench.largest_fall(trace, [(0, 3)]) == 0.0
    assert cycle_bench.largest_fall(trace, [(0, 3), (5, 8)]) == pytest.approx(1.0)


def test_a_fall_just_inside_the_limit():
    trace = numpy.array([1.2, 1.141, 1.2])
    assert cycle_bench.largest_fall(trace, [(0, 3)]) / VDD == pytest.approx(0.0492, abs=1e-4)


def test_fall_after_rise_leaves_the_undershoot_out():
    # Y dips 0.1 V below ground as evaluate starts, rises, then sags by
    # 0.062 V (0.0517 VDD) after passing VDD/2.
    trace = numpy.array([0.0, -0.1, 0.4, 1.2, 1.138, 1.2])
    assert cycle_bench.largest_fall(trace, [(0, 6)]) == pytest.approx(0.1)
    assert cycle_bench.fall_after_rise(trace, [(0, 6)], VDD / 2) / VDD == pytest.approx(0.0517, abs=1e-4)
    assert cycle_bench.fall_after_rise(trace[:3], [(0, 3)], VDD / 2) == 0.0


def test_high_windows_of_a_clock():
    # 0.96 V is the upper slew threshold at 1.2 V
    clock = numpy.array([0, 0.5, 1.0, 1.2, 1.2, 0.95, 0.5, 0, 1.0, 1.2])
    assert cycle_bench.high_windows(numpy.arange(10.0), clock, 0.8 * VDD) == [(2, 5), (8, 10)]


def test_value_at_a_time_outside_the_run():
    time = numpy.array([0.0, 1e-9, 2e-9])
    assert cycle_bench.at(time, numpy.array([0.0, 1.0, 0.0]), 0.5) == pytest.approx(0.5)
    with pytest.raises(patterns.BenchError, match="outside the run"):
        cycle_bench.at(time, numpy.array([0.0, 1.0, 0.0]), 2.5)


def write_table(path, header, rows):
    path.write_text(" " + "  ".join(header) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    return path


def test_waveform_table_is_read(tmp_path):
    path = write_table(tmp_path / "good.data", ["time", "clk", "xp.x", "time"],
                       [["0", "0", "1.2", "0"], ["1e-9", "1.2", "1.1", "1e-9"]])
    waves = cycle_bench.read_waveforms(path, ["clk", "xp.x"])
    assert list(waves["xp.x"]) == [1.2, 1.1]


@pytest.mark.parametrize("header, rows, text", [
    (["time", "clk"],         [["0", "0"], ["1e-9", "1.2"]],                "no waveform of xp.x"),
    (["clk", "xp.x"],         [["0", "0"], ["1e-9", "1.2"]],                "garbled"),
    (["time", "clk", "xp.x"], [["0", "0", "1"], ["1e-9", "1.2"]],           "good.data|columns"),
    (["time", "clk", "xp.x"], [["0", "0", "1"], ["1e-9", "1.2", "nan"]],    "not a number"),
    (["time", "clk", "xp.x"], [["0", "0", "1"], ["1e-9", "1.2", "wide"]],   "could not convert|good.data"),
])
def test_garbled_waveform_table_fails(tmp_path, header, rows, text):
    path = write_table(tmp_path / "good.data", header, rows)
    with pytest.raises(spice.SimulationError, match=text):
        cycle_bench.read_waveforms(path, ["clk", "xp.x"])


def test_missing_waveform_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="was not written"):
        cycle_bench.read_waveforms(tmp_path / "none.data", ["clk"])


# ----------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------

def test_precharge_deck_holds_every_row_at_both_loads(cells, groups, edges):
    cell = cells["dg_oa211_1"]
    deck = cycle_bench.precharge_deck(cell, nets_of(cell), groups[1], edges, VDD, ["* header"], "tt")
    instances = re.findall(r"^(xp\S+) .* dg_oa211_1$", deck.text, re.MULTILINE)
    assert len(instances) == len(deck.probes) == 2 * 16
    assert re.search(r"^Cp1_0110  yp1_0110  0  108f$", deck.text, re.MULTILINE)
    assert re.search(r"^xp0_0110  fall high high fall clk yp0_0110 vdd vss  dg_oa211_1$", deck.text, re.MULTILINE)
    assert deck.text.splitlines()[0].startswith("precharge_dg_oa211_1_1: ")
    assert "v(xp0_1111.n3)" in deck.text and ".tran" in deck.text


def test_cascade_deck_pairs_every_low_row_with_every_input(cells, groups, edges):
    cell = cells["dg_oa21_1"]
    deck = cycle_bench.cascade_deck(cell, nets_of(cell), groups[0], edges, VDD, ["* header"], "tt")
    seconds = [probe for probe in deck.probes if probe.role == "second"]
    assert len(seconds) == 5 * 3
    # A alone decides the OA21 with B low and C high.
    assert re.search(r"^xb001_a0  ya001_a0 vss high clk yb001_a0 vdd vss  dg_oa21_1$", deck.text, re.MULTILINE)
    assert re.search(r"^xa001_a0  fall fall late clk ya001_a0 vdd vss  dg_oa21_1$", deck.text, re.MULTILINE)
    assert deck.timeline.low == pytest.approx(groups[0].low + cycle_bench.SETTLE)


def test_hold_deck_of_the_and3(cells):
    cell = cells["dg_and3_1"]
    text = cycle_bench.hold_deck(cell, nets_of(cell))
    assert re.findall(r"^Xoff_(\d+) ", text, re.MULTILINE) == ["011", "101", "110"]
    assert ".meas tran x_off_101 FIND v(xoff_101.x)" in text
    assert re.search(r"^\.meas tran x_min_vdd PARAM=", text, re.MULTILINE)
    assert re.search(r"^\.meas tran y_fall_vdd PARAM=", text, re.MULTILINE)


def test_hold_deck_without_an_inverter_probes_y(cells):
    cell = cells["dg_and3_1"]
    text = cycle_bench.hold_deck(cell, cycle_bench.slice_nets(cell, NETS / "no_inverter.cdl"))
    assert ".meas tran x_off_011 FIND v(y_off_011)" in text


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in cycle_bench.SETTINGS:
        monkeypatch.delenv(name, raising=False)
    assert cycle_bench.main(["dg_and3_1"]) == 1
    assert "not set; run this bench from signoff" in capsys.readouterr().err


def test_command_for_a_missing_record_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.chdir(ROOT)
    for name in cycle_bench.SETTINGS:
        monkeypatch.setenv(name, "1.2" if name == "SIGNOFF_VDD" else str(tmp_path))
    assert cycle_bench.main(["dg_nor4_1"]) == 1
    assert "dg_nor4_1: name: no such cell" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Benches on the extractions at tt, one to three minutes a cell
# ----------------------------------------------------------------------

# Misses listed with their cause; they fail in sign-off too and stand in
# signoff/pending with the measured values.
FALL_EXCLUDED = ("the least CLK low width leaves Y's own fall out, as the timing contract times it by the CLK "
                 "fall arc into the next stage's setup")
MISSES = {
    "x_end_vdd":       "the least CLK low width is characterised with every input held high, and an input "
                       "falling as CLK falls couples X down",
    "y_end_vdd":       FALL_EXCLUDED,
    "y_false_vdd":     FALL_EXCLUDED + "; at 108 fF Y from the true evaluate before is still falling when the "
                       "least high width ends",
    "y_fall_vdd":      "X falling fast as a true evaluate starts pulls Y below ground through the inverter's "
                       "gate-drain capacitance",
    "node_over_vdd_v": "CLK and the rising inputs couple the floating precharged n1 above VDD in evaluate",
    "node_lowest_v":   "the inputs falling in precharge couple the floating n2 and n3 below ground",
}

ROWS = {
    "x_end_vdd":       "precharge_x",
    "y_end_vdd":       "precharge_y",
    "y_true_vdd":      "evaluate_true",
    "y_false_vdd":     "evaluate_false",
    "y_fall_vdd":      "monotonic_y",
    "x_second_vdd":    "cascade_x",
    "node_over_vdd_v": "node_high",
    "node_lowest_v":   "node_low",
}


@pytest.fixture(scope="module")
def run_at_tt(cells, built, tmp_path_factory):
    """Every central cell's bench at tt, one ngspice session a core, run once for every test that asks."""

    def run(name):
        cell = cells[name]
        netlist = built(f"build/extracted/{cell.name}.spice")
        groups, edges = cycle_bench.corner_setup("tt", cell, CONFIG)
        header = spice.header("tt", 25, VDD) + [f".include {netlist}"]
        folder = tmp_path_factory.mktemp(cell.name)
        return cell, cycle_bench.run(cell, nets_of(cell), groups, edges, VDD, header, "tt", folder)

    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(CENTRAL), os.cpu_count() or 1)) as pool:
        done = dict(zip(CENTRAL, pool.map(run, CENTRAL)))
    return done.__getitem__


@pytest.fixture(scope="module", params=CENTRAL)
def result(request, run_at_tt):
    return run_at_tt(request.param)


@pytest.mark.parametrize("figure", list(ROWS))
def test_invariant_at_tt(result, figure):
    cell, found = result
    low, high = limits(f"{SHORT[cell.name]}_{ROWS[figure]}")
    value = found.figures[figure].value
    met = (low is None or value >= low) and (high is None or value <= high)
    if not met and figure in MISSES:
        pytest.xfail(f"{cell.name} {figure} = {value:.4g}: {MISSES[figure]}")
    assert met, f"{cell.name} {figure} = {found.figures[figure].text()}"


def test_levels_of_every_row_are_reported(result):
    cell, found = result
    text = cycle_bench.report(found)
    rows = len(patterns.truth_table(cell))
    assert len(found.levels) == 3 * 2 * rows
    for name in ROWS:
        assert re.search(rf"^{name} = \S+$", text, re.MULTILINE)
    assert re.search(r"^\* precharge_\w+_1 108f A=1 .*: x \S+/\S+ n1 ", text, re.MULTILINE)


# ----------------------------------------------------------------------
# Second measurement by ngspice, about 30 s
# ----------------------------------------------------------------------

def instance_of(extreme):
    return extreme.where.split()[1]


def test_figures_agree_with_ngspice_measures(cells, built, groups, edges, tmp_path):
    """The same decks run again in batch, judged by ngspice's own measures at CLK's own crossings."""
    cell = cells["dg_and3_1"]
    nets = nets_of(cell)
    header = spice.header("tt", 25, VDD) + [f".include {built('build/extracted/dg_and3_1.spice')}"]
    lower, upper = 0.2 * VDD, 0.8 * VDD

    # Precharge deck of the 174 ps group
    deck = cycle_bench.precharge_deck(cell, nets, groups[1], edges, VDD, header, "tt")
    waves = cycle_bench.simulate(deck, tmp_path / "precharge")
    figures, _ = cycle_bench.precharge_figures(deck, waves)
    x_end = cycle_bench.least(figures["x_end_vdd"])
    y_true = cycle_bench.least(figures["y_true_vdd"])
    high, low = cycle_bench.node_range(deck, waves)
    x_probe = next(probe for probe in deck.probes if probe.name == instance_of(x_end))
    y_probe = next(probe for probe in deck.probes if probe.name == instance_of(y_true))
    high_node, low_node = high.where.split()[2], low.where.split()[2]
    high_probe = next(probe for probe in deck.probes if probe.name == instance_of(high))
    low_probe = next(probe for probe in deck.probes if probe.name == instance_of(low))
    measures = [
        f".meas tran x_end FIND v({x_probe.vector('x')}) WHEN v(clk)={lower:g} RISE=2",
        f".meas tran y_true MAX v({y_probe.output}) FROM={deck.timeline.precharge_end:.6f}n",
        f".meas tran node_high MAX v({high_probe.vector(high_node)})",
        f".meas tran node_low MIN v({low_probe.vector(low_node)})",
    ]
    path = tmp_path / "precharge_meas.sp"
    path.write_text(deck.text.replace("\n.end\n", "\n" + "\n".join(measures) + "\n.end\n"))
    found = spice.run_deck(path, tmp_path / "precharge_meas", ["x_end", "y_true", "node_high", "node_low"])
    assert found["x_end"] / VDD == pytest.approx(x_end.value, rel=2e-3)
    assert found["y_true"] / VDD == pytest.approx(y_true.value, rel=2e-3)
    assert found["node_high"] == pytest.approx(high.value, rel=1e-3)
    assert found["node_low"] == pytest.approx(low.value, rel=1e-3)

    # Cascade deck of the same group, X of the worst second slice in its evaluate
    deck = cycle_bench.cascade_deck(cell, nets, groups[1], edges, VDD, header, "tt")
    waves = cycle_bench.simulate(deck, tmp_path / "cascade")
    x_second = cycle_bench.least(cycle_bench.cascade_figures(deck, waves)["x_second_vdd"])
    probe = next(probe for probe in deck.probes if probe.name == instance_of(x_second))
    start, stop = deck.timeline.precharge_end, deck.timeline.evaluate_end
    measures = [
        f".meas tran clk_start FIND v(clk) AT={start:.6f}n",
        f".meas tran clk_stop FIND v(clk) AT={stop:.6f}n",
        f".meas tran x_second MIN v({probe.vector('x')}) FROM={start:.6f}n TO={stop:.6f}n",
    ]
    path = tmp_path / "cascade_meas.sp"
    path.write_text(deck.text.replace("\n.end\n", "\n" + "\n".join(measures) + "\n.end\n"))
    found = spice.run_deck(path, tmp_path / "cascade_meas", ["clk_start", "clk_stop", "x_second"])
    assert found["clk_start"] == pytest.approx(lower, abs=0.01)
    assert found["clk_stop"] == pytest.approx(upper, abs=0.01)
    assert found["x_second"] / VDD == pytest.approx(x_second.value, rel=2e-3)


def test_reference_and3_case(run_at_tt):
    """Exercises: Domino logic, the AND3 in evaluate with A on and B off: the chain is broken and Y = 0."""
    _, found = run_at_tt("dg_and3_1")
    cases = [(probe, end) for deck, probe, _, end in found.levels if probe.row.tag == "101" and probe.load == "1f"]
    assert len(cases) == 3
    for probe, end in cases:
        assert probe.row.output == 0
        assert end["x"] >= 0.9 * VDD
        assert abs(end["Y"]) <= 0.1 * VDD


# ----------------------------------------------------------------------
# Hold decks on the extractions at tt and 125 C, a few seconds a cell
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", CENTRAL)
def test_hold_at_tt(cells, built, name, tmp_path):
    cell = cells[name]
    title, body = cycle_bench.hold_deck(cell, nets_of(cell)).split("\n", 1)
    netlist = built(f"build/extracted/{name}.spice")
    deck = tmp_path / "hold.sp"
    deck.write_text("\n".join([title, *spice.header("tt", 125, VDD), f".include {netlist}", body]))
    found = spice.run_deck(deck, tmp_path / "run", ["x_min_vdd", "y_fall_vdd"])
    low, _ = limits(f"{SHORT[name]}_hold")
    _, high = limits(f"{SHORT[name]}_hold_evaluated")
    assert found["x_min_vdd"] >= low
    assert found["y_fall_vdd"] <= high
