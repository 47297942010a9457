# ----------------------------------------------------------------------
# upset.py
# Critical charge of every node of a slice.
# ----------------------------------------------------------------------

import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from droopguard import cycle_bench, droop_bench, extracted, keeper_bench, patterns, spice, table
from droopguard.patterns import BenchError
from droopguard.setup_bench import SETTINGS

STUDY = "upset_study.json"
FEMTO = 1e15

# ----------------------------------------------------------------------
# Pulse, search and timeline
# ----------------------------------------------------------------------

RISE         = 5e-12       # s, rise time constant of the collected current
FALL         = 50e-12      # s, fall time constant of the judged pulse
LONG_FALL    = 200e-12     # s, fall time constant of the reported pulse
LONG_CORNERS = ("tt",)     # corners that also run the reported pulse
BOUND        = 100e-15     # C, upper end of every search
STEPS        = 10          # bisection steps below the bound, 0.098 fC apart

CLOCK_RISE   = 0.2         # ns; X is precharged at the operating point
CLOCK_EDGE   = 0.05        # ns
STRIKE       = 1.2         # ns, 1 ns into the evaluate
SETTLE       = 1.0         # ns after ten fall time constants
TIME_STEP    = "5p"        # print step and largest step; the pulse takes smaller ones
STATE_LEVEL  = 0.1         # share of VDD: a node is within this of its rail before the strike
AHEAD        = 0.02        # ns before the strike at which the state is read

# Kit reference: the output of an inverter loaded by a second one
KIT_CELL     = "sg13g2_inv_1"
KIT_NETLIST  = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


# ----------------------------------------------------------------------
# Strikes
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Strike:
    """One node struck in one state, at one diffusion."""
    node:     str      # net struck; out for the kit cell
    state:    str      # precharged or evaluated; low or high for the kit cell
    row:      str      # input levels in input order
    polarity: str      # n+ collects electrons and pulls the node down, p+ collects holes and pulls it up
    site:     str      # the diffusion struck
    piece:    str      # its node inside the instance

    @property
    def pulls_down(self):
        return self.polarity == "n+"

    @property
    def output_high(self):
        """Y (or the kit cell's output) high in this state."""
        return self.state in ("evaluated", "high")

    def text(self):
        return f"{self.node} {self.state} {self.row} {self.polarity}"


def site_of(diffusion):
    """Device, terminal and gate of a diffusion; the polarity gives the model."""
    device = diffusion.device
    return f"{device.name} {diffusion.terminal} (gate {device.gate})"


def struck_diffusion(found, node, polarity, cell):
    """The largest diffusion of a polarity on a net; the first by device name of equal ones."""
    mine = [item for item in found if item.net == node and item.polarity == polarity]
    if not mine:
        return None
    for item in mine:
        if not math.isfinite(item.area) or item.area <= 0:
            raise BenchError(f"{cell.name}: diffusion {site_of(item)} has area {item.area:g}")
    return min(mine, key=lambda item: (-item.area, item.device.name, item.terminal))


def floating_rows(cell, node):
    """One false row for each distinct set of nodes that a node is joined to while the foot does not ground it.

    An internal node cut from X is struck too: pulled below ground, it
    turns on the device above it, whose gate is low, and X discharges."""
    found = {}
    for row in patterns.staying_low(cell):
        reached, grounded = patterns.group(cell, row, node)
        if grounded and node == "x":
            raise BenchError(f"{cell.name}: row {row.text()} reaches the foot but evaluates false")
        if not grounded:
            found.setdefault(frozenset(reached), row)
    return list(found.values())


def strikes(cell, nets, found):
    """Every node in every state in which it can be upset, and the nodes with no such state.

    A node is struck where a diffusion of it can pull it away from its
    stored level: X and every internal node that the foot does not ground
    while X floats high, X and the precharged nodes low after a true
    evaluate, and Y either way. The evaluated states are the weakest
    conducting rows, in which every high input is needed."""
    nodes = [nets.dynamic, *cell.nodes, "Y"]
    nets_found = {item.net for item in found}
    missing = [node for node in nodes if node not in nets_found]
    if missing:
        raise BenchError(f"{cell.name}: the extracted netlist has no diffusion on {', '.join(missing)}")
    evaluated = patterns.weakest(cell)
    if not patterns.staying_low(cell) or not evaluated:
        raise BenchError(f"{cell.name} has no false row or no conducting row")

    wanted = []
    for node in [nets.dynamic, *cell.nodes]:
        start = "x" if node == nets.dynamic else node
        wanted += [(node, "precharged", row, "n+") for row in floating_rows(cell, start)]
    wanted.append(("Y", "precharged", patterns.staying_low(cell)[0], "p+"))
    for row in evaluated:
        wanted += [(node, "evaluated", row, "p+") for node in [nets.dynamic, *cell.nodes]]
        wanted.append(("Y", "evaluated", row, "n+"))

    result = []
    for node, state, row, polarity in wanted:
        diffusion = struck_diffusion(found, node, polarity, cell)
        if diffusion is not None:
            result.append(Strike(node, state, row.tag, polarity, site_of(diffusion), diffusion.node))
    quiet = [node for node in nodes if not any(item.node == node for item in result)]
    return result, quiet


def references():
    """The kit inverter's output low (struck on its PMOS drain) and high (on its NMOS drain)."""
    return [Strike("out", "low", "1", "p+", f"PMOS drain of {KIT_CELL}", "out"),
            Strike("out", "high", "0", "n+", f"NMOS drain of {KIT_CELL}", "out")]


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def kit_netlist():
    path = spice.kit_root() / KIT_NETLIST
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


def window(fall):
    """Strike and end of the judged window, in ns."""
    return STRIKE, STRIKE + 10 * fall * 1e9 + SETTLE


def source(name, strike, charge, node):
    """Double-exponential current: the integral of the EXP source with equal delays is its peak times (fall - rise)."""
    ends = f"{node} vss" if strike.pulls_down else f"vdd {node}"
    return f"{name} {ends} EXP(0 {{{charge}/(tf-tr)}} {STRIKE}n {{tr}} {STRIKE}n {{tf}})"


def deck(cell, nets, planned, reference, header, corner):
    """One deck of every strike of a cell at one corner, each on its own instance."""
    name = f"upset_{cell.name}"
    lines = [
        f"{name}: {cell.name} at {corner}",
        "* " + "-" * 70,
        f"* {name}.{corner}.sp",
        "* Generated by droopguard.upset from the cell table and the extracted netlist; do not edit.",
        "* " + "-" * 70,
        "",
        *header,
        f".include {kit_netlist()}",
        "",
        f".param tr={RISE:g} tf={FALL:g}",
        *[f".param q{index}=0" for index in range(len(planned))],
        *[f".param qr{index}=0" for index in range(len(reference))],
        "Vdd  vdd  0  {vdd}",
        "Vss  vss  0  0",
        f"Vclk clk  0  PWL(0 0 {CLOCK_RISE}n 0 {CLOCK_RISE + CLOCK_EDGE:g}n {{vdd}})",
        "",
        f"* Each Y drives one {KIT_CELL}",
    ]
    for index, strike in enumerate(planned):
        levels = dict(zip(cell.inputs, strike.row))
        wiring = {pin: "vdd" if levels[pin] == "1" else "vss" for pin in cell.inputs}
        lines += [
            f"* {strike.text()}: {strike.site}",
            cycle_bench._instance(f"Xs{index}", cell, wiring, f"y{index}"),
            f"Xl{index} l{index} y{index} vdd vss {KIT_CELL}",
            source(f"I{index}", strike, f"q{index}", f"xs{index}.{strike.piece}"),
        ]
    lines += ["", f"* Kit reference: {KIT_CELL} loaded by one more"]
    for index, strike in enumerate(reference):
        lines += [
            f"* {strike.text()}: {strike.site}",
            f"Xr{index} o{index} {'vdd' if strike.row == '1' else 'vss'} vdd vss {KIT_CELL}",
            f"Xm{index} m{index} o{index} vdd vss {KIT_CELL}",
            source(f"Ir{index}", strike, f"qr{index}", f"o{index}"),
        ]
    saved = [f"v(y{index})" for index in range(len(planned))]
    saved += [f"v(xs{index}.{nets.dynamic})" for index in range(len(planned))]
    saved += [f"v(o{index})" for index in range(len(reference))]
    lines += ["", ".options method=gear"]
    for start in range(0, len(saved), 8):
        lines.append(".save " + " ".join(saved[start:start + 8]))
    lines += [".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Judging a run
# ----------------------------------------------------------------------

def measures(planned, reference, nets, fall):
    """Levels before the strike, the output's extreme after it and X at the end."""
    strike, end = window(fall)
    before = strike - AHEAD
    found = []
    for index, item in enumerate(planned):
        extreme = "MIN" if item.output_high else "MAX"
        x = f"v(xs{index}.{nets.dynamic})"
        found += [f"tran s{index}_y0 FIND v(y{index}) AT={before:g}n",
                  f"tran s{index}_x0 FIND {x} AT={before:g}n",
                  f"tran s{index}_peak {extreme} v(y{index}) FROM={strike}n TO={end:g}n",
                  f"tran s{index}_xend FIND {x} AT={end:g}n"]
    for index, item in enumerate(reference):
        extreme = "MIN" if item.output_high else "MAX"
        found += [f"tran r{index}_y0 FIND v(o{index}) AT={before:g}n",
                  f"tran r{index}_peak {extreme} v(o{index}) FROM={strike}n TO={end:g}n"]
    return found


def upset(strike, before, peak, vdd, x_before=None, x_end=None):
    """True where the output crosses VDD/2 falsely or X ends on the wrong side of it.

    The levels before the strike must hold the state, or the deck did not
    reach it and no charge can be judged."""
    high = strike.output_high
    held = before >= (1 - STATE_LEVEL) * vdd if high else before <= STATE_LEVEL * vdd
    if x_before is not None:
        held = held and (x_before <= STATE_LEVEL * vdd if high else x_before >= (1 - STATE_LEVEL) * vdd)
    if not held:
        raise BenchError(f"{strike.text()}: not in its state before the strike "
                         f"(output {before:.3f} V, X {x_before if x_before is not None else float('nan'):.3f} V)")
    crossed = peak < vdd / 2 if high else peak > vdd / 2
    if x_end is not None:
        crossed = crossed or (x_end > vdd / 2 if high else x_end < vdd / 2)
    return crossed


def judge(session, planned, reference, nets, fall, vdd):
    """A function from the charge of every strike to whether each upsets."""
    meas = measures(planned, reference, nets, fall)
    stop = window(fall)[1] + 0.05

    def run(charges):
        parameters = {"tf": fall}
        parameters |= {f"q{index}": charges[index] for index in range(len(planned))}
        parameters |= {f"qr{index}": charges[len(planned) + index] for index in range(len(reference))}
        values = session.rerun(parameters, f"tran {TIME_STEP} {stop:g}n", meas, f"upset {fall * 1e12:g} ps")
        found = [upset(item, values[f"s{index}_y0"], values[f"s{index}_peak"], vdd,
                       values[f"s{index}_x0"], values[f"s{index}_xend"]) for index, item in enumerate(planned)]
        found += [upset(item, values[f"r{index}_y0"], values[f"r{index}_peak"], vdd)
                  for index, item in enumerate(reference)]
        return found

    return run


# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

@dataclass
class Found:
    lower: float           # C, the greatest charge that held
    upper: float | None    # C, the least charge that upset; None where the bound held

    @property
    def above(self):
        return self.upper is None


def search(run, count, bound=BOUND, steps=STEPS):
    """Least upsetting charge of each strike by bisection from 0 to the bound, every strike in one run a step."""
    if count < 1:
        raise BenchError("no strike to search")
    if any(run([0.0] * count)):
        raise BenchError("a node upsets with no charge")
    found = [Found(0.0, bound if flag else None) for flag in run([bound] * count)]
    for _ in range(steps):
        middle = [(item.lower + item.upper) / 2 if not item.above else 0.0 for item in found]
        for item, charge, flag in zip(found, middle, run(middle)):
            if item.above:
                continue
            if flag:
                item.upper = charge
            else:
                item.lower = charge
    return found


def least(planned, found):
    """The softest strike; the first of equal ones. Every strike above the bound is an error."""
    items = [(item.upper * FEMTO, strike.text()) for strike, item in zip(planned, found) if not item.above]
    if not items:
        raise BenchError("no strike upsets at the bound, so the deck does not reach the nodes")
    return cycle_bench.least(items)


# ----------------------------------------------------------------------
# Hand estimate
# ----------------------------------------------------------------------

def delivered(time, fall, rise=RISE):
    """Share of a double-exponential pulse's charge delivered a time after it starts."""
    return 1 - (fall * math.exp(-time / fall) - rise * math.exp(-time / rise)) / (fall - rise)


def hand_charge(capacitance, swing, keeper, fall, rise=RISE):
    """Least pulse charge that has taken C swing off a node, net of a steady keeper current, by some time.

    The time is searched in 1 ps steps up to ten fall time constants;
    returns the charge and the time at which it binds."""
    if capacitance <= 0 or swing <= 0 or keeper < 0:
        raise BenchError(f"hand estimate of C {capacitance:g} F, swing {swing:g} V, keeper {keeper:g} A")
    best = None
    for step in range(1, round(10 * fall / 1e-12) + 1):
        time = step * 1e-12
        charge = (capacitance * swing + keeper * time) / delivered(time, fall, rise)
        if best is None or charge < best[0]:
            best = (charge, time)
    return best


@dataclass
class Estimate:
    row:         str
    capacitance: float     # F on X, wiring and devices at X = VDD
    switching:   float     # V of X at which Y crosses VDD/2
    keeper:      float     # A through the keeper at that X, Y low
    charges:     dict      # fall: (C, s at which it binds)

    @property
    def parts(self):
        return {"row": self.row, "capacitance_f": self.capacitance, "switching_v": self.switching,
                "keeper_a": self.keeper,
                "charges": [{"fall_s": fall, "charge_c": charge, "time_s": time}
                            for fall, (charge, time) in self.charges.items()]}


def estimate(cell, text, models, netlist, vdd, session, falls):
    """Hand estimate of X's critical charge in its softest row, from the extracted netlist.

    C_X is the wiring and device capacitance on X at X = VDD, V_M the
    level of X at which Y crosses VDD/2, and I_keep the keeper's current
    with X at V_M and Y low, none where the slice has no keeper."""
    row = next((row for row in floating_rows(cell, "x") if not patterns.joined(cell, row)[0]), None)
    if row is None:
        raise BenchError(f"{cell.name} has no false row that leaves X alone")
    sharing = droop_bench.sharing_of(cell, row, text, models, netlist, vdd, session)
    session.load("switch", cycle_bench.evaluate_point(cell, models, netlist, row, {"x": 0.0}, output_held=False))
    switching = session.rerun({}, f"dc vforce_x 0 {vdd:g} {vdd / 600:g}", [f"dc vm WHEN v(y)={vdd / 2:g}"],
                              "switching point")["vm"]
    current = 0.0
    keepers = keeper_bench.keepers(extracted.devices(text, cell.name))
    if len(keepers) > 1:
        raise BenchError(f"{cell.name}: {len(keepers)} keepers in the extracted netlist")
    if keepers:
        session.load("keeper", cycle_bench.evaluate_point(cell, models, netlist, row, {"x": switching}))
        current = abs(session.operating_point({}, {"keep": f"{keepers[0].path('xdut')}[ids]"}, "keeper")["keep"])
    capacitance = sharing.capacitance["x"]
    charges = {fall: hand_charge(capacitance, vdd - switching, current, fall) for fall in falls}
    return Estimate(row.tag, capacitance, switching, current, charges)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

@dataclass
class Result:
    planned:   list        # Strike
    reference: list        # Strike
    quiet:     list        # nodes with no vulnerable state
    found:     dict        # fall: [Found] for the strikes, then the references
    estimate:  Estimate


def searched(session, cell, nets, planned, reference, header, corner, vdd, falls):
    """The least upsetting charge of every strike at each fall time constant, from one deck."""
    session.load(f"upset_{cell.name}", deck(cell, nets, planned, reference, header, corner))
    return {fall: search(judge(session, planned, reference, nets, fall, vdd), len(planned) + len(reference))
            for fall in falls}


def run(cell, nets, netlist, models, vdd, corner, folder, falls=(FALL,)):
    """Every strike of a cell at one corner, searched at each fall time constant."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing")
    text = netlist.read_text()
    planned, quiet = strikes(cell, nets, extracted.diffusions(text, cell.name))
    reference = references()
    with spice.Session(Path(folder) / "upset", "upset.log") as session:
        found = searched(session, cell, nets, planned, reference, [*models, f".include {netlist}"], corner, vdd,
                         falls)
        hand = estimate(cell, text, models, netlist, vdd, session, falls)
    return Result(planned, reference, quiet, found, hand)


def charge_text(item):
    return f"above {BOUND * FEMTO:g}" if item.above else f"{item.upper * FEMTO:.2f}"


def report(result):
    """Bench output: every strike as a comment, then the least critical charge at the judged pulse."""
    lines = [f"* Critical charge (fC), least charge that upsets, bisection from 0 to {BOUND * FEMTO:g} fC "
             f"in {STEPS} steps"]
    for fall, found in result.found.items():
        lines.append(f"* Pulse {RISE * 1e12:g}/{fall * 1e12:g} ps: node, state, row, polarity, site")
        for strike, item in zip(result.planned + result.reference, found):
            lines.append(f"* {strike.text()} {strike.site}: {charge_text(item)}")
    for node in result.quiet:
        lines.append(f"* {node}: no vulnerable state, above the bound")
    hand = result.estimate
    lines.append(f"* Hand estimate, X in row {hand.row}: C_X {hand.capacitance * FEMTO:.2f} fF, "
                 f"V_M {hand.switching:.3f} V, I_keep {hand.keeper * 1e6:.2f} uA")
    for fall, (charge, time) in hand.charges.items():
        lines.append(f"* Hand estimate at {RISE * 1e12:g}/{fall * 1e12:g} ps: {charge * FEMTO:.2f} fC, "
                     f"binding {time * 1e12:.0f} ps after the strike")
    softest = least(result.planned, result.found[FALL][:len(result.planned)])
    lines += [f"* softest at {RISE * 1e12:g}/{FALL * 1e12:g} ps: {softest.text()}",
              f"qcrit_min_fc = {softest.value:.6g}"]
    return "\n".join(lines)


def study(cell, corner, vdd, result):
    """The study file of a run: every strike at every pulse, the kit reference and the hand estimate."""
    pulses = []
    for fall, found in result.found.items():
        entries = []
        for strike, item in zip(result.planned + result.reference, found):
            entries.append(asdict(strike) | {"lower_c": item.lower, "upper_c": item.upper})
        count = len(result.planned)
        pulses.append({"rise_s": RISE, "fall_s": fall, "strikes": entries[:count], "reference": entries[count:]})
    return {"cell": cell.name, "corner": corner, "vdd": vdd, "bound_c": BOUND, "steps": STEPS,
            "kit_cell": KIT_CELL, "pulses": pulses, "quiet": result.quiet, "estimate": result.estimate.parts}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m droopguard.upset CELL", file=sys.stderr)
        return 2
    try:
        settings = spice.signoff_settings(SETTINGS)
        _, cells = table.load()
        cell = table.find(cells, argv[0])
        nets = cycle_bench.slice_nets(cell, cycle_bench.CDL / f"{cell.name}.cdl")
        corner = settings["SIGNOFF_CORNER"]
        falls = (FALL, LONG_FALL) if corner in LONG_CORNERS else (FALL,)
        result = run(cell, nets, settings["SIGNOFF_NETLIST"], [f".include {settings['SIGNOFF_HEADER']}"],
                     settings["SIGNOFF_VDD"], corner, settings["SIGNOFF_DIR"], falls)
    except (BenchError, extracted.NetlistError, spice.SimulationError, table.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = report(result)
    content = study(cell, corner, settings["SIGNOFF_VDD"], result)
    (Path(settings["SIGNOFF_DIR"]) / STUDY).write_text(json.dumps(content, indent=1) + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
