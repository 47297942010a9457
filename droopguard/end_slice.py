# ----------------------------------------------------------------------
# end_slice.py
# Spine capacitance and rail of the end slice.
# ----------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass
from itertools import pairwise
from pathlib import Path

import klayout.db as db

from droopguard import extracted, spice, table
from droopguard.kit import LAYERS

END    = "dg_end"
BIT    = "dg_and3_1"
LAYOUT = Path("build/gds")

# Metal1 sheet resistance under the kit root. The typical value serves
# every corner, because the sign-off corners name no resistor corner.
SHEET_FILE = Path("libs.tech/parasitics/itf/sg13g2_typ.itf")
SHEET      = re.compile(rf"CONDUCTOR\s+Metal1\s*\{{[^}}]*\bRPSQ\s*=\s*({spice.NUMBER})")

# CLK ramp (s)
START = 100e-12
RAMP  = 100e-12
STOP  = 1e-9
STEP  = 1e-12

SETTINGS = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
LABELS   = ["Metal1", "Metal1.pin", "Metal1.text"]


class RailError(Exception):
    pass


# ----------------------------------------------------------------------
# Spine capacitance
# ----------------------------------------------------------------------

def ports(netlist, cell=END):
    """Port names of the cell's subcircuit, in order."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise spice.SimulationError(f"netlist {netlist} is missing")
    try:
        return extracted.ports(netlist.read_text(), cell)
    except extracted.NetlistError as error:
        raise spice.SimulationError(f"{netlist}: {error}") from error


def spine_deck(netlist, header, vdd, cell=END):
    nodes = {"CLK": "clk", "VSS": "vss"}
    names = ports(netlist, cell)
    if sorted(names) != sorted(nodes):
        raise spice.SimulationError(f"{cell} has ports {' '.join(names)}, not CLK and VSS")
    header = Path(header)
    if not header.is_file():
        raise spice.SimulationError(f"header {header} is missing")
    return "\n".join([
        f"* {cell} spine capacitance, charge over swing",
        f".include {header.resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        f"Vclk  clk  0  PWL(0 0 {START:g} 0 {START + RAMP:g} {vdd:g})",
        "Vss   vss  0  0",
        f"Xend  {' '.join(nodes[name] for name in names)}  {cell}",
        "",
        f".tran {STEP:g} {STOP:g}",
        f".meas tran charge INTEG i(Vclk) FROM=0 TO={STOP:g}",
        f".meas tran swing  FIND v(clk) AT={STOP:g}",
        ".end",
        "",
    ])


def spine_capacitance(netlist, header, vdd, folder, cell=END):
    """Capacitance on CLK (fF), from the charge that its source delivers over one ramp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "end_slice.sp"
    deck.write_text(spine_deck(netlist, header, vdd, cell))
    values = spice.run_deck(deck, folder, ["charge", "swing"])
    if values["swing"] < 0.5 * vdd:
        raise spice.SimulationError(f"{deck.name}: CLK reached {values['swing']:g} V of {vdd:g} V")

    # ngspice takes a source's current as flowing into its positive node, so
    # the charge that Vclk delivers to CLK reads negative.
    return -values["charge"] / values["swing"] * 1e15


# ----------------------------------------------------------------------
# VSS rail
# ----------------------------------------------------------------------

@dataclass
class Band:
    """VSS Metal1 that reaches a slice's VSS edge, as strips (x1, x2, width) in um."""
    cell:   str
    edge:   str
    width:  float
    strips: list

    def at(self, x):
        for left, right, width in self.strips:
            if left <= x < right:
                return width
        raise RailError(f"{self.cell}: x = {x:g} um is off the slice")


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def _vss_points(layout, cell):
    points = []
    for name in LABELS:
        shapes = cell.begin_shapes_rec(layout.layer(*LAYERS[name]))
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == "VSS":
                text = shape.text.transformed(shapes.trans())
                points.append(db.Point(text.x, text.y))
            shapes.next()
    return points


def vss_band(path, cell):
    """Width of the VSS Metal1 contiguous with the slice's VSS edge, strip by strip along x."""
    path = Path(path)
    if not path.is_file():
        raise RailError(f"layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RailError(f"{path}: {error}") from error
    top = layout.cell(cell)
    if top is None:
        raise RailError(f"{path} has no cell {cell}")

    boundary = _region(layout, top, "prBoundary").bbox()
    if boundary.empty():
        raise RailError(f"{path}: {cell} has no prBoundary")
    metal = _region(layout, top, "Metal1").merged()
    if any(edge.dx() and edge.dy() for edge in metal.edges().each()):
        raise RailError(f"{path}: {cell} has Metal1 off the axes")

    # VSS net on Metal1
    points = _vss_points(layout, top)
    if not points:
        raise RailError(f"{path}: {cell} has no VSS label on Metal1")
    vss = db.Region([polygon for polygon in metal.each() if any(polygon.inside(point) for point in points)])

    # VSS edge, found rather than assumed
    left, right, bottom, upper = boundary.left, boundary.right, boundary.bottom, boundary.top
    lines = {"bottom": db.Box(left, bottom, right, bottom + 1), "top": db.Box(left, upper - 1, right, upper)}
    edges = [name for name, line in lines.items() if (db.Region(line) - vss).is_empty()]
    if not edges:
        raise RailError(f"{path}: {cell} has no VSS Metal1 along a whole edge; its rail is open or missing")
    if len(edges) > 1:
        raise RailError(f"{path}: {cell} has VSS Metal1 along both edges")
    edge = edges[0]

    # strips between the x of every vertical edge
    xs = {left, right}
    for segment in vss.edges().each():
        xs.update(x for x in (segment.p1.x, segment.p2.x) if left < x < right)
    dbu = layout.dbu
    strips = []
    for x1, x2 in pairwise(sorted(xs)):
        pieces = (vss & db.Region(db.Box(x1, bottom, x2, upper))).merged()
        span = next(piece.bbox() for piece in pieces.each()
                    if (piece.bbox().bottom == bottom if edge == "bottom" else piece.bbox().top == upper))
        strips.append((x1 * dbu, x2 * dbu, span.height() * dbu))
    return Band(cell, edge, (right - left) * dbu, strips)


def squares(*bands):
    """Squares along x of the bands joined at their VSS edges, as one strip model."""
    widths = {round(band.width, 6) for band in bands}
    if len(widths) != 1:
        sizes = ", ".join(f"{band.cell} {band.width:g} um" for band in bands)
        raise RailError(f"slices of unequal width do not abut: {sizes}")
    xs = sorted({x for band in bands for left, right, _ in band.strips for x in (left, right)})
    return sum((x2 - x1) / sum(band.at((x1 + x2) / 2) for band in bands) for x1, x2 in pairwise(xs))


def sheet_resistance(root):
    """Metal1 ohms per square from the kit's typical ITF."""
    path = Path(root) / SHEET_FILE
    if not path.is_file():
        raise RailError(f"{path} is missing")
    match = SHEET.search(path.read_text())
    if match is None:
        raise RailError(f"{path}: no RPSQ for Metal1")
    return float(match.group(1))


def rail(end_gds, bit_gds, root, bit=BIT):
    """Ratio of the end rail to a rail between two bits, and the end rail in ohms."""
    end = vss_band(end_gds, END)
    inner = vss_band(bit_gds, bit)
    end_squares = squares(end, inner)
    return end_squares / squares(inner, inner), end_squares * sheet_resistance(root)


def worst_rail(columns, folder, root):
    """Rail of the column whose end rail is the weakest against its inner rails."""
    if not columns:
        raise RailError("no column to close")
    found = [rail(Path(folder) / f"{END}.gds", Path(folder) / f"{column}.gds", root, column) for column in columns]
    return max(found, key=lambda pair: pair[0])


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main():
    try:
        values = spice.signoff_settings(SETTINGS)

        # every column of the stack that the end slice closes
        _, cells = table.load()
        columns = [cell.stack.columns for cell in cells.values() if cell.kind == "stack" and cell.stack.end == END]
        ratio, ohms = worst_rail(sorted({name for names in columns for name in names}), LAYOUT, spice.kit_root())

        capacitance = spine_capacitance(values["SIGNOFF_NETLIST"], values["SIGNOFF_HEADER"],
                                        values["SIGNOFF_VDD"], values["SIGNOFF_DIR"])
    except (spice.SimulationError, RailError, table.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"spine_cap_ff = {capacitance:.5g}")
    print(f"rail_ratio   = {ratio:.5g}")
    print(f"rail_ohm     = {ohms:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
