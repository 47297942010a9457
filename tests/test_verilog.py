# ----------------------------------------------------------------------
# test_verilog.py
# Checks of the Verilog models written from Liberty.
# ----------------------------------------------------------------------

import itertools
import re
import shutil
import subprocess

import pytest

from droopguard import liberty, verilog

from conftest import CASES, ROOT

VERILOG = CASES / "verilog"
LIBERTY = VERILOG / "domino.lib"
CELLS   = ("dg_and2_1", "dg_oa21_1")
BENCHES = {"dg_and2_1": VERILOG / "and2_bench.v", "dg_oa21_1": VERILOG / "oa21_bench.v"}

# Entries copied from the tables of domino.lib (ns). The largest constraint entry
# sits first, in the middle and last across these tables.
EXPECTED = {
    "dg_and2_1": {
        "path":  {"CLK": (0.0951, 0.0641), "A": (0.0866, 0.0866), "B": (0.0832, 0.0832)},
        "setup": {"A": -0.0418, "B": -0.0561},
        "hold":  {"A": -0.3483, "B": -0.1987},
        "width": {"posedge": 0.1820, "negedge": 0.1562},
    },
    "dg_oa21_1": {
        "path":  {"CLK": (0.1123, 0.0712), "A": (0.1007, 0.1007), "B": (0.0985, 0.0985),
                  "C":   (0.0921, 0.0921)},
        "setup": {"A": -0.0503, "B": -0.0647, "C": 0.0276},
        "hold":  {"A": -0.3712, "B": -0.2206, "C": 0.0187},
        "width": {"posedge": 0.2088, "negedge": 0.1655},
    },
}

PATH  = re.compile(r"\((\w+)\s*=> Y\) = \(([-\d.]+), ([-\d.]+)\);")
CHECK = re.compile(r"\$nochange\(posedge CLK, negedge (\w+),\s*([-\d.]+),\s*([-\d.]+), notifier\);")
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
# Liberty windows
# ----------------------------------------------------------------------

# Each case takes one 10 ns slot. CLK rises 4 ns into the slot and stays
# high for 2 ns, and one data pin falls at the given offset from the rise.
# Times below are in ps.
SLOT   = 10000
RISE   = 4000
HIGH   = 2000
MARGIN = 5
FALLS  = {"0.5 after rise": 500, "0.3 before fall": HIGH - 300, "0.1 before fall": HIGH - 100}

# The cells of the test library, and the committed models with the tt
# Liberty they were written from
COMMITTED = ROOT / "lib" / "droopguard_tt_1p20V_25C.lib"
WINDOWS   = [(LIBERTY, cell) for cell in CELLS] + [(COMMITTED, cell) for cell in
                                                   ("dg_and3_1", "dg_oa21_1", "dg_oa211_1")]


def cell_group(cell, library=LIBERTY):
    (group,) = [group for group in liberty.parse(library).all("cell") if group.args == [cell]]
    return group


def limits(cell, library=LIBERTY):
    """Largest setup_rising and hold_falling entry of each data pin, in ps."""
    found = {}
    for pin in cell_group(cell, library).all("pin"):
        for timing in pin.all("timing"):
            kind = timing.attributes.get("timing_type")
            if kind in ("setup_rising", "hold_falling"):
                _, values = liberty.table(timing.all("fall_constraint")[0])
                found.setdefault(pin.args[0], {})[kind] = round(1000 * max(max(row) for row in values), 1)
    return found


def alone(cell, pin, library=LIBERTY):
    """Data pin levels at which pin alone holds the function true."""
    (output,) = [group for group in cell_group(cell, library).all("pin") if group.args == ["Y"]]
    function = output.attributes["function"].replace("&", " and ").replace("|", " or ")
    others = [name for name in limits(cell, library) if name != pin]
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels), CLK=1)
        if eval(function, {}, {**state, pin: 1}) and not eval(function, {}, {**state, pin: 0}):
            return {**dict(zip(others, levels)), pin: 1}
    raise AssertionError(f"no state of {cell} where {pin} alone makes Y")


def stays_low(cell, pin, library=LIBERTY):
    """Data pin levels with the pin alone high, where the function is false."""
    pins = list(limits(cell, library))
    levels = {name: int(name == pin) for name in pins}
    (output,) = [group for group in cell_group(cell, library).all("pin") if group.args == ["Y"]]
    function = output.attributes["function"].replace("&", " and ").replace("|", " or ")
    assert not eval(function, {}, {**levels, "CLK": 1}), f"{pin} alone makes Y of {cell}"
    return levels


def allowed(fall, setup, hold, row="true"):
    """What Liberty allows on Y for a fall at `fall` ps from the CLK rise, in a true or a false row."""
    if fall <= -setup:
        return "low"
    if fall >= HIGH + hold:
        return "held" if row == "true" else "low"
    return "x"


def cases():
    found = []
    for library, cell in WINDOWS:
        for pin, limit in limits(cell, library).items():
            setup, hold = limit["setup_rising"], limit["hold_falling"]
            offsets = dict(FALLS)
            offsets["setup inside"] = round(-setup + MARGIN)
            offsets["setup outside"] = round(-setup - MARGIN)
            offsets["hold inside"] = round(HIGH + hold - MARGIN)
            offsets["hold outside"] = round(HIGH + hold + MARGIN)
            for row in ("true", "false"):
                for name, fall in offsets.items():
                    name = name if row == "true" else f"false row, {name}"
                    marks = []
                    if fall > HIGH and allowed(fall, setup, hold, row) == "x":
                        marks = [pytest.mark.xfail(strict=True, reason="the body keeps Y low for a fall after "
                                                                       "CLK falls inside a positive hold; only "
                                                                       "$nochange flags it")]
                    found.append(pytest.param((library, cell), pin, name, fall, allowed(fall, setup, hold, row),
                                              marks=marks,
                                              id=f"{library.stem}-{cell}-{pin}-{name.replace(' ', '_')}"))
    return found


CASES_BY_CELL = {}
for case in cases():
    CASES_BY_CELL.setdefault(case.values[0], []).append(case.values[1:4])


def bench(library, cell):
    """Testbench text that runs every case of one cell and prints each change of Y in ps."""
    pins = list(limits(cell, library))
    events = []
    for slot, (pin, name, fall) in enumerate(CASES_BY_CELL[library, cell]):
        start = slot * SLOT
        state = stays_low(cell, pin, library) if name.startswith("false row") else alone(cell, pin, library)
        levels = " ".join(f"{name} = {level};" for name, level in state.items())
        events += [(start, 0, f"CLK = 0; {levels}"), (start + RISE, 1, "CLK = 1;"),
                   (start + RISE + fall, 2, f"{pin} = 0;"), (start + RISE + HIGH, 1, "CLK = 0;")]
    events.sort()
    lines = ["`timescale 1ns/1ps", "", "module window_bench;", "",
             f"  reg  {', '.join(pins)}, CLK;", "  wire Y;", "",
             f"  {cell} gate ({', '.join(f'.{name}({name})' for name in pins + ['CLK', 'Y'])});", "",
             "  always @(Y)", "    $display(\"Y %0t %b\", $realtime, Y);", "",
             "  initial begin", "    $timeformat(-12, 0, \"\", 1);"]
    now = 0
    for time, _, statement in events:
        lines.append(f"    #{(time - now) / 1000:.3f} {statement}")
        now = time
    lines += [f"    #{SLOT / 1000:.3f} $finish;", "  end", "", "endmodule", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def traces(models, tmp_path_factory):
    """Changes of Y, as (ps, level), of each cell's window bench, run with its path delays."""
    found = {}
    for library, cell in WINDOWS:
        model = models[cell] if library == LIBERTY else ROOT / "verilog" / f"{cell}.v"
        folder = tmp_path_factory.mktemp(f"{library.stem}_{cell}_windows")
        (folder / "bench.v").write_text(bench(library, cell))
        run([tool("iverilog"), "-g2012", "-gspecify", "-o", str(folder / "bench"), str(folder / "bench.v"),
             str(model)], folder)
        output = run([tool("vvp"), "-n", str(folder / "bench")], folder)
        found[library, cell] = [(int(time), level)
                                for time, level in re.findall(r"^Y (\d+) ([01xz])$", output, re.M)]
    return found


def seen(trace, slot, fall, row="true"):
    """What Y did in one slot: low, held or x, or its changes when none of those.

    In a true row Y must change in the evaluate before it is x."""
    start = slot * SLOT
    changes = [(time - start, level) for time, level in trace if start < time < start + SLOT]

    def level(at):
        return ([value for time, value in changes if time <= at] or ["0"])[-1]

    evaluate = [value for time, value in changes if RISE < time <= RISE + HIGH]
    if all(value == "0" for _, value in changes):
        return "low"
    if evaluate == ["1"] and "x" not in [value for _, value in changes] and level(SLOT) == "0":
        return "held"

    # A fall just before CLK falls reaches Y only after its path delay, so
    # the X may first show in the precharge; it must then last past CLK's
    # fall until Y falls.
    unknown = [time for time, value in changes if value == "x"]
    moved = bool(evaluate) or row != "true"
    if moved and unknown and unknown[0] > RISE + min(fall, 0) \
            and [value for time, value in changes if time >= unknown[0]] == ["x", "0"] \
            and changes[-1][0] > RISE + HIGH:
        return "x"
    return f"changes {changes}"


@pytest.mark.parametrize("cell, pin, name, fall, expected", cases())
def test_liberty_window(traces, cell, pin, name, fall, expected):
    slot = CASES_BY_CELL[cell].index((pin, name, fall))
    row = "false" if name.startswith("false row") else "true"
    assert seen(traces[cell], slot, fall, row) == expected


def test_windows_give_both_outcomes():
    outcomes = {case.values[2]: set() for case in cases()}
    for case in cases():
        if case.values[0][0] == LIBERTY:
            outcomes[case.values[2]].add(case.values[4])
    assert outcomes["0.3 before fall"] == {"held", "x"}
    assert {"held", "x"} <= outcomes["hold inside"] | outcomes["hold outside"]
    assert outcomes["false row, 0.3 before fall"] == {"low", "x"}
    assert {"low", "x"} <= outcomes["false row, hold inside"] | outcomes["false row, hold outside"]


# ----------------------------------------------------------------------
# Specify numbers
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_specify_numbers(models, cell):
    block = specify(models[cell])
    found = {
        "path":  {pin: (float(rise), float(fall)) for pin, rise, fall in PATH.findall(block)},
        "setup": {pin: float(setup) for pin, setup, _ in CHECK.findall(block)},
        "hold":  {pin: float(hold) for pin, _, hold in CHECK.findall(block)},
        "width": {edge: float(value) for edge, value in WIDTH.findall(block)},
    }
    assert found == EXPECTED[cell]

    # every number of the block is one of those above
    code = re.sub(r"//[^\n]*", "", block)
    numbers = re.findall(r"-?\d+\.\d+", code)
    assert len(numbers) == sum(2 if kind == "path" else 1
                               for kind, values in EXPECTED[cell].items() for _ in values)


def test_limits_keep_liberty_sign(models):
    lines = [line.strip() for line in specify(models["dg_oa21_1"]).splitlines() if line.strip().startswith("$nochange")]
    assert lines == ["$nochange(posedge CLK, negedge A, -0.0503, -0.3712, notifier);",
                     "$nochange(posedge CLK, negedge B, -0.0647, -0.2206, notifier);",
                     "$nochange(posedge CLK, negedge C,  0.0276,  0.0187, notifier);"]
    code = re.sub(r"//[^\n]*", "", specify(models["dg_oa21_1"]))
    assert not re.search(r"\$(setup|hold|setuphold)\(", code)


def test_rule_stated_once(models):
    block = specify(models["dg_and2_1"])
    comments = [line.strip() for line in block.splitlines() if "//" in line]
    assert all(line.startswith("//") for line in comments)
    assert len(comments) == 4
    assert block.count("index_1 point 2 and index_2 point 2") == 1
    assert "$setuphold" in block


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


@pytest.mark.parametrize("name, edge", [("no_rising_edge.lib", "rising_edge"),
                                        ("no_falling_edge.lib", "falling_edge")])
def test_missing_clock_arc(tmp_path, name, edge):
    error = refused(VERILOG / name, "dg_buf_1", tmp_path)
    assert error.group == f"pin(Y) timing(CLK, {edge})"
    assert str(error).endswith("no such timing group")


def test_combinational_clock_arc(tmp_path):
    error = refused(VERILOG / "combinational_clock.lib", "dg_buf_1", tmp_path)
    assert error.group == "pin(Y) timing(CLK, rising_edge)"
    assert "a combinational CLK arc is not read" in str(error)


def test_width_below_zero(tmp_path):
    error = refused(VERILOG / "negative_width.lib", "dg_buf_1", tmp_path)
    assert error.group == "pin(CLK) timing(CLK, min_pulse_width) rise_constraint"
    assert str(error).endswith("least width -0.0004 is below zero")
