# ----------------------------------------------------------------------
# extracted.py
# Reading the netlists that signoff extract writes.
# ----------------------------------------------------------------------

import re
from collections import defaultdict
from dataclasses import dataclass

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*$", re.IGNORECASE)

# Metal, contact and via pieces stay far below this; the substrate and
# well resistances that Magic adds between taps are above it.
WIRE_LIMIT = 1e4    # ohm

# A via stack from the block's grid down to one rail
TIE = 1    # ohm


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if match is None:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def lines(text):
    """Lines with their continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return joined


def ports(text, cell):
    """Port names of a subcircuit, in order."""
    for line in lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"no subcircuit {cell}")


def resistors(text):
    """Every resistor as (name, node, node, ohms)."""
    found = []
    for line in lines(text):
        words = line.split()
        if words[0][0] in "Rr":
            if len(words) < 4:
                raise NetlistError(f"resistor line without a value: {line.strip()}")
            found.append((words[0], words[1], words[2], value(words[3])))
    return found


def pieces(text, net, limit=WIRE_LIMIT):
    """Parts of a net joined by wire resistances, the one holding the port first."""
    def member(node):
        return node == net or node.startswith(f"{net}__")

    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for _, first, second, ohms in resistors(text):
        for node in (first, second):
            if member(node):
                root(node)
        if ohms < limit and member(first) and member(second):
            parent[root(first)] = root(second)
    if net not in parent:
        raise NetlistError(f"net {net} has no resistor in the netlist")

    groups = defaultdict(set)
    for node in parent:
        groups[root(node)].add(node)
    ordered = sorted(groups.values(), key=lambda group: (net not in group, min(group)))
    return ordered


def tie_node(text, group, limit=WIRE_LIMIT):
    """The node of a piece with the most wire resistors; the first by name of equal ones."""
    degree = defaultdict(int)
    for _, first, second, ohms in resistors(text):
        if ohms < limit:
            for node in (first, second):
                if node in group:
                    degree[node] += 1
    return min(group, key=lambda node: (-degree[node], node))


def ties(text, net, instance, top, limit=WIRE_LIMIT):
    """Deck lines that join each loose piece of a net to the port's top node."""
    found = []
    for index, group in enumerate(pieces(text, net, limit)[1:], start=1):
        node = tie_node(text, group, limit)
        found.append(f"Rjoin_{net.lower()}_{index} {top} {instance}.{node} {TIE}")
    return found


# ----------------------------------------------------------------------
# Devices and capacitors
# ----------------------------------------------------------------------

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def net(node):
    """The net of a node; Magic names a net's pieces NET__piece."""
    return node.split("__")[0]


@dataclass(frozen=True)
class Device:
    name:   str        # instance inside the subcircuit
    model:  str
    drain:  str        # nets, not pieces
    gate:   str
    source: str
    bulk:   str

    def terminals(self):
        return {"drain": self.drain, "gate": self.gate, "source": self.source}

    def path(self, instance):
        """ngspice path of the PSP device inside the kit's MOS subcircuit."""
        return f"@n.{instance}.{self.name}.n{self.model}".lower()


def body(text, cell):
    """Lines of one subcircuit, its .subckt and .ends left out."""
    found, inside = None, False
    for line in lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                found = []
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            found.append(line)
    if found is None:
        raise NetlistError(f"no subcircuit {cell}")
    return found


def _device_lines(text, cell):
    """Words of every MOS device line of a subcircuit; a garbled one is an error."""
    found = []
    for line in body(text, cell):
        words = line.split()
        if words[0][0] not in "Xx":
            continue
        if len(words) < 6 or words[5] not in MODELS:
            raise NetlistError(f"{cell}: garbled device line {line.strip()!r}")
        found.append(words)
    if not found:
        raise NetlistError(f"{cell}: no devices")
    return found


def devices(text, cell):
    """MOS devices of a subcircuit with the nets of their terminals."""
    found = []
    for words in _device_lines(text, cell):
        drain, gate, source, bulk = (net(word) for word in words[1:5])
        found.append(Device(words[0], words[5], drain, gate, source, bulk))
    return found


@dataclass(frozen=True)
class Diffusion:
    """The drain or source diffusion of one device, where a strike can land."""
    device:   Device
    terminal: str      # drain or source
    node:     str      # piece of the net at the device, as the netlist names it
    area:     float    # m2, from ad or as

    @property
    def net(self):
        return getattr(self.device, self.terminal)

    @property
    def polarity(self):
        """n+ for an NMOS diffusion, p+ for a PMOS one."""
        return "n+" if self.device.model.endswith("nmos") else "p+"


def diffusions(text, cell):
    """Drain and source diffusions of every MOS device of a subcircuit."""
    found = []
    for words in _device_lines(text, cell):
        device = Device(words[0], words[5], *(net(word) for word in words[1:5]))
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        for terminal, node, key in (("drain", words[1], "ad"), ("source", words[3], "as")):
            if key not in sizes:
                raise NetlistError(f"{cell}: device {words[0]} has no {key}")
            found.append(Diffusion(device, terminal, node, value(sizes[key])))
    return found


def capacitors(text, cell):
    """Two-terminal capacitors of a subcircuit as (net, net, farads)."""
    found = []
    for line in body(text, cell):
        words = line.split()
        if words[0][0] in "Cc":
            if len(words) < 4:
                raise NetlistError(f"{cell}: capacitor line without a value: {line.strip()}")
            found.append((net(words[1]), net(words[2]), value(words[3])))
    return found


def coupling(found, first, second):
    """Capacitance between two nets, or from a net to every other net when second is None."""
    total = 0.0
    for one, other, farads in found:
        if one == other:
            continue
        if second is None:
            if first in (one, other):
                total += farads
        elif {one, other} == {first, second}:
            total += farads
    return total
