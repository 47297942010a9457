# ----------------------------------------------------------------------
# characterise.py
# Timing, power and constraints of a slice from its extraction.
# ----------------------------------------------------------------------

import itertools
import json
import math
import sys
import time
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

from droopguard import liberty, slice, spice, table, waveform
from droopguard.kit import KIT

CONFIG    = Path("signoff/droopguard.toml")
EXTRACTED = Path("build/extracted")
LAYOUTS   = Path("build/gds")
OUTPUT    = Path("build/characterise")

# ----------------------------------------------------------------------
# Grids and limits
# ----------------------------------------------------------------------

# Points of the kit's own index, so that its tables can be set beside ours
SLEWS            = [0.0186, 0.0966, 0.174, 0.3294, 0.6408]    # ns
LOADS            = [0.001, 0.0234, 0.039, 0.0648, 0.108]      # pF
CONSTRAINT_SLEWS = [0.0186, 0.174, 0.6408]                    # ns

# The hold index starts below the fastest edge in the kit's own tables
# (7.2 ps at tt) and is densest where X of a false row binds.
HOLD_SLEWS       = [0.006, 0.0186, 0.04, 0.08, 0.174, 0.6408]  # ns

STEPS           = 8        # bisection steps of every constraint
TIME_STEP       = "5p"     # transient step of the tables, also its largest step
CONSTRAINT_STEP = "10p"    # the same for constraint and pulse-width runs

FULL_LEVEL   = 0.95     # Y fully up at the end of the least high width, share of VDD
EVALUATED    = 0.9      # Y evaluated, share of VDD, within a tenth of its rail
GLITCH_LEVEL = 0.1      # Y still low after a setup, share of VDD
KEPT_LEVEL   = 0.9      # X still up after a setup or a false row's hold, share of VDD
HOLD_GUARD   = 0.01     # share of VDD above KEPT_LEVEL that the hold search asks of X
PRECHARGED   = 0.95     # X and precharged nodes after the low phase
SETTLED      = 0.01     # Y at the end of an energy window, off its rail

SETUP_MARGIN = 0.3             # ns, setup range beyond the two edges
WIDTH_RANGE  = (0.0, 2.5)      # ns, CLK pulse between 50 % points
HOLD_LATE    = 0.5             # ns, latest input fall after CLK falls
HOLD_POINTS  = 12              # falls of a false row's scan next to CLK's fall
HOLD_FINE    = 4               # bisection steps inside one scan step

# Kit libraries by process, for the thresholds
KIT_LIBRARY = {"tt": "typ", "ss": "slow", "ff": "fast"}



class CharacteriseError(Exception):
    pass


# ----------------------------------------------------------------------
# Corners and kit thresholds
# ----------------------------------------------------------------------

@dataclass
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


def _corners(config):
    """Every [[corner]] table of the configuration."""
    config = Path(config)
    if not config.is_file():
        raise CharacteriseError(f"{config} is missing")
    try:
        raw = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{config}: {error}") from error
    if raw.get("kit") != KIT:
        raise CharacteriseError(f"{config}: kit {raw.get('kit')!r} is not {KIT}")
    return raw.get("corner", [])


def corner_entry(name, config=CONFIG):
    """The [[corner]] table of one configured corner; others are refused."""
    entries = _corners(config)
    for entry in entries:
        if entry.get("name") == name:
            return entry
    known = ", ".join(entry.get("name", "?") for entry in entries)
    raise CharacteriseError(f"{config}: corner {name!r} is not configured (corners: {known})")


def corner_names(config=CONFIG):
    """Names of every configured corner, in order."""
    names = [entry.get("name") for entry in _corners(config)]
    if not names or not all(isinstance(name, str) for name in names):
        raise CharacteriseError(f"{config}: no named corners")
    return names


def load_corner(name, config=CONFIG):
    """One corner of the sign-off configuration."""
    entry = corner_entry(name, config)
    try:
        return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
    except KeyError as error:
        raise CharacteriseError(f"{config}: corner {name} has no {error}") from error


def kit_library(corner):
    """The kit's standard-cell Liberty of the same process, voltage and temperature."""
    if corner.process not in KIT_LIBRARY:
        raise CharacteriseError(f"corner {corner.name}: no kit library for process {corner.process}")
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    degrees = f"{corner.temp:.0f}".replace("-", "m")
    name = f"sg13g2_stdcell_{KIT_LIBRARY[corner.process]}_{volts}V_{degrees}C"
    path = spice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"{name}.lib"
    if not path.is_file():
        raise CharacteriseError(f"corner {corner.name}: {path} is missing")
    return path


def _header_numbers(path, names, what):
    """Numeric attributes of a Liberty library group, every one required."""
    try:
        header = liberty.parse(path).attributes
        found = {name: float(header[name]) for name in names if name in header}
    except liberty.LibertyError as error:
        raise CharacteriseError(str(error)) from error
    except ValueError as error:
        raise CharacteriseError(f"{path}: a {what} is not a number ({error})") from error
    for name in names:
        if name not in found:
            raise CharacteriseError(f"{path}: no {name} in the header")
        if not math.isfinite(found[name]):
            raise CharacteriseError(f"{path}: {name} is not finite")
    return found


def thresholds(path):
    """Threshold attributes of a Liberty library group."""
    found = _header_numbers(path, liberty.THRESHOLDS, "threshold")
    if found["slew_derate_from_library"] != 1.0:
        raise CharacteriseError(f"{path}: slew_derate_from_library other than 1 is not handled")
    return found


def defaults(path):
    """Default limits and loads of a Liberty library group."""
    return _header_numbers(path, liberty.DEFAULTS, "default")


# ----------------------------------------------------------------------
# Logic of the pull-down network
# ----------------------------------------------------------------------

def evaluate(tree, values):
    kind = tree[0]
    if kind == "input":
        return bool(values[tree[1]])
    if kind == "series":
        return all(evaluate(part, values) for part in tree[1])
    return any(evaluate(part, values) for part in tree[1])


def expression(tree, top=True):
    kind = tree[0]
    if kind == "input":
        return tree[1]
    if kind == "series":
        return "&".join(expression(part, False) for part in tree[1])
    text = "|".join(expression(part, False) for part in tree[1])
    return text if top else f"({text})"


def function(cell):
    return f"CLK&{expression(cell.network, False)}"


def states(inputs):
    for levels in itertools.product([0, 1], repeat=len(inputs)):
        yield dict(zip(inputs, levels))


def clock_states(cell):
    """Input states in which CLK rising makes Y rise."""
    return [state for state in states(cell.inputs) if evaluate(cell.network, state)]


def input_states(cell, pin):
    """States of the other inputs in which the pin alone decides Y."""
    others = [name for name in cell.inputs if name != pin]
    found = []
    for state in states(others):
        if evaluate(cell.network, {**state, pin: 1}) and not evaluate(cell.network, {**state, pin: 0}):
            found.append(state)
    return found


def falling_group(tree, pin):
    """Inputs that must fall with the pin to cut the network: one per other parallel branch."""
    kind = tree[0]
    if kind == "input":
        return {pin} if tree[1] == pin else None
    for part in tree[1]:
        inner = falling_group(part, pin)
        if inner is None:
            continue
        if kind == "parallel":
            for other in tree[1]:
                if other is not part:
                    inner |= set(table.network_inputs(other))
        return inner
    return None


def setup_state(cell, pin):
    """Fastest-discharging state: the pin's group falls, every other input is high."""
    group = falling_group(cell.network, pin)
    if group is None:
        raise CharacteriseError(f"{cell.name}: {pin} is not in the network")
    return sorted(group), {name: 1 for name in cell.inputs if name not in group}


def setup_candidates(cell, pin):
    """States in which the pin's fall cuts the network, its whole group first."""
    found = [setup_state(cell, pin)]
    for side in input_states(cell, pin):
        if ([pin], side) not in found:
            found.append(([pin], side))
    return found


def hold_rows(cell, pin):
    """False rows in which the pin is high, each with every high input of the row falling."""
    found = []
    for state in states(cell.inputs):
        if state[pin] and not evaluate(cell.network, state):
            found.append(([name for name in cell.inputs if state[name]], state))
    return found


def _checked(candidates, values, what):
    if not candidates or len(candidates) != len(values):
        raise CharacteriseError(f"{what} choice needs one value per candidate")
    if any(not math.isfinite(value) for value in values):
        raise CharacteriseError(f"{what} choice got a value that is not a number")


def greatest(candidates, values, what):
    """Candidate with the greatest value; the first of equal ones."""
    _checked(candidates, values, what)
    best = max(range(len(values)), key=lambda index: (values[index], -index))
    return candidates[best]


def least(candidates, values, what):
    """Candidate with the least value; the first of equal ones."""
    _checked(candidates, values, what)
    best = min(range(len(values)), key=lambda index: (values[index], index))
    return candidates[best]


def slowest(candidates, delays):
    return greatest(candidates, delays, "side-state")


def when(state, lead=""):
    terms = [lead] if lead else []
    terms += [name if level else f"!{name}" for name, level in state.items()]
    return "&".join(terms)


def latest_near(bounds, row, column):
    """Latest bound at an index point and at the points next to it; None where none binds."""
    if not bounds or len({len(line) for line in bounds}) != 1:
        raise CharacteriseError("bounds must form a table of equal rows")
    if not (0 <= row < len(bounds) and 0 <= column < len(bounds[0])):
        raise CharacteriseError(f"index point ({row}, {column}) lies outside the bounds")
    found = None
    for line in bounds[max(row - 1, 0):row + 2]:
        for value in line[max(column - 1, 0):column + 2]:
            if value is None:
                continue
            if not math.isfinite(value):
                raise CharacteriseError("a bound is not a number")
            found = value if found is None else max(found, value)
    return found


def bisect(passes, low, high, steps=STEPS):
    """Least passing value between low and high, in a fixed count of steps."""
    if not passes(high):
        raise CharacteriseError(f"no pass at the top of the range ({high:g} ns)")
    if passes(low):
        raise CharacteriseError(f"a pass at the bottom of the range ({low:g} ns); the range must widen")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


# ----------------------------------------------------------------------
# Input edges
# ----------------------------------------------------------------------

EDGES_PER_PIN = 3
UNUSED        = 1000.0    # ns, start of an edge that is not used


class Edges:
    """Edge shape scaled to a slew by the kit's thresholds."""

    def __init__(self, points, levels):
        self.times     = [point[0] for point in points]
        self.shares    = [point[1] for point in points]
        self.lower     = levels["slew_lower_threshold_pct_rise"] / 100
        self.reference = levels["input_threshold_pct_rise"] / 100
        upper = levels["slew_upper_threshold_pct_rise"] / 100
        self.unit      = self.time_at(upper) - self.time_at(self.lower)
        self.middle    = self.time_at(self.reference)

    def time_at(self, share):
        pairs = list(zip(self.shares, self.times))
        for (share_a, time_a), (share_b, time_b) in zip(pairs, pairs[1:]):
            if share_a <= share <= share_b and share_b > share_a:
                return time_a + (time_b - time_a) * (share - share_a) / (share_b - share_a)
        raise CharacteriseError(f"the edge shape never reaches {share:.2f}")

    def lower_to_middle(self, slew):
        """Time from the lower slew threshold to the reference point."""
        return (self.middle - self.time_at(self.lower)) * slew / self.unit

    def span(self, slew):
        """Time from an edge's start to its reference point, and its whole length."""
        scale = slew / self.unit
        return self.middle * scale, self.times[-1] * scale

    def pwl(self, pin, index):
        """Source text of one edge, placed by the parameters t_, k_ and d_."""
        tag = f"{pin.lower()}{index}"
        pairs = [f"{{(t_{tag}+{time:.4f}*k_{tag})*1e-9}} {{d_{tag}*vdd*{share:.3f}}}"
                 for time, share in zip(self.times, self.shares)]
        return "PWL(0 0 " + " ".join(pairs) + ")"

    def train(self, slew, level, references):
        """Times (ns) and levels (share of the swing) of a signal toggling at each reference.

        The edges are added as the chained sources of a bench add them,
        so the tail of a slow edge still moves the next one."""
        lead, _ = self.span(slew)
        scale = slew / self.unit
        if any(later < earlier for earlier, later in zip(references, references[1:])):
            raise CharacteriseError("edge references must not decrease")
        if references and references[0] - lead <= 0:
            raise CharacteriseError(f"an edge at {references[0]:g} ns starts before time 0")
        shapes, sense = [], 1 if level == 0 else -1
        for reference in references:
            shapes.append(([time * scale + reference - lead for time in self.times], sense))
            sense = -sense
        grid = sorted({0.0, *(time for times, _ in shapes for time in times)})

        def share(time, times):
            if time <= times[0]:
                return 0.0
            if time >= times[-1]:
                return 1.0
            for (time_a, share_a), (time_b, share_b) in zip(zip(times, self.shares), zip(times[1:], self.shares[1:])):
                if time_a <= time <= time_b:
                    return share_a + (share_b - share_a) * (time - time_a) / (time_b - time_a)
            raise CharacteriseError(f"time {time} lies outside an edge")

        return grid, [level + sum(sense * share(time, times) for times, sense in shapes) for time in grid]

    def crossing(self, slew, level, references, share, rising, count):
        """Time (ns) of the count-th crossing of a share of the swing, or None where there is none."""
        grid, values = self.train(slew, level, references)
        seen = 0
        for (time_a, value_a), (time_b, value_b) in zip(zip(grid, values), zip(grid[1:], values[1:])):
            if (value_a < share <= value_b) if rising else (value_a > share >= value_b):
                seen += 1
                if seen == count:
                    return time_a + (time_b - time_a) * (share - value_a) / (value_b - value_a)
        return None

    def absolute(self, reference, slew, falling, vdd):
        """Source text of one edge with fixed times, its reference point at reference."""
        lead, _ = self.span(slew)
        start = reference - lead
        if start <= 0:
            raise CharacteriseError(f"an edge at {reference:g} ns starts before time 0")
        scale = slew / self.unit
        points = ["0 " + (f"{vdd:.4f}" if falling else "0")]
        for time, share in zip(self.times, self.shares):
            level = vdd * (1 - share) if falling else vdd * share
            points.append(f"{start + time * scale:.6f}n {level:.5f}")
        return "PWL(" + " ".join(points) + ")"

    def parameters(self, pin, initial, edges):
        """Parameter values of a pin's base level and edges, as (reference, slew, sense)."""
        if len(edges) > EDGES_PER_PIN:
            raise CharacteriseError(f"{pin}: more than {EDGES_PER_PIN} edges")
        values = {f"l_{pin.lower()}": initial}
        level = initial
        for index in range(EDGES_PER_PIN):
            tag = f"{pin.lower()}{index}"
            if index < len(edges):
                reference, slew, sense = edges[index]
                lead, _ = self.span(slew)
                if reference - lead <= 0:
                    raise CharacteriseError(f"{pin}: an edge at {reference:g} ns starts before time 0")
                level += sense
                if level not in (0, 1):
                    raise CharacteriseError(f"{pin}: edges must alternate in sense")
                values[f"t_{tag}"] = reference - lead
                values[f"k_{tag}"] = slew / self.unit
                values[f"d_{tag}"] = sense
            else:
                values[f"t_{tag}"] = UNUSED + index
                values[f"k_{tag}"] = 1.0
                values[f"d_{tag}"] = 0
        return values


def hold_timing(edges, data_slew, clock_slew, width):
    """Earliest fall, CLK references and stop time of a hold run, in ns."""
    data_lead, data_length = edges.span(data_slew)
    clock_lead, clock_length = edges.span(clock_slew)
    early = width + data_length - data_lead + 0.1
    rise = 0.3 + data_length + clock_lead
    fall = rise + width
    return early, rise, fall, fall + HOLD_LATE + 1.0 + 2 * (data_length + clock_length)


def hold_window(edges, levels, data_slew, clock_slew, width):
    """End of the high phase of a hold run, and the first and last fall of its scan, in ns.

    The phase ends where CLK itself falls through its reference. A fall
    whose edge starts there or later leaves X untouched inside it, and
    the scan reaches back from that fall by the whole data edge and the
    lead of CLK's edge, where the two edges overlap."""
    _, rise, fall, _ = hold_timing(edges, data_slew, clock_slew, width)
    end = edges.crossing(clock_slew, 0, [rise, fall], levels["input_threshold_pct_fall"] / 100, False, 1)
    if end is None:
        raise CharacteriseError(f"CLK at {clock_slew:g} ns never falls through its reference")
    data_lead, data_length = edges.span(data_slew)
    top = end - fall + data_lead
    return end, top - data_length - edges.span(clock_slew)[0], top


def setup_timing(edges, data_slew, clock_slew):
    """Setup range, CLK reference and stop time of a setup run, in ns."""
    data_lead, data_length = edges.span(data_slew)
    clock_lead, clock_length = edges.span(clock_slew)
    early = SETUP_MARGIN + data_length
    late = SETUP_MARGIN + data_length + clock_length
    clock = 0.2 + data_lead + early + clock_lead
    return early, late, clock, clock + late + 1.0 + clock_length


# ----------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------

class Bench:
    """One cell at one corner in a single ngspice session."""

    def __init__(self, cell, corner, netlist, session, edges, levels):
        self.cell    = cell
        self.corner  = corner
        self.netlist = Path(netlist).resolve()
        self.session = session
        self.edges   = edges
        self.levels  = levels
        self.vdd     = corner.vdd
        self.count   = 0
        self.kept    = {}
        self.session.load("bench", self.circuit())

    def circuit(self):
        """The cell with a chain of edge sources on every input and a load on Y."""
        pins = self.cell.inputs + ["CLK"]
        defaults = {"vdd": self.vdd, "load": LOADS[0]}
        for pin in pins:
            defaults.update(self.edges.parameters(pin, 0, []))
        lines = [
            f"{self.cell.name} at {self.corner.name}",
            spice.model_library(self.corner.process),
            f".temp {self.corner.temp:g}",
            ".param " + " ".join(f"{name}={value:g}" for name, value in defaults.items()),
            f".include {self.netlist}",
            "Vdd vdd 0 DC {vdd}",
            "Vss vss 0 DC 0",
        ]
        for pin in pins:
            node = pin.lower()
            lines.append(f"V{node}_base {node}_0 0 DC {{l_{node}*vdd}}")
            for index in range(EDGES_PER_PIN):
                top = node if index == EDGES_PER_PIN - 1 else f"{node}_{index + 1}"
                name = f"V{node}" if index == EDGES_PER_PIN - 1 else f"V{node}_{index + 1}"
                lines.append(f"{name} {top} {node}_{index} {self.edges.pwl(pin, index)}")
        ports = " ".join(port.lower() for port in self.cell.ports)
        lines += [f"Xcell {ports} {self.cell.name}", "Cload y 0 {load*1p}", ".end", ""]
        return "\n".join(lines)

    def settings(self, sources, load):
        values = {"load": load}
        for pin in self.cell.inputs + ["CLK"]:
            initial, edges = sources.get(pin, (0, []))
            values.update(self.edges.parameters(pin, initial, edges))
        return values

    def run(self, sources, load, stop, meas, step=TIME_STEP):
        self.count += 1
        # The run goes on past the last measure, because a measure at the
        # very end can fall outside the analysis by rounding.
        return self.session.rerun(self.settings(sources, load), f"tran {step} {stop + 0.05:.6f}n", meas,
                                  f"run {self.count}")

    def level(self, key):
        return self.levels[key] / 100 * self.vdd

    def crossing(self, name, trigger, trigger_edge, target, target_edge):
        """A .meas line from one threshold crossing to another."""
        trigger_level = self.level(f"input_threshold_pct_{trigger_edge}")
        target_level = self.level(f"output_threshold_pct_{target_edge}")
        return (f"tran {name} TRIG v({trigger}) VAL={trigger_level:.6f} {trigger_edge.upper()}=1 "
                f"TARG v({target}) VAL={target_level:.6f} {target_edge.upper()}=1")

    def transition(self, name, node, edge):
        lower = self.level(f"slew_lower_threshold_pct_{edge}")
        upper = self.level(f"slew_upper_threshold_pct_{edge}")
        first, second = (lower, upper) if edge == "rise" else (upper, lower)
        return (f"tran {name} TRIG v({node}) VAL={first:.6f} {edge.upper()}=1 "
                f"TARG v({node}) VAL={second:.6f} {edge.upper()}=1")

    def steady(self, state):
        return {pin: (state.get(pin, 0), []) for pin in self.cell.inputs}

    def energy(self, charge, leakage_current, window, load_energy=0.0):
        """Supply energy in pJ, less leakage and the load's CV2."""
        supplied = -charge * self.vdd
        leaked = -leakage_current * self.vdd * window * 1e-9
        return (supplied - leaked) * 1e12 - load_energy

    def settled(self, name, value, rail):
        if abs(value - rail) > SETTLED * self.vdd:
            raise CharacteriseError(f"{self.cell.name}: Y not settled at the end of {name} "
                                    f"({value:.3f} V against {rail:.3f} V)")

    # ------------------------------------------------------------------
    # Delay, transition and energy tables
    # ------------------------------------------------------------------

    def clock_arc(self, state, slew, load):
        lead, length = self.edges.span(slew)
        rise = 0.2 + lead
        fall = rise + 2.5 + 2 * length
        stop = fall + 4.0 + 2 * length
        sources = self.steady(state)
        sources["CLK"] = (0, [(rise, slew, 1), (fall, slew, -1)])
        start_rise, start_fall = rise - lead, fall - lead
        values = self.run(sources, load, stop, [
            self.crossing("delay_rise", "clk", "rise", "y", "rise"),
            self.transition("slew_rise", "y", "rise"),
            self.crossing("delay_fall", "clk", "fall", "y", "fall"),
            self.transition("slew_fall", "y", "fall"),
            f"tran charge_rise INTEG i(vdd) FROM={start_rise:.6f}n TO={start_fall:.6f}n",
            f"tran charge_fall INTEG i(vdd) FROM={start_fall:.6f}n TO={stop:.6f}n",
            f"tran leak_rise AVG i(vdd) FROM={start_fall - 0.1:.6f}n TO={start_fall:.6f}n",
            f"tran leak_fall AVG i(vdd) FROM={stop - 0.1:.6f}n TO={stop:.6f}n",
            f"tran y_high FIND v(y) AT={start_fall:.6f}n",
            f"tran y_low FIND v(y) AT={stop:.6f}n",
        ])
        self.settled("evaluate", values["y_high"], self.vdd)
        self.settled("precharge", values["y_low"], 0.0)
        load_energy = load * self.vdd ** 2
        return {
            "cell_rise":       values["delay_rise"] * 1e9,
            "rise_transition": values["slew_rise"] * 1e9,
            "cell_fall":       values["delay_fall"] * 1e9,
            "fall_transition": values["slew_fall"] * 1e9,
            "rise_power":      self.energy(values["charge_rise"], values["leak_rise"],
                                           start_fall - start_rise, load_energy),
            "fall_power":      self.energy(values["charge_fall"], values["leak_fall"],
                                           stop - start_fall),
        }

    def input_arc(self, pin, state, slew, load):
        lead, length = self.edges.span(slew)
        clock = 0.2 + self.edges.span(SLEWS[1])[0]
        rise = clock + 0.3 + lead
        stop = rise + 2.5 + 2 * length
        sources = self.steady(state)
        sources["CLK"] = (0, [(clock, SLEWS[1], 1)])
        sources[pin] = (0, [(rise, slew, 1)])
        start = rise - lead
        values = self.run(sources, load, stop, [
            self.crossing("delay_rise", pin.lower(), "rise", "y", "rise"),
            self.transition("slew_rise", "y", "rise"),
            f"tran charge_rise INTEG i(vdd) FROM={start:.6f}n TO={stop:.6f}n",
            f"tran leak_rise AVG i(vdd) FROM={stop - 0.1:.6f}n TO={stop:.6f}n",
            f"tran y_high FIND v(y) AT={stop:.6f}n",
        ])
        self.settled(f"the {pin} arc", values["y_high"], self.vdd)
        return {
            "cell_rise":       values["delay_rise"] * 1e9,
            "rise_transition": values["slew_rise"] * 1e9,
            "rise_power":      self.energy(values["charge_rise"], values["leak_rise"], stop - start,
                                           load * self.vdd ** 2),
        }

    def pick(self, candidates, measure):
        """Slowest side state, by the delay at the middle of the grid."""
        if len(candidates) == 1:
            return candidates[0]
        delays = [measure(state, SLEWS[2], LOADS[2])["cell_rise"] for state in candidates]
        return slowest(candidates, delays)

    def pick_setup(self, pin):
        """State of the largest setup, by the middle of the constraint grid."""
        candidates = setup_candidates(self.cell, pin)
        if len(candidates) == 1:
            return candidates[0]
        middle = CONSTRAINT_SLEWS[1]
        setups = [self.setup(group, state, middle, middle) for group, state in candidates]
        return greatest(candidates, setups, "setup-state")

    def grid(self, measure, state, names):
        tables = {name: [] for name in names}
        for slew in SLEWS:
            rows = [measure(state, slew, load) for load in LOADS]
            for name in names:
                tables[name].append([round(row[name], 6) for row in rows])
        return tables

    # ------------------------------------------------------------------
    # Input pins: capacitance and energy with Y still
    # ------------------------------------------------------------------

    def pin_toggle(self, pin, slew):
        lead, length = self.edges.span(slew)
        rise = 0.2 + lead
        fall = rise + 1.0 + 2 * length
        stop = fall + 1.0 + 2 * length
        sources = self.steady({})
        sources[pin] = (0, [(rise, slew, 1), (fall, slew, -1)])
        start_rise, start_fall = rise - lead, fall - lead
        source = f"v{pin.lower()}"
        values = self.run(sources, LOADS[1], stop, [
            f"tran pin_rise INTEG i({source}) FROM={start_rise:.6f}n TO={start_fall:.6f}n",
            f"tran pin_fall INTEG i({source}) FROM={start_fall:.6f}n TO={stop:.6f}n",
            f"tran charge_rise INTEG i(vdd) FROM={start_rise:.6f}n TO={start_fall:.6f}n",
            f"tran charge_fall INTEG i(vdd) FROM={start_fall:.6f}n TO={stop:.6f}n",
            f"tran leak AVG i(vdd) FROM={stop - 0.1:.6f}n TO={stop:.6f}n",
            f"tran y_most MAX v(y) FROM=0 TO={stop:.6f}n",
        ])
        if values["y_most"] > GLITCH_LEVEL * self.vdd:
            raise CharacteriseError(f"{self.cell.name}: Y moved while {pin} toggled alone")
        if values["pin_rise"] >= 0 or values["pin_fall"] <= 0:
            raise CharacteriseError(f"{self.cell.name}: charge into {pin} has the wrong sense")
        return {
            "rise_capacitance": -values["pin_rise"] / self.vdd * 1e12,
            "fall_capacitance": values["pin_fall"] / self.vdd * 1e12,
            "rise_power":       self.energy(values["charge_rise"], values["leak"], start_fall - start_rise),
            "fall_power":       self.energy(values["charge_fall"], values["leak"], stop - start_fall),
        }

    # ------------------------------------------------------------------
    # Leakage
    # ------------------------------------------------------------------

    def leakage(self, state, clock):
        """Power drawn from the supply and the input sources at an operating point."""
        sources = self.steady(state)
        sources["CLK"] = (clock, [])
        self.count += 1
        terms = [f"-i(vdd)*{self.vdd:g}"]
        terms += [f"-v({pin.lower()})*i(v{pin.lower()})" for pin in self.cell.inputs + ["CLK"]]
        values = self.session.operating_point(self.settings(sources, LOADS[0]), {"power": " + ".join(terms)},
                                              f"run {self.count}")
        power = values["power"] * 1e12
        if not power > 0:
            raise CharacteriseError(f"{self.cell.name}: leakage of {when(state, 'CLK' if clock else '!CLK')} "
                                    f"is {power:g} pW, not a power drawn by the cell")
        return power

    # ------------------------------------------------------------------
    # Constraints
    # ------------------------------------------------------------------

    def high_width(self, state, clock_slew):
        """Least CLK high phase in which Y rises fully at the largest load."""
        lead, length = self.edges.span(clock_slew)
        rise = 0.2 + lead

        def passes(width):
            stop = rise + width + 1.0 + 2 * length
            sources = self.steady(state)
            sources["CLK"] = (0, [(rise, clock_slew, 1), (rise + width, clock_slew, -1)])
            values = self.run(sources, LOADS[-1], stop, [f"tran y_most MAX v(y) FROM=0 TO={stop:.6f}n"], CONSTRAINT_STEP)
            return values["y_most"] >= FULL_LEVEL * self.vdd

        return bisect(passes, *WIDTH_RANGE)

    def low_width(self, state, clock_slew):
        """Least CLK low phase after which X and the precharged nodes are at their level.

        The levels are taken where CLK, rising again, passes the lower
        slew threshold, because the inputs stay high and the foot starts
        the next evaluate as CLK rises. The crossing is that of the CLK
        waveform itself: the tail of the falling edge still pulls CLK down
        as a slow rising edge starts, so it comes before the rising edge's
        own threshold. A low phase in which CLK never falls below the
        threshold does not pass. Y's own fall is left out. It is timed by
        the CLK fall arc and the setup of the stage that Y drives, as a
        path from CLK falling.

        The width is the greatest over every load of the index. A light
        load lets Y fall inside the low phase, and Y's fall couples X down
        through the inverter's gate-drain capacitance before the keeper
        restores it, so the largest load alone gives too short a width."""
        lead, length = self.edges.span(clock_slew)
        rise = 0.2 + lead
        fall = rise + 2.5 + 2 * length
        nodes = ["x"] + list(self.cell.precharged)

        def passes(width, load):
            again = fall + width
            stop = again + 0.1
            sources = self.steady(state)
            sources["CLK"] = (0, [(rise, clock_slew, 1), (fall, clock_slew, -1), (again, clock_slew, 1)])
            end = self.edges.crossing(clock_slew, 0, [rise, fall, again], self.edges.lower, True, 2)
            if end is None:
                return False
            meas = [f"tran level_{node} FIND v(xcell.{node}) AT={end:.6f}n" for node in nodes]
            values = self.run(sources, load, stop, meas, CONSTRAINT_STEP)
            return all(values[f"level_{node}"] >= PRECHARGED * self.vdd for node in nodes)

        widths = [bisect(lambda width, load=load: passes(width, load), *WIDTH_RANGE) for load in LOADS]
        return greatest(widths, widths, "low-width")

    def setup(self, group, state, data_slew, clock_slew):
        """Least time from the group's fall to CLK rising with Y kept low and X kept up.

        Y alone is not enough. A late fall can leave Y below its glitch
        level while X has dropped well below the inverter's threshold, and
        the keeper restores X only after the next stage has seen it."""
        early, late, clock, stop = setup_timing(self.edges, data_slew, clock_slew)

        def passes(time):
            sources = self.steady(state)
            sources["CLK"] = (0, [(clock, clock_slew, 1)])
            for pin in group:
                sources[pin] = (1, [(clock - time, data_slew, -1)])
            values = self.run(sources, LOADS[0], stop, [f"tran y_most MAX v(y) FROM=0 TO={stop:.6f}n",
                                                        f"tran x_least MIN v(xcell.x) FROM=0 TO={stop:.6f}n"],
                              CONSTRAINT_STEP)
            return values["y_most"] <= GLITCH_LEVEL * self.vdd and values["x_least"] >= KEPT_LEVEL * self.vdd

        return bisect(passes, -late, early)

    def evaluates(self, pin, state, time, data_slew, clock_slew, width):
        """Y of a true row still reaches its level at the largest load with the pin falling at time."""
        _, rise, fall, stop = hold_timing(self.edges, data_slew, clock_slew, width)
        sources = self.steady({**state, pin: 1})
        sources["CLK"] = (0, [(rise, clock_slew, 1), (fall, clock_slew, -1)])
        sources[pin] = (1, [(fall + time, data_slew, -1)])
        values = self.run(sources, LOADS[-1], stop, [f"tran y_most MAX v(y) FROM=0 TO={stop:.6f}n"],
                          CONSTRAINT_STEP)
        return values["y_most"] >= EVALUATED * self.vdd

    def least_x(self, group, state, time, data_slew, clock_slew, width):
        """Least X of a false row, share of VDD, until the high phase ends, with the group falling at time.

        Runs are kept, because the pins of a parallel group share their
        row and so every fall of its scan."""
        key = (tuple(group), tuple(sorted(state.items())), time, data_slew, clock_slew, width)
        if key not in self.kept:
            _, rise, fall, _ = hold_timing(self.edges, data_slew, clock_slew, width)
            end, _, _ = hold_window(self.edges, self.levels, data_slew, clock_slew, width)
            sources = self.steady(state)
            sources["CLK"] = (0, [(rise, clock_slew, 1), (fall, clock_slew, -1)])
            for pin in group:
                sources[pin] = (1, [(fall + time, data_slew, -1)])
            values = self.run(sources, LOADS[0], end, [f"tran x_least MIN v(xcell.x) FROM=0 TO={end:.6f}n"],
                              CONSTRAINT_STEP)
            self.kept[key] = values["x_least"] / self.vdd
        return self.kept[key]

    def pick_hold_row(self, pin, width):
        """False row whose falling inputs take X lowest at the middle of the grid, the fall in mid-phase."""
        candidates = hold_rows(self.cell, pin)
        if not candidates:
            return None
        middle = CONSTRAINT_SLEWS[1]
        found = [self.least_x(group, state, -width / 2, middle, middle, width) for group, state in candidates]
        return least(candidates, found, "hold-row")

    def keeps_x(self, group, high, time, data_slew, clock_slew, width):
        """X of the false row stays at the hold's level with the group falling at time."""
        return self.least_x(group, high, time, data_slew, clock_slew, width) >= KEPT_LEVEL + HOLD_GUARD

    def false_bound(self, row, data_slew, clock_slew, width):
        """Latest fall of a false row that takes X below the hold's level, bisected; None where none does.

        In the false row every high input falls at once. Their gate-drain
        capacitance pulls X down with only the keeper to restore it, so X
        must stay at its setup level until CLK falls through its reference.
        X is lowest for a fall that overlaps the start of CLK's own falling
        edge, in a dip that can be narrower than the data edge, so a fall
        in mid-phase can pass where a later one fails. Falls are scanned
        at a fixed count of points over that overlap, from the last, and
        the bound is bisected inside the step after the latest failing fall."""
        group, high = row
        _, first, top = hold_window(self.edges, self.levels, data_slew, clock_slew, width)
        later = top
        for index in range(1, HOLD_POINTS + 1):
            time = top - (top - first) * index / HOLD_POINTS
            if not self.keeps_x(group, high, time, data_slew, clock_slew, width):
                return bisect(lambda moment: self.keeps_x(group, high, moment, data_slew, clock_slew, width),
                              time, later, HOLD_FINE)
            later = time
        return None

    def hold(self, pin, state, row, data_slew, clock_slew, width, bound=None):
        """Least time from CLK falling to the pin's fall that keeps a true row evaluating and X of a false row up.

        CLK stays high for the least high width, in which Y reaches its full
        level with the pin held. A pin that falls early leaves X partly
        discharged, so Y rises more slowly and is cut short by CLK falling.
        The bound is the latest false-row fall to keep clear of, from this
        index point and the points next to it (hold_table). A fall before
        the overlap that the false row's scan covers is tried once, at the
        result, and bisected up to the overlap where X drops there."""
        if bound is not None and self.evaluates(pin, state, bound, data_slew, clock_slew, width):
            found = bound
        else:
            early = hold_timing(self.edges, data_slew, clock_slew, width)[0]

            # At the bottom of the range the pin is low before CLK rises.
            found = bisect(lambda time: self.evaluates(pin, state, time, data_slew, clock_slew, width),
                           -early, HOLD_LATE)
            if bound is not None:
                found = max(found, bound)
        if row is None:
            return found
        group, high = row
        first = hold_window(self.edges, self.levels, data_slew, clock_slew, width)[1]
        if found < first and not self.keeps_x(group, high, found, data_slew, clock_slew, width):
            return bisect(lambda time: self.keeps_x(group, high, time, data_slew, clock_slew, width),
                          found, first, HOLD_FINE)
        return found

    def hold_table(self, pin, state, row, high):
        """Hold of the pin over the hold index, data slew by CLK slew, CLK high for its least width.

        Timing analysis interpolates between index points, and the false
        row's bound is not linear in either slew: it rises and then falls
        with the data slew and stops binding past a slew that differs from
        cell to cell. Each entry therefore keeps clear of the latest bound
        at its own point and at the points next to it, so that every
        interpolated hold lies at or after the bounds at the corners of
        its square of the index."""
        try:
            widths = [liberty.lookup([CONSTRAINT_SLEWS], high, [clock]) for clock in HOLD_SLEWS]
        except ValueError as error:
            raise CharacteriseError(f"least high widths: {error}") from error
        if any(width <= 0 for width in widths):
            raise CharacteriseError("a least high width read at a hold slew is not above zero")
        bounds = [[self.false_bound(row, data, clock, width) if row else None
                   for clock, width in zip(HOLD_SLEWS, widths)]
                  for data in HOLD_SLEWS]
        return [[self.hold(pin, state, row, data, clock, width, latest_near(bounds, data_index, clock_index))
                 for clock_index, (clock, width) in enumerate(zip(HOLD_SLEWS, widths))]
                for data_index, data in enumerate(HOLD_SLEWS)]


# ----------------------------------------------------------------------
# One cell at one corner
# ----------------------------------------------------------------------

def characterise(cell, corner, netlist, folder, points=None, layout=None):
    """Characterisation record of one cell at one corner."""
    if cell.kind != "domino":
        raise CharacteriseError(f"{cell.name}: only logic slices are characterised")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist} is missing; run make extract")

    # the placer sets the width, so the area comes from the built layout
    layout = Path(layout or LAYOUTS / f"{cell.name}.gds")
    if not layout.is_file():
        raise CharacteriseError(f"{layout} is missing; run make layout")
    area = round(slice.width_of(layout, cell.name) * cell.height, 4)
    library = kit_library(corner)
    levels = thresholds(library)
    edges = Edges(points or waveform.load(), levels)
    started = time.monotonic()

    with spice.Session(folder) as session:
        bench = Bench(cell, corner, netlist, session, edges, levels)

        # Delay arcs in their slowest side states
        clock_state = bench.pick(clock_states(cell), lambda state, slew, load: bench.clock_arc(state, slew, load))
        names = ["cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power"]
        clock_tables = bench.grid(bench.clock_arc, clock_state, names)
        # The evaluate and the precharge are edge arcs, so that timing
        # analysis ends the clock network at CLK and times Y as data.
        arcs = [{"related_pin": "CLK", "timing_type": "rising_edge", "side_state": when(clock_state),
                 **{name: clock_tables[name] for name in names[:2]}},
                {"related_pin": "CLK", "timing_type": "falling_edge", "side_state": when(clock_state),
                 **{name: clock_tables[name] for name in names[2:4]}}]
        power = [{"pin": "Y", "related_pin": "CLK", "rise_power": clock_tables["rise_power"],
                  "fall_power": clock_tables["fall_power"]}]
        side_states = {}
        for pin in cell.inputs:
            measure = lambda state, slew, load, pin=pin: bench.input_arc(pin, state, slew, load)
            state = bench.pick(input_states(cell, pin), measure)
            side_states[pin] = state
            tables = bench.grid(measure, state, ["cell_rise", "rise_transition", "rise_power"])
            arcs.append({"related_pin": pin, "timing_type": "combinational_rise",
                         "timing_sense": "positive_unate", "side_state": when(state, "CLK"),
                         "cell_rise": tables["cell_rise"], "rise_transition": tables["rise_transition"]})
            power.append({"pin": "Y", "related_pin": pin, "rise_power": tables["rise_power"]})

        # Input pins with Y still
        capacitance = {}
        for pin in cell.inputs + ["CLK"]:
            toggles = [bench.pin_toggle(pin, slew) for slew in SLEWS]
            middle = toggles[1]
            capacitance[pin] = {"rise": round(middle["rise_capacitance"], 7),
                                "fall": round(middle["fall_capacitance"], 7)}
            power.append({"pin": pin,
                          "rise_power": [round(toggle["rise_power"], 7) for toggle in toggles],
                          "fall_power": [round(toggle["fall_power"], 7) for toggle in toggles]})

        # Leakage states with a single operating point each
        everything = {pin: 1 for pin in cell.inputs}
        leak_states = [({}, 0), (everything, 0), (everything, 1)]
        leakage = []
        for state, clock in leak_states:
            full = {pin: state.get(pin, 0) for pin in cell.inputs}
            leakage.append({"when": when(full, "CLK" if clock else "!CLK"),
                            "value_pw": round(bench.leakage(full, clock), 4)})
        cell_leakage = round(sum(entry["value_pw"] for entry in leakage) / len(leakage), 4)

        # Pulse widths, setup and hold
        high = [round(bench.high_width(clock_state, slew), 6) for slew in CONSTRAINT_SLEWS]
        low = [round(bench.low_width(everything, slew), 6) for slew in CONSTRAINT_SLEWS]
        constraints = []
        for pin in cell.inputs:
            group, state = bench.pick_setup(pin)
            setup = [[round(bench.setup(group, state, data, clock), 6) for clock in CONSTRAINT_SLEWS]
                     for data in CONSTRAINT_SLEWS]
            row = bench.pick_hold_row(pin, high[1])
            hold = [[round(value, 6) for value in line] for line in bench.hold_table(pin, side_states[pin], row, high)]
            held = when(side_states[pin])
            if row is not None:
                held += f"; X kept at {when(row[1])} ({' '.join(row[0])} falling)"
            constraints.append({"pin": pin, "related_pin": "CLK", "timing_type": "setup_rising",
                                "side_state": when(state) + f" ({' '.join(group)} falling)",
                                "fall_constraint": setup})
            constraints.append({"pin": pin, "related_pin": "CLK", "timing_type": "hold_falling",
                                "side_state": held, "fall_constraint": hold})
        count = bench.count

    energy_row = clock_tables["rise_power"][1][1] + clock_tables["fall_power"][1][1]
    return {
        "cell":           cell.name,
        "corner":         asdict(corner),
        "kit_library":    library.stem,
        "thresholds":     levels,
        "defaults":       defaults(library),
        "area_um2":       area,
        "function":       function(cell),
        "inputs":         cell.inputs + ["CLK"],
        "output":         "Y",
        "index":          {"slew_ns": SLEWS, "load_pf": LOADS, "constraint_slew_ns": CONSTRAINT_SLEWS,
                           "hold_slew_ns": HOLD_SLEWS},
        "capacitance_pf": capacitance,
        "arcs":           arcs,
        "constraints":    constraints,
        "pulse_width":    {"pin": "CLK", "high_ns": high, "low_ns": low},
        "leakage":        {"cell_pw": cell_leakage, "states": leakage},
        "power":          power,
        "energy_per_evaluate_pj": round(energy_row + LOADS[1] * corner.vdd ** 2, 7),
        "runs":           count,
        "seconds":        round(time.monotonic() - started, 1),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m droopguard.characterise CORNER CELL...", file=sys.stderr)
        return 2
    corner_name, names = argv[0], argv[1:]
    try:
        corner = load_corner(corner_name)
        _, cells = table.load()
        for name in names:
            cell = table.find(cells, name)
            folder = OUTPUT / corner.name / cell.name
            record = characterise(cell, corner, EXTRACTED / f"{cell.name}.spice", folder)
            path = OUTPUT / corner.name / f"{cell.name}.json"
            path.write_text(json.dumps(record, indent=1) + "\n")
            print(f"{path}: {record['runs']} runs in {record['seconds']} s")
    except (CharacteriseError, spice.SimulationError, waveform.WaveformError, table.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
