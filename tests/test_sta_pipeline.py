# ----------------------------------------------------------------------
# test_sta_pipeline.py
# OpenSTA on kit flops, a domino cascade and kit latches.
# ----------------------------------------------------------------------

import re

import pytest

from droopguard import characterise, cycle_bench, liberty

from conftest import CASES, ROOT, run_sta

PIPELINE = CASES / "sta_pipeline"
LIBERTY  = ROOT / "lib" / "droopguard_ss_1p08V_125C.lib"
STAGES   = {"stage_1": "dg_and3_1", "stage_2": "dg_oa21_1", "stage_3": "dg_oa211_1"}
SECTIONS = ("pulse width", "electrical", "clock pins", "end")

VIOLATION = re.compile(r"^Pin: (\S+)\nCheck: sequential_clock_pulse_width\n(.*?)slack \((VIOLATED|MET)\)",
                       re.S | re.M)
REQUIRED  = re.compile(r"^\s*([-\d.]+)\s+required pulse width \((high|low)\)", re.M)
LIMIT     = re.compile(r"^(\S+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+) \(VIOLATED\)$", re.M)
CLOCK_PIN = re.compile(r"^(\S+) is_clock ([01])$", re.M)


def sta(high_ns, y1_load_pf=0.0, domino=LIBERTY):
    """Sections of the pipeline's report at ss, by title."""
    settings = {
        "KIT_LIBERTY":    str(characterise.kit_library(characterise.load_corner("ss"))),
        "DOMINO_LIBERTY": str(domino),
        "PIPELINE":       str(PIPELINE / "pipeline.v"),
        "HIGH_NS":        f"{high_ns:g}",
        "Y1_LOAD_PF":     f"{y1_load_pf:g}",
    }
    return sections(run_sta(PIPELINE / "pipeline.tcl", settings))


def sections(output):
    """Report text split at its '== title' lines; every title must be there."""
    found = {}
    parts = re.split(r"^== (.+)$", output, flags=re.M)
    for title, text in zip(parts[1::2], parts[2::2]):
        found[title] = text
    missing = [title for title in SECTIONS if title not in found]
    assert not missing, f"report sections missing: {missing}\n{output}"
    return found


def pulse_checks(text):
    """Pin, required width, edge and verdict of each pulse-width check."""
    checks = []
    for pin, body, verdict in VIOLATION.findall(text):
        required = REQUIRED.search(body)
        assert required, body
        checks.append((pin, float(required.group(1)), required.group(2), verdict))
    listed = text.count("Pin: ")
    assert len(checks) == listed, f"{listed} pins listed, {len(checks)} read\n{text}"
    return checks


def high_width(cell):
    """Least CLK high width of the cell at ss, at the first CLK slew."""
    return cycle_bench.pulse_widths(liberty.parse(LIBERTY), cell, LIBERTY)[0].high


# ----------------------------------------------------------------------
# Pulse widths
# ----------------------------------------------------------------------

def test_short_high_phase_breaks_the_and3_width():
    checks = pulse_checks(sta(1.0)["pulse width"])
    pins = {pin: (required, edge, verdict) for pin, required, edge, verdict in checks}
    assert "stage_1/CLK" in pins
    required, edge, verdict = pins["stage_1/CLK"]
    assert (edge, verdict) == ("high", "VIOLATED")
    assert required == pytest.approx(high_width("dg_and3_1"), abs=0.01)


def test_long_high_phase_meets_every_width():
    assert pulse_checks(sta(1.6)["pulse width"]) == []


def test_clock_ends_at_the_domino_clock_pins():
    pins = dict(CLOCK_PIN.findall(sta(1.6)["clock pins"]))
    assert len(pins) == 8
    for stage in STAGES:
        assert pins[f"{stage}/CLK"] == "1"
        assert pins[f"{stage}/Y"] == "0"
    assert pins["stage_2/A"] == pins["stage_3/A"] == "0"


# ----------------------------------------------------------------------
# Output limits
# ----------------------------------------------------------------------

def test_nominal_loads_meet_the_limits():
    assert LIMIT.findall(sta(1.6)["electrical"]) == []


def test_load_past_max_capacitance_is_listed():
    rows = LIMIT.findall(sta(1.6, y1_load_pf=0.109)["electrical"])
    capacitance = [row for row in rows if row[0] == "stage_1/Y" and float(row[1]) == pytest.approx(0.11, abs=0.005)]
    assert capacitance, rows
    assert float(capacitance[0][2]) == pytest.approx(0.109, abs=0.005)


def test_load_just_inside_max_capacitance_is_not_listed():
    rows = LIMIT.findall(sta(1.6, y1_load_pf=0.1)["electrical"])
    assert not [row for row in rows if row[0] == "stage_1/Y"], rows


# ----------------------------------------------------------------------
# Report reader
# ----------------------------------------------------------------------

def test_report_without_its_last_section_fails():
    with pytest.raises(AssertionError, match="sections missing"):
        sections("== pulse width\n== electrical\n== clock pins\n")


def test_pulse_check_without_its_width_fails():
    text = "Pin: stage_1/CLK\nCheck: sequential_clock_pulse_width\n  1.00 actual pulse width\n -0.38 slack (VIOLATED)\n"
    with pytest.raises(AssertionError):
        pulse_checks(text)
