# ----------------------------------------------------------------------
# test_second_simulation.py
# Liberty figures that sign-off does not simulate, checked again.
# ----------------------------------------------------------------------

import pytest

from droopguard import liberty, spice

from conftest import CASES, ROOT

LIBERTY = ROOT / "lib" / "droopguard_tt_1p20V_25C.lib"
DECKS   = CASES / "characterise"
VDD     = 1.2
POINT   = 1        # middle point of the constraint index, 0.174 ns
EARLY   = 0.04     # ns short of a figure, where the cell must fail
LATE    = 0.02     # ns past a figure, where it must work

# The decks use straight ramps, where the characteriser uses the
# sg13g2_buf_4 edge, so each figure is held to a window of 60 ps. A
# factor of 2, or a figure taken from the other CLK edge, falls outside.


def cell_group(name="dg_and3_1"):
    library = liberty.parse(LIBERTY)
    for group in library.all("cell"):
        if group.args == [name]:
            return group
    pytest.fail(f"{name} is not in {LIBERTY.name}")


def pin(cell, name):
    for group in cell.all("pin"):
        if group.args == [name]:
            return group
    pytest.fail(f"no pin {name}")


def values(group, kind):
    (table,) = group.all(kind)
    return liberty.table(table)[1]


def entry(group, kind, data_slew, clock_slew):
    """A constraint table's entry at an index point, found by its slews."""
    (table,) = group.all(kind)
    (data, clock), found = liberty.table(table, liberty.parse(LIBERTY))
    for slew, index in ((data_slew, data), (clock_slew, clock)):
        if slew not in index:
            pytest.fail(f"{slew} ns is not a point of {index}")
    return found[data.index(data_slew)][clock.index(clock_slew)]


def timing(group, timing_type, related="CLK"):
    for entry in group.all("timing"):
        if entry.attributes.get("timing_type") == timing_type and entry.attributes.get("related_pin") == related:
            return entry
    pytest.fail(f"no {timing_type} timing on {group.label}")


def simulate(deck, folder, names, cell="dg_and3_1", **parameters):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")
    folder = spice.prepare(folder)
    settings = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    (folder / "point.sp").write_text("\n".join([
        "* point under test",
        *spice.header("tt", 25, VDD),
        f".include {netlist}",
        f".param {settings}",
        "",
    ]))
    return spice.run_deck(DECKS / deck, folder, names)


# ----------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------

def test_setup_point(tmp_path):
    """Y stays below 0.1 VDD and X above 0.9 VDD at the setup, not short of it."""
    setup = values(timing(pin(cell_group(), "A"), "setup_rising"), "fall_constraint")[POINT][POINT]

    def kept(time, run):
        found = simulate("setup_and3.sp", tmp_path / run, ["y_most", "x_least"], slew=0.174e-9, setup=time * 1e-9)
        return found["y_most"] <= 0.1 * VDD and found["x_least"] >= 0.9 * VDD

    assert kept(setup + LATE, "late")
    assert not kept(setup - EARLY, "early")


def test_hold_point(tmp_path):
    cell = cell_group()
    hold = entry(timing(pin(cell, "A"), "hold_falling"), "fall_constraint", 0.174, 0.174)
    width = values(timing(pin(cell, "CLK"), "min_pulse_width", "CLK"), "rise_constraint")[0][POINT]

    def peak(time, run):
        return simulate("hold_and3.sp", tmp_path / run, ["y_most"], slew=0.174e-9, width=width * 1e-9,
                        hold=time * 1e-9)["y_most"]

    assert peak(hold + LATE, "late") >= 0.9 * VDD
    assert peak(hold - EARLY, "early") < 0.9 * VDD


def test_hold_point_of_a_false_row(tmp_path):
    """X of the OA21 with A and B falling together stays up at the hold, not short of it.

    At an 18.6 ps data edge the hold of A is set by X of the row
    A = B = 1, C = 0, while CLK is high, and not by a true row."""
    cell = cell_group("dg_oa21_1")
    hold = entry(timing(pin(cell, "A"), "hold_falling"), "fall_constraint", 0.0186, 0.174)
    width = values(timing(pin(cell, "CLK"), "min_pulse_width", "CLK"), "rise_constraint")[0][POINT]

    def least(time, run):
        return simulate("hold_oa21.sp", tmp_path / run, ["x_least"], "dg_oa21_1", data_slew=0.0186e-9,
                        clock_slew=0.174e-9, width=width * 1e-9, hold=time * 1e-9)["x_least"]

    assert least(hold + LATE, "late") >= 0.9 * VDD
    assert least(hold - EARLY, "early") < 0.9 * VDD


# The high width is set at the largest load. The low width at 174 ps is
# set at the smallest, where Y falls inside the low phase and couples X
# down through the inverter's gate-drain capacitance.
HIGH_LOAD = 0.108e-12
LOW_LOAD  = 0.001e-12


def test_pulse_width_points(tmp_path):
    widths = timing(pin(cell_group(), "CLK"), "min_pulse_width", "CLK")
    high = values(widths, "rise_constraint")[0][POINT]
    low = values(widths, "fall_constraint")[0][POINT]
    names = ["y_first", "x_open", "n1_open"]

    def levels(shift, load, run):
        return simulate("width_and3.sp", tmp_path / run, names, slew=0.174e-9, load=load,
                        high=(high + shift) * 1e-9, low=(low + shift) * 1e-9)

    assert levels(LATE, HIGH_LOAD, "late_high")["y_first"] >= 0.95 * VDD
    assert levels(-EARLY, HIGH_LOAD, "early_high")["y_first"] < 0.95 * VDD
    enough = levels(LATE, LOW_LOAD, "late_low")
    assert min(enough["x_open"], enough["n1_open"]) >= 0.95 * VDD
    short = levels(-EARLY, LOW_LOAD, "early_low")
    assert min(short["x_open"], short["n1_open"]) < 0.95 * VDD


# ----------------------------------------------------------------------
# Energy per evaluate
# ----------------------------------------------------------------------

def test_energy_per_evaluate(tmp_path):
    power = [group for group in pin(cell_group(), "Y").all("internal_power")
             if group.attributes.get("related_pin") == "CLK"]
    assert len(power) == 1
    load = 0.0234
    internal = values(power[0], "rise_power")[1][1] + values(power[0], "fall_power")[1][1]
    cycle = internal + load * VDD ** 2

    found = simulate("energy_and3.sp", tmp_path, ["charge", "y_high", "y_low"], slew=0.0966e-9, load=load * 1e-12)
    assert found["y_high"] > 0.99 * VDD and found["y_low"] < 0.01 * VDD
    simulated = -found["charge"] * VDD * 1e12
    assert simulated == pytest.approx(cycle, rel=0.1)
