# ----------------------------------------------------------------------
# verilog.py
# Writes each domino cell's Verilog model from Liberty.
# ----------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from droopguard import liberty

ROOT        = Path(__file__).resolve().parents[1]
CLOCK       = "CLK"
SUPPLIES    = ("VDD", "VSS")

# A path delay is the entry at the second index_1 point (input slew) and
# the second index_2 point (load). A setup, hold or width limit is the
# largest entry of its table.
DELAY_ENTRY = (1, 1)


class ModelError(Exception):
    """A Liberty file that cannot give a model, named by file, cell and group."""

    def __init__(self, path, cell, group, text):
        self.path = str(path)
        self.cell = cell
        self.group = group
        super().__init__(f"{path}: {cell}: {group}: {text}")


# ----------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------

def read(path, cell="-"):
    """The library group of a Liberty file; cell only names errors."""
    try:
        return liberty.parse(path)
    except liberty.LibertyError as error:
        raise ModelError(error.path, cell, error.item, error.text) from None


# ----------------------------------------------------------------------
# Liberty functions
# ----------------------------------------------------------------------

FUNCTION_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<operator>[&*|+()!'^01]))")


def _function_tokens(text):
    tokens, position = [], 0
    while position < len(text.rstrip()):
        match = FUNCTION_TOKEN.match(text, position)
        if match is None:
            raise ValueError(f"cannot read '{text[position:].strip()}'")
        tokens.append(match.group("name") or match.group("operator"))
        position = match.end()
    return tokens


def parse_function(text):
    """Tree of ("and"|"or", children) and ("pin", name) nodes."""
    tokens = _function_tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def either():
        nonlocal position
        terms = [both()]
        while peek() in ("|", "+"):
            position += 1
            terms.append(both())
        return _join("or", terms)

    def both():
        nonlocal position
        factors = [factor()]
        while peek() is not None and peek() not in ("|", "+", ")"):
            if peek() in ("&", "*"):
                position += 1
            factors.append(factor())
        return _join("and", factors)

    def factor():
        nonlocal position
        token = peek()
        if token is None:
            raise ValueError("ends early")
        if token in ("!", "'", "^", "0", "1"):
            raise ValueError(f"'{token}' has no place in a domino function, which is monotonic")
        position += 1
        if token == "(":
            inner = either()
            if peek() != ")":
                raise ValueError("unbalanced parentheses")
            position += 1
            node = inner
        elif token in ("&", "*", "|", "+", ")"):
            raise ValueError(f"unexpected '{token}'")
        else:
            node = ("pin", token)
        if peek() in ("'", "^"):
            raise ValueError(f"'{peek()}' has no place in a domino function, which is monotonic")
        return node

    tree = either()
    if peek() is not None:
        raise ValueError(f"unexpected '{peek()}'")
    return tree


def _join(operator, nodes):
    if len(nodes) == 1:
        return nodes[0]
    flat = []
    for node in nodes:
        flat += node[1] if node[0] == operator else [node]
    return (operator, flat)


def _pins(node):
    if node[0] == "pin":
        return [node[1]]
    return [name for child in node[1] for name in _pins(child)]


def expression(node, inside=None):
    """Verilog text of a function tree."""
    if node[0] == "pin":
        return node[1]
    operator = " & " if node[0] == "and" else " | "
    text = operator.join(expression(child, node[0]) for child in node[1])
    return f"({text})" if inside == "and" and node[0] == "or" else text


def network(function):
    """The pull-down network: the function with CLK taken off the top AND."""
    tree = parse_function(function)
    factors = tree[1] if tree[0] == "and" else [tree]
    rest = [factor for factor in factors if factor != ("pin", CLOCK)]
    if len(rest) != len(factors) - 1 or not rest or CLOCK in _pins(_join("and", rest)):
        raise ValueError(f"expected {CLOCK} once as a factor of the whole function")
    return _join("and", rest)


# ----------------------------------------------------------------------
# Cell timing
# ----------------------------------------------------------------------

@dataclass
class Cell:
    name:      str
    inputs:    list
    output:    str
    network:   str
    delays:    dict
    setup:     dict
    hold:      dict
    high:      float
    low:       float

    @property
    def data(self):
        return [pin for pin in self.inputs if pin != CLOCK]


def _related(group):
    return group.attributes.get("related_pin", "").split()


def _arcs(pin, related, timing_type):
    return [group for group in pin.all("timing")
            if related in _related(group) and group.attributes.get("timing_type") == timing_type]


def _arc(pin, related, timing_type, problem):
    arcs = _arcs(pin, related, timing_type)
    if not arcs:
        raise problem(f"{pin.label} timing({related}, {timing_type})", "no such timing group")
    return arcs[0]


def _clock_arc(output, timing_type, problem):
    arcs = _arcs(output, CLOCK, timing_type)
    if arcs:
        return arcs[0]
    text = "no such timing group"
    if _arcs(output, CLOCK, "combinational"):
        text += f"; a combinational {CLOCK} arc is not read, Liberty must give rising_edge and falling_edge"
    raise problem(f"{output.label} timing({CLOCK}, {timing_type})", text)


def _table(timing, kind, where, problem):
    where = f"{where} {kind}"
    tables = timing.all(kind)
    if not tables:
        raise problem(where, f"no {kind} table")
    try:
        _, table = liberty.table(tables[0])
    except ValueError as error:
        raise problem(where, str(error)) from None
    return table, where


def _delay(timing, kind, where, problem):
    table, where = _table(timing, kind, where, problem)
    row, column = DELAY_ENTRY
    if len(table) <= row or len(table[0]) <= column:
        raise problem(where, f"table is {len(table)} x {len(table[0])}, with no entry at "
                             f"index_1 point {row + 1} and index_2 point {column + 1}")
    return table[row][column]


def _limit(timing, kind, where, problem):
    table, _ = _table(timing, kind, where, problem)
    return max(max(row) for row in table)


def load(path, name):
    """The ports, function and timing of one cell of a Liberty file."""
    library = read(path, name)

    def problem(group, text):
        return ModelError(path, name, group, text)

    cells = [group for group in library.all("cell") if group.args == [name]]
    if not cells:
        raise problem(f"cell({name})", f"no such cell in {library.label}")
    cell = cells[0]

    pins = {group.args[0]: group for group in cell.all("pin") if group.args and group.args[0] not in SUPPLIES}
    inputs = [pin for pin, group in pins.items() if group.attributes.get("direction") == "input"]
    outputs = [pin for pin, group in pins.items() if group.attributes.get("direction") == "output"]
    if CLOCK not in inputs:
        raise problem(f"pin({CLOCK})", "no clock input pin")
    if len(outputs) != 1:
        raise problem(f"cell({name})", f"expected one output pin, found {len(outputs)}")

    # Function
    output = pins[outputs[0]]
    function = output.attributes.get("function")
    if function is None:
        raise problem(output.label, "no function attribute")
    try:
        tree = network(function)
    except ValueError as error:
        raise problem(output.label, f"function \"{function}\": {error}") from None
    data = [pin for pin in inputs if pin != CLOCK]
    used = _pins(tree)
    for pin in used:
        if pin not in data:
            raise problem(output.label, f"function \"{function}\" names {pin}, which is not a data input")
    for pin in data:
        if pin not in used:
            raise problem(output.label, f"input {pin} is not in function \"{function}\"")

    # Path delays
    edges = {}
    for timing_type, kind in (("rising_edge", "cell_rise"), ("falling_edge", "cell_fall")):
        arc = _clock_arc(output, timing_type, problem)
        edges[kind] = _delay(arc, kind, f"{output.label} timing({CLOCK}, {timing_type})", problem)
    delays = {CLOCK: (edges["cell_rise"], edges["cell_fall"])}
    for pin in data:
        timing = _arc(output, pin, "combinational_rise", problem)
        rise = _delay(timing, "cell_rise", f"{output.label} timing({pin}, combinational_rise)", problem)
        delays[pin] = (rise, rise)

    # Setup and hold
    setup, hold = {}, {}
    for pin in data:
        for timing_type, limits in (("setup_rising", setup), ("hold_falling", hold)):
            timing = _arc(pins[pin], CLOCK, timing_type, problem)
            limits[pin] = _limit(timing, "fall_constraint", f"{pins[pin].label} timing({CLOCK}, {timing_type})", problem)

    # Pulse widths
    clock = pins[CLOCK]
    widths = [group for group in clock.all("timing") if group.attributes.get("timing_type") == "min_pulse_width"]
    where = f"{clock.label} timing({CLOCK}, min_pulse_width)"
    if not widths:
        raise problem(where, "no such timing group")
    high = _limit(widths[0], "rise_constraint", where, problem)
    low = _limit(widths[0], "fall_constraint", where, problem)
    for kind, value in (("rise_constraint", high), ("fall_constraint", low)):
        if round(value, 4) < 0:
            raise problem(f"{where} {kind}", f"least width {number(value)} is below zero")

    return Cell(name, inputs, outputs[0], expression(tree), delays, setup, hold, high, low)


# ----------------------------------------------------------------------
# Verilog model
# ----------------------------------------------------------------------

def number(value):
    return f"{round(value, 4) + 0.0:.4f}"


def _source(path):
    path = Path(path).resolve()
    if path.is_relative_to(ROOT):
        return path.relative_to(ROOT).as_posix()
    return Path(os.path.relpath(path, ROOT)).as_posix()


def _specify(cell):
    out = cell.output
    row, column = DELAY_ENTRY
    paths = max(len(pin) for pin in cell.inputs)
    data = max(len(pin) for pin in cell.data) + 1
    lines = [f"    // Delays at index_1 point {row + 1} and index_2 point {column + 1}, limits at the table maximum"]
    for pin in [CLOCK] + cell.data:
        rise, fall = cell.delays[pin]
        lines.append(f"    ({pin:<{paths}} => {out}) = ({number(rise)}, {number(fall)});")
    lines += [
        "",
        "    // Liberty puts the setup on the rising CLK edge and the hold on the",
        "    // falling one, which a $setuphold cannot bind, and $setup and $hold",
        "    // take no limit below zero, so one $nochange spans both.",
    ]
    for pin in cell.data:
        lines.append(f"    $nochange(posedge {CLOCK}, negedge {pin + ',':<{data}} "
                     f"{number(cell.setup[pin]):>7}, {number(cell.hold[pin]):>7}, notifier);")
    lines += [
        "",
        f"    $width(posedge {CLOCK}, {number(cell.high)});",
        f"    $width(negedge {CLOCK}, {number(cell.low)});",
    ]
    return lines


def _body(cell):
    """Declarations and the always block that follow the Liberty windows."""
    data = cell.data
    setup = {pin: round(cell.setup[pin], 4) for pin in data}
    hold = {pin: round(cell.hold[pin], 4) for pin in data}
    early = [pin for pin in data if setup[pin] > 0]
    name_width = max(len(f"settled_{pin}") for pin in data) + 1

    # Limits and state
    limits = [(f"SETUP_{pin}", setup[pin]) for pin in data if setup[pin] != 0]
    limits += [(f"HOLD_{pin}", hold[pin]) for pin in data if hold[pin] < 0]
    lines = []
    if limits:
        limit_width = max(len(name) for name, _ in limits)
        lines.append("  // Liberty limits of the data pins (ns)")
        lines += [f"  localparam real {name:<{limit_width}} = {number(value):>7};" for name, value in limits]
        lines.append("")
    lines += [
        "  // An unknown evaluate stays unknown until Y would have fallen, so that",
        "  // its X outlasts the path delay of a fall just before CLK falls.",
        f"  localparam real CLEAR = {number(cell.delays[CLOCK][1])};",
        "",
    ]
    groups = [["phase", "cleared"], [f"settled_{pin}" for pin in data],
              [f"expired_{pin}" for pin in data if hold[pin] < 0],
              [f"fallen_{pin}" for pin in early], [f"aged_{pin}" for pin in early]]
    counters = [name for group in groups for name in group]
    seen = ", ".join(f"seen_{pin}" for pin in data)
    lines += [
        "  reg     state;",
        f"  reg     clock, {seen}, seen_notifier;",
        "  reg     late, violated;",
    ]
    lines += [f"  integer {', '.join(group)};" for group in groups if group]
    lines += [
        "",
        "  // Only timing checks drive the notifier, and Verilator runs none.",
        "  /* verilator lint_off UNDRIVEN */",
        "  reg     notifier;",
        "  /* verilator lint_on UNDRIVEN */",
        "",
        "  initial begin",
    ]
    lines += [f"    {name:<{name_width}}= 0;" for name in counters]
    lines += ["  end", ""]

    # Sensitivity
    expiring = [f"expired_{pin}" for pin in data if hold[pin] < 0]
    lines.append(f"  always @({' or '.join(cell.inputs + ['notifier', 'cleared'] + expiring)}) begin")

    # Falls ahead of the rise
    if early:
        lines += [
            "",
            "    // Falls that a positive setup counts back from the next CLK rise",
        ]
        for pin in early:
            lines += [
                f"    if (seen_{pin} === 1'b1 && {pin} === 1'b0) begin",
                f"      fallen_{pin} = fallen_{pin} + 1;",
                f"      aged_{pin} <= #(SETUP_{pin}) fallen_{pin};",
                "    end",
            ]

    # Clock edges
    lines += [
        "",
        "    // Clock edges",
        f"    if ({CLOCK} !== clock) begin",
        "      phase = phase + 1;",
        f"      if ({CLOCK} === 1'b1) begin",
        f"        state = {cell.network};",
    ]
    for pin in early:
        lines.append(f"        if (state === 1'b0 && aged_{pin} != fallen_{pin})")
        lines.append("          state = 1'bx;")
    for pin in data:
        if setup[pin] < 0:
            lines.append(f"        settled_{pin} <= #(-SETUP_{pin}) phase;")
        else:
            lines.append(f"        settled_{pin} = phase;")
    lines += [
        "      end",
        f"      else if ({CLOCK} === 1'b0 && clock === 1'b1 && state === 1'bx)",
        "        cleared <= #(CLEAR) phase;",
        f"      else if ({CLOCK} === 1'b0)",
        "        state = 1'b0;",
        f"      else if (state !== 1'b0 || ({cell.network}) !== 1'b0)",
        "        state = 1'bx;",
        "    end",
    ]

    # Evaluate
    lines += [
        "",
        "    // Inputs during evaluate. A fall that turns the network false inside",
        "    // every fallen pin's setup takes the evaluate back. Any later fall",
        "    // keeps Y high until that pin's hold runs out. A fall of a false",
        "    // row after its setup is timed by the same hold.",
        f"    else if ({CLOCK} === 1'b1) begin",
        "      if (state === 1'b0) begin",
        f"        state = {cell.network};",
    ]
    for pin in data:
        lines.append(f"        if (seen_{pin} === 1'b1 && {pin} === 1'b0 && settled_{pin} == phase)")
        if hold[pin] < 0:
            lines.append(f"          expired_{pin} <= #(-HOLD_{pin}) phase;")
        else:
            lines.append("          state = 1'bx;")
    lines += [
        "      end",
        f"      else if (state === 1'b1 && ({cell.network}) !== 1'b1) begin",
        "        late = 1'b0;",
        f"        violated = ({cell.network}) !== 1'b0;",
    ]
    for pin in data:
        lines.append(f"        if (seen_{pin} === 1'b1 && {pin} === 1'b0 && settled_{pin} == phase) begin")
        lines.append("          late = 1'b1;")
        if hold[pin] < 0:
            lines.append(f"          expired_{pin} <= #(-HOLD_{pin}) phase;")
        else:
            lines.append("          violated = 1'b1;")
        lines.append("        end")
    lines += [
        "        if (violated)",
        "          state = 1'bx;",
        "        else if (!late)",
        "          state = 1'b0;",
        "      end",
        "    end",
        "",
        "    // Inputs while CLK is unknown",
        f"    else if ({CLOCK} !== 1'b0 && (state !== 1'b0 || ({cell.network}) !== 1'b0))",
        "      state = 1'bx;",
    ]

    # Holds and timing checks
    lines += ["", "    // Holds run out, unknown evaluates end and timing-check violations"]
    if expiring:
        ended = " || ".join(f"{name} == phase" for name in expiring)
        lines += [f"    if ({CLOCK} === 1'b1 && ({ended}))", "      state = 1'bx;"]
    lines += [
        f"    if ({CLOCK} === 1'b0 && cleared == phase)",
        "      state = 1'b0;",
        "    if (notifier !== seen_notifier)",
        "      state = 1'bx;",
        "",
        f"    clock = {CLOCK};",
    ]
    for pin in data:
        lines.append(f"    seen_{pin} = {pin};")
    lines += [
        "    seen_notifier = notifier;",
        "  end",
        "",
        f"  assign {cell.output} = state;",
        "",
    ]
    return lines


def model(cell, source):
    """Verilog text of one cell; source names the Liberty file in the banner."""
    width = max(len("input"), len("output"))
    ports = cell.inputs + [cell.output]
    lines = [
        "// ----------------------------------------------------------------------",
        f"// {cell.name}.v",
        f"// Generated by droopguard.verilog from {source}; do not edit.",
        "// ----------------------------------------------------------------------",
        "",
        "`timescale 1ns/1ps",
        "",
        "`celldefine",
        f"module {cell.name} ({', '.join(ports)});",
        "",
    ]
    lines += [f"  {'input':<{width}} {pin};" for pin in cell.inputs]
    lines += [f"  {'output':<{width}} {cell.output};", ""]
    lines += _body(cell)
    lines += [
        "  // Path delays are ignored by Verilator, which warns on them, so the",
        "  // warning is turned off around the block.",
        "  /* verilator lint_off SPECIFYIGN */",
        "  specify",
    ]
    lines += _specify(cell)
    lines += [
        "  endspecify",
        "  /* verilator lint_on SPECIFYIGN */",
        "",
        "endmodule",
        "`endcelldefine",
        "",
    ]
    return "\n".join(lines)


def write(liberty_path, cell, out_folder="verilog"):
    text = model(load(liberty_path, cell), _source(liberty_path))
    path = Path(out_folder) / f"{cell}.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m droopguard.verilog",
                                     description="Write each cell's Verilog model from a Liberty file.")
    parser.add_argument("liberty", metavar="LIBERTY")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--out", default="verilog", metavar="FOLDER", help="output folder (default verilog)")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        for cell in arguments.cells:
            print(write(arguments.liberty, cell, arguments.out))
    except (ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
