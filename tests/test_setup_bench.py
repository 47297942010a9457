# ----------------------------------------------------------------------
# test_setup_bench.py
# Liberty setup applied again in the fastest-discharging state.
# ----------------------------------------------------------------------

import pytest

from droopguard import characterise, liberty, setup_bench, spice, table, waveform

from conftest import CASES, ROOT

LIBERTY = ROOT / "lib" / "droopguard_tt_1p20V_25C.lib"
CONFIG  = ROOT / "signoff" / "droopguard.toml"
GARBLED = CASES / "setup_bench"
VDD     = 1.2
SHORT   = 0.04     # ns short of the setup, where Y or X must pass its level
NEAR    = 0.05     # share of VDD by which the binding level may clear its bound at the setup


@pytest.fixture(scope="module")
def oa21(cells):
    return table.find(cells, "dg_oa21_1")


@pytest.fixture(scope="module")
def edges():
    return characterise.Edges(waveform.load(ROOT / "signoff" / "waveform.toml"), characterise.thresholds(LIBERTY))


def header(folder, vdd=VDD):
    path = folder / "header.spice"
    path.write_text("\n".join(spice.header("tt", 25, vdd) + [""]))
    return path


# ----------------------------------------------------------------------
# Liberty and settings
# ----------------------------------------------------------------------

def test_setup_table_of_the_oa21_is_read():
    library = liberty.parse(LIBERTY)
    data, clock, values = setup_bench.setup_table(library, "dg_oa21_1", "C", LIBERTY)
    assert data == clock == characterise.CONSTRAINT_SLEWS
    assert len(values) == 3 and all(len(row) == 3 for row in values)


@pytest.mark.parametrize("case, text", [
    ("no_setup.lib", "no setup_rising"),
    ("short_row.lib", "unequal length"),
    ("word_value.lib", "not numbers"),
])
def test_broken_setup_table_fails(case, text):
    library = liberty.parse(GARBLED / case)
    with pytest.raises(setup_bench.BenchError, match=text):
        setup_bench.setup_table(library, "dg_case_1", "A", GARBLED / case)


def test_missing_pin_fails():
    library = liberty.parse(LIBERTY)
    with pytest.raises(setup_bench.BenchError, match="no pin D"):
        setup_bench.setup_table(library, "dg_oa21_1", "D", LIBERTY)


def test_unconfigured_corner_fails(monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(characterise.CharacteriseError, match="not configured"):
        setup_bench.corner_library("ff", "dg_oa21_1", CONFIG)
    with pytest.raises(setup_bench.BenchError, match="holds dg_nor4_1"):
        setup_bench.corner_library("tt", "dg_nor4_1", CONFIG)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(spice.SimulationError, match="SIGNOFF_VDD"):
        spice.signoff_settings(setup_bench.SETTINGS)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2 V")
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.signoff_settings(["SIGNOFF_VDD"])
    assert setup_bench.main(["dg_oa21_1", "C"]) == 1


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def test_falling_edge_crosses_half_at_the_setup(oa21, edges):
    setup, slew = 0.0672, 0.174
    text = setup_bench.deck(oa21, "C", slew, slew, setup, edges, VDD, "h.spice", "n.spice")
    _, _, clock, _ = characterise.setup_timing(edges, slew, slew)
    source = next(line for line in text.splitlines() if line.startswith("Vc "))
    points = source[source.index("PWL(") + 4:-1].split()
    pairs = [(float(time.rstrip("n")), float(level)) for time, level in zip(points[2::2], points[3::2])]
    crossing = next(t0 + (t1 - t0) * (v0 - VDD / 2) / (v0 - v1)
                    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]) if v0 >= VDD / 2 > v1)
    assert crossing == pytest.approx(clock - setup, abs=1e-4)
    assert "Xcell high high c clk y vdd vss dg_oa21_1" in text


def test_side_inputs_sit_at_the_supply(oa21, edges):
    """The side inputs are tied to a source at the very supply of the cell."""
    text = setup_bench.deck(oa21, "C", 0.174, 0.174, 0.0672, edges, VDD, "h.spice", "n.spice")
    sources = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("V")}
    assert sources["Vdd"] == ["vdd", "0", "{vdd}"]
    assert sources["Vhigh"] == ["high", "0", "{vdd}"]
    cell = next(line.split() for line in text.splitlines() if line.startswith("Xcell "))
    assert cell[1:3] == ["high", "high"]


def test_c_falling_at_and_short_of_its_setup(oa21, edges, built, tmp_path):
    """One grid point at tt: the Liberty setup keeps Y low and X up, with
    the binding level close to its bound; 40 ps less does not."""
    netlist = built("build/extracted/dg_oa21_1.spice")
    library = liberty.parse(LIBERTY)
    _, _, values = setup_bench.setup_table(library, "dg_oa21_1", "C", LIBERTY)
    slew = characterise.CONSTRAINT_SLEWS[1]
    found = []
    for shift in (0.0, SHORT):
        folder = tmp_path / f"shift_{shift:g}"
        folder.mkdir()
        levels = setup_bench.levels(oa21, "C", [slew], [slew], [[values[1][1] - shift]], edges, VDD,
                                    header(tmp_path), netlist, folder)
        found.append(levels[slew, slew])
    at_setup, short = found
    assert at_setup["y_peak"] <= characterise.GLITCH_LEVEL
    assert at_setup["x_least"] >= characterise.KEPT_LEVEL
    assert (at_setup["x_least"] - characterise.KEPT_LEVEL <= NEAR
            or characterise.GLITCH_LEVEL - at_setup["y_peak"] <= NEAR)
    assert short["y_peak"] > characterise.GLITCH_LEVEL or short["x_least"] < characterise.KEPT_LEVEL
