# ----------------------------------------------------------------------
# droop_bench.py
# Charge-sharing droop of a slice and its formula study.
# ----------------------------------------------------------------------

import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy

from droopguard import characterise, cycle_bench, extracted, liberty, patterns, setup_bench, spice, table, waveform
from droopguard.characterise import CharacteriseError
from droopguard.cycle_bench import Probe, Timeline
from droopguard.patterns import BenchError

LIMIT     = 0.1         # share of VDD, section 5.3 of the droopguard architecture
TIMINGS   = ("set", "late")
HOLD      = "hold"
HOLD_LOAD = characterise.LOADS[0]
STUDY     = "droop_study.json"
SETTINGS  = cycle_bench.SETTINGS

# Inputs of a timing: a high input of the row stays high ("set") or rises
# just after CLK ("late"); a low input falls as CLK first falls in both.
SOURCES = {"set": "high", "late": "late"}


# ----------------------------------------------------------------------
# Hold times from Liberty
# ----------------------------------------------------------------------

# Slews of the hold decks, between the points of the hold index (ns),
# and the falls after each hold up to CLK's fall (ps, from CLK's
# reference).
CLOCK_SLEWS = (0.0186, 0.028)
DATA_SLEWS  = (0.013, 0.022, 0.03, 0.045, 0.07, 0.1)
LATER       = (0, -5, -10, -15, -20, -30, -40, -60, -80, -100, -150, -200, -300, -400)


@dataclass(frozen=True)
class Holds:
    """Each input's hold_falling table, as ([data slews, CLK slews], values), in ns."""
    tables: dict

    def table(self, pin):
        if pin not in self.tables:
            raise BenchError(f"no hold table of pin {pin}")
        return self.tables[pin]

    def first_slew(self, pin):
        """The first data slew of a pin's table."""
        return self.table(pin)[0][0][0]

    def at(self, pin, data_slew, clock_slew):
        """A pin's hold as timing analysis reads it, between and beyond the index points."""
        indices, values = self.table(pin)
        try:
            return liberty.lookup(indices, values, [data_slew, clock_slew])
        except ValueError as error:
            raise BenchError(f"pin {pin} hold table: {error}") from error


def hold_tables(library, cell, path):
    """Each input's hold_falling table."""
    tables = {}
    for pin in cell.inputs:
        data, clock, values = setup_bench.constraint_table(library, cell.name, pin, path, "hold_falling")
        for row in values:
            if not all(math.isfinite(value) for value in row):
                raise BenchError(f"{path}: {cell.name} pin {pin} hold is not a number")
        tables[pin] = ([data, clock], values)
    return Holds(tables)


def falls(holds, pins, data_slew, clock_slew):
    """Fall times (ns from CLK's reference) of pins falling together: at their latest hold, then later ones."""
    start = max(holds.at(pin, data_slew, clock_slew) for pin in pins)
    return [start] + [later / 1000 for later in LATER if start < later / 1000]


def least_widths(groups, clock_slew):
    """Least high and low widths at a CLK slew, as timing analysis reads the min_pulse_width tables."""
    slews = [group.slew for group in groups]
    try:
        high = liberty.lookup([slews], [group.high for group in groups], [clock_slew])
        low = liberty.lookup([slews], [group.low for group in groups], [clock_slew])
    except ValueError as error:
        raise BenchError(f"least widths: {error}") from error
    if high <= 0 or low <= 0:
        raise BenchError(f"least widths at a CLK slew of {clock_slew * 1000:g} ps are not above zero")
    return high, low


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def hold_slice(cell, nets, row, tag, wiring, lines):
    """One slice at the hold load: its instance and load lines, and its probe."""
    probe = Probe(f"x{tag}", row, nets, f"y{tag}", HOLD, cycle_bench._farads(HOLD_LOAD))
    lines.append(cycle_bench._instance(probe.name, cell, wiring, probe.output))
    lines.append(f"C{tag}  {probe.output}  0  {probe.load}")
    return probe


def droop_deck(cell, nets, group, edges, vdd, header, corner, holds):
    """Every ground-isolating row in both timings after a true evaluate and a least precharge.

    Each row is also run once at the smallest load with each high input
    falling at its Liberty hold at the first data slew of its hold table,
    which lies inside the high phase where the hold is negative."""
    timeline = Timeline(group, edges, group.low)
    name = f"droop_{cell.name}_{group.index}"
    rows = patterns.ground_isolating(cell)
    lines = cycle_bench._opening(name, cell, corner, timeline, vdd, header)
    lines += [f"Vlate late  0  {timeline.late(vdd)}"]
    falling = [pin for pin in cell.inputs if any(row.level(pin) for row, _ in rows)]
    for pin in falling:
        slew = holds.first_slew(pin)
        fall = timeline.second_fall + holds.at(pin, slew, group.slew)
        lines.append(f"Vhold_{pin.lower()} hold_{pin.lower()}  0  "
                     f"{cycle_bench.train(edges, slew, vdd, 1, [fall])}  $ {slew * 1000:g} ps edge")
    lines += [
        "",
        "* set: the row's high inputs stay high, so the precharge reaches the joined nodes",
        "* late: the row's high inputs fall with CLK and rise just after it, so the joined",
        "* nodes start from the true evaluate before",
        "* hold: as set, then each high input falls at its Liberty hold after CLK falls,",
        f"* on the first data slew of its table, {HOLD_LOAD * 1000:g} fF on Y",
    ]
    probes = []
    for size, load in enumerate(cycle_bench.LOADS):
        for row, _ in rows:
            for timing in TIMINGS:
                tag = f"{size}_{row.tag}_{timing}"
                probe = Probe(f"xd{tag}", row, nets, f"yd{tag}", timing, cycle_bench._farads(load))
                wiring = {pin: SOURCES[timing] if level else "fall" for pin, level in row.state}
                lines.append(cycle_bench._instance(probe.name, cell, wiring, probe.output))
                lines.append(f"Cd{tag}  {probe.output}  0  {probe.load}")
                probes.append(probe)
    notes = {}
    for row, _ in rows:
        wiring = {pin: f"hold_{pin.lower()}" if level else "fall" for pin, level in row.state}
        probe = hold_slice(cell, nets, row, f"d{row.tag}_{HOLD}", wiring, lines)
        probes.append(probe)
        slews = sorted({holds.first_slew(pin) for pin, level in row.state if level})
        notes[probe.name] = (f"data {' and '.join(f'{slew * 1000:g}' for slew in slews)} ps, "
                             f"CLK {group.slew * 1000:g} ps, each at its own hold")
    lines += cycle_bench._closing(probes, timeline)
    return cycle_bench.Deck(name, "\n".join(lines), probes, timeline, vdd, notes)


def hold_deck(cell, nets, group, data_slew, edges, vdd, header, corner, holds):
    """Every ground-isolating row with its high inputs falling at and after their Liberty hold, at one pair of slews.

    The holds are read as timing analysis reads them, between and beyond
    the index points. Each row's high inputs fall together at the latest
    of their holds and at later times up to CLK's fall, and once more
    each at its own hold where those differ."""
    timeline = Timeline(group, edges, group.low)
    name = f"hold_{cell.name}_{group.index}_{DATA_SLEWS.index(data_slew)}"
    lines = cycle_bench._opening(name, cell, corner, timeline, vdd, header)
    lines += [
        "",
        f"* Data edges of {data_slew * 1000:g} ps, {HOLD_LOAD * 1000:g} fF on Y. Each row as set in the droop",
        "* decks, its high inputs falling after CLK's second fall by the time in the source's comment",
    ]
    probes, notes, sources = [], {}, {}

    def source(fall):
        key = round(fall, 6)
        if key not in sources:
            sources[key] = f"f{len(sources)}"
            edge = cycle_bench.train(edges, data_slew, vdd, 1, [timeline.second_fall + fall])
            lines.append(f"V{sources[key]} {sources[key]}  0  {edge}  $ {fall * 1000:.1f} ps")
        return sources[key]

    for row, _ in patterns.ground_isolating(cell):
        high = [pin for pin, level in row.state if level]
        own = {pin: holds.at(pin, data_slew, group.slew) for pin in high}
        plans = [(f"together at {fall * 1000:.1f} ps", {pin: fall for pin in high})
                 for fall in falls(holds, high, data_slew, group.slew)]
        if len({round(value, 6) for value in own.values()}) > 1:
            plans.append(("each at its own hold", own))
        for number, (text, times) in enumerate(plans):
            wiring = {pin: source(times[pin]) if level else "fall" for pin, level in row.state}
            probe = hold_slice(cell, nets, row, f"h{row.tag}_{number}", wiring, lines)
            probes.append(probe)
            notes[probe.name] = f"data {data_slew * 1000:g} ps, CLK {group.slew * 1000:g} ps, {text}"
    lines += cycle_bench._closing(probes, timeline)
    return cycle_bench.Deck(name, "\n".join(lines), probes, timeline, vdd, notes)


# ----------------------------------------------------------------------
# Measured droop
# ----------------------------------------------------------------------

@dataclass
class Measured:
    deck:   str
    probe:  str
    row:    str
    timing: str
    load:   str
    start:  dict       # node: V as CLK rises through its lower threshold
    lowest: dict       # node: V when X is least in the evaluate
    droop:  float      # share of VDD, VDD less least X
    drop:   float      # share of VDD, X at the start less least X
    note:   str = ""   # slews and fall times of a hold slice


def measure(deck, waves):
    """X and the internal nodes as the evaluate starts and when X is least, for every slice.

    A hold slice is judged until CLK falls through its reference, as
    the hold is defined; the others until CLK leaves its upper slew
    threshold."""
    time = waves["time"]
    begin = deck.timeline.precharge_end
    windows = {}
    for role, end in ((HOLD, deck.timeline.evaluate_reference), (None, deck.timeline.evaluate_end)):
        windows[role] = numpy.flatnonzero((time >= begin * 1e-9) & (time <= end * 1e-9))
        if len(windows[role]) == 0:
            raise BenchError(f"{deck.name}: no time step inside the evaluate")
    found = []
    for probe in deck.probes:
        inside = windows[HOLD if probe.role == HOLD else None]
        traces = probe.traces(waves)
        dynamic = traces[probe.nets.dynamic]
        where = inside[int(numpy.argmin(dynamic[inside]))]
        start = {node: cycle_bench.at(time, trace, begin) for node, trace in traces.items()}
        lowest = {node: float(trace[where]) for node, trace in traces.items()}
        least = lowest[probe.nets.dynamic]
        for value in [*start.values(), *lowest.values()]:
            if not math.isfinite(value):
                raise BenchError(f"{deck.name} {probe.name}: a level is not a number")
        found.append(Measured(deck.name, probe.name, probe.row.tag, probe.role, probe.load, start, lowest,
                              (deck.vdd - least) / deck.vdd, (start[probe.nets.dynamic] - least) / deck.vdd,
                              deck.notes.get(probe.name, "")))
    return found


def worst(found):
    """The slice of greatest droop; the first of equal ones."""
    if not found:
        raise BenchError("no droop measured")
    extreme = cycle_bench.greatest([(item.droop, str(index)) for index, item in enumerate(found)])
    return found[int(extreme.where)]


# ----------------------------------------------------------------------
# Capacitances from the extracted netlist
# ----------------------------------------------------------------------

# Operating-point values of the kit's PSP devices that make up a
# terminal's capacitance: junction, overlap and intrinsic self terms.
# The channel charge that a device takes as its gate rises is left out.
TERMINAL_VALUES = {
    "drain":  ("cjd", "cgdol", "cdd"),
    "source": ("cjs", "cgsol", "css"),
    "gate":   ("cgg", "cgdol", "cgsol"),
}
OVERLAP = {"drain": "cgdol", "source": "cgsol"}


@dataclass
class Sharing:
    """One row of a cell with the capacitances and levels of its charge balance."""
    row:         str
    high:        list      # X and the precharged joined nodes, starting at VDD
    low:         list      # exposed joined nodes, starting low or at their threshold stop
    capacitance: dict      # node: F, wiring and devices
    wiring:      dict      # node: F, wiring alone
    stop:        dict      # exposed node: V at which its device to X turns off
    coupled:     dict      # timing: F from the nets that rise in the evaluate to the joined nodes

    def start(self, node, timing):
        """Level of an exposed node as the evaluate starts."""
        return self.stop[node] if timing == "set" else 0.0


def formula(sharing, vdd):
    """V_final = C_X VDD / (C_X + sum C_i), the precharged joined nodes counted with X."""
    high = sum(sharing.capacitance[node] for node in sharing.high)
    low = sum(sharing.capacitance[node] for node in sharing.low)
    if high <= 0 or low < 0:
        raise BenchError(f"row {sharing.row}: capacitance on X is {high:g} F, on the exposed nodes {low:g} F")
    return vdd * high / (high + low)


def balance(sharing, timing, vdd, steps=60):
    """X after the charge balance with the threshold stop and the gate coupling, by bisection."""
    high = sum(sharing.capacitance[node] for node in sharing.high)
    if high <= 0:
        raise BenchError(f"row {sharing.row}: no capacitance on X")
    given = high * vdd + sharing.coupled[timing] * vdd
    given += sum(sharing.capacitance[node] * sharing.start(node, timing) for node in sharing.low)

    # An exposed node follows X up to its stop, and back down below it.
    def charge(level):
        return high * level + sum(sharing.capacitance[node] * min(level, sharing.stop[node]) for node in sharing.low)

    lower, upper = -vdd, 3 * vdd
    if not charge(lower) <= given <= charge(upper):
        raise BenchError(f"row {sharing.row}: the charge balance has no root between {lower:g} and {upper:g} V")
    for _ in range(steps):
        middle = (lower + upper) / 2
        if charge(middle) < given:
            lower = middle
        else:
            upper = middle
    return (lower + upper) / 2


def joined_nets(cell, row):
    """X and the internal nodes joined to it, X first."""
    nodes, _ = patterns.joined(cell, row)
    return ["x", *nodes]


def conducting(found, cell, row, node, joined):
    """Pull-down devices that are on in a row and join a node to another joined node."""
    levels = dict(row.state)
    result = []
    for device in found:
        if device.gate not in cell.inputs or not levels[device.gate]:
            continue
        ends = {device.drain, device.source}
        if node in ends and (ends - {node}) & set(joined):
            result.append(device)
    return result


def operating_point(session, name, cell, models, netlist, row, levels, values):
    session.load(name, cycle_bench.evaluate_point(cell, models, netlist, row, levels))
    return session.operating_point({}, values, name)


def sharing_of(cell, row, text, models, netlist, vdd, session):
    """Capacitances, threshold stops and coupling of one row, from the extracted netlist at one corner."""
    joined = joined_nets(cell, row)
    precharged = [node for node in joined[1:] if node in cell.precharged]
    exposed = [node for node in joined[1:] if node not in cell.precharged]
    found = extracted.devices(text, cell.name)
    capacitors = extracted.capacitors(text, cell.name)
    nets = {net for device in found for net in device.terminals().values()}
    missing = [node for node in joined if node not in nets]
    if missing:
        raise BenchError(f"{cell.name}: the extracted netlist has no net {', '.join(missing)}")

    # Values to read at each operating point
    values = {}
    for index, device in enumerate(found):
        for kind, net in device.terminals().items():
            if net in joined:
                for name in TERMINAL_VALUES[kind]:
                    values[f"d{index}_{name}"] = f"{device.path('xdut')}[{name}]"
    stops = {node: conducting(found, cell, row, node, joined) for node in exposed}
    for node, devices in stops.items():
        if not devices:
            raise BenchError(f"{cell.name} row {row.tag}: no conducting device joins {node} to X")
        for device in devices:
            values[f"d{found.index(device)}_vth"] = f"{device.path('xdut')}[vth]"

    # Capacitances at X = VDD with the exposed nodes halfway, then the stops
    levels = {node: vdd for node in [joined[0], *precharged]} | {node: vdd / 2 for node in exposed}
    first = operating_point(session, f"bias_{row.tag}_0", cell, models, netlist, row, levels, values)
    stop = {}
    for node, devices in stops.items():
        stop[node] = vdd - max(first[f"d{found.index(device)}_vth"] for device in devices)
    levels |= stop
    second = operating_point(session, f"bias_{row.tag}_1", cell, models, netlist, row, levels, values)
    for node, devices in stops.items():
        stop[node] = vdd - max(second[f"d{found.index(device)}_vth"] for device in devices)

    # Node capacitance: wiring to every other net and the devices' terminals
    wiring = {node: extracted.coupling(capacitors, node, None) for node in joined}
    capacitance = dict(wiring)
    for index, device in enumerate(found):
        for kind, net in device.terminals().items():
            if net in joined:
                capacitance[net] += sum(first[f"d{index}_{name}"] for name in TERMINAL_VALUES[kind])

    # Coupling from the inputs that rise in the evaluate. CLK is left out:
    # it rises while the precharge device still holds X.
    coupled = {}
    for timing in TIMINGS:
        rising = [pin for pin, level in row.state if level] if timing == "late" else []
        total = sum(extracted.coupling(capacitors, net, node) for net in rising for node in joined)
        for index, device in enumerate(found):
            if device.gate in rising:
                for kind in ("drain", "source"):
                    if getattr(device, kind) in joined:
                        total += first[f"d{index}_{OVERLAP[kind]}"]
        coupled[timing] = total
    for node, farads in capacitance.items():
        if not math.isfinite(farads) or farads <= 0:
            raise BenchError(f"{cell.name} row {row.tag}: capacitance of {node} is {farads:g} F")
    return Sharing(row.tag, [joined[0], *precharged], exposed, capacitance, wiring, stop, coupled)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

@dataclass
class Result:
    worst:    Measured     # set and late timings
    hold:     Measured     # high inputs falling at their Liberty hold
    measured: list
    study:    list         # one entry per row and timing


def study_rows(measured, sharings, vdd):
    """The formula and the balance beside the worst measured droop of each row and timing."""
    found = []
    for sharing in sharings:
        for timing in TIMINGS:
            mine = [item for item in measured if item.row == sharing.row and item.timing == timing]
            item = worst(mine)
            final = formula(sharing, vdd)
            settled = balance(sharing, timing, vdd)
            found.append({
                "row": sharing.row, "timing": timing, "droop_vdd": item.droop, "drop_vdd": item.drop,
                "where": f"{item.deck} {item.probe}", "formula_vdd": 1 - final / vdd,
                "balance_vdd": 1 - settled / vdd, "high": sharing.high, "low": sharing.low,
                "capacitance_f": sharing.capacitance, "wiring_f": sharing.wiring, "stop_v": sharing.stop,
                "coupled_f": sharing.coupled[timing],
            })
    return found


def decks(cell, nets, groups, edges, vdd, header, corner, holds):
    """The droop deck of each group, then the hold deck of each pair of hold-deck slews."""
    found = [droop_deck(cell, nets, group, edges, vdd, header, corner, holds) for group in groups]
    for index, clock_slew in enumerate(CLOCK_SLEWS):
        high, low = least_widths(groups, clock_slew)
        group = cycle_bench.Group(index, clock_slew, low, high)
        found += [hold_deck(cell, nets, group, data_slew, edges, vdd, header, corner, holds)
                  for data_slew in DATA_SLEWS]
    return found


def run(cell, nets, groups, edges, vdd, models, corner, netlist, folder, holds):
    """Every droop and hold deck of a cell at one corner, and the study of each row."""
    folder = Path(folder)
    if not Path(netlist).is_file():
        raise BenchError(f"{netlist} is missing")
    text = Path(netlist).read_text()
    header = [*models, f".include {netlist}"]
    measured = []
    for deck in decks(cell, nets, groups, edges, vdd, header, corner, holds):
        measured += measure(deck, cycle_bench.simulate(deck, folder / deck.name))
    try:
        with spice.Session(folder / "study", "study.log") as session:
            sharings = [sharing_of(cell, row, text, models, netlist, vdd, session)
                        for row, _ in patterns.ground_isolating(cell)]
    except extracted.NetlistError as error:
        raise BenchError(str(error)) from error
    timed = [item for item in measured if item.timing in TIMINGS]
    held = [item for item in measured if item.timing == HOLD]
    return Result(worst(timed), worst(held), measured, study_rows(timed, sharings, vdd))


def report(result, corner):
    """Bench output: every slice and the study as comments, then the figure."""
    lines = ["* Droop (share of VDD): row, timing, load, from VDD and from X as CLK rises"]
    for item in result.measured:
        lines.append(f"* {item.deck} {item.probe} {item.row} {item.timing} {item.load}: "
                     f"{item.droop:.4f} {item.drop:.4f}")
    lines.append("* Study at " + corner + ": row, timing, worst measured droop, formula, charge balance")
    for entry in result.study:
        lines.append(f"* {entry['row']} {entry['timing']}: {entry['droop_vdd']:.4f} "
                     f"{entry['formula_vdd']:.4f} {entry['balance_vdd']:.4f}")
    lines.append(f"* worst: {result.worst.deck} {result.worst.probe} row {result.worst.row} {result.worst.timing}")
    lines.append(f"* worst at the hold: {result.hold.deck} {result.hold.probe} row {result.hold.row}, "
                 f"{result.hold.note}")
    lines.append(f"droop_vdd = {result.worst.droop:.6g}")
    lines.append(f"hold_droop_vdd = {result.hold.droop:.6g}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m droopguard.droop_bench CELL", file=sys.stderr)
        return 2
    try:
        settings = spice.signoff_settings(SETTINGS)
        _, cells = table.load()
        cell = table.find(cells, argv[0])
        if not patterns.ground_isolating(cell):
            raise BenchError(f"{cell.name} has no ground-isolating row")
        groups, edges = cycle_bench.corner_setup(settings["SIGNOFF_CORNER"], cell)
        path, library = setup_bench.corner_library(settings["SIGNOFF_CORNER"], cell.name)
        holds = hold_tables(library, cell, path)
        models = [f".include {settings['SIGNOFF_HEADER']}"]
        nets = cycle_bench.slice_nets(cell, cycle_bench.CDL / f"{cell.name}.cdl")
        result = run(cell, nets, groups, edges, settings["SIGNOFF_VDD"], models, settings["SIGNOFF_CORNER"],
                     settings["SIGNOFF_NETLIST"], settings["SIGNOFF_DIR"], holds)
    except (BenchError, CharacteriseError, liberty.LibertyError, spice.SimulationError, table.TableError,
            waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    study = {"cell": cell.name, "corner": settings["SIGNOFF_CORNER"], "vdd": settings["SIGNOFF_VDD"],
             "worst": asdict(result.worst), "hold": asdict(result.hold), "study": result.study}
    (Path(settings["SIGNOFF_DIR"]) / STUDY).write_text(json.dumps(study, indent=1) + "\n")
    print(report(result, settings["SIGNOFF_CORNER"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
