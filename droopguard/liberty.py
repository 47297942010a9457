# ----------------------------------------------------------------------
# liberty.py
# Writes and reads the Liberty files of the library.
# ----------------------------------------------------------------------

import argparse
import bisect
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

# Library defaults, taken as the kit gives them; its wire loads are left out
DEFAULTS = (
    "default_cell_leakage_power",
    "default_fanout_load",
    "default_inout_pin_cap",
    "default_input_pin_cap",
    "default_output_pin_cap",
    "default_leakage_power_density",
    "default_max_capacitance",
    "default_max_fanout",
    "default_max_transition",
)

ARC_TYPES    = ("combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge")
EDGE_TYPES   = ("rising_edge", "falling_edge")
SENSES       = ("positive_unate", "negative_unate", "non_unate")
CHECK_TYPES  = ("setup_rising", "hold_falling")
DELAY_TABLES = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
CLOCK        = "CLK"

# index: record field
INDICES = {
    "slew":       "slew_ns",
    "load":       "load_pf",
    "constraint": "constraint_slew_ns",
    "hold":       "hold_slew_ns",
}

NAME       = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
EXPRESSION = re.compile(r"^[A-Za-z0-9_&|!() ]*$")
WORD       = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
COMMENT    = re.compile(r"^(?:(?!\*/)[^\r\n])*$")

INDENT = "  "


class LibertyError(Exception):
    """A record or a Liberty file that cannot be used, named by file and field."""

    def __init__(self, path, item, text):
        self.path = str(path)
        self.item = item
        self.text = text
        super().__init__(f"{path}: {item}: {text}")


# ----------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------

TOKEN = re.compile(r"""
      (?P<space>    [ \t\r\n]+ | \\[ \t]*\r?\n )
    | (?P<comment>  /\*.*?\*/ | //[^\n]* )
    | (?P<string>   "(?:[^"\\\n]|\\.)*" )
    | (?P<symbol>   [(){}:;,] )
    | (?P<word>     [^\s(){}:;,"\\]+ )
""", re.VERBOSE | re.DOTALL)


@dataclass
class Group:
    kind:       str
    args:       list
    line:       int
    attributes: dict = field(default_factory=dict)
    complex:    dict = field(default_factory=dict)
    groups:     list = field(default_factory=list)

    @property
    def label(self):
        return f"{self.kind}({', '.join(self.args)})"

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]


class _ParseError(Exception):

    def __init__(self, line, text):
        self.line = line
        super().__init__(text)


def _tokens(text):
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            snippet = text[position:position + 12].split("\n")[0]
            raise _ParseError(line, f"cannot read '{snippet}'")
        kind = match.lastgroup
        if kind == "string":
            yield ("string", match.group()[1:-1].replace('\\"', '"'), line)
        elif kind in ("symbol", "word"):
            yield (kind, match.group(), line)
        line += match.group().count("\n")
        position = match.end()
    yield ("end", "end of file", line)


class _Parser:

    def __init__(self):
        self.tokens = []
        self.index = 0
        self.stack = []

    def at(self, symbol):
        kind, value, _ = self.tokens[self.index]
        return kind == "symbol" and value == symbol

    def value(self):
        kind, value, line = self.tokens[self.index]
        if kind not in ("word", "string"):
            raise _ParseError(line, f"expected a name, number or string, found '{value}'")
        self.index += 1
        return value

    def symbol(self, symbol, after=""):
        kind, value, line = self.tokens[self.index]
        if not self.at(symbol):
            raise _ParseError(line, f"expected '{symbol}'{after}, found '{value}'")
        self.index += 1

    def library(self, text):
        self.tokens = list(_tokens(text))
        kind, value, line = self.tokens[0]
        if value != "library" or kind != "word":
            raise _ParseError(line, f"expected a library group, found '{value}'")
        self.index = 1
        self.symbol("(")
        top = Group("library", self.arguments(), line)
        self.symbol("{")
        self.body(top)
        kind, value, line = self.tokens[self.index]
        if kind != "end":
            raise _ParseError(line, f"text after the library group: '{value}'")
        return top

    def arguments(self):
        args = []
        while not self.at(")"):
            args.append(self.value())
            if self.at(","):
                self.symbol(",")
        self.symbol(")")
        return args

    def body(self, group):
        self.stack.append(group)
        while not self.at("}"):
            kind, name, line = self.tokens[self.index]
            if kind != "word":
                raise _ParseError(line, f"expected an attribute or group, found '{name}'")
            self.index += 1
            if self.at(":"):
                self.symbol(":")
                group.attributes[name] = self.value()
                self.symbol(";", f" after attribute '{name}'")
            elif self.at("("):
                self.symbol("(")
                args = self.arguments()
                if self.at("{"):
                    self.symbol("{")
                    child = Group(name, args, line)
                    group.groups.append(child)
                    self.body(child)
                else:
                    self.symbol(";", f" or '{{' after '{name} (...)'")
                    group.complex.setdefault(name, []).append(args)
            else:
                raise _ParseError(line, f"expected ':' or '(' after '{name}'")
        self.symbol("}")
        self.stack.pop()


def parse(path):
    """The library group of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(path, "library", "Liberty file not found")
    parser = _Parser()
    try:
        return parser.library(path.read_text())
    except _ParseError as error:
        where = "/".join(group.label for group in parser.stack) or "library"
        raise LibertyError(path, where, f"line {error.line}: {error}") from None
    except UnicodeDecodeError:
        raise LibertyError(path, "library", "not a text file") from None


def _numbers(text):
    try:
        return [float(entry) for entry in text.replace(",", " ").split()]
    except ValueError:
        raise ValueError("values are not numbers") from None


def table(group, library=None):
    """Indices and value rows of a table group.

    An index that the table leaves out is its template's, where the
    library is given. A fault is a ValueError for the caller to place."""
    rows = group.complex.get("values")
    if not rows or not rows[0]:
        raise ValueError("table has no values")
    values = [_numbers(row) for row in rows[0]]
    if not all(values) or len({len(row) for row in values}) != 1:
        raise ValueError("values rows are empty or of unequal length")

    templates = [entry for entry in library.all("lu_table_template") if entry.args == group.args] if library else []
    template = templates[0].complex if templates else {}
    indices = []
    for name in ("index_1", "index_2"):
        source = group.complex.get(name) or template.get(name)
        if source and source[0]:
            indices.append(_numbers(" ".join(source[0])))
    if len(indices) == 2 and (len(values) != len(indices[0]) or len(values[0]) != len(indices[1])):
        raise ValueError("values do not match the index")
    if len(indices) == 1 and (len(values) != 1 or len(values[0]) != len(indices[0])):
        raise ValueError("values do not match the index")
    return indices, values


def _between(index, value):
    """Position and weight of a value on an index, the end segments carried on past the ends."""
    if len(index) < 2 or any(low >= high for low, high in zip(index, index[1:])):
        raise ValueError("an index needs two or more strictly increasing points")
    if not math.isfinite(value):
        raise ValueError(f"{value} is not a number")
    position = max(0, min(bisect.bisect_right(index, value) - 1, len(index) - 2))
    low, high = index[position], index[position + 1]
    return position, (value - low) / (high - low)


def lookup(indices, values, point):
    """Value of a table at a point, as timing analysis reads it.

    OpenSTA interpolates linearly along each index and extrapolates the
    end segments beyond the first and last points; it does not clamp."""
    if len(point) != len(indices) or len(indices) not in (1, 2):
        raise ValueError(f"a point of {len(point)} values on a table of {len(indices)} indices")
    rows = values if len(indices) == 2 else [values]
    if len(rows) != (len(indices[0]) if len(indices) == 2 else 1):
        raise ValueError("values do not match the index")
    if any(len(row) != len(indices[-1]) for row in rows):
        raise ValueError("values do not match the index")
    if any(not math.isfinite(entry) for row in rows for entry in row):
        raise ValueError("a table entry is not a number")

    # Along the last index, then along the first
    column, weight = _between(indices[-1], point[-1])
    line = [row[column] + weight * (row[column + 1] - row[column]) for row in rows]
    if len(indices) == 1:
        return line[0]
    row, weight = _between(indices[0], point[0])
    return line[row] + weight * (line[row + 1] - line[row])


# ----------------------------------------------------------------------
# Checked fields
# ----------------------------------------------------------------------

def _shape(value):
    if not isinstance(value, list):
        return type(value).__name__
    if value and all(isinstance(row, list) for row in value):
        widths = {len(row) for row in value}
        return f"{len(value)}x{widths.pop()}" if len(widths) == 1 else "ragged rows"
    return f"{len(value)} values"


class _Fields:
    """Checked fields of one record, each failure naming the file and field."""

    def __init__(self, path):
        self.path = path

    def fail(self, item, text):
        raise LibertyError(self.path, item, text)

    def get(self, parent, key, where=""):
        if not isinstance(parent, dict):
            self.fail(where or "json", "is not an object")
        item = f"{where}.{key}" if where else key
        if key not in parent:
            self.fail(item, "missing")
        return parent[key], item

    def object(self, parent, key, where=""):
        value, item = self.get(parent, key, where)
        if not isinstance(value, dict):
            self.fail(item, "is not an object")
        return value

    def entries(self, parent, key, where=""):
        value, item = self.get(parent, key, where)
        if not isinstance(value, list):
            self.fail(item, f"expected a list, found {type(value).__name__}")
        return [(f"{item}[{number}]", entry) for number, entry in enumerate(value)]

    def finite(self, value, item):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(item, f"{value!r} is not a number")
        if not math.isfinite(value):
            self.fail(item, f"{value} is not finite")
        return float(value)

    def values(self, value, size, item):
        if not isinstance(value, list) or len(value) != size or any(isinstance(entry, list) for entry in value):
            self.fail(item, f"expected {size} values, found {_shape(value)}")
        return [self.finite(entry, f"{item}[{number}]") for number, entry in enumerate(value)]

    def number(self, parent, key, where=""):
        return self.finite(*self.get(parent, key, where))

    def positive(self, parent, key, where=""):
        value, item = self.get(parent, key, where)
        if self.finite(value, item) <= 0:
            self.fail(item, f"{value} is not above zero")
        return float(value)

    def text(self, parent, key, where="", pattern=None):
        value, item = self.get(parent, key, where)
        if not isinstance(value, str):
            self.fail(item, f"{value!r} is not a string")
        if pattern is not None and not pattern.match(value):
            self.fail(item, f"{value!r} holds characters not allowed here")
        return value

    def choice(self, parent, key, where, choices):
        value, item = self.get(parent, key, where)
        if value not in choices:
            self.fail(item, f"{value!r} is not one of {', '.join(choices)}")
        return value

    def expression(self, parent, key, where, names):
        value = self.text(parent, key, where, EXPRESSION)
        item = f"{where}.{key}" if where else key
        if not value.strip():
            self.fail(item, "is empty")
        depth = 0
        for character in value:
            depth += {"(": 1, ")": -1}.get(character, 0)
            if depth < 0:
                break
        if depth != 0:
            self.fail(item, f"{value!r} has unbalanced parentheses")
        for word in WORD.findall(value):
            if word not in names:
                self.fail(item, f"{value!r} names {word}, which is not a pin of the cell")
        return value

    def row(self, parent, key, where, size):
        value, item = self.get(parent, key, where)
        return self.values(value, size, item)

    def table(self, parent, key, where, rows, columns):
        value, item = self.get(parent, key, where)
        if (not isinstance(value, list) or len(value) != rows
                or not all(isinstance(row, list) and len(row) == columns for row in value)):
            self.fail(item, f"expected {rows}x{columns} values, found {_shape(value)}")
        return [self.values(row, columns, f"{item}[{number}]") for number, row in enumerate(value)]

    def index(self, parent, key, where):
        value, item = self.get(parent, key, where)
        if not isinstance(value, list) or not value:
            self.fail(item, f"expected a list of values, found {_shape(value)}")
        values = self.values(value, len(value), item)
        if values[0] < 0 or any(low >= high for low, high in zip(values, values[1:])):
            self.fail(item, "must be non-negative and strictly increasing")
        return values


# ----------------------------------------------------------------------
# Reading a record
# ----------------------------------------------------------------------

def _tables(fields, entry, where, names, shape):
    """The tables of names that the entry holds, each checked for shape."""
    tables = {}
    for name in names:
        if isinstance(entry, dict) and name in entry:
            if len(shape) == 2:
                tables[name] = fields.table(entry, name, where, *shape)
            else:
                tables[name] = fields.row(entry, name, where, *shape)
    return tables


def _pins(fields, data):
    inputs = fields.get(data, "inputs")[0]
    if not isinstance(inputs, list):
        fields.fail("inputs", f"{inputs!r} is not a list")
    for number, pin in enumerate(inputs):
        if not isinstance(pin, str) or not NAME.match(pin):
            fields.fail(f"inputs[{number}]", f"{pin!r} is not a pin name")
    if CLOCK not in inputs or len(set(inputs)) != len(inputs):
        fields.fail("inputs", f"{inputs!r} is not a list of distinct pins holding {CLOCK}")
    output = fields.text(data, "output", "", NAME)
    if output in inputs:
        fields.fail("output", f"{output} is also an input")
    return inputs, output


def _arcs(fields, data, inputs, shape):
    arcs = []
    for where, entry in fields.entries(data, "arcs"):
        arc = {
            "related_pin":  fields.choice(entry, "related_pin", where, inputs),
            "timing_type":  fields.choice(entry, "timing_type", where, ARC_TYPES),
            "side_state":   fields.text(entry, "side_state", where, COMMENT),
            "tables":       _tables(fields, entry, where, [name for pair in DELAY_TABLES for name in pair], shape),
        }

        # An edge arc has no sense; it launches Y from the edge.
        if arc["timing_type"] in EDGE_TYPES:
            if "timing_sense" in entry:
                fields.fail(f"{where}.timing_sense", f"a {arc['timing_type']} arc has no sense")
            if arc["related_pin"] != CLOCK:
                fields.fail(f"{where}.related_pin", f"a {arc['timing_type']} arc starts at {CLOCK}")
        else:
            arc["timing_sense"] = fields.choice(entry, "timing_sense", where, SENSES)
        for delay, slew in DELAY_TABLES:
            if (delay in arc["tables"]) != (slew in arc["tables"]):
                fields.fail(where, f"{delay} and {slew} must come together")
        if not arc["tables"]:
            fields.fail(where, "has no delay table")
        if any((arc["related_pin"], arc["timing_type"]) == (other["related_pin"], other["timing_type"])
               for other in arcs):
            fields.fail(where, f"second {arc['timing_type']} arc from {arc['related_pin']}")
        arcs.append(arc)

    # Every input must reach Y, or sign-off would see an unconstrained pin.
    for pin in inputs:
        if not any(arc["related_pin"] == pin for arc in arcs):
            fields.fail("arcs", f"no arc from {pin}")
    return arcs


def _constraints(fields, data, inputs, shapes):
    checks = {pin: {} for pin in inputs if pin != CLOCK}
    for where, entry in fields.entries(data, "constraints"):
        pin = fields.choice(entry, "pin", where, list(checks))
        fields.choice(entry, "related_pin", where, (CLOCK,))
        kind = fields.choice(entry, "timing_type", where, CHECK_TYPES)
        if kind in checks[pin]:
            fields.fail(where, f"second {kind} check on {pin}")
        checks[pin][kind] = {
            "side_state": fields.text(entry, "side_state", where, COMMENT),
            "tables":     _tables(fields, entry, where, ("rise_constraint", "fall_constraint"), shapes[kind]),
        }
        if "fall_constraint" not in checks[pin][kind]["tables"]:
            fields.fail(f"{where}.fall_constraint", "missing")

    for pin, kinds in checks.items():
        for kind in CHECK_TYPES:
            if kind not in kinds:
                fields.fail("constraints", f"no {kind} check on {pin}")
    return checks


def _pulse_width(fields, data, size):
    pulse = fields.object(data, "pulse_width")
    fields.choice(pulse, "pin", "pulse_width", (CLOCK,))
    return {
        "high": fields.row(pulse, "high_ns", "pulse_width", size),
        "low":  fields.row(pulse, "low_ns", "pulse_width", size),
    }


def _leakage(fields, data, pins):
    leakage = fields.object(data, "leakage")
    states = [(fields.expression(entry, "when", where, pins), fields.positive(entry, "value_pw", where))
              for where, entry in fields.entries(leakage, "states", "leakage")]
    return {"cell": fields.positive(leakage, "cell_pw", "leakage"), "states": states}


def _power(fields, data, inputs, output, sizes):
    outputs, passive = [], {}
    for where, entry in fields.entries(data, "power"):
        pin = fields.choice(entry, "pin", where, inputs + [output])
        if pin == output:
            related = fields.choice(entry, "related_pin", where, inputs)
            if any(other["related_pin"] == related for other in outputs):
                fields.fail(where, f"second power entry of {output} from {related}")
            tables = _tables(fields, entry, where, ("rise_power", "fall_power"), (sizes["slew"], sizes["load"]))
            required = ("rise_power",)
            outputs.append({"related_pin": related, "tables": tables})
        else:
            if pin in passive:
                fields.fail(where, f"second power entry of {pin}")
            tables = _tables(fields, entry, where, ("rise_power", "fall_power"), (sizes["slew"],))
            required = ("rise_power", "fall_power")
            passive[pin] = tables
        for name in required:
            if name not in tables:
                fields.fail(f"{where}.{name}", "missing")

    if CLOCK not in passive:
        fields.fail("power", f"no entry for pin {CLOCK}")
    return outputs, passive


def read(path, corner_name, cell=None):
    """The checked record of one cell at one corner."""
    path = Path(path)
    fields = _Fields(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        fields.fail("file", "no such record; characterise the cell first")
    except (OSError, UnicodeDecodeError) as error:
        fields.fail("file", str(error))
    except json.JSONDecodeError as error:
        fields.fail("json", f"not valid JSON ({error})")
    if not isinstance(data, dict):
        fields.fail("json", "not an object")

    # Identity
    name = fields.text(data, "cell", "", NAME)
    if cell is not None and name != cell:
        fields.fail("cell", f"{name} is not {cell}")
    corner = {
        "name":    fields.text(fields.object(data, "corner"), "name", "corner", NAME),
        "process": fields.text(data["corner"], "process", "corner"),
        "vdd":     fields.number(data["corner"], "vdd", "corner"),
        "temp":    fields.number(data["corner"], "temp", "corner"),
    }
    if corner["name"] != corner_name:
        fields.fail("corner.name", f"{corner['name']} is not the requested corner {corner_name}")

    # Thresholds
    thresholds = fields.object(data, "thresholds")
    for key in thresholds:
        if key not in THRESHOLDS:
            fields.fail(f"thresholds.{key}", "is not a Liberty threshold attribute")

    # Library defaults
    defaults = fields.object(data, "defaults")
    for key in defaults:
        if key not in DEFAULTS:
            fields.fail(f"defaults.{key}", "is not a Liberty default attribute of the kit")

    # Pins and indices
    inputs, output = _pins(fields, data)
    index = fields.object(data, "index")
    indices = {key: fields.index(index, field, "index") for key, field in INDICES.items()}
    sizes = {key: len(values) for key, values in indices.items()}
    capacitance = fields.object(data, "capacitance_pf")

    power, passive = _power(fields, data, inputs, output, sizes)
    return {
        "cell":        name,
        "corner":      corner,
        "thresholds":  {key: fields.number(thresholds, key, "thresholds") for key in THRESHOLDS},
        "defaults":    {key: fields.number(defaults, key, "defaults") for key in DEFAULTS},
        "area":        fields.number(data, "area_um2"),
        "function":    fields.expression(data, "function", "", inputs),
        "inputs":      inputs,
        "output":      output,
        "index":       indices,
        "capacitance": {pin: {edge: fields.number(fields.object(capacitance, pin, "capacitance_pf"), edge,
                                                  f"capacitance_pf.{pin}")
                              for edge in ("rise", "fall")}
                        for pin in inputs},
        "arcs":        _arcs(fields, data, inputs, (sizes["slew"], sizes["load"])),
        "constraints": _constraints(fields, data, inputs,
                                    {"setup_rising": (sizes["constraint"], sizes["constraint"]),
                                     "hold_falling": (sizes["hold"], sizes["hold"])}),
        "pulse_width": _pulse_width(fields, data, sizes["constraint"]),
        "leakage":     _leakage(fields, data, inputs + [output]),
        "power":       power,
        "passive":     passive,
    }


# ----------------------------------------------------------------------
# Liberty text
# ----------------------------------------------------------------------

def _value(number):
    text = f"{number:.6g}"
    return "0" if text == "-0" else text


def _list(values):
    return ", ".join(_value(number) for number in values)


def _tag(number, places):
    text = f"{number:.{places}f}" if round(number, places) == number else f"{number:g}"
    return text.replace("-", "m").replace(".", "p")


def file_name(corner):
    vdd = _tag(float(corner["vdd"]), 2)
    temp = _tag(float(corner["temp"]), 0)
    return f"droopguard_{corner['name']}_{vdd}V_{temp}C.lib"


class _Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append(INDENT * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, head):
        self.line(f"{head} {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, name, template, indices, values):
        self.open(f"{name} ({template})")
        for number, index in enumerate(indices, 1):
            self.line(f'index_{number} ("{_list(index)}");')
        rows = values if isinstance(values[0], list) else [values]
        self.line("values ( \\")
        for number, row in enumerate(rows):
            end = ", \\" if number < len(rows) - 1 else " \\"
            self.line(f'{INDENT}"{_list(row)}"{end}')
        self.line(");")
        self.close()


def _templates(index):
    slew, load, constraint, hold = index["slew"], index["load"], index["constraint"], index["hold"]
    names = {
        "delay":      f"delay_{len(slew)}x{len(load)}",
        "power":      f"power_{len(slew)}x{len(load)}",
        "passive":    f"passive_{len(slew)}",
        "constraint": f"constraint_{len(constraint)}x{len(constraint)}",
        "hold":       f"hold_{len(hold)}x{len(hold)}",
        "pulse":      f"pulse_{len(constraint)}",
    }
    groups = [
        ("lu_table_template", names["delay"],
         ("input_net_transition", "total_output_net_capacitance"), (slew, load)),
        ("power_lut_template", names["power"],
         ("input_transition_time", "total_output_net_capacitance"), (slew, load)),
        ("power_lut_template", names["passive"], ("input_transition_time",), (slew,)),
        ("lu_table_template", names["constraint"],
         ("constrained_pin_transition", "related_pin_transition"), (constraint, constraint)),
        ("lu_table_template", names["hold"],
         ("constrained_pin_transition", "related_pin_transition"), (hold, hold)),
        ("lu_table_template", names["pulse"], ("related_pin_transition",), (constraint,)),
    ]
    return names, groups


def _header(writer, name, record, groups):
    corner = record["corner"]
    writer.open(f"library ({name})")
    writer.attribute("delay_model", "table_lookup")
    writer.line("capacitive_load_unit (1,pf);")
    writer.attribute("current_unit", '"1uA"')
    writer.attribute("leakage_power_unit", '"1pW"')
    writer.attribute("pulling_resistance_unit", '"1kohm"')
    writer.attribute("time_unit", '"1ns"')
    writer.attribute("voltage_unit", '"1V"')
    for key in DEFAULTS:
        writer.attribute(key, _value(record["defaults"][key]))
    for key in THRESHOLDS:
        writer.attribute(key, _value(record["thresholds"][key]))
    writer.attribute("nom_process", "1")
    writer.attribute("nom_temperature", _value(corner["temp"]))
    writer.attribute("nom_voltage", _value(corner["vdd"]))
    writer.open(f"operating_conditions ({name})")
    writer.attribute("process", "1")
    writer.attribute("temperature", _value(corner["temp"]))
    writer.attribute("voltage", _value(corner["vdd"]))
    writer.close()
    writer.attribute("default_operating_conditions", name)

    for group, template, variables, indices in groups:
        writer.open(f"{group} ({template})")
        for number, variable in enumerate(variables, 1):
            writer.attribute(f"variable_{number}", variable)
        for number, index in enumerate(indices, 1):
            writer.line(f'index_{number} ("{_list(index)}");')
        writer.close()


def _side_state(writer, entry):
    if entry["side_state"]:
        writer.line(f"/* side state {entry['side_state']} */")


def _input_pin(writer, record, pin, names):
    index = record["index"]
    capacitance = record["capacitance"][pin]
    writer.open(f"pin ({pin})")
    writer.attribute("direction", "input")
    if pin == CLOCK:
        writer.attribute("clock", "true")
    else:
        writer.attribute("max_transition", _value(index["slew"][-1]))
    writer.attribute("capacitance", _value((capacitance["rise"] + capacitance["fall"]) / 2))
    writer.attribute("rise_capacitance", _value(capacitance["rise"]))
    writer.attribute("fall_capacitance", _value(capacitance["fall"]))

    if pin == CLOCK:
        pulse = record["pulse_width"]
        writer.open("timing ()")
        writer.attribute("related_pin", f'"{CLOCK}"')
        writer.attribute("timing_type", "min_pulse_width")
        writer.table("rise_constraint", names["pulse"], [index["constraint"]], pulse["high"])
        writer.table("fall_constraint", names["pulse"], [index["constraint"]], pulse["low"])
        writer.close()
    else:
        for kind in CHECK_TYPES:
            check = record["constraints"][pin][kind]
            writer.open("timing ()")
            writer.attribute("related_pin", f'"{CLOCK}"')
            writer.attribute("timing_type", kind)
            _side_state(writer, check)
            template = "hold" if kind == "hold_falling" else "constraint"
            for name, values in check["tables"].items():
                writer.table(name, names[template], [index[template]] * 2, values)
            writer.close()

    if pin in record["passive"]:
        writer.open("internal_power ()")
        for name, values in record["passive"][pin].items():
            writer.table(name, names["passive"], [index["slew"]], values)
        writer.close()
    writer.close()


def _output_pin(writer, record, names):
    indices = [record["index"]["slew"], record["index"]["load"]]
    writer.open(f"pin ({record['output']})")
    writer.attribute("direction", "output")
    writer.attribute("max_capacitance", _value(record["index"]["load"][-1]))
    writer.attribute("function", f'"{record["function"]}"')

    # The arcs carry no when, so sign-off takes the slowest side state.
    for arc in record["arcs"]:
        writer.open("timing ()")
        writer.attribute("related_pin", f'"{arc["related_pin"]}"')
        if "timing_sense" in arc:
            writer.attribute("timing_sense", arc["timing_sense"])
        writer.attribute("timing_type", arc["timing_type"])
        _side_state(writer, arc)
        for pair in DELAY_TABLES:
            for name in pair:
                if name in arc["tables"]:
                    writer.table(name, names["delay"], indices, arc["tables"][name])
        writer.close()

    for entry in record["power"]:
        writer.open("internal_power ()")
        writer.attribute("related_pin", f'"{entry["related_pin"]}"')
        for name in ("rise_power", "fall_power"):
            if name in entry["tables"]:
                writer.table(name, names["power"], indices, entry["tables"][name])
        writer.close()
    writer.close()


def _cell(writer, record, names):
    writer.open(f"cell ({record['cell']})")
    writer.attribute("area", _value(record["area"]))
    writer.attribute("cell_leakage_power", _value(record["leakage"]["cell"]))
    for when, value in record["leakage"]["states"]:
        writer.open("leakage_power ()")
        writer.attribute("value", _value(value))
        writer.attribute("when", f'"{when}"')
        writer.close()
    for pin in record["inputs"]:
        _input_pin(writer, record, pin, names)
    _output_pin(writer, record, names)
    writer.close()


def _agree(path, record, first, key):
    """The records of one file must share the header and the templates."""
    if key == "index":
        mine = {name: _list(values) for name, values in record["index"].items()}
        theirs = {name: _list(values) for name, values in first["index"].items()}
    else:
        mine, theirs = record[key], first[key]
    for name in theirs:
        if mine[name] != theirs[name]:
            field = INDICES[name] if key == "index" else name
            raise LibertyError(path, f"{key}.{field}",
                               f"{record['cell']} differs from {first['cell']} in the same library")


def text(records):
    """Liberty text of the records, a dict from record path to record."""
    first = next(iter(records.values()))
    for path, record in records.items():
        for key in ("corner", "thresholds", "defaults", "index"):
            _agree(path, record, first, key)

    name = file_name(first["corner"]).removesuffix(".lib")
    names, groups = _templates(first["index"])
    writer = _Writer()
    writer.lines += [
        "/* ----------------------------------------------------------------------",
        f"   {name}.lib",
        "   Generated by droopguard.liberty from the characterisation records; do not edit.",
        "   ---------------------------------------------------------------------- */",
        "",
    ]
    _header(writer, name, first, groups)
    for record in records.values():
        _cell(writer, record, names)
    writer.close()
    return "\n".join(writer.lines) + "\n"


def write(corner_name, cells, records_folder="build/characterise", out_folder="lib"):
    if not cells:
        raise LibertyError(Path(records_folder) / corner_name, "cells", "no cells named")
    records = {}
    for cell in cells:
        path = Path(records_folder) / corner_name / f"{cell}.json"
        if path in records:
            raise LibertyError(path, "cells", f"{cell} is named twice")
        records[path] = read(path, corner_name, cell)

    content = text(records)
    path = Path(out_folder) / file_name(next(iter(records.values()))["corner"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(content)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m droopguard.liberty",
                                     description="Write one corner's Liberty file from its records.")
    parser.add_argument("corner", metavar="CORNER")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--records", default="build/characterise", help="folder of CORNER/CELL.json records")
    parser.add_argument("--out", default="lib", help="folder of the Liberty files")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        print(write(arguments.corner, arguments.cells, arguments.records, arguments.out))
    except (LibertyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
