# ----------------------------------------------------------------------
# test_characterise.py
# Checks of the characteriser's choices, parsing and refusals.
# ----------------------------------------------------------------------

import os
import stat

import pytest

from droopguard import characterise, liberty, spice, table, waveform

from conftest import ROOT

CONFIG = ROOT / "signoff" / "droopguard.toml"
LEVELS = {name: 50.0 for name in liberty.THRESHOLDS}
LEVELS.update({
    "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
    "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
})


def network(text, inputs):
    return table.Cell(name="case", kind="domino", layout="", width=1, height=1,
                      inputs=inputs, network=table.parse_network(text))


# ----------------------------------------------------------------------
# Side and setup states
# ----------------------------------------------------------------------

def test_slowest_picks_the_largest_delay_in_both_orders():
    first, second = {"A": 1, "B": 0}, {"A": 0, "B": 1}
    assert characterise.slowest([first, second], [0.129, 0.121]) == first
    assert characterise.slowest([first, second], [0.121, 0.129]) == second


def test_slowest_refuses_a_missing_or_broken_delay():
    with pytest.raises(characterise.CharacteriseError):
        characterise.slowest([{"A": 1}], [])
    with pytest.raises(characterise.CharacteriseError):
        characterise.slowest([{"A": 1}, {"A": 0}], [0.1, float("nan")])


def test_states_of_the_oa21():
    cell = network("(A+B)*C", ["A", "B", "C"])
    assert characterise.clock_states(cell) == [
        {"A": 0, "B": 1, "C": 1}, {"A": 1, "B": 0, "C": 1}, {"A": 1, "B": 1, "C": 1}]
    assert characterise.input_states(cell, "A") == [{"B": 0, "C": 1}]
    assert characterise.input_states(cell, "C") == [{"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]


def test_setup_states_fall_with_the_parallel_group():
    oa21 = network("(A+B)*C", ["A", "B", "C"])
    assert characterise.setup_state(oa21, "C") == (["C"], {"A": 1, "B": 1})
    assert characterise.setup_state(oa21, "A") == (["A", "B"], {"C": 1})
    oa211 = network("A*(B+C)*D", ["A", "B", "C", "D"])
    assert characterise.setup_state(oa211, "C") == (["B", "C"], {"A": 1, "D": 1})
    assert characterise.setup_state(oa211, "D") == (["D"], {"A": 1, "B": 1, "C": 1})
    nested = network("(A*B+C)*D", ["A", "B", "C", "D"])
    assert characterise.setup_state(nested, "A") == (["A", "C"], {"B": 1, "D": 1})


class Measured:
    """Delays or setups by state, standing in for the simulations."""

    def __init__(self, values):
        self.values = values
        self.calls = []

    def __call__(self, state, *point):
        self.calls.append((dict(state), point))
        return {"cell_rise": self.values[tuple(sorted(state.items()))]}


def key(**levels):
    return tuple(sorted(levels.items()))


def test_clock_arc_takes_the_slower_branch_in_both_orders():
    cell = network("(A+B)*C", ["A", "B", "C"])
    candidates = characterise.clock_states(cell)
    for slow, fast in (({"A": 0, "B": 1}, {"A": 1, "B": 0}), ({"A": 1, "B": 0}, {"A": 0, "B": 1})):
        measure = Measured({key(**slow, C=1): 0.251, key(**fast, C=1): 0.244, key(A=1, B=1, C=1): 0.230})
        assert characterise.Bench.pick(None, candidates, measure) == {**slow, "C": 1}
        assert len(measure.calls) == 3
        assert all(point == (characterise.SLEWS[2], characterise.LOADS[2]) for _, point in measure.calls)


def test_input_arc_of_the_oa211_takes_the_slower_branch_in_both_orders():
    cell = network("A*(B+C)*D", ["A", "B", "C", "D"])
    candidates = characterise.input_states(cell, "A")
    assert candidates == [{"B": 0, "C": 1, "D": 1}, {"B": 1, "C": 0, "D": 1}, {"B": 1, "C": 1, "D": 1}]
    for slow, fast in (((0, 1), (1, 0)), ((1, 0), (0, 1))):
        measure = Measured({key(B=slow[0], C=slow[1], D=1): 0.310, key(B=fast[0], C=fast[1], D=1): 0.300,
                            key(B=1, C=1, D=1): 0.280})
        assert characterise.Bench.pick(None, candidates, measure) == {"B": slow[0], "C": slow[1], "D": 1}


def test_single_side_state_is_not_simulated():
    cell = network("A*B*C", ["A", "B", "C"])
    measure = Measured({})
    assert characterise.Bench.pick(None, characterise.clock_states(cell), measure) == {"A": 1, "B": 1, "C": 1}
    assert measure.calls == []


def test_setup_candidates_put_the_whole_group_first():
    oa21 = network("(A+B)*C", ["A", "B", "C"])
    assert characterise.setup_candidates(oa21, "A") == [(["A", "B"], {"C": 1}), (["A"], {"B": 0, "C": 1})]
    assert characterise.setup_candidates(oa21, "C") == [
        (["C"], {"A": 1, "B": 1}), (["C"], {"A": 0, "B": 1}), (["C"], {"A": 1, "B": 0})]
    swapped = network("(B+A)*C", ["A", "B", "C"])
    assert characterise.setup_candidates(swapped, "A")[0] == (["A", "B"], {"C": 1})
    and3 = network("A*B*C", ["A", "B", "C"])
    assert characterise.setup_candidates(and3, "B") == [(["B"], {"A": 1, "C": 1})]


class SetupBench:
    """A bench whose setup is looked up by the state, for pick_setup."""

    def __init__(self, cell, setups):
        self.cell = cell
        self.setups = setups
        self.points = []

    def setup(self, group, state, data_slew, clock_slew):
        self.points.append((data_slew, clock_slew))
        return self.setups[(tuple(group), tuple(sorted(state.items())))]


def test_setup_state_of_the_largest_setup_in_both_orders():
    cell = network("(A+B)*C", ["A", "B", "C"])
    group, alone = (("A", "B"), key(C=1)), (("A",), key(B=0, C=1))
    for larger, smaller in ((group, alone), (alone, group)):
        bench = SetupBench(cell, {larger: 0.067, smaller: -0.021})
        chosen = characterise.Bench.pick_setup(bench, "A")
        assert (tuple(chosen[0]), tuple(sorted(chosen[1].items()))) == larger
        middle = characterise.CONSTRAINT_SLEWS[1]
        assert bench.points == [(middle, middle)] * 2


def test_setup_state_refuses_a_broken_setup():
    cell = network("(A+B)*C", ["A", "B", "C"])
    bench = SetupBench(cell, {(("A", "B"), key(C=1)): 0.05, (("A",), key(B=0, C=1)): float("nan")})
    with pytest.raises(characterise.CharacteriseError):
        characterise.Bench.pick_setup(bench, "A")


def test_hold_rows_are_the_false_rows_with_every_high_input_falling():
    oa21 = network("(A+B)*C", ["A", "B", "C"])
    assert characterise.hold_rows(oa21, "A") == [
        (["A"], {"A": 1, "B": 0, "C": 0}), (["A", "B"], {"A": 1, "B": 1, "C": 0})]
    assert characterise.hold_rows(oa21, "C") == [(["C"], {"A": 0, "B": 0, "C": 1})]
    and3 = network("A*B*C", ["A", "B", "C"])
    assert [group for group, _ in characterise.hold_rows(and3, "B")] == [["B"], ["B", "C"], ["A", "B"]]
    assert characterise.hold_rows(network("A+B", ["A", "B"]), "A") == []


def test_least_picks_the_smallest_value_in_both_orders():
    first, second = {"A": 1, "B": 0}, {"A": 1, "B": 1}
    assert characterise.least([first, second], [0.93, 0.86], "row") == second
    assert characterise.least([first, second], [0.86, 0.93], "row") == first
    assert characterise.least([first, second], [0.86, 0.86], "row") == first
    with pytest.raises(characterise.CharacteriseError, match="one value per candidate"):
        characterise.least([first, second], [0.86], "row")
    with pytest.raises(characterise.CharacteriseError, match="not a number"):
        characterise.least([first, second], [0.86, float("nan")], "row")


class HoldBench:
    """Hold runs that pass by set bounds, standing in for the simulations."""

    keeps_x     = characterise.Bench.keeps_x
    false_bound = characterise.Bench.false_bound
    hold        = characterise.Bench.hold
    hold_table  = characterise.Bench.hold_table

    def __init__(self, cell, edges, evaluated, kept, dip=0.86):
        self.cell = cell
        self.edges = edges
        self.levels = LEVELS
        self.evaluated = evaluated     # ns, least fall time at which Y still evaluates
        self.kept_from = kept          # ns, least fall time at which X stays up, or a function of time
        self.dip = dip
        self.calls = []
        self.evaluations = []

    def evaluates(self, pin, state, time, *point):
        self.evaluations.append(time)
        return time >= self.evaluated

    def least_x(self, group, state, time, *point):
        self.calls.append((tuple(group), tuple(sorted(state.items())), time, point))
        if callable(self.kept_from):
            return self.kept_from(time)
        return HOLD_LEVEL if time >= self.kept_from else self.dip


OA21_ROW   = (["A", "B"], {"A": 1, "B": 1, "C": 0})
WIDTH      = 0.86
SLEW       = 0.174
HOLD_LEVEL = characterise.KEPT_LEVEL + characterise.HOLD_GUARD


def bound_of(bench, row=OA21_ROW):
    return characterise.Bench.false_bound(bench, row, SLEW, SLEW, WIDTH)


def hold_of(bench, row=OA21_ROW, bound=None):
    return characterise.Bench.hold(bench, "A", {"B": 0, "C": 1}, row, SLEW, SLEW, WIDTH, bound)


def scan(edges):
    """First and last fall of the scan, and its step."""
    _, first, top = characterise.hold_window(edges, LEVELS, SLEW, SLEW, WIDTH)
    return first, top, (top - first) / characterise.HOLD_POINTS


def test_hold_window_reaches_back_over_both_edges(edges):
    end, first, top = characterise.hold_window(edges, LEVELS, SLEW, SLEW, WIDTH)
    _, rise, fall, _ = characterise.hold_timing(edges, SLEW, SLEW, WIDTH)
    lead, length = edges.span(SLEW)
    assert end == pytest.approx(fall, abs=1e-3)
    assert top == pytest.approx(end - fall + lead, abs=1e-9)
    assert first == pytest.approx(top - length - lead, abs=1e-9)


def test_false_bound_is_the_latest_fall_that_takes_x_down(edges):
    bench = HoldBench(network("(A+B)*C", ["A", "B", "C"]), edges, evaluated=-0.48, kept=0.012)
    _, _, step = scan(edges)
    assert 0.012 <= bound_of(bench) <= 0.012 + step / 2 ** characterise.HOLD_FINE
    assert all(call[:2] == (("A", "B"), (("A", 1), ("B", 1), ("C", 0))) for call in bench.calls)


def test_false_bound_is_none_where_x_stays_up_over_the_scan(edges):
    bench = HoldBench(network("(A+B)*C", ["A", "B", "C"]), edges, evaluated=-0.2, kept=-1.0)
    assert bound_of(bench) is None
    first, top, step = scan(edges)
    times = [call[2] for call in bench.calls]
    assert times == pytest.approx([top - index * step for index in range(1, characterise.HOLD_POINTS + 1)])
    assert times[-1] == pytest.approx(first)


def test_x_just_at_the_hold_level_passes_and_just_below_fails(edges):
    cell = network("(A+B)*C", ["A", "B", "C"])
    assert bound_of(HoldBench(cell, edges, evaluated=-0.2, kept=lambda time: HOLD_LEVEL)) is None
    below = HoldBench(cell, edges, evaluated=-0.2, kept=lambda time: HOLD_LEVEL if time > 0.1 else HOLD_LEVEL - 1e-4)
    _, _, step = scan(edges)
    assert 0.1 < bound_of(below) <= 0.1 + step / 2 ** characterise.HOLD_FINE

    # The guard lies above the setup's level: X at that level fails the hold.
    assert characterise.HOLD_GUARD > 0
    plain = HoldBench(cell, edges, evaluated=-0.2, kept=lambda time: characterise.KEPT_LEVEL if time < 0.1 else 1.0)
    assert bound_of(plain) is not None


def test_a_dip_late_in_the_phase_binds_where_mid_phase_passes(edges):
    cell = network("(A+B)*C", ["A", "B", "C"])
    bench = HoldBench(cell, edges, evaluated=-0.6, kept=lambda time: 0.86 if -0.13 <= time < -0.07 else 0.95)
    _, _, step = scan(edges)
    assert -0.07 <= bound_of(bench) <= -0.07 + step / 2 ** characterise.HOLD_FINE
    assert -0.6 / 2 not in [call[2] for call in bench.calls]


def test_x_that_never_reaches_its_level_fails(edges):
    bench = HoldBench(network("(A+B)*C", ["A", "B", "C"]), edges, evaluated=-0.2, kept=lambda time: 0.86)
    with pytest.raises(characterise.CharacteriseError, match="top of the range"):
        bound_of(bench)


def test_hold_is_the_bound_where_the_true_row_evaluates_there(edges):
    bench = HoldBench(network("(A+B)*C", ["A", "B", "C"]), edges, evaluated=-0.48, kept=-1.0)
    assert hold_of(bench, bound=0.012) == 0.012
    assert bench.evaluations == [0.012] and bench.calls == []


def test_hold_is_the_true_rows_where_it_is_later_than_the_bound(edges):
    bench = HoldBench(network("(A+B)*C", ["A", "B", "C"]), edges, evaluated=-0.2, kept=-1.0)
    early = characterise.hold_timing(edges, SLEW, SLEW, WIDTH)[0]
    found = hold_of(bench, bound=-0.3)
    assert -0.2 <= found <= -0.2 + (characterise.HOLD_LATE + early) / 2 ** characterise.STEPS
    assert hold_of(HoldBench(bench.cell, edges, evaluated=-0.2, kept=-1.0), row=None) == found


def test_a_dip_before_the_scan_is_found_at_the_true_rows_hold(edges):
    cell = network("(A+B)*C", ["A", "B", "C"])
    bench = HoldBench(cell, edges, evaluated=-0.7, kept=lambda time: 0.86 if -0.75 <= time < -0.6 else 0.95)
    first, _, _ = scan(edges)
    assert first > -0.7
    assert -0.6 <= hold_of(bench) <= -0.6 + (first + 0.7) / 2 ** characterise.HOLD_FINE


def test_hold_row_takes_the_lowest_x_in_both_orders(edges):
    cell = network("(A+B)*C", ["A", "B", "C"])
    for alone, both in ((0.93, 0.86), (0.86, 0.93)):
        levels = {("A",): alone, ("A", "B"): both}
        bench = HoldBench(cell, edges, evaluated=0, kept=0)
        bench.least_x = lambda group, state, time, *point: levels[tuple(group)]
        chosen = characterise.Bench.pick_hold_row(bench, "A", WIDTH)
        assert chosen[0] == (["A", "B"] if both < alone else ["A"])
    assert characterise.Bench.pick_hold_row(HoldBench(network("A+B", ["A", "B"]), edges, 0, 0), "A", WIDTH) is None


# ----------------------------------------------------------------------
# Hold table
# ----------------------------------------------------------------------

def test_latest_near_takes_the_latest_bound_of_a_point_and_its_neighbours():
    bounds = [[None, 0.003, None],
              [0.001, None, None],
              [None, None, -0.02]]
    assert characterise.latest_near(bounds, 0, 0) == 0.003
    assert characterise.latest_near(bounds, 1, 1) == 0.003
    assert characterise.latest_near(bounds, 2, 2) == -0.02
    assert characterise.latest_near(bounds, 2, 0) == 0.001
    assert characterise.latest_near([[None, None], [None, None]], 1, 1) is None

    # Unequal values in both orders
    assert characterise.latest_near([[0.001, 0.002]], 0, 0) == 0.002
    assert characterise.latest_near([[0.002, 0.001]], 0, 0) == 0.002

    # A point two steps away does not count.
    assert characterise.latest_near([[0.004, None, None]], 0, 2) is None


@pytest.mark.parametrize("bounds, point, text", [
    ([[0.001, None], [None]],     (0, 0), "equal rows"),
    ([],                          (0, 0), "equal rows"),
    ([[0.001, None]],             (1, 0), "outside"),
    ([[0.001, None]],             (0, -1), "outside"),
    ([[float("nan"), None]],      (0, 1), "not a number"),
])
def test_latest_near_refuses_a_broken_table(bounds, point, text):
    with pytest.raises(characterise.CharacteriseError, match=text):
        characterise.latest_near(bounds, *point)


def test_hold_table_keeps_each_entry_clear_of_the_bounds_next_to_it(edges, monkeypatch):
    monkeypatch.setattr(characterise, "HOLD_SLEWS", [0.01, 0.02, 0.04])
    monkeypatch.setattr(characterise, "CONSTRAINT_SLEWS", [0.02, 0.04])
    bounds = {(0.01, 0.01): 0.004, (0.02, 0.02): 0.001}
    bench = HoldBench(network("(A+B)*C", ["A", "B", "C"]), edges, evaluated=-0.5, kept=-1.0)
    widths = []

    def false_bound(row, data, clock, width):
        widths.append((clock, width))
        return bounds.get((data, clock))

    bench.false_bound = false_bound
    bench.hold = lambda pin, state, row, data, clock, width, bound: -0.5 if bound is None else bound
    table = characterise.Bench.hold_table(bench, "A", {"B": 0, "C": 1}, OA21_ROW, [0.8, 1.0])
    assert table == [[0.004, 0.004, 0.001],
                     [0.004, 0.004, 0.001],
                     [0.001, 0.001, 0.001]]

    # The least high width at each CLK slew, carried on below the pulse index
    found = dict(widths)
    assert sorted(found) == [0.01, 0.02, 0.04]
    assert [found[clock] for clock in sorted(found)] == pytest.approx([0.7, 0.8, 1.0])

    # A pin with no false row takes the true row's hold at every point.
    bench.false_bound = lambda *point: pytest.fail("no false row to scan")
    assert characterise.Bench.hold_table(bench, "A", {"B": 0, "C": 1}, None, [0.8, 1.0]) == [[-0.5] * 3] * 3


def test_hold_table_refuses_a_width_below_zero_at_a_hold_slew(edges, monkeypatch):
    monkeypatch.setattr(characterise, "HOLD_SLEWS", [0.01, 0.02, 0.04])
    monkeypatch.setattr(characterise, "CONSTRAINT_SLEWS", [0.02, 0.04])
    bench = HoldBench(network("(A+B)*C", ["A", "B", "C"]), edges, evaluated=-0.5, kept=-1.0)
    with pytest.raises(characterise.CharacteriseError, match="not above zero"):
        characterise.Bench.hold_table(bench, "A", {"B": 0, "C": 1}, OA21_ROW, [0.1, 1.0])


def test_function_of_each_network():
    assert characterise.function(network("A*B*C", ["A", "B", "C"])) == "CLK&A&B&C"
    assert characterise.function(network("(A+B)*C", ["A", "B", "C"])) == "CLK&(A|B)&C"
    assert characterise.function(network("A*(B+C)*D", list("ABCD"))) == "CLK&A&(B|C)&D"


# ----------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------

def test_bisection_stops_at_its_count():
    calls = []

    def passes(value):
        calls.append(value)
        return value >= 0.3

    found = characterise.bisect(passes, 0.0, 1.0, steps=8)
    assert len(calls) == 8 + 2
    assert 0.3 <= found <= 0.3 + 1.0 / 2 ** 8


def test_bisection_refuses_an_undecided_range():
    with pytest.raises(characterise.CharacteriseError, match="top of the range"):
        characterise.bisect(lambda value: False, 0.0, 1.0)
    with pytest.raises(characterise.CharacteriseError, match="bottom of the range"):
        characterise.bisect(lambda value: True, 0.0, 1.0)


# ----------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------

def test_measures_are_read():
    lines = ["ngspice 5 -> meas tran delay TRIG v(clk) VAL=0.6 RISE=1",
             "delay               =  2.178469e-10 targ=  1.277847e-09 trig=  1.060000e-09"]
    assert spice.measures(lines, ["delay"], "case") == {"delay": pytest.approx(2.178469e-10)}


def test_garbled_measure_fails():
    lines = ["delay               =  2.17x469e-10 targ=  1.277847e-09"]
    with pytest.raises(spice.SimulationError, match="no value for delay"):
        spice.measures(lines, ["delay"], "case")


def test_failed_measure_fails():
    lines = ["Error: measure  delay  TRIG(TRIG) : out of interval",
             " meas tran delay TRIG v(clk) VAL=0.6 RISE=3 TARG v(y) VAL=0.6 RISE=1 failed!"]
    with pytest.raises(spice.SimulationError, match="out of interval"):
        spice.measures(lines, ["delay"], "case")


def test_truncated_session_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nread line\necho 'Circuit: cut short'\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(spice.SimulationError, match="ended early"):
        spice.Session(tmp_path / "run")


# ----------------------------------------------------------------------
# Corners, kit and edges
# ----------------------------------------------------------------------

def test_configured_corners_are_read():
    corner = characterise.load_corner("ss", CONFIG)
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 1.08, 125.0)
    assert characterise.kit_library(corner).stem == "sg13g2_stdcell_slow_1p08V_125C"


def test_corner_not_configured_is_refused():
    with pytest.raises(characterise.CharacteriseError, match="not configured"):
        characterise.load_corner("ff", CONFIG)


def test_other_kit_is_refused(tmp_path):
    config = tmp_path / "other.toml"
    config.write_text(CONFIG.read_text().replace('"ihp-sg13g2"', '"nokit"'))
    with pytest.raises(characterise.CharacteriseError, match="nokit"):
        characterise.load_corner("tt", config)
    with pytest.raises(characterise.CharacteriseError, match="nokit"):
        characterise.corner_names(config)


def test_corner_names_in_order(tmp_path):
    assert characterise.corner_names(CONFIG) == ["tt", "ss"]
    config = tmp_path / "none.toml"
    config.write_text('kit = "ihp-sg13g2"\n')
    with pytest.raises(characterise.CharacteriseError, match="no named corners"):
        characterise.corner_names(config)
    with pytest.raises(characterise.CharacteriseError, match="missing"):
        characterise.corner_names(tmp_path / "absent.toml")


# ----------------------------------------------------------------------
# Edge trains and CLK crossings
# ----------------------------------------------------------------------

def test_crossing_of_overlapping_edges():
    # The tail of a 640.8 ps fall still pulls CLK down as the rise starts,
    # so CLK passes 20 % on the way up before the rise's own 20 % point.
    edges = characterise.Edges(waveform.load(ROOT / "signoff" / "waveform.toml"),
                               characterise.thresholds(ROOT / "lib" / "droopguard_tt_1p20V_25C.lib"))
    slew = 0.6408
    own = 5.0 - edges.lower_to_middle(slew)
    found = edges.crossing(slew, 0, [1.0, 4.0, 5.0], edges.lower, True, 2)
    assert 4.0 < found < own
    alone = edges.crossing(slew, 0, [1.0, 4.0, 9.0], edges.lower, True, 2)
    assert alone == pytest.approx(9.0 - edges.lower_to_middle(slew), abs=1e-6)


def test_no_crossing_where_clk_stays_up():
    edges = characterise.Edges(waveform.load(ROOT / "signoff" / "waveform.toml"),
                               characterise.thresholds(ROOT / "lib" / "droopguard_tt_1p20V_25C.lib"))
    assert edges.crossing(0.6408, 0, [1.0, 4.0, 4.3], edges.lower, True, 2) is None
    assert edges.crossing(0.174, 0, [1.0, 4.0, 4.0], edges.lower, True, 2) is None


def test_kit_thresholds_are_read():
    corner = characterise.load_corner("tt", CONFIG)
    levels = characterise.thresholds(characterise.kit_library(corner))
    assert levels["input_threshold_pct_rise"] == 50
    assert levels["slew_upper_threshold_pct_fall"] == 80


def test_garbled_kit_library_is_refused(tmp_path):
    header = tmp_path / "cut.lib"
    header.write_text("library (cut) {\n  input_threshold_pct_rise : 50\n")
    with pytest.raises(characterise.CharacteriseError, match="cut.lib"):
        characterise.thresholds(header)


@pytest.mark.parametrize("reader, present, missing", [
    (characterise.thresholds, "input_threshold_pct_rise : 50", "input_threshold_pct_fall"),
    (characterise.defaults,   "default_max_transition : 2.5",  "default_cell_leakage_power"),
])
def test_header_without_an_attribute_is_refused(tmp_path, reader, present, missing):
    header = tmp_path / "cut.lib"
    header.write_text(f"library (cut) {{\n  {present};\n}}\n")
    with pytest.raises(characterise.CharacteriseError, match=missing):
        reader(header)


def test_kit_defaults_are_read():
    corner = characterise.load_corner("ss", CONFIG)
    found = characterise.defaults(characterise.kit_library(corner))
    assert list(found) == list(liberty.DEFAULTS)
    assert found["default_max_transition"] == 2.5074
    assert found["default_max_capacitance"] == 0.3


def test_default_that_is_a_word_is_refused(tmp_path):
    header = tmp_path / "cut.lib"
    lines = [f"  {name} : 1;" for name in liberty.DEFAULTS if name != "default_max_fanout"]
    header.write_text("library (cut) {\n" + "\n".join(lines) + "\n  default_max_fanout : many;\n}\n")
    with pytest.raises(characterise.CharacteriseError, match="default is not a number"):
        characterise.defaults(header)


# ----------------------------------------------------------------------
# Leakage

class LeakageSession:
    """An operating point that returns a set power, in W."""

    def __init__(self, power):
        self.power = power

    def operating_point(self, settings, expressions, name):
        assert list(expressions) == ["power"]
        return {"power": self.power}


def leakage_bench(power, edges):
    bench = characterise.Bench.__new__(characterise.Bench)
    bench.cell = network("A*B", ["A", "B"])
    bench.session = LeakageSession(power)
    bench.edges = edges
    bench.vdd = 1.2
    bench.count = 0
    return bench


@pytest.mark.parametrize("power", [-63.6e-12, 0.0, float("nan")])
def test_leakage_that_is_not_drawn_is_refused(edges, power):
    with pytest.raises(characterise.CharacteriseError, match="not a power drawn by the cell"):
        leakage_bench(power, edges).leakage({"A": 1, "B": 1}, 0)


def test_small_leakage_is_kept(edges):
    assert leakage_bench(1e-15, edges).leakage({"A": 1, "B": 1}, 1) == pytest.approx(1e-3)


def test_committed_leakage_is_drawn():
    """Every leakage figure of the committed Liberty files is a power drawn."""
    for path in sorted((ROOT / "lib").glob("*.lib")):
        library = liberty.parse(path)
        cells = library.all("cell")
        assert cells, path
        for cell in cells:
            values = [float(cell.attributes["cell_leakage_power"])]
            values += [float(group.attributes["value"]) for group in cell.all("leakage_power")]
            assert len(values) == 4, (path, cell.args)
            assert min(values) > 0, (path, cell.args, values)


def test_edge_is_scaled_by_its_transition():
    edges = characterise.Edges(waveform.load(ROOT / "signoff" / "waveform.toml"), LEVELS)
    lead, length = edges.span(0.1)
    assert edges.time_at(0.8) - edges.time_at(0.2) == pytest.approx(edges.unit)
    assert lead == pytest.approx(edges.middle * 0.1 / edges.unit)
    assert lead < length


def test_edges_must_alternate_and_start_after_zero():
    edges = characterise.Edges(waveform.load(ROOT / "signoff" / "waveform.toml"), LEVELS)
    with pytest.raises(characterise.CharacteriseError, match="alternate"):
        edges.parameters("A", 0, [(1.0, 0.1, 1), (2.0, 0.1, 1)])
    with pytest.raises(characterise.CharacteriseError, match="before time 0"):
        edges.parameters("A", 0, [(0.01, 0.1, 1)])
    with pytest.raises(characterise.CharacteriseError, match="before time 0"):
        edges.absolute(0.01, 0.1, True, 1.2)


def test_waveform_file_without_points_is_refused(tmp_path):
    path = tmp_path / "waveform.toml"
    path.write_text("[models]\nwaveform = [[0, 0], [1, 0.5]]\n")
    with pytest.raises(waveform.WaveformError):
        waveform.load(path)
