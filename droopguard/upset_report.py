# ----------------------------------------------------------------------
# upset_report.py
# Critical charge and spacing report from a sign-off run.
# ----------------------------------------------------------------------

import json
import math
import sys
import tomllib
from pathlib import Path

from droopguard import characterise, cycle_bench, table, upset
from droopguard.droop_report import CONFIG, FEMTO, ReportError, bench_names, load, run_facts, simple_table
from droopguard.patterns import BenchError

SPACING = Path("build/spacing/spacing.json")

STUDY_KEYS   = ["cell", "corner", "vdd", "bound_c", "steps", "kit_cell", "pulses", "quiet", "estimate"]
SLICE_KEYS   = ["x_n_to_y_p_um", "brief"]
STACK_KEYS   = ["vss_edge_x_n_to_x_n_um", "vss_brief", "vdd_edge_x_p_to_x_p_um", "vdd_brief"]


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def floor(config):
    """The least critical charge that every *_critical_charge row asks for."""
    try:
        raw = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{config}: {error}") from error
    found = {row["min"] for row in raw.get("spec", []) if row.get("name", "").endswith("_critical_charge")}
    if len(found) != 1:
        raise ReportError(f"{config}: the critical charge rows give {sorted(found)}, not one floor")
    return found.pop()


def pulse(study, fall, path):
    for entry in study["pulses"]:
        if math.isclose(entry["fall_s"], fall, rel_tol=1e-9):
            return entry
    raise ReportError(f"{path}: no pulse of {fall * 1e12:g} ps")


def charge(entry):
    """fC of a strike, None above the bound."""
    return None if entry["upper_c"] is None else entry["upper_c"] * FEMTO


def text(value):
    return "above 100" if value is None else f"{value:.2f}"


def ratio(value, reference):
    if value is None or reference is None:
        return "-"
    return f"{value / reference:.2f}"


def kit(entry_pulse, polarity, path):
    """The kit output's charge struck with the same polarity."""
    found = [item for item in entry_pulse["reference"] if item["polarity"] == polarity]
    if len(found) != 1:
        raise ReportError(f"{path}: no kit reference struck {polarity}")
    return charge(found[0])


def softest(entries):
    """The strike of least charge; the first of equal ones."""
    found = [(charge(item), str(index)) for index, item in enumerate(entries) if charge(item) is not None]
    if not found:
        raise ReportError("no strike upsets at the bound")
    return entries[int(cycle_bench.least(found).where)]


def load_spacing(path, cells):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing; run python3 -m droopguard.spacing first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from error
    for cell in cells.values():
        keys = SLICE_KEYS if cell.kind == "domino" else STACK_KEYS if cell.kind == "stack" else []
        missing = [key for key in keys if key not in data.get(cell.name, {})]
        if missing:
            raise ReportError(f"{path}: {cell.name} has no {', '.join(missing)}")
    return data


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def heading(number, words):
    title = f"{number}. {words}"
    return ["", title, "=" * len(title), ""]


def corner_table(studies, central, corner, long_pulse, path):
    rows = []
    for name in central:
        study = studies[name, corner]
        short = pulse(study, upset.FALL, path)
        long = pulse(study, upset.LONG_FALL, path) if long_pulse else None
        for index, entry in enumerate(short["strikes"]):
            value = charge(entry)
            reference = kit(short, entry["polarity"], path)
            row = [name, entry["node"], entry["state"], entry["row"], entry["polarity"], entry["site"],
                   text(value), text(reference), ratio(value, reference)]
            if long:
                other = long["strikes"][index]
                if (other["node"], other["state"], other["row"]) != (entry["node"], entry["state"], entry["row"]):
                    raise ReportError(f"{path}: the strikes of the two pulses differ")
                value, reference = charge(other), kit(long, entry["polarity"], path)
                row += [text(value), text(reference), ratio(value, reference)]
            rows.append(row)
        for node in study["quiet"]:
            rows.append([name, node, "none", "-", "-", "-", "above 100", "-", "-"] + (["above 100", "-", "-"]
                                                                                      if long else []))
    header = ["cell", "node", "state", "row", "polarity", "struck at", "fC", "kit fC", "ratio"]
    if long_pulse:
        header += ["fC 200 ps", "kit fC 200 ps", "ratio 200 ps"]
    return simple_table(header, rows)


def write(run, spacing_path=SPACING, config=CONFIG):
    """The report text from a sign-off run folder and the spacing study."""
    run = Path(run)
    version, verdict, day = run_facts(run)
    corners = characterise.corner_names(config)
    benches = bench_names(config, "upset")
    limit = floor(config)
    _, cells = table.load()
    central = [name for name, cell in cells.items() if cell.kind == "domino"]
    absent = [name for name in central if name not in benches]
    if absent:
        raise ReportError(f"{config}: no upset bench for {', '.join(absent)}")
    studies = {}
    for name in central:
        for corner in corners:
            path = run / "spec" / benches[name] / corner / upset.STUDY
            studies[name, corner] = load(path, STUDY_KEYS)
            if (studies[name, corner]["cell"], studies[name, corner]["corner"]) != (name, corner):
                raise ReportError(f"{path}: a study of {studies[name, corner]['cell']} at "
                                  f"{studies[name, corner]['corner']}, not of {name} at {corner}")
    spaced = load_spacing(spacing_path, cells)
    long_corners = [corner for corner in corners if corner in upset.LONG_CORNERS]

    lines = [
        ".. " + "-" * 70,
        ".. upset.rst",
        ".. Critical charge and diffusion spacing of the central cells.",
        ".. " + "-" * 70,
        ".. Generated by droopguard.upset_report from a sign-off run and the spacing study; do not edit.",
        "",
        "===============",
        "Upset tolerance",
        "===============",
        *heading(1, "Runs"),
        f"Every critical charge below comes from one sign-off run, ``signoff run signoff/droopguard.toml`` "
        f"(signoff {version}, verdict {verdict}) of {day}, on the netlists that sign-off extracted with R and "
        f"C. The bench is ``droopguard.upset``, run by sign-off at {' and '.join(corners)}. The spacings come "
        f"from ``python3 -m droopguard.spacing`` on the GDS of the same build, which wrote ``{spacing_path}``. "
        f"The report was written by ``python3 -m droopguard.upset_report {run} {spacing_path} "
        f"reports/upset.rst``.",
        *heading(2, "Bench"),
        f"Each node is struck by a double-exponential current of {upset.RISE * 1e12:g} ps rise and "
        f"{upset.FALL * 1e12:g} ps fall time constant, {upset.STRIKE - upset.CLOCK_RISE:g} ns after CLK "
        f"rises, on its own instance of the extracted slice. Y drives one ``{upset.KIT_CELL}``. The current "
        "enters at the terminal of the node's largest diffusion of the struck polarity: an N+ diffusion "
        "collects electrons and pulls its node down, a P+ diffusion collects holes and pulls it up. A node "
        "is struck in every state in which such a pull moves it away from its stored level. In the "
        "precharged state CLK is high, X floats high on its keeper and Y is low, with the inputs of a false "
        "row. X and each internal node are struck in one row for each set of nodes that the node is joined "
        "to, where the foot does not ground it, so an internal node cut from X is struck too: pulled below "
        "ground, it turns on the device above it. In the evaluated state X is low and Y high, with the "
        "inputs of each weakest true row held high.",
        "",
        f"A strike upsets the slice when Y crosses VDD/2 after it, or when X ends the window "
        f"({upset.SETTLE:g} ns after ten fall time constants) on the other side of VDD/2. The critical "
        f"charge is the least upsetting charge, found by bisection from 0 to {upset.BOUND * FEMTO:g} fC in "
        f"{upset.STEPS} steps, so it lies within {upset.BOUND * FEMTO / 2 ** upset.STEPS:.3f} fC above the "
        f"greatest charge that held. A node that holds at {upset.BOUND * FEMTO:g} fC is given as above "
        f"100. The transient step is {upset.TIME_STEP}s. The kit reference is the output of "
        f"``{upset.KIT_CELL}`` from the kit's own schematic netlist (no wiring), loaded by one more, "
        "struck low on its PMOS drain and high on its NMOS drain in the same deck. Each ratio divides a "
        "node's charge by the kit output's of the same polarity.",
        *heading(3, "Softest node of each cell"),
        f"The row ``*_critical_charge`` asks for at least {limit:g} fC at the {upset.RISE * 1e12:g}/"
        f"{upset.FALL * 1e12:g} ps pulse on every node in its worst state. The following table gives the "
        "softest strike of each cell and corner.",
        "",
    ]
    rows = []
    for name in central:
        for corner in corners:
            short = pulse(studies[name, corner], upset.FALL, run)
            worst = softest(short["strikes"])
            value, reference = charge(worst), kit(short, worst["polarity"], run)
            rows.append([name, corner, worst["node"], worst["state"], worst["row"], worst["polarity"],
                         text(value), text(reference), ratio(value, reference), "met" if value >= limit else "missed"])
    lines += simple_table(["cell", "corner", "node", "state", "row", "polarity", "fC", "kit fC", "ratio", "row"],
                          rows)

    section = 4
    for corner in corners:
        long_pulse = corner in long_corners
        lines += heading(section, f"Critical charge at {corner}")
        lines += [f"The following table gives every strike at {corner}, in fC at the {upset.RISE * 1e12:g}/"
                  f"{upset.FALL * 1e12:g} ps pulse" + (f" and at {upset.RISE * 1e12:g}/"
                                                       f"{upset.LONG_FALL * 1e12:g} ps" if long_pulse else "")
                  + ". Nodes with no vulnerable state are given with state none.", ""]
        lines += corner_table(studies, central, corner, long_pulse, run)
        section += 1

    lines += heading(section, "Hand estimate")
    lines += ["The critical charge of X in its softest row is set beside a hand estimate from the extracted "
              "netlist. C_X is the wiring and device capacitance on X at X = VDD, V_M the level of X at which "
              "Y crosses VDD/2, and I_keep the keeper's current with X at V_M and Y low. The estimate is the "
              "least pulse charge that has taken C_X (VDD - V_M) off X, net of I_keep, by some time after the "
              "strike, given the share of the pulse delivered by then. The following table gives it for each "
              "cell, corner and pulse.", ""]
    rows = []
    for name in central:
        for corner in corners:
            study = studies[name, corner]
            estimate = study["estimate"]
            for item in estimate["charges"]:
                entry = pulse(study, item["fall_s"], run)
                struck = [strike for strike in entry["strikes"]
                          if strike["node"] == "x" and strike["state"] == "precharged"
                          and strike["row"] == estimate["row"]]
                if not struck:
                    raise ReportError(f"{run}: {name} {corner} has no strike of X in row {estimate['row']}")
                value = charge(struck[0])
                hand = item["charge_c"] * FEMTO
                rows.append([name, corner, estimate["row"], f"{estimate['capacitance_f'] * FEMTO:.2f}",
                             f"{estimate['switching_v']:.3f}", f"{estimate['keeper_a'] * 1e6:.2f}",
                             f"{item['fall_s'] * 1e12:g}", f"{hand:.2f}", text(value), ratio(value, hand)])
    lines += simple_table(["cell", "corner", "row", "C_X fF", "V_M V", "I_keep uA", "fall ps", "hand fC",
                           "simulated fC", "ratio"], rows)
    section += 1

    lines += heading(section, "Spacing of sensitive diffusions")
    lines += ["Each drain diffusion of X, Y and the internal nodes is found in the GDS by the node labels and "
              "tagged with its polarity and the state in which it collects upsetting charge. With X high and "
              "Y low, electrons on an N+ drain of X and holes on a P+ drain of Y together defeat the keeper, "
              "so that pair is measured in each slice. Spacings are edge to edge. The following table gives "
              "the least such spacing of each slice.", ""]
    rows = [[name, f"{spaced[name]['x_n_to_y_p_um']:.3f}", spaced[name]["brief"]] for name in central]
    lines += simple_table(["cell", "X N+ to Y P+ um", "pair, boxes in um"], rows)
    stacks = [name for name, cell in cells.items() if cell.kind == "stack"]
    lines += ["", "In a stack every second bit is mirrored, so neighbouring bits share a rail. Across a VSS "
              "rail the N+ drains of X of both bits face each other, and one particle can upset both. Across "
              "a VDD rail the P+ drains of X face each other, which are harmless while X is high; that "
              "spacing is given apart. The following table gives the least spacing across each kind of rail.",
              ""]
    rows = []
    for name in stacks:
        rows.append([name, "VSS", "X N+ to X N+", f"{spaced[name]['vss_edge_x_n_to_x_n_um']:.3f}",
                     spaced[name]["vss_brief"]])
        rows.append([name, "VDD", "X P+ to X P+", f"{spaced[name]['vdd_edge_x_p_to_x_p_um']:.3f}",
                     spaced[name]["vdd_brief"]])
    lines += simple_table(["stack", "rail", "pair kind", "um", "pair, boxes in um"], rows)
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m droopguard.upset_report RUN_FOLDER SPACING_JSON OUTPUT", file=sys.stderr)
        return 2
    try:
        text_out = write(argv[0], argv[1])
    except (ReportError, BenchError, characterise.CharacteriseError, table.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text_out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
