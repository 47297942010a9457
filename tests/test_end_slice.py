# ----------------------------------------------------------------------
# test_end_slice.py
# Rail strip model and spine capacitance of the end slice.
# ----------------------------------------------------------------------

import os
import stat
import subprocess
import sys

import klayout.db as db
import pytest

from droopguard import end_slice, spice
from droopguard.kit import DBU, LAYERS

from conftest import CASES, ROOT

FOLDER = CASES / "end_slice"
WIDTH  = 4.0
HEIGHT = 1.44
RAIL   = (0.0, 0.0, WIDTH, 0.22)


def slice_gds(path, cell, boxes, mirror=False):
    """Metal1 boxes with VSS on the first, which mirror moves to the top edge."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell)
    flip = db.DTrans(db.DTrans.M0, 0.0, HEIGHT) if mirror else db.DTrans()
    top.shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.DBox(0.0, 0.0, WIDTH, HEIGHT))
    for box in boxes:
        top.shapes(layout.layer(*LAYERS["Metal1"])).insert(flip * db.DBox(*box))
    label = flip * db.DBox(*boxes[0]).center()
    top.shapes(layout.layer(*LAYERS["Metal1.pin"])).insert(db.DText("VSS", label.x, label.y))
    layout.write(str(path))
    return path


def ratio(tmp_path, end_boxes, bit_boxes=(RAIL,), mirror=False):
    end = slice_gds(tmp_path / "end.gds", end_slice.END, list(end_boxes), mirror)
    bit = slice_gds(tmp_path / "bit.gds", end_slice.BIT, list(bit_boxes))
    return end_slice.rail(end, bit, spice.kit_root())


def fake_ngspice(tmp_path, monkeypatch, script):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")


# ----------------------------------------------------------------------
# Rail
# ----------------------------------------------------------------------

# End rail: 2 um at 0.22 + 0.22 and 2 um at 0.62 + 0.22, so 6.926 squares.
# Between two bits: 4 um at 0.44, so 9.091 squares. Metal1 is 0.110 ohm.
@pytest.mark.parametrize("mirror", [False, True])
def test_rail_matches_a_hand_calculation(tmp_path, mirror):
    band = (1.0, 0.22, 3.0, 0.62)
    value, ohms = ratio(tmp_path, [RAIL, band], mirror=mirror)
    assert value == pytest.approx(6.9264 / 9.0909, rel=1e-3)
    assert ohms == pytest.approx(6.9264 * 0.110, rel=1e-3)
    edge = end_slice.vss_band(tmp_path / "end.gds", end_slice.END).edge
    assert edge == ("top" if mirror else "bottom")


def test_worst_column_is_taken_in_both_orders(tmp_path):
    slice_gds(tmp_path / f"{end_slice.END}.gds", end_slice.END, [RAIL, (0.0, 0.22, WIDTH, 0.42)])
    slice_gds(tmp_path / "dg_plain_1.gds", "dg_plain_1", [RAIL])
    slice_gds(tmp_path / "dg_strap_1.gds", "dg_strap_1", [RAIL, (1.0, 0.22, 3.0, 0.82)])
    plain, _ = end_slice.rail(tmp_path / f"{end_slice.END}.gds", tmp_path / "dg_plain_1.gds",
                              spice.kit_root(), "dg_plain_1")
    strap, _ = end_slice.rail(tmp_path / f"{end_slice.END}.gds", tmp_path / "dg_strap_1.gds",
                              spice.kit_root(), "dg_strap_1")
    assert plain < strap
    for columns in (["dg_plain_1", "dg_strap_1"], ["dg_strap_1", "dg_plain_1"]):
        assert end_slice.worst_rail(columns, tmp_path, spice.kit_root())[0] == pytest.approx(strap)
    with pytest.raises(end_slice.RailError):
        end_slice.worst_rail([], tmp_path, spice.kit_root())


def test_narrowed_end_rail_is_just_past_the_limit(tmp_path):
    value, _ = ratio(tmp_path, [(0.0, 0.0, WIDTH, 0.215)])
    assert value == pytest.approx(0.44 / 0.435, rel=1e-4)
    assert value > 1.0


def test_widened_end_rail_is_just_within_the_limit(tmp_path):
    value, _ = ratio(tmp_path, [(0.0, 0.0, WIDTH, 0.225)])
    assert value == pytest.approx(0.44 / 0.445, rel=1e-4)
    assert value < 1.0


def test_open_rail_fails(tmp_path):
    with pytest.raises(end_slice.RailError, match="rail is open"):
        ratio(tmp_path, [(0.0, 0.0, 1.9, 0.22), (2.1, 0.0, WIDTH, 0.22)])


def test_rail_on_both_edges_fails(tmp_path):
    with pytest.raises(end_slice.RailError, match="both edges"):
        ratio(tmp_path, [RAIL, (0.0, 0.22, 0.3, HEIGHT), (0.0, HEIGHT - 0.22, WIDTH, HEIGHT)])


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(end_slice.RailError, match="is missing"):
        end_slice.vss_band(tmp_path / "none.gds", end_slice.END)
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(end_slice.RailError, match="garbled.gds"):
        end_slice.vss_band(garbled, end_slice.END)


def test_kit_without_metal1_sheet_resistance_fails(tmp_path):
    itf = tmp_path / end_slice.SHEET_FILE
    itf.parent.mkdir(parents=True)
    itf.write_text("CONDUCTOR Metal2 {THICKNESS=0.490 RPSQ=0.088 }\n")
    with pytest.raises(end_slice.RailError, match="no RPSQ for Metal1"):
        end_slice.sheet_resistance(tmp_path)


# ----------------------------------------------------------------------
# Spine capacitance
# ----------------------------------------------------------------------

def test_spine_capacitance_is_the_sum_of_the_capacitors(tmp_path):
    value = end_slice.spine_capacitance(FOLDER / "three_caps.spice", FOLDER / "header.spice", 1.2, tmp_path)
    assert value == pytest.approx(0.100 + 0.050 + 0.020, rel=0.02)


def test_missing_netlist_or_header_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="netlist .* is missing"):
        end_slice.spine_capacitance(tmp_path / "none.spice", FOLDER / "header.spice", 1.2, tmp_path)
    with pytest.raises(spice.SimulationError, match="header .* is missing"):
        end_slice.spine_capacitance(FOLDER / "three_caps.spice", tmp_path / "none.spice", 1.2, tmp_path)


def test_port_that_the_bench_does_not_drive_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="not CLK and VSS"):
        end_slice.spine_capacitance(FOLDER / "extra_port.spice", FOLDER / "header.spice", 1.2, tmp_path)


def test_garbled_measure_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'charge = -1.6x8e-16'\necho 'swing = 1.2'\n")
    with pytest.raises(spice.SimulationError, match="no value for charge"):
        end_slice.spine_capacitance(FOLDER / "three_caps.spice", FOLDER / "header.spice", 1.2, tmp_path / "run")


@pytest.mark.parametrize("swing, fails", [(0.59, True), (0.61, False)])
def test_clk_must_reach_half_its_swing(tmp_path, monkeypatch, swing, fails):
    fake_ngspice(tmp_path, monkeypatch, f"echo 'charge = -1.0e-16'\necho 'swing = {swing}'\n")
    arguments = (FOLDER / "three_caps.spice", FOLDER / "header.spice", 1.2, tmp_path / "run")
    if fails:
        with pytest.raises(spice.SimulationError, match="CLK reached 0.59 V"):
            end_slice.spine_capacitance(*arguments)
    else:
        assert end_slice.spine_capacitance(*arguments) == pytest.approx(0.1 / 0.61)


def test_failed_simulation_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'charge = -1.68e-16'\necho 'swing = 1.2'\nexit 1\n")
    with pytest.raises(spice.SimulationError, match="exit status 1"):
        end_slice.spine_capacitance(FOLDER / "three_caps.spice", FOLDER / "header.spice", 1.2, tmp_path / "run")


def test_command_without_its_environment_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "droopguard.end_slice"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error: SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout
