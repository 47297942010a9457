# ----------------------------------------------------------------------
# extracted.py
# Reading the netlists that signoff extract writes.
# ----------------------------------------------------------------------

import re
from collections import defaultdict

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
