# ----------------------------------------------------------------------
# table.py
# Reads and checks the cell table and the template.
# ----------------------------------------------------------------------

import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from droopguard.kit import GRID, KIT, MIN_LENGTH, MIN_WIDTH, MODELS

KINDS       = ("domino", "end", "stack")
PORT_NAME   = re.compile(r"^[A-D]$")

# role: polarity the role needs
ROLES = {
    "pulldown":   "n",
    "foot":       "n",
    "precharge":  "p",
    "keeper":     "p",
    "inverter_p": "p",
    "inverter_n": "n",
}
REQUIRED_ROLES = ("pulldown", "foot", "precharge", "inverter_p", "inverter_n")

# Sizing ranges (um) of every role, as the sizing loop walks them; the
# placer draws any size inside them. An internal precharge device takes
# the range of precharge_n.
RANGES = {
    "pulldown":    {"w": (0.50, 3.00), "l": (0.13, 0.13)},
    "foot":        {"w": (0.50, 3.00), "l": (0.13, 0.13)},
    "precharge":   {"w": (0.30, 1.00), "l": (0.13, 0.13)},
    "precharge_n": {"w": (0.15, 1.00), "l": (0.13, 0.13)},
    "keeper":      {"w": (0.15, 0.60), "l": (0.13, 0.30)},
    "inverter_p":  {"w": (0.60, 4.00), "l": (0.13, 0.13)},
    "inverter_n":  {"w": (0.30, 1.20), "l": (0.13, 0.13)},
}

TEMPLATE_KEYS = {
    "grid":        ("manufacturing", "metal2_pitch", "metal1_pitch"),
    "bit_pitch":   ("tracks",),
    "slice_width": (),
    "fingers":     ("nmos", "pmos"),
    "end_height":  ("tracks",),
    "rail":        ("width",),
    "spine":       ("x", "width"),
    "nwell":       ("edge",),
    "ptap_ring":   ("width", "inset", "top", "pitch"),
    "ntap_ring":   ("width", "inset", "bottom", "pitch"),
    "psd":         ("tap_overhang", "pmos_clearance"),
    "pins":        ("layer", "tracks"),
    "straps":      ("metal3_width", "metal4_width", "vdd_x", "vss_from_right"),
}


class TableError(Exception):
    """A bad cell table or template, named by file, cell and field."""

    def __init__(self, path, cell, item, text):
        self.path = str(path)
        self.cell = cell
        self.item = item
        super().__init__(f"{path}: {cell}: {item}: {text}")


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

@dataclass
class Device:
    name:  str
    role:  str
    model: str
    drain: str
    gate:  str
    source: str
    bulk:  str
    w:     float
    l:     float
    nf:    int = 1


@dataclass
class Cell:
    name:       str
    kind:       str
    layout:     str
    width:      object      # um; None where the placer sets it
    height:     float
    inputs:     list = field(default_factory=list)
    network:    object = None
    keeper:     bool = False
    precharged: list = field(default_factory=list)
    kept:       list = field(default_factory=list)
    nodes:      list = field(default_factory=list)
    devices:    list = field(default_factory=list)
    stack:      object = None
    closes:     list = field(default_factory=list)     # columns an end slice closes

    @property
    def ports(self):
        if self.kind == "end":
            return ["CLK", "VSS"]
        if self.kind == "stack":
            return self.stack.ports
        return self.inputs + ["CLK", "Y", "VDD", "VSS"]

    def direction(self, port):
        """I, O or B, as CDL's PININFO writes it."""
        if port in ("VDD", "VSS"):
            return "B"
        if self.kind == "stack":
            return "O" if port in self.stack.outputs else "I"
        return "O" if port == "Y" else "I"

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name}: no device {name}")


@dataclass
class Stack:
    """Columns of slices, bit 0 at the bottom, every odd bit mirrored."""
    columns: list
    bits:    int
    end:     str
    joins:   dict        # column index: the next column's input that its Y abuts
    ports:   list
    outputs: list

    def net(self, column, pin, bit):
        """Net of a column's pin in one bit; abutted pins take the driver's net."""
        if column > 0 and self.joins.get(column - 1) == pin:
            return self.net(column - 1, "Y", bit)
        name = f"{pin}{column}_{bit}"
        if pin == "Y" and column in self.joins:
            return name.lower()
        return name


@dataclass
class Template:
    path: str
    data: dict

    def __getitem__(self, key):
        return self.data[key]

    @property
    def track(self):
        return self.data["grid"]["metal2_pitch"]

    @property
    def height(self):
        return round(self.data["bit_pitch"]["tracks"] * self.track, 3)

    @property
    def end_height(self):
        return round(self.data["end_height"]["tracks"] * self.track, 3)

    def fingers(self, model, w):
        """Least finger count that keeps each finger within the template's limit."""
        limit = self.data["fingers"][MODELS[model] + "mos"]
        return max(1, math.ceil(round(w / limit, 6)))

    def pin_y(self, pin):
        tracks = self.data["pins"]["tracks"]
        if pin not in tracks:
            raise TableError(self.path, "template", f"pins.tracks.{pin}", "no track for this pin")
        return round((tracks[pin] + 0.5) * self.track, 3)


# ----------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------

def _on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def load_template(path):
    path = Path(path)
    data = _read_toml(path, "template")
    if data.get("kit") != KIT:
        raise TableError(path, "template", "kit", f"kit {data.get('kit')!r} is not {KIT}")

    for section, keys in TEMPLATE_KEYS.items():
        if section not in data:
            raise TableError(path, "template", section, "missing section")
        if not str(data[section].get("reason", "")).strip():
            raise TableError(path, "template", f"{section}.reason", "missing reason")
        for key in keys:
            if key not in data[section]:
                raise TableError(path, "template", f"{section}.{key}", "missing key")
            value = data[section][key]
            if isinstance(value, float) and not _on_grid(value):
                raise TableError(path, "template", f"{section}.{key}", f"{value} is off the 5 nm grid")

    for key in ("nmos", "pmos"):
        limit = data["fingers"][key]
        if not isinstance(limit, float) or limit < MIN_WIDTH:
            raise TableError(path, "template", f"fingers.{key}", f"{limit!r} is not a finger width in um")
    for pin, track in data["pins"]["tracks"].items():
        if not isinstance(track, int) or not 0 <= track < data["bit_pitch"]["tracks"]:
            raise TableError(path, "template", f"pins.tracks.{pin}", f"track {track} is outside the bit")
    return Template(str(path), data)


# ----------------------------------------------------------------------
# Pull-down network
# ----------------------------------------------------------------------

def parse_network(text):
    """Parse '*' (series) and '+' (parallel) into nested tuples."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[()*+]|\S", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected and token != expected):
            raise ValueError(f"expected {expected or 'a name'} at token {position + 1}")
        position += 1
        return token

    def parallel():
        branches = [series()]
        while peek() == "+":
            take("+")
            branches.append(series())
        return branches[0] if len(branches) == 1 else ("parallel", branches)

    def series():
        parts = [factor()]
        while peek() == "*":
            take("*")
            parts.append(factor())
        return parts[0] if len(parts) == 1 else ("series", parts)

    def factor():
        token = peek()
        if token == "(":
            take("(")
            inner = parallel()
            take(")")
            return inner
        if token is None or not re.match(r"^[A-Za-z_]", token):
            raise ValueError(f"unexpected {token!r}" if token else "expression ends early")
        take()
        return ("input", token)

    if not tokens:
        raise ValueError("empty expression")
    tree = parallel()
    if position != len(tokens):
        raise ValueError(f"unexpected {tokens[position]!r}")
    return tree


def network_inputs(tree):
    if tree[0] == "input":
        return [tree[1]]
    return [name for part in tree[1] for name in network_inputs(part)]


def expand_network(tree, top, bottom, counter):
    """Transistors of the network as (input, drain, source), nodes named n1, n2, ..."""
    if tree[0] == "input":
        return [(tree[1], top, bottom)]
    if tree[0] == "parallel":
        return [edge for part in tree[1] for edge in expand_network(part, top, bottom, counter)]
    edges = []
    upper = top
    for index, part in enumerate(tree[1]):
        if index == len(tree[1]) - 1:
            lower = bottom
        else:
            counter[0] += 1
            lower = f"n{counter[0]}"
        edges += expand_network(part, upper, lower, counter)
        upper = lower
    return edges


# ----------------------------------------------------------------------
# Cell table
# ----------------------------------------------------------------------

def _read_toml(path, cell):
    if not path.is_file():
        raise TableError(path, cell, "file", "not found")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise TableError(path, cell, "syntax", str(error)) from None


def _range(role):
    return RANGES["precharge_n" if role.startswith("precharge_") else role]


def _check_device(path, cell, role, spec, template):
    item = f"devices.{role}"
    known = role if role in ROLES else ("precharge" if role.startswith("precharge_") else None)
    if known is None:
        raise TableError(path, cell, item, "unknown device")
    model = spec.get("model")
    if model not in MODELS:
        raise TableError(path, cell, f"{item}.model", f"unknown device model {model!r}")
    if MODELS[model] != ROLES[known]:
        raise TableError(path, cell, f"{item}.model", f"{model} cannot serve as {role}")
    for key in spec:
        if key not in ("model", "w", "l", "nf"):
            raise TableError(path, cell, f"{item}.{key}", "unknown field")
    w, l = spec.get("w"), spec.get("l")
    if not isinstance(w, (int, float)) or not isinstance(l, (int, float)):
        raise TableError(path, cell, item, "w and l must be numbers")
    least = template.fingers(model, w)
    nf = spec.get("nf", least)
    if not isinstance(nf, int) or nf < 1:
        raise TableError(path, cell, f"{item}.nf", "must be a whole number of fingers")
    if nf < least:
        raise TableError(path, cell, f"{item}.nf", f"{nf} fingers of {w / nf:.3f} um exceed the template's "
                                                   f"finger limit; the device needs {least}")
    if w / nf < MIN_WIDTH - 1e-9:
        raise TableError(path, cell, f"{item}.w", f"finger width {w / nf:.3f} um is under the kit's {MIN_WIDTH} um")
    if l < MIN_LENGTH - 1e-9:
        raise TableError(path, cell, f"{item}.l", f"{l} um is under the kit's {MIN_LENGTH} um")
    for key, value in (("w", w), ("l", l), ("w", w / nf)):
        if not _on_grid(value):
            raise TableError(path, cell, f"{item}.{key}", f"{value} is off the 5 nm grid")
    for key, value in (("w", w), ("l", l)):
        low, high = _range(role)[key]
        if not low - 1e-9 <= value <= high + 1e-9:
            raise TableError(path, cell, f"{item}.{key}", f"{value} um is outside the sizing range {low} to {high} um")
    return model, float(w), float(l), nf


def _domino_cell(path, raw, template):
    name = raw["name"]
    inputs = raw.get("inputs")
    if not isinstance(inputs, list) or not inputs:
        raise TableError(path, name, "inputs", "must list the input ports")
    for pin in inputs:
        if not isinstance(pin, str) or not PORT_NAME.match(pin):
            raise TableError(path, name, "inputs", f"{pin!r} is not an input port name (A to D)")
        template.pin_y(pin)

    text = raw.get("network", "")
    try:
        tree = parse_network(text)
    except ValueError as error:
        raise TableError(path, name, "network", f"{text!r}: {error}") from None
    used = network_inputs(tree)
    for pin in used:
        if pin not in inputs:
            raise TableError(path, name, "network", f"{pin} is not an input port")
    for pin in inputs:
        if used.count(pin) != 1:
            raise TableError(path, name, "network", f"input {pin} must drive exactly one transistor")

    # the foot's drain is the lowest node, named after the series junctions
    counter = [0]
    edges = expand_network(tree, "x", "bottom", counter)
    bottom = f"n{counter[0] + 1}"
    edges = [(pin, bottom if drain == "bottom" else drain, bottom if source == "bottom" else source)
             for pin, drain, source in edges]
    nodes = [f"n{index}" for index in range(1, counter[0] + 2)]

    keeper = raw.get("keeper")
    if not isinstance(keeper, bool):
        raise TableError(path, name, "keeper", "must be true or false")
    precharged = raw.get("precharged", [])
    for node in precharged:
        if node not in nodes:
            raise TableError(path, name, "precharged", f"{node!r} is not an internal node of the network")
    kept = raw.get("kept_precharge", [])
    for node in kept:
        if node not in precharged:
            raise TableError(path, name, "kept_precharge", f"{node!r} is not a precharged node; only those can be kept")

    specs = raw.get("devices")
    if not isinstance(specs, dict):
        raise TableError(path, name, "devices", "missing table")
    sizes = {role: _check_device(path, name, role, spec, template) for role, spec in specs.items()}
    wanted = list(REQUIRED_ROLES) + (["keeper"] if keeper else []) + [f"precharge_{node}" for node in precharged]
    for role in wanted:
        if role not in sizes:
            raise TableError(path, name, f"devices.{role}", "missing device")
    for role in sizes:
        if role not in wanted:
            raise TableError(path, name, f"devices.{role}", "device that the circuit does not use")

    def make(device, role, drain, gate, source):
        model, w, l, nf = sizes[role]
        bulk = "VSS" if MODELS[model] == "n" else "VDD"
        return Device(device, role, model, drain, gate, source, bulk, w, l, nf)

    devices = [make(f"M{pin}", "pulldown", drain, pin, source) for pin, drain, source in edges]
    devices.append(make("MFOOT", "foot", bottom, "CLK", "VSS"))
    devices.append(make("MPRE", "precharge", "x", "CLK", "VDD"))
    for node in precharged:
        devices.append(make(f"MPRE_{node.upper()}", f"precharge_{node}", node, "CLK", "VDD"))
    if keeper:
        devices.append(make("MKEEP", "keeper", "x", "Y", "VDD"))
    devices.append(make("MINVP", "inverter_p", "Y", "x", "VDD"))
    devices.append(make("MINVN", "inverter_n", "Y", "x", "VSS"))

    return Cell(name, "domino", raw["layout"], None, template.height,
                inputs=list(inputs), network=tree, keeper=keeper, precharged=list(precharged),
                kept=list(kept), nodes=nodes, devices=devices)


def _stack_cell(path, raw, template, cells):
    name = raw["name"]
    for key in raw:
        if key not in ("name", "kind", "layout", "columns", "bits", "end"):
            raise TableError(path, name, key, "unknown field of a stack")
    bits = raw.get("bits")
    if not isinstance(bits, int) or bits < 2 or bits % 2:
        raise TableError(path, name, "bits", "must be an even number of bits, so that both ends of a column are VSS edges")
    columns = raw.get("columns")
    if not isinstance(columns, list) or not columns:
        raise TableError(path, name, "columns", "must list the column cells")
    known = {cell.name: cell for cell in cells}
    for column in columns:
        if column not in known or known[column].kind != "domino":
            raise TableError(path, name, "columns", f"{column!r} is not a logic slice listed above")
    end = raw.get("end")
    if end not in known or known[end].kind != "end":
        raise TableError(path, name, "end", f"{end!r} is not an end slice listed above")
    if known[end].closes:
        raise TableError(path, name, "end", f"{end} already closes the columns of another stack")
    known[end].closes = list(columns)

    # an output abuts the next column's input on the same track
    tracks = template["pins"]["tracks"]
    joins = {}
    for index, (left, right) in enumerate(zip(columns, columns[1:])):
        fed = [pin for pin in known[right].inputs if tracks[pin] == tracks["Y"]]
        if fed:
            joins[index] = fed[0]

    stack = Stack(list(columns), bits, end, joins, [], [])
    for bit in range(bits):
        for index, column in enumerate(columns):
            for pin in known[column].inputs + ["Y"]:
                net = stack.net(index, pin, bit)
                if net[0].isupper() and net not in stack.ports:
                    stack.ports.append(net)
                    if pin == "Y":
                        stack.outputs.append(net)
    stack.ports += [f"CLK{index}" for index in range(len(columns))] + ["VDD", "VSS"]

    height = round(bits * template.height + 2 * template.end_height, 3)
    return Cell(name, "stack", raw["layout"], None, height, stack=stack)


def load_cells(path, template):
    path = Path(path)
    data = _read_toml(path, "table")
    if data.get("kit") != KIT:
        raise TableError(path, "table", "kit", f"kit {data.get('kit')!r} is not {KIT}")
    cells = []
    for raw in data.get("cell", []):
        name = raw.get("name")
        if not isinstance(name, str) or not re.match(r"^dg_[a-z0-9_]+$", name):
            raise TableError(path, name, "name", "cell names start with dg_")
        if any(cell.name == name for cell in cells):
            raise TableError(path, name, "name", "cell listed twice")
        kind = raw.get("kind")
        if kind not in KINDS:
            raise TableError(path, name, "kind", f"unknown kind {kind!r}")
        if not isinstance(raw.get("layout"), str):
            raise TableError(path, name, "layout", "missing layout source")
        if kind == "domino":
            cells.append(_domino_cell(path, raw, template))
        elif kind == "stack":
            cells.append(_stack_cell(path, raw, template, cells))
        else:
            for key in raw:
                if key not in ("name", "kind", "layout"):
                    raise TableError(path, name, key, "an end slice has no circuit")
            cells.append(Cell(name, "end", raw["layout"], None, template.end_height))
    if not cells:
        raise TableError(path, "table", "cell", "no cells")
    return cells


def load(cells_path="cells/cells.toml", template_path="cells/template.toml"):
    template = load_template(template_path)
    return template, {cell.name: cell for cell in load_cells(cells_path, template)}


def find(cells, name, cells_path="cells/cells.toml"):
    if name not in cells:
        raise TableError(cells_path, name, "name", "no such cell")
    return cells[name]


def lookup(name, cells_path="cells/cells.toml", template_path="cells/template.toml"):
    """Template and the record of one named cell."""
    template, cells = load(cells_path, template_path)
    return template, find(cells, name, cells_path)


def parts(cells, build):
    """Make prerequisites of each stack on the slices it is built from."""
    lines = ["# Generated by droopguard.table from the cell table; do not edit.", ""]
    for cell in cells.values():
        if cell.kind != "stack":
            continue
        columns = " ".join(f"{build}/gds/{name}.gds" for name in cell.stack.columns)
        netlists = " ".join(f"{build}/cdl/{name}.cdl" for name in cell.stack.columns)
        lines.append(f"{build}/gds/{cell.stack.end}.gds: {columns}")
        lines.append(f"{build}/gds/{cell.name}.gds: {columns} {build}/gds/{cell.stack.end}.gds droopguard/stack.py")
        lines.append(f"{build}/cdl/{cell.name}.cdl: {netlists}")
    return "\n".join(lines) + "\n"


def _write_changed(path, content):
    if not path.is_file() or path.read_text() != content:
        path.write_text(content)


def raw_records(cells_path="cells/cells.toml"):
    """The table's kit and each cell's entry as written, by name, in table order."""
    raw = _read_toml(Path(cells_path), "table")
    return raw.get("kit"), {entry["name"]: entry for entry in raw.get("cell", [])}


def write_records(folder, cells, cells_path="cells/cells.toml"):
    """One file per cell record and the stacks' prerequisites, rewritten only where changed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _, entries = raw_records(cells_path)
    names = []
    for name, entry in entries.items():
        _write_changed(folder / f"{name}.json", json.dumps(entry, indent=2, sort_keys=True) + "\n")
        names.append(name)
    for stale in folder.glob("*.json"):
        if stale.stem not in names:
            stale.unlink()
    _write_changed(folder / "parts.mk", parts(cells, folder.parent.as_posix()))
    return names


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    records = None
    if argv[:1] == ["--records"]:
        if len(argv) < 2:
            print("usage: python -m droopguard.table [--records FOLDER] [CELLS [TEMPLATE]]", file=sys.stderr)
            return 2
        records, argv = argv[1], argv[2:]
    cells_path = argv[0] if argv else "cells/cells.toml"
    template_path = argv[1] if len(argv) > 1 else "cells/template.toml"
    try:
        _, cells = load(cells_path, template_path)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if records is not None:
        print(" ".join(write_records(records, cells, cells_path)))
        return 0
    for cell in cells.values():
        print(f"{cell.name:12s} {cell.kind:7s} {len(cell.devices):2d} devices  height {cell.height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
