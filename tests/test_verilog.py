# ----------------------------------------------------------------------
# test_verilog.py
# Checks of the Verilog models written from Liberty.
# ----------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from droopguard import verilog

from conftest import CASES

VERILOG = CASES / "verilog"
LIBERTY = VERILOG / "domino.lib"
CELLS   = ("dg_and2_1", "dg_oa21_1")
BENCHES = {"dg_and2_1": VERILOG / "and2_bench.v", "dg_oa21_1": VERILOG / "oa21_bench.v"}

# Entries copied from the tables of domino.lib (ns). The largest constraint entry
# sits first, in the middle and last across these tables.
EXPECTED = {
    "dg_and2_1": {
        "path":  {"CLK": (0.0951, 0.0641), "A": (0.0866, 0.0866), "B": (0.0832, 0.0832)},
        "setup": {"A": 0.0418, "B": 0.0455},
        "hold":  {"A": 0.0194, "B": 0.0198},
        "width": {"posedge": 0.1820, "negedge": 0.1562},
    },
    "dg_oa21_1": {
        "path":  {"CLK": (0.1123, 0.0712), "A": (0.1007, 0.1007), "B": (0.0985, 0.0985),
                  "C":   (0.0921, 0.0921)},
        "setup": {"A": 0.0503, "B": 0.0488, "C": 0.0276},
        "hold":  {"A": 0.0219, "B": 0.0207, "C": 0.0},
        "width": {"posedge": 0.2088, "negedge": 0.1655},
    },
}

PATH  = re.compile(r"\((\w+)\s*=> Y\) = \(([-\d.]+), ([-\d.]+)\);")
SETUP = re.compile(r"\$setup\(negedge (\w+),\s*posedge CLK, ([-\d.]+)\);")
HOLD  = re.compile(r"\$hold\(negedge CLK, negedge (\w+),\s*([-\d.]+)\);")
WIDTH = re.compile(r"\$width\((posedge|negedge) CLK, ([-\d.]+)\);")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout + result.stderr


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog")
    return {cell: verilog.write(LIBERTY, cell, folder) for cell in CELLS}


def specify(path):
    text = path.read_text()
    return text[text.index("  specify\n"):text.index("  endspecify\n")]


# ----------------------------------------------------------------------
# Tools accept the model
# ----------------------------------------------------------------------

@pytest.mark.parametrize("generation", ["-g2012", "-g2005"])
@pytest.mark.parametrize("cell", CELLS)
def test_iverilog_compiles(models, cell, generation, tmp_path):
    run([tool("iverilog"), generation, "-gspecify", "-o", str(tmp_path / "model"), str(models[cell])], tmp_path)


@pytest.mark.parametrize("cell", CELLS)
def test_verilator_lints(models, cell, tmp_path):
    run([tool("verilator"), "--lint-only", "-Wall", str(models[cell])], tmp_path)


@pytest.mark.parametrize("cell", CELLS)
def test_yosys_reads(models, cell, tmp_path):
    output = run([tool("yosys"), "-q", "-p", f"read_verilog {models[cell]}"], tmp_path)
    assert "ERROR" not in output


# ----------------------------------------------------------------------
# Behaviour
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_bench(models, cell, tmp_path):
    simulation = tmp_path / "bench"
    run([tool("iverilog"), "-g2012", "-I", str(VERILOG), "-o", str(simulation), str(BENCHES[cell]), str(models[cell])],
        tmp_path)
    lines = run([tool("vvp"), "-n", str(simulation)], tmp_path).splitlines()
    passed = [line for line in lines if line.startswith("ok ")]
    assert not [line for line in lines if line.startswith("FAIL")]
    assert f"{len(passed)} checks, 0 failures" in lines
    assert len(passed) >= 13


# ----------------------------------------------------------------------
# Specify numbers
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_specify_numbers(models, cell):
    block = specify(models[cell])
    found = {
        "path":  {pin: (float(rise), float(fall)) for pin, rise, fall in PATH.findall(block)},
        "setup": {pin: float(value) for pin, value in SETUP.findall(block)},
        "hold":  {pin: float(value) for pin, value in HOLD.findall(block)},
        "width": {edge: float(value) for edge, value in WIDTH.findall(block)},
    }
    assert found == EXPECTED[cell]

    # every number of the block is one of those above
    code = re.sub(r"//[^\n]*", "", block)
    numbers = re.findall(r"-?\d+\.\d+", code)
    assert len(numbers) == sum(2 if kind == "path" else 1
                               for kind, values in EXPECTED[cell].items() for _ in values)


def test_negative_hold_keeps_liberty_value(models):
    (line,) = [line for line in specify(models["dg_oa21_1"]).splitlines() if "$hold(negedge CLK, negedge C," in line]
    assert HOLD.search(line).group(2) == "0.0000"
    assert line.endswith("// Liberty gives -0.0142, written as 0")


def test_rule_stated_once(models):
    block = specify(models["dg_and2_1"])
    assert block.count("//") == 1
    assert "index_1 point 2 and index_2 point 2" in block


# ----------------------------------------------------------------------
# File and command line
# ----------------------------------------------------------------------

def test_opening_and_ports(models):
    lines = models["dg_oa21_1"].read_text().splitlines()
    assert lines[1:3] == ["// dg_oa21_1.v",
                          "// Generated by droopguard.verilog from tests/cases/verilog/domino.lib; do not edit."]
    assert "module dg_oa21_1 (A, B, C, CLK, Y);" in lines
    assert "`timescale 1ns/1ps" in lines


def test_rebuild_is_identical(models, tmp_path):
    path = verilog.write(LIBERTY, "dg_and2_1", tmp_path)
    assert path == tmp_path / "dg_and2_1.v"
    assert path.read_bytes() == models["dg_and2_1"].read_bytes()


def test_command_line(tmp_path, capsys):
    assert verilog.main([str(LIBERTY), *CELLS, "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["dg_and2_1.v", "dg_oa21_1.v"]


# ----------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------

def refused(path, cell, tmp_path):
    with pytest.raises(verilog.ModelError) as caught:
        verilog.write(path, cell, tmp_path)
    error = caught.value
    assert (error.path, error.cell) == (str(path), cell)
    assert str(error).startswith(f"{path}: {cell}: {error.group}: ")
    assert not list(tmp_path.iterdir())
    return error


def test_missing_file(tmp_path, capsys):
    path = VERILOG / "absent.lib"
    assert refused(path, "dg_and2_1", tmp_path).group == "library"
    assert verilog.main([str(path), "dg_and2_1", "--out", str(tmp_path)]) == 1
    assert f"error: {path}: dg_and2_1: library: Liberty file not found" in capsys.readouterr().err


def test_cell_not_in_file(tmp_path):
    error = refused(LIBERTY, "dg_nand2_1", tmp_path)
    assert error.group == "cell(dg_nand2_1)"
    assert "no such cell" in str(error)


def test_garbled_file(tmp_path):
    error = refused(VERILOG / "garbled.lib", "dg_buf_1", tmp_path)
    assert error.group.endswith("cell(dg_buf_1)/pin(A)")
    assert "line 11: expected ';' after attribute 'direction'" in str(error)


def test_missing_hold_table(tmp_path):
    error = refused(VERILOG / "no_hold.lib", "dg_buf_1", tmp_path)
    assert error.group == "pin(A) timing(CLK, hold_falling) fall_constraint"
    assert str(error).endswith("no fall_constraint table")
