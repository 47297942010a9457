# ----------------------------------------------------------------------
# patterns.py
# Input patterns of a slice from its pull-down network.
# ----------------------------------------------------------------------

from dataclasses import dataclass

from droopguard.characterise import evaluate, input_states, states


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------
# Truth table
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    state:  tuple     # (pin, level) pairs in input order
    output: int

    def level(self, pin):
        return dict(self.state)[pin]

    def text(self):
        return " ".join(f"{pin}={level}" for pin, level in self.state)

    @property
    def tag(self):
        return "".join(str(level) for _, level in self.state)


def check_network(cell, tree):
    """Inputs of a network tree, in order; a garbled tree is refused."""
    if not isinstance(tree, tuple) or len(tree) != 2:
        raise BenchError(f"{cell.name}: garbled network {tree!r}")
    kind, body = tree
    if kind == "input":
        if body not in cell.inputs:
            raise BenchError(f"{cell.name}: network names {body!r}, which is not an input")
        return [body]
    if kind not in ("series", "parallel") or not isinstance(body, list) or len(body) < 2:
        raise BenchError(f"{cell.name}: garbled network {tree!r}")
    return [pin for part in body for pin in check_network(cell, part)]


def truth_table(cell):
    """Every input state of a domino slice and Y once CLK is high."""
    if cell.kind != "domino":
        raise BenchError(f"{cell.name}: a {cell.kind} cell has no truth table")
    used = check_network(cell, cell.network)
    for pin in cell.inputs:
        if used.count(pin) != 1:
            raise BenchError(f"{cell.name}: input {pin} must appear exactly once in the network")
    return [Row(tuple(state.items()), int(evaluate(cell.network, state))) for state in states(cell.inputs)]


# ----------------------------------------------------------------------
# Nodes joined to X
# ----------------------------------------------------------------------

def group(cell, row, start):
    """Nodes that conduct to a node in evaluate, the node included, and whether the foot's node is among them."""
    truth_table(cell)
    pulldown = [device for device in cell.devices if device.role == "pulldown"]
    foot = [device for device in cell.devices if device.role == "foot"]
    if not pulldown or len(foot) != 1:
        raise BenchError(f"{cell.name}: the record has no pull-down devices and foot")
    reached = {start}
    grown = True
    while grown:
        grown = False
        for device in pulldown:
            if not row.level(device.gate):
                continue
            for near, far in ((device.drain, device.source), (device.source, device.drain)):
                if near in reached and far not in reached:
                    reached.add(far)
                    grown = True
    return reached, foot[0].drain in reached


def joined(cell, row):
    """Internal nodes that conduct to X in evaluate, and whether the foot's node is among them."""
    reached, grounded = group(cell, row, "x")
    nodes = sorted(reached - {"x"}, key=lambda node: int(node[1:]))
    return nodes, grounded


# ----------------------------------------------------------------------
# Pattern sets
# ----------------------------------------------------------------------

def staying_low(cell):
    """Rows in which Y stays low through evaluate."""
    return [row for row in truth_table(cell) if not row.output]


def ground_isolating(cell):
    """Rows that cut X from ground while joining it to internal nodes, with those nodes."""
    found = []
    for row in staying_low(cell):
        nodes, grounded = joined(cell, row)
        if grounded:
            raise BenchError(f"{cell.name}: row {row.text()} reaches the foot but evaluates false")
        if nodes:
            found.append((row, nodes))
    return found


def leakiest(cell):
    """False rows in which each low input, raised alone, makes Y true.

    Raising an input never lowers the leakage of a pull-down network,
    so the leakiest row of a cell is one of these."""
    found = []
    for row in staying_low(cell):
        lows = [pin for pin, level in row.state if not level]
        if all(evaluate(cell.network, {**dict(row.state), pin: 1}) for pin in lows):
            found.append(row)
    return found


def weakest(cell):
    """True rows in which each high input, lowered alone, makes Y false.

    Lowering an input never strengthens a pull-down network, so the
    weakest conducting path of a cell is one of these."""
    found = []
    for row in truth_table(cell):
        if not row.output:
            continue
        highs = [pin for pin, level in row.state if level]
        if not any(evaluate(cell.network, {**dict(row.state), pin: 0}) for pin in highs):
            found.append(row)
    return found


def deciding(cell, pin):
    """States of the other inputs in which the pin alone decides Y, with no other input that could also be high."""
    truth_table(cell)
    found = input_states(cell, pin)
    highs = [{name for name, level in state.items() if level} for state in found]
    return [state for state, high in zip(found, highs) if not any(high < other for other in highs)]


def all_high(cell):
    """The row with every input high, which must evaluate true."""
    row = truth_table(cell)[-1]
    if not row.output or any(level == 0 for _, level in row.state):
        raise BenchError(f"{cell.name}: every input high does not evaluate true")
    return row
