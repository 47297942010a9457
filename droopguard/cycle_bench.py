# ----------------------------------------------------------------------
# cycle_bench.py
# Precharge, evaluate, cascade and hold benches of a slice.
# ----------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from droopguard import characterise, extracted, liberty, patterns, spice, table, waveform
from droopguard.characterise import CharacteriseError, Edges
from droopguard.patterns import BenchError
from droopguard.setup_bench import SETTINGS, corner_library, pin_group

CONFIG = Path("signoff/droopguard.toml")
CDL    = Path("build/cdl")

# ----------------------------------------------------------------------
# Timing and limits
# ----------------------------------------------------------------------

FIRST_RISE  = 1.0      # ns, CLK reference of the first evaluate
RISE_AFTER  = 0.02     # ns, rising inputs of a cascade's first stage after CLK
SETTLE      = 1.0      # ns, added to the least low width in a cascade
LOADS       = (characterise.LOADS[0], characterise.LOADS[-1])    # pF, the ends of the Liberty index
LOAD        = "5f"     # on each Y that drives no second stage
TIME_STEP   = "20p"    # print step and largest step; edges take smaller steps by error control
HOLD_TIME   = 10.0     # us of evaluate in the hold bench


# ----------------------------------------------------------------------
# Pulse widths from Liberty
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Group:
    """One CLK slew with the least widths that Liberty gives for it, in ns."""
    index: int
    slew:  float
    low:   float
    high:  float


def pulse_widths(library, cell, path):
    """CLK slews with the least low and high widths of the cell."""
    for timing in pin_group(library, cell, "CLK", path).all("timing"):
        if timing.attributes.get("timing_type") != "min_pulse_width":
            continue
        tables = {}
        for kind in ("rise_constraint", "fall_constraint"):
            groups = timing.all(kind)
            if not groups:
                raise BenchError(f"{path}: {cell} min_pulse_width has no {kind}")
            try:
                indices, values = liberty.table(groups[0], library)
            except ValueError as error:
                raise BenchError(f"{path}: {cell} min_pulse_width {kind}: {error}") from error
            if len(indices) != 1 or len(values) != 1:
                raise BenchError(f"{path}: {cell} min_pulse_width {kind} is not a row over CLK slew")
            tables[kind] = (indices[0], values[0])
        slews, high = tables["rise_constraint"]
        other, low = tables["fall_constraint"]
        if slews != other:
            raise BenchError(f"{path}: {cell} min_pulse_width tables have different indices")
        for value in high + low:
            if not math.isfinite(value) or value <= 0:
                raise BenchError(f"{path}: {cell} min_pulse_width holds {value}, not a width")
        return [Group(index, slew, low[index], high[index]) for index, slew in enumerate(slews)]
    raise BenchError(f"{path}: {cell} pin CLK has no min_pulse_width")


# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------

def train(edges, slew, vdd, level, references):
    """PWL text of a signal that starts at a level and toggles at each reference point (ns)."""
    try:
        grid, values = edges.train(slew, level, references)
    except CharacteriseError as error:
        raise BenchError(str(error)) from error
    return "PWL(" + " ".join(f"{time:.6f}n {value * vdd:.5f}" for time, value in zip(grid, values)) + ")"


@dataclass
class Timeline:
    """Edges of one group: a true evaluate, a precharge and the pattern's evaluate."""
    group: Group
    edges: Edges
    low:   float           # ns, the precharge between the two evaluates

    @property
    def lead(self):
        return self.edges.span(self.group.slew)[0]

    @property
    def first_rise(self):
        return FIRST_RISE + self.lead

    @property
    def first_fall(self):
        return self.first_rise + self.group.high

    @property
    def second_rise(self):
        return self.first_fall + self.low

    @property
    def second_fall(self):
        return self.second_rise + self.group.high

    @property
    def stop(self):
        return self.second_fall + self.low + self.edges.span(self.group.slew)[1]

    @property
    def references(self):
        return [self.first_rise, self.first_fall, self.second_rise, self.second_fall]

    def crossing(self, share, rising, what):
        """The second crossing of a share of the swing by CLK itself, where slow edges overlap too."""
        time = self.edges.crossing(self.group.slew, 0, self.references, share, rising, 2)
        if time is None:
            raise BenchError(f"CLK at {self.group.slew * 1000:g} ps never {what}")
        return time

    @property
    def precharge_end(self):
        """CLK rising again through the lower slew threshold."""
        return self.crossing(self.edges.lower, True, "falls below its lower slew threshold between the evaluates")

    @property
    def evaluate_reference(self):
        """CLK falling again through its reference."""
        return self.crossing(self.edges.reference, False, "falls through its reference after the second evaluate")

    @property
    def evaluate_end(self):
        """CLK falling again through the upper slew threshold."""
        return self.crossing(1 - self.edges.lower, False, "rises above its upper slew threshold in the second evaluate")

    def clock(self, vdd):
        return train(self.edges, self.group.slew, vdd, 0, self.references)

    def falling(self, vdd):
        """High until CLK first falls, then low."""
        return train(self.edges, self.group.slew, vdd, 1, [self.first_fall])

    def late(self, vdd):
        """Low from CLK's first fall, rising just after CLK in the pattern's evaluate."""
        return train(self.edges, self.group.slew, vdd, 1, [self.first_fall, self.second_rise + RISE_AFTER])


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Nets:
    """The dynamic node and the internal nets of a slice, as its CDL has them."""
    dynamic: str
    inner:   tuple


def slice_nets(cell, path):
    """X is the drain of the precharge device MPRE; the other nets that are no port lie below it.

    The nets are read from the CDL that the netlist writer made, so a
    bench follows the circuit that was built even where it departs
    from the cell record."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing; write the cell's CDL first")
    ports, devices, inside = None, {}, False
    for line in extracted.lines(path.read_text()):
        words = line.split()
        if words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == cell.name:
            ports, inside = words[2:], True
        elif words[0].upper() == ".ENDS":
            inside = False
        elif inside:
            if len(words) < 6:
                raise BenchError(f"{path}: garbled device line {line.strip()!r}")
            devices[words[0]] = words[1:4]
    if ports is None:
        raise BenchError(f"{path}: no subcircuit {cell.name}")
    if "MPRE" not in devices:
        raise BenchError(f"{path}: {cell.name} has no precharge device MPRE")
    dynamic = devices["MPRE"][0]
    if dynamic in ports and dynamic != "Y":
        raise BenchError(f"{path}: the precharge device of {cell.name} drives port {dynamic}")
    inner = [net for terminals in devices.values() for net in terminals if net not in ports and net != dynamic]
    return Nets(dynamic, tuple(sorted(dict.fromkeys(inner))))


@dataclass
class Probe:
    """A slice instance of a deck and what is judged on it."""
    name:   str            # instance
    row:    patterns.Row
    nets:   Nets
    output: str            # Y net
    role:   str            # single, first or second
    load:   str = LOAD

    @property
    def nodes(self):
        """X first, then the internal nets and Y, each once."""
        return list(dict.fromkeys([self.nets.dynamic, *self.nets.inner, "Y"]))

    def vector(self, node):
        return self.output.lower() if node == "Y" else f"{self.name}.{node}".lower()

    def traces(self, waves):
        return {node: waves[self.vector(node)] for node in self.nodes}

    def dynamic(self, waves):
        return waves[self.vector(self.nets.dynamic)]


@dataclass
class Deck:
    """One group's deck: its text, its slices and its timeline."""
    name:     str
    text:     str
    probes:   list
    timeline: Timeline
    vdd:      float
    notes:    dict = field(default_factory=dict)    # instance: what sets its inputs

    def vectors(self):
        return vectors(self.probes)


def vectors(probes):
    """Vector names that a deck saves: CLK and every probed node."""
    names = ["clk"]
    for probe in probes:
        names += [probe.vector(node) for node in probe.nodes]
    return names


def _title(name, cell, corner):
    return [
        f"{name}: {cell.name} at {corner}",
        "* " + "-" * 70,
        f"* {name}.{corner}.sp",
        "* Generated by droopguard.cycle_bench from the cell table and Liberty; do not edit.",
        "* " + "-" * 70,
        "",
    ]


def _instance(name, cell, wiring, output):
    ports = [wiring[pin] for pin in cell.inputs] + ["clk", output, "vdd", "vss"]
    return f"{name}  {' '.join(ports)}  {cell.name}"


def _farads(load):
    return f"{load * 1000:g}f"


def _opening(name, cell, corner, timeline, vdd, header):
    group = timeline.group
    return _title(name, cell, corner) + list(header) + [
        "",
        f"* CLK and data slew {group.slew * 1000:g} ps, least high width {group.high * 1000:.1f} ps,",
        f"* precharge between the evaluates {timeline.low * 1000:.1f} ps (least low width {group.low * 1000:.1f} ps)",
        "Vdd   vdd   0  {vdd}",
        "Vss   vss   0  0",
        "Vhigh high  0  {vdd}",
        f"Vclk  clk   0  {timeline.clock(vdd)}",
        f"Vfall fall  0  {timeline.falling(vdd)}",
    ]


def _closing(probes, timeline):
    saved = [f"v({name})" for name in vectors(probes)]
    lines = ["", ".options method=gear"]
    for start in range(0, len(saved), 8):
        lines.append(".save " + " ".join(saved[start:start + 8]))
    lines += [f".tran {TIME_STEP} {timeline.stop:.6f}n", ".end", ""]
    return lines


def precharge_deck(cell, nets, group, edges, vdd, header, corner):
    """Every row of the truth table after a true evaluate and a least precharge, at both ends of the load index."""
    timeline = Timeline(group, edges, group.low)
    name = f"precharge_{cell.name}_{group.index}"
    lines = _opening(name, cell, corner, timeline, vdd, header)
    lines += ["", "* One slice per row and load; the inputs low in the row fall as CLK first falls"]
    probes = []
    for size, load in enumerate(LOADS):
        for row in patterns.truth_table(cell):
            tag = f"{size}_{row.tag}"
            probe = Probe(f"xp{tag}", row, nets, f"yp{tag}", "single", _farads(load))
            wiring = {pin: "high" if level else "fall" for pin, level in row.state}
            lines.append(_instance(probe.name, cell, wiring, probe.output))
            lines.append(f"Cp{tag}  {probe.output}  0  {probe.load}")
            probes.append(probe)
    lines += _closing(probes, timeline)
    return Deck(name, "\n".join(lines), probes, timeline, vdd)


def cascade_deck(cell, nets, group, edges, vdd, header, corner):
    """A first slice that stays low driving each input of a second, the other inputs as high as they can be.

    The precharge between the evaluates lasts the least low width and
    SETTLE more, so that the first slice's Y is low before the second
    evaluate. A Y still falling as CLK rises is the second slice's setup,
    which this bench does not judge."""
    timeline = Timeline(group, edges, group.low + SETTLE)
    name = f"cascade_{cell.name}_{group.index}"
    lines = _opening(name, cell, corner, timeline, vdd, header)
    lines += [
        f"Vlate late  0  {timeline.late(vdd)}",
        "",
        "* First slice: a true evaluate, then the row's high inputs rising just after CLK",
        "* Second slice: the first slice's Y on one input, the others in a state where that input",
        "* alone decides Y, with as many high as the function allows",
    ]
    probes = []
    for row in patterns.staying_low(cell):
        for pin in cell.inputs:
            for index, side in enumerate(patterns.deciding(cell, pin)):
                tag = f"{row.tag}_{pin.lower()}{index}"
                first = Probe(f"xa{tag}", row, nets, f"ya{tag}", "first", "")
                second = Probe(f"xb{tag}", row, nets, f"yb{tag}", "second")
                wiring = {name: "late" if level else "fall" for name, level in row.state}
                lines.append(_instance(first.name, cell, wiring, first.output))
                wiring = {name: first.output if name == pin else ("high" if side[name] else "vss")
                          for name in cell.inputs}
                lines.append(_instance(second.name, cell, wiring, second.output))
                lines.append(f"Cb{tag}  {second.output}  0  {second.load}")
                probes += [first, second]
    lines += _closing(probes, timeline)
    return Deck(name, "\n".join(lines), probes, timeline, vdd)


def hold_deck(cell, nets):
    """A sign-off deck: the leakiest rows and the evaluated state held through evaluate."""
    leaky = patterns.leakiest(cell)
    patterns.all_high(cell)
    stop = 2.05e-3 + HOLD_TIME
    lines = [
        f"hold_{cell.name}: {cell.name} held through {HOLD_TIME:g} us of evaluate",
        "* " + "-" * 70,
        f"* hold_{cell.name}.sp",
        "* Generated by droopguard.cycle_bench from the cell table; do not edit.",
        "* " + "-" * 70,
        "",
        f"* Supplies and clock: precharge for 2 ns, then {HOLD_TIME:g} us of evaluate",
        "Vdd   vdd   0  {vdd}",
        "Vss   vss   0  0",
        "Vhigh high  0  {vdd}",
        "Vlow  low   0  0",
        "Vclk  clk   0  PWL(0 0 2n 0 2.05n {vdd})",
        "",
        "* X high: every false row in which each low input, raised alone, makes Y true",
    ]
    for row in leaky:
        wiring = {pin: "high" if level else "low" for pin, level in row.state}
        lines.append(_instance(f"Xoff_{row.tag}", cell, wiring, f"y_off_{row.tag}"))
    lines += ["", "* X low: inputs held high until CLK falls"]
    lines.append(_instance("Xtrue", cell, {pin: "high" for pin in cell.inputs}, "y_true"))
    lines.append("")
    for row in leaky:
        lines.append(f"Cload_{row.tag}  y_off_{row.tag}  0  {LOAD}")
    lines += [f"Cload_t  y_true  0  {LOAD}", "", ".options method=gear", f".tran 1p {stop:g}u 0 5n", ""]

    lines.append(f"* Least X of the leakiest rows after {HOLD_TIME:g} us")
    names = []
    for row in leaky:
        name = f"x_off_{row.tag}"
        names.append(name)
        node = f"y_off_{row.tag}" if nets.dynamic == "Y" else f"xoff_{row.tag}.{nets.dynamic}"
        lines.append(f".meas tran {name} FIND v({node}) AT={stop:g}u")
    least = names[0]
    for name in names[1:]:
        least = f"min({least}, {name})"
    lines += [f".meas tran x_min_vdd PARAM='{least} / vdd'", "",
              "* Fall of Y in the evaluated state, once it has settled",
              f".meas tran y_highest MAX v(y_true) FROM=3n TO={stop:g}u",
              f".meas tran y_lowest  MIN v(y_true) FROM=3n TO={stop:g}u",
              ".meas tran y_fall_vdd PARAM='(y_highest - y_lowest) / vdd'", "", ".end", ""]
    return "\n".join(lines)


def evaluate_point(cell, models, netlist, row, forced, output_held=True):
    """An operating point in evaluate: CLK high, port Y held low unless told, the row's inputs, inner nodes forced."""
    wiring = {pin: "high" if level else "vss" for pin, level in row.state}
    lines = [f"point {cell.name} {row.tag}", *models, f".include {netlist}",
             "Vdd   vdd   0  {vdd}", "Vss   vss   0  0", "Vhigh high  0  {vdd}", "Vclk  clk   0  {vdd}",
             *(["Vy    y     0  0"] if output_held else []), _instance("Xdut", cell, wiring, "y")]
    lines += [f"Vforce_{node} xdut.{node} 0 {level:.6f}" for node, level in forced.items()]
    return "\n".join(lines + [".end", ""])


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

def simulate(deck, folder):
    """Run a deck in one ngspice session and return its saved waveforms by vector name."""
    folder = Path(folder)
    path = spice.prepare(folder) / f"{deck.name}.sp"
    path.write_text(deck.text)
    data = folder / f"{deck.name}.data"
    data.unlink(missing_ok=True)
    with spice.Session(folder, f"{deck.name}.log") as session:
        lines = session.command([f"source {path.name}", "run", "set wr_singlescale", "set wr_vecnames",
                                 f"wrdata {data.name} all"])
    spice.measures(lines, [], deck.name)
    return read_waveforms(data, deck.vectors())


def read_waveforms(path, wanted):
    """Columns of a wrdata file; a missing file, column or number is an error."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            values = numpy.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise spice.SimulationError(f"{path}: {error}") from error
    if not names or names[0] != "time" or values.shape[1] != len(names) or values.shape[0] < 2:
        raise spice.SimulationError(f"{path}: garbled waveform table")
    if not numpy.all(numpy.isfinite(values)):
        raise spice.SimulationError(f"{path}: a value is not a number")
    columns = {}
    for position, name in enumerate(names):
        columns.setdefault(name.lower(), values[:, position])
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise spice.SimulationError(f"{path}: no waveform of {', '.join(missing[:4])}")
    return columns


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

@dataclass
class Extreme:
    value: float
    where: str

    def text(self):
        return f"{self.value:.6g} ({self.where})"


def _pick(items, choose, what):
    if not items:
        raise BenchError(f"no value to take the {what} of")
    for value, where in items:
        if not math.isfinite(value):
            raise BenchError(f"{where}: value is not a number")
    value, where = choose(items, key=lambda item: item[0])
    return Extreme(value, where)


def least(items):
    """Least (value, where) pair; the first of equal ones."""
    return _pick(items, min, "least")


def greatest(items):
    """Greatest (value, where) pair; the first of equal ones."""
    return _pick(items, max, "greatest")


def at(time, trace, when):
    """Value of a trace at a time, by linear interpolation."""
    if not time[0] <= when * 1e-9 <= time[-1]:
        raise BenchError(f"time {when:g} ns lies outside the run")
    return float(numpy.interp(when * 1e-9, time, trace))


def high_windows(time, clock, level):
    """Index ranges in which CLK is at or above a level."""
    above = clock >= level
    windows, start = [], None
    for position, flag in enumerate(above):
        if flag and start is None:
            start = position
        elif not flag and start is not None:
            windows.append((start, position))
            start = None
    if start is not None:
        windows.append((start, len(above)))
    return windows


def largest_fall(trace, windows):
    """Greatest drop of a trace below its own running peak inside any window."""
    worst = 0.0
    for start, end in windows:
        part = trace[start:end]
        if len(part):
            worst = max(worst, float(numpy.max(numpy.maximum.accumulate(part) - part)))
    return worst


def fall_after_rise(trace, windows, level):
    """Greatest drop below the running peak once the trace has passed a level inside a window."""
    worst = 0.0
    for start, end in windows:
        part = trace[start:end]
        risen = numpy.flatnonzero(part >= level)
        if len(risen):
            part = part[risen[0]:]
            worst = max(worst, float(numpy.max(numpy.maximum.accumulate(part) - part)))
    return worst


def node_range(deck, waves):
    """Highest and lowest voltage of every probed node over the whole run."""
    highest, lowest = [], []
    for probe in deck.probes:
        for node, trace in probe.traces(waves).items():
            place = f"{deck.name} {probe.name} {node}"
            highest.append((float(numpy.max(trace)), place))
            lowest.append((float(numpy.min(trace)), place))
    return greatest(highest), least(lowest)


def precharge_figures(deck, waves):
    """Levels at the end of the least precharge and of the row's evaluate, share of VDD."""
    time = waves["time"]
    vdd = deck.vdd
    figures = {"x_end_vdd": [], "y_end_vdd": [], "y_true_vdd": [], "y_false_vdd": []}
    levels = []
    # A true Y is taken at its highest after the evaluate starts, as the
    # least high width is characterised; Y still rises for a while after
    # a slow CLK edge has started to fall.
    after = time >= deck.timeline.precharge_end * 1e-9
    for probe in deck.probes:
        traces = probe.traces(waves)
        pre = {node: at(time, trace, deck.timeline.precharge_end) for node, trace in traces.items()}
        end = {node: at(time, trace, deck.timeline.evaluate_end) for node, trace in traces.items()}
        levels.append((deck, probe, pre, end))
        place = f"{deck.name} {probe.name}"
        figures["x_end_vdd"].append((pre[probe.nets.dynamic] / vdd, place))
        figures["y_end_vdd"].append((abs(pre["Y"]) / vdd, place))
        if probe.row.output:
            figures["y_true_vdd"].append((float(numpy.max(traces["Y"][after])) / vdd, place))
        else:
            figures["y_false_vdd"].append((abs(end["Y"]) / vdd, place))
    return figures, levels


def cascade_figures(deck, waves):
    """Least X of every second slice in the row's evaluate, and the fall of every Y while CLK is high."""
    time = waves["time"]
    vdd = deck.vdd
    # CLK is high from its upper slew threshold on the rise to the same on the fall.
    windows = high_windows(time, waves["clk"], (1 - deck.timeline.edges.lower) * vdd)
    if len(windows) != 2:
        raise BenchError(f"{deck.name}: CLK is high {len(windows)} times, not twice")
    inside = (time >= deck.timeline.precharge_end * 1e-9) & (time <= deck.timeline.evaluate_end * 1e-9)
    if not numpy.any(inside):
        raise BenchError(f"{deck.name}: no time step inside the row's evaluate")
    figures = {"x_second_vdd": [], "y_fall_vdd": [], "y_fall_risen_vdd": []}
    for probe in deck.probes:
        place = f"{deck.name} {probe.name}"
        output = waves[probe.output.lower()]
        figures["y_fall_vdd"].append((largest_fall(output, windows) / vdd, place))
        figures["y_fall_risen_vdd"].append((fall_after_rise(output, windows, vdd / 2) / vdd, place))
        if probe.role == "second":
            figures["x_second_vdd"].append((float(numpy.min(probe.dynamic(waves)[inside])) / vdd, place))
    return figures


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

# figure: pick, share of VDD or volts
PICKS = {
    "x_end_vdd":       least,
    "y_end_vdd":       greatest,
    "y_true_vdd":      least,
    "y_false_vdd":     greatest,
    "y_fall_vdd":      greatest,
    "x_second_vdd":    least,
    "node_over_vdd_v": greatest,
    "node_lowest_v":   least,
}

# Printed as comments and judged by no row: the fall of a Y once it has
# passed VDD/2, which leaves out its undershoot as evaluate starts.
REPORTED = {
    "y_fall_risen_vdd": greatest,
}


@dataclass
class Result:
    figures:  dict         # name: Extreme
    reported: dict         # name: Extreme
    levels:   list         # (deck, probe, end of precharge, end of evaluate)


def decks(cell, nets, groups, edges, vdd, header, corner):
    """Every deck of the cycle bench, one per group and kind."""
    found = [precharge_deck(cell, nets, group, edges, vdd, header, corner) for group in groups]
    return found + [cascade_deck(cell, nets, group, edges, vdd, header, corner) for group in groups]


def run(cell, nets, groups, edges, vdd, header, corner, folder):
    """Every deck of a cell at one corner and the worst slice of each figure."""
    folder = Path(folder)
    found = {name: [] for name in {**PICKS, **REPORTED}}
    levels = []
    for deck in decks(cell, nets, groups, edges, vdd, header, corner):
        waves = simulate(deck, folder / deck.name)
        if deck.name.startswith("precharge_"):
            figures, more = precharge_figures(deck, waves)
            levels += more
        else:
            figures = cascade_figures(deck, waves)
        for name, items in figures.items():
            found[name] += items
        high, low = node_range(deck, waves)
        found["node_over_vdd_v"].append((high.value - vdd, high.where))
        found["node_lowest_v"].append((low.value, low.where))
    return Result({name: pick(found[name]) for name, pick in PICKS.items()},
                  {name: pick(found[name]) for name, pick in REPORTED.items()}, levels)


def report(result):
    """Bench output: node levels and worst slices as comments, then one figure a line."""
    lines = ["* Node levels (V) at the end of the least precharge and of the row's evaluate"]
    for deck, probe, pre, end in result.levels:
        text = " ".join(f"{node} {pre[node]:.3f}/{end[node]:.3f}" for node in pre)
        lines.append(f"* {deck.name} {probe.load} {probe.row.text()} Y={probe.row.output}: {text}")
    lines.append("* Worst slice of each figure")
    for name, extreme in {**result.figures, **result.reported}.items():
        lines.append(f"* {name}: {extreme.text()}")
    lines += [f"{name} = {extreme.value:.6g}" for name, extreme in result.figures.items()]
    return "\n".join(lines)


def corner_setup(corner, cell, config=CONFIG):
    """Groups and input edges of a corner, from its Liberty."""
    path, library = corner_library(corner, cell.name, config)
    groups = pulse_widths(library, cell.name, path)
    edges = Edges(waveform.load(), characterise.thresholds(path))
    return groups, edges


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m droopguard.cycle_bench CELL", file=sys.stderr)
        return 2
    try:
        settings = spice.signoff_settings(SETTINGS)
        _, cells = table.load()
        cell = table.find(cells, argv[0])
        patterns.truth_table(cell)
        groups, edges = corner_setup(settings["SIGNOFF_CORNER"], cell)
        header = [f".include {settings['SIGNOFF_HEADER']}", f".include {settings['SIGNOFF_NETLIST']}"]
        nets = slice_nets(cell, CDL / f"{cell.name}.cdl")
        result = run(cell, nets, groups, edges, settings["SIGNOFF_VDD"], header, settings["SIGNOFF_CORNER"],
                     settings["SIGNOFF_DIR"])
    except (BenchError, CharacteriseError, liberty.LibertyError, spice.SimulationError, table.TableError,
            waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
