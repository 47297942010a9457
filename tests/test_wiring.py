# ----------------------------------------------------------------------
# test_wiring.py
# Checks of the wiring capacitance of named nets.
# ----------------------------------------------------------------------

import subprocess
import sys

import pytest

from droopguard import extracted, wiring

from conftest import CASES, ROOT

SHARE = CASES / "droop_bench"
FEMTO = 1e-15


# ----------------------------------------------------------------------
# Hand-calculated netlist
# ----------------------------------------------------------------------

@pytest.mark.parametrize("net, femtofarads", [("x", 1000), ("n1", 100), ("n2", 500), ("n3", 0)])
def test_nets_of_the_written_netlist(net, femtofarads):
    # x: 600 to VSS, 300 to Y and 100 to A; n3 has devices and no wiring
    text = (SHARE / "share.spice").read_text()
    assert wiring.capacitance(text, "dg_and3_1", net) == pytest.approx(femtofarads * FEMTO)


def test_net_not_in_the_netlist_fails():
    text = (SHARE / "share.spice").read_text()
    with pytest.raises(wiring.WiringError, match="no net n4"):
        wiring.capacitance(text, "dg_and3_1", "n4")


def test_garbled_capacitor_fails():
    text = (SHARE / "garbled_capacitor.spice").read_text()
    with pytest.raises(extracted.NetlistError):
        wiring.capacitance(text, "dg_and3_1", "x")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "droopguard.wiring", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_the_total_and_each_net():
    # every capacitor of the file: 600 + 300 + 100 + 400 + 100 + 100 + 50 fF
    result = run(SHARE / "share.spice", "dg_and3_1", "x", "n2")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["dg_and3_1: 1650.000 fF of wiring in all",
                                          "dg_and3_1: x    1000.000 fF",
                                          "dg_and3_1: n2   500.000 fF"]


@pytest.mark.parametrize("path", ["absent.spice", "share.spice"])
def test_command_fails_on_a_missing_file_or_cell(path):
    cell = "dg_and3_1" if path == "absent.spice" else "dg_absent_1"
    result = run(SHARE / path, cell, "x")
    assert result.returncode == 1
    assert result.stderr.startswith("error: ")
