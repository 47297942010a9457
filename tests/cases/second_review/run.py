# ----------------------------------------------------------------------
# run.py
# Runs the second review's case decks and bisections.
# ----------------------------------------------------------------------

import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from droopguard import spice

HERE  = Path(__file__).resolve().parent
ROOT  = HERE.parents[2]
BUILD = ROOT / "build" / "second_review"

# Name: (process, VDD, temperature)
CORNERS = {
    "tt":     ("tt", 1.20, 25),
    "ss":     ("ss", 1.08, 125),
    "tt 125": ("tt", 1.20, 125),
}

STEPS   = 8
WORKERS = 4

SimulationError = spice.SimulationError


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

def schematic(cell, extra=()):
    """The cell's CDL as an ngspice netlist, with the kit's devices as X instances."""
    source = ROOT / "build" / "cdl" / f"{cell}.cdl"
    if not source.is_file():
        raise SimulationError(f"{source} is missing; run make first")
    lines = [f"* {cell}, from {source.relative_to(ROOT)}"]
    for line in source.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if line.upper().startswith(".ENDS"):
            lines += extra
        if line[0] in "Mm":
            line = "X" + line[1:]
        lines.append(line)
    return "\n".join(lines) + "\n"


def extracted(cell):
    source = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not source.is_file():
        raise SimulationError(f"{source} is missing; run make extract first")
    return source.read_text()


# NMOS from x to n3 gated by Y, tried in case 1 on the schematic only
PULL_DOWN = "XHOLD x Y n3 VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1"

NETLISTS = {
    ("dg_and3_1", "sch"):      lambda: schematic("dg_and3_1"),
    ("dg_and3_1", "ext"):      lambda: extracted("dg_and3_1"),
    ("dg_and3_1", "sch+hold"): lambda: schematic("dg_and3_1", [PULL_DOWN]),
    ("dg_oa21_1", "sch"):      lambda: schematic("dg_oa21_1"),
}


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def configure(deck, corner, parameters):
    """The deck with the corner's model section, temperature and parameters."""
    process, vdd, temperature = CORNERS[corner]
    values = dict(parameters, vdd=vdd)
    lines = []
    for line in deck.splitlines():
        words = line.split()
        if line.startswith(".lib cornerMOSlv.lib"):
            line = f".lib cornerMOSlv.lib mos_{process}"
        elif line.startswith(".temp"):
            line = f".temp {temperature}"
        elif line.startswith(".param") and len(words) == 2:
            name = words[1].split("=")[0]
            if name in values:
                line = f".param {name}={values.pop(name):.9g}"
        lines.append(line)
    if values:
        raise SimulationError(f"the deck has no .param for {', '.join(values)}")
    return "\n".join(lines) + "\n"


def simulate(deck, cell, netlist, corner, parameters, where):
    """One ngspice run in its own folder under build/second_review."""
    run = BUILD / where
    run.mkdir(parents=True, exist_ok=True)
    (run / "dut.spice").write_text(NETLISTS[cell, netlist]())
    text = (HERE / deck).read_text()
    if "nor4_sch.spice" in text:
        shutil.copy(HERE / "nor4_sch.spice", run)
    (run / "run.sp").write_text(configure(text, corner, parameters))
    names = re.findall(r"^\.meas\s+tran\s+(\w+)", text, re.MULTILINE | re.IGNORECASE)
    return spice.run_deck(run / "run.sp", run, [name.lower() for name in names])


def bisect(low, high, passes, where):
    """Passing end of low to high after STEPS halvings; both ends are run first."""
    low_passes = passes(low, where / "low")
    if passes(high, where / "high") == low_passes:
        raise SimulationError(f"{where}: both ends of {low:g} to {high:g} give the same outcome")
    for step in range(STEPS):
        middle = (low + high) / 2
        if passes(middle, where / f"step{step}") == low_passes:
            low = middle
        else:
            high = middle
    return low if low_passes else high


def folder(case, name, corner, *parts):
    return Path(f"case{case}", f"{name}_{corner}".replace(" ", "_").replace("+", "_"), *parts)


def volts(*values):
    return " / ".join(f"{value:.3f}" for value in values)


def picoseconds(*values):
    return " / ".join(f"{value * 1e12:.1f}" for value in values)


# ----------------------------------------------------------------------
# Case 1: X floats after the inputs fall
# ----------------------------------------------------------------------

CASE1 = "case1_float.sp"


def case1(netlist, corner):
    found = simulate(CASE1, "dg_and3_1", netlist, corner, {}, folder(1, netlist, corner))
    vdd = CORNERS[corner][1]
    row = (CASE1, "dg_and3_1", netlist, corner)
    below = f"yes, at {found['y_low_at'] * 1e6:.2f} us" if found["y_below"] else "no"
    return [
        row + ("X at 1 / 5 / 10 us (V)", volts(found["x_1u"], found["x_5u"], found["x_10u"])),
        row + ("Y at 1 / 5 / 10 us (V)", volts(found["y_1u"], found["y_5u"], found["y_10u"])),
        row + ("Y below VDD/2", below),
        row + ("inputs held: highest X (uV)", f"{found['x_held_max'] * 1e6:.1f}"),
        row + ("inputs held: Y below VDD (uV)", f"{(vdd - found['y_held_min']) * 1e6:.1f}"),
    ]


def case1_pull_down(corner):
    netlist = "sch+hold"
    found = simulate(CASE1, "dg_and3_1", netlist, corner, {}, folder(1, netlist, corner))
    row = (CASE1, "dg_and3_1", netlist, corner)
    return [
        row + ("inputs falling: highest X (uV)", f"{found['x_fall_max'] * 1e6:.1f}"),
        row + ("inputs falling: Y at 10 us (V)", volts(found["y_10u"])),
    ]


# ----------------------------------------------------------------------
# Case 2: an input that meets a hold from CLK rising
# ----------------------------------------------------------------------

CASE2 = "case2_hold.sp"
LOADS = (5e-15, 20e-15, 100e-15)


def case2_run(netlist, parameters, where):
    return simulate(CASE2, "dg_and3_1", netlist, "tt", parameters, where)


def least_a_fall(netlist, load):
    """Least A fall with Y at 0.9 VDD or above at the end, A = B = C = 1 at CLK."""
    vdd = CORNERS["tt"][1]

    def passes(afall, where):
        found = case2_run(netlist, {"afall": afall, "cstart": 1, "load": load}, where)
        return found["y_end"] >= 0.9 * vdd

    return bisect(0, 300e-12, passes, folder(2, netlist, "tt", f"bisect_{load * 1e15:.0f}f"))


def case2(netlist):
    row = (CASE2, "dg_and3_1", netlist, "tt")
    found = case2_run(netlist, {"afall": 100e-12, "cstart": 0, "crise": 300e-12},
                      folder(2, netlist, "tt", "c_late"))
    rows = [row + ("C rising late: Y peak / end (mV)",
                   f"{found['y_peak'] * 1e3:.1f} / {found['y_end'] * 1e3:.1f}")]

    least = [least_a_fall(netlist, load) for load in LOADS]
    rows.append(row + ("least A fall at 5 fF (ps)", picoseconds(least[0])))

    for load in LOADS:
        found = case2_run(netlist, {"afall": least[0], "cstart": 1, "load": load},
                          folder(2, netlist, "tt", f"at_{load * 1e15:.0f}f"))
        rows.append(row + (f"Y at {load * 1e15:.0f} fF: peak / end (V)",
                           volts(found["y_peak"], found["y_end"])))

    rows.append(row + ("least A fall at 20 / 100 fF (ps)", picoseconds(*least[1:])))
    return rows


# ----------------------------------------------------------------------
# Case 3: a short CLK low phase
# ----------------------------------------------------------------------

CASE3 = "case3_precharge.sp"


def case3_run(netlist, corner, width, where):
    found = simulate(CASE3, "dg_and3_1", netlist, corner, {"width": width}, where)
    if found["y_true"] < 0.9 * CORNERS[corner][1]:
        raise SimulationError(f"{CASE3}, {netlist} {corner}: the true evaluate left Y at "
                              f"{found['y_true']:.3f} V")
    return found


def precharged(found, corner):
    """X at 0.95 VDD by CLK rising, then no more than 0.1 VDD below that."""
    vdd = CORNERS[corner][1]
    return found["x_rise"] >= 0.95 * vdd and found["x_rise"] - found["x_min"] <= 0.1 * vdd


def case3(netlist, corner):
    def passes(width, where):
        return precharged(case3_run(netlist, corner, width, where), corner)

    least = bisect(50e-12, 400e-12, passes, folder(3, netlist, corner, "bisect"))
    found = case3_run(netlist, corner, least, folder(3, netlist, corner, "least"))
    row = (CASE3, "dg_and3_1", netlist, corner)
    return [
        row + ("least CLK low width (ps)", picoseconds(least)),
        row + ("at least width: X / Y at CLK rise (V)", volts(found["x_rise"], found["y_rise"])),
    ]


def case3_short(netlist, corner, width):
    where = folder(3, netlist, corner, f"width_{width * 1e12:.0f}p")
    found = case3_run(netlist, corner, width, where)
    row = (CASE3, "dg_and3_1", netlist, corner)
    return [row + (f"width {width * 1e12:.0f} ps: X at CLK rise / least Y after (V)",
                   volts(found["x_rise"], found["y_min"]))]


# ----------------------------------------------------------------------
# Case 4: parallel inputs falling together
# ----------------------------------------------------------------------

CASE4 = "case4_setup.sp"

# Prefix of each cell's measures in the deck
CASE4_CELLS = {
    "nor4_sch":  "nor",
    "dg_oa21_1": "oa",
}


def case4_run(corner, tfall, group, where):
    return simulate(CASE4, "dg_oa21_1", "sch", corner, {"tfall": tfall, "group": group}, where)


def case4(cell, corner):
    prefix = CASE4_CELLS[cell]
    vdd = CORNERS[corner][1]

    # Setup met while the Y glitch stays within 0.1 VDD
    def passes(tfall, where):
        found = case4_run(corner, tfall, 0, where)
        return found[f"{prefix}_y_peak"] <= 0.1 * vdd

    setup = bisect(-100e-12, 300e-12, passes, folder(4, cell, corner, "bisect"))
    single = case4_run(corner, setup, 0, folder(4, cell, corner, "single"))
    group = case4_run(corner, setup, 1, folder(4, cell, corner, "group"))

    row = (CASE4, cell, "sch", corner)
    ending = "Y latched high" if group[f"{prefix}_y_end"] > vdd / 2 else "Y returns to 0"
    return [
        row + ("setup of one input (ps)", f"{setup * 1e12:+.1f}"),
        row + ("one input: Y peak / least X (V)",
               volts(single[f"{prefix}_y_peak"], single[f"{prefix}_x_min"])),
        row + ("group: Y peak / least X (V)",
               volts(group[f"{prefix}_y_peak"], group[f"{prefix}_x_min"]) + f", {ending}"),
    ]


# ----------------------------------------------------------------------
# All cases in the order of the report
# ----------------------------------------------------------------------

JOBS = [
    lambda: case1("sch", "ss"),
    lambda: case1("ext", "ss"),
    lambda: case1("sch", "tt 125"),
    lambda: case1("ext", "tt 125"),
    lambda: case1_pull_down("ss"),
    lambda: case1_pull_down("tt 125"),
    lambda: case2("sch"),
    lambda: case2("ext"),
    lambda: case3("sch", "tt"),
    lambda: case3("sch", "ss"),
    lambda: case3("ext", "tt"),
    lambda: case3("ext", "ss"),
    lambda: case3_short("ext", "tt", 50e-12),
    lambda: case3_short("ext", "ss", 80e-12),
    lambda: case4("nor4_sch", "tt"),
    lambda: case4("nor4_sch", "ss"),
    lambda: case4("dg_oa21_1", "tt"),
    lambda: case4("dg_oa21_1", "ss"),
]

HEADER = ("Deck", "Cell", "Netlist", "Corner", "Figure", "Value")


def main():
    shutil.rmtree(BUILD, ignore_errors=True)
    executor = ThreadPoolExecutor(WORKERS)
    try:
        rows = [row for result in executor.map(lambda job: job(), JOBS) for row in result]
    except SimulationError as error:
        executor.shutdown(cancel_futures=True)
        sys.exit(f"second_review: {error}")
    executor.shutdown()

    widths = [max(len(str(row[column])) for row in rows + [HEADER]) for column in range(len(HEADER))]
    for row in [HEADER] + rows:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())


if __name__ == "__main__":
    main()
