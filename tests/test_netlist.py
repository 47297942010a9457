# ----------------------------------------------------------------------
# test_netlist.py
# Checks of the CDL written from the cell table.
# ----------------------------------------------------------------------

import re

import pytest

from droopguard import netlist, table

from conftest import CASES


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("M")]


def expected_count(cell):
    inputs = len(table.network_inputs(cell.network))
    # N + 2 for the gate, then inverter, keeper and internal precharge
    return inputs + 2 + 2 + int(cell.keeper) + len(cell.precharged)


# ----------------------------------------------------------------------
# Device count
# ----------------------------------------------------------------------

def test_and3_count(cells):
    cell = cells["dg_and3_1"]
    assert expected_count(cell) == 9
    assert len(devices(netlist.cdl(cell))) == 9


def test_bare_count(template):
    (cell,) = table.load_cells(CASES / "netlist" / "bare.toml", template)
    assert len(devices(netlist.cdl(cell))) == expected_count(cell) == 3 + 4


def test_end_has_no_devices(cells):
    text = netlist.cdl(cells["dg_end"])
    assert ".SUBCKT dg_end CLK VSS" in text.splitlines()
    assert devices(text) == []


# ----------------------------------------------------------------------
# Ports and nets
# ----------------------------------------------------------------------

def test_subckt_ports(cells):
    lines = netlist.cdl(cells["dg_and3_1"]).splitlines()
    subckt = [line for line in lines if line.startswith(".SUBCKT")]
    assert subckt == [".SUBCKT dg_and3_1 A B C CLK Y VDD VSS"]


def test_internal_nets(cells):
    nets = {net for fields in devices(netlist.cdl(cells["dg_and3_1"])) for net in fields[1:5]}
    assert {"x", "n1"} <= nets


def test_write(cells, tmp_path):
    path = netlist.write(cells["dg_and3_1"], tmp_path)
    assert path == tmp_path / "dg_and3_1.cdl"
    assert path.read_text() == netlist.cdl(cells["dg_and3_1"])


def test_size_keeps_grid_step(template):
    (cell,) = table.load_cells(CASES / "netlist" / "fine_width.toml", template)
    line = next(fields for fields in devices(netlist.cdl(cell)) if fields[0] == "MA")
    width = next(field for field in line if field.startswith("w="))
    value, unit = re.fullmatch(r"w=([0-9.]+)([un])", width).groups()
    assert float(value) * (1 if unit == "u" else 1e-3) == pytest.approx(1.005, abs=1e-6)
