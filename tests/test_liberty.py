# ----------------------------------------------------------------------
# test_liberty.py
# Checks of the Liberty files written from records.
# ----------------------------------------------------------------------

import json
import shutil
import subprocess

import pytest

from droopguard import liberty

from conftest import CASES

RECORDS = CASES / "liberty"
CELL    = "dg_and2_1"


def record():
    return json.loads((RECORDS / "tt" / f"{CELL}.json").read_text())


def stage(folder, *records, corner="tt"):
    """Records written where write() looks for them."""
    for data in records:
        path = folder / corner / f"{data['cell']}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data))
    return folder


def run(tool, arguments):
    """Output of a reader, which must be installed."""
    assert shutil.which(tool), f"{tool} is not installed"
    result = subprocess.run([tool, *arguments], capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return output


# ----------------------------------------------------------------------
# Written file
# ----------------------------------------------------------------------

def test_read_by_sta_and_yosys(tmp_path):
    path = liberty.write("tt", [CELL], RECORDS, tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")

    for output in (run("sta", ["-no_init", "-no_splash", "-exit", str(script)]),
                   run("yosys", ["-p", f"read_liberty -lib {path}"])):
        assert "Warning" not in output and "Error" not in output and "ERROR" not in output, output


@pytest.mark.parametrize("corner, name", [
    ({"name": "tt", "process": "tt", "vdd": 1.2,  "temp": 25.0},  "droopguard_tt_1p20V_25C.lib"),
    ({"name": "ss", "process": "ss", "vdd": 1.08, "temp": 125.0}, "droopguard_ss_1p08V_125C.lib"),
    ({"name": "ff", "process": "ff", "vdd": 1.32, "temp": -40.0}, "droopguard_ff_1p32V_m40C.lib"),
])
def test_file_name(corner, name):
    assert liberty.file_name(corner) == name


def test_two_cells(tmp_path):
    second = record() | {"cell": "dg_and2_2"}
    stage(tmp_path, record(), second)
    text = liberty.write("tt", ["dg_and2_2", CELL], tmp_path, tmp_path / "lib").read_text()
    cells = [line.strip() for line in text.splitlines() if line.strip().startswith("cell (")]
    assert cells == ["cell (dg_and2_2) {", f"cell ({CELL}) {{"]
    assert text.count("lu_table_template (delay_5x5)") == 1


def test_written_file_parses_back(tmp_path):
    path = liberty.write("tt", [CELL], RECORDS, tmp_path)
    library = liberty.parse(path)
    (cell,) = library.all("cell")
    assert cell.args == [CELL]
    assert {pin.args[0] for pin in cell.all("pin")} == {"A", "B", "CLK", "Y"}


def test_garbled_liberty_is_refused(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text("library (cut) {\n  time_unit : \"1ns\"\n}\n")
    with pytest.raises(liberty.LibertyError, match="expected ';'"):
        liberty.parse(path)


def test_table_takes_its_template_index():
    library = liberty.parse(CASES / "verilog" / "no_hold.lib")
    (cell,) = library.all("cell")
    setup = next(group for group in cell.all("pin")[0].all("timing")
                 if group.attributes["timing_type"] == "setup_rising")
    (table,) = setup.all("fall_constraint")
    indices, values = liberty.table(table, library)
    assert indices == [[0.0186, 0.0966, 0.174]] * 2
    assert values[2] == [0.0362, 0.0346, 0.0321]
    assert liberty.table(table) == ([], values)


@pytest.mark.parametrize("text, fault", [
    ('index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4", "5, 6");', "do not match the index"),
    ('index_1 ("1, 2, 3"); values ("1, 2");', "do not match the index"),
    ('values ("1, 2", "3");', "unequal length"),
    ('values ("1, x");', "not numbers"),
    ('index_1 ("1, 2");', "no values"),
])
def test_broken_table_is_refused(tmp_path, text, fault):
    path = tmp_path / "table.lib"
    path.write_text(f"library (cut) {{\n  cell (c) {{\n    rise_power (t) {{ {text} }}\n  }}\n}}\n")
    (cell,) = liberty.parse(path).all("cell")
    with pytest.raises(ValueError, match=fault):
        liberty.table(cell.groups[0])


def test_hold_tables_take_their_own_index(tmp_path):
    library = liberty.parse(liberty.write("tt", [CELL], RECORDS, tmp_path))
    templates = {group.args[0] for group in library.all("lu_table_template")}
    assert set(templates) >= {"constraint_3x3", "hold_4x4"}
    (cell,) = library.all("cell")
    pin = next(group for group in cell.all("pin") if group.args == ["A"])
    tables = {timing.attributes["timing_type"]: timing.all("fall_constraint")[0] for timing in pin.all("timing")}
    assert tables["hold_falling"].args == ["hold_4x4"] and tables["setup_rising"].args == ["constraint_3x3"]
    indices, values = liberty.table(tables["hold_falling"], library)
    assert indices == [[0.006, 0.0186, 0.174, 0.6408]] * 2
    assert values[0] == [-0.01577, -0.01577, 0.01687, 0.11489]
    assert liberty.table(tables["setup_rising"], library)[0] == [[0.0186, 0.174, 0.6408]] * 2


# ----------------------------------------------------------------------
# Table lookup
# ----------------------------------------------------------------------

def test_lookup_between_and_beyond_the_points_against_a_hand_calculation():
    indices, values = [[1.0, 2.0, 4.0]], [10.0, 20.0, 0.0]
    assert liberty.lookup(indices, values, [1.5]) == pytest.approx(15.0)
    assert liberty.lookup(indices, values, [3.0]) == pytest.approx(10.0)
    assert liberty.lookup(indices, values, [0.0]) == pytest.approx(0.0)       # first segment on
    assert liberty.lookup(indices, values, [5.0]) == pytest.approx(-10.0)     # last segment on
    assert liberty.lookup(indices, values, [2.0]) == 20.0

    # Two indices: along the second, then the first
    table = [[0.0, 10.0], [100.0, 110.0]]
    assert liberty.lookup([[0.0, 1.0], [0.0, 2.0]], table, [0.25, 1.0]) == pytest.approx(30.0)
    assert liberty.lookup([[0.0, 1.0], [0.0, 2.0]], table, [2.0, -2.0]) == pytest.approx(190.0)


@pytest.mark.parametrize("indices, values, point, text", [
    ([[1.0, 2.0]],             [1.0, 2.0, 3.0],       [1.5],       "do not match"),
    ([[2.0, 1.0]],             [1.0, 2.0],            [1.5],       "strictly increasing"),
    ([[1.0]],                  [1.0],                 [1.0],       "two or more"),
    ([[1.0, 2.0]],             [1.0, float("nan")],   [1.5],       "not a number"),
    ([[1.0, 2.0]],             [1.0, 2.0],            [float("nan")], "not a number"),
    ([[1.0, 2.0]],             [1.0, 2.0],            [1.0, 1.0],  "a point of 2 values"),
    ([[1.0, 2.0], [1.0, 2.0]], [[1.0, 2.0]],          [1.0, 1.0],  "do not match"),
])
def test_lookup_refuses_a_broken_table(indices, values, point, text):
    with pytest.raises(ValueError, match=text):
        liberty.lookup(indices, values, point)


def test_small_leakage_is_kept(tmp_path):
    data = record()
    data["leakage"]["states"][0]["value_pw"] = 0.001
    stage(tmp_path, data)
    assert "value : 0.001;" in liberty.write("tt", [CELL], tmp_path, tmp_path / "lib").read_text()


def test_clock_edges_and_limits_are_written(tmp_path):
    library = liberty.parse(liberty.write("tt", [CELL], RECORDS, tmp_path))
    assert library.attributes["default_max_transition"] == "2.5074"
    assert library.attributes["default_max_capacitance"] == "0.3"
    cell = library.all("cell")[0]
    pins = {pin.args[0]: pin for pin in cell.all("pin")}
    assert pins["CLK"].attributes["clock"] == "true"
    assert "max_transition" not in pins["CLK"].attributes
    for pin in ("A", "B"):
        assert pins[pin].attributes["max_transition"] == "0.6408"
        assert "clock" not in pins[pin].attributes
    assert pins["Y"].attributes["max_capacitance"] == "0.108"

    # Evaluate and precharge as edge arcs, each with its own edge's tables
    arcs = {(timing.attributes["related_pin"].strip('"'), timing.attributes["timing_type"]): timing
            for timing in pins["Y"].all("timing")}
    assert set(arcs) == {("CLK", "rising_edge"), ("CLK", "falling_edge"),
                         ("A", "combinational_rise"), ("B", "combinational_rise")}
    rising, falling = arcs["CLK", "rising_edge"], arcs["CLK", "falling_edge"]
    assert [group.kind for group in rising.groups] == ["cell_rise", "rise_transition"]
    assert [group.kind for group in falling.groups] == ["cell_fall", "fall_transition"]
    assert "timing_sense" not in rising.attributes and "timing_sense" not in falling.attributes
    assert arcs["A", "combinational_rise"].attributes["timing_sense"] == "positive_unate"


def test_rebuild_identical(tmp_path):
    first = liberty.write("tt", [CELL], RECORDS, tmp_path / "first")
    second = liberty.write("tt", [CELL], RECORDS, tmp_path / "second")
    assert first.read_bytes() == second.read_bytes()


# ----------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------

def short_table(data):
    data["arcs"][0]["cell_rise"].pop()
    return [data]


def not_finite(data):
    data["pulse_width"]["low_ns"][1] = float("nan")
    return [data]


def other_index(data):
    second = json.loads(json.dumps(data)) | {"cell": "dg_and2_2"}
    second["index"]["load_pf"][-1] = 0.3
    return [data, second]


def other_corner(data):
    data["corner"]["name"] = "ss"
    return [data]


def edge_with_sense(data):
    data["arcs"][0]["timing_sense"] = "positive_unate"
    return [data]


def edge_from_input(data):
    data["arcs"][2]["timing_type"] = "rising_edge"
    del data["arcs"][2]["timing_sense"]
    return [data]


def combinational_without_sense(data):
    del data["arcs"][2]["timing_sense"]
    return [data]


def negative_leakage(data):
    data["leakage"]["states"][1]["value_pw"] = -63.6
    return [data]


def zero_leakage(data):
    data["leakage"]["states"][0]["value_pw"] = 0
    return [data]


def negative_cell_leakage(data):
    data["leakage"]["cell_pw"] = -0.01
    return [data]


def hold_on_the_setup_index(data):
    hold = next(entry for entry in data["constraints"] if entry["timing_type"] == "hold_falling")
    hold["fall_constraint"] = [row[1:] for row in hold["fall_constraint"][1:]]
    return [data]


def no_hold_index(data):
    del data["index"]["hold_slew_ns"]
    return [data]


def no_defaults(data):
    del data["defaults"]
    return [data]


def missing_default(data):
    del data["defaults"]["default_max_transition"]
    return [data]


def unknown_default(data):
    data["defaults"]["default_wire_load_mode"] = 1
    return [data]


@pytest.mark.parametrize("change, item", [
    (short_table,  r"arcs\[0\]\.cell_rise: expected 5x5 values, found 4x5"),
    (not_finite,   r"pulse_width\.low_ns\[1\]: nan is not finite"),
    (other_index,  r"index\.load_pf: dg_and2_2 differs from dg_and2_1"),
    (other_corner, r"corner\.name: ss is not the requested corner tt"),
    (edge_with_sense,             r"arcs\[0\]\.timing_sense: a rising_edge arc has no sense"),
    (edge_from_input,             r"arcs\[2\]\.related_pin: a rising_edge arc starts at CLK"),
    (combinational_without_sense, r"arcs\[2\]\.timing_sense"),
    (negative_leakage,            r"leakage\.states\[1\]\.value_pw: -63\.6 is not above zero"),
    (zero_leakage,                r"leakage\.states\[0\]\.value_pw: 0 is not above zero"),
    (negative_cell_leakage,       r"leakage\.cell_pw: -0\.01 is not above zero"),
    (hold_on_the_setup_index,     r"constraints\[1\]\.fall_constraint: expected 4x4 values, found 3x3"),
    (no_hold_index,               r"index\.hold_slew_ns: missing"),
    (no_defaults,                 r"defaults"),
    (missing_default,             r"defaults\.default_max_transition"),
    (unknown_default,             r"defaults\.default_wire_load_mode: is not a Liberty default"),
])
def test_refused(tmp_path, change, item):
    records = change(record())
    stage(tmp_path, *records)
    with pytest.raises(liberty.LibertyError, match=item):
        liberty.write("tt", [data["cell"] for data in records], tmp_path, tmp_path / "lib")


def test_missing_record(tmp_path, capsys):
    with pytest.raises(liberty.LibertyError, match=r"dg_none\.json: file"):
        liberty.write("tt", ["dg_none"], RECORDS, tmp_path)
    assert liberty.main(["tt", "dg_none", "--records", str(RECORDS), "--out", str(tmp_path)]) == 1
    assert "dg_none.json" in capsys.readouterr().err


def test_garbled_record(tmp_path):
    path = tmp_path / "tt" / f"{CELL}.json"
    path.parent.mkdir()
    path.write_text('{"cell": "dg_and2_1", "arcs": [')
    with pytest.raises(liberty.LibertyError, match=r"dg_and2_1\.json: json: not valid JSON"):
        liberty.write("tt", [CELL], tmp_path, tmp_path / "lib")
