# ----------------------------------------------------------------------
# test_characterise.py
# Checks of the characteriser's choices, parsing and refusals.
# ----------------------------------------------------------------------

import os
import stat

import pytest

from droopguard import characterise, spice, table, waveform

from conftest import ROOT

CONFIG = ROOT / "signoff" / "droopguard.toml"
LEVELS = {name: 50.0 for name in characterise.THRESHOLDS}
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


def test_header_without_a_threshold_is_refused(tmp_path):
    header = tmp_path / "cut.lib"
    header.write_text("library (cut) {\n  input_threshold_pct_rise : 50;\n}\n")
    with pytest.raises(characterise.CharacteriseError, match="input_threshold_pct_fall"):
        characterise.thresholds(header)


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


def test_waveform_file_without_points_is_refused(tmp_path):
    path = tmp_path / "waveform.toml"
    path.write_text("[models]\nwaveform = [[0, 0], [1, 0.5]]\n")
    with pytest.raises(waveform.WaveformError):
        waveform.load(path)
